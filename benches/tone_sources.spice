* sources of the conversion decks (chain, trim_ends): supply, the -45 dBm RF tone at fLO + 2.5 MHz and
* the -6 dBm LO, each behind 50 ohm; each EMF is twice the available amplitude sqrt(2 x 50 ohm x P).
* fLO = 2442.5 MHz and the tone at 2445 MHz: one IF period (400 ns) holds exactly 977 LO and 978 RF
* cycles, so a DFT over it is exact for the IF tone.
.param prf_dbm=-45 plo_dbm=-6 flo=2442.5meg fif=2.5meg
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, prf_dbm/10))} {flo+fif})
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo})
rlo losrc lo 50
* the duty loop's integrator starts at 0.5 V, within its settled range (0.39..0.65 V over the corners):
* from the operating point with the LO at rest it would slew from VDD for ~200 ns at ss_cold, with LOP
* stalled on the way (design notes); bench startup, which includes no such line, shows the real start
.ic v(xdut.xlo.vc)=0.5
