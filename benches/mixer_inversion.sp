* mixer_inversion: gm/ID of the conducting mixer transconductors over their plateau; prints inversion_pct
.include ../cells/murfrontend.spice
.include fixture.spice
* gate step of the copies: gm/ID = ln(i2/i1)/dv
.param dv=2m
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
* lo at 0 V: lop low, lon high, so m4 (rf gate) and m6 (vbmix gate) conduct at their lo half-cycle's
* current; held so by 0.01 ohm, as in trim_steps.sp: at rest the buffer's latch has two states (DR-9),
* and which one the operating point finds follows the buffer's sizes (design notes, "Sign-off time", note 21)
vlo losrc 0 dc 0
rlo losrc lo 50
rlopr xdut.lop 0 0.01
vlonh lonh 0 {vdd}
rlonr xdut.lon lonh 0.01
* copies of m6 (gate vbmix, source s6, drain ifp) and m4 (gate rfg, source s4, drain ifn): same size,
* held at the device's terminal voltages by unity sources; the b copy's gate dv higher
e6g g6 0 xdut.vbmix 0 1
e6h h6 0 xdut.vbmix 0 1
e6s s6 0 xdut.xmix.s6 0 1
e6d d6 0 ifp 0 1
v6a d6 d6a 0
v6b d6 d6b 0
vgh6 h6b h6 {dv}
xc6a d6a g6 s6 0 sg13_lv_nmos w=128u l=0.13u ng=16
xc6b d6b h6b s6 0 sg13_lv_nmos w=128u l=0.13u ng=16
e4g g4 0 xdut.xmix.rfg 0 1
e4s s4 0 xdut.xmix.s4 0 1
e4d d4 0 ifn 0 1
v4a d4 d4a 0
v4b d4 d4b 0
vgh4 h4b g4 {dv}
xc4a d4a g4 s4 0 sg13_lv_nmos w=128u l=0.13u ng=16
xc4b d4b h4b s4 0 sg13_lv_nmos w=128u l=0.13u ng=16
* plateau: same device, same source voltage, diode-connected at 1/100 of the m6 copy's current, then
* 1.1 times that: gm/ID = ln(1.1)/dvgs
bp1 0 p1 i=i(v6a)/100
bp2 0 p2 i=1.1*i(v6a)/100
xp1 p1 p1 s6 0 sg13_lv_nmos w=128u l=0.13u ng=16
xp2 p2 p2 s6 0 sg13_lv_nmos w=128u l=0.13u ng=16
.control
* code 8, and code 15 (highest current density); the worse of m4 and m6
foreach c 8 15
  alterparam code=$c
  reset
  op
  let gmid6 = ln(i(v6b)/i(v6a))/2m
  let gmid4 = ln(i(v4b)/i(v4a))/2m
  let plateau = ln(1.1)/(v(p2)-v(p1))
  let id_ua = 1e6*i(v6a)
  let worst = gmid6
  if gmid4 < gmid6
    let worst = gmid4
  end
  let inversion_pct = 100*worst/plateau
  echo code = $c
  print id_ua gmid6 gmid4 plateau inversion_pct
end
.endc
