* a small core as Magic extracts it, one MOS instance a finger (hand-written for tests/test_merge_fingers.py)
.subckt tiny VDD VSS IN OUT B
X0 OUT IN s1 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.67p ps=9.42u w=8u l=0.13u pre_layout=0
X1 s1 IN OUT VSS sg13_lv_nmos ad=1.67p pd=9.42u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X2 OUT IN s1 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.67p ps=9.42u w=8u l=0.13u pre_layout=0
X3 s1 IN OUT VSS sg13_lv_nmos ad=1.67p pd=9.42u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X4 B B VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X5 VDD B B VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X6 VSS VSS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=12.347p ps=90.18u w=8u l=0.13u pre_layout=0
X7 VSS VSS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=8u l=0.13u pre_layout=0
X8 s1 VSS VSS rppd l=2.63u w=4u b=0
X9 IN B cap_cmim l=10u w=10u
Cw0 OUT IN 2.3773e-15
Cw1 OUT VSS 1.2202e-16
Rfloat0 net_35_81_825 0 1e15
.ends tiny
