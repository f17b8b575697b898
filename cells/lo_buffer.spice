* lo_buffer: two-stage regenerative CMOS LO buffer, 2.4425 GHz single-ended sine in, LOP/LON rail to rail out.
* IHP SG13G2, sg13_lv MOS at L = 0.13 um, rppd, cap_cmim. Sizes and their derivation: sizing/size_lo_buffer.py.
*
* LO    on-chip 50 ohm rppd to VSS; -6 dBm available (158 mV peak) nominal, must square at -9 dBm (112 mV).
* Stage 1 (M1N/M1P): a CMOS inverter whose n and p gates are AC-coupled separately from LO and biased by
*       replicas (MRN on VBLN: 20 uA PTAT sourced in; MRP on VBLP: 20 uA PTAT sunk out) at a fixed current
*       density, N = 10 units. A self-biased inverter would sit at Vtn + |Vtp| ~ VDD at ss_cold and not
*       amplify (DR-1). Output DC: each gate also sees the output X through Rfb (alpha = Rb/(Rb+Rfb) = 0.2),
*       so the two current-defined devices do not fight: X settles where the n and p pulls balance, near
*       (VBLN + VBLP)/2 ~ VDD/2, with a DC output resistance ~1/(alpha gm) instead of 1/gds.
* Stage 2: X is AC-coupled to Y, which is biased at VM, the trip point of a shorted replica of IA1, so the
*       stage-1 sine is centred on the switching point at every corner. IA1 -> IA2 square it at small size;
*       the signal then splits into two inverters (PA, P2) and one slow inverter (N2) of equal delay.
*       Cross-coupled inverters XA (P2/N2) align the split; identical buffers P3/N3 and drivers follow, with
*       a weaker pair XB at P3/N3. LOP is in phase with LO, LON in anti-phase.
* Output: LOP, LON each drive the mixer switch gates (<= 150 fF) plus 15 fF of wire.
* Pins: VBLN sits at ~0.66 V, VBLP at ~0.44 V at ss_cold 1.08 V (compliance: <= VDD-0.3, >= 0.3 V).
* With no LO the pair XA latches (LOP/LON at the rails); the LO overturns it on its first cycles (DR-9).
* Duty loop (DR-12): LOP and LON, low-passed, feed an error amplifier that integrates on VC; VC sets a
*       pull-up branch of IA2, so it moves the rise of A2 and with it LOP - LON. It trims edge timing, not
*       a threshold: the static state does not depend on VC, so with the LO at rest the loop is open (the
*       amplifier saturates, VC at VDD) and the operating point is the latched one. Stability: bench dcc_loop.
*
.subckt lo_buffer VDD VSS LO LOP LON VBLN VBLP

* ---- termination ----
XRT   LO VSS VSS rppd w=10u l=1.65u                           ; 50 ohm: 0.165 sq x 260 ohm/sq + 2 x 3.5 ohm heads

* ---- stage 1: current-defined inverter ----
XCN   GN LO cap_cmim w=20u l=20u                              ; 600 fF >= 5x the Miller-loaded n gate (~36 fF); bottom plate (MINUS) on LO
XCP   GP LO cap_cmim w=20u l=20u                              ; 600 fF >= 5x the Miller-loaded p gate (~70 fF): 1 dB LO loss
XMRN  VBLN VBLN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; replica of one M1N finger: 16.9 uA at -20 C -> gm/ID 11.7, VBLN 0.65 V at ss_cold
XMRP  VBLP VBLP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1        ; replica of one M1P finger: gm/ID 11.6 at ss_cold, VBLP 0.43..0.45 V at ss
XRBN  VBLN GN VSS rppd w=0.5u l=30u                           ; 15.7 k replica -> n gate, >> 1/(w Cc) = 109 ohm
XRBP  VBLP GP VSS rppd w=0.5u l=30u                           ; 15.7 k replica -> p gate
XRFN  X GN VSS rppd w=0.5u l=120u                             ; 62.5 k output -> n gate: alpha 0.2 defines the output DC; diverts <= 1.5 uA of the replica
XRFP  X GP VSS rppd w=0.5u l=120u                             ; 62.5 k output -> p gate: same, so X sits near (VBLN+VBLP)/2
XM1N  X GN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10           ; 10 x replica: 200 uA at 27 C; gain ~5 at 2.44 GHz, X ~0.6 V peak at ss_cold -9 dBm
XM1P  X GP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10           ; 10 x replica: same current and density as M1N

* ---- stage-2 input: AC coupling, bias at the switching point ----
XCY   Y X cap_cmim w=16u l=16u                                ; 384 fF >> IA1 gate (~10 fF with Miller): 0.97 of X reaches Y; bottom plate on X
XRY   VM Y VSS rppd w=0.5u l=40u                              ; 20.9 k: centres Y on VM; tau 8 ns, >> 1/(w Cy)
XMTN  VM VM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1          ; shorted replica of IA1 (n), smallest matching size: static 10 uA at tt
XMTP  VM VM VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1          ; shorted replica of IA1 (p), same 2.2 ratio as IA1
XCVM  VM VSS cap_cmim w=10u l=10u                             ; 150 fF holds VM against the LO current that XRY returns

* ---- duty-cycle correction loop (DR-12) ----
* sense: rppd/cmim low-pass per output; SP - SN = (2D - 1) VDD, input CM VDD/2
XRSP  LOP SP VSS rppd w=0.5u l=30u                           ; 15.7 k
XRSN  LON SN VSS rppd w=0.5u l=30u                           ; mirror of the LOP side
XCSP  SP VSS cap_cmim w=8u l=8u                              ; 96 fF + the pair gate: pole ~75 MHz, LO ripple ~25 mV on SP
XCSN  SN VSS cap_cmim w=8u l=8u                              ; as XCSP
* error amplifier: nMOS pair, pMOS mirror; VC falls as SP - SN rises
XET   ET VBLN VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1          ; tail on the VBLN replica: 1.3..1.6 uA PTAT at every corner
XEA   EA SN ET VSS sg13_lv_nmos w=4u l=2u ng=1               ; pair, LON side (diode side): weak inversion, tail VDS ~0.2 V at ss_cold
XEB   VC SP ET VSS sg13_lv_nmos w=4u l=2u ng=1               ; pair, LOP side, drain on the output VC
XEMA  EA EA VDD VDD sg13_lv_pmos w=1u l=4u ng=1              ; mirror diode: VSG ~0.65 V, EA near VC (0.39..0.65 V): low systematic offset
XEMB  VC EA VDD VDD sg13_lv_pmos w=1u l=4u ng=1              ; mirror output
XCVC  VC VSS cap_cmim w=18u l=18u                            ; 0.49 pF integrator: crossover 2.7..12.8 MHz (dcc_loop)

* ---- stage 2: squaring trunk ----
XA1N  A1 Y VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1           ; IA1: light load on Y so stage 1 still squares at -11 dBm
XA1P  A1 Y VDD VDD sg13_lv_pmos w=2.86u l=0.13u ng=2          ; IA1 p/n 2.2: rise and fall balanced on the slow sine at Y
XA2N  A2 A1 VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          ; IA2: FO ~2 from IA1, rail-to-rail edges at small size
XA2P  A2 A1 VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=2         ; fixed pull-up, p/n 1.27: A2 still toggles with the loop's branch off
XA2C  A2 A1 S2 VDD sg13_lv_pmos w=3u l=0.13u ng=2             ; loop's pull-up branch, fed through XA2S
XA2S  S2 VC VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2            ; actuator: VC low -> A2 rises faster -> LOP duty shorter

* ---- stage 2: complementary split (two inverters against one) ----
XPAN  PA A2 VSS VSS sg13_lv_nmos w=2.75u l=0.13u ng=1         ; PA: FO 1.5 into P2, so PA + P2 match the delay of N2
XPAP  PA A2 VDD VDD sg13_lv_pmos w=4.23u l=0.13u ng=2         ; p/n 1.54
XP2N  P2 PA VSS VSS sg13_lv_nmos w=4.23u l=0.13u ng=2         ; P2: FO ~3 into P3
XP2P  P2 PA VDD VDD sg13_lv_pmos w=6.51u l=0.13u ng=4         ; p/n 1.54
XN2N  N2 A2 VSS VSS sg13_lv_nmos w=2.7u l=0.13u ng=2          ; N2: one inverter at FO ~5 into N3, delay of PA + P2 at every corner
XN2P  N2 A2 VDD VDD sg13_lv_pmos w=4.15u l=0.13u ng=4         ; p/n 1.54

* ---- regenerative pair XA: aligns P2 and N2 ----
XXAN1 N2 P2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1            ; 0.37 x N2 (the weaker side it must follow): aligns, cannot hold against N2/P2
XXAP1 N2 P2 VDD VDD sg13_lv_pmos w=1.54u l=0.13u ng=2         ; p/n 1.54
XXAN2 P2 N2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1            ; mirror half of the pair
XXAP2 P2 N2 VDD VDD sg13_lv_pmos w=1.54u l=0.13u ng=2         ; mirror half of the pair

* ---- predrivers and second pair XB ----
XP3N  P3 P2 VSS VSS sg13_lv_nmos w=13u l=0.13u ng=4           ; predriver: FO 2.5 into the driver
XP3P  P3 P2 VDD VDD sg13_lv_pmos w=21.5u l=0.13u ng=8         ; p/n 1.65: centres the duty at ss_cold in the macro (20u: 53.3 %, 24u: 46.4 %)
XN3N  N3 N2 VSS VSS sg13_lv_nmos w=13u l=0.13u ng=4           ; predriver, identical to P3
XN3P  N3 N2 VDD VDD sg13_lv_pmos w=21.5u l=0.13u ng=8         ; p/n 1.65, as P3
XXBN1 N3 P3 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1          ; pair XB: 0.08 x P3/N3, trims residual skew before the drivers
XXBP1 N3 P3 VDD VDD sg13_lv_pmos w=1.69u l=0.13u ng=2         ; p/n 1.54
XXBN2 P3 N3 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1          ; mirror half of XB
XXBP2 P3 N3 VDD VDD sg13_lv_pmos w=1.69u l=0.13u ng=2         ; mirror half of XB

* ---- output drivers (165 fF each) ----
XDPN  LON P3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16         ; 32 um: largest that keeps the tt current <= 3.5 mA (3.3 mA); fall 10-90 % 33 ps tt, 48 ps ss_cold
XDPP  LON P3 VDD VDD sg13_lv_pmos w=56.4u l=0.13u ng=32       ; p/n 1.76: centres the common duty of both outputs; the loop sets LOP - LON
XDNN  LOP N3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16         ; identical to the LON driver
XDNP  LOP N3 VDD VDD sg13_lv_pmos w=56.4u l=0.13u ng=32       ; identical to the LON driver

* ---- estimated wire loads of the inner nets (kit cparasitic; the buffer is not drawn yet) ----
xw_x  X  VSS cparasitic c=4f                                  ; stage-1 output to XCY and the feedback resistors
xw_y  Y  VSS cparasitic c=2f                                  ; XCY to IA1
xw_a2 A2 VSS cparasitic c=2f                                  ; IA2 to the split
xw_p2 P2 VSS cparasitic c=3f                                  ; split to pair XA and predriver
xw_n2 N2 VSS cparasitic c=3f                                  ; split to pair XA and predriver
xw_p3 P3 VSS cparasitic c=5f                                  ; predriver to the 32 um driver gates
xw_n3 N3 VSS cparasitic c=5f                                  ; predriver to the 32 um driver gates
xw_sp SP VSS cparasitic c=2f                                  ; duty loop: sense to the amplifier
xw_sn SN VSS cparasitic c=2f                                  ; duty loop: sense to the amplifier
xw_vc VC VSS cparasitic c=3f                                  ; duty loop: integrator to XA2S
xw_s2 S2 VSS cparasitic c=1f                                  ; IA2's loop branch
.ends lo_buffer
