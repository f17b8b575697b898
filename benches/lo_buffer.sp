* lo_buffer: lop/lon at lo -6 then -9 dBm (DR-1), no rf; prints swing_pct, duty_pct, skew_ps, edge_ps
.include ../cells/murfrontend.spice
.include fixture.spice
.param plo_dbm=-6 flo=2442.5meg
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo})
rlo losrc lo 50
.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(xdut.lop) v(xdut.lon)
* the duty loop starts wound up (lo at rest at the op) and settles in ~350 ns: last 10 ns measured
tran 2p 450n 430n 5p
wrdata lo_m6.txt v(vdd) v(xdut.lop) v(xdut.lon)
* -9 dBm
alterparam plo_dbm=-9
reset
save v(vdd) v(xdut.lop) v(xdut.lon)
tran 2p 450n 430n 5p
wrdata lo_m9.txt v(vdd) v(xdut.lop) v(xdut.lon)
.endc
