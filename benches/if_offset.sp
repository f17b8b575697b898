* if_offset: the IF output's differential DC offset, whole macro, LO at -6 dBm running, no RF tone,
* high gain, code 8. Mismatch moves it: transconductor and load thresholds, Rd, the LO's duty and skew.
* The run starts from the operating point with the LO static; the IF settles within ~30 ns (IF pole
* >= 20 MHz), the RF gate's bias within ~130 ns (Rb (Cc + Cgg) 43 ns, kicked by the LO's start), so
* the 160 ns run is measured from 120 ns. if_offset_post.py averages v(ifp) - v(ifn) over 48 whole LO
* periods at the end and prints offset_mv (its magnitude), offset_signed_mv and drift_mv (the 48
* periods before, less the last).
.include ../cells/murfrontend.spice
.include fixture.spice
.param plo_dbm=-6 flo=2442.5meg
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo})
rlo losrc lo 50
* the duty loop's integrator starts at 0.5 V, within its settled range (0.39..0.65 V over the corners):
* from the operating point with the LO at rest it would slew from VDD for ~200 ns at ss_cold, with LOP
* stalled on the way (design notes); bench startup, which includes no such line, shows the real start
.ic v(xdut.xlo.vc)=0.5
.control
set wr_vecnames
set wr_singlescale
save v(ifp) v(ifn)
tran 10p 160n 110n 20p
wrdata if_offset.txt v(ifp) v(ifn)
.endc
