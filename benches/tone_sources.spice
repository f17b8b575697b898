* sources of the conversion decks: supply, -45 dBm rf at flo + 2.5 MHz, -6 dBm lo, each behind 50 ohm
* one if period (400 ns) holds 977 lo and 978 rf cycles: the dft over it is exact for the if tone
.param prf_dbm=-45 plo_dbm=-6 flo=2442.5meg fif=2.5meg
* truncation-error factor 14 (ngspice's default 7): the 20 ps step limit sets most steps; at 14 the LO
* edges reject fewer steps and the chain runs ~18 % faster, and at tt both factors read cg within
* 0.05 dB and cg_lg within 0.08 dB of a 10 ps run (design notes, "Sign-off time")
.option trtol=14
vvdd vdd 0 {vdd}
* emf twice the available amplitude sqrt(2 x 50 ohm x p)
vrf rfsrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, prf_dbm/10))} {flo+fif})
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo})
rlo losrc lo 50
* the lo buffer held at the operating point where the design puts it running, let go in the first 10 ps
.include lo_start.spice
