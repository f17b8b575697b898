* chain: -45 dBm at flo + 2.5 MHz, high then low gain, code 8; prints cg_db, gain_step_db, power_mw
.include ../cells/murfrontend.spice
.include fixture.spice
.include tone_sources.spice
.control
set wr_vecnames
set wr_singlescale
* high gain; only the nodes chain_post.py reads
save v(ifp) v(ifn) v(rfsrc) v(rfin) v(vdd) i(vvdd)
* 100 ns settle (if pole >= 20 MHz, cmfb and bias start at their op), then one if period for the dft
tran 10p 500n 90n 20p
wrdata chain_hg.txt v(ifp) v(ifn) v(rfsrc) v(rfin) v(vdd) i(vvdd)
* low gain
alterparam hg=0
reset
save v(ifp) v(ifn) v(rfsrc) v(rfin) v(vdd) i(vvdd)
tran 10p 500n 90n 20p
wrdata chain_lg.txt v(ifp) v(ifn) v(rfsrc) v(rfin) v(vdd) i(vvdd)
.endc
