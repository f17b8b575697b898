* ind_q10: lumped model of an on-chip spiral inductor with Q = 10 at 2.44 GHz.
* Not a kit device and not drawn: the inductors sit outside the drawn core.
* Series R = 2 pi 2.44 GHz l / 10, so Q = wL / R = 10 at the band centre; the same R stands at DC,
* which is close to a real spiral's DC resistance at this Q.
.subckt ind_q10 A B l=1n
L1 A mid {l}
R1 mid B {2*3.14159265*2.44e9*l/10}
.ends ind_q10
