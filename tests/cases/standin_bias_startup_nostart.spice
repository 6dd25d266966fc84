* Stand-in for the receive chain in benches/bias_startup.sp (tests/test_benches.tcl): a bias that
* never starts; only a 2.4 kohm leak from vdd to vss. Ideal elements only. Not a circuit of the
* product. Known answers: final current 1.2 V / 2.4 kohm = 0.500 mA, under 1 mA, so the bench
* prints no start_us (idd_final_ma = 0.500) and, after the enable step, no wake_us;
* idd_off_ua = 500.0.
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
Rleak vdd vss 2.4k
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
