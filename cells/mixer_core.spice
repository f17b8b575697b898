* mixer_core: differential switched-transconductor down-conversion mixer
.subckt mixer_core VDD VSS RF VBMIX LOP LON IFP IFN

* rf input
* cc 4 pF: gate/pin -0.6 dB against the 0.28 pF input
xcc RF rfg cap_cmim w=51.6u l=51.6u
* rb 10 kohm: rb (cc + cgg) = 43 ns, the gate's dc settles from the lo's start-up kick
* (~6 mV) within 100 ns (~1 us at 100 kohm); 40 x the gate's 0.23 kohm at rf: -0.2 dB
xrb VBMIX rfg VSS rppd w=0.5u l=19.4u

* transconductors: ifp m3 (rf, lop) + m6 (vbmix, lon); ifn m4 (rf, lon) + m5 (vbmix, lop)
* 128/0.13 um, 16 x 8 um: 70 uA, 0.55 uA/um at tt code 8, gm/ID 25 = 91 % of the
* weak-inversion plateau (83 % at ss_cold code 15); gm 1.77 mS; cgg 131 fF, two on rfg
xm3 IFP rfg s3 VSS sg13_lv_nmos w=128u l=0.13u ng=16
xm4 IFN rfg s4 VSS sg13_lv_nmos w=128u l=0.13u ng=16
xm5 IFN VBMIX s5 VSS sg13_lv_nmos w=128u l=0.13u ng=16
xm6 IFP VBMIX s6 VSS sg13_lv_nmos w=128u l=0.13u ng=16
* rd 188 ohm each, own resistor (DR-5): k = gm (rd + ron) = 0.39, near the g3 null at k = 0.5;
* 0.25 at code 0 still holds ~160 mV iip3 at the gate, -20 C; gain (2/pi) gm/(1 + k) r_side
xrd3 s3 d3 VSS rppd w=4u l=2.63u
xrd4 s4 d4 VSS rppd w=4u l=2.63u
xrd5 s5 d5 VSS rppd w=4u l=2.63u
xrd6 s6 d6 VSS rppd w=4u l=2.63u
* lo switches 20/0.13 um, 4 x 5 um: ron ~32 ohm (0.15 rd), light lo gates
xs3 d3 LOP VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
xs4 d4 LON VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
xs5 d5 LOP VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
xs6 d6 LON VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
* half-size dummies on the other phase: cancel the channel charge dumped into d3..d6
xq3 d3 LON d3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
xq4 d4 LOP d4 VSS sg13_lv_nmos w=10u l=0.13u ng=2
xq5 d5 LON d5 VSS sg13_lv_nmos w=10u l=0.13u ng=2
xq6 d6 LOP d6 VSS sg13_lv_nmos w=10u l=0.13u ng=2

* pmos loads and resistive cmfb (net cmfb holds the load gates only)
* loads 32/1 um, 8 x 4 um: 2.2 uA/um, vsg nearly flat with temperature;
* l 1 um keeps their flicker under the white floor
xmp1 IFP cmfb VDD VDD sg13_lv_pmos w=32u l=1u ng=8
xmp2 IFN cmfb VDD VDD sg13_lv_pmos w=32u l=1u ng=8
* r_cmfb 100 kohm: 10 uS per side beside the 200 uS of the if load
xrc1 IFP cmfb VSS rppd w=0.5u l=194u
xrc2 IFN cmfb VSS rppd w=0.5u l=194u
* c_ff 0.3 pF >= c_gp 0.27 pF of one load gate (DR-2)
xcf1 IFP cmfb cap_cmim w=14.14u l=14.14u
xcf2 IFN cmfb cap_cmim w=14.14u l=14.14u
* c_if 0.15 pF across ifp/ifn: lo and rf ripple; drawn as two cross-connected halves of 0.075 pF
* so that each IF node holds one top plate and one bottom plate (the bottom plate's own parasitic
* is larger), and the IF routes stay mirrored about the core's axis
xcifa IFP IFN cap_cmim w=7.05u l=7.05u
xcifb IFN IFP cap_cmim w=7.05u l=7.05u

* vbmix: transconductor replica at the core's vds (DR-7), sized for the untrimmed spread (R-13)
* loop mr, mpr, mpm, mx, ms sets vbmix so that mr, m3's size in four instances (each its own
* mismatch draw: 1.0 mV of threshold sigma and 1 nm of length, against 1.9 mV and 2 nm for one 1/4
* copy), carries m3's current, four times the bias current, with its drain at VDD - vsg of mpr, a
* whole load: the replica drain follows the output cm
xmr1 rd VBMIX rs VSS sg13_lv_nmos w=32u l=0.13u ng=4
xmr2 rd VBMIX rs VSS sg13_lv_nmos w=32u l=0.13u ng=4
xmr3 rd VBMIX rs VSS sg13_lv_nmos w=32u l=0.13u ng=4
xmr4 rd VBMIX rs VSS sg13_lv_nmos w=32u l=0.13u ng=4
* 4 rd, two parallel pairs in series: one rd at m3's current
xrr1 rs r1 VSS rppd w=4u l=2.63u
xrr2 rs r1 VSS rppd w=4u l=2.63u
xrr3 r1 r4 VSS rppd w=4u l=2.63u
xrr4 r1 r4 VSS rppd w=4u l=2.63u
* replica switch 20/0.13 um, a whole switch, gate at VDD
xsr r4 VDD VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
* mpr 32/1 um: eight load fingers, a whole load, diode
xmpr rd rd VDD VDD sg13_lv_pmos w=32u l=1u ng=8
* mpm 8/1 um: copies a quarter of the replica current into mx, the bias current
xmpm x rd VDD VDD sg13_lv_pmos w=8u l=1u ng=2
* mx/ms 10/2 um: 1:1 mirror at the 5/1 um pair's w/l and vgs, four times its area (half its
* threshold sigma, 1.7 -> 0.9 mV); ms sinks the bias current from vbmix
xmx x x VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xms VBMIX x VSS VSS sg13_lv_nmos w=10u l=2u ng=2
* vbmix bypass 3 pF >= 10 cgg(m5 + m6) (DR-3); dominant pole of the replica loop
xcb VBMIX VSS cap_cmim w=44.7u l=44.7u
.ends mixer_core
