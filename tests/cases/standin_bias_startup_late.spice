* Stand-in for the receive chain in benches/bias_startup.sp (tests/test_benches.tcl): a supply
* current that starts late in the supply ramp and rises through one RC, so it settles 5 us after
* the ramp's end, from below. Ideal elements only. Not a circuit of the product.
*
* g1 = 1 when rx_en is above 0.6 V, g2 = 1 when vdd is above 1.164 V = 0.97 * 1.2 V (smooth steps,
* 10 mV and 0.2 mV wide); s = g1 g2 through R = 1 kohm, C = 11.69221 nF (tau = 11.69221 us);
* Idd = (Vdd / 240 ohm) s + Vdd / 120 kohm.
* Ramp run: vdd passes 1.164 V at 0.97 ms; after 1 ms Idd = 10 uA + 5 mA (1 - exp(-(t - 0.97 ms) /
*   tau)), final (1.1 ms) 5.009926 mA: idd_final_ma = 5.0099. It stays within 5% of that from
*   0.97 ms + tau ln(1 / 0.050114) = 1.0050001 ms on: start_us is the last sample before that,
*   within the bench's 0.1 us step: 4.90 to 5.00 (a reading from the ramp's 90% point, 0.9 ms,
*   would give 105).
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
Bg1 g1 vss V = 0.5 * (1 + tanh((v(rx_en) - 0.6) / 0.01))
Bg2 g2 vss V = 0.5 * (1 + tanh((v(vdd) - 1.164) / 0.0002))
Bgg gg vss V = v(g1) * v(g2)
Rs gg s 1k
Cs s vss 11.692206n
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
