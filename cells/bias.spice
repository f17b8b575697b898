* bias: ptat current distribution, low-voltage cascode mirrors from iref
.subckt bias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VB1 VCAS VBMIX VBLN VBLP

* nmos reference: iref splits 3:2, cascoded branch and level branch
* mnc0 3 x 2.2/1 um: diode at iref, saturated at every corner; its gate is the nmos cascode bias
xmnc0 IREF IREF n0 VSS sg13_lv_nmos w=6.6u l=1u ng=3
* mn0 3 x 4.4/4 um: 6 uA, 2 uA a finger at gm/ID ~15; its vds matches every output's. Every device
* on an is 4.4/4 um a finger (2.2/2 before): at the same w/l, four times the area halves the
* reference mirror's threshold sigma, which moves every replica's current alike (R-13)
xmn0 n0 an VSS VSS sg13_lv_nmos w=13.2u l=4u ng=3
* rx 72 kohm: 4 uA level branch, iref - an = 0.29 V sets the mirror vds (0.25 V at ss_cold)
xrx IREF an VSS rppd w=0.5u l=140u
* mns 2 fingers, 8.6/4 um (8.8 trimmed for its larger vds): diode at the mirror gate an
xmns an an VSS VSS sg13_lv_nmos w=8.6u l=4u ng=2

* nmos outputs: gate an, cascode gate iref
* vblp sinks 20 uA: 10 fingers; within 1 % down to 0.29 V at ss_cold
xmnc1 VBLP IREF n1 VSS sg13_lv_nmos w=22u l=1u ng=10
xmn1 n1 an VSS VSS sg13_lv_nmos w=44u l=4u ng=10
* pmos reference feed: 8 uA, 4 fingers into ap
xmnc2 ap IREF n2 VSS sg13_lv_nmos w=8.8u l=1u ng=4
xmn2 n2 an VSS VSS sg13_lv_nmos w=17.6u l=4u ng=4
* pmos cascode bias feed: 4 uA, 2 fingers, no cascode: it only sets a voltage
xmn3 pp an VSS VSS sg13_lv_nmos w=8.8u l=4u ng=2

* pmos cascode bias: pp = VDD - vsg(mpb) - 4 uA x rp
* rp 70 kohm: pmos mirrors at vsd ~0.23 V at ss_cold, >= 100 mV above vdsat
xrp pb pp VSS rppd w=0.5u l=135u
* mpb 5 x 3/1 um: the cascodes' current a finger, so its vsg tracks every cascode's
xmpb pb pb VDD VDD sg13_lv_pmos w=15u l=1u ng=5

* pmos reference: 8 uA, wide swing, mp0 gate at the cascode drain ap
* mp0 10 x 3/2 um: 0.8 uA a finger at gm/ID ~15; cascodes 3/1 um at the same current
xmp0 p0 ap VDD VDD sg13_lv_pmos w=30u l=2u ng=10
xmpc0 ap pp p0 VDD sg13_lv_pmos w=30u l=1u ng=10

* pmos outputs: gate ap, cascode gate pp
* 0.8 uA a finger; within 1 % up to VDD - 0.21 V at ss_cold
* vb1 400 fingers = 320 uA: the lna's 16-finger m1 replica at m1's density (R-13)
xmp1 p1 ap VDD VDD sg13_lv_pmos w=1200u l=2u ng=400
xmpc1 VB1 pp p1 VDD sg13_lv_pmos w=1200u l=1u ng=400
* vcas 100 fingers = 80 uA: the lna's four vcas diodes at 20 uA each (R-13)
xmp2 p2 ap VDD VDD sg13_lv_pmos w=300u l=2u ng=100
xmpc2 VCAS pp p2 VDD sg13_lv_pmos w=300u l=1u ng=100
* vbln 25 fingers = 20 uA
xmp3 p3 ap VDD VDD sg13_lv_pmos w=75u l=2u ng=25
xmpc3 VBLN pp p3 VDD sg13_lv_pmos w=75u l=1u ng=25
* vbmix fixed part: n0 = 14 units of 0.8 uA, 14 fingers
xmp4 p4 ap VDD VDD sg13_lv_pmos w=42u l=2u ng=14
xmpc4 VBMIX pp p4 VDD sg13_lv_pmos w=42u l=1u ng=14

* vbmix trim: 1, 2, 4, 8 units, trim3 the msb; 11.2..23.2 uA, steps <= 20 log(15/14) = 0.60 dB
* trimn 1: nmos pass (vgs >= 0.6 V) ties the cascode gate to pp; 0: pmos pull-up, branch off
* bit 0
xmt0 pt0 ap VDD VDD sg13_lv_pmos w=3u l=2u ng=1
xmtc0 VBMIX cg0 pt0 VDD sg13_lv_pmos w=3u l=1u ng=1
xsn0 pp TRIM0 cg0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp0 cg0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bit 1
xmt1 pt1 ap VDD VDD sg13_lv_pmos w=6u l=2u ng=2
xmtc1 VBMIX cg1 pt1 VDD sg13_lv_pmos w=6u l=1u ng=2
xsn1 pp TRIM1 cg1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp1 cg1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bit 2
xmt2 pt2 ap VDD VDD sg13_lv_pmos w=12u l=2u ng=4
xmtc2 VBMIX cg2 pt2 VDD sg13_lv_pmos w=12u l=1u ng=4
xsn2 pp TRIM2 cg2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp2 cg2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bit 3
xmt3 pt3 ap VDD VDD sg13_lv_pmos w=24u l=2u ng=8
xmtc3 VBMIX cg3 pt3 VDD sg13_lv_pmos w=24u l=1u ng=8
xsn3 pp TRIM3 cg3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp3 cg3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends bias
