* Stand-in for the receive chain in benches/rx_p1db.sp (tests/test_benches.tcl): a memoryless
* amplifier whose gain expands (a cubic term of the same sign), so it never falls 1 dB below its
* small-signal gain. Ideal elements only. Not a circuit of the product.
*
* ant: 50 ohm to vss, so Vant = Vemf / 2 (amplitude a). Vd = 20 Vant (1 + (Vant / Vx)^2),
* Vx = 88.61278 mV; the fundamental of Vd is 20 a (1 + 0.75 a^2 / Vx^2), so
* G(Pav) = 20 log10(10 (1 + 0.75 a^2 / Vx^2)), a = sqrt(8 * 50 ohm * Pav) / 2:
*   g0_db = 20.00829 dB (-40 dBm), G - G0 = +0.500 dB at -22 dBm (gain_db_at_m22), +10.6 dB at -6 dBm.
* The gain never falls 1 dB below G0, so the bench prints its top level: ip1db_dbm = -6
* (a reading of |G - G0| > 1 dB would give -19.0 dBm instead).
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
Rin ant vss 50
Bp outp vss V = 10 * v(ant) * (1 + (v(ant) / 0.08861278) * (v(ant) / 0.08861278))
Bn outn vss V = -10 * v(ant) * (1 + (v(ant) / 0.08861278) * (v(ant) / 0.08861278))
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
