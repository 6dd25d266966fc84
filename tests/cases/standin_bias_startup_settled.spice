* Stand-in for the receive chain in benches/bias_startup.sp (tests/test_benches.tcl): a supply
* current that follows rx_en through one RC, settled long before the end of the supply ramp.
* Ideal elements only. Not a circuit of the product.
*
* g = 1 when rx_en is above 0.6 V (a smooth step, 10 mV wide); s = g through R = 1 kohm,
* C = 667.616 pF (tau = 2 us / ln 20 = 0.667616 us); Idd = (Vdd / 240 ohm) s + Vdd / 120 kohm.
* Ramp run: rx_en rises with vdd and passes 0.6 V at 0.5 ms, so s has settled by 1 ms:
*   start_us = 0 (no sample after 1 ms outside +-5%), idd_final_ma = 5 + 0.01 = 5.010 mA.
* Enable run (vdd steady, rx_en stepped at 1 us): idd_off_ua = 1.2 V / 120 kohm = 10.00 uA before
*   the step; after it Idd = 10 uA + 5 mA (1 - exp(-(t - 1.00005 us) / tau)), within 5% of its
*   last value (5.009375 mA at 7 us) from 1.99714 us after the edge on: wake_us is the last sample
*   before that, within the bench's 10 ns step: 1.987 to 1.997.
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
Bg g vss V = 0.5 * (1 + tanh((v(rx_en) - 0.6) / 0.01))
Rs g s 1k
Cs s vss 667.6164p
Bi vdd vss I = v(vdd) / 240 * v(s)
Roff vdd vss 120k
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
