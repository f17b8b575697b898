* startup: vdd ramped in 1 us, the lo 1 us after the ramp ends, no rf; prints settle_us
.include ../cells/murfrontend.spice
.include fixture.spice
.param plo_dbm=-6 flo=2442.5meg
* iref follows the ramp (fixture)
vvdd vdd 0 pwl(0 0 1u {vdd})
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
* lo from 2 us at zero phase, no step: a regenerative pair latched without lo must release (DR-9)
vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo} 2u)
rlo losrc lo 50
.control
set wr_vecnames
set wr_singlescale
* bias lines, if cm, supply current and lop/lon for startup_post.py
save v(vdd) i(vvdd) v(ifp) v(ifn) v(xdut.lop) v(xdut.lon) v(xdut.vb1) v(xdut.vcas) v(xdut.vbmix) v(xdut.vbln) v(xdut.vblp)
* 2.7 us: the figure's reach is 1.5 us after the ramp (startup_post.py needs 200 ns settled at the end;
* 1.03..1.26 us read at the corners); a later settling fails the bench, it is never read as met.
* 200 ps maximum step: the first 2 us hold no lo, and once it runs the step is set by the truncation
* error at its edges (~20 ps); settle_us reads as at 20 ps (design notes, "Sign-off time")
tran 10p 2.7u 0 200p
wrdata startup.txt v(vdd) i(vvdd) v(ifp) v(ifn) v(xdut.lop) v(xdut.lon) v(xdut.vb1) v(xdut.vcas) v(xdut.vbmix) v(xdut.vbln) v(xdut.vblp)
.endc
