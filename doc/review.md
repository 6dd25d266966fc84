# BOTLA review table

Each finding of the plan's design review (DR1 to DR13) with the run or test that answers it in this
project, and its result at the typical corner (tt: 1.2 V, 27 C). All figures are from ngspice runs of
the schematics (leaf cells from xschem, the levels above from spice/botla.spice); nothing here is
drawn or extracted yet. "signoff sim" runs name the bench; "CI" means `signoff run
signoff/botla.toml` in `make check`. Findings whose answer waits for corners, mismatch or layout say
so.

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

## A second review of the plan

Two cases were read from the plan and the specification after the first review:

1. The detector's mismatch offset would not fit in the 1.08 V supply, so the readings would clip.
   Fixed: botla_det cancels the offset current ahead of its load with a current memory during the zero phase (doc/design_review.rst); the readings over 5 mismatch samples at tt are 40 to 47 mV (reference) and 433 to 469 mV (inject) from zero levels of 0.33 to 0.36 V, none clipped.
2. With no tone at the antenna pin, the gain test could report a pass. Still open: the project's own row no_tone (bench selftest_notone) gives pass 0 at tt, readings -0.45 and -0.66 mV, so the flag rests on 0.2 mV of the detector's own drift; the deliberate margin is not built and stands on signoff/pending (no_tone_margin).
