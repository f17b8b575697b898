* Case netlist for layout/caps.py (written for the test, not a design), in the form that Magic's
* extraction writes: devices as X lines, floating-node ties, wiring as coupling capacitors Cw.
* Sums: IFP 2 + 30 + 3 = 35.0 fF, IFN 2 + 30.5 + 3 = 35.5 fF (1.43 %); LOP 2.5 + 10 + 0.5 = 13.0 fF,
* LON 2.5 + 10.1 + 0.4 = 13.0 fF (0 %).
.subckt mixer_core VDD VSS RF VBMIX LOP LON IFP IFN
X0 IFP cmfb VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 IFN rfg s4 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X2 RF rfg cap_cmim l=51.6u w=51.6u
X3 s4 d4 VSS rppd l=2.63u w=4u b=0
+ m=1
Rfloat0 net_101_60 0 1e15
Cw0 IFN IFP 2.0e-15
Cw1 IFP VSS 3e-14
Cw2 IFN VSS 30.5e-15
Cw3 IFP cmfb 3.0e-15
Cw4 cmfb IFN 3.0e-15
Cw5 LOP LON 2.5e-15
Cw6 LOP VSS 1e-14
Cw7 LON VSS 10.1e-15
Cw8 lop d3 0.5f
Cw9 d4 LON 0.4fF
Cw10 rfg VSS 4.5e-14
.ends mixer_core
