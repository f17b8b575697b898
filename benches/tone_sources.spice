* sources of the conversion decks: supply, -45 dBm rf at flo + 2.5 MHz, -6 dBm lo, each behind 50 ohm
* one if period (400 ns) holds 977 lo and 978 rf cycles: the dft over it is exact for the if tone
.param prf_dbm=-45 plo_dbm=-6 flo=2442.5meg fif=2.5meg
vvdd vdd 0 {vdd}
* emf twice the available amplitude sqrt(2 x 50 ohm x p)
vrf rfsrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, prf_dbm/10))} {flo+fif})
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo})
rlo losrc lo 50
* the lo buffer held at the operating point where the design puts it running, let go in the first 10 ps
.include lo_start.spice
