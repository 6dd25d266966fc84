* Stand-in for the receive chain in benches/rx_ac.sp (tests/test_benches.tcl): ideal elements only,
* with answers known by hand. Not a circuit of the product.
*
* Input: ant sees 50 ohm in series with L = 61.3138 nH and C = 73.3090 fF, so
*   Zin = 50 + jX with X = 20 ohm at 2.40 GHz rising to X = 80 ohm at 2.48 GHz (wL - 1/wC);
*   |S11| = X / sqrt(100^2 + X^2) is greatest at 2.48 GHz: 20 log10(80 / 128.06) = -4.087 dB
*   (at 2.40 GHz it is -14.15 dB).
* Gates: s3 = +2 Vant, s4 = -2 Vant, so pin_gate_db = 20 log10 4 = 12.041 dB at every point.
* Core: U = j w C Rt (s3 - s4), C = 1 pF, Rt = 79.26358 ohm (a differentiator, gain rising 6 dB
*   an octave); outp = a A(jw) U, outn = -U, a = 10^(0.5/20) = 1.059254, A = (1 - jw tau) /
*   (1 + jw tau) an all-pass, tau = tan(2.5 deg) / (2 pi 2.44 GHz) = 2.847891 ps.
*   |Vd / Vant| = 4 w C Rt |a A + 1| = 20.000 dB at 2.44 GHz; least over 2.40-2.48 GHz at 2.40 GHz:
*   20 log10(4 w C Rt) + 10 log10(a^2 + 1 + 2 a cos 2 theta), theta = atan(w tau): 19.8567 dB
*   (20.1410 dB at 2.48 GHz). lna_db = 19.8567 - 12.0412 = 7.8155 dB.
*   imbalance_db = 20 log10 a = 0.500 dB at every point (|Voutp| > |Voutn|).
*   phase(Voutp) - phase(Voutn) = 180 - 2 theta: 175.000 deg at 2.44 GHz, least 174.9181 deg at
*   2.48 GHz, greatest 175.0819 deg at 2.40 GHz.
* DC: outp at 0.80 V, outn at 0.75 V: rl_id_v = vdd - V = 0.40 V, then 0.45 V.
* Outputs are ideal sources, so the bench's loads on outp and outn do not change any answer.
* Xlna holds the LNA's inner nodes da and db at 0.30 V and 0.35 V (its devices, named as in the
* real chain, all terminals at vss, are off the signal path), so m1a_vds_v = 0.30, m1b_vds_v = 0.35
* and m2a_vds_v, m2b_vds_v = V(outp) - 0.30, V(outn) - 0.35.
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
Rin ant a1 50
Lin a1 a2 61.313790n
Cin a2 vss 73.308955f
E3 s3 vss ant vss 2
E4 s4 vss ant vss -2
Ed d vss s3 s4 1
Cdiff d y 1p
Vy y vss dc 0
Hu u vss Vy 79.263576
* all-pass A = 2 / (1 + jw tau) - 1 on the outp side
Rap u lp 1k
Cap lp vss 2.8478913f
Eap2 apx mid lp vss 2
Eap1 mid vss u vss -1
Eop op vss apx vss 1.0592537
Vop outp op dc 0.8
Eon on vss u vss -1
Von outn on dc 0.75
Rbd ibdet vss 1g
Ren rx_en vss 1g
Xlna vss standin_lna_probe
.ends botla_rx

.subckt standin_lna_probe vss
Vda da vss dc 0.30
Vdb db vss dc 0.35
XM1a vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1b vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2a vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2b vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRLa vss vss vss rppd w=1e-6 l=2e-6 m=1 b=0
XRLb vss vss vss rppd w=1e-6 l=2e-6 m=1 b=0
.ends standin_lna_probe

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
