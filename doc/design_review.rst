Design review
=============

The plan was reviewed before any circuit (DR1 to DR13, then two cases read from the plan and the
specification), again on the first whole chain (R1 to R9), on the drawn core (R10 to R16), on the
shipped model and the tester procedure (R17, R18) and on the plan's next two stages (B1 to B5).
Every finding is listed below with its failing case, its severity, the fix or the reason for none,
the run or test that covers it and its result.

Severity: **high**, the product would miss a requirement or the gain test would give a wrong flag;
**medium**, a budget or margin that a requirement rests on; **low**, the project's records or CI
time. "CI" is the whole ``make check`` run that the README's results come from; ``signoff sim``
runs name the bench and corner. Figures are from the extracted layout of the drawn blocks unless
the row says schematic; the corners are given as tt / ss_hot / ss_cold / ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - run or test
     - result
   * - DR1
     - +8 dB from pin to gates gives NF 4.8 dB at tt and about 6 dB at ss_hot
     - high
     - at least +12 dB pin to gates and +5 dB in the LNA; NF budgeted with the winding R at each
       corner's temperature
     - rx_noise at every corner, pin_gate_db printed beside nf_db
     - NF 3.44 / 4.18 / 2.31 / 3.05 dB (CI)
   * - DR2
     - RL I_D grows 1.4x hot: 0.6 V at ss_hot, the cascode in triode
     - high
     - RL, M2 and vcas sized at ss_hot (RL I_D <= 0.45 V there)
     - rx_ac prints Vds - Vdsat of M1 and M2 and rl_id_v at every corner
     - RL I_D 0.29 V at tt, 0.30 V at ss_hot (rx_ac, CI)
   * - DR3
     - start-up timed from the ramp's 90% point reads 70 us for a healthy bias
     - medium
     - timed from the end of the 1 ms ramp, 0 if settled, no value under 1 mA (lock changed)
     - bias_startup; its measure on stand-in currents (tests/test_benches.tcl)
     - start_us 0 / 0 / 0 / 0 (CI); the measure tests pass
   * - DR4
     - the detector's mismatch offset is 10 to 40 times its reading and clips the load
     - high
     - I_sig - I_rep mirrored into the load; a current memory sinks the offset in the zero phase;
       readings taken from the zero-phase level
     - selftest over 5 mismatch samples prints the zero level and both readings
     - pass 1 in all 5 samples (selftest_mismatch, CI); the readings from the zero-phase level (selftest)
   * - DR5
     - replica gates fed through a divider read the single-ended reference 1.2 dB too strong
     - high
     - signal and replica gates take their inputs through equal unit caps into equal gate loads
     - selftest gain_error_db at every corner and over 5 samples
     - gain error 0.05 / 0.02 / 0.30 / 0.04 dB, 0.02 to 0.13 dB over 5 samples at tt (CI)
   * - DR6
     - the 5:1 ratio left out the reference path and the switches (an NMOS at 0.55 V has a pole
       near 2.4 GHz)
     - high
     - every switch channel at vss DC; coupling common to both paths inside the detector; C1 into a
       tap of 5 C1
     - injsw_ratio at every corner (row, R6)
     - see R6 and B3
   * - DR7
     - raw node voltages make a 20 dB part infer 14.4 dB; a falling output fails every vote
     - high
     - readings from the zero-phase level, the sign fixed, the RF gain from the 2.44 GHz Fourier
       terms of the same run
     - tests/test_selftest_post.tcl on known waveforms
     - the known-waveform tests pass (CI)
   * - DR8
     - settling judged inside its own window passes a 1 us time constant
     - medium
     - settling on the reference-to-inject step against the end of the inject phase (lock changed)
     - selftest settle_us; the measure on a known exponential (tests/test_selftest_post.tcl)
     - settle 0.162 / 0.183 / 0.238 / 0.140 us (CI); the measure tests pass
   * - DR9
     - kickback onto unequal hold and filter caps differs by several mV
     - medium
     - equal unit caps and a dummy switch on vdet; a follower pair ahead of the comparator
     - selftest prints vdet - vhold before each decision; comp_offset prints the kickback
     - comp_error 1.00 / 1.05 / 0.98 / 1.06 mV on the drawn comparator (botla_comp.toml, CI)
   * - DR10
     - hold droop is worst at ff, 1.08 V, 125 C, which no CI corner has
     - medium
     - run among the crossings
     - ``make crossings`` (ff_hot_lv)
     - hold_step and comp_error at ff_hot_lv in ``make crossings`` (doc/crossings.md)
   * - DR11
     - no run shows that a part under 14 dB fails
     - high
     - rows decision_low and decision_high: a bench load set by an AC search to 12.5 and 15.5 dB
     - selftest_edge at every corner; the search on an ideal amplifier
       (tests/test_selftest_edge.tcl)
     - decision_low 0 / 0 / 0 / 0, decision_high 1 / 1 / 1 / 1 (CI)
   * - DR12
     - a balun fitted at 187 degrees leaves 1 degree of the phase budget
     - medium
     - balun fitted at 185.0 degrees
     - balun; rx_ac phase over corners and 20 mismatch samples
     - balun 184.96 to 185.04 deg; chain 180.5 / 180.5 / 180.3 / 180.5 deg; 180.2 to 181.1 deg over 20 samples (CI)
   * - DR13
     - whole-chain runs of 8 to 12 minutes overflow CI's 30 minutes
     - low
     - one whole-chain run within 6 minutes, from the receive-mode operating point, stopped at the
       flag
     - run_s printed by every whole-chain run (see R8)
     - see R8
   * - second review, case 1
     - the detector's offset current in its load asks for hundreds of mV at vdet, more than
       1.08 V leaves
     - high
     - the current memory sinks the offset ahead of the load in the zero phase (as DR4)
     - selftest over 5 mismatch samples
     - see DR4
   * - second review, case 2
     - with no tone the comparator sees only its own offset and can vote pass
     - high
     - a deliberate presence margin: the reference reading must clear the held zero level by 5.7 to
       6.9 mV (R5)
     - rows no_tone (every corner) and rx_off (tt)
     - see R5
   * - R1
     - gear at 20 ps reads the transient RF gain 3.2 dB under AC
     - high
     - trap integration at 15 ps for every transient that carries the tone
     - row tran_accuracy at every corner; the edge runs print the transient's RF gain
     - tran_accuracy 0.056 / 0.084 / 0.125 / 0.036 dB (CI)
   * - R2
     - ss_cold ran from ngspice's transient fallback (mu 0.92)
     - high
     - every node of the test blocks has a DC path while off
     - every bench at ss_cold; CI prints any fallback
     - no run of CI needed ngspice's transient fallback
   * - R3
     - the held reference moved 65 mV as the inject reading arrived
     - high
     - a follower on each comparator input; hold and readout switches 4x; 0.2 pF on the
       comparator's second-stage outputs
     - row hold_step at every corner; row comp_error
     - hold_step 0.35 / 1.06 / 0.17 / 0.45 mV (CI, the detector's schematic in the chain)
   * - R4
     - vdet crept through an NMOS at its limit (settle 0.78 us)
     - high
     - transmission-gate readout and hold switches with matched dummies
     - row detector_settle at every corner
     - settle 0.162 / 0.183 / 0.238 / 0.140 us (CI)
   * - R5
     - the no-tone margin was not built
     - high
     - the presence check (second review, case 2)
     - rows no_tone and rx_off; seq_tb's no-tone cases
     - no_tone 0 / 0 / 0 / 0, rx_off 0 (CI)
   * - R6
     - DR6's ratio had no row and never ran in CI
     - medium
     - row injsw_ratio, 5.00 +- 2%, every corner
     - injsw_ratio
     - see B3
   * - R7
     - S11 -7.34 dB at ss_cold before layout
     - medium
     - ctune re-centred on the drawn LNA's gate capacitance
     - rx_ac at every corner and at the crossings
     - see R12
   * - R8
     - 9 whole-chain runs of 360 to 410 s on 8 cores; CI may have 2 cores
     - low
     - merged-finger extraction, 15 ps trap step, vntol and abstol eased (doc/failures.md)
     - run_s of each whole-chain run; CI's wall and CPU time
     - CI of commit 3a610d2: 2190 s wall and 182 CPU-minutes on 8 cores, with ``make crossings`` running two jobs beside it (so over both the 30 minutes and the 180 CPU-minutes); its 30 whole-chain transients took 290 to 537 s each (run_s; 326 s alone at tt before the test blocks were drawn); the drawn blocks made a transient 2.5 times slower until KLU and the lumping of couplings under 0.01 fF (doc/failures.md, the whole chain 8)
   * - R9
     - at ss_cold the regulated cascodes lost regulation and the test passed on drift
     - high
     - V(s) - yr of 150 mV or more, a detector bias whose headroom holds over corners, a printed
       headroom
     - row det_headroom at every corner (see R11)
     - see R11
   * - R10
     - the gain test's schematics carried no wire loads
     - medium
     - botla_injsw, botla_det and botla_comp drawn and extracted (capacitance only) in the chain
     - signoff/botla_injsw.toml, botla_det.toml, botla_comp.toml (DRC, LVS, one row each); the
       chain's rows on the extractions
     - botla_injsw and botla_comp drawn and simulated in the chain from their extraction; botla_det drawn (DRC, LVS, its own configuration) but simulated in the chain from its schematic: with its extraction the chain missed hold_step at ss_hot (1.77 mV) and its own row det_reading missed (signoff/pending)
   * - R11
     - det_headroom 17.2 mV at ss_cold; attempt 2 met it but read +24.4 mV with no tone
     - high
     - cascode and mirror biases from diodes of the devices they bias: vcp from a PMOS diode (MPCP) in place of RCP's I x R drop, pb's diode MPD 40u/1u in moderate inversion with its copies 5x; I_B from its own reference (MPBD on RBD); the reset switch 4x
     - row det_headroom at every corner; det_read's no-tone reading at ss_cold and ss_hot
     - det_headroom 103.7 / 54.8 / 54.4 / 103.3 mV (CI); no-tone readings -5.4 / -4.1 / -6.2 mV at tt / ss_hot / ss_cold (det_read, schematic); no_tone 0 at every corner (CI). Attempt 2's +24.4 mV: the 240u OTA input pair alone moved the reading +5.6 mV by slowing the zero phase, and part of the old margin was an overshoot that the hold captured
   * - R12
     - S11 -6.14 dB and NF 5.59 dB at ss, 1.08 V, 125 C with bcs passives
     - medium
     - ctune 13.3 um, centred between the match's hot and cold ends; the crossings' short rows in
       CI (signoff/botla_cross.toml)
     - gain_cross, s11_cross, nf_cross, stability_cross, injsw_ratio_cross at the four crossings
     - S11 -8.73 / -8.49 / -7.27 / -7.29 dB and NF 2.28 / 5.22 / 2.23 / 5.31 dB at ss_cold_hv / ff_hot_lv / ff_cold_wcs / ss_hot_bcs (botla_cross.toml, CI); ctune 13.35 um
   * - R13
     - the review record was stale prose beside a second table without severity
     - low
     - this one table; doc/review.md folded into it
     - this file
     - done
   * - R14
     - the cascode nodes run beside the outputs (31.4 fF da-outp, 32.8 fF db-outn)
     - low
     - none: the cost was measured and is small (doc/failures.md, the cascode node's coupling)
     - rx_ac, rx_noise, rx_stab with the coupling moved to vss in a copy of the extraction
     - gain -0.1 to +0.19 dB, S11 0.5 to 0.7 dB better, NF under 0.01 dB, mu +0.08 to 0.10 if
       moved; layout left as drawn
   * - R15
     - at ss_hot a 12.31 dB part read as 11.29 dB; the inject reading falls short near the decision
     - high
     - cause: the bias block's ibdet current steps by about 0.1% between the test phases (its sink's gate -44 uV in the reference phase, -100 uV in the inject phase), which the pairs cancel but I_B carried to the summing node; I_B now has its own reference
     - row edge_inferred (both edge runs, every corner)
     - edge_inferred 0.10 / 0.15 / 0.15 / 0.14 dB (CI; 1.02 dB at ss_hot before)
   * - R16
     - no bench showed the detector's three feedback loops stable
     - medium
     - a loop-gain bench: each loop broken at one gate (MA2, MBS, MBR), voltage and current
       injection, zero and inject phase
     - row det_loop_pm (45 degrees or more) at every corner; the margin measure on known loops
       (tests/test_det_loop.tcl)
     - det_loop_pm 69.5 / 70.9 / 56.1 / 67.9 deg (CI, the detector's schematic); 61.4 to 71.4 deg with the drawn detector (run of commit 622f7b0)
   * - R17
     - model/botla.sv on its own defaults read 1.03 dB from the chip at tt
     - high
     - defaults set from the model bench's tt fit of the current design
     - row model_defaults
     - 0.003 dB (``signoff sim``, tt)
   * - R18
     - the tester procedure's -30 dBm +-2 dB and -36 dBm presence threshold came from the earlier design's model; at ss_hot -32 dBm fails presence
     - high
     - range and threshold withdrawn; -30 dBm, no tolerance
     - documents only
     - no run
   * - B1
     - with one ctune the bypass path has no match (S11 -1.05 dB) and its gates see +-0.65 V
     - high
     - a switched cap_cmim beside ctune in bypass
     - answered by the bypass stage
     - not built yet (signoff/pending)
   * - B2
     - the input pair's off-state check sits at its best corner
     - medium
     - the check printed at every corner and at ff, 1.08 V, 125 C
     - answered by the bypass stage
     - not built yet (signoff/pending)
   * - B3
     - the ratio's spread 4.9007 to 5.098 leaves no room for wiring
     - high
     - C1 and C2 as 4 and 12 unit caps a side, less fixed capacitance at the tap; the unit size
       re-centred on the drawn tap (doc/failures.md, the injection ratio)
     - injsw_ratio at CI's corners and the crossings; injsw_alone on the drawn block
     - injsw_ratio 4.981 / 4.948 / 4.954 / 5.023 (CI) and 4.945 / 5.035 / 4.949 / 5.036 at the crossings (botla_cross.toml, CI); injsw_alone 5.003 / 4.994 / 4.946 / 5.079 (botla_injsw.toml, CI)
   * - B4
     - hold_step 1.446 mV and comp_error 1.369 mV against 1.5 mV leave no room for wiring
     - high
     - schematic budgets of 1.0 and 1.2 mV; the hold and readout drives drawn as a pair symmetric
       about vhold and vdet
     - hold_step (selftest) and comp_error (comp_offset) on the schematic, then on the drawn blocks
     - schematic: hold_step 0.42 / 0.83 / 0.51 / 0.59 mV (selftest, detector and comparator schematics), comp_error 0.95 / 0.98 / 0.91 / 1.12 mV; drawn comparator: comp_error 1.00 / 1.05 / 0.98 / 1.06 mV, hold_step 0.35 / 1.06 / 0.17 / 0.45 mV (CI); with the drawn detector in the chain 1.77 mV at ss_hot (pending)
   * - B5
     - the bypass stage's benches would take CI to 190 to 198 CPU-minutes
     - low
     - the mode change on botla_rx alone; each new bench's CPU time measured
     - answered by the bypass stage
     - not built yet; this stage's CI time is in R8
