# Design failures: receive chain (botla_lna, botla_bias, botla_rx and their benches)

Each entry: symptom, cause, fix. Figures are from ngspice runs of the benches named (schematic).

## vcas from a PMOS-fed diode dropped out at ss_hot
- Symptom: with vcas made by a diode-connected NMOS (1u/0.13u, at the cascode's current density)
  on an rppd, fed by a PMOS mirror branch, M1 had only 40 to 65 mV of Vds - Vdsat at ss_hot
  (1.08 V, 125 C), and the PMOS branch carried 15 uA instead of 19 uA.
- Cause: vcas has to sit about 0.1 V under vdd (vcas = Vds1 + Vgs2, about 0.95 V at 1.08 V); the
  PMOS source feeding that node had 0.12 to 0.15 V across it, under its Vdsat (0.22 V hot), so it
  left saturation and vcas sagged at exactly the corner where M1 needs it.
- Fix: vcas = vdd - 20 uA x Ry (rppd 3.9 kohm, NMOS 4u/2u sink mirrored from the bias). vcas then
  follows vdd as the LNA outputs do, and the headroom is shared: at ss_hot Vds - Vdsat is 0.12 V
  (M1) and 0.23 V (M2) (rx_ac, m1a/m2a_vov_margin). A first Ry of 5 kohm left M1 0.09 V at ss_hot
  and down to 0.04 V in mismatch samples there, while M2 had 0.2 V: Ry was cut to 3.9 kohm.

## Bias without its start-up device stays off
- Symptom: with the start-up pull-down (Msi) disconnected, the bias stayed at zero current after
  rx_en stepped to 1 at full supply (10 nA from vdd at tt), and at ss_cold even after the 1 ms
  supply ramp (final supply current 0.2 uA, so bias_startup prints no start_us).
- Cause: the beta multiplier has a stable zero-current state; at tt the slow ramp happened to
  start it through leakage, which is no start-up at all.
- Fix: start-up Msp (weak pull-up, 0.5u/10u), Msn (releases it when vgi is up), Msi (pulls the
  mirror gate low while su is high), Msz (holds it off in power-down). bias_startup now also
  steps rx_en at full supply (wake_us, 0.25 us at tt), the case that needs the start-up.

## Bias current spread over mismatch too wide for the headroom budget
- Symptom: over 20 mismatch samples at tt the LNA current had a sigma of 10.8% (I(M1a) from
  2.0 to 3.1 mA), so RL I_D plus three sigma at ss_hot would have reached the 0.45 V budget.
- Cause: the current rests on the Vth difference of the small replica Ma (4u/0.13u, 0.5 um2)
  and Mb against only 0.1 V across R_B (density ratio K = 4, beta-multiplier current sigma 7.0%),
  and on the replica-to-M1 ratio (sigma 5.2%, Ma's own mismatch).
- Fix: K = 8 (Mb 4 fingers), 0.15 V across R_B: the multiplier's sigma falls to 5.2% and the
  LNA current's to 9.4%; RL reduced from 139 to 119 ohm, so RL I_D is 0.30 V at ss_hot (0.39 V
  at three sigma). The replica's own 5% stays: a 2-finger replica would cost another 100 uA.

## S11 off with the balun's suggested ctune, and narrow over the MIM corners
- Symptom: with ctune 15.0 um x 15.0 um (the balun's suggestion, about 345 fF) S11 was -9.5 dB
  at tt and -7.6 dB at 15.4 um. With 14.2 um the four corners passed (-8.9 dB worst) but at
  27 C with the MIM at -10% S11 was -7.3 dB, and the crossings of slow transistors with fast
  passives (and the reverse) reached -6.7 dB, under the -7 dB row.
- Cause: the balun was fitted to a 70 ohm + 146 fF load a side; the LNA gate is about
  21 - j407 ohm (160 fF) a side at tt, so the secondary is less damped, the input's real part
  is 35 to 45 ohm and its reactance steep: a 10% change of ctune moves the match by 4 dB.
  Adding capacitance across the secondary, or taking it away (a smaller M1), only narrows it
  (a scan of +-40 fF a side: -5.9 and -6.3 dB worst).
- Fix: ctune 14.4 um x 14.4 um (313 fF), the size that holds S11 <= -8 dB at the four corners
  (ss_cold -8.15 dB, ff_cold -10.5 dB) and at 27 C with the MIM at +-10% (-8.1, -8.8 dB); the
  crossings stay over -7 dB (ff transistors with +10% MIM, cold: -7.26 dB; ss with -10% MIM,
  hot: -7.76 dB). A damping rppd across the secondary was tried: 20 kohm gives -8.5 dB at every
  corner and crossing, and 6 kohm -9.8 dB, but they cost 0.26 and 0.9 dB of NF; not fitted, since
  the hot crossings' NF (4.6 dB) is then the nearer limit.

## Bench slips
- `save` before `.noise` in rx_noise: "no data saved for Noise analysis". Fix: no save list in
  that deck (its vectors are few).
- `{vdd}` is not expanded inside `.control`: power is taken as the mean of v(vdd) i(Vdd).
- `meas ... when ... cross=LAST` with no crossing prints an error ("out of interval"), which
  voids a sign-off run. Fix: settling from the vectors (the last sample outside the band).
- Two `signoff sim` runs of the same bench at once: the second empties the first's run folder,
  and the first prints nothing. Fix: one sign-off run per bench at a time.

## Model caveat: the kit's RF parameter set raises the NF
- Symptom: with the same devices in the kit's RF mode (rfmode=1 on M1 and M2: gate resistance,
  non-quasi-static channel, substrate network) the gate of the 96 um device reads
  50 - j388 ohm instead of 21 - j407 ohm, and rx_noise gives 4.37 dB at tt and 5.02 dB at ss_hot
  against 3.1 and 3.9 dB (rx_ac: S11 -15.2 dB, gain 23.8 dB at tt).
- Cause: most of it is the model's lumped gate resistance (rgo = 40 ohm, not divided among the
  24 fingers: a bare device shows 43 ohm in series with its gate); the drawn 4 um, doubly
  contacted fingers would give a few ohm. The LNA uses sg13_lv_nmos as specified (rfmode=0),
  which has no gate resistance and is what the layout extraction gives.
- Fix: none in the circuit; the figure is recorded as a risk on the NF budget (spec 5.5 dB).
