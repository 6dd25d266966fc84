* Stand-in for the receive chain in benches/rx_stab.sp (tests/test_benches.tcl): a two-port of
* ideal controlled sources with known Y parameters, its reverse transfer falling above 1 GHz, so
* that mu is least at the first point of the sweep. Not a circuit of the product.
*
* Port 1 (ant, Z0 = 50 ohm), port 2 differential (Vd = Vp - Vn, Id = (Ip - In) / 2, Z0 = 100 ohm);
* currents into the stand-in:
*   I1 = V1 / 50 + Y12 Vd / (1 + jf / 1 GHz), Y12 = -0.2 / sqrt(50 * 100) = -2.828427 mS
*   Id = Vd / (2 * 50) + Y21 V1,               Y21 = -4 / sqrt(50 * 100) = -56.56854 mS
* (each output 50 ohm to vss and a current Y21 V1, of opposite signs, into it). Normalised:
* y11 = y22 = 1, y12 = -0.2, y21 = -4; S = (I - y)(I + y)^-1 = [0.25 0.125; 2.5 0.25] at low
* frequency, D = -0.25, so mu = (1 - 0.0625) / (|0.25 + 0.25 * 0.25| + 0.3125) = 1.5 exactly.
* At 0.1 GHz, with the pole (y12 = -0.2 / (1 + 0.1j)) and the bench's 100 fF on each output
* (Y22 + jw 50 fF): mu_min = 1.5172 at mu_min_freq_ghz = 0.1 (from the same S-parameter
* formulas; without the 100 fF it would be 1.5174). mu rises above it to 10 GHz.
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
R1 ant vss 50
Ef e1 vss outp outn 1
Rf e1 f1 1k
Cf f1 vss 159.15494f
Gfb ant vss f1 vss -2.8284271m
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
