* Stand-in for the receive chain in benches/rx_power.sp (tests/test_benches.tcl): an ideal current
* source from vdd to vss whose current is 10 mA until 190 ns, then a triangle between 4 and 6 mA of
* 20 ns period with 5 mA at 200 ns and at 400 ns (rising first), then 0 from 401 ns on.
* Ideal elements only. Not a circuit of the product.
* Known answers over the bench's window 200-400 ns (ten whole periods): idd_ma = 5.000 mA (the
* triangle's mean), power_mw = 1.2 V * 5 mA = 6.000 mW, idd_ripple_pct = 100 (6 - 4) / 5 = 40.0.
* A window that took in the first 190 ns (10 mA) or the end (0 mA) would give other numbers.
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
Idd vdd vss pwl(0n 10m 190n 10m 200n 5m 205n 6m 215n 4m 220n 5m 225n 6m 235n 4m 240n 5m 245n 6m 255n 4m
+ 260n 5m 265n 6m 275n 4m 280n 5m 285n 6m 295n 4m 300n 5m 305n 6m 315n 4m 320n 5m 325n 6m
+ 335n 4m 340n 5m 345n 6m 355n 4m 360n 5m 365n 6m 375n 4m 380n 5m 385n 6m 395n 4m 400n 5m
+ 401n 0m)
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
