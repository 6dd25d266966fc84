* Stand-in for the receive chain in benches/rx_stab.sp (tests/test_benches.tcl): a two-port of
* ideal controlled sources with known Y parameters, its reverse transfer a band-pass at 1 GHz
* (Q = 2), so that mu is least inside the sweep, at 1 GHz. Not a circuit of the product.
*
* Port 1 (ant, Z0 = 50 ohm), port 2 differential (Vd = Vp - Vn, Id = (Ip - In) / 2, Z0 = 100 ohm);
* currents into the stand-in:
*   I1 = V1 / 50 + Y12 B(f) Vd, B = 1 / (1 + j 2 (f / 1 GHz - 1 GHz / f)), Y12 = -2.828427 mS
*   Id = Vd / (2 * 50) + Y21 V1,                                          Y21 = -56.56854 mS
* B is Vd through a series L = 318.3099 nH, C = 79.57747 fF into 1 kohm (w0 L / R = 2).
* Normalised at 1 GHz: y11 = y22 = 1, y12 = -0.2, y21 = -4; S = [0.25 0.125; 2.5 0.25],
* D = -0.25: mu = (1 - 0.0625) / (0.3125 + 0.3125) = 1.5 exactly. Away from 1 GHz y12 falls and
* mu rises (the stand-in turns unilateral, S22 = 0). With the bench's 100 fF on each output:
* mu_min = 1.49923 at mu_min_freq_ghz = 1.0 (the 41st of 81 points); 1.5953 and 1.5843 at the
* points beside it.
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
R1 ant vss 50
Ef e1 vss outp outn 1
Lb e1 b1 318.30989n
Cb b1 f2 79.577472f
Rb f2 vss 1k
Gfb ant vss f2 vss -2.8284271m
Rop outp vss 50
Ron outn vss 50
Gp outp vss ant vss -56.568542m
Gn outn vss ant vss 56.568542m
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
