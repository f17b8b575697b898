* mixer_inversion: inversion level of the conducting mixer transconductors, whole macro, at codes 8 and 15.
* The LO source at 0 V leaves the LO buffer idle (LOP low, LON high), so M4 (RF gate) and M6 (VBMIX
* gate) conduct through their switches, at the current they carry on their LO half-cycle.
* Each is copied by a bench-only device of the same size held at its terminal voltages (gate, source,
* drain by unity controlled sources): gm/ID = ln(I2/I1)/dV with the gate raised by dV = 2 mV.
* The plateau: an identical device with its source at the same voltage, diode-connected and fed 1/100
* of that current density, and again 1.1 times that: gm/ID = ln(1.1)/dVGS. Prints inversion_pct,
* 100 (gm/ID) / plateau, for the worse of M4 and M6, once at code 8 and once at code 15 (the highest
* current density), and both gm/ID figures for the record.
.include ../cells/murfrontend.spice
.include fixture.spice
.param dv=2m
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
vlo losrc 0 dc 0
rlo losrc lo 50
* copies of M6 (gate vbmix, source s6, drain ifp) and M4 (gate rfg, source s4, drain ifn)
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
* plateau references: diode-connected, 1/100 of the M6 copy's current, then 1.1 times that
bp1 0 p1 i=i(v6a)/100
bp2 0 p2 i=1.1*i(v6a)/100
xp1 p1 p1 s6 0 sg13_lv_nmos w=128u l=0.13u ng=16
xp2 p2 p2 s6 0 sg13_lv_nmos w=128u l=0.13u ng=16
.control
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
