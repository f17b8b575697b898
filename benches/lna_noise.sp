* lna_noise: lna noise figure to the mixer gate at 2.44 GHz, high gain, whole macro, lo at 0 V; prints nf_db
.include ../cells/murfrontend.spice
.include fixture.spice
vvdd vdd 0 {vdd}
vrf rfsrc 0 dc 0 ac 1
* source at 290 K: nf = input noise at the emf over 4 k t0 50 ohm
rrf rfsrc rfin 50 temp=16.85
vlo losrc 0 dc 0
rlo losrc lo 50
.control
noise v(xdut.xmix.rfg) vrf lin 1 2.44g 2.44g
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
