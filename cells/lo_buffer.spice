* lo_buffer: two-stage regenerative lo buffer, single-ended sine in, lop/lon rail to rail out
.subckt lo_buffer VDD VSS LO LOP LON VBLN VBLP

* termination: lo -6 dBm nominal (158 mV peak), squares at -9 dBm (112 mV)
XRT   LO VSS VSS rppd w=10u l=1.65u                           ; 50 ohm: 0.165 sq x 260 ohm/sq + 2 x 3.5 ohm heads

* stage 1: current-defined inverter, n and p gates ac-coupled apart (DR-1)
* (self-biased it would sit at vtn + |vtp| ~ VDD at ss_cold and not amplify)
XCN   GN LO cap_cmim w=20u l=20u                              ; 600 fF >= 5x miller-loaded n gate (36 fF); bottom plate on LO
XCP   GP LO cap_cmim w=20u l=20u                              ; 600 fF >= 5x miller-loaded p gate (70 fF): 1 dB lo loss
XMRN  VBLN VBLN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; one m1n finger, 20 uA ptat: gm/ID 11.7 at -20 C; 0.65 V ss_cold
XMRP  VBLP VBLP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1        ; one m1p finger, 20 uA ptat: gm/ID 11.6 ss_cold; 0.43..0.45 V ss
XRBN  VBLN GN VSS rppd w=0.5u l=30u                           ; 15.7 k replica to n gate, >> 1/(w cc) = 109 ohm
XRBP  VBLP GP VSS rppd w=0.5u l=30u                           ; 15.7 k replica to p gate
XRFN  X GN VSS rppd w=0.5u l=120u                             ; 62.5 k: alpha 0.2 of X's dc, n and p pulls balance; <= 1.5 uA
XRFP  X GP VSS rppd w=0.5u l=120u                             ; 62.5 k: same, X near (VBLN + VBLP)/2 ~ VDD/2
XM1N  X GN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10           ; 10 x replica, 200 uA at 27 C: gain ~5, X 0.6 V pk ss_cold -9 dBm
XM1P  X GP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10           ; 10 x replica: same current and density as m1n

* stage-2 input: ac coupling, bias at the switching point
XCY   Y X cap_cmim w=16u l=16u                                ; 384 fF >> ia1 gate (~10 fF): 0.97 of X at Y; bottom plate on X
XRY   VM Y VSS rppd w=0.5u l=40u                              ; 20.9 k: centres Y on VM; tau 8 ns >> 1/(w cy)
XMTN  VM VM VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1            ; shorted ia1 replica: VM = ia1's trip point; 4x area for its offset
XMTP  VM VM VDD VDD sg13_lv_pmos w=4.4u l=0.13u ng=1          ; shorted ia1 replica (p), ia1's ratio 2.2
XCVM  VM VSS cap_cmim w=10u l=10u                             ; 150 fF holds VM against the lo current through XRY

* duty-cycle loop (DR-12): trims edge timing, not a threshold, so with the lo at rest it is open
* (amplifier saturated, VC at VDD) and the operating point is the latched one; stability: dcc_loop
* sense: SP - SN = (2D - 1) VDD, input cm VDD/2
XRSP  LOP SP VSS rppd w=0.5u l=30u                           ; 15.7 k
XRSN  LON SN VSS rppd w=0.5u l=30u                           ; as XRSP
XCSP  SP VSS cap_cmim w=8u l=8u                              ; 96 fF + pair gate: pole ~75 MHz, lo ripple ~25 mV
XCSN  SN VSS cap_cmim w=8u l=8u                              ; as XCSP
* error amplifier: nmos pair, pmos mirror; VC falls as SP - SN rises
XET   ET VBLN VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1          ; tail on the VBLN replica: 1.3..1.6 uA ptat at every corner
XEA   EA SN ET VSS sg13_lv_nmos w=4u l=2u ng=1               ; LON side (diode): weak inversion; tail vds ~0.2 V ss_cold
XEB   VC SP ET VSS sg13_lv_nmos w=4u l=2u ng=1               ; pair, LOP side, drain on VC
XEMA  EA EA VDD VDD sg13_lv_pmos w=1u l=4u ng=1              ; vsg ~0.65 V: EA near VC (0.39..0.65 V), low offset
XEMB  VC EA VDD VDD sg13_lv_pmos w=1u l=4u ng=1              ; mirror output
XCVC  VC VSS cap_cmim w=18u l=18u                            ; 0.49 pF integrator: crossover 2.7..12.8 MHz (dcc_loop)

* common duty loop: the average of LOP and LON against a reference near VDD/2 steers both
* predrivers' fall, so each output's own duty is held, not only LOP - LON
XRCP  LOP SC VSS rppd w=0.5u l=60u                           ; 31 k: sc = (lop + lon)/2, lo ripple cancels
XRCN  LON SC VSS rppd w=0.5u l=60u                           ; as XRCP
XCSC  SC VSS cap_cmim w=8u l=8u                              ; 96 fF: pole ~75 MHz, as the differential sense
XRR1  VDD VR VSS rppd w=0.5u l=118u                          ; 61 k, ~9 uA through the pair
XRR2  VR VSS VSS rppd w=0.5u l=122u                          ; 63 k: vr 0.508 VDD, the average's lead on the crossing duty
XCVR  VR VSS cap_cmim w=8u l=8u                              ; 96 fF holds vr against the pair's kick
* error amplifier: nmos pair, pmos mirror; VCM falls as SC rises
XCT   CT VBLN VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1          ; tail 4 x the differential loop's: settles within the bench
XCA   CA VR CT VSS sg13_lv_nmos w=4u l=2u ng=1               ; reference side (diode): weak inversion
XCB   VCM SC CT VSS sg13_lv_nmos w=4u l=2u ng=1              ; sense side, drain on VCM
XCMA  CA CA VDD VDD sg13_lv_pmos w=4u l=4u ng=1              ; mirror scaled with the tail
XCMB  VCM CA VDD VDD sg13_lv_pmos w=4u l=4u ng=1             ; mirror output
XCVCM VCM VSS cap_cmim w=13u l=13u                           ; 0.25 pF integrator

* stage 2: squaring trunk
XA1N  A1 Y VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=2           ; ia1: 2x area, its trip point's offset against VM (-9 dBm, ss_cold)
XA1P  A1 Y VDD VDD sg13_lv_pmos w=5.72u l=0.13u ng=4          ; ia1 p/n 2.2: rise and fall balanced on the slow sine at Y
XA2N  A2 A1 VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          ; ia2: fo ~2, rail-to-rail edges at small size
XA2P  A2 A1 VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=2         ; fixed pull-up, p/n 1.27: A2 toggles with the loop branch off
XA2C  A2 A1 S2 VDD sg13_lv_pmos w=3u l=0.13u ng=2             ; loop pull-up branch, through XA2S
XA2S  S2 VC VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2            ; actuator: VC low, A2 rises sooner, LOP duty shorter

* stage 2: split, two inverters against one
XPAN  PA A2 VSS VSS sg13_lv_nmos w=2.75u l=0.13u ng=1         ; pa: fo 1.5 into p2, so pa + p2 match n2's delay
XPAP  PA A2 VDD VDD sg13_lv_pmos w=4.23u l=0.13u ng=2         ; p/n 1.54
XP2N  P2 PA VSS VSS sg13_lv_nmos w=4.23u l=0.13u ng=2         ; p2: fo ~3 into p3
XP2P  P2 PA VDD VDD sg13_lv_pmos w=6.51u l=0.13u ng=4         ; p/n 1.54
XN2N  N2 A2 VSS VSS sg13_lv_nmos w=2.7u l=0.13u ng=2          ; n2: one inverter at fo ~5, delay of pa + p2 at every corner
XN2P  N2 A2 VDD VDD sg13_lv_pmos w=4.15u l=0.13u ng=4         ; p/n 1.54

* pair xa: aligns p2 and n2; with no lo it latches, the lo overturns it in its first cycles (DR-9)
XXAN1 N2 P2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1            ; 0.37 x n2, the weaker side: aligns, cannot hold against n2/p2
XXAP1 N2 P2 VDD VDD sg13_lv_pmos w=1.54u l=0.13u ng=2         ; p/n 1.54
XXAN2 P2 N2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1            ; mirror half
XXAP2 P2 N2 VDD VDD sg13_lv_pmos w=1.54u l=0.13u ng=2         ; mirror half

* predrivers and pair xb
XP3N  P3 P2 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4           ; predriver, fixed pull-down: the loop branch adds ~3u
XP3B  P3 P2 Q3P VSS sg13_lv_nmos w=6u l=0.13u ng=2            ; loop pull-down branch, through XP3S: lon's rise, common duty up
XP3S  Q3P VCM VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4         ; actuator, 2 x XP3B: vcm 0.8..0.9 V at ss_cold is past its vt
XP3P  P3 P2 VDD VDD sg13_lv_pmos w=21u l=0.13u ng=8           ; 21u: +0.3 % common duty, vcm clear of its top at ss_cold
XN3N  N3 N2 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4           ; predriver, as p3
XN3B  N3 N2 Q3N VSS sg13_lv_nmos w=6u l=0.13u ng=2            ; loop branch, as XP3B: lop's rise
XN3S  Q3N VCM VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4         ; actuator, as XP3S
XN3P  N3 N2 VDD VDD sg13_lv_pmos w=21u l=0.13u ng=8           ; as XP3P
XXBN1 N3 P3 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1          ; xb: 0.08 x p3/n3, trims residual skew
XXBP1 N3 P3 VDD VDD sg13_lv_pmos w=1.69u l=0.13u ng=2         ; p/n 1.54
XXBN2 P3 N3 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1          ; mirror half
XXBP2 P3 N3 VDD VDD sg13_lv_pmos w=1.69u l=0.13u ng=2         ; mirror half

* drivers: each output <= 150 fF of switch gates + 15 fF wire; LOP in phase with LO
XDPN  LON P3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16         ; largest within 3.5 mA at tt (3.3); fall 33 ps tt, 48 ps ss_cold
XDPP  LON P3 VDD VDD sg13_lv_pmos w=56.4u l=0.13u ng=32       ; p/n 1.76; the two loops set the duty
XDNN  LOP N3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16         ; as the LON driver
XDNP  LOP N3 VDD VDD sg13_lv_pmos w=56.4u l=0.13u ng=32       ; as the LON driver

* estimated wire loads, buffer not drawn
xw_x  X  VSS cparasitic c=4f                                  ; stage 1 to XCY and the feedback resistors
xw_y  Y  VSS cparasitic c=2f                                  ; XCY to ia1
xw_a2 A2 VSS cparasitic c=2f                                  ; ia2 to the split
xw_p2 P2 VSS cparasitic c=3f                                  ; split to xa and predriver
xw_n2 N2 VSS cparasitic c=3f                                  ; split to xa and predriver
xw_p3 P3 VSS cparasitic c=5f                                  ; predriver to the driver gates
xw_n3 N3 VSS cparasitic c=5f                                  ; predriver to the driver gates
xw_sp SP VSS cparasitic c=2f                                  ; sense to the amplifier
xw_sn SN VSS cparasitic c=2f                                  ; sense to the amplifier
xw_vc VC VSS cparasitic c=3f                                  ; integrator to XA2S
xw_s2 S2 VSS cparasitic c=1f                                  ; ia2's loop branch
xw_sc SC VSS cparasitic c=2f                                  ; common sense to the amplifier
xw_vcm VCM VSS cparasitic c=4f                                ; integrator to XP3S and XN3S
.ends lo_buffer
