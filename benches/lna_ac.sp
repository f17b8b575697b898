* lna_ac: s11 at rfin over the band, whole macro, lo at 0 V, both gain modes; prints s11_hg_db, s11_lg_db
.include ../cells/murfrontend.spice
.include fixture.spice
vvdd vdd 0 {vdd}
* emf 1 V behind 50 ohm: gamma = 2 v(rfin) - 1 at the pin, pad capacitance included
vrf rfsrc 0 dc 0 ac 1
rrf rfsrc rfin 50
vlo losrc 0 dc 0
rlo losrc lo 50
.control
set wr_vecnames
set wr_singlescale
* high gain: worst (largest) over 2400..2483.5 MHz
ac lin 85 2400meg 2483.5meg
let s11 = db(2*v(rfin) - 1)
let s11_hg_db = vecmax(s11)
print s11_hg_db
* the datasheet's curve, 1.9..3.0 GHz
ac lin 221 1900meg 3000meg
let fr = real(frequency)
let gr = real(2*v(rfin) - 1)
let gi = imag(2*v(rfin) - 1)
wrdata s11_hg.txt fr gr gi
* low gain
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
