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
alone). The whole chain simulates their extraction (capacitance only) with each device's fingers
joined into one m-fold instance, couplings under 0.01 fF lumped to vss
(`scripts/merge_extracted.tcl`); only the balun is a model. The sequencer is routed by the kit's stock OpenROAD flow (`flow/`, `doc/layout_botla_seq.png`). A real-number
SystemVerilog model of the whole IP for chip-level simulation is in `model/botla.sv`, its
parameters fitted per corner by the `model` bench (`scripts/model_bench.tcl`).

Documents, in `doc/`: `datasheet.md` (pins, modes, every row with min, typ and max, the curves),
`tester_procedure.md` (how a production tester runs the gain test), `decision_sweep.md` (the gain
test's decision against gain and tone level, from the model), `design_review.rst` (the design reviews'
findings, their severity and the runs that answer them), `failures.md` (each design failure met, with symptom,
cause and fix), `crossings.md` and `crossings_notes.md` (the crossings outside CI).

## Results

All figures below come from one whole `.ci/run` (`make check`) in a clean clone of commit 655304b
beside shared/, with an empty HOME, on 2026-12-22, on an otherwise idle machine: SIGNOFF OPEN for
`signoff/botla.toml` (38 of its 39 spec items met, det_headroom open on `signoff/pending`; faults 3
of 3 caught), SIGNOFF PASS for `signoff/botla_lna.toml` and `signoff/botla_bias.toml`; 395 of the
project's own tests passed, 0 failed; CI time 1460 s wall and 9338 s of CPU (156 CPU-minutes) on 8
cores. Its spec figures are identical to those of the run of commit c6b36c9 (values.csv compared),
whose faults check had stopped on a fault patch that no longer applied. Source of each figure: the
LNA and its bias extracted from their layouts (capacitance only), the balun model, injection switch,
detector and comparator from their schematics, the sequencer co-simulated from its RTL (extracted,
in the table); the test blocks alone (schematic); the real-number model (model); the sequencer in
Icarus and routed by the kit's OpenROAD flow. signoff words the status of each transistor row "on
the schematic" because some of the chip's cells are schematics. The datasheet (`doc/datasheet.md`)
gives min, typ and max of every row from the same run.

| row (bench.figure) | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| gain (rx_ac.gain_db, least over 2.40-2.48 GHz) | >= 14 dB | 24.28 | 22.47 | 23.23 | 25.46 | extracted |
| nf (rx_noise.nf_db, greatest over band) | <= 5.5 dB | 3.64 | 4.38 | 2.46 | 3.25 | extracted |
| s11 (rx_ac.s11_db, greatest over band) | <= -7 dB | -12.63 | -11.98 | -9.57 | -9.10 | extracted |
| imbalance (rx_ac.imbalance_db) | <= 1 dB | 0.012 | 0.015 | 0.010 | 0.011 | extracted |
| phase (rx_ac.phase_deg) | 172 to 188 deg | 180.5 | 180.5 | 180.4 | 180.5-180.6 | extracted |
| imbalance_mismatch, phase_mismatch (20 samples at tt) | 1 dB; 172-188 deg | 0.012-0.273 dB; 180.2-181.1 deg | | | | extracted |
| stability (rx_stab.mu_min, 0.1-10 GHz) | >= 1 | 1.62 | 1.54 | 1.53 | 1.71 | extracted |
| power (rx_power.power_mw) | <= 8.4 mW | 6.05 | | | | extracted |
| ip1db (rx_p1db.ip1db_dbm, stretch) | >= -22 dBm | -17.27 | -17.63 | -17.13 | -18.47 | extracted |
| startup (bias_startup.start_us) | <= 20 us | 0 | 0 | 0 | 0 | extracted |
| balun_vplus / balun_vminus (balun model) | 0.8455-0.9345 | 0.880-0.900 / 0.880-0.901 | | | | schematic |
| balun_phase; balun_q_min / q_max | 183-187 deg; 9.5 / 10.5 | 184.96-185.04; 10.001 / 10.005 | | | | schematic |
| selftest_typical, selftest (selftest.pass_flag) | 1 | 1 | 1 | 1 | 1 | extracted |
| selftest_mismatch (5 samples at tt) | 1 | 1 in all 5 | | | | extracted |
| selftest_time (selftest.flag_us) | <= 2 us | 1.794 | 1.794 | 1.794 | 1.794 | extracted |
| detector_settle (selftest.settle_us) | <= 0.5 us | 0.144 | 0.236 | 0.484 | 0.096 | extracted |
| gain_inferred (selftest.gain_error_db) | <= 1.5 dB | 0.32 | 0.58 | 0.39 | 0.22 | extracted |
| gain_inferred_mismatch (5 samples at tt) | <= 1.5 dB | 0.11-0.56 | | | | extracted |
| decision_low (selftest_edge.pass_low) | 0 | 0 | 0 | 0 | 0 | extracted |
| decision_high (selftest_edge.pass_high) | 1 | 1 | 1 | 1 | 1 | extracted |
| model_gain (model.gain_db) | >= 14 dB | 25.60 | | | | model |
| model_agreement (model.gain_error_db) | <= 1 dB | 0.50 | | | | model against extracted |
| sequencer_bench, sequencer_reset (seq_tb: failures, unknown outputs) | 0; 0 | 0 of 292 checks; 0 | | | | logic |
| sequencer_setup, sequencer_hold (seq_flow, slow and fast, 5% derate) | >= 0 ns | 5.50; 0.129 ns | | | | layout |
| sequencer_route (seq_flow.route_violations) | 0 | 0 | | | | layout |
| the project's own rows | | | | | | |
| tran_accuracy (transient against AC gain at 2.44 GHz) | <= 0.2 dB | 0.038 | 0.067 | 0.003 | 0.013 | extracted |
| injsw_ratio (DR6) | 4.9-5.1 | 4.970 | 5.003 | 4.959 | 5.020 | schematic |
| wake (bias_startup.wake_us) | <= 5 us | 0.26 | | | | extracted |
| no_tone (selftest_notone.pass_notone) | 0 | 0 | 0 | 0 | 0 | extracted |
| rx_off (selftest_rxoff.pass_notone) | 0 | 0 | | | | extracted |
| hold_step (selftest.hold_step_mv) | <= 1.5 mV | 0.21 | 1.04 | 1.45 | 0.39 | extracted |
| det_headroom (det_headroom.headroom_mv) | >= 50 mV | 82.3 | **39.4** | **17.2** | **46.3** | extracted |
| comp_error (comp_offset.comp_error_mv) | <= 1.5 mV | 1.09 | 0.99 | 0.97 | 1.37 | schematic |
| lna_gain (botla_lna alone, signoff/botla_lna.toml) | >= 5 dB | 6.86 | 5.72 | 7.26 | 7.32 | extracted |
| bias_current (botla_bias alone, signoff/botla_bias.toml) | <= 300 uA | 193 | 182 | 140 | 222 | extracted |

Beside the rows, from the same run: the edge transients read 12.45 / 12.31 / 12.15 / 12.64 dB of RF
gain where the AC search set 12.5 dB, and 15.44 / 15.30 / 15.14 / 15.62 dB where it set 15.5 dB
(tt / ss_hot / ss_cold / ff_cold). The gain test's reference reading is 28.2 / 19.7 / 44.8 / 33.1 mV
and its inject reading 378 / 184 / 526 / 503 mV from zero levels of 0.43 to 0.45 V. One whole-chain
transient took 338 to 366 s of wall time (selftest, run_s) with the other benches sharing 8 cores,
and 326 s alone on one core at tt (`signoff sim signoff/botla.toml selftest --corner tt --samples 0`
on the idle machine: 5 min 31 s for the whole command); the model's gain test took 0.023 s
(model, run_s). No run needed
ngspice's transient fallback for its operating point.

Crossings outside CI (`make crossings`, doc/crossings.md, doc/crossings_notes.md): S11 -6.14 dB
and NF 5.59 dB at ss, 1.08 V, 125 C with bcs passives miss their rows and stand on the pending
list; every other row is met at the four crossings; the LNA in the kit's RF MOS mode reads 3.81 dB
of NF at tt and 4.54 dB at ss_hot.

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
