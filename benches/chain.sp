* chain: the whole macro converts a -45 dBm tone at fLO + 2.5 MHz; high gain, then low gain; code 8.
* Prints through chain_post.py: cg_db, cg_lg_db, gain_step_db, power_mw (DFT over one IF period), and
* for the datasheet lo_leak_dbm (the LO tone at RFIN, from v(rfin)).
* The run settles for 100 ns (saved from 90 ns; IF pole >= 20 MHz, CMFB and bias already at their
* operating point) and saves only the nodes the post-script reads.
.include ../cells/murfrontend.spice
.include fixture.spice
.include tone_sources.spice
.control
set wr_vecnames
set wr_singlescale
save v(ifp) v(ifn) v(rfsrc) v(rfin) v(vdd) i(vvdd)
tran 10p 500n 90n 20p
wrdata chain_hg.txt v(ifp) v(ifn) v(rfsrc) v(rfin) v(vdd) i(vvdd)
alterparam hg=0
reset
save v(ifp) v(ifn) v(rfsrc) v(rfin) v(vdd) i(vvdd)
tran 10p 500n 90n 20p
wrdata chain_lg.txt v(ifp) v(ifn) v(rfsrc) v(rfin) v(vdd) i(vvdd)
.endc
