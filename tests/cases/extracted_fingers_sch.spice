* botla_demo's schematic, a made-up netlist for tests/test_merge_extracted.tcl (not a circuit of the product)
.subckt botla_demo in out vdd vss
XMn vss in out vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1
XMoff out vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMtwin1 out vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=2
XMq out in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XR8 out vss vss rppd w=2u l=23u m=1 b=0
.ends
