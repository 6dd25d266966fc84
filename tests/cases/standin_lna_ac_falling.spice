* Stand-in for botla_lna in benches/lna_ac.sp (tests/test_lna_ac.tcl): the mirror of
* standin_lna_ac_rising.spice, every worst at the other end of the band and every sign the other
* way. Ideal elements only, with answers known by hand. Not a circuit of the product.
*
* Core: U = Rt (inp - inn) / (j w L), L = 1 nH, Rt = 14.904007 ohm (an integrator, gain falling
*   6 dB an octave); outp = U, outn = -b A(jw) U, b = 10^(0.5/20) = 1.059254, A = (1 - jw tau) /
*   (1 + jw tau) an all-pass, tau = tan(2.5 deg) / (2 pi 2.44 GHz) = 2.847891 ps.
*   |Vd / (inp - inn)| = Rt / (w L) |1 + b A| = 2 (6.0206 dB) at 2.44 GHz; least over 2.40-2.48 GHz
*   at 2.48 GHz: 20 log10(Rt / (w L)) + 10 log10(1 + b^2 + 2 b cos 2 theta), theta = atan(w tau):
*   lna_gain_db = 5.8791 dB (6.1644 dB at 2.40 GHz).
*   imbalance_db = |20 log10(1 / b)| = 0.500 dB at every point (|Voutp| < |Voutn|).
*   phase(Voutp) - phase(Voutn) = -(180 - 2 theta), folded into 0..360: 180 + 2 theta: least
*   184.9181 deg at 2.40 GHz, greatest 185.0819 deg at 2.48 GHz.
* DC: outp at 0.70 V, outn at 0.85 V: rl_id_v = vdd - V = 0.50 V, then 0.35 V; the supply
*   draws 2.4 mA, so id_ma = 1.2.
* Outputs are ideal sources, so the bench's loads on outp and outn do not change any answer.
.subckt botla_lna inp inn outp outn vcas vdd vss
Ed d vss inp inn 1
Lint d y 1n
Vy y vss dc 0
Hu u vss Vy 14.904007
Eop op vss u vss 1
Vop outp op dc 0.7
* all-pass A = 2 / (1 + jw tau) - 1 on the outn side, then -b
Rap u lp 1k
Cap lp vss 2.8478913f
Eap2 apx mid lp vss 2
Eap1 mid vss u vss -1
Eon on vss apx vss -1.0592537
Von outn on dc 0.85
Idd vdd vss dc 2.4m
Rcas vcas vss 1g
.ends botla_lna
