# BOTLA

BOTLA is a 2.4 GHz receive front end for a wireless microcontroller in IHP SG13G2. A single-ended
antenna pin drives, through a series cap_cmim tuning capacitor, a 4:11 multi-layer transformer balun
(a five-port lumped model) whose centre-tapped secondary feeds a pseudo-differential cascode
common-source LNA in sg13_lv with rppd loads, biased by a constant-gm beta multiplier. A built-in gain
test lets a production tester check the receive gain with one CW tone and read one flag: one
square-law detector reads the antenna tone (reference, held on a cap_cmim) and then the LNA output
through a 5:1 cap_cmim divider (inject); a StrongARM comparator sets one against the other 16 times,
and the sequencer raises `pass` by majority. The detector's conversion gain and offset cancel, and
the decision point is 20 log10(5) = 13.98 dB.

```
            ctune (cap_cmim, series)     botla_balun (model)             botla_lna
 ant o---+------||------ p1 )||( s3 ---------------------- inp  M1a M2a RLa ---+--- outp o
 50 ohm  |               p2 )||( ct --- vg (botla_bias, RC, cap_cmim to vss)   |
         |          vss -'  )||( s4 ---------------------- inn  M1b M2b RLb ---|-+- outn o
         |                                                                     | |
         |  botla_injsw: ref switch, 5:1 cap_cmim dividers, shunts             | |
         +--o/ o-- inp_sw (inn_sw at vss) <---- reference | inject ----  C1 --+ |
                                         inp_sw, inn_sw <------------ C1 ------+
                         botla_det: square law, replica, current memory, load -> vdet; hold -> vhold
                         botla_comp: StrongARM + SR latch, cmp = (vdet > vhold)
   clk 32 MHz, rst_n, start ---> botla_seq (SystemVerilog) ---> det_en zero sel_ref sel_inj hold cmp_clk
                                                              ---> done, pass
```

Sources: leaf cells as xschem schematics in `xschem/` (botla_balun, botla_lna, botla_bias,
botla_injsw, botla_det, botla_comp), the levels above as hand-written SPICE in `spice/botla.spice`
(botla_rx: the receive chain; botla: the whole front end), the sequencer in `rtl/botla_seq.sv`,
benches as plain ngspice decks in `benches/` (and the sequencer's self-checking SystemVerilog bench,
`benches/seq_tb.sv`), scripts in Tcl in `scripts/`. Every transistor block is drawn in Magic from
one Tcl script of its own (`layout/botla_lna.tcl`, `botla_bias.tcl`, `botla_injsw.tcl`,
`botla_det.tcl`, `botla_comp.tcl`; pictures in `doc/layout_*.png`), each with a configuration of
kind analog (`signoff/botla_lna.toml` and the like: DRC, LVS, extraction and one row on the block
alone). The whole chain simulates the extraction (capacitance only) of botla_lna, botla_bias,
botla_injsw and botla_comp, with each device's fingers joined into one m-fold instance and couplings
under 0.01 fF lumped to vss (`scripts/merge_extracted.tcl`); it simulates botla_det from its
schematic, as with the detector's extraction the chain's held reference stepped more than its
budget at ss_hot (signoff/pending, botla_det_in_chain); the balun is a model. The sequencer is routed by the kit's stock OpenROAD flow (`flow/`, `doc/layout_botla_seq.png`). A real-number
SystemVerilog model of the whole IP for chip-level simulation is in `model/botla.sv`, its
parameters fitted per corner by the `model` bench (`scripts/model_bench.tcl`); its defaults are
that bench's fit at tt on the current design.

Documents, in `doc/`: `datasheet.md` (pins, modes, every row with min, typ and max, the curves),
`tester_procedure.md` (how a production tester runs the gain test), `decision_sweep.md` (the gain
test's decision against gain and tone level, from the model), `design_review.rst` (the design reviews'
findings, their severity and the runs that answer them), `failures.md` (each design failure met, with symptom,
cause and fix), `crossings.md` and `crossings_notes.md` (the crossings outside CI).

## Results

All figures below come from one whole `.ci/run` (`make check`) in a clean clone of commit 3a610d2
beside shared/, with an empty HOME, on 2026-12-23: SIGNOFF PASS for `signoff/botla.toml` (40 of its
40 spec items met; faults 2 of 2 caught), SIGNOFF PASS for `signoff/botla_cross.toml` (5 of 5 spec
items), `signoff/botla_lna.toml`, `signoff/botla_bias.toml`, `signoff/botla_injsw.toml` and
`signoff/botla_comp.toml`, and SIGNOFF OPEN for `signoff/botla_det.toml` (det_reading missed on the
drawn detector alone, on `signoff/pending`); 439 of the project's own tests passed, 0 failed; CI
time 2189.5 s wall and 10947.8 s of CPU (10794.7 s user + 153.0 s system, 182 CPU-minutes) on 8
cores, with `make crossings` running two jobs beside it (both over the 30-minute and 180-CPU-minute
budget in that loaded run). Source of each figure: every transistor block is drawn in Magic, and the chain's rows
(extracted, in the table) simulate the whole chip with the LNA, its bias, the injection switch and
the comparator extracted from their layouts (capacitance only), the detector from its schematic (its
extraction in the chain missed hold_step at ss_hot: signoff/pending, botla_det_in_chain), the balun
model, and the sequencer co-simulated from its RTL; each drawn block alone on its own extraction
(extracted, its configuration named); the balun alone (schematic: a model); the real-number model
(model); the sequencer in Icarus and routed by the kit's OpenROAD flow. signoff words the status of
each chain row "on the schematic" because some of the chip's cells are not extracted. The datasheet
(`doc/datasheet.md`) gives min, typ and max of every row from the same run.

| row (bench.figure) | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| gain (rx_ac.gain_db, least over 2.40-2.48 GHz) | >= 14 dB | 23.55 | 21.56 | 22.20 | 24.96 | extracted |
| nf (rx_noise.nf_db, greatest over band) | <= 5.5 dB | 3.44 | 4.18 | 2.31 | 3.05 | extracted |
| s11 (rx_ac.s11_db, greatest over band) | <= -7 dB | -11.69 | -11.02 | -8.59 | -11.06 | extracted |
| imbalance (rx_ac.imbalance_db) | <= 1 dB | 0.020 | 0.025 | 0.019 | 0.018 | extracted |
| phase (rx_ac.phase_deg) | 172 to 188 deg | 180.4-180.5 | 180.4-180.5 | 180.3 | 180.5 | extracted |
| imbalance_mismatch, phase_mismatch (20 samples at tt) | 1 dB; 172-188 deg | 0.023-0.284 dB; 180.2-181.1 deg | | | | extracted |
| stability (rx_stab.mu_min, 0.1-10 GHz) | >= 1 | 1.44 | 1.38 | 1.37 | 1.51 | extracted |
| power (rx_power.power_mw) | <= 8.4 mW | 6.05 | | | | extracted |
| ip1db (rx_p1db.ip1db_dbm, stretch) | >= -22 dBm | -16.91 | -17.26 | -16.57 | -18.29 | extracted |
| startup (bias_startup.start_us) | <= 20 us | 0 | 0 | 0 | 0 | extracted |
| balun_vplus / balun_vminus (balun model) | 0.8455-0.9345 | 0.880-0.900 / 0.880-0.901 | | | | schematic |
| balun_phase; balun_q_min / q_max | 183-187 deg; 9.5 / 10.5 | 184.96-185.04; 10.001 / 10.005 | | | | schematic |
| selftest_typical, selftest (selftest.pass_flag) | 1 | 1 | 1 | 1 | 1 | extracted |
| selftest_mismatch (5 samples at tt) | 1 | 1 in all 5 | | | | extracted |
| selftest_time (selftest.flag_us) | <= 2 us | 1.794 | 1.794 | 1.794 | 1.794 | extracted |
| detector_settle (selftest.settle_us) | <= 0.5 us | 0.162 | 0.183 | 0.238 | 0.140 | extracted |
| gain_inferred (selftest.gain_error_db) | <= 1.5 dB | 0.05 | 0.02 | 0.30 | 0.04 | extracted |
| gain_inferred_mismatch (5 samples at tt) | <= 1.5 dB | 0.02-0.13 | | | | extracted |
| decision_low (selftest_edge.pass_low) | 0 | 0 | 0 | 0 | 0 | extracted |
| decision_high (selftest_edge.pass_high) | 1 | 1 | 1 | 1 | 1 | extracted |
| model_gain (model.gain_db) | >= 14 dB | 24.57 | | | | model |
| model_agreement (model.gain_error_db) | <= 1 dB | 0.0002 | | | | model against extracted |
| sequencer_bench, sequencer_reset (seq_tb: failures, unknown outputs) | 0; 0 | 0 of 292 checks; 0 | | | | logic |
| sequencer_setup, sequencer_hold (seq_flow, slow and fast, 5% derate) | >= 0 ns | 5.50; 0.129 ns | | | | layout |
| sequencer_route (seq_flow.route_violations) | 0 | 0 | | | | layout |
| the project's own rows | | | | | | |
| tran_accuracy (transient against AC gain at 2.44 GHz) | <= 0.2 dB | 0.056 | 0.084 | 0.125 | 0.036 | extracted |
| injsw_ratio (DR6, injsw_ratio.ratio) | 4.9-5.1 | 4.981 | 4.948 | 4.954 | 5.023 | extracted |
| wake (bias_startup.wake_us) | <= 5 us | 0.26 | | | | extracted |
| model_defaults (model.default_gain_error_db: model/botla.sv on its own defaults; `signoff sim` of the model bench at tt, 2026-12-23, not the CI run) | <= 1 dB | 0.003 | | | | model against extracted |
| no_tone (selftest_notone.pass_notone) | 0 | 0 | 0 | 0 | 0 | extracted |
| rx_off (selftest_rxoff.pass_notone) | 0 | 0 | | | | extracted |
| hold_step (selftest.hold_step_mv) | <= 1.5 mV | 0.35 | 1.06 | 0.17 | 0.45 | extracted |
| det_headroom (det_headroom.headroom_mv) | >= 50 mV | 103.7 | 54.8 | 54.4 | 103.3 | extracted |
| det_loop_pm (det_loop.pm_min_deg) | >= 45 deg | 69.5 | 70.9 | 56.1 | 67.9 | extracted |
| edge_inferred (selftest_edge.edge_error_db) | <= 0.5 dB | 0.10 | 0.15 | 0.15 | 0.14 | extracted |
| the crossings (signoff/botla_cross.toml), at ss_cold_hv / ff_hot_lv / ff_cold_wcs / ss_hot_bcs | | ss_cold_hv | ff_hot_lv | ff_cold_wcs | ss_hot_bcs | |
| gain_cross (rx_ac.gain_db) | >= 14 dB | 23.04 | 22.10 | 22.91 | 21.15 | extracted |
| s11_cross (rx_ac.s11_db) | <= -7 dB | -8.73 | -8.49 | -7.27 | -7.29 | extracted |
| nf_cross (rx_noise.nf_db) | <= 5.5 dB | 2.28 | 5.22 | 2.23 | 5.31 | extracted |
| stability_cross (rx_stab.mu_min) | >= 1 | 1.37 | 1.52 | 1.38 | 1.51 | extracted |
| injsw_ratio_cross (injsw_ratio.ratio) | 4.9-5.1 | 4.945 | 5.035 | 4.949 | 5.036 | extracted |
| the drawn blocks alone, each in its own configuration | | tt | ss_hot | ss_cold | ff_cold | |
| lna_gain (botla_lna alone, signoff/botla_lna.toml) | >= 5 dB | 6.86 | 5.72 | 7.26 | 7.32 | extracted |
| bias_current (botla_bias alone, signoff/botla_bias.toml) | <= 300 uA | 193 | 182 | 140 | 222 | extracted |
| injsw_alone_ratio (botla_injsw alone, signoff/botla_injsw.toml) | 4.9-5.1 | 5.003 | 4.994 | 4.946 | 5.079 | extracted |
| det_reading (botla_det alone, signoff/botla_det.toml) | >= 15 mV | **missed: 11.63** | 19.48 | 16.94 | **missed: 11.32** | extracted |
| comp_error (botla_comp alone, signoff/botla_comp.toml) | <= 1.5 mV | 1.00 | 1.05 | 0.98 | 1.06 | extracted |

Beside the rows, from the same run: the edge transients read 12.32 / 12.22 / 12.09 / 12.49 dB of RF
gain where the AC search set 12.5 dB, and 15.30 / 15.21 / 15.09 / 15.47 dB where it set 15.5 dB (tt
/ ss_hot / ss_cold / ff_cold). The gain test's reference reading is 23.7 / 18.1 / 38.9 / 27.3 mV and
its inject reading 257 / 122 / 351 / 395 mV from zero levels of 0.46 to 0.50 V. One whole-chain
transient took 484 to 537 s of wall time (selftest, run_s, four corners and five samples at tt) with
the other benches sharing 8 cores, and each edge run's transient 393 to 500 s; the model's gain test
took 0.048 s (model, run_s). No run needed ngspice's transient fallback for its operating point.

det_reading, the drawn detector's reading of a 10 mV tone at its threshold on its own extraction,
is missed at tt and ff_cold and stands on `signoff/pending` (botla_det:spec:det_reading); every
other row of the run is met.

Crossings in CI (`signoff/botla_cross.toml`, the receive chain's short rows at ss_cold_hv /
ff_hot_lv / ff_cold_wcs / ss_hot_bcs): gain 23.04 / 22.10 / 22.91 / 21.15 dB, S11 -8.73 / -8.49 /
-7.27 / -7.29 dB, NF 2.28 / 5.22 / 2.23 / 5.31 dB, mu 1.37 / 1.52 / 1.38 / 1.51 and injsw_ratio
4.945 / 5.035 / 4.949 / 5.036: every row met, S11 by 0.27 dB at ff_cold_wcs and NF by 0.19 dB at
ss_hot_bcs. The longer crossings outside CI (`make crossings`: the gain test, comparator, detector
and start-up at those corners, and the LNA in the kit's RF MOS mode; doc/crossings.md,
doc/crossings_notes.md) were run beside CI on the design of commit 3a610d2: every row they print is
met (hold_step 1.08 mV at ff_hot_lv the highest, comp_error 0.98 to 1.16 mV).

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
`make check` runs `signoff run` whole on each configuration in signoff/ (`botla.toml`, the chain's
rows; `botla_cross.toml`, the short rows at the four crossings; `botla_lna.toml`, `botla_bias.toml`,
`botla_injsw.toml`, `botla_det.toml` and `botla_comp.toml`, the drawn blocks). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off: SIGNOFF OPEN means that every failing item stands on the list of open
items, `signoff/pending`, which `make check` prints at its end.

## Commands

    make            # netlists the schematics, builds the sequencer and the layouts, runs the whole-chain
                    # gain test at tt; its last line says what the test decided and which rows it missed
    make check      # what CI runs: the project's own tests, signoff run on each configuration in
                    # signoff/, the open items
    make layout     # the drawn blocks' GDS (Magic in batch, build/layout/)
    make extracted  # their extraction, fingers joined (build/extracted/merged/)
    make crossings  # the crossings outside CI, written to doc/crossings.md (CROSS_JOBS=4 at a time;
                    # about 50 minutes with CROSS_JOBS=3 beside a CI run on 8 cores)
    make sweeps     # the model's decision sweeps at the four corners, written to doc/decision_sweep.md
    make plots      # the datasheet's curves (doc/plot_*.png) from the benches' own tables; needs
                    # matplotlib, which it installs from PyPI into a venv of its own (build/plotenv)
    make seq_flow   # the sequencer through the kit's OpenROAD flow alone; make doc/layout_botla_seq.png
                    # draws its routed layout

They need ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout with its Python module, Tcl and the
IHP SG13G2 kit in `$PDK_ROOT` (default /opt/pdk), as on this kind of machine; `.ci/run` checks for
them and installs the small ones.
