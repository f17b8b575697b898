* if_offset: if differential dc offset, lo -6 dBm running, no rf, high gain, code 8; prints offset_mv
.include ../cells/murfrontend.spice
.include fixture.spice
.param plo_dbm=-6 flo=2442.5meg
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo})
rlo losrc lo 50
* the lo buffer held at the operating point where the design puts it running, let go in the first 10 ps
.include lo_start.spice
.control
set wr_vecnames
set wr_singlescale
save v(ifp) v(ifn)
* if settles in ~30 ns, the rf gate's bias in ~130 ns (rb (cc + cgg) 43 ns, kicked by the lo's
* start): if_offset_post.py averages the last 2 x 48 lo periods, from ~120 ns
tran 10p 160n 110n 20p
wrdata if_offset.txt v(ifp) v(ifn)
.endc
