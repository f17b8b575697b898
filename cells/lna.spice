* lna: inductively degenerated cascode cs lna, 2.4 GHz, steered-cascode gain step
.include ind_q10.spice

.subckt lna VDD VSS RFIN LNAOUT VB1 VCAS CTRLG
* input match
* c_dc 4.1 pF: dc block, 16 ohm at 2.44 GHz absorbed into lg; +/-10 % moves f0 < 0.4 %
xcdc RFIN ng0 cap_cmim w=52u l=52u
* lg 9.3 nH: qs = w0 (lg + ls) / 50 = 3.1 <= 3.5 (DR-4); its 14 ohm loss, second noise source
xlg ng0 g1 ind_q10 l=9.3n
* cex 345 fF: ct = cgs1 + cex tunes lg + ls; hg and lg s11 minima straddle 2.44 GHz at tt
xcex g1 s1 cap_cmim w=15.17u l=15.17u
* ls 0.9 nH: gm1 ls / ct = 50 ohm less r(lg) + r(ls), ~34 ohm at gm1 18 mS, ct ~0.47 pF
xls s1 VSS ind_q10 l=0.9n
* m1 94 x 1 um: 1.88 mA at gm/ID 10, near gm3 = 0 for lg iip3; min L for fT
xm1 d1 g1 s1 VSS sg13_lv_nmos w=94u l=0.13u ng=94
* r_b 20 kohm: vb1 to the gate, large against the tuned node; +0.02 dB nf (.noise)
xrb VB1 g1 VSS rppd w=1u l=77u
* c_b1 0.94 pF: grounds the replica's noise and r_b's far end at rf
xcb1 VB1 VSS cap_cmim w=25u l=25u

* bias replicas, drawn beside m1 and m2 (R-13: sized for the untrimmed spread, design notes)
* m1r 16 m1 fingers, each its own instance (its own mismatch draw, as each finger's l varies on its
* own): take the 320 uA of vb1, so m1 = 94 x 20 uA as before; m1's current follows the average of
* 16 thresholds (2.7 mV sigma, 11 mV for one finger): ~0.09 dB of untrimmed cg sigma, 0.36 for one
xm1r1 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r2 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r3 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r4 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r5 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r6 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r7 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r8 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r9 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r10 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r11 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r12 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r13 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r14 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r15 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm1r16 nr VB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* m2r 16 m2 fingers at vcas: m1r at m1's vds (~0.19 V, within ~3 mV), no dibl error
xm2r VB1 VCAS nr VSS sg13_lv_nmos w=24.896u l=0.3u ng=16
* m2sr 128 m2s fingers (8 per m2r finger) on g2s: m1r tracks m1's vds in lg too, so m1's current holds
xm2sr VB1 g2s nr VSS sg13_lv_nmos w=199.168u l=0.3u ng=128
* m2c four 0.55 um diodes, each its own instance: vcas = their vgs at 20 uA each (80 uA); their
* vth ~0.1 V above the l 0.3 cascode's (rsce), so vds1 = vcas - vgs2 = 0.19 V at every corner and
* vcas <= 0.742 V at ss; four halve vcas's 15 mV sigma (0.12 dB of untrimmed cg sigma for one)
xm2c1 VCAS VCAS VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
xm2c2 VCAS VCAS VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
xm2c3 VCAS VCAS VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
xm2c4 VCAS VCAS VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* c_cas 3.6 pF: rf ground of the cascode gate, >= 10 x cgg(m2) = 3.45 pF by table (DR-3)
xccas VCAS VSS cap_cmim w=49u l=49u

* cascode and gain step
* m2 90 x 1.556 um: l 0.3 lowest vth (rsce) at fT >= 4 f0; w sets vgs2, vcas <= VDD - 0.3 V at ss
xm2 LNAOUT VCAS d1 VSS sg13_lv_nmos w=140.04u l=0.3u ng=90
* m2s k = 8 x m2: lg steers 8/9 of m1's current to VDD; 20 log 9 = 19.1 dB ideal, 16.3..16.9 dB seen
xm2s VDD g2s d1 VSS sg13_lv_nmos w=1120.32u l=0.3u ng=720
* c_2s 14.1 pF: rf ground of g2s, >= 10 x the table's cgg - cgd of m2s in lg, 1.38 pF (DR-3)
xc2s g2s VSS cap_cmim w=97u l=97u
* s_p: ctrlg 0 (low gain) ties g2s to vcas; no dc current, settles c_2s in <= 1.7 us
xsp g2s CTRLG VCAS VDD sg13_lv_pmos w=2u l=0.13u ng=1
* s_n: ctrlg 1 (high gain) pulls g2s to VSS, m2s off; no inverter needed
xsn g2s CTRLG VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* load tank
* ld 8 nH: loaded q ~3, so cmim +/-10 % moves the gain < 0.3 dB; dc path to VDD
xld VDD LNAOUT ind_q10 l=8n
* cd 150 fF: tunes ld with m2's drain, the mixer input (0.19 pF) and wire
xcd VDD LNAOUT cap_cmim w=10u l=10u
* rd ~655 ohm: de-qs the tank, ~21 dB pin to mixer gate; chain cg ~28.3 dB at tt, code 8,
* with the extracted mixer core and its 10 kohm rb (DR-6, DR-11)
xrd VDD LNAOUT VSS rppd w=2u l=4.8u

* estimated wire loads, lna not drawn
* g1: lg to m1's gates and cex, ~40 um
xw_g1 g1 VSS cparasitic c=8f
* d1: m1's drain to m2 and m2s, ~60 um strap across the steering array
xw_d1 d1 VSS cparasitic c=15f
* g2s: steering gate line along m2s and its bypass
xw_g2s g2s VSS cparasitic c=10f
.ends lna
