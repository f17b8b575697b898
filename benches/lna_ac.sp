* lna_ac: S11 at RFIN over 2400..2483.5 MHz, whole macro as the load, LO source at 0 V; both gain modes.
* A 50 ohm source of EMF 1 V (AC): Gamma = 2 v(rfin) - 1 at the pin, the pad capacitance included.
* Prints s11_hg_db and s11_lg_db, the worst (largest) over the band. For the datasheet's curve it
* also writes Gamma over 1.9..3.0 GHz in each mode (s11_hg.txt, s11_lg.txt: fr, gr, gi).
.include ../cells/murfrontend.spice
.include fixture.spice
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0 ac 1
rrf rfsrc rfin 50
vlo losrc 0 dc 0
rlo losrc lo 50
.control
set wr_vecnames
set wr_singlescale
ac lin 85 2400meg 2483.5meg
let s11 = db(2*v(rfin) - 1)
let s11_hg_db = vecmax(s11)
print s11_hg_db
ac lin 221 1900meg 3000meg
let fr = real(frequency)
let gr = real(2*v(rfin) - 1)
let gi = imag(2*v(rfin) - 1)
wrdata s11_hg.txt fr gr gi
alterparam hg=0
reset
ac lin 85 2400meg 2483.5meg
let s11 = db(2*v(rfin) - 1)
let s11_lg_db = vecmax(s11)
print s11_lg_db
ac lin 221 1900meg 3000meg
let fr = real(frequency)
let gr = real(2*v(rfin) - 1)
let gi = imag(2*v(rfin) - 1)
wrdata s11_lg.txt fr gr gi
.endc
