* lna: inductively source-degenerated cascode common-source LNA, 2.4 GHz, with a steered-cascode gain step.
* Ports: VDD VSS RFIN LNAOUT VB1 VCAS CTRLG
*   RFIN   RF input pin (50 ohm matched, DC-blocked here); the pad capacitance sits outside, on the bench/top level.
*   LNAOUT tank output to the mixer's RF input; its DC is VDD through Ld.
*   VB1    20 uA PTAT flows in: the replica M1r (under its own cascode replica) turns it into M1's gate bias.
*   VCAS   20 uA PTAT flows in: the diode M2c turns it into the cascode gate voltage, bypassed here.
*   CTRLG  1 = high gain (M2s gate pulled to VSS), 0 = low gain (M2s gate switched to VCAS).
* Sizes come from sizing/size_lna.py (gm/ID tables plus the bench trims it prints); each line says why.
* Design equations (DR-3, DR-4): Re Zin = gm1 Ls / Ct + R(Lg) + R(Ls) = 50 ohm,
* w0^2 (Lg + Ls) Cser = 1 with Cser = Ct in series with C_dc, Ct = Cgs1 + Cex, Qs = w0 (Lg + Ls) / 50 = 3.1;
* HG gain ~ (gm1 / (w0 Ct)) Rp / 50; step = 20 log(1 + k) less the cascode-node losses (see size_lna.py).
.include ind_q10.spice

.subckt lna VDD VSS RFIN LNAOUT VB1 VCAS CTRLG
* ---- input match ----
* C_dc 4.1 pF: DC block; 16 ohm series reactance at 2.44 GHz, absorbed into Lg; +/-10 % moves f0 by < 0.4 %
xcdc RFIN ng0 cap_cmim w=52u l=52u
* Lg 9.3 nH: with Ls sets w0 (Lg + Ls) / 50 = Qs = 3.1 <= 3.5 (DR-4); its Q = 10 loss (14 ohm) is the second noise source
xlg ng0 g1 ind_q10 l=9.3n
* Cex 345 fF: Ct = Cgs1 + Cex resonates with Lg + Ls (in series with C_dc); trimmed so the HG and LG S11 minima straddle 2.44 GHz at tt
xcex g1 s1 cap_cmim w=15.17u l=15.17u
* Ls 0.9 nH: gm1 Ls / Ct = 50 ohm less R(Lg) + R(Ls) = 15.6 ohm, i.e. ~34 ohm with gm1 = 18 mS, Ct ~ 0.47 pF
xls s1 VSS ind_q10 l=0.9n
* M1 94 x 1 um / 0.13 um: 94 replica fingers -> 1.88 mA at 20 uA/um, gm/ID ~ 10 (near the gm3 = 0 point: LG IIP3 >= 0 dBm); L min for fT
xm1 d1 g1 s1 VSS sg13_lv_nmos w=94u l=0.13u ng=94
* R_B 20 kohm rppd: feeds VB1 to the gate; large against the tuned gate node, its noise adds ~0.02 dB (seen in .noise)
xrb VB1 g1 VSS rppd w=1u l=77u
* C_B1 0.94 pF: holds VB1 at RF so the replica's noise and the far end of R_B are grounded (1/(gm_rep) ~ 5 kohm)
xcb1 VB1 VSS cap_cmim w=25u l=25u

* ---- bias replicas (drawn beside M1 and M2) ----
* M1r 1 x 1 um / 0.13 um: one finger of M1 (same L, same finger width), carries the 20 uA of VB1 -> M1 = 94 x 20 uA
xm1r nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* M2r 1 x 1.556 um / 0.3 um: one finger of M2 at VCAS, so M1r sits at M1's VDS (~0.19 V, within ~3 mV) and 94:1 has no DIBL error
xm2r VB1 VCAS nr VSS sg13_lv_nmos w=1.556u l=0.3u ng=1
* M2sr 8 x 1.556 um / 0.3 um: replica of M2s (k = 8 fingers) on the same gate g2s, so in LG M1r tracks M1's VDS too and M1's current holds
xm2sr VB1 g2s nr VSS sg13_lv_nmos w=12.448u l=0.3u ng=8
* M2c 0.55 um / 0.13 um diode: VCAS = its VGS at 20 uA; the L = 0.13 Vth sits ~0.1 V above the L = 0.3 cascode's
*   (reverse short-channel effect), so VDS1 = VCAS - VGS2 = 0.19 V at every corner and VCAS <= 0.742 V at ss
xm2c VCAS VCAS VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* C_cas 3.6 pF: RF ground of the cascode gate, >= 10 x Cgg(M2) = 3.2 pF by op, 3.45 pF by table (DR-3)
xccas VCAS VSS cap_cmim w=49u l=49u

* ---- cascode and gain step ----
* M2 90 x 1.556 um / 0.3 um: cascode; L = 0.3 has the lowest Vth (RSCE) with fT >= 4 f0, W sets VGS2 so VCAS fits VDD - 0.3 V at ss
xm2 LNAOUT VCAS d1 VSS sg13_lv_nmos w=140.04u l=0.3u ng=90
* M2s = k x M2, k = 8 (720 fingers): LG steers 8/9 of M1's current to VDD; 20 log 9 = 19.1 dB ideal, 16.3..16.9 dB measured
xm2s VDD g2s d1 VSS sg13_lv_nmos w=1120.32u l=0.3u ng=720
* C_2s 14.1 pF: RF ground of M2s's gate on the LNA side of the switches, >= 10 x its gate capacitance in LG (DR-3:
*   op Cgs + overlap 0.98 pF; the table's Cgg - Cgd, 1.38 pF, is the bound used)
xc2s g2s VSS cap_cmim w=97u l=97u
* S_p 2 um pMOS: CTRLG = 0 connects g2s to VCAS (VSG = VCAS >= 0.62 V > |Vtp|); passes no DC current, settles C_2s in <= 1.7 us
xsp g2s CTRLG VCAS VDD sg13_lv_pmos w=2u l=0.13u ng=1
* S_n 2 um nMOS: CTRLG = 1 pulls g2s to VSS, M2s off (VGS = -VDS1); no inverter is needed
xsn g2s CTRLG VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* ---- load tank ----
* Ld 8 nH: large L keeps the loaded tank Q ~ 3, so cmim +/-10 % moves the 2.44 GHz gain by < 0.3 dB; carries the DC to VDD
xld VDD LNAOUT ind_q10 l=8n
* Cd 150 fF: tunes Ld with M2's drain, the mixer input (0.19 pF) and wire
xcd VDD LNAOUT cap_cmim w=10u l=10u
* Rd ~655 ohm rppd: de-Qs the tank and sets the chain CG at code 8 to ~28.3 dB at tt with the mixer core's
*   extraction and its 10 kohm Rb (DR-6, DR-11); ~21 dB from the pin to the mixer gate
xrd VDD LNAOUT VSS rppd w=2u l=4.8u

* ---- estimated wire loads of the inner nets (kit cparasitic; the LNA is not drawn yet) ----
* g1: Lg's end to M1's gate fingers and Cex, ~40 um
xw_g1 g1 VSS cparasitic c=8f
* d1: M1's drain to the sources of M2 and M2s, ~60 um of wide strap across the steering array
xw_d1 d1 VSS cparasitic c=15f
* g2s: the steering gate line along M2s and its bypass
xw_g2s g2s VSS cparasitic c=10f
.ends lna
