# BOTLA crossings: what they showed, and what was done

The crossings run outside CI by `make crossings` (doc/crossings.md holds every run's command and the
figures and row lines it printed; it is written from the runs' logs). Corners beyond CI's four, from
crossings/botla_crossings.toml: ss_cold_hv (ss, 1.32 V, -40 C, wcs passives), ff_hot_lv (ff, 1.08 V,
125 C, bcs: the most leakage on the held reference, DR10), ff_cold_wcs (ff, 1.32 V, -40 C, wcs) and
ss_hot_bcs (ss, 1.08 V, 125 C, bcs): passives against transistors. And the LNA's transistors in
the kit's RF MOS mode (crossings/botla_rfmode.toml: rfmode=1 on the extracted LNA's devices) for the
noise figure at tt and ss_hot. The latest run is of 2026-12-23 (`make crossings CROSS_JOBS=2`, beside the CI run of commit
3a610d2, on that design: LNA, bias, injection switch and comparator extracted, the detector's
schematic). Every row it printed is met: S11 -8.74 / -8.49 / -7.27 / -7.29 dB and NF 2.28 / 5.22 /
2.23 / 5.31 dB at ss_cold_hv / ff_hot_lv / ff_cold_wcs / ss_hot_bcs (ctune 13.35 um, R12 mended);
injsw_ratio 4.945 / 5.035 / 4.949 / 5.036; the gain test passes at all four with hold_step 0.37 /
1.08 / 0.51 / 0.96 mV and gain error 0.09 / 0.15 / 0.03 / 0.18 dB; the comparator alone reads
comp_error 0.98 / 1.16 / 1.08 / 1.06 mV (its row is judged in signoff/botla_comp.toml at CI's
corners, so here it is a figure). The notes below are of the earlier run.

The figures below are from the run of 2026-12-22 (`make crossings
CROSS_JOBS=3`) on the design of commit c6b36c9: LNA and bias extracted, the other blocks
schematics; every run with `--samples 0`.

## Met at every crossing
- gain 20.9 to 24.0 dB (rx_ac), imbalance <= 0.016 dB, phase 180.4 to 180.7 deg; mu 1.54 to 1.72
  (rx_stab); start-up 0 us and wake 0.21 to 0.33 us (bias_startup).
- injsw_ratio 4.9007 (ss_cold_hv) to 5.098 (ss_hot_bcs). The first run of these crossings on the
  mended gain test gave 4.873 and 4.886 at the two cold wcs crossings; C2 was re-centred between
  the extremes (doc/failures.md, "The injection ratio at the crossings"). The margins left are
  under 0.1%: the ratio's spread over the crossings is itself nearly the row's +-2%.
- The gain test (selftest) passes at all four crossings: gain error 0.27 to 1.45 dB (the most at
  ss_hot_bcs, where the reference reading is 13.1 mV), detector settling 0.11 to 0.30 us, the
  held reference's step 0.06 to 0.62 mV. At ff_hot_lv, DR10's crossing, the step is 0.62 mV
  (hold droop and leakage within the 1.5 mV budget) and the settling 0.15 us.
- comp_error 1.01 to 1.38 mV (comp_offset), within 1.5 mV.
- The detector's block bench (det_read) reads its presence check right at every crossing.
- NF in the kit's RF MOS mode: 3.81 dB at tt, 4.54 dB at ss_hot (extracted LNA).

## Missed, and listed on signoff/pending
- S11 -6.14 dB at ss_hot_bcs (rx_ac), against -7 dB; -7.30 dB at ff_hot_lv and -7.84 dB at
  ff_cold_wcs are met thinly. The match of the Q = 10 balun is narrow; hot winding loss with the
  -10% MIM detunes it at 2.40 GHz, and cold with +10% MIM at 2.48 GHz. A scratch sweep of ctune
  (13.1 to 13.7 um, rx_ac with the extracted LNA) moved the miss from one crossing to the other
  (13.1: ss_hot_bcs -6.3, ff_cold_wcs -7.5 dB; 13.3: -7.4 and -6.9 dB); a damping resistor across
  the secondary widens the match but costs 0.6 to 0.7 dB of NF, which the same hot crossings lack.
  Kept at 13.1 um (the CI corners centred) and listed: crossing_s11_hot_bcs.
- NF 5.59 dB at ss_hot_bcs (rx_noise), against 5.5 dB (5.49 dB at ff_hot_lv): listed,
  crossing_nf_hot_bcs.
