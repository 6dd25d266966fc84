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
- Magic layouts of the LNA core and its bias (layout/), and the sequencer routed by the kit's
  OpenROAD flow (flow/);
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
| test tone | 2.44 GHz CW, -30 dBm available (+-2 dB), see the tester procedure |
| clock | 32 MHz |

The corners of the sign-off (signoff/botla.limits.toml): tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C,
passives wcs), ss_cold (1.08 V, -40 C, wcs), ff_cold (1.32 V, -40 C, bcs).

## Where the figures come from

Unless a line says otherwise, every figure below is from one whole run of `.ci/run` (`make check`)
on a clean clone of commit 655304b beside shared/, with an empty HOME, on 2026-12-22 (the run of the
README's results table): `signoff/botla.toml` met 38 of its 39 spec items (det_headroom open) and
caught its 3 faults; `signoff/botla_lna.toml` and `signoff/botla_bias.toml` ended SIGNOFF PASS.
Its spec figures are identical to those of the run of commit c6b36c9 (values.csv compared). The
figures are signoff's own (build/signoff/botla/spec/values.csv and the benches' logs of that run).
Source, in the tables:
- **extracted**: the whole chip (spice/botla.spice) with the LNA core and its bias extracted from
  their Magic layouts (capacitance only), the balun model, and the injection switch, detector and
  comparator from their schematics; the sequencer co-simulated from its RTL in the gain-test runs.
  signoff words these rows "met on the schematic", because some of the chip's cells are schematics.
- **schematic**: a bench of blocks that are all schematics (the test blocks alone, the balun model).
- **model**: the real-number model (model/botla.sv) with parameters fitted from block runs.
- **logic**, **layout**: the sequencer in Icarus, and routed by the kit's OpenROAD flow.

Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C, passives wcs), ss_cold (1.08 V, -40 C, wcs),
ff_cold (1.32 V, -40 C, bcs). Mismatch: fixed-seed samples at tt, as the row says.

## Modes and supply current

| mode | rx_en | gain test | supply current | source and run |
|---|---|---|---|---|
| power-down | 0 | idle | 1.15 uA at tt; 0.004 to 8.5 uA over the corners (ss_hot the most); up to 28 uA at ff, 1.08 V, 125 C (crossing, bias_startup) | extracted; tt: bias_startup in the CI run; corners: the model bench's block runs (`make sweeps`) |
| receive | 1 | idle | 5.04 mA at tt (6.05 mW at 1.2 V); 3.57 to 5.84 mA over the corners | extracted; tt: rx_power in the CI run; corners: the model bench's block runs (`make sweeps`) |
| gain test | 1 | running (det_en = 1, about 1.8 us) | receive current + 0.34 mA at tt | schematic test blocks (the model bench's detector run, `model` in the CI run) |

With rx_en = 0 the detector has no bias, and a gain test started then gives pass = 0 (row rx_off).
The receiver wakes 0.26 us after rx_en rises at tt (row wake); the supply ramp's start-up is
immediate at every corner (row startup).

## Specification

Min, typ and max are over the corners (and samples) that the row names; typ is tt. The limits are
the specification's (signoff/botla.limits.toml) and the project's own rows (signoff/botla.toml).
Every row below is met except det_headroom, which stands on signoff/pending.

### Receive chain

| row | figure | limit | min | typ | max | unit | judged at | source |
|---|---|---|---|---|---|---|---|---|
| gain | rx_ac.gain_db, least over 2.40-2.48 GHz | >= 14 | 22.47 (ss_hot) | 24.28 | 25.46 (ff_cold) | dB | 4 corners | extracted |
| nf | rx_noise.nf_db, greatest over the band | <= 5.5 | 2.46 (ss_cold) | 3.64 | 4.38 (ss_hot) | dB | 4 corners | extracted |
| s11 | rx_ac.s11_db, greatest over the band | <= -7 | -12.63 (tt) | -12.63 | -9.10 (ff_cold) | dB | 4 corners | extracted |
| imbalance | rx_ac.imbalance_db | <= 1 | 0.010 (ss_cold) | 0.012 | 0.015 (ss_hot) | dB | 4 corners | extracted |
| phase | rx_ac.phase_deg | 172 to 188 | 180.35 (ss_cold) | 180.52-180.54 | 180.57 (ff_cold) | deg | 4 corners | extracted |
| imbalance_mismatch | rx_ac.imbalance_db | <= 1 | 0.012 | | 0.273 (sample 13) | dB | 20 samples at tt | extracted |
| phase_mismatch | rx_ac.phase_deg | 172 to 188 | 180.25 (sample 13) | | 181.12 (sample 9) | deg | 20 samples at tt | extracted |
| stability | rx_stab.mu_min, 0.1-10 GHz | >= 1 | 1.530 (ss_cold) | 1.619 | 1.712 (ff_cold) | | 4 corners | extracted |
| power | rx_power.power_mw | <= 8.4 | | 6.05 | | mW | tt | extracted |
| ip1db (stretch) | rx_p1db.ip1db_dbm | >= -22 | -18.47 (ff_cold) | -17.27 | -17.13 (ss_cold) | dBm | 4 corners | extracted |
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
| detector_settle | selftest.settle_us | <= 0.5 | 0.096 (ff_cold) | 0.144 | 0.484 (ss_cold) | us | 4 corners | extracted |
| gain_inferred | selftest.gain_error_db | <= 1.5 | 0.22 (ff_cold) | 0.32 | 0.58 (ss_hot) | dB | 4 corners | extracted |
| gain_inferred_mismatch | selftest.gain_error_db | <= 1.5 | 0.11 | | 0.56 | dB | 5 samples at tt | extracted |
| decision_low | selftest_edge.pass_low (RF gain set to 12.5 dB) | 0 | 0 | 0 | 0 | | 4 corners | extracted |
| decision_high | selftest_edge.pass_high (RF gain set to 15.5 dB) | 1 | 1 | 1 | 1 | | 4 corners | extracted |
| no_tone (own) | selftest_notone.pass_notone | 0 | 0 | 0 | 0 | | 4 corners | extracted |
| rx_off (own) | selftest_rxoff.pass_notone | 0 | | 0 | | | tt | extracted |
| hold_step (own) | selftest.hold_step_mv | <= 1.5 | 0.21 (tt) | 0.21 | 1.45 (ss_cold) | mV | 4 corners | extracted |
| tran_accuracy (own) | transient against AC gain at 2.44 GHz | <= 0.2 | 0.003 (ss_cold) | 0.038 | 0.067 (ss_hot) | dB | 4 corners | extracted |
| injsw_ratio (own) | injsw_ratio.ratio | 4.9 to 5.1 | 4.959 (ss_cold) | 4.970 | 5.020 (ff_cold) | | 4 corners | schematic |
| comp_error (own) | comp_offset.comp_error_mv | <= 1.5 | 0.97 (ss_cold) | 1.09 | 1.37 (ff_cold) | mV | 4 corners | schematic |
| det_headroom (own) | det_headroom.headroom_mv | >= 50 | **17.2 (ss_cold)** | 82.3 | 82.3 (tt) | mV | 4 corners | extracted; **not met** at ss_cold (17.2), ss_hot (39.4) and ff_cold (46.3): signoff/pending, doc/failures.md (21, 22) |
| wake (own) | bias_startup.wake_us | <= 5 | | 0.26 | | us | tt | extracted |

In the same runs (selftest, tt / ss_hot / ss_cold / ff_cold): RF gain 24.93 / 23.10 / 24.29 /
26.02 dB, inferred 25.25 / 23.68 / 24.67 / 25.80 dB; zero level 0.438 / 0.449 / 0.444 / 0.430 V;
reference reading 28.2 / 19.7 / 44.8 / 33.1 mV; inject reading 378 / 184 / 526 / 503 mV. The edge
runs (selftest_edge) saw 12.45 / 12.31 / 12.15 / 12.64 dB of RF gain where the AC search set
12.5 dB (pass 0), and 15.44 / 15.30 / 15.14 / 15.62 dB where it set 15.5 dB (pass 1). With no
tone the readings are -0.48 to +0.43 mV (selftest_notone).

### Model and sequencer

| row | figure | limit | value | unit | judged at | source |
|---|---|---|---|---|---|---|
| model_gain | model.gain_db | >= 14 | 25.60 | dB | tt | model |
| model_agreement | model.gain_error_db | <= 1 | 0.50 | dB | tt | model against extracted |
| sequencer_bench | seq_tb.failures (292 checks) | 0 | 0 | | | logic |
| sequencer_reset | seq_tb.unknown_outputs | 0 | 0 | | | logic |
| sequencer_setup | seq_flow.setup_slack_ns (slow and fast, 5% derate, 32 MHz) | >= 0 | 5.50 | ns | | layout |
| sequencer_hold | seq_flow.hold_slack_ns | >= 0 | 0.129 | ns | | layout |
| sequencer_route | seq_flow.route_violations | 0 | 0 | | | layout |

The drawn blocks alone, each in a configuration of its own (SIGNOFF PASS, DRC clean, LVS matched):
lna_gain (botla_lna.toml, >= 5 dB) 5.72 (ss_hot) / 6.86 (tt) / 7.32 dB (ff_cold); bias_current
(botla_bias.toml, <= 300 uA) 140 (ss_cold) / 193 (tt) / 222 uA (ff_cold), extracted.

The sequencer routed: 222 cells, 3462 um2 of logic in a 125 um x 125 um die (seq_flow, same run).

## The gain test

The readings of one square-law detector cancel its conversion gain and offset:

    read_ref = K A_ant^2,   read_inj = K (A_out / 5)^2,   pass <=> read_inj > read_ref
                                                          <=> 20 log10(A_out / A_ant) > 20 log10(5) = 13.98 dB

- The sequence (32 MHz, 57 to 58 cycles): zero phase (detector reset), reference phase (antenna
  tone, then held with a no-tone margin), presence check, inject phase (LNA output through the
  divider), 16 comparator decisions; done and pass at 1.794 us (row selftest_time).
- The flag needs a majority of the 16 decisions and the presence check: the reference reading
  above the held zero level by the detector's margin (6.4 mV at tt, model bench).
- Decision point against gain, from the model (doc/decision_sweep.md): the flag flips at 13.85 to
  14.06 dB over the corners, with a band of 0.03 to 0.10 dB where the votes split.
- The gain test's waveforms at tt:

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
design of commit c6b36c9; drawn LNA and bias extracted, the other blocks schematic). The file's
defaults are the tt column, rounded.

| parameter | what it is, and the block run it comes from | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| GAIN_2G40_DB | pin-to-output gain at 2.40 GHz, dB (AC of botla_rx) | 25.60 | 24.28 | 26.28 | 25.96 |
| GAIN_2G44_DB | at 2.44 GHz, dB | 25.60 | 23.87 | 25.19 | 26.54 |
| GAIN_2G48_DB | at 2.48 GHz, dB | 24.73 | 22.96 | 23.73 | 25.92 |
| INJ_RATIO | injection ratio (AC of the test blocks, as injsw_ratio) | 4.970 | 5.003 | 4.959 | 5.020 |
| K_DET | detector conversion gain, reading = K A^2, 1/V (transient of the test blocks) | 228 | 174 | 351 | 246 |
| V_ZERO | zero level, V | 0.441 | 0.460 | 0.475 | 0.418 |
| TAU_DET | a reading's time constant, ns | 60.2 | 85.9 | 111.0 | 46.9 |
| TAU_ZERO, T_WAKE | the rise to the zero level and its dead time, ns | 35.4, 38.4 | 42.1, 42.8 | 50.2, 41.1 | 30.2, 33.2 |
| VDET_MAX | ceiling of vdet, V | 1.197 | 1.062 | 1.077 | 1.319 |
| V_MARGIN | no-tone margin, mV | 6.38 | 5.63 | 5.22 | 6.99 |
| HOLD_DROOP | droop of the held reference with the comparator clocked, mV/us (positive falls) | -0.131 | 0.655 | -0.438 | -0.488 |
| CMP_OFFSET | comparator offset, uV (comp_offset's slow ramp, no mismatch) | 25.1 | 22.7 | 24.0 | 26.0 |
| CMP_NOISE | comparator input noise, uV rms (an estimate, kT/C of both inputs; not simulated) | 66 | 76 | 58 | 58 |
| I_RX | supply current, receive mode, mA (transient of the whole chip) | 5.04 | 4.75 | 3.57 | 5.84 |
| I_TEST | added while the test runs, mA | 0.338 | 0.286 | 0.263 | 0.408 |
| I_OFF | supply current with rx_en = 0, uA | 1.15 | 8.49 | 0.004 | 0.164 |

The model's own gain against the transistors (row model_agreement at tt; the other corners from
the same sweeps): the model's gain at 2.44 GHz is that of botla_rx alone, as the model's gain
blocks are named; the whole chip's AC gain, with the test blocks attached and off, is 0.47 to
0.52 dB lower (25.10 / 23.35 / 24.67 / 26.07 dB at tt / ss_hot / ss_cold / ff_cold): the test
blocks' load, which the model leaves out. Between its fitted points the model's gain is within
0.08 to 0.16 dB of AC at 2.42 and 2.46 GHz (interp_error_db).

Run time, measured in one run (the CI run above): the model's gain test in Icarus 0.023 s
(model.run_s), its block runs 127 s (model.blocks_s), against 338 to 366 s for one whole-chain
transient of the same test (selftest.run_s, four corners, 8 cores shared by CI's benches); the
same transient alone on one core at tt took 326 s.

The model's decision sweeps (doc/decision_sweep.md, `make sweeps`): against gain at -30 dBm the
flag flips at 13.94 / 13.88 / 13.85 / 14.06 dB (tt / ss_hot / ss_cold / ff_cold) with the votes
split over 0.03 to 0.10 dB; against tone level the lowest tone that passes at the corner's own gain
is -36 dBm (-39 dBm at ss_cold), and the inferred gain stays within 0.5 dB of the model's gain up
to -28 / -26 / -30 / -28 dBm.

## Curves

All from the benches' own tables (`make plots` on 2026-12-22, design of commit c6b36c9:
scripts/datasheet_plots.py over `signoff sim` runs of each bench at each corner with `--samples 0`;
extracted LNA and bias, other blocks schematic; the decision sweep from the model's `make sweeps`).
Each plot's footnote names its bench and command.

![gain and S11 against frequency](plot_gain_s11.png)

![noise figure](plot_nf.png)

![stability factor mu from 0.1 to 10 GHz](plot_mu.png)

![compression at 2.44 GHz](plot_p1db.png)

## Layouts

The LNA core (layout/botla_lna.tcl: M1a/M1b common-centroid with dummies, M2a/M2b and RLa/RLb
matched, symmetric outputs), its bias (layout/botla_bias.tcl) and the sequencer routed by the
kit's OpenROAD flow (flow/):

![LNA core](layout_botla_lna.png)

![bias](layout_botla_bias.png)

The comparator (layout/botla_comp.tcl; from build/layout/botla_comp.gds of commit f9178b4): the
followers and the first pair common-centroid (A B B A), the loads common-centroid in series
segments, the StrongARM mirror-symmetric about one axis with its clock stubs alike on both sides,
each matched pair's tracks and trunks mirrored about vss or vdd shields, the six MIMs below the
first pair:

![comparator](layout_botla_comp.png)

![sequencer](layout_botla_seq.png)

## What the gain test cannot see

- **Balance** (imbalance and phase of outp against outn): the inject path reads outp - outn, so a
  dead LNA half costs only 6 dB and still passes (18 dB at tt), and a phase error of tens of
  degrees barely moves |outp - outn|.
  Balance rests on the design (rows imbalance, phase and their mismatch samples). The tester does
  nothing more; a sample of parts may be measured on a network analyser.
- **S11**: a detuned match shows only through the gain it costs. The match rests on the design
  (row s11) and its crossings (doc/crossings.md: -6.15 dB at ss, 1.08 V, 125 C with bcs passives,
  listed). A network analyser on a sample measures it.
- **Gain away from 2.44 GHz**: the test reads one frequency. The optional band-edge run of the
  tester procedure repeats it at 2.40 and 2.48 GHz.
- **Noise figure, compression, stability**: not tested; they rest on the design and the corners.
- **The gain limit itself**: the flag decides at 13.85 to 14.06 dB (model), and the rows guarantee
  only that 12.5 dB fails and 15.5 dB passes. It screens faults that cost 8 dB or more of
  BOTLA's own 22.5 dB and up (a dead LNA, a lost bias, an open winding); it is not a measurement
  of the 14 dB limit (doc/tester_procedure.md, Guard band).

## Open items

- det_headroom: the detector's least Vds - Vdsat in the zero phase is 17.2 mV at ss_cold, 39.4 mV
  at ss_hot and 46.3 mV at ff_cold against the project's own 50 mV (82.3 mV at tt). The gain test
  meets its rows at every corner regardless; three attempts are recorded (doc/failures.md, 21, 22).
- Crossings outside CI that miss a row are listed in signoff/pending and doc/crossings.md.
- The injection switch, detector and balun are schematics or models; the LNA core, its bias and
  the comparator are drawn and extracted.
