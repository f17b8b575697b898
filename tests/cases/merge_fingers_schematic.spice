* the small core's schematic (hand-written for tests/test_merge_fingers.py)
.subckt tiny VDD VSS IN OUT B
* two instances of two fingers each: each its own mismatch draw
xma OUT IN s1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xmb OUT IN s1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xmp B B VDD VDD sg13_lv_pmos w=8u l=1u ng=2
xr s1 VSS VSS rppd w=4u l=2.63u
xc IN B cap_cmim w=10u l=10u
.ends tiny
