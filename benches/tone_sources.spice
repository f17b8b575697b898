* sources of the conversion decks: supply, -45 dBm rf at flo + 2.5 MHz, -6 dBm lo, each behind 50 ohm
* one if period (400 ns) holds 977 lo and 978 rf cycles: the dft over it is exact for the if tone
.param prf_dbm=-45 plo_dbm=-6 flo=2442.5meg fif=2.5meg
vvdd vdd 0 {vdd}
* emf twice the available amplitude sqrt(2 x 50 ohm x p)
vrf rfsrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, prf_dbm/10))} {flo+fif})
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo})
rlo losrc lo 50
* duty integrator starts in its settled range (0.39..0.65 V): from vdd it would slew ~200 ns at
* ss_cold with lop stalled (design notes); bench startup shows the real start
.ic v(xdut.xlo.vc)=0.5
* lo buffer held at rest for the operating point (lop low, lon high), as v(lohold) siemens, let go
* in the first 10 ps: at rest its regenerative pair and duty loop have two dc states, and tt seed 1 lost
* the op near the middle one (design notes)
vlohold lohold 0 dc 100 pwl(0 100 10p 0)
blopr xdut.lop 0 i = v(lohold)*v(xdut.lop)
blonr xdut.lon vdd i = v(lohold)*(v(xdut.lon) - v(vdd))
