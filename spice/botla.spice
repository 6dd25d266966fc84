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
* ctune: the match is narrow, so its size is centred between the match's two extremes, hot with
* the MIM at -10% and cold with it at +10% (doc/failures.md, the receive match at the crossings).
* Bottom plate (MINUS) on the antenna side.
Xctune p1 ant cap_cmim w=13.35e-6 l=13.35e-6 m=1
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
