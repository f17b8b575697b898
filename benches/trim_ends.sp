* trim_ends: the chain's high-gain conversion at the trim code's ends, code 0 and code 15 (as bench chain
* at code 8). Prints through trim_ends_post.py: cg_code0_db, cg_code15_db.
.include ../cells/murfrontend.spice
.include fixture.spice
.param prf_dbm=-45 plo_dbm=-6 flo=2442.5meg fif=2.5meg
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, prf_dbm/10))} {flo+fif})
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo})
rlo losrc lo 50
.control
set wr_vecnames
set wr_singlescale
alterparam code=0
reset
save v(ifp) v(ifn) v(rfsrc) v(vdd) i(vvdd)
tran 10p 500n 90n 20p
wrdata chain_code0.txt v(ifp) v(ifn) v(rfsrc) v(vdd) i(vvdd)
alterparam code=15
reset
save v(ifp) v(ifn) v(rfsrc) v(vdd) i(vvdd)
tran 10p 500n 90n 20p
wrdata chain_code15.txt v(ifp) v(ifn) v(rfsrc) v(vdd) i(vvdd)
.endc
