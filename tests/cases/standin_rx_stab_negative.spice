* Stand-in for the receive chain in benches/rx_stab.sp (tests/test_benches.tcl): a unilateral
* amplifier whose outputs are negative resistors, potentially unstable: mu < 1. Ideal elements
* only. Not a circuit of the product.
*
* Port 1: ant 50 ohm to vss (S11 = 0). Each output: -25 ohm to vss and a current Y21 V1 of
* opposite signs (Y21 = -56.56854 mS, no reverse transfer: S12 = 0).
* Differential output impedance -50 ohm against Z0 = 100 ohm: S22 = (-50 - 100) / (-50 + 100) = -3.
* Unilateral: mu = (1 - |S11|^2) / |S22 - conj(S11) D| = 1 / |S22| = 1/3 = 0.33333 at low frequency,
* least at the first point (0.1 GHz: 0.333335 with the bench's 100 fF loads), rising to 0.3475 at
* 10 GHz.
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
R1 ant vss 50
Rop outp vss -25
Ron outn vss -25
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
