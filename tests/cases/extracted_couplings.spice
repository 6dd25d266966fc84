* botla_demo2, a made-up extraction for tests/test_merge_extracted.tcl (not a circuit of the product)
.subckt botla_demo2 a b c vss
X0 b a vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
C0 a b 5e-18
C1 a b 20a
C2 a vss 1e-18
C3 b c 9.9e-18
C4 c a 1e-17
.ends botla_demo2
