* Stand-in for the receive chain in benches/rx_p1db.sp (tests/test_benches.tcl): a memoryless
* tanh limiter. Ideal elements only. Not a circuit of the product.
*
* ant: 50 ohm to vss, so Vant = Vemf / 2. Vd = Voutp - Voutn = Vsat tanh(20 Vant / Vsat),
* Vsat = 0.79351677 V; small-signal gain from the EMF 20 / 2 = 10 (20.000 dB).
* For a tone of amplitude a at ant, u = 20 a / Vsat, the fundamental of Vd is Vsat c1(u) with
* c1(u) = (2 / pi) integral 0..pi tanh(u sin t) sin t dt, so G(Pav) = 20 dB + 20 log10(c1(u) / u).
* At the bench's levels (u = 0.7970286 at -20 dBm, scaling with the amplitude):
*   G - 20 dB = -0.01378 at -40 dBm (the bench's G0: g0_db = 19.98622 dB), -0.80463 at -22 dBm,
*   -1.22292 at -20 dBm, so G - G0 = -0.79086 (gain_db_at_m22) and -1.20914: the 1 dB point, by
*   the bench's rule (linear between the two levels that bracket it), is ip1db_dbm = -21.000
*   (exactly half way; the continuous curve crosses at -20.97 dBm).
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
Rin ant vss 50
Bp outp vss V = 0.5 * 0.79351677 * tanh(20 * v(ant) / 0.79351677)
Bn outn vss V = -0.5 * 0.79351677 * tanh(20 * v(ant) / 0.79351677)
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
