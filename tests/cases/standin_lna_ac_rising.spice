* Stand-in for botla_lna in benches/lna_ac.sp (tests/test_lna_ac.tcl): ideal elements only, with
* answers known by hand. Not a circuit of the product.
*
* Core: U = j w C Rt (inp - inn), C = 1 pF, Rt = 63.410861 ohm (a differentiator, gain rising
*   6 dB an octave); outp = a A(jw) U, outn = -U, a = 10^(0.5/20) = 1.059254, A = (1 - jw tau) /
*   (1 + jw tau) an all-pass, tau = tan(2.5 deg) / (2 pi 2.44 GHz) = 2.847891 ps.
*   |Vd / (inp - inn)| = w C Rt |a A + 1| = 2 (6.0206 dB) at 2.44 GHz; least over 2.40-2.48 GHz
*   at 2.40 GHz: 20 log10(w C Rt) + 10 log10(a^2 + 1 + 2 a cos 2 theta), theta = atan(w tau):
*   lna_gain_db = 5.8773 dB (6.1616 dB at 2.48 GHz).
*   imbalance_db = 20 log10 a = 0.500 dB at every point (|Voutp| > |Voutn|).
*   phase(Voutp) - phase(Voutn) = 180 - 2 theta: least 174.9181 deg at 2.48 GHz, greatest
*   175.0819 deg at 2.40 GHz.
* DC: outp at 0.80 V, outn at 0.75 V: rl_id_v = vdd - V = 0.40 V, then 0.45 V; the supply
*   draws 3 mA, so id_ma = 1.5.
* Outputs are ideal sources, so the bench's loads on outp and outn do not change any answer.
.subckt botla_lna inp inn outp outn vcas vdd vss
Ed d vss inp inn 1
Cdiff d y 1p
Vy y vss dc 0
Hu u vss Vy 63.410861
* all-pass A = 2 / (1 + jw tau) - 1 on the outp side
Rap u lp 1k
Cap lp vss 2.8478913f
Eap2 apx mid lp vss 2
Eap1 mid vss u vss -1
Eop op vss apx vss 1.0592537
Vop outp op dc 0.8
Eon on vss u vss -1
Von outn on dc 0.75
Idd vdd vss dc 3m
Rcas vcas vss 1g
.ends botla_lna
