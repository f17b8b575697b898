* if_offset: the IF output's differential DC offset, whole macro, LO at -6 dBm running, no RF tone,
* high gain, code 8. Mismatch moves it: transconductor and load thresholds, Rd, the LO's duty and skew.
* The run starts from the operating point with the LO static and lets the IF settle for 60 ns (IF pole
* >= 20 MHz, so many time constants); if_offset_post.py averages v(ifp) - v(ifn) over whole LO
* periods at the end of the run and prints offset_mv (its magnitude), offset_signed_mv and, for the
* record, drift_mv (the same average 20 LO periods earlier, less the last).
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
save v(ifp) v(ifn)
tran 10p 80n 30n 20p
wrdata if_offset.txt v(ifp) v(ifn)
.endc
