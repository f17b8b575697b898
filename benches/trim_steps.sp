* trim_steps: the mixer's gain at every trim code in one session, static lo; prints min_step_db
.include ../cells/murfrontend.spice
.include fixture.spice
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
* lo at 0 V: lop low, lon high, so m4 (rf gate) drives ifn against m6 (vbmix gate) on ifp
vlo losrc 0 dc 0
rlo losrc lo 50
* and held so by 0.01 ohm: at rest the lo buffer's regenerative pair and duty loop have two dc
* states, and tt seed 1 lost the op near the middle one (design notes)
rlopr xdut.lop 0 0.01
vlonh lonh 0 {vdd}
rlonr xdut.lon lonh 0.01
* test current into the transconductors' gate: rb and cc make a 3.7 MHz high-pass from the pin, so
* the pin can't drive the gate at 2.5 MHz; 1 A ac, the gain is a ratio of node voltages
iinj 0 xdut.xmix.rfg dc 0 ac 1
.control
set wr_vecnames
set wr_singlescale
* codes by alter, from the centre outward, no reset
op
let vd = @vvdd[dc]
set vdv = "$&vd"
foreach trim_code 8 9 10 11 12 13 14 15 7 6 5 4 3 2 1 0
  let code = $trim_code
  let level0 = $vdv*(code - 2*floor(code/2))
  let level1 = $vdv*(floor(code/2) - 2*floor(code/4))
  let level2 = $vdv*(floor(code/4) - 2*floor(code/8))
  let level3 = $vdv*(floor(code/8) - 2*floor(code/16))
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  ac lin 3 2.5meg 5meg
  * gm(code) r_side(code), gds and if pole included, as v(if) / (v(rfg) - v(vbmix)): the test current
  * reaches vbmix too through rb. an ideal switch chops the same current, so the conversion gain,
  * (2/pi) of it, moves with it. nets only: an extracted core reads the same (rfg labelled in layout)
  let fr = real(frequency)
  let ifr = real(v(ifp) - v(ifn))
  let ifi = imag(v(ifp) - v(ifn))
  let rfr = real(v(xdut.xmix.rfg) - v(xdut.vbmix))
  let rfi = imag(v(xdut.xmix.rfg) - v(xdut.vbmix))
  wrdata trim_code_{$trim_code}.txt fr ifr ifi rfr rfi
end
.endc
