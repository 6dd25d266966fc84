* ---------------------------------------------------------------------------------------------
* botla_rx: the BOTLA receive chain, 2.4 GHz, IHP SG13G2.
*   ant  -> ctune (series cap_cmim) -> balun primary p1 (p2 at vss)
*   balun secondary s3 / s4 -> LNA gates inp / inn; centre tap ct -> bias vg (through the
*   bias block's series rppd), decoupled to vss by Cct: the RC that feeds the gate DC.
*   botla_lna: cascode CS halves, gates from the secondary, cascode gates at vcas.
*   botla_bias: constant-gm bias of the LNA, en = rx_en; ibdet is the detector's 20 uA sink.
* Ports: ant (antenna pin), outp outn (LNA outputs), rx_en (1 = receive), ibdet (detector
* bias sink), vdd, vss. Self-contained: leaf cells botla_balun, botla_lna, botla_bias and the
* kit's cap_cmim only; no ideal source, switch or amplifier.
* ---------------------------------------------------------------------------------------------
.subckt botla_rx ant outp outn rx_en ibdet vdd vss
* ctune: 14.2 um x 14.2 um cap_cmim (about 305 fF with its edge): series-tunes the balun primary to
* a 35-45 ohm input across 2.40-2.48 GHz. The LNA gate (about 21 - j407 ohm a side) damps the
* secondary less than the balun's 70 ohm fitting load, so the match is narrow: the size centres it
* between the two cap corners, the +10% MIM corner ss_cold (worst at 2.48 GHz) and the -10% corner
* ff_cold (worst at 2.40 GHz). Scratch AC sweeps of the receive chain with its true operating point
* at each corner (greatest S11 over the band): 13.8 um -11.95 / -6.58 / -9.13 / -13.09 dB, 14.0 um
* -10.31 / -7.73 / -10.65 / -15.02, 14.2 um -9.02 / -9.07 / -12.31 / -13.00, 14.4 um -7.12 / -13.7 /
* -11.6 / -10.3 (ss_cold / ff_cold / tt / ss_hot). A damping rppd across the secondary would widen
* the match (20.8 kohm at 14.0 um: -10.25 dB worst) but costs 0.63 to 0.71 dB of NF (rx_noise at tt
* and ss_hot: 3.49 and 4.18 dB against 2.78 and 3.55), which the hot crossings and the kit's RF MOS
* mode can't spare: not fitted. Bottom plate (MINUS) on the antenna side.
Xctune p1 ant cap_cmim w=14.2e-6 l=14.2e-6 m=1
Xbal p1 vss s3 s4 ct vss botla_balun
* Cct: centre-tap decoupling, 36 um x 36 um cap_cmim (1.9 pF): 34 ohm at 2.44 GHz for the
* common mode, and with the bias's 21 kohm the RC that filters the gate bias (4 MHz).
Xcct ct vss cap_cmim w=36e-6 l=36e-6 m=1
Xlna s3 s4 outp outn vcas vdd vss botla_lna
Xbias rx_en vdd vss ct vcas ibdet botla_bias
.ends botla_rx

* ---------------------------------------------------------------------------------------------
* botla: the whole front end. The receive chain (botla_rx) with the gain-test blocks on its
* antenna pin and outputs: injection switch, detector (biased from the bias block's ibdet) and
* comparator. The control inputs are CMOS levels from the sequencer's standard-cell drivers.
* Receive mode: det_en = zero = sel_ref = sel_inj = hold = cmp_clk = 0.
* ---------------------------------------------------------------------------------------------
.subckt botla ant outp outn rx_en det_en zero sel_ref sel_inj hold cmp_clk cmp vdd vss
Xrx ant outp outn rx_en ibdet vdd vss botla_rx
Xsw ant outp outn sel_ref sel_inj inp_sw inn_sw vdd vss botla_injsw
Xdet inp_sw inn_sw det_en zero hold vdet vhold ibdet vdd vss botla_det
Xcmp vdet vhold cmp_clk det_en cmp vdd vss botla_comp
.ends botla
