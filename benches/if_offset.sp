* if_offset: the IF output's differential DC offset, whole macro, LO at -6 dBm running, no RF tone,
* high gain, code 8. Mismatch moves it: transconductor and load thresholds, Rd, the LO's duty and skew.
* The run starts from the operating point with the LO static; the IF settles within ~30 ns (IF pole
* >= 20 MHz), all but a slow part through the RF gate's bias, Rb (Cc + Cgg) ~0.42 us, which the LO's
* start kicks by ~4 mV: the 80 ns figure reads ~0.6 mV (7 %) under the value after 2 us (tt, seed 1;
* design notes). if_offset_post.py averages v(ifp) - v(ifn) over 48 whole LO periods at the end and
* prints offset_mv (its magnitude), offset_signed_mv and drift_mv (the 48 periods before, less the last).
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
