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
benches as plain ngspice decks in `benches/`, figure scripts in Tcl in `scripts/`. Design notes:
`doc/review.md` (the design review's findings and the runs that answer them), `doc/failures.md`
(each design failure met, with symptom, cause and fix).

## Results

All figures below come from one whole `signoff run signoff/botla.toml` in a clean clone
(2026-12-21, the first whole run of the chain with every block as transistors), on the schematics:
the leaf cells as xschem netlists with estimated wire loads, nothing drawn or extracted yet, so
the rows the specification marks "(extracted)" are shown on the schematic. The model and the
logic's bench and flow are not built yet. Unmet rows stand on `signoff/pending`.

| row (bench.figure) | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| gain (rx_ac.gain_db, least over 2.40-2.48 GHz) | >= 14 dB | 25.79 | 23.54 | 23.83 | 27.39 | schematic |
| nf (rx_noise.nf_db, greatest over band) | <= 5.5 dB | 2.78 | 3.55 | 1.85 | 2.39 | schematic |
| s11 (rx_ac.s11_db, greatest over band) | <= -7 dB | -12.10 | -10.31 | -7.34 | -13.40 | schematic |
| imbalance (rx_ac.imbalance_db) | <= 1 dB | 0.001 | 0.003 | 0.001 | 0.003 | schematic |
| phase (rx_ac.phase_deg) | 172 to 188 deg | 180.70-180.72 | 180.73-180.75 | 180.57-180.59 | 180.71-180.73 | schematic |
| imbalance_mismatch, phase_mismatch (20 samples at tt) | 1 dB; 172-188 deg | 0.30 dB; 180.51-181.09 deg | | | | schematic |
| stability (rx_stab.mu_min, 0.1-10 GHz) | > 1 | 1.77 | 1.67 | **0.90** (at 2.99 GHz; see pending) | 1.89 | schematic |
| power (rx_power.power_mw) | <= 8.4 mW | 6.05 | | | | schematic |
| ip1db (rx_p1db.ip1db_dbm, stretch) | >= -22 dBm | -17.1 | -17.6 | -17.2 | -18.0 | schematic |
| startup (bias_startup.start_us) | <= 20 us | 0 | 0 | 0 | 0 | schematic |
| wake (bias_startup.wake_us, the project's own) | <= 5 us | 0.25 | 0.30 | 0.33 | 0.20 | schematic |
| balun_vplus / balun_vminus (balun model) | 0.8455-0.9345 | 0.880-0.900 / 0.880-0.901 | | | | model of the balun |
| balun_phase | 183-187 deg | 184.96-185.04 | | | | model of the balun |
| balun_q_min / balun_q_max | >= 9.5 / <= 10.5 | 10.001 / 10.005 | | | | model of the balun |
| selftest_typical, selftest (selftest.pass_flag) | 1 | 1 | 1 | 1 (readings negative: see pending) | 1 | schematic |
| selftest_mismatch (5 samples at tt) | 1 | 1 in all 5 | | | | schematic |
| selftest_time (selftest.flag_us) | <= 2 us | 1.731 | 1.732 | 1.732 | 1.731 | schematic |
| detector_settle (selftest.settle_us) | <= 0.5 us | **0.78** | 0.24 | **0.88** | **0.75** | schematic |
| gain_inferred (selftest.gain_error_db) | <= 1.5 dB | 0.81 | 0.47 | **none** (readings negative) | **1.81** | schematic |
| gain_inferred_mismatch (5 samples at tt) | <= 1.5 dB | 0.11 to 1.49 | | | | schematic |
| no_tone (selftest_notone.pass_notone, the project's own) | 0 | 0 | | | | schematic |
| decision_low (selftest_edge.pass_low) | 0 | 0 (1) | 0 | 0 | 0 | schematic |
| decision_high (selftest_edge.pass_high) | 1 | **0** (1) | **0** | 1 | **0** | schematic |
| RF gain in the edge transients, low / high load (selftest_edge.gain_low_db, gain_high_db; the AC search set 12.5 / 15.5 dB) | | 10.31 / 13.31 (1) | 10.50 / 13.50 | 10.11 / 13.13 | 10.50 / 13.47 | schematic |
| model_gain, model_agreement, sequencer_* | | not built yet | | | | |

(1) In the whole run the edge bench stopped at tt on an ngspice warning that its script took for an
error (doc/failures.md); the script was mended and the tt low-load case was run again alone in a
clean clone (`signoff sim signoff/botla.toml selftest_edge --corner tt`): low load flag 0, high load
flag 0 at 13.31 dB in the transient.

Beside the rows, at tt: passive gain from the pin to the LNA gates 18.3 dB and LNA gain 7.5 dB
(rx_ac, DR1); M1 and M2 keep 0.25 V and 0.26 V of Vds - Vdsat, 0.12 V and 0.23 V at ss_hot
(DR2); the gain test's reference reading is 42.7 mV and its inject reading 443.7 mV from a zero
level of 0.349 V, and vdet - vhold before the 16 decisions is 313 to 337 mV (selftest, DR4, DR9).
One whole-chain transient took 880 to 1410 s of wall time in that run, with up to 15 runs
sharing 8 cores (selftest.run_s, DR13: the 6-minute budget is not met).

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
`make check` runs `signoff run signoff/botla.toml` whole. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off: SIGNOFF OPEN means that every failing item stands on the list of open
items, `signoff/pending`, which `make check` prints at its end.

## Commands

    make          # netlists the schematics, builds the sequencer, runs the whole-chain gain test at tt and prints its figures
    make check    # what CI runs: the project's own tests, signoff run on each configuration in signoff/, the open items

Both need ngspice, xschem, Icarus Verilog, Tcl and the IHP SG13G2 kit in `$PDK_ROOT` (default
/opt/pdk), as on this kind of machine; `.ci/run` checks for them and installs the small ones.
