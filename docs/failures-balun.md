# botla_balun: design failures on the way

Each entry: symptom, cause, fix. The numbers come from a nodal AC solution of the model (scratch
script outside the project), checked afterwards by benches/balun.sp through signoff at tt.

## 1. The turns-ratio inductances would not give 0.89 with the load
- Symptom: with Ls = (11/4)^2 L2, k = 0.65 and Q = 10, the loaded half-winding magnitude came to
  0.96 at L2 = 1 nH and 1.5 at L2 = 6 nH, never 0.89. Meeting 0.89 with that inductance ratio
  needed k between 0.13 and 0.35.
- Cause: 0.89 a half is the open-circuit ratio k (11/4) / 2. The rows load each half with
  70 ohm + 146 fF, and the leakage inductance in series with those capacitors is a partial series
  resonance that raises the loaded ratio above the open-circuit one.
- Fix: k0 = k1 = 0.65 kept and the secondary inductance fitted: sqrt(Ls/L2) = 1.86. The 11
  secondary turns are the inner, smaller turns, so Ls falls well below (11/4)^2 L2. Open-circuit ratio
  1.30, loaded 1.78.

## 2. A small primary could not be tuned to 50 ohm
- Symptom: at L2 = 3 nH (about what 4 turns 135 um across would give), the loaded primary input
  was about 6 + j53 ohm: a series capacitor leaves the antenna pin at 6 ohm (S11 near -1 dB).
- Cause: with Q = 10 windings the real part comes only from the winding R and the reflected load.
  With the 0.89 held, both grow with L2 alone.
- Fix: L2 chosen for Re Zin = 45 ohm at 27 C: 7.76 nH (Zin = 45.0 + j189 ohm, ctune 345 fF). Hot, the
  winding R rises and Re Zin goes to 49.3 ohm (ss_hot run).

## 3. Unequal inter-winding C alone gave no 185 degrees
- Symptom: inter-winding capacitors from the primary to the secondary ends, equal or unequal, gave
  at most 181 to 182 deg, with the magnitudes already split to 0.99 and 0.79. That fails the 0.89
  within 5% rows long before 185 deg.
- Cause: a capacitor from p1 carries a current 90 deg ahead of V1. The secondary's differential
  current is also about 80 deg ahead of V1, because the loads are mainly capacitive. So the injected
  common mode falls nearly in phase with the differential voltage. It tilts the two magnitudes and
  turns the phase by only about 1 deg per dB of imbalance.
- Fix: the phase comes from a current in phase with V1, which is in quadrature with the differential.
  That is the resistive part of a lossy substrate path at one secondary end. The s3 end carries the
  extra routing that brings the ports together, which is the paper's reason for its 5 to 6 deg: Cox_s3 =
  81.2 fF against 20 fF at s4, both through 1.5 kohm. The unequal inter-winding C (CC3 = 10 fF, CC4 = 17.6 fF)
  then sets |V3| = |V4|. Result: 185.00 deg at 2.44 GHz, 184.96 to 185.04 over the band, magnitudes equal
  within 0.0007.

## 4. Pin-to-gate gain above the paper's 13 dB (no row failed; recorded for the chain)
- Symptom: pin-to-gate gain with the cap_cmim tuning is 17.1 to 17.8 dB at tt and 15.6 to 17.1 dB at
  ss_hot. The reference paper has about 13 dB; the chain's budget is >= +12 dB, which is met.
- Cause: with a matched pin, the power into the two 70 ohm loads fixes the gain: efficiency =
  0.00857 gain^2. 13 dB means 83% of the power lost in the balun, which is the paper's balun with its
  low-Q primary. Q = 10 windings at k = 0.65 lose about half.
- Fix: none in the balun. Every row holds, and the LNA is designed for this gain ahead of it.

## 5. Bench: two ngspice control-language traps
- Symptom: `echo "vplus_mag = $&vp[0]"` printed "no such variable". `@k.x1.k0[coef]` stopped the run
  with "no such parameter". In a scratch deck, `[coefficient]` returned M (8.5e-10 for k = 0.6 between
  1 nH and 2 nH), not k.
- Cause: `$&` takes a whole vector, not an indexed element. ngspice's coupling reports its mutual
  inductance M, not k.
- Fix: each printed element is first copied to a scalar (`let vp_0 = vp[0]`). The bench prints
  k = M / sqrt(La Lb) from the instances' own inductances.
