* trim_ends: high-gain conversion as bench chain, at codes 0 and 15; prints cg_code0_db, cg_code15_db
.include ../cells/murfrontend.spice
.include fixture.spice
.include tone_sources.spice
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
