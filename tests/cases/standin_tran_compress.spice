* Stand-in for the chip in benches/tran_accuracy.sp (tests/test_benches.tcl): ideal elements only,
* with answers known by hand. Not a circuit of the product.
*
* The pin sees 50 ohm to vss, so with the bench's 50 ohm source Vant = Vemf / 2. Each output is a
* cubic of the pin voltage, outp = 5 Vant - 5000 Vant^3, outn = -outp:
*   AC (slope at 0 V): Vd / Vemf = 2 x 5 / 2 = 5, ac_gain_db = 20 log10 5 = 13.9794 dB.
*   Transient, 20 mV EMF (a = 10 mV at the pin): the 2.44 GHz term of Vd is
*   2 (5 a - (3/4) 5000 a^3) = 2 (0.05 - 0.00375) = 0.0925 V, so tran_gain_db = 20 log10(0.0925 /
*   0.02) = 13.3025 dB and tran_error_db = 0.6769 dB.
* With +5000 (an expanding cubic) the term is 0.1075 V: 14.6076 dB, error 0.6282 dB.
.subckt botla ant outp outn rx_en det_en zero sel_ref sel_inj hold cmp_clk cmp vdd vss
Rin ant vss 50
Bp outp vss v = 5 * v(ant) - 5000 * v(ant) * v(ant) * v(ant)
Bn outn vss v = -(5 * v(ant) - 5000 * v(ant) * v(ant) * v(ant))
Rrx rx_en vss 1g
Rdet_en det_en vss 1g
Rzero zero vss 1g
Rsel_ref sel_ref vss 1g
Rsel_inj sel_inj vss 1g
Rhold hold vss 1g
Rcmp_clk cmp_clk vss 1g
Rcmp cmp vss 1g
Rvdd vdd vss 1g
.ends botla
