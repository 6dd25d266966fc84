* Stand-in for the receive chain in the receive benches (tests/test_benches.tcl): a dead chain.
* The gates follow the pin (s3 = +2 Vant, s4 = -2 Vant) but nothing reaches the outputs, each
* 1 kohm to vss. Ideal elements only. Not a circuit of the product.
* Known answers: no gain at all, so rx_ac must fail (its dB figures have no value), and rx_p1db
* must print no ip1db_dbm (a dead chain has no 1 dB point; it must not pass as uncompressed).
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
Rin ant vss 50
E3 s3 vss ant vss 2
E4 s4 vss ant vss -2
Rop outp vss 1k
Ron outn vss 1k
Rbd ibdet vss 1g
Ren rx_en vss 1g
Xlna vss standin_lna_probe
.ends botla_rx

.subckt standin_lna_probe vss
XM1a vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1b vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2a vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2b vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRLa vss vss vss rppd w=1e-6 l=2e-6 m=1 b=0
XRLb vss vss vss rppd w=1e-6 l=2e-6 m=1 b=0
.ends standin_lna_probe

* the whole chip: the same stand-in, every control input and the comparator output to vss by 1 Gohm
.subckt botla ant outp outn rx_en det_en zero sel_ref sel_inj hold cmp_clk cmp vdd vss
Xrx ant outp outn rx_en ibdet vdd vss botla_rx
Rdet_en det_en vss 1g
Rzero zero vss 1g
Rsel_ref sel_ref vss 1g
Rsel_inj sel_inj vss 1g
Rhold hold vss 1g
Rcmp_clk cmp_clk vss 1g
Rcmp cmp vss 1g
.ends botla
