* Stand-in for the receive chain in benches/rx_noise.sp (tests/test_benches.tcl): a noiseless
* amplifier whose only noise is one resistor at 290 K, shaped so that the NF rises across the band.
* Ideal elements only (controlled sources make no noise), with answers known by hand.
* Not a circuit of the product.
*
* The input takes no current (ant open but for the bench), so Vant = Vs and the noise of the
* bench's 50 ohm source, which the bench counts at 290 K (e_s^2 = 4 k 290 K 50 ohm), is all at ant.
* Gates: s3 = +2 Vant, s4 = -2 Vant: pin_gate_db = 20 log10 4 = 12.041 dB.
* Outputs: outp = 5 (Vant + Vq), outn = -5 (Vant + Vq). Vq is the noise of Rn = 100 ohm at 290 K
*   (dtemp=-10.15 at the test's 27 C; ngspice 45 puts a resistor given temp=T at 27 C + T in .noise),
*   across which Lq = 6.522744 nH (w Lq = Rn at 2.44 GHz) sits in parallel:
*   Vq = e_n jwLq / (Rn + jwLq), e_n^2 = 4 k 290 K Rn.
* F = 1 + (Rn / 50) x^2 / (1 + x^2), x = f / 2.44 GHz: 2.000 (3.0103 dB) at 2.44 GHz; greatest at
*   2.48 GHz: 3.0455 dB (2.9743 dB at 2.40 GHz).
* Xlna holds kit devices named as in the real chain, all terminals at vss: RLa's output noise
* (nf_rl_check) is 0.
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
E3 s3 vss ant vss 2
E4 s4 vss ant vss -2
Rn q vss 100 dtemp=-10.15
Lq q vss 6.5227436n
Esum1 m1 vss ant vss 1
Esum2 sum m1 q vss 1
Eop outp vss sum vss 5
Eon outn vss sum vss -5
Rbd ibdet vss 1g
Ren rx_en vss 1g
Xlna vss standin_lna_probe
.ends botla_rx

.subckt standin_lna_probe vss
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
