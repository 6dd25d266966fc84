# BOTLA crossings: what they showed, and what was done

The crossings run outside CI by `make crossings` (doc/crossings.md holds every run's command and the
figures and row lines it printed; it is written from the runs' logs). Corners beyond CI's four, from
crossings/botla_crossings.toml: ss_cold_hv (ss, 1.32 V, -40 C, wcs passives), ff_hot_lv (ff, 1.08 V,
125 C, bcs: the most leakage on the held reference, DR10), ff_cold_wcs (ff, 1.32 V, -40 C, wcs) and
ss_hot_bcs (ss, 1.08 V, 125 C, bcs): passives against transistors. And the LNA's transistors in
the kit's RF MOS mode (crossings/botla_rfmode.toml: rfmode=1 on the extracted LNA's devices) for the
noise figure at tt and ss_hot. The figures below are from the run of 2026-12-22 on the design that
the whole CI run of the README judged (LNA and bias extracted, the other blocks schematics); the
gain-test blocks' crossings ran with `--samples 0`.

## Met at every crossing
- gain 20.9 to 24.0 dB (rx_ac), imbalance <= 0.016 dB, phase 180.4 to 180.7 deg; mu 1.54 to 1.72
  (rx_stab); start-up 0 us and wake 0.21 to 0.33 us (bias_startup); injsw_ratio 4.87 to 5.07.
- The gain test (selftest) passes at all four crossings, with gain errors of 0.05 to 0.70 dB at
  ss_cold_hv, ff_hot_lv and ff_cold_wcs; the held reference's step at ff_hot_lv, DR10's crossing, is 0.38 mV (hold droop and
  leakage within the 1.5 mV budget).
- NF in the kit's RF MOS mode: 3.81 dB at tt, 4.54 dB at ss_hot (extracted LNA).

## Missed, and listed on signoff/pending
- S11 -6.15 dB at ss_hot_bcs (rx_ac), against -7 dB; -7.30 dB at ff_hot_lv and -7.84 dB at
  ff_cold_wcs are met thinly. The match of the Q = 10 balun is narrow; hot winding loss with the
  -10% MIM detunes it at 2.40 GHz, and cold with +10% MIM at 2.48 GHz. A scratch sweep of ctune
  (13.1 to 13.7 um, rx_ac with the extracted LNA) moved the miss from one crossing to the other
  (13.1: ss_hot_bcs -6.3, ff_cold_wcs -7.5 dB; 13.3: -7.4 and -6.9 dB); a damping resistor across
  the secondary widens the match but costs 0.6 to 0.7 dB of NF, which the same hot crossings lack.
  Kept at 13.1 um (the CI corners centred) and listed: crossing_s11_hot_bcs.
- NF 5.59 dB at ss_hot_bcs (rx_noise), against 5.5 dB (5.49 dB at ff_hot_lv): listed,
  crossing_nf_hot_bcs.
- detector_settle 0.688 us at ff_hot_lv (selftest), against 0.5 us; listed,
  crossing_settle_ff_hot_lv. Not yet analysed: the detector's slowest corner is hot at low supply,
  where the reference reading is smallest (13.8 mV).
- gain_inferred 1.65 dB at ss_hot_bcs (selftest: RF gain 22.19 dB, inferred 23.84 dB), against
  1.5 dB; the reference reading there is 12.1 mV, under the plan's 15 mV at the threshold, so the
  detector's own error weighs more. Listed: crossing_gain_inferred_hot_bcs.
- comp_error 1.505 mV at ff_cold_wcs (comp_offset), against 1.5 mV: the same held-input step as
  CI's ff_cold miss (pending row botla:spec:comp_error).
