* lo_buffer: the LO buffer in the whole macro, LO at -6 dBm and then at -9 dBm (DR-1); no RF tone.
* Prints through lo_buffer_post.py, for each level: swing_pct, duty_pct, skew_ps, edge_ps at LOP/LON
* (the mixer's switch gates), over the last 10 ns of a 450 ns run (5 ps maximum step): the duty loop starts wound up (at the
* operating point the LO is at rest and the loop's amplifier saturates) and settles within ~350 ns.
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
tran 2p 450n 430n 5p
wrdata lo_m6.txt v(vdd) v(xdut.lop) v(xdut.lon)
alterparam plo_dbm=-9
reset
save v(vdd) v(xdut.lop) v(xdut.lon)
tran 2p 450n 430n 5p
wrdata lo_m9.txt v(vdd) v(xdut.lop) v(xdut.lon)
.endc
