* ind_q10: on-chip spiral, q 10 at 2.44 GHz; not a kit device, outside the drawn core
.subckt ind_q10 A B l=1n
L1 A mid {l}
* r1 2 pi 2.44 GHz l / 10: q = 10 at band centre; near a real spiral's dc resistance too
R1 mid B {2*3.14159265*2.44e9*l/10}
.ends ind_q10
