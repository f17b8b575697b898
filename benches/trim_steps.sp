* trim_steps: the mixer's gain at every trim code 0..15 in one ngspice session of the whole macro.
* What it measures: the small-signal gain from the transconductors' gate (xdut.xmix.rfg) to
* v(ifp) - v(ifn) at 2.5 MHz, with the LO source at 0 V, so the LO buffer idles with LOP low and LON
* high: M4 (RF gate, switch on LON) drives IFN and M6 (VBMIX gate) sits on IFP, one transconductor
* of each side on. That gain is Gm(code) R_side(code), each transconductor's output conductance and
* the IF pole included. Switching only chops the same current: with an ideal switch the conversion
* gain is (2/pi) Gm R_side, so the code dependence of this gain is that of the conversion gain.
* Why at the gate: Rb and Cc make a high-pass at 3.7 MHz between the RF pin and the gate, so the pin
* does not drive the gate at 2.5 MHz as it does at RF; the drive is an AC current into the gate and
* the gain is v(if) / (v(rfg) - v(vbmix)), independent of what drives it: M4 (rfg) on IFN works against
* M6 (VBMIX) on IFP, and the test current reaches VBMIX too, through Rb. Only nets are probed (no device
* parameters), so the bench reads an extracted core the same way (rfg is labelled in the layout).
* Writes trim_code_N.txt (N = 0..15); trim_steps_post.py prints min_step_db, max_step_db,
* reach_up_db and reach_down_db (codes 15 and 0 against code 8).
.include ../cells/murfrontend.spice
.include fixture.spice
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
vlo losrc 0 dc 0
rlo losrc lo 50
* test current into the transconductors' gate (1 A ac; the gain is a ratio of node voltages)
iinj 0 xdut.xmix.rfg dc 0 ac 1
.control
set wr_vecnames
set wr_singlescale
* codes by alter from the centre outward, each op starting from its neighbour's (no reset)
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
  let fr = real(frequency)
  let ifr = real(v(ifp) - v(ifn))
  let ifi = imag(v(ifp) - v(ifn))
  let rfr = real(v(xdut.xmix.rfg) - v(xdut.vbmix))
  let rfi = imag(v(xdut.xmix.rfg) - v(xdut.vbmix))
  wrdata trim_code_{$trim_code}.txt fr ifr ifi rfr rfi
end
.endc
