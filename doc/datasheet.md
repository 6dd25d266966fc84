# BOTLA datasheet

2.4 GHz receive front end with a built-in gain test, IHP SG13G2 (sg13_lv devices, 1.2 V).

## What BOTLA is

BOTLA is the receive front end of a wireless microcontroller's 2.4 GHz radio:
- **Input:** a single-ended antenna pin drives a series cap_cmim tuning capacitor and an on-chip
  4:11 transformer balun.
- **LNA:** the balun's centre-tapped secondary feeds a pseudo-differential cascode common-source
  LNA with rppd loads, biased by a constant-gm beta multiplier.
- **Output:** a differential tone to the next stage.
- **Built-in gain test:** a production tester applies one CW tone and reads one flag.
  - One square-law detector reads the antenna tone (reference) and then the LNA output through a
    5:1 capacitive divider (inject).
  - A comparator sets one reading against the held other 16 times, and a sequencer raises pass
    by majority.
  - The detector's conversion gain and offset cancel, so the decision point is the divider's
    ratio: 20 log10(5) = 13.98 dB of pin-to-output gain.

The IP is delivered as:
- xschem schematics (xschem/), hand-written SPICE for the levels above (spice/botla.spice) and
  SystemVerilog for the sequencer (rtl/botla_seq.sv);
- Magic layouts of every transistor block: the LNA core, its bias, the injection switch, the
  detector and the comparator (layout/), and the sequencer routed by the kit's OpenROAD flow
  (flow/);
- a real-number SystemVerilog model for chip-level simulation (model/botla.sv).

The tester's procedure is in `doc/tester_procedure.md`.

## Block diagram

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
                         botla_comp: followers, preamplifier, StrongARM + SR latch, cmp = (vdet > vhold)
   clk 32 MHz, rst_n, start ---> botla_seq (SystemVerilog) ---> det_en zero sel_ref sel_inj hold cmp_clk
                                                              ---> done, pass
```

## Pins

| pin | direction | type | voltage range | function |
|---|---|---|---|---|
| ant | in | RF, AC-coupled (series tuning capacitor, no DC path) | 0 V DC; test tone -30 dBm (9.9 mV peak at the pin, tt: the model bench's chain run in the CI run, extracted) | antenna, 50 ohm |
| outp, outn | out | RF, differential | DC vdd - 0.22 to 0.30 V (rppd loads: rx_ac's rl_id_v over the corners in the CI run, extracted); each loaded by the next stage, 100 fF | LNA outputs, in antiphase |
| rx_en | in | digital, vdd domain | 0 / vdd | receiver enable: bias, LNA; 0 = power-down |
| clk | in | digital clock | 0 / vdd, 32 MHz | sequencer clock |
| rst_n | in | digital, asynchronous, active low | 0 / vdd | sequencer reset: every test output 0, done = pass = 0 |
| start | in | digital, asynchronous (two-flop synchroniser) | 0 / vdd | a rising edge starts the gain test; ignored while a test runs |
| done | out | digital | 0 / vdd | 1 when the test's flag is valid; holds until the next start |
| pass | out | digital | 0 / vdd | the gain test's flag (valid while done = 1) |
| vdd | supply | power | 1.08 to 1.32 V | one supply for the analog blocks and the sequencer |
| vss | supply | ground | 0 V | ground and substrate |

Inside the IP, from the sequencer to the analog blocks: det_en, zero, sel_ref, sel_inj, hold and
cmp_clk (through standard-cell buffers); cmp back from the comparator.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V (1.2 V nominal) |
| junction temperature | -40 to 125 C |
| process | the kit's tt, ss, ff corners; passives (rppd, cap_cmim) at typical, wcs and bcs |
| antenna source | 50 ohm |
| output load | 100 fF a side (the next stage) |
| test tone | 2.44 GHz CW, -30 dBm available (the only level of the transistor runs; no tolerance is given), see the tester procedure |
| clock | 32 MHz |

The corners of the sign-off (signoff/botla.limits.toml): tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C,
passives wcs), ss_cold (1.08 V, -40 C, wcs), ff_cold (1.32 V, -40 C, bcs).

## Where the figures come from

Unless a line says otherwise, every figure below is from one whole run of `.ci/run` (`make check`)
on a clean clone of commit 3a610d2 beside shared/, with an empty HOME, on 2026-12-23 (the run of the
README's results table): `signoff/botla.toml` ended SIGNOFF PASS (40 of 40 spec items met, 2 of 2 faults caught),
as did `signoff/botla_cross.toml`, `botla_lna.toml`, `botla_bias.toml`, `botla_injsw.toml` and
`botla_comp.toml`; `signoff/botla_det.toml` ended SIGNOFF OPEN (det_reading, on signoff/pending). The figures are signoff's own (build/signoff/NAME/spec/values.csv
of each configuration and the benches' logs of that run). Every transistor block (botla_lna,
botla_bias, botla_injsw, botla_det, botla_comp) is drawn in Magic and checked in a configuration of
its own (DRC, LVS, extraction and its row on the block alone); none of the test blocks is simulated
alone from its schematic any more. Source, in the tables:
- **extracted**: the whole chip (spice/botla.spice) with the LNA core, its bias, the injection
  switch and the comparator from their extraction (capacitance only, each device's fingers merged
  into one instance, couplings under 0.01 fF lumped to vss), the balun model, and the detector
  from its schematic: with the detector's extraction in the chain, the held reference stepped
  1.77 mV at ss_hot against hold_step's 1.5 mV (the run of commit 622f7b0; signoff/pending,
  botla_det_in_chain), so the chain simulates the drawn detector's schematic until that is mended.
  The sequencer is co-simulated from its RTL in the gain-test runs. signoff words these rows "met
  on the schematic", because some of the chip's cells (the balun, the detector, the sequencer's
  buffers) are not extracted.
- **extracted (block alone)**: a drawn block in its own configuration (signoff/botla_lna.toml,
  botla_bias.toml, botla_injsw.toml, botla_det.toml, botla_comp.toml), simulated from its own
  extraction (the comparator's and detector's merged as in the chain).
- **schematic**: the balun model's bench (a model, with no layout).
- **model**: the real-number model (model/botla.sv) with parameters fitted from block runs.
- **logic**, **layout**: the sequencer in Icarus, and routed by the kit's OpenROAD flow.

Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C, passives wcs), ss_cold (1.08 V, -40 C, wcs),
ff_cold (1.32 V, -40 C, bcs). Mismatch: fixed-seed samples at tt, as the row says.

## Modes and supply current

| mode | rx_en | gain test | supply current | source and run |
|---|---|---|---|---|
| power-down | 0 | idle | 1.15 uA at tt; 0.004 (ss_cold) to 8.54 uA (ss_hot) over the corners; up to 28.9 uA at ff, 1.08 V, 125 C (crossing ff_hot_lv, doc/crossings.md, run beside CI on 3a610d2) | extracted; bias_startup (idd_off_ua) in the CI run |
| receive | 1 | idle | 5.04 mA at tt (6.05 mW at 1.2 V); 3.57 (ss_cold) to 5.84 mA (ff_cold) over the corners | extracted; tt: rx_power in the CI run; corners: bias_startup (idd_final_ma) in the CI run |
| gain test | 1 | running (det_en = 1, about 1.8 us) | receive current + 0.38 mA at tt | extracted, detector schematic (the model bench's detector run, `model` in the CI run) |

With rx_en = 0 the detector has no bias, and a gain test started then gives pass = 0 (row rx_off).
The receiver wakes 0.26 us after rx_en rises at tt (row wake); the supply ramp's start-up is
immediate at every corner (row startup).

## Specification

Min, typ and max are over the corners (and samples) that the row names; typ is tt. The limits are
the specification's (signoff/botla.limits.toml) and the project's own rows (signoff/botla.toml and
the drawn blocks' configurations). Every row below is met except det_reading on the drawn detector alone, which stands on
signoff/pending.

### Receive chain

| row | figure | limit | min | typ | max | unit | judged at | source |
|---|---|---|---|---|---|---|---|---|
| gain | rx_ac.gain_db, least over 2.40-2.48 GHz | >= 14 | 21.56 (ss_hot) | 23.55 | 24.96 (ff_cold) | dB | 4 corners | extracted |
| nf | rx_noise.nf_db, greatest over the band | <= 5.5 | 2.31 (ss_cold) | 3.44 | 4.18 (ss_hot) | dB | 4 corners | extracted |
| s11 | rx_ac.s11_db, greatest over the band | <= -7 | -11.69 (tt) | -11.69 | -8.59 (ss_cold) | dB | 4 corners | extracted |
| imbalance | rx_ac.imbalance_db | <= 1 | 0.018 (ff_cold) | 0.020 | 0.025 (ss_hot) | dB | 4 corners | extracted |
| phase | rx_ac.phase_deg | 172 to 188 | 180.26 (ss_cold) | 180.43-180.46 | 180.49 (ff_cold) | deg | 4 corners | extracted |
| imbalance_mismatch | rx_ac.imbalance_db | <= 1 | 0.023 (sample 1) | | 0.284 (sample 13) | dB | 20 samples at tt | extracted |
| phase_mismatch | rx_ac.phase_deg | 172 to 188 | 180.16 (sample 13) | | 181.09 (sample 9) | deg | 20 samples at tt | extracted |
| stability | rx_stab.mu_min, 0.1-10 GHz | >= 1 | 1.372 (ss_cold) | 1.439 | 1.511 (ff_cold) | | 4 corners | extracted |
| power | rx_power.power_mw | <= 8.4 | | 6.05 | | mW | tt | extracted |
| ip1db (stretch) | rx_p1db.ip1db_dbm | >= -22 | -18.29 (ff_cold) | -16.91 | -16.57 (ss_cold) | dBm | 4 corners | extracted |
| startup | bias_startup.start_us | <= 20 | 0 | 0 | 0 | us | 4 corners | extracted |
| balun_vplus | balun.vplus_mag, 2.40/2.44/2.48 GHz | 0.8455 to 0.9345 | 0.880 | 0.890 | 0.900 | V/V | tt | schematic (balun model) |
| balun_vminus | balun.vminus_mag | 0.8455 to 0.9345 | 0.880 | 0.890 | 0.901 | V/V | tt | schematic (balun model) |
| balun_phase | balun.phase_deg | 183 to 187 | 184.96 | 185.00 | 185.04 | deg | tt | schematic (balun model) |
| balun_q_min, balun_q_max | balun.q_min, q_max | >= 9.5; <= 10.5 | 10.001 | | 10.005 | | tt | schematic (balun model) |

### Gain test

| row | figure | limit | min | typ | max | unit | judged at | source |
|---|---|---|---|---|---|---|---|---|
| selftest_typical, selftest | selftest.pass_flag | 1 | 1 | 1 | 1 | | 4 corners | extracted |
| selftest_mismatch | selftest.pass_flag | 1 | 1 | | 1 | | 5 samples at tt | extracted |
| selftest_time | selftest.flag_us | <= 2 | 1.794 | 1.794 | 1.794 | us | 4 corners | extracted |
| detector_settle | selftest.settle_us | <= 0.5 | 0.140 (ff_cold) | 0.162 | 0.238 (ss_cold) | us | 4 corners | extracted |
| gain_inferred | selftest.gain_error_db | <= 1.5 | 0.02 (ss_hot) | 0.05 | 0.30 (ss_cold) | dB | 4 corners | extracted |
| gain_inferred_mismatch | selftest.gain_error_db | <= 1.5 | 0.02 (sample 3) | | 0.13 (sample 1) | dB | 5 samples at tt | extracted |
| decision_low | selftest_edge.pass_low (RF gain set to 12.5 dB) | 0 | 0 | 0 | 0 | | 4 corners | extracted |
| decision_high | selftest_edge.pass_high (RF gain set to 15.5 dB) | 1 | 1 | 1 | 1 | | 4 corners | extracted |
| edge_inferred (own) | selftest_edge.edge_error_db, the larger of the two edge runs | <= 0.5 | 0.10 (tt) | 0.10 | 0.15 (ss_cold) | dB | 4 corners | extracted |
| no_tone (own) | selftest_notone.pass_notone | 0 | 0 | 0 | 0 | | 4 corners | extracted |
| rx_off (own) | selftest_rxoff.pass_notone | 0 | | 0 | | | tt | extracted |
| hold_step (own) | selftest.hold_step_mv | <= 1.5 | 0.17 (ss_cold) | 0.35 | 1.06 (ss_hot) | mV | 4 corners | extracted |
| tran_accuracy (own) | transient against AC gain at 2.44 GHz | <= 0.2 | 0.036 (ff_cold) | 0.056 | 0.125 (ss_cold) | dB | 4 corners | extracted |
| injsw_ratio (own) | injsw_ratio.ratio | 4.9 to 5.1 | 4.948 (ss_hot) | 4.981 | 5.023 (ff_cold) | | 4 corners | extracted |
| comp_error (own) | comp_offset.comp_error_mv, the comparator alone (signoff/botla_comp.toml) | <= 1.5 | 0.98 (ss_cold) | 1.00 | 1.06 (ff_cold) | mV | 4 corners | extracted (block alone) |
| det_headroom (own) | det_headroom.headroom_mv | >= 50 | 54.4 (ss_cold) | 103.7 | 103.7 (tt) | mV | 4 corners | extracted |
| det_loop_pm (own) | det_loop.pm_min_deg, least of the detector's three loops, zero and inject phase | >= 45 | 56.1 (ss_cold) | 69.5 | 70.9 (ss_hot) | deg | 4 corners | extracted |
| wake (own) | bias_startup.wake_us | <= 5 | | 0.26 | | us | tt | extracted |

In the same runs (selftest, tt / ss_hot / ss_cold / ff_cold): RF gain 24.29 / 22.25 / 23.23 /
25.62 dB, inferred 24.34 / 22.27 / 23.53 / 25.57 dB; zero level 0.489 / 0.464 / 0.474 / 0.504 V;
reference reading 23.7 / 18.1 / 38.9 / 27.3 mV; inject reading 257 / 122 / 351 / 395 mV. The edge
runs (selftest_edge) saw 12.32 / 12.22 / 12.09 / 12.49 dB of RF gain where the AC search set
12.5 dB (pass 0), and 15.30 / 15.21 / 15.09 / 15.47 dB where it set 15.5 dB (pass 1), and inferred
it within 0.10 / 0.15 / 0.15 / 0.14 dB (edge_inferred). The detector's loops (det_loop): the OTA's
margin is the least, 56.1 to 70.9 deg in the zero phase (its loop gain has no unity crossing in
the inject phase); the regulated cascodes keep 87.2 deg and more.
With no tone the readings are -0.33 to +0.39 mV (selftest_notone).

### Model and sequencer

| row | figure | limit | value | unit | judged at | source |
|---|---|---|---|---|---|---|
| model_gain | model.gain_db | >= 14 | 24.57 | dB | tt | model |
| model_agreement | model.gain_error_db | <= 1 | 0.0002 | dB | tt | model against extracted |
| model_defaults (own) | model.default_gain_error_db, model/botla.sv on its own defaults (`signoff sim`, model bench at tt, 2026-12-23) | <= 1 | 0.003 | dB | tt | model against extracted |
| sequencer_bench | seq_tb.failures (292 checks) | 0 | 0 | | | logic |
| sequencer_reset | seq_tb.unknown_outputs | 0 | 0 | | | logic |
| sequencer_setup | seq_flow.setup_slack_ns (slow and fast, 5% derate, 32 MHz) | >= 0 | 5.50 | ns | | layout |
| sequencer_hold | seq_flow.hold_slack_ns | >= 0 | 0.129 | ns | | layout |
| sequencer_route | seq_flow.route_violations | 0 | 0 | | | layout |

The drawn blocks alone, each in a configuration of its own (DRC, LVS, extraction and its row on the
block's own extraction): each is DRC clean and LVS matched and ends SIGNOFF PASS, but for
botla_det.toml, SIGNOFF OPEN on det_reading:

| row | figure | limit | min | typ | max | unit | judged at | source |
|---|---|---|---|---|---|---|---|---|
| lna_gain | lna_ac.lna_gain_db (botla_lna.toml) | >= 5 | 5.72 (ss_hot) | 6.86 | 7.32 (ff_cold) | dB | 4 corners | extracted (block alone) |
| bias_current | bias_dc.idd_ua (botla_bias.toml) | <= 300 | 140 (ss_cold) | 193 | 222 (ff_cold) | uA | 4 corners | extracted (block alone) |
| injsw_alone_ratio | injsw_alone.ratio (botla_injsw.toml) | 4.9 to 5.1 | 4.946 (ss_cold) | 5.003 | 5.079 (ff_cold) | | 4 corners | extracted (block alone) |
| det_reading | det_alone.read_mv, a 10 mV tone at the threshold (botla_det.toml) | >= 15 | **11.32 (ff_cold)** | **11.63** | 19.48 (ss_hot) | mV | 4 corners | extracted (block alone); **not met** at tt (11.63) and ff_cold (11.32): signoff/pending |
| comp_error | comp_offset.comp_error_mv (botla_comp.toml) | <= 1.5 | 0.98 (ss_cold) | 1.00 | 1.06 (ff_cold) | mV | 4 corners | extracted (block alone) |

The sequencer routed: 222 cells, 3462 um2 of logic in a 125 um x 125 um die (seq_flow, same run).

## The gain test

The readings of one square-law detector cancel its conversion gain and offset:

    read_ref = K A_ant^2,   read_inj = K (A_out / 5)^2,   pass <=> read_inj > read_ref
                                                          <=> 20 log10(A_out / A_ant) > 20 log10(5) = 13.98 dB

- The sequence (32 MHz, 57 to 58 cycles): zero phase (detector reset), reference phase (antenna
  tone, then held with a no-tone margin), presence check, inject phase (LNA output through the
  divider), 16 comparator decisions; done and pass at 1.794 us (row selftest_time).
- The flag needs a majority of the 16 decisions and the presence check: the reference reading
  above the held zero level by the detector's margin (9.3 mV at tt, the model bench in the CI run).
- Decision point against gain, from the model (doc/decision_sweep.md, the sweeps of the design of
  commit c6b36c9): the flag flips at 13.85 to 14.06 dB over the corners, with a band of 0.03 to
  0.10 dB where the votes split.
- The gain test's waveforms at tt (a plot of the earlier design's run, see Curves):

![gain test at tt](plot_selftest_tt.png)

![decision against gain and tone level](plot_decision_sweep.png)

## The real-number model

model/botla.sv is a real-number SystemVerilog model of the whole IP (the ports of `botla` and the
sequencer's) for chip-level simulation. The tone is carried as its amplitude at its frequency; its
equations are in the file's header:

    G(f)    = GAIN_2G40_DB, GAIN_2G44_DB, GAIN_2G48_DB at 2.40, 2.44, 2.48 GHz, linear in dB between
    outp - outn = ant 10^(G/20)                        (rx_en = 1; 0 with rx_en = 0)
    A       = ant (sel_ref) or (outp - outn) / INJ_RATIO (sel_inj) or 0
    vdet   -> min(V_ZERO + K_DET A^2, VDET_MAX) with time constant TAU_DET (to V_ZERO: TAU_ZERO after T_WAKE)
    vhold   = vdet while tracking; held, it droops at HOLD_DROOP and is kicked up V_MARGIN when zero falls
    cmp     = (vdet - vhold + n > CMP_OFFSET), n ~ N(0, CMP_NOISE), at each cmp_clk edge
    idd     = I_OFF (rx_en = 0), I_RX (+ I_TEST while det_en = 1)

Its parameters at each corner, fitted by the `model` bench (scripts/model_bench.tcl) from block
runs at that corner (`make sweeps`: `signoff sim signoff/botla.toml model --corner C`, 2026-12-22,
design of commit c6b36c9; drawn LNA and bias extracted, the other blocks schematic). The last
column is the same bench at tt on the current design, in the CI run of commit 3a610d2 (LNA, bias,
injection switch and comparator extracted, detector schematic); the sweeps were not re-run for
that design. The file's defaults (model/botla.sv, both modules) are that last column, rounded:
`signoff sim signoff/botla.toml model --corner tt` on 2026-12-23, on the design of commit 3a610d2,
fitted the same figures.

| parameter | what it is, and the block run it comes from | tt | ss_hot | ss_cold | ff_cold | tt, CI run of 3a610d2 (the defaults) |
|---|---|---|---|---|---|---|
| GAIN_2G40_DB | pin-to-output gain at 2.40 GHz, dB (AC of botla_rx) | 25.60 | 24.28 | 26.28 | 25.96 | 24.90 |
| GAIN_2G44_DB | at 2.44 GHz, dB | 25.60 | 23.87 | 25.19 | 26.54 | 24.57 |
| GAIN_2G48_DB | at 2.48 GHz, dB | 24.73 | 22.96 | 23.73 | 25.92 | 23.55 |
| INJ_RATIO | injection ratio (AC of the test blocks, as injsw_ratio) | 4.970 | 5.003 | 4.959 | 5.020 | 4.981 |
| K_DET | detector conversion gain, reading = K A^2, 1/V (transient of the test blocks) | 228 | 174 | 351 | 246 | 177 |
| V_ZERO | zero level, V | 0.441 | 0.460 | 0.475 | 0.418 | 0.489 |
| TAU_DET | a reading's time constant, ns | 60.2 | 85.9 | 111.0 | 46.9 | 53.0 |
| TAU_ZERO, T_WAKE | the rise to the zero level and its dead time, ns | 35.4, 38.4 | 42.1, 42.8 | 50.2, 41.1 | 30.2, 33.2 | 33.8, 16.1 |
| VDET_MAX | ceiling of vdet, V | 1.197 | 1.062 | 1.077 | 1.319 | 1.200 |
| V_MARGIN | no-tone margin, mV | 6.38 | 5.63 | 5.22 | 6.99 | 9.33 |
| HOLD_DROOP | droop of the held reference with the comparator clocked, mV/us (positive falls) | -0.131 | 0.655 | -0.438 | -0.488 | -0.087 |
| CMP_OFFSET | comparator offset, uV (comp_offset's slow ramp, no mismatch) | 25.1 | 22.7 | 24.0 | 26.0 | 101.3 |
| CMP_NOISE | comparator input noise, uV rms (an estimate, kT/C of both inputs; not simulated) | 66 | 76 | 58 | 58 | 66 |
| I_RX | supply current, receive mode, mA (transient of the whole chip) | 5.04 | 4.75 | 3.57 | 5.84 | 5.04 |
| I_TEST | added while the test runs, mA | 0.338 | 0.286 | 0.263 | 0.408 | 0.383 |
| I_OFF | supply current with rx_en = 0, uA | 1.15 | 8.49 | 0.004 | 0.164 | 1.15 |

The model's own gain against the transistors (row model_agreement at tt, the CI run): the model's
gain blocks (botla_rx) are now fitted with the injection switch's dividers loading the LNA, as on
the chip, so the model's 24.57 dB at 2.44 GHz is within 0.0002 dB of the whole chip's AC gain
with the test blocks attached and off (24.573 dB). The file as shipped, compiled on its own
defaults (botla_top, and botla alone), reads 24.57 dB there, 0.003 dB from the chip (row
model_defaults, `signoff sim signoff/botla.toml model --corner tt`, 2026-12-23). Between its
fitted points the model's gain is within 0.12 dB of AC at 2.42 and 2.46 GHz (interp_error_db at
tt). The sweeps' gains above (design
of commit c6b36c9) were fitted on botla_rx without that load, 0.47 to 0.52 dB above the whole
chip's AC gain of that design.

Run time, measured in one run (the CI run above): the model's gain test in Icarus 0.048 s
(model.run_s), its block runs 154 s (model.blocks_s), against 484 to 537 s for one whole-chain
transient of the same test (selftest.run_s, four corners and five samples at tt, 8 cores shared by
CI's benches).

The model's decision sweeps (doc/decision_sweep.md, `make sweeps` with the parameters of the table
above, design of commit c6b36c9): against gain at -30 dBm the flag flips at 13.94 / 13.88 / 13.85 /
14.06 dB (tt / ss_hot / ss_cold / ff_cold) with the votes split over 0.03 to 0.10 dB; against tone
level the inferred gain stays within 0.5 dB of the model's gain up to -28 / -26 / -30 / -28 dBm.
The sweep's lowest passing tone (-36 dBm, -39 dBm at ss_cold) is that earlier design's, whose
no-tone margin was 5.2 to 7.0 mV; it is not the current chip's: with the drawn detector in the
chain a tone 2 dB under -30 dBm fails the presence check at ss_hot (the tester procedure, Tone
level).

## Curves

All from the benches' own tables (`make plots` on 2026-12-22, design of commit c6b36c9:
scripts/datasheet_plots.py over `signoff sim` runs of each bench at each corner with `--samples 0`;
extracted LNA and bias, other blocks schematic; the decision sweep from the model's `make sweeps`).
Each plot's footnote names its bench and command. The plots were not remade for the design of
commit 3a610d2 (every transistor block drawn): their curves are the earlier design's, and the
tables above give this design's figures.

![gain and S11 against frequency](plot_gain_s11.png)

![noise figure](plot_nf.png)

![stability factor mu from 0.1 to 10 GHz](plot_mu.png)

![compression at 2.44 GHz](plot_p1db.png)

## Layouts

Every transistor block is drawn in Magic from one Tcl script of its own (layout/), and the
sequencer is routed by the kit's OpenROAD flow (flow/). Each picture is drawn from its block's GDS;
no block's layout script has changed since its picture was made (the injection switch's from
commit bdc2ec3, the detector's from 61d9402, the comparator's from f9178b4).

The LNA core (layout/botla_lna.tcl): M1a/M1b common-centroid with dummies, M2a/M2b and RLa/RLb
matched, symmetric outputs:

![LNA core](layout_botla_lna.png)

The bias (layout/botla_bias.tcl):

![bias](layout_botla_bias.png)

The injection switch (layout/botla_injsw.tcl): the unit MIM array common-centroid (C1 and C2 of
both sides on one centroid, columns D p n n p D) inside a ring of dummy units, both taps leaving on
TopMetal2 bars of one length:

![injection switch](layout_botla_injsw.png)

The detector (layout/botla_det.tcl): the quad MS1 MS2 MR1 MR2 common-centroid with dummies, the
eight coupling caps as one row of unit MIMs, the hold and readout switches and their caps mirrored
about one centre:

![detector](layout_botla_det.png)

The comparator (layout/botla_comp.tcl): the followers and the first pair common-centroid (A B B A),
the StrongARM mirror-symmetric about one axis with its clock stubs alike on both sides, each matched
pair's tracks mirrored about vss or vdd shields:

![comparator](layout_botla_comp.png)

The sequencer (flow/):

![sequencer](layout_botla_seq.png)

## What the gain test cannot see

- **Balance** (imbalance and phase of outp against outn): the inject path reads outp - outn, so a
  dead LNA half costs only 6 dB and still passes (17.5 dB at tt), and a phase error of tens of
  degrees barely moves |outp - outn|.
  Balance rests on the design (rows imbalance, phase and their mismatch samples). The tester does
  nothing more; a sample of parts may be measured on a network analyser.
- **S11**: a detuned match shows only through the gain it costs. The match rests on the design
  (row s11) and its crossings (s11_cross in CI: -7.27 dB at ff_cold_wcs and -7.29 dB at ss_hot_bcs against -7 dB, the
  least margins). A network analyser on a sample measures it.
- **Gain away from 2.44 GHz**: the test reads one frequency. The optional band-edge run of the
  tester procedure repeats it at 2.40 and 2.48 GHz.
- **Noise figure, compression, stability**: not tested; they rest on the design and the corners.
- **The gain limit itself**: the flag decides at 13.85 to 14.06 dB (model, doc/decision_sweep.md),
  and the rows guarantee only that 12.5 dB fails and 15.5 dB passes. It screens faults that cost
  7.5 dB or more of BOTLA's own 21.5 dB and up (a dead LNA, a lost bias, an open winding); it is
  not a measurement of the 14 dB limit (doc/tester_procedure.md, Guard band).

## Open items

The open items are those listed on signoff/pending:
- The drawn detector is not yet in the chain's runs (botla_det_in_chain). With its extraction in
  the chain (the whole run of commit 622f7b0) the held reference stepped 1.77 mV at ss_hot against
  hold_step's 1.5 mV (0.75 / 1.19 / 1.04 mV at tt / ss_cold / ff_cold), because vf's 4.5 fF of
  wiring onto vhold lets vhold follow vdet's inject rise by about 0.9 mV; edge_inferred read 0.56 dB
  at ff_cold's high edge against 0.5 dB; and its input wiring (15.6 and 12.5 fF) needs the injection
  switch's unit cap at 5.02 um to keep the ratio centred. Until that is mended the chain simulates
  the detector from its schematic.
- The drawn detector alone misses its reading at the threshold (det_reading, botla_det.toml):
  11.63 / 19.48 / 16.94 / 11.32 mV at tt / ss_hot / ss_cold / ff_cold (this run) of a 10 mV differential tone against 15 mV; its schematic reads 15.64 / 13.98 /
  30.77 / 15.04 mV, so it misses at ss_hot before layout. The gates' wiring (13 to 15 fF a gate)
  takes about a fifth of the reading, and the zero phase's charge step is larger (doc/failures.md,
  the drawn detector).
