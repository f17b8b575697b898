* bias: PTAT current distribution of murfrontend (IHP SG13G2), low-voltage cascode mirrors from IREF.
* IREF (10 uA x T/300.15 K) is sunk here; every output is a cascoded mirror copy of it:
*   VB1, VCAS, VBLN source 20 uA; VBLP sinks 20 uA; VBMIX sources I_u (N0 + code), I_u = 0.8 uA, N0 = 14,
*   code = TRIM3..TRIM0 (TRIM3 the MSB, centre code 8): 11.2 .. 23.2 uA, largest step 20 log(15/14) = 0.60 dB.
* Sizes come from sizing/size_bias.py. Units: nMOS 2.2/2 um finger = 2 uA, pMOS 3/2 um finger = 0.8 uA
* (both at gm/ID ~15); cascode fingers 2.2/1 and 3/1 um at the same current per finger.
* Mirror VDS ~0.23 V at ss_cold (>= 100 mV above VDsat there); sourcing pins hold their current within
* 1 % up to VDD - 0.21 V and sinking VBLP down to 0.29 V at ss_cold, 1.08 V.
.subckt bias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VB1 VCAS VBMIX VBLN VBLP

* ---- nMOS reference: IREF splits 3:2 between the cascoded branch (MNC0/MN0) and the level branch (RX/MNS) ----
* MNC0 3 cascode fingers, diode-connected at IREF: always saturated; its gate is the nMOS cascode bias
xmnc0 IREF IREF n0 VSS sg13_lv_nmos w=6.6u l=1u ng=3
* MN0 3 mirror fingers (6 uA): the mirror reference, VDS = IREF - VGS(MNC0) matches every output's VDS
xmn0 n0 an VSS VSS sg13_lv_nmos w=6.6u l=2u ng=3
* RX 72 kohm carries the 4 uA level branch: IREF - an = 0.29 V sets the mirror VDS (0.25 V at ss_cold)
xrx IREF an VSS rppd w=0.5u l=140u
* MNS 2 fingers (4.3 um, trimmed from 4.4 um for the VDS it sits at), diode at the mirror gate an
xmns an an VSS VSS sg13_lv_nmos w=4.3u l=2u ng=2

* ---- nMOS outputs (gate an, cascode gate IREF) ----
* VBLP: sinks 20 uA (10 fingers)
xmnc1 VBLP IREF n1 VSS sg13_lv_nmos w=22u l=1u ng=10
xmn1 n1 an VSS VSS sg13_lv_nmos w=22u l=2u ng=10
* pMOS reference feed: 8 uA (4 fingers) into ap
xmnc2 ap IREF n2 VSS sg13_lv_nmos w=8.8u l=1u ng=4
xmn2 n2 an VSS VSS sg13_lv_nmos w=8.8u l=2u ng=4
* pMOS cascode bias feed: 4 uA (2 fingers), uncascoded: it only sets a bias voltage
xmn3 pp an VSS VSS sg13_lv_nmos w=4.4u l=2u ng=2

* ---- pMOS cascode bias: pp = VDD - VSG(MPB) - 4 uA x RP, so the pMOS mirrors sit at VSD ~0.23 V (ss_cold) ----
* RP 70 kohm
xrp pb pp VSS rppd w=0.5u l=135u
* MPB 5 cascode fingers at the cascodes' current per finger: VSG(MPB) tracks VSG of every cascode
xmpb pb pb VDD VDD sg13_lv_pmos w=15u l=1u ng=5

* ---- pMOS reference (8 uA, 10 fingers), wide-swing: MP0 gate at the cascode drain ap ----
xmp0 p0 ap VDD VDD sg13_lv_pmos w=30u l=2u ng=10
xmpc0 ap pp p0 VDD sg13_lv_pmos w=30u l=1u ng=10

* ---- pMOS outputs (gate ap, cascode gate pp): 25 fingers = 20 uA ----
xmp1 p1 ap VDD VDD sg13_lv_pmos w=75u l=2u ng=25
xmpc1 VB1 pp p1 VDD sg13_lv_pmos w=75u l=1u ng=25
xmp2 p2 ap VDD VDD sg13_lv_pmos w=75u l=2u ng=25
xmpc2 VCAS pp p2 VDD sg13_lv_pmos w=75u l=1u ng=25
xmp3 p3 ap VDD VDD sg13_lv_pmos w=75u l=2u ng=25
xmpc3 VBLN pp p3 VDD sg13_lv_pmos w=75u l=1u ng=25
* VBMIX fixed part: N0 = 14 units of I_u = 0.8 uA = 14 fingers
xmp4 p4 ap VDD VDD sg13_lv_pmos w=42u l=2u ng=14
xmpc4 VBMIX pp p4 VDD sg13_lv_pmos w=42u l=1u ng=14

* ---- VBMIX trim bits: 1, 2, 4, 8 units (1, 2, 4, 8 fingers). A bit switches its cascode gate:
* TRIMn = 1: nMOS pass (1/0.13 um, VGS >= 0.6 V) ties it to pp; TRIMn = 0: pMOS pull-up (1/0.13 um) ties it
* to VDD and the branch is off. Static levels, no complement needed.
xmt0 pt0 ap VDD VDD sg13_lv_pmos w=3u l=2u ng=1
xmtc0 VBMIX cg0 pt0 VDD sg13_lv_pmos w=3u l=1u ng=1
xsn0 pp TRIM0 cg0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp0 cg0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt1 pt1 ap VDD VDD sg13_lv_pmos w=6u l=2u ng=2
xmtc1 VBMIX cg1 pt1 VDD sg13_lv_pmos w=6u l=1u ng=2
xsn1 pp TRIM1 cg1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp1 cg1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt2 pt2 ap VDD VDD sg13_lv_pmos w=12u l=2u ng=4
xmtc2 VBMIX cg2 pt2 VDD sg13_lv_pmos w=12u l=1u ng=4
xsn2 pp TRIM2 cg2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp2 cg2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt3 pt3 ap VDD VDD sg13_lv_pmos w=24u l=2u ng=8
xmtc3 VBMIX cg3 pt3 VDD sg13_lv_pmos w=24u l=1u ng=8
xsn3 pp TRIM3 cg3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp3 cg3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends bias
