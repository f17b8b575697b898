* lo_buffer: lop/lon at lo -9 then -6 dBm (DR-1) in one transient, no rf; prints swing_pct, duty_pct, skew_ps, edge_ps
.include ../cells/murfrontend.spice
.include fixture.spice
* the duty loops start near their settled state (lo_start.spice)
.include lo_start.spice
* lo at -9 dBm from 0, raised to -6 dBm at n9 periods (250.15 ns) by a second source in series, in phase
* (its delay is a whole number of lo periods); each level is measured over the 10 ns that end at t9 and t6
.param flo=2442.5meg n9=611 t9={n9/flo} t6=450n
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
vlo losrc lo6 dc 0 sin(0 {2*sqrt(0.1*pwr(10, -9/10))} {flo})
vlo6 lo6 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, -6/10)) - 2*sqrt(0.1*pwr(10, -9/10))} {flo} {t9})
rlo losrc lo 50
* step control. ngspice's maximum step is one number a run: 10 ps, at which the loops settle as at 5 ps;
* in the two measured stretches an isolated 35 GHz source on 1 pF, whose truncation error holds the step
* near 4 ps, resolves the lo's edges at least as finely as a 5 ps maximum step (design notes, "Sign-off time")
vsgate sgate 0 pwl(0 0 {t9-10.5n} 0 {t9-10.49n} 1 {t9+0.1n} 1 {t9+0.11n} 0 {t6-10.5n} 0 {t6-10.49n} 1)
bstep sdrv 0 v = v(sgate)*sin(2*pi*35e9*time)
rstep sdrv stepc 1
cstep stepc 0 1p
.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(xdut.lop) v(xdut.lon)
* from 12 ns before the -9 dBm stretch's end; lo_buffer_post.py measures the 10 ns that end at 611 lo
* periods (-9 dBm) and at the record's end (-6 dBm)
tran 2p 450n 238n 10p
wrdata lo.txt v(vdd) v(xdut.lop) v(xdut.lon)
.endc
