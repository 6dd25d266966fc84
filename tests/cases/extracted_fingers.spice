* botla_demo, a made-up extraction for tests/test_merge_extracted.tcl (not a circuit of the product)
.subckt botla_demo in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.13u pre_layout=0
X4 out vdd vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 vdd in out vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X6 out in vdd vdd sg13_lv_pmos ad=0.7p pd=5u as=0.3p ps=1u w=2u l=0.13u pre_layout=0
X7 out in vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X8 out vss vss rppd l=23u w=2u
C0 out vss 1.5f
C1 in vss 2.25f
.ends botla_demo
