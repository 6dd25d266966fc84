* Stand-in for the receive chain in benches/rx_power.sp (tests/test_benches.tcl): an ideal current
* source that drives 5 mA into vdd, so the supply delivers no power. Ideal elements only. Not a
* circuit of the product. Known answer: the bench prints no power_mw (no supply current measured).
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
Idd vss vdd dc 5m
Rant ant vss 50
Rop outp vss 1k
Ron outn vss 1k
Rbd ibdet vss 1g
Ren rx_en vss 1g
.ends botla_rx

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
