# BOTLA review table

Each finding of the plan's design review (DR1 to DR13) with the run or test that answers it in this
project, and its result at the typical corner (tt: 1.2 V, 27 C), as first answered on the first whole
chain (schematics only, gear at 20 ps; 2026-12-21). The second table answers the review of that
chain (R1 to R9) on the present design: the detector, comparator, injection switch and balun from
their schematics, the LNA and its bias from their drawn layouts, extracted (capacitance only); its
"CI" figures are from the whole run of commit 655304b that the README's results table gives. The
DR rows' results are those first answers; the R rows and the README give the present figures
(R1 answers DR11, R3 and R4 answer DR8 and DR10, R8 answers DR13).
"signoff sim" runs name the bench and corner; "CI" means `signoff run signoff/botla.toml` in
`make check`.

| finding | run or test in this project | result at tt |
|---|---|---|
| DR1 gain split ahead of the LNA for NF | bench rx_noise (nf_db, with pin_gate_db printed beside it), every corner | NF 2.78 dB with 18.3 dB pin-to-gate gain (ss_hot 3.55 dB with 17.1 dB); met |
| DR2 LNA headroom at ss_hot | bench rx_ac prints Vds - Vdsat of M1a/b, M2a/b (m1a_vov_margin ...) and RL*I_D (rl_id_v), every corner; RL sized at ss_hot | M1 0.25 V, M2 0.26 V of Vds - Vdsat, RL I_D 0.29 V; at ss_hot M1 0.12 V, M2 0.23 V, RL I_D 0.30 V; met |
| DR3 start-up timed from the ramp's end | bench bias_startup (start_us from the end of the 1 ms ramp, 0 if settled, no value under 1 mA); its measure tested on stand-in currents: settled (0), settling 5 us late (5), from above (5), never started (no value), a broken stand-in (run fails): tests/test_benches.tcl | start_us 0 at all four corners; the five measure tests pass |
| DR4 detector offset 10 to 40 times its reading | botla_det cancels the offset current ahead of its load during the zero phase (current memory); the readings are taken from the zero-phase level; bench selftest prints v_zero and the readings over 5 mismatch samples | zero level 0.349 V, reference reading 42.7 mV, inject reading 443.7 mV; over 5 samples the zero level is 0.33 to 0.36 V and no reading clipped; at ss_cold both readings came out negative (a failed operating point, signoff/pending) |
| DR5 the replica's capacitive midpoint | botla_det feeds signal and replica gates through equal unit capacitors into equal gate loads; bench selftest prints gain_error_db at every corner and over mismatch | 0.81 dB at tt, 0.47 dB at ss_hot, 1.81 dB at ff_cold (over 1.5 dB), none at ss_cold; 0.11 to 1.49 dB over 5 samples: on signoff/pending |
| DR6 the 5:1 ratio with switches and the reference path | bench injsw_ratio: ratio of ant -> detector gate to (outp - outn) -> detector gate at 2.44 GHz, every corner | the bench prints the ratio; it has no row of its own yet, and it was not run in the whole CI run (a bench with no row is not run) |
| DR7 readings with no zero, no sign, no RF gain beside them | scripts/selftest_post.tcl takes readings from the zero-phase level and the RF gain from the 2.44 GHz Fourier terms of the same run; tested on known waveforms (tests/test_selftest_post.tcl: 20 dB inferred and RF gain, a 6.02 dB error, falling readings give no gain) | the known-waveform tests pass (tests/test_selftest_post.tcl) |
| DR8 settling against a value inside its own window | settle_us is taken on the reference-to-inject step against the end of the inject phase, 0.94 us later; tested on a known exponential, settled (0.181 us) and unsettled (tau 1 us: over 0.5 us) | 0.78 us at tt, over the 0.5 us row (0.24 us at ss_hot): on signoff/pending; the measure tests pass |
| DR9 comparator kickback into unequal inputs | botla_det has a dummy switch and equal capacitors on vdet and vhold; bench selftest prints vdet - vhold 0.5 ns before each of the 16 decisions (vdiff_min_mv, vdiff_max_mv); bench comp_offset prints the kickback | vdet - vhold before the decisions 313 to 337 mV (the inject reading less the held reference); 297 to 361 mV over 5 samples |
| DR10 hold droop at fast, hot, low supply | a crossing (ff, 1.08 V, 125 C) outside CI | not run yet: it belongs to the corners stage (signoff/pending) |
| DR11 nothing checked that a part under 14 dB fails | bench selftest_edge: an AC search sets a load across the outputs for 12.5 dB and 15.5 dB, then a whole-chain run each (rows decision_low, decision_high); the search tested on an ideal amplifier with known loads (tests/test_selftest_edge.tcl) | decision_low met at every corner (flag 0); decision_high missed at ss_hot and ff_cold: the transients read 13.5 dB where the AC search set 15.5 dB, and the flag rightly says 0 (signoff/pending); the search tests pass |
| DR12 the balun uses up the phase budget | the balun model is fitted at 185.0 degrees (bench balun); bench rx_ac prints the chain's phase at every corner and over 20 mismatch samples | balun 185.00 deg at 2.44 GHz; the chain 180.70 to 180.72 deg at tt, 180.51 to 181.09 deg over 20 samples: inside 180 to 186 with no compensation |
| DR13 the whole-chain bench fills the CI time | each whole-chain run prints its transient's wall time (run_s); TMAX 20 ps, the run starts from the receive-mode operating point and stops 40 ns after the flag | 880 to 1410 s a run with up to 15 runs on 8 cores: over the 6-minute budget (doc/failures.md) |

## The review of the first whole chain (R1 to R9)

| finding | run or test in this project | result |
|---|---|---|
| R1 whole-chain transients read the RF gain 2 to 3 dB low | every transient that carries the tone sources benches/tone_step.inc (trap, 15 ps; rx_p1db 10 ps); row tran_accuracy (the receive chain's transient gain at 2.44 GHz against AC, every corner); the edge runs print the transient's RF gain beside the AC search's | tran_accuracy 0.038 / 0.067 / 0.003 / 0.013 dB at tt / ss_hot / ss_cold / ff_cold; edge transients 12.45 / 12.31 / 12.15 / 12.64 dB where the search set 12.5, 15.44 / 15.30 / 15.14 / 15.62 dB where it set 15.5; decision_low 0 and decision_high 1 at every corner (CI) |
| R2 ss_cold runs from the transient fallback | botla_det and botla_comp define every node while off (memory and reset switches closed, off-state clamps; doc/failures.md 11); the comparator's second stage clamped to vdd while off (doc/failures.md 22) | rx_stab mu 1.62 / 1.54 / 1.53 / 1.71 (tt / ss_hot / ss_cold / ff_cold); the whole CI run printed no note of ngspice's transient fallback for any bench |
| R3 the held reference moves 65 mV | the comparator's inputs each drive their own PMOS follower (doc/failures.md 13); hold and readout switches 4x, 0.2 pF on the comparator's second-stage outputs (22); selftest prints hold_step_mv, row hold_step (1.5 mV) at every corner; comp_offset's held-input step in the row comp_error; DR10's crossing ff_hot_lv in `make crossings` | hold_step 0.21 / 1.04 / 1.45 / 0.39 mV at tt / ss_hot / ss_cold / ff_cold, 0.13 to 0.26 mV over 5 samples at tt; comp_error 1.09 / 0.99 / 0.97 / 1.37 mV (CI); ff_hot_lv crossing: hold_step 0.62 mV, comp_error 1.38 mV (doc/crossings.md) |
| R4 vdet creeps through an NMOS at its limit | transmission-gate readout and hold switches with matched dummies, 4x (doc/failures.md 22); the OTA's input pair 140u; detector_settle at every corner | settle 0.144 / 0.236 / 0.484 / 0.096 us at tt / ss_hot / ss_cold / ff_cold, 0.13 to 0.17 us over 5 samples at tt; gain error 0.32 / 0.58 / 0.39 / 0.22 dB, 0.11 to 0.56 dB over 5 samples (CI); crossings 0.11 to 0.30 us, gain error up to 1.45 dB at ss_hot_bcs |
| R5 no-tone margin not built | zero level held at the zero phase's end and kicked up by a deliberate 5.7 to 6.9 mV (CK from zb to vhold, CKD on vdet); 4 presence samples in the reference phase, 3 of 4 needed; pass = present and votes >= 9; rows no_tone (every corner) and rx_off (tt) | no_tone 0 at all four corners (readings -0.48 to +0.43 mV); rx_off 0 at tt (CI); seq_tb: 9 votes pass, 8 fail, no tone fails |
| R6 DR6's ratio not in CI | row injsw_ratio, 5.00 +- 2%, every corner; C2 centred between the extremes of the corners and crossings (doc/failures.md, the injection ratio) | 4.970 / 5.003 / 4.959 / 5.020 at tt / ss_hot / ss_cold / ff_cold (CI); crossings 4.9007 to 5.098 |
| R7 S11 margin thin before layout | ctune re-centred between the cap corners on the drawn LNA's extracted gate capacitance (13.1 um) | S11 -12.63 / -11.98 / -9.57 / -9.10 dB at tt / ss_hot / ss_cold / ff_cold (CI); crossings: -6.14 dB at ss, 1.08 V, 125 C, bcs (pending, doc/crossings.md) |
| R8 CI time | merged-finger extraction of the drawn blocks (120 LNA instances to 4), 15 ps trap step, vntol and abstol eased; each lever measured in doc/failures.md (20) | in the whole CI run of commit 655304b (README): one whole-chain transient 338 to 366 s with CI's benches sharing 8 cores (selftest run_s); CI 1460 s wall, 156 CPU-minutes on 8 cores. DR13: the selftest transient at tt alone on one core, idle machine, 326 s (5 min 31 s for the whole `signoff sim ... selftest --corner tt --samples 0`): within 6 minutes |
| R9 the detector loses its headroom at ss_cold | det_headroom bench and row (least Vds - Vdsat of the signal-path devices in the zero phase, >= 50 mV, every corner); replica and cascode biases rebuilt (doc/failures.md 16, 21) | 82.3 / 39.4 / 17.2 / 46.3 mV at tt / ss_hot / ss_cold / ff_cold (from -367 mV at ss_cold): pending after three attempts; the gain test meets its rows at every corner and crossing regardless |

## A second review of the plan

Two cases were read from the plan and the specification after the first review:

1. The detector's mismatch offset would not fit in the 1.08 V supply, so the readings would clip.
   Fixed: botla_det cancels the offset current ahead of its load with a current memory during the zero phase (doc/design_review.rst); the readings over 5 mismatch samples at tt are 40 to 47 mV (reference) and 433 to 469 mV (inject) from zero levels of 0.33 to 0.36 V, none clipped.
2. With no tone at the antenna pin, the gain test could report a pass. Built: the presence check of R5
   above (the reference reading must clear the held zero level by a deliberate 5.7 to 6.9 mV); the
   row no_tone gives pass 0 at all four corners.
