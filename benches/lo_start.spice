* start of the lo buffer in the benches that run the lo from t = 0 (bench startup shows the real start):
* with the lo at rest the operating point latches the buffer and winds both duty loops up, from where
* they would take ~350 ns to settle (design notes). the operating point is taken with the buffer held
* where the design puts it running, as v(lohold) siemens, and let go in the first 10 ps:
* - lop low, lon high: at rest the regenerative pair and duty loops have two dc states, and tt seed 1
*   lost the op near the middle one (design notes)
* - sp, sn at vdd/2: sp - sn = (2d - 1) vdd is 0 at 50 % duty (no kick of vc while the sense settles)
* - vc at vdd - 0.65 V: the mirror diode xema's vsg at half the tail current, which the design puts
*   next to vc (cells/lo_buffer.spice)
* - vcm at 0.85 V: the common actuators' gate (xp3s, xn3s), 0.8..0.9 V by design
.param lo_vc0={vdd-0.65} lo_vcm0=0.85
vlohold lohold 0 dc 100 pwl(0 100 10p 0)
blopr xdut.lop 0 i = v(lohold)*v(xdut.lop)
blonr xdut.lon vdd i = v(lohold)*(v(xdut.lon) - v(vdd))
blosp xdut.xlo.sp 0 i = v(lohold)*(v(xdut.xlo.sp) - v(vdd)/2)
blosn xdut.xlo.sn 0 i = v(lohold)*(v(xdut.xlo.sn) - v(vdd)/2)
blovc xdut.xlo.vc 0 i = v(lohold)*(v(xdut.xlo.vc) - {lo_vc0})
blovcm xdut.xlo.vcm 0 i = v(lohold)*(v(xdut.xlo.vcm) - {lo_vcm0})
