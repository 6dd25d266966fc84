# BOTLA design failures

Each design failure met on the way, with its symptom, cause and fix, block by block. Figures are from
ngspice runs of the schematics (the runs are named in each entry); nothing here is drawn or extracted.

## botla_balun: design failures on the way

Each entry: symptom, cause, fix. The numbers come from a nodal AC solution of the model (scratch
script outside the project), checked afterwards by benches/balun.sp through signoff at tt.

### 1. The turns-ratio inductances would not give 0.89 with the load
- Symptom: with Ls = (11/4)^2 L2, k = 0.65 and Q = 10, the loaded half-winding magnitude came to
  0.96 at L2 = 1 nH and 1.5 at L2 = 6 nH, never 0.89. Meeting 0.89 with that inductance ratio
  needed k between 0.13 and 0.35.
- Cause: 0.89 a half is the open-circuit ratio k (11/4) / 2. The rows load each half with
  70 ohm + 146 fF, and the leakage inductance in series with those capacitors is a partial series
  resonance that raises the loaded ratio above the open-circuit one.
- Fix: k0 = k1 = 0.65 kept and the secondary inductance fitted: sqrt(Ls/L2) = 1.86. The 11
  secondary turns are the inner, smaller turns, so Ls falls well below (11/4)^2 L2. Open-circuit ratio
  1.30, loaded 1.78.

### 2. A small primary could not be tuned to 50 ohm
- Symptom: at L2 = 3 nH (about what 4 turns 135 um across would give), the loaded primary input
  was about 6 + j53 ohm: a series capacitor leaves the antenna pin at 6 ohm (S11 near -1 dB).
- Cause: with Q = 10 windings the real part comes only from the winding R and the reflected load.
  With the 0.89 held, both grow with L2 alone.
- Fix: L2 chosen for Re Zin = 45 ohm at 27 C: 7.76 nH (Zin = 45.0 + j189 ohm, ctune 345 fF). Hot, the
  winding R rises and Re Zin goes to 49.3 ohm (ss_hot run).

### 3. Unequal inter-winding C alone gave no 185 degrees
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

### 4. Pin-to-gate gain above the paper's 13 dB (no row failed; recorded for the chain)
- Symptom: pin-to-gate gain with the cap_cmim tuning is 17.1 to 17.8 dB at tt and 15.6 to 17.1 dB at
  ss_hot. The reference paper has about 13 dB; the chain's budget is >= +12 dB, which is met.
- Cause: with a matched pin, the power into the two 70 ohm loads fixes the gain: efficiency =
  0.00857 gain^2. 13 dB means 83% of the power lost in the balun, which is the paper's balun with its
  low-Q primary. Q = 10 windings at k = 0.65 lose about half.
- Fix: none in the balun. Every row holds, and the LNA is designed for this gain ahead of it.

### 5. Bench: two ngspice control-language traps
- Symptom: `echo "vplus_mag = $&vp[0]"` printed "no such variable". `@k.x1.k0[coef]` stopped the run
  with "no such parameter". In a scratch deck, `[coefficient]` returned M (8.5e-10 for k = 0.6 between
  1 nH and 2 nH), not k.
- Cause: `$&` takes a whole vector, not an indexed element. ngspice's coupling reports its mutual
  inductance M, not k.
- Fix: each printed element is first copied to a scalar (`let vp_0 = vp[0]`). The bench prints
  k = M / sqrt(La Lb) from the instances' own inductances.

## Design failures: receive chain (botla_lna, botla_bias, botla_rx and their benches)

Each entry: symptom, cause, fix. Figures are from ngspice runs of the benches named (schematic).

### vcas from a PMOS-fed diode dropped out at ss_hot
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

### Bias without its start-up device stays off
- Symptom: with the start-up pull-down (Msi) disconnected, the bias stayed at zero current after
  rx_en stepped to 1 at full supply (10 nA from vdd at tt), and at ss_cold even after the 1 ms
  supply ramp (final supply current 0.2 uA, so bias_startup prints no start_us).
- Cause: the beta multiplier has a stable zero-current state; at tt the slow ramp happened to
  start it through leakage, which is no start-up at all.
- Fix: start-up Msp (weak pull-up, 0.5u/10u), Msn (releases it when vgi is up), Msi (pulls the
  mirror gate low while su is high), Msz (holds it off in power-down). bias_startup now also
  steps rx_en at full supply (wake_us, 0.25 us at tt), the case that needs the start-up.

### Bias current spread over mismatch too wide for the headroom budget
- Symptom: over 20 mismatch samples at tt the LNA current had a sigma of 10.8% (I(M1a) from
  2.0 to 3.1 mA), so RL I_D plus three sigma at ss_hot would have reached the 0.45 V budget.
- Cause: the current rests on the Vth difference of the small replica Ma (4u/0.13u, 0.5 um2)
  and Mb against only 0.1 V across R_B (density ratio K = 4, beta-multiplier current sigma 7.0%),
  and on the replica-to-M1 ratio (sigma 5.2%, Ma's own mismatch).
- Fix: K = 8 (Mb 4 fingers), 0.15 V across R_B: the multiplier's sigma falls to 5.2% and the
  LNA current's to 9.4%; RL reduced from 139 to 119 ohm, so RL I_D is 0.30 V at ss_hot (0.39 V
  at three sigma). The replica's own 5% stays: a 2-finger replica would cost another 100 uA.

### S11 off with the balun's suggested ctune, and narrow over the MIM corners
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

### Bench slips
- `save` before `.noise` in rx_noise: "no data saved for Noise analysis". Fix: no save list in
  that deck (its vectors are few).
- `{vdd}` is not expanded inside `.control`: power is taken as the mean of v(vdd) i(Vdd).
- `meas ... when ... cross=LAST` with no crossing prints an error ("out of interval"), which
  voids a sign-off run. Fix: settling from the vectors (the last sample outside the band).
- Two `signoff sim` runs of the same bench at once: the second empties the first's run folder,
  and the first prints nothing. Fix: one sign-off run per bench at a time.

### Model caveat: the kit's RF parameter set raises the NF
- Symptom: with the same devices in the kit's RF mode (rfmode=1 on M1 and M2: gate resistance,
  non-quasi-static channel, substrate network) the gate of the 96 um device reads
  50 - j388 ohm instead of 21 - j407 ohm, and rx_noise gives 4.37 dB at tt and 5.02 dB at ss_hot
  against 3.1 and 3.9 dB (rx_ac: S11 -15.2 dB, gain 23.8 dB at tt).
- Cause: most of it is the model's lumped gate resistance (rgo = 40 ohm, not divided among the
  24 fingers: a bare device shows 43 ohm in series with its gate); the drawn 4 um, doubly
  contacted fingers would give a few ohm. The LNA uses sg13_lv_nmos as specified (rfmode=0),
  which has no gate resistance and is what the layout extraction gives.
- Fix: none in the circuit; the figure is recorded as a risk on the NF budget (spec 5.5 dB).

## botla_seq and its d_cosim harness: failures on the way

Each entry: symptom, cause, fix.

### 1. A second transient in one deck ran without the sequencer
- Symptom: a deck with two `tran` runs (9-ones pattern, then `reset` and the 8-ones pattern) printed
  "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator
  input counts: 4/0". Every sequencer output stayed at 0 in the second run.
- Cause: ivlng starts the Icarus simulation once in each ngspice process, and Icarus time cannot go
  back to 0.
- Fix: one transient with two tests. Start at 100 ns with a cmp stand-in of 9 ones, start again at
  2115 ns with 8 ones. The same run also shows that done and pass hold between the tests and that
  the second start clears them.

### 2. Wall time from `date` lost its fraction
- Symptom: `set t0 = \`date +%s.%N\`` in the deck's control section gave whole seconds. `date +%N`
  gave an empty string.
- Cause: ngspice's backquote substitution drops the `%N` part of the command's output (seen with
  ngspice 45 here; the shell itself prints the nanoseconds).
- Fix: `cat /proc/uptime` through backquotes (10 ms resolution). run_s is the difference of two
  readings around `tran`.

### 3. Cost of a 2 us transient at TMAX = 20 ps (a finding for the whole-chain budget)
- Seen at tt, wall time of one ngspice process:
  - d_cosim harness with its 9 buffers alone, first trial of benches/seq_cosim.sp through signoff
    (`tran 20p 2u`): 99 s (105071 timepoints).
  - The next two are scratch decks made from signoff's run deck of that bench, run directly, wall
    time from /proc/uptime.
  - The same with a 2.44 GHz sine through 50 ohm into 4 sg13_lv_nmos (10/0.13 um, ng = 4, 300 ohm
    drain loads): 131 s (105071 timepoints, 3.0 iterations each).
  - That sine deck with the d_cosim and its bridges taken out (buffer inputs tied low): 109 s.
- Cause: TMAX fixes about 100 000 timepoints in 2 us. Each one costs about 1.25 ms for the 40 PSP
  transistors here (36 in the buffers, 4 on the sine). The co-simulation adds about 20%.
- Consequence (an estimate, not run): the whole chain has about 100 PSP devices. At this TMAX its cost
  per step sets its time, times about 1e5 steps.

## Gain-test blocks (botla_injsw, botla_det, botla_comp)

Each entry: symptom, cause, fix. Figures are from ngspice runs of the blocks with the kit's models
(scratch decks during design, then the benches `injsw_ratio`, `det_read`, `comp_offset`).

### botla_injsw

**Transfer ratio moved 6% over the corners.** Symptom: with C1 = 60 fF, a 10 um reference switch
and a 6 um inject switch, ratio = 4.40 (tt) to 4.68 (ff_cold), 4.36 at ss_hot, against 5.00 +- 2%.
Cause: the MIM caps move +-10% at the cap corners (wcs at ss, bcs at ff) while the switch
junctions and the detector's gate capacitance do not; they were about 30% of the tap. The
reference switch's on-resistance, highest at ss_hot, moved the other path the same way.
Fix: C1 = 79 fF (MOS parts now about 16% of the 5 C1 tap), reference switch 24 um with its small
(inner) diffusion on inp_sw, and an inject switch of 4 um whose on-resistance loses a little
more at ss (MIM +10%) and less at ff (MIM -10%), offsetting the MOS parasitics: 4.97 to 5.02 over
the four corners (injsw_ratio).

**The tap floated in the AC analysis at ss_cold** (ratio 52). Cause: in the inject state every
shunt is off, so inp_sw and the taps had no DC path; the operating point put them where the
inject switch was off. The same node would drift with leakage in a long test at 125 C. Fix: a
50 kohm rppd from each detector input to vss (0.4% quadrature load at 2.44 GHz).

### botla_det

**Model range: fingers wider than 10 um.** Symptom: an 80 um PMOS in 2 fingers needed more Vsg
than a 40 um one at the same current. Cause: the kit's MOS models are valid for W = 0.15 to 10 um
per finger. Fix: every device has W/ng <= 10 um.

**Summing-node voltage out of reach of the memory switch.** Symptom: at ss_cold the reading was
0.35 mV and at ss_hot 57 mV, with the zero phase never settled (memory gate 0.34 V below the
summing node at ss_cold). Cause: the summing node's zero level had been raised to 0.5 to 0.6 V
for cascode headroom; there an NMOS switch with its gate at 1.08 V is off (2.9 Mohm at 0.6 V,
ss_cold), and a PMOS in parallel would put a 20 pA well junction on the held gate at 125 C.
Fix: the node rises with the tone instead of falling, its zero level is 0.34 to 0.42 V (memory
10u/1u with 5 kohm degeneration), where the NMOS switch has a few kohm; a non-inverting switched-
capacitor stage follows it.

**NMOS output resistance loaded the summing node.** Symptom: Z(s) = 87 to 143 kohm against a
250 kohm load; reading 8.7 mV at ss_hot. Cause: the kit's lv NMOS has an intrinsic gain of only
12 to 25 at 0.2 to 0.3 V (gds 30 to 60 uS at 40 uA), so a plain cascode on the replica pair gave
only a few hundred kohm. Fix: regulated cascodes (a 2.5 uA booster on each pair's drains),
40u/1u cascodes, and cascoded PMOS mirrors: Z(s) = 182 to 211 kohm, reading 16 mV or more.

**Charge-injection step of the current memory.** Symptom: the memory gate jumped +0.17 mV when
zero fell, a 20 nA error current, half the reading. Cause: the dummy (0.3 um) was larger than half
the switch (0.5 um), and with the 2.5 pF memory cap the zero phase was also still settling.
Fix: half-size dummies on every switch of a held node, driven one gate delay before the switch
opens; memory cap 0.6 pF and Vb bypass 0.49 pF so the zero phase settles within 250 ns from a
cold start: step now under 10 uV (about 1 nA).

**Comparator preamplifier coupling moved the held reference.** Symptom: vdet - vhold just
before the decision was half of the readings' difference (det_read). Cause: the 240 um input
pair's Cgd was multiplied by the first stage's gain onto vhold, which floats; the pair's Cgs to
its moving tail node adds the rest. Fix: grounded-gate PMOS cascodes in the first stage and a
0.5 pF hold cap: vhold now follows about a quarter of vdet's change. This never flips the sign of
the decision but makes the comparator's offset count about 1.3 times (see the report).

**Zero level spread and summing-node swing against the SC stage's input range.** Symptom: the
PMOS-input OTA's tail had under 0.1 V at ss_cold when the node sat at 0.48 V. Cause: the
non-inverting stage's input follows the summing node. Fix: 80u/0.3u input pair in 8 fingers
(Vsg 0.49 V at ss_cold): the node can rise to about 0.49 V at ss_cold before the tail leaves
saturation.

**Cascode and mirror biases that followed ibdet, not the devices (R9, R11, row det_headroom).**
Symptom: det_headroom 82.3 / 39.4 / 17.2 / 46.3 mV at tt / ss_hot / ss_cold / ff_cold (MCR, MAT,
MP1, MP1C), three attempts recorded in 21. Cause: vcp was RCP's I x R drop below vdd plus one PMOS
Vsg, so it moved with ibdet (0.71 of its tt value at ss_cold) and rppd's corner, not with the
PMOS mirror's own Vsg and Vdsat; and pb's diode MPD (8u/1u) ran in strong inversion (Vsg 0.61 V
at ss_cold), so every copy of it had a large saturation voltage: the OTA tail MAT (80u/4u) needed
0.18 V, which left V(s) no room between the replica cascode (V(s) - yr >= Vdsat(MCR) + 50 mV)
and the OTA's input pair at 1.08 V. Fix (commit f0b798f), each step checked with det_headroom
at the four corners in scratch decks (signoff's corner header and cells, the detector swapped):
  - vcp from MPCP alone, a PMOS diode from vdd (1.5u/1u at 8 uA from MNCP 8u/0.3u): the same L as
    MP1 at several times its density, so vdd - vcp is a PMOS Vth plus an overdrive that grows
    with MP1's Vdsat over temperature and mobility. RCP is gone. Tried on the way: a triode PMOS
    replica of MP1 under a replica of MP1C (the Sooch stack, 0.4u to 2u wide) set vcp 80 mV
    lower at ss_hot than at ss_cold, where MP1C needs the opposite; the single diode's spread was
    smaller, and centring its width (0.6u to 0.9u at 5 uA, then 1.5u at 8 uA) put MP1 at 61 mV
    at ss_cold and MP1C over 55 mV at ss_hot;
  - MP1C and MP2C 64u/0.5u (from 32u): the mirror's budget Vsg(MP1) - Vdsat(MP1) - Vdsat(MP1C)
    is least at ss_hot (0.14 V with 32u), and a wider cascode widens it; MP1/MP2 24u/1u (from
    16u), which raises ds, MCS's drain, at ss_cold;
  - MPD 40u/1u in moderate inversion (Vsg 0.58 V at ss_cold, 0.50 V at tt), its copies scaled
    5x (MPVB 20u, MPB 24u, MBSL/MBRL 5u), MAT 100u/1u (2.5 x MPD): MAT's margin at ss_cold went
    from 19 to 59 mV with V(s) 30 mV higher, and pb carries 194 um2 of gate in place of 339;
  - RSM 7.8 kohm (15 um, from 4.1 kohm) lifts V(s) to 0.47 V at ss_cold (MCR 53 mV), MBS/MBR
    6u (from 7u) lift ys and yr by 6 to 10 mV for the pairs at ss_hot (55 mV); MPBC 8u (from
    16u) takes a higher Vsg so that it keeps its margin under s at ss_hot.
  Result (`signoff sim signoff/botla.toml det_headroom --corner C`, schematic): 105.0 / 54.9 /
  53.3 / 103.3 mV at tt / ss_hot / ss_cold / ff_cold (worst MP1, MR2, MCR, MP1C). The no-tone
  checks on the same netlist: det_read's pre_notone_mv -11.4 mV at ss_cold and -4.4 mV at ss_hot
  (-14.3 and -0.8 mV before), selftest_notone at ss_cold pass 0. ibdet still sets the currents:
  the margins rest on current densities (ratios of copies of one diode), not on its value.

**Why attempt 2 of 21 read +24.4 mV with no tone at ss_cold (partly found).** det_read's no-tone
run alone (600 ns, inner nodes saved) on the new design, MA1/MA2 140u: vdet and vf stay flat
within 1 mV from 20 ns after zero falls to the presence sample (-11.4 mV). The same with only
MA1/MA2 at attempt 2's 240u/0.3u: -5.8 mV, and s creeps up 2.7 mV (vf 7 mV) over the 200 ns after
the memory opens, where it stays flat with 140u. The input pair's 0.5 pF more gate on s and x
slows the zero phase, which ends with a current left unbalanced at s; once the memory opens, s
integrates it on its own capacitance (Z(s) about 1 Mohm). Also seen: the vhold that the
presence check compares with is taken one cycle before zero falls, while vf is still coming down
from its start-up overshoot (+10 mV at 238 ns in det_read's 8-cycle zero phase at ss_cold), so
part of the no-tone margin is that overshoot, not CK's kick. The rest of attempt 2's +24 mV
(the stacked 9u/0.5u vcp diodes at 2.5 uA, slow to come down from their off-state clamp) was not
run again.

**The inject reading fell short at ss_hot near the decision point (R15, row edge_inferred).**
Symptom: selftest_edge at ss_hot, low edge: 12.25 dB of RF gain read as 11.24 dB (error 1.005 dB;
read_ref 19.0 mV, read_inj 10.1 mV against 12.8 mV for (G/5)^2), the high edge within 0.04 dB;
the same on the bias mend above as before it (run r11_edge_ss_hot, commit f0b798f). Cause: found
by a copy of the ss_hot selftest deck (nominal gain) saving the bias nodes, levels averaged over
the clock period before each phase ends: the bias block's nd (the gate of its ibdet sink Mds)
steps -44 uV when the reference path is selected and -100 uV in the inject phase, so ibdet's
node rises 17 and 39 uV and pb 21 and 47 uV: ibdet falls by about 0.1% with the switch state
(the bias block sees the tone through the centre tap, and its load changes with the state of
the injection switch). The pairs move together and cancel at s, but I_B, 12 uA mirrored from pb
straight into s, does not: about -4 nA in the reference phase and -9 nA in the inject phase,
against a reading current of some tens of nA at the threshold. At 125 C the reading current is
smallest, so the low edge suffered most. Fix (commit a1d4002): I_B from its own reference, MPBD
(12u/1u diode, half of MPB) on RBD (96 kohm rppd) to vss through MNBD, clamped to vdd by MPBOF
when en = 0, CBD 0.15 pF: I_B 12.9 / 9.9 / 8.3 / 17.0 uA at tt / ss_hot / ss_cold / ff_cold
(12.1 / 11.2 / 8.1 / 14.3 uA from ibdet). Both edge transients on a copy of that run's decks with
the new detector: low 12.25 dB read 12.39 dB (0.145 dB), high 15.24 dB read 15.44 dB (0.197 dB).
det_headroom unchanged within 1 mV (103.7 / 54.8 / 54.4 / 103.3 mV).
  Tried first: an ideal sample-and-hold of MPB's gate (a switch element and 10 pF in a scratch
  copy, opened when zero falls) read 313 mV of reference with the tone; the held gate drifted,
  and a held bias would carry its switch's charge injection into I_B in any case (2 uV on MPB's
  gate is 1 mV at vdet). Not pursued.

**A no-tone presence at ss_cold in det_read once I_B had its own reference.** Symptom: det_read at
ss_cold on commit a1d4002: pre_notone_mv +12.3 mV, cmp_pre_notone 1 (a part with no tone would
pass the presence check); ss_hot -4.5 mV. Cause: the zero phase had not settled. det_read runs
8 cycles of zero on a 20 uA stand-in for ibdet; with I_B at 8.3 uA the memory's loop rang (s
0.502 V at 160 ns, 0.474 V at 220 ns), and the OTA, in unity gain through the 0.5u reset switch
MRS and C1, followed it with vf 7 mV under x at 238 ns, when hold rises. vhold took that
undershoot and vf came back up 17 mV once zero fell. On the design before (I_B 12 uA from the
stand-in) the same ringing came from above, so vhold took an overshoot and the reading was
-11.4 mV: that margin was not CK's kick either. Fix (commit 122e7f8): MRS 2u and MRSP 4u (from
0.5u and 1u), dummies alike: vf, x and s agree within 0.2 mV from 238 ns on; det_read's no-tone
run alone (inner nodes saved): -3.2 mV at ss_cold, -3.8 mV at ss_hot. A memory switch twice as
wide instead (MSW 1.4u, MSWP 2.8u) gave +3.8 mV at ss_cold: not taken.

**The held reference took the reading's charge from vf (B4, row hold_step, 1.0 mV on the
schematic).** Symptom: signoff's selftest on commit 122e7f8: hold_step_mv 2.99 mV at ss_cold and
1.45 mV at ss_hot (settle 0.16 and 0.17 us, gain error 0.35 and 0.25 dB); 1.26 mV at ss_hot on
f0b798f. Cause: not the hold's edge. vhold is flat within 0.2 mV from hold's rise to the last
decision at ss_cold. When hold falls for the four tracking cycles, vhold (CH plus the comparator
follower's gate, about 1.9 pF) jumps from the held zero level to the reference reading. It takes
that charge from vf, which dips 8 mV at ss_cold. The OTA restores it with a closed-loop time
constant of about 60 ns: its 0.65 mA/V into about 4 pF on vdet and vhold, at the feedback factor
C2 / (C1 + C2). So vf and vhold were still rising in the two cycles before hold, the window the
figure compares with. The bias mends raised the reference reading at ss_cold to 51 mV, and with
it the dip. Attempts (scratch copies of the whole-chain selftest deck, the detector swapped,
figures from scripts/selftest_post.tcl):
  - OTA 1.5x (MAT 150u/1u, MA1/MA2 210u/0.3u, MAN1/MAN2 6u/1u, densities kept, so det_headroom
    is unchanged) and C1 11 um (from 13 um): hold_step 1.09 / 0.56 mV at ss_cold / ss_hot,
    settle 0.274 / 0.178 us, gain error 0.66 / 0.07 dB, reference reading 38.0 / 18.4 mV. The
    rest at ss_cold was vhold's own lag behind vf through the 4u/8u hold gate at mid-rail;
  - the same with the hold and readout gates 2x (MH 8u, MHP 16u, MDD 8u, MDDP 16u, their dummies
    alike, so vdet and vhold still see equal switches): 0.51 / 0.83 mV, settle 0.274 / 0.175 us,
    gain error 0.51 / 0.06 dB. Kept (commit 767025f). At ss_hot the wider gates' off-state
    capacitance couples more of the inject reading's rise into vhold (0.56 to 0.83 mV).

**The detector after these mends (commit 767025f, schematic, signoff sim at each corner,
tt / ss_hot / ss_cold / ff_cold).** det_headroom 103.7 / 54.8 / 54.4 / 103.3 mV. selftest
(`--samples 0`): pass 1 at each; settle_us 0.156 / 0.175 / 0.274 / 0.134; hold_step_mv 0.42 /
0.83 / 0.51 / 0.59; gain_error_db 0.13 / 0.06 / 0.51 / 0.13; reference reading 23.9 / 18.4 /
39.3 / 26.6 mV. selftest_edge: edge_error_db 0.078 / 0.095 / 0.053 / 0.034 (low / high edges
0.078 / 0.058, 0.082 / 0.095, 0.036 / 0.053, 0.034 / 0.027 dB). selftest_notone at ss_cold:
pass 0. selftest_rxoff at tt: pass 0, but its reference reading is +2.7 mV against the 5.5 mV
margin: with the receiver off, I_B's own reference still feeds s while the OTA has no tail
current. det_read pre_notone_mv -6.2 mV at ss_cold and -4.1 mV at ss_hot. Thin: the reference
reading at ss_hot, 16.4 mV in the edge runs and 14.7 mV in det_read (its 20 uA stand-in for
ibdet), against the 15 mV budget at the threshold; hold_step at ss_hot, 0.83 mV against 1.0 mV.

### botla_comp

**Offset too large with one preamplifier stage.** Symptom: sigma 0.5 mV (20 samples) against a
1.5 mV 3-sigma budget. Cause: a resistively loaded PMOS stage gives only V_RL/(n Vt) = 6 to 11 at
1.08 V, so the StrongARM's latch mismatch (minimum-length cross-coupled pair) came through.
Fix: a second static stage (total gain 22 to 77), 240 um2 first pair, 0.5 um latch devices:
sigma 0.30 mV over 12 samples at tt.

### Benches

**det_read's inject amplitude was 6% low.** Symptom: read_inj / read_ref = 1.06 for +0.75 dB
(1.19 expected). Cause: the LNA stand-ins' EMF through 150 ohm into the 100 fF next stage and the
divider loses 6% at 2.44 GHz; the antenna pin loses almost nothing. Fix: the bench calibrates
both pin amplitudes by an AC analysis before the transients.

## The whole chain and its benches

Each entry: symptom, cause, fix.

### 1. An AC search before the gain test's transient stopped the sequencer
- Symptom: a deck that ran `ac` (for the decision-edge load search) and then `tran` printed "This
  VVP simulation has already run and can not be reused"; the sequencer's outputs stayed at 0 and no
  flag rose.
- Cause: the operating point of the AC analysis already starts the co-simulated Icarus run, which
  can run once in an ngspice process.
- Fix: selftest_edge is a command bench (scripts/selftest_edge.tcl): the AC search is one ngspice
  run with the test signals tied to 0 and no sequencer, and each of the two transients is a run
  of its own.

### 2. The load search stopped on "indexing a scalar"
- Symptom: the first search on the ideal-amplifier test case (tests/cases/edge_search_amp.sp)
  ended with "Error: indexing a scalar (g)".
- Cause: after a one-point AC analysis, `db(...)` is a scalar, and `g[0]` is an error in ngspice.
- Fix: compare the vector itself (`if g > target`).

### 3. A resistor's instance temperature did not put the noise source at 290 K
- Symptom: on a stand-in with a known noise figure of 3.05 dB, rx_noise printed 3.43 dB.
- Cause: ngspice 45 takes an instance `temp=T` of a resistor as 27 C + T in .noise: `temp=16.85`
  gave the 50 ohm source 317 K, not 290 K (seen at 27, 125 and -40 C).
- Fix: the source resistor stays at the corner's temperature; the measure takes its own noise out
  of the input-referred density and puts 4 k 290 K 50 ohm in its place. The stand-in then gives
  3.046 dB.

### 4. A dead chain passed the compression row
- Symptom: a stand-in with no signal at the outputs printed `ip1db_dbm = -6`, the top of the
  sweep, which passes a row of at least -22 dBm.
- Cause: with the small-signal gain at minus infinity, no level compresses by 1 dB, and the bench
  printed its "not compressed" bound.
- Fix: rx_p1db prints no figure when the small-signal gain is not finite, so the row fails.

### 5. The whole-chain transient over its run-time budget (DR13)
- Symptom: the first whole-chain selftest at tt, on a loaded machine, ran out of its 20 minutes;
  a 50 ns piece took 53 s.
- Cause: about 160 PSP devices (the chain, the test blocks, the sequencer's kit buffers) at a 20 ps
  step limit, with 3.5 Newton iterations a step at reltol = 1e-4; device evaluation is 90% of it.
- Fix, partly: reltol = 1e-3 (ngspice's default) for this transient alone halves the iterations
  (200 ns: 80 s against 160 s); the run now takes about 13 minutes with other runs beside it
  (run_s is printed by each run). The 6-minute budget is not met; the time-out is 45 minutes.

### 6. An ngspice warning failed the decision-edge search at tt
- Symptom: in the first whole CI run, selftest_edge at tt stopped after the AC search with
  "Warning: singular matrix: check node xchip.xdet.gs1"; the other corners ran.
- Cause: in the receive state the detector's coupled gates have no DC path but through the bias
  network that is off, and the operating point met a singular matrix while gmin stepping, which it
  then passed; scripts/selftest_edge.tcl took every line naming a singular matrix as a failed run.
- Fix: the script fails a run on ngspice's errors, an interrupted simulation or a timestep too small,
  not on a warning met on the way to an operating point.

### 7. ngspice's operating point fails at ss_cold
- Symptom: at ss_cold every bench of the whole chip logs "gmin stepping failed", "source stepping
  failed" and then "Transient op finished successfully"; at that corner rx_stab gives mu = 0.90 at
  2.99 GHz and the gain test's readings both come out negative (the flag is still 1).
- Cause: not found yet. A transient operating point can leave a latch or a held node where a
  real supply ramp would not; the detector's current memory and the comparator's latch are the
  first suspects.
- Fix: none yet; the rows it fails stand on signoff/pending.


### 8. The whole-chain transient 2.5 times slower with the test blocks drawn (B5)
- Symptom: with botla_injsw, botla_det and botla_comp extracted, the tt selftest took 814 s of
  transient (run_s) against 326 s with their schematics, on the same 127,880 time points
  (`signoff sim signoff/botla.toml selftest --corner tt --samples 0`, the machine shared with
  other runs).
- Cause: the time a point, not the points. The detector's and comparator's extractions add 1,393
  capacitors, most of them couplings between two signal nets, which the sparse solver's
  factorisation fills in. On a 150 ns slice of that run's deck: 81.6 s as extracted; 62.8 s with
  the couplings under 0.01 fF (173 of them, 0.65 fF in all) lumped to vss; 47.8 s with KLU; 30.2 s
  with both. Dropping every capacitor under 0.1 fF instead gave 29.6 s with KLU, so the lumping
  takes nearly all of it while keeping each net's capacitance.
- Fix: `option klu` in benches/tone_step.inc (every transient that carries the tone), and the
  merged extractions lump couplings under 0.01 fF to vss (scripts/merge_extracted.tcl -lump 1e-17).
  None of the lumped couplings touches vhold, vdet or the memory gate; x loses 1.3 aF and s 8 aF.
  The full tt selftest then took 363 s, and its figures moved by under 0.01 dB and 0.01 mV
  (gain error 1.2868 against 1.2875 dB, hold step 2.0183 against 2.0172 mV). With KLU the
  operating point takes ngspice's gmin stepping, which converges; the kit's resistor model warns
  of vmax during it.

### 9. The model's comparator run and its gain on the drawn blocks
- Symptom: in the whole run of commit 622f7b0 the model bench stopped: "model_cmp: the
  comparator did not go from 0 to 1 over the ramp", and with it model_gain and model_agreement
  and the fault ctune_decimal_slip. With that mended, model_agreement read 1.052 dB against 1 dB.
- Cause: the drawn comparator (MIM caps on its follower and preamplifier nodes) makes its first
  right decision about 210 ns after enable; the run read its output at 0.2 us. The model's gain
  came from botla_rx alone, which left out the injection switch's dividers on the LNA outputs;
  with C1 now 150 fF a side they cost 1.05 dB (0.50 dB with the earlier 79 fF).
- Fix: the ramp's first reading at 0.3 us (-0.4 mV), and the model's gain blocks run with the
  injection switch off on the pin and the outputs: model_agreement 0.0002 dB at tt
  (`signoff sim signoff/botla.toml model --corner tt`).

### 10. The drawn detector's held reference in the chain
- Symptom: with botla_det extracted in the chain (the whole run of commit 622f7b0), hold_step read
  0.75 / 1.77 / 1.19 / 1.04 mV at tt / ss_hot / ss_cold / ff_cold against 1.5 mV, and
  edge_inferred 0.56 dB at ff_cold's high edge; with the detector's schematic and the drawn
  comparator, 1.07 mV at ss_hot and 0.17 mV at ss_cold (selftest).
- Cause: the ss_hot waveform shows vhold rising 0.9 mV while vdet rises 87 mV in the inject
  phase: the drawn detector carries 4.5 fF from vf to vhold (and 4.5 fF from vf to vdet), about 1%
  of the held node. The rest is vhold still tracking when hold rises, and the comparator's
  per-cycle kick (0.6 mV peak to peak).
- Fix: not made yet. The chain simulates the detector's schematic, and the drawn detector stays
  on signoff/pending (botla_det_in_chain) until its vf wiring is moved off the held node.

### 11. The shipped model's defaults were an earlier design's
- Symptom: model/botla.sv compiled on its own defaults read 25.60 dB at 2.44 GHz at tt against
  the whole chip's 24.573 dB, 1.027 dB against the specification's 1 dB (row model_defaults,
  `signoff sim signoff/botla.toml model --corner tt` on commit 2d4a782); 24.73 against 23.55 dB
  at 2.48 GHz. K_DET and V_MARGIN were 228.4 and 6.38 mV against the current fit's 177.4 and
  9.33 mV.
- Cause: the defaults were the tt fit of the design of commit c6b36c9, on botla_rx without the
  injection switch's load, and were not refitted as the blocks were drawn. The model bench refits
  every parameter at run time, so model_agreement (0.0002 dB) never read the file as shipped.
- Fix: the row model_defaults reads the file on its own defaults (botla_top and botla alone);
  every default of both modules set from the model bench's tt fit of the design of commit
  3a610d2: 0.003 dB (the same run on the fixed file).

### 12. The tester procedure's tone range was an earlier design's
- Symptom: doc/tester_procedure.md gave the tone as -30 dBm +-2 dB, "right at every corner", and
  a presence threshold of -36 dBm (-39 dBm at ss_cold). With the drawn detector in the chain a
  tone 2 dB under -30 dBm fails the presence check at ss_hot, and on the detector's schematic a
  -35 dBm tone fails there too: a good part reads as a fail. Its guard band gave 0.22 to 0.58 dB
  and 0.11 to 0.56 dB of inferred gain error, where the CI run it names reads 0.02 to 0.30 dB and
  0.02 to 0.13 dB.
- Cause: the range and the threshold came from the model's decision sweeps of the design of
  commit c6b36c9 (no-tone margin 5.2 to 7.0 mV; 9.33 mV at tt now), and no transistor run used a
  tone other than -30 dBm. The guard band kept an earlier run's figures when the datasheet moved
  to the run of commit 3a610d2.
- Fix: the range and the threshold withdrawn; the procedure sets -30 dBm with no tolerance and
  says in words where a lower tone fails; the guard band and the other figures of the procedure
  from the CI run of commit 3a610d2; the datasheet names the sweep's lowest tone as the earlier
  design's.
## Corners, trustworthy runs and the drawn core

### 1. Whole-chain transients read the RF gain 2 to 3 dB low (R1)
- Symptom: the receive chain at tt with a 20 mV EMF tone read 23.93 dB in a transient under gear with
  TMAX 20 ps against 27.11 dB in AC (pin-referred); decision_high missed because the edge transients
  saw 13.3 dB where the AC search had set 15.5 dB.
- Cause: gear integration damps the resonant input network (ctune, balun, gate capacitance) at 20
  points a cycle; it is numerical, not the circuit (gear 5 ps 26.93, trap 10 ps 26.95 dB).
- Fix: every transient that carries the tone sources benches/tone_step.inc (trap, step held to
  10 ps, reltol 1e-3), and the row tran_accuracy runs the same lines at every corner against AC
  (EMF-referred): 0.019 dB at tt, 0.054 dB at ss_hot, 0.005 dB at ff_cold (`signoff sim
  signoff/botla.toml tran_accuracy --corner C`, schematic).

### 2. S11 margin thin at ss_cold once its operating point was true (R7)
- Symptom: the receive chain alone at ss_cold, from a converged operating point (scratch copy of
  rx_ac with botla_rx only): S11 -7.12 dB at 2.48 GHz against the -7 dB row and the -8 dB budget.
- Cause: the match is narrow (the gate damps the secondary less than the balun's 70 ohm fitting
  load), and the 14.4 um ctune sat nearer the -10% MIM corner: ff_cold -13.7 dB, ss_cold -7.1 dB.
- Fix: ctune 14.2 um, centred between the two cap corners: greatest S11 -9.02 / -9.07 / -12.31 /
  -13.00 dB at ss_cold / ff_cold / tt / ss_hot in the same scratch sweep. A 20.8 kohm rppd across
  the secondary (with ctune 14.0 um) gave -10.25 dB worst but cost 0.63 to 0.71 dB of NF (rx_noise
  3.49 dB at tt, 4.18 dB at ss_hot, against 2.78 and 3.55): not fitted, since the LNA in the kit's
  RF MOS mode already reads 4.41 dB at tt (crossing, crossings/botla_rfmode.toml).

### 3. Rebuilding the LNA layout wrote an empty GDS
- Symptom: "Failure to read entire subtree ... I/O error in writing botla_lna.gds" on a second run
  of layout/botla_lna.tcl.
- Cause: the script loaded the previous run's botla_lna.mag, which named device cells that had never
  been saved.
- Fix: the script deletes its old .mag and .gds first and saves every cell with `writeall force`.

### 4. The drawn LNA detuned the chain's narrow input match
- Symptom: with the extracted LNA and ctune 14.2 um, S11 -7.62 dB at tt and -5.67 dB at ss_cold
  (rx_ac, `signoff sim signoff/botla.toml rx_ac --corner C` in a scratch copy with the LNA's
  layout key), against -12.0 dB at tt on the schematic.
- Cause: the extracted gate capacitance is about 17 fF a side against the 6 fF estimate; about
  11.7 fF of it is Magic's gate fringe and poly over field of the kit's device (2.9 fF a 6-finger
  unit, from extracting one bare unit).
- Fix: the two gate buses moved apart (inp-inn coupling 4.2 to 1.9 fF: S11 -7.39 to -7.62 dB at tt,
  too little), then ctune 13.1 um: -12.63 / -11.98 / -9.57 / -9.10 dB at tt / ss_hot / ss_cold /
  ff_cold with the extracted LNA. The NF rises with the better power match (extracted LNA, scratch
  copy: 3.64 dB at tt, 4.38 dB at ss_hot against 2.87 and 3.64 at 14.2 um).

### 5. Chain benches stopped on the extracted LNA
- Symptom: rx_ac stopped on "no such device or model name n.xchip.xrx.xlna.xm1a.nsg13_lv_nmos";
  rx_noise on "onoise_n.xchip.xrx.xlna.xrla.nr1 invalid".
- Cause: extraction renumbers the devices and splits them into the drawn units.
- Fix: rx_ac prints each LNA device's Vds from its nodes (da, db are labelled in the layout) and
  RL I_D from the outputs; rx_noise shows that the kit's rppd makes thermal noise with a bench-side
  rppd against an ideal resistor (rppd_noise_ratio, 1 for thermal noise) instead of reading RLa's
  noise source. Their stand-in tests changed with them.

### 6. Bias layout: the kit's via procedures refused a 0.2 um via
- Symptom: "Via2 width must be at least 0.2um" for a 0.2 um box.
- Cause: the kit's `sg13g2::viaN_draw` reads the box in internal units; the script ran in microns.
- Fix: internal units around those calls.

### 7. Bias layout: resistors not recognised by LVS
- Symptom: "rppd: 0 in the layout, 3 in the schematic".
- Cause: Magic writes the resistor body on PolyRes (128/0) and only the contact heads on GatPoly;
  the first EXTBlock step covered only the heads.
- Fix: layout/add_extblock.py covers the body and the heads.

### 8. Bias layout: DRC on the generated devices
- pSD.i / pSD.j: with a poly contact at one gate end only, the ring's implant came within 0.3 um of
  the gate; fix: contacts at both ends.
- M2.b: the generator's Via1 on the gate put the gate's Metal2 0.12 um from the drain's in narrow
  fingers; fix: the gate leaves on Metal1 through the ring's bare side to a Via1 outside the ring.
- M1.d: the unused gate contact's Metal1 was 0.04 um^2; fix: widened to 0.45 x 0.21 um.
- Rppd.c (512) and EXTB.b (2) with ringed resistors: Magic merges the ring's pSD with the
  resistor's, so EXTBlock covered the ring and its contacts; fix: resistors without rings of their
  own, 1.5 um apart, the substrate tied by the NMOS rings about 10 um away. Left as it is: drawing
  EXTBlock as the resistor's poly grown by 0.18 um passed DRC and LVS with rings around the
  resistors in a scratch copy, not adopted yet.

### 9. A schematic fault no longer reached the chain once the bias was drawn
- Symptom: with the start-up slip (Msi's gate on vss) patched into xschem/botla_bias.sch, wake
  stayed at 0.257 us, a pass.
- Cause: once a block has its layout key, the chain simulates its extracted layout; a schematic
  patch changes nothing.
- Fix: the slip is now a patch of layout/botla_bias.tcl (tests/faults/
  startup_gate_grounded_layout.patch), caught by the bias configuration's row bias_current; the
  chain's circuit fault moved to a block still simulated from its schematic (botla_injsw: both tap
  capacitors at C1's size, caught by injsw_ratio: 3.74 at tt).

### 10. Magic in batch: findlabel fails under -dnull
- Symptom: "The box is not in the same coordinate system as the window".
- Fix: the script reads the device cells' .mag files for their terminals instead.

### 11. The receive-mode operating point at ss_cold fell back to ngspice's transient one (R2)
- Symptom: rx_stab at ss_cold: dynamic gmin, true gmin and source stepping failed; mu 0.89 from the
  fallback, with the bench's DC blocks left uncharged.
- Cause: with the detector off, x (the SC stage's input), gm (the memory gate) and seven bias lines
  had only capacitors, gates or off channels on them; a reduced netlist showed that one cap_cmim on
  a floating vdet was enough to break the stepping.
- Fix: the memory and reset switches are driven by NAND(zb, en), so while en = 0 they stay closed
  (gm = s, x = vf), and off-state clamps hold vf and the bias lines; the comparator was rebuilt with
  every inner node clamped. rx_stab converges at every corner without the fallback: mu 1.53 to 1.71.

### 12. The comparator's systematic offset was 1 to 2 mV
- Symptom: comp_offset 1.0 mV at tt, 2.1 mV at ss_hot with an NMOS StrongARM and a balanced preamp.
- Cause: the NAND SR latch sat on o1 and o2 directly; the side whose fall flips it was held back by
  the latch's own feedback capacitance, about 32 mV at the StrongARM input.
- Fix: equal inverters on o1 and o2, then a NOR latch: 0.02 to 0.03 mV.

### 13. The held reference moved with the other input (R3)
- Symptom: vhold moved 65 mV as the inject reading arrived (the preamp's 1 pF PMOS pair on a
  0.25 pF hold capacitor, its common source moving as the pair switched).
- Cause: the held node's charge depended on the other input through the pair's common source.
- Fix: each input drives its own PMOS source follower (400u/2u, 40 uA), so the held node sees a
  fixed source; the comparator's gain follows in two NMOS stages and an NMOS StrongARM.
  hold_step_mv in selftest: 0.25 mV at tt, 4.36 mV at ss_cold (see 18).

### 14. A follower with its n-well at its source let the held input run away
- Symptom: comp_offset's held input recovered in 150 ns from a step on the other input; left
  floating after enable it ran to about 1 V.
- Cause: the gate-to-well capacitance (several pF) of a 400 um^2 PMOS follower is bootstrapped when
  the well is tied to the source; with 0.25 pF of hold capacitor the loop gain is near 1.
- Fix: the followers' n-wells at vdd.

### 15. The held zero level drifted 25 mV after the hold opened
- Symptom: det_read: vhold rose about 25 mV in 300 ns after hold rose in the zero phase; the margin
  read 9 to 30 mV instead of about 6 mV, and the presence check failed with the tone.
- Cause: the comparator's follower bias had 3 pF of gate on a 5 uA diode (tau 120 ns) and was still
  settling 220 ns after enable; the followers' gate charge followed it.
- Fix: 20 uA of comparator bias: margin 5.7 to 6.9 mV over the corners.

### 16. The detector's replica bias and PMOS cascode bias collapsed (R9)
- Symptom: det_headroom at ss_cold: -367 mV (vcp 24 mV, ds 0.26 V, boosters at the rail); -8 mV
  at tt.
- Cause: the Vb replica MNVB sat in triode under its cascode (Vds 66 mV even at tt), so Vb and every
  mirrored current were too high; at ss_cold MPCP could not carry MNCP's current.
- Fix: diode-connected MNVB (its cascode branch removed), 80u/1u signal and replica cascodes, the
  PMOS mirror and its cascodes resized, RCP 290 um, boosters 7u/0.5u. det_headroom 82 / 46 / 17 /
  46 mV at tt / ss_hot / ss_cold / ff_cold: still short of 50 mV at three corners (pending).
- Also: the memory cascode MMC could not be saturated with the memory in weak inversion (it needs
  Vgs(MM) > Vdsat(MM) + Vdsat(MMC) + 0.1 V): MMC removed, MM's drain on s (a diode in the zero
  phase, so always saturated).

### 17. Switch failures of the detector over temperature
- The SC reset loop latched open at ss_cold (vf at 0.63 V in the zero phase, readings -212 mV): with
  V(s) raised to 0.45 V, the OTA's first slew took vf above the level where the NMOS reset switch
  (gate at 1.08 V) conducts. Fix: transmission gates for the reset and memory switches.
- The inject reading fell below the reference at ss_hot (det_read): suspected junction leakage of
  the new PMOS halves, whose n-wells were at vdd, into gm and x at 125 C (x integrates on 40 fF).
  Fix: their n-wells at s and vf.

### 18. A false pass with no tone at ss_cold, and the slow cold corner of the readout
- Symptom: selftest_notone at ss_cold gave pass 1 with an 8-cycle zero phase.
- Cause: on the chip's own bias the detector output takes about 250 ns to come up, so the zero level
  was held while still rising (+30 mV).
- Fix: zero phase of 12 cycles (flag 1.794 us after start). no_tone 0 at every corner.
- Still: at ss_cold the inject reading reaches 515 mV, which takes vdet to about 0.96 V at 1.08 V;
  the comparator's vdet follower clips and its first stage recovers slowly: detector_settle 0.510 us
  against 0.5 us, hold_step_mv 4.36 mV against 1.5 mV (pending).

### 19. Bench slips of the detector's benches
- det_read: `alter ... = $&vddv` fails with "no assignment found": alter takes no vector reference;
  the value goes through a `set` variable first.
- det_headroom: the zero phase's operating point at ss_cold needed the transient fallback; the bench
  reaches it by continuation (the receive-mode operating point, then a DC sweep of det_en and zero).

### 20. One whole-chain run took 17 minutes (R8, DR13)
- Symptom: selftest at tt took 1025 to 1070 s of transient (run_s) with the drawn LNA and bias, trap
  at 10 ps, against the 6-minute budget; 22 such runs in CI would need about 380 CPU-minutes.
- Cause: ngspice spends its time loading the PSP model (15.99 s of 17.66 s on a 60 ns slice, 3
  Newton iterations a time point, steps held at TMAX): Magic extracts each gate finger as a device,
  so the LNA alone brought 120 instances (291 MOS in the chain against about 130 on the schematic).
- Levers, each measured on a 150 ns slice of the tt selftest deck (scratch copies of one run's deck,
  runs side by side on the shared machine):
  - KLU solver (`option klu`): 68.3 s against 70.5 s: 3%, not taken.
  - the LNA as its schematic (4 devices) in place of its 120 fingers: 50.1 s: 29% less. Taken as
    scripts/merge_extracted.tcl: each device's fingers become one instance with m = the finger
    count and the mean junction areas (exact for parallel fingers: rx_ac at tt gave the same gain,
    S11 and balance to all printed digits). Not ng: the kit's model divides its fringe capacitance
    by ng, which took 31% of M1a's gate susceptance away (1.25 against 1.81 mA/V), S11 -2.6 dB.
  - 15 ps in place of 10 ps: 43.7 s against 59.0 s for the merged deck (26% less); tran_accuracy
    stays within 0.07 dB at every corner; 20 ps read 0.19 dB at ss_cold, too near the row.
  - vntol 10 uV and abstol 0.1 nA: 10% fewer Newton iterations, 42.5 s against 47.6 s (11%).
  - a shorter sequence: the detector now settles in 0.11 to 0.27 us at three corners, but the
    zero phase had to grow from 8 to 12 cycles for the no-tone case (18): flag at 1.794 us.
- Result: 402 to 505 s a run with 4 to 10 runs sharing 8 cores (selftest, selftest_edge); the
  6-minute budget is met only on a machine with spare cores, not in a full wave.
- Later, on the mended gain test (commit 655304b): the tt selftest alone on one core of an idle
  machine took 326 s of transient (run_s), 5 min 31 s for the whole `signoff sim` command; 338 to
  366 s a run in CI's wave on 8 cores. Within the 6-minute budget.

### 21. Detector headroom: three attempts after the first mends (R9, row det_headroom)
Starting point, the committed design (`signoff sim signoff/botla.toml det_headroom --corner C`):
82.3 / 45.8 / 17.2 / 46.3 mV at tt / ss_hot / ss_cold / ff_cold (worst MCR / MR2 / MP1 / MP1C),
V(s) - yr 203 / 252 / 124 / 183 mV. Each attempt ran in scratch decks built from signoff's corner
header and a bench's cells with botla_det swapped (the committed netlist reproduced signoff's
figures exactly at all four corners); nothing of them is in the design.
- Attempt 1, a cascode gate bias that rests on no I x R drop: RCP replaced by two stacked PMOS diodes
  (6u/0.5u), the PMOS cascodes widened (64u/0.5u, 32u/0.5u). The PMOS mirror kept at least 72 mV at
  every corner: 82.9 / 45.6 / 18.0 / 77.5 mV; left short: the pairs at ss_hot (46 mV), the OTA tail
  (23 mV) and MCR (36 mV) at ss_cold. A common-gate self-cascode set vcp too high (MP1 negative);
  one long diode only traded MP1 at ss_cold against MP1C at ss_hot (their sum about 86 mV).
- Attempt 2, the bias diode's overdrive lowered and the operating points re-balanced (MPD 32u/1u
  with its copies 4x, MAT 80u/1u, boosters 5.5u, RSM 8.27 kohm, MP1/MP2 24u/1u, MA1/MA2 240u/0.3u,
  the diodes of attempt 1 at 9u/0.5u): 72.9 / 59.7 / 58.9 / 62.2 mV and V(s) - yr 240 / 289 / 153 /
  223 mV, the row and R9's 150 mV met at every corner; but det_read at ss_cold then read +24.4 mV
  with no tone (cmp_pre_notone 1: a part with no tone would pass), against -15.2 mV committed.
- Attempt 3, finding what broke the readings: a 320u/4u tail (1280 um^2 of gate on pb, fed by a
  20 uA diode, still settling when the zero phase ended) broke them even at tt (+126 mV with no
  tone); at 80u/1u tt was right again (-6.3 mV). The cascode bias is not the cause (attempt 2 with
  RCP put back still read +30.1 mV at ss_cold), yet attempt 1 alone also failed at ss_cold
  (reference -7.3 mV, presence not seen). Left to split: RSM, the boosters, MP1/MP2, MA1/MA2.
- Result: the committed 17.2 mV at ss_cold stays the best safe figure; the row stays pending.
  Lesson: every headroom change runs det_read at ss_cold, not det_headroom alone.

### 22. The held reference, the detector's settling and the comparator's error (rows hold_step, detector_settle, comp_error)
After the first mends three rows of the project's own and one locked row still missed one corner
each: hold_step 4.36 mV and detector_settle 0.510 us at ss_cold (selftest), comp_error 1.69 mV at
ff_cold (comp_offset). The attempts below ran in scratch copies of signoff's run decks (its corner
header and cells, one device changed at a time; the unchanged deck gave signoff's figures), then
the chosen design through `signoff sim` at every corner.
- The first diagnosis was wrong. It blamed the comparator's vdet follower, clipping when the
  inject reading takes vdet to 0.96 V at 1.08 V. The ss_cold selftest waveform shows otherwise:
  vhold stays flat within 0.5 mV after hold rises.
  - Where hold_step came from: vhold was still 13 mV behind vdet two cycles before hold rose. The
    hold transmission gate (1u/2u) drives CH plus the comparator follower's gate, about 1.9 pF; at
    ss_cold, mid-rail and 1.08 V its time constant was about 60 ns.
  - Where the settling tail came from: the detector itself. vdet followed vf within 0.3 mV from
    300 ns on, and vf crept up with the summing node s, time constant about 145 ns. Meanwhile
    the OTA's tail lost its saturation as s rose by 0.14 V during the inject reading
    (tl - vf 56 mV at the end).
- Attempt 1, hold and readout switches 4x (MH 4u, MHP 8u, MDD 4u, MDDP 8u, dummies alike):
  - ss_cold: hold_step 1.35 mV, detector_settle 0.506 us, gain error 0.47 dB (was 0.68).
  - Kept. At the other corners hold_step is 0.15 / 0.99 / 0.42 mV (tt / ss_hot / ff_cold).
- Attempt 2, less SC gain at every corner (C1 13 um -> 12 um), on top of attempt 1:
  - ss_cold: detector_settle 0.542 us, worse. The tail is s's, and the reading is smaller.
  - Not kept.
- Attempt 3, the OTA's input pair narrower, so the summing node carries less gate (on top of
  attempt 1), at ss_cold:

  | MA1/MA2 | settle (us) | hold_step (mV) |
  |---|---|---|
  | 160u (attempt 1) | 0.506 | 1.35 |
  | 120u | 0.448 | 1.55 |
  | 100u | 0.422 | 1.69 |
  | 80u | 0.396 | 1.87 |
  | 40u | 0.364 | 2.43 |

  - The larger, faster reading is still rising when hold rises. The charge that vhold takes
    from vf when the hold switch closes at the start of the reference phase has to be restored
    by the OTA, so the rise shows in hold_step.
  - A wider OTA tail made it worse. MAT 2x: settle 0.688 us, hold_step 0.76 mV. 120u with MAT
    1.25x: 0.517 us, 1.17 mV. The higher tail current raises tl, and the tail leaves saturation
    sooner.
  - Kept: MA1/MA2 140u/0.3u. With the comparator mend below (signoff's selftest, tt / ss_hot /
    ss_cold / ff_cold):
    - detector_settle 0.143 / 0.236 / 0.479 / 0.095 us;
    - hold_step 0.21 / 1.04 / 1.45 / 0.39 mV;
    - gain_inferred 0.36 / 0.63 / 0.42 / 0.19 dB;
    - no_tone 0 and det_read's presence check right at ss_cold.
  - Both ss_cold margins are thin (21 ns, 0.05 mV).
  - Cost: the OTA tail's margin in the zero phase at ss_hot. det_headroom there falls from
    45.8 mV (the replica pair) to 39.4 mV (MAT). That row was already missed at ss_hot and stays
    pending (21).
- comp_error at ff_cold: the held input carried a per-cycle wave of 6 to 10 mV. The StrongARM's
  input devices kick b1 and b2 by about 1 V each clock onto their 20 kohm loads. The kick goes back
  through MB and MA to the followers' sources, and the held input follows its follower's source
  through the gate capacitance, which dominates the held node. Once the other input steps by
  0.5 V, the wave's shape changes, and the bench's reading 9.4 ns after the last clock moved by
  0.71 mV. The held-input step in comp_offset at ff_cold, by attempt:

  | attempt | held-input step (mV) |
  |---|---|
  | A, cascodes on MB1/MB2 (gates at vdd) | 0.72 (the wave before the step fell from 6.2 to 1.3 mV, but not after it) |
  | B, 0.1 pF MIM on b1 and b2 | 0.56 |
  | A + B | 0.57 |
  | D, 0.2 pF on b1 and b2 | 0.48 |
  | A + D | 0.48 |

  - Kept: D (CB1, CB2). comp_error is 1.09 / 0.99 / 0.97 / 1.37 mV at tt / ss_hot / ss_cold /
    ff_cold, and 1.21 mV at the ff_cold_wcs crossing. The kick and the offset fell too: kick
    0.31 mV at ff_cold (1.74), offset 0.018 to 0.026 mV.
- Found on the way by the model's block run (idd with rx_en = 0): the comparator drew 102 uA while
  disabled at tt. MOFPT2 clamped pt2 to vss, while a1 and a2 rest at vdd through RA1 and RA2 with
  the first stage off, so MB1 and MB2 were fully on and RB1 and RB2 each drew about 50 uA. Fix:
  MOFPT2 a PMOS clamping pt2 to vdd. Receive power at tt is now 6.05 mW (was 6.17). rx_stab at
  ss_cold converges without the transient fallback (mu 1.53).

### 23. The comparator's error at ff_cold against B4's 1.2 mV (row comp_error)
comp_error was 1.09 / 0.99 / 0.97 / 1.37 mV at tt / ss_hot / ss_cold / ff_cold and 1.21 mV at
ff_cold_wcs, against B4's 1.2 mV. The held-input step was most of the excess (0.47 mV at ff_cold).
The attempts ran in a scratch copy of signoff's ff_cold run deck of comp_offset: its cells, run 3
alone (the held input while the other input steps by 0.5 V), one change at a time. The unchanged
deck gave 0.47 mV, as signoff did.
- Symptom: the held input, read 9.4 ns after each clock edge, moved three ways:
  - It dipped 1.3 mV as the other input stepped. It then recovered with a time constant of about
    150 ns. That is the pace of pt: MA1 runs in triode once fp has risen 0.4 V, and its channel
    (800 um^2 of gate) sits on a1 = pt behind RA1.
  - It carried a per-cycle wave of 3.6 mV (0.8 before the step). MB1 is in triode too and passes
    the StrongARM's kick on b1 to a2 (40 mV a cycle, 8 before the step). MA2's gate-to-drain
    capacitance hands it to fn, and MFN's gate hands it on to the held input.
  - It drifted by 0.3 mV/us even with no step (run 3 with the step taken out: 0.29 mV over the
    bench's 1 us). Cause: MFN's gate tunnelling current, 0.51 nA at ff_cold (400u/2u at 40 uA,
    Vsg 0.445 V), on about 1.8 pF. The hold switch's leakage is only 2 pA.
- Attempts, held-input step at ff_cold (mV):

  | change | step |
  |---|---|
  | none | 0.47 |
  | 0.3 pF MIM on a1 and a2 (CA) | 0.37 |
  | 1 pF MIM on fp and fn (CF) | 0.35 |
  | CA + CF | 0.29 |
  | StrongARM input pair 4u, not 8u | 0.38 |
  | followers 200u/2u | 0.61 (less gate current, but far less capacitance on the held node) |
  | followers 400u/1u | 0.45 |
  | followers 800u/1u (same area and Pelgrom sigma as 400u/2u; Vsg 37 mV lower, gate current 0.30 nA) | 0.34 |
  | followers 800u/1u + CA + CF | 0.24 |
  | the same with CF 36 um (2 pF), on signoff's netlist with MFTP/MFTN in 4 fingers | 0.27 (0.30 with 1 pF) |

- Attempt kept first: followers MFP/MFN 800u/1u, with CA1/CA2 (14 x 14 um) and CF1/CF2 (26 x
  26 um). A 2 pF CF gained only 0.03 mV for twice the area.
  - On the way, MFTP/MFTN (32u) and MCBP (16u) were split into 8 um fingers (ng 4 and 2). Before,
    each was one finger beyond the kit's 10 um model range.
  - `signoff sim signoff/botla.toml comp_offset` on the schematic (runs
    /work/run_comp/s1.comp_offset.C) gave comp_error 1.002 / 1.025 / 1.002 / 1.175 mV at tt /
    ss_hot / ss_cold / ff_cold, and 1.110 mV at ff_cold_wcs.
  - It failed the whole chain. selftest gave hold_step 1.72 mV at ss_cold and 0.45 mV at tt
    (`signoff sim signoff/botla.toml selftest --corner C --samples 0`, runs
    /work/run_comp/s1.selftest.C).
- The unchanged schematic also misses hold_step at ss_cold: 1.63 mV on the chain as it is now.
  The 1.45 mV in the README is from the run of 655304b, before ctune was re-centred (0587b23).
  The attempts below ran in scratch copies of signoff's ss_cold selftest run deck, with the
  comparator's subcircuit edited and the project's scripts/selftest_post.tcl after it.

  | comparator | hold_step (mV) |
  |---|---|
  | as committed before (400u/2u; MFTP/MFTN and MCBP one finger each) | 1.63 |
  | the same with MFTP/MFTN and MCBP in 8 um fingers | 1.90 |
  | that with CA and CF | 1.98 |
  | followers 800u/1u, fingered sources | 1.68 |
  | the same with CA and CF | 1.72 |
  | followers 800u/1u, CA, CF, sources one finger each | 1.61 |
  | the same without CF | 1.58 |
  | followers 800u/1u, CA, CF, fingered sources at 1:1 (20 uA) | 1.57 |
  | followers 400u/1u, CA, CF, fingered sources at 1:1 (20 uA) | 0.26 |

  - Cause 1: with MCBP and MFTP one finger each (16 and 32 um), the 2:1 copy of MCBP's 20 uA gave
    24.4 uA at ss_cold, not 40 uA (39.7 uA in 8 um fingers). The followers had in effect been
    running at 24 uA. Splitting them into fingers raised their current, their Vsg and their gate
    current.
  - Cause 2: the hold. hold_step is mostly vhold still settling when hold rises. When the hold
    switch closes, vhold starts about 42 mV below vdet, and it has 125 ns to follow vdet through
    the switch. Its charge is shared with the comparator's held-input gate, and vdet dips 11 mV
    while the detector's OTA makes up that charge. At ss_cold, a 400 um^2 follower gate settles
    within that window, and the 800 um^2 gates, at either L, do not.
- Kept:
  - followers MFP/MFN 400u/1u;
  - MCBP 32u/4u in 4 fingers, equal to MFTP/MFTN, so the followers run at about 20 uA (gm/I of the
    sources 7.8/V at tt, under the 10/V of the hand sum);
  - MB1/MB2 80u/1u;
  - CA1/CA2 and CF1/CF2.
  - Gate current of each follower: 0.15 nA at ff_cold.
  - The smaller followers raise the hand sum's follower term from 0.110 to 0.156 mV. MB at 80u
    lowers the second pair's term from 0.145 to 0.103 mV. 3 sigma is 0.86 mV (was 0.85), and the
    bench's header and sum say so.
  - Held-input step at ff_cold, same scratch deck: 0.28 mV with MB at 40u, 0.24 mV with 80u,
    0.29 mV with 80u and without CA.
- Result on the schematic (commit 720decf; `signoff sim signoff/botla.toml comp_offset --corner C
  --schematic`, runs /work/run_comp/s2.comp_offset.C):

  | | tt | ss_hot | ss_cold | ff_cold | ff_cold_wcs |
  |---|---|---|---|---|---|
  | comp_error (mV) | 0.950 | 0.981 | 0.910 | 1.124 | 1.045 |
  | held-input step (mV) | 0.046 | 0.084 | 0.007 | 0.212 | 0.137 |
  | offset (mV) | 0.040 | 0.034 | 0.038 | 0.042 | 0.040 |

  - ff_cold_wcs ran from a scratch copy of signoff/botla_cross.toml with comp_offset added.
  - In the whole chain with every block a schematic (`selftest --schematic --samples 0`), pass_flag
    is 1 at tt and ss_cold, hold_step 0.17 / 0.08 mV. rx_power at tt is 6.05 mW.
  - In the chain as signed off (drawn LNA and bias), with this comparator as a schematic (the
    scratch ss_cold run above), hold_step is 0.26 mV and detector_settle 0.485 us at ss_cold.
  - Cost: at ss the offset rose from about 0.02 to 0.04 mV. The a pole is slower (20 kohm x
    0.8 pF), so the comparator lags the bench's 2 mV/us ramp. The extra MIM area is about
    1,750 um^2.
  - What is left at ff_cold is mostly the held input's drift: the gate current of a thin-oxide
    follower on a floating node. A thick-oxide follower would have no tunnelling current, but its
    Vsg at ss_cold and 40 uA is 0.70 V (the thin-oxide one's 0.46 V). With vhold at 0.4 V, that
    puts its source above the 1.08 V supply.

### 24. The comparator drawn (layout/botla_comp.tcl)
- First floor plan: the five 77 um resistors stood upright in a band of their own below the first
  pair. The band was 80 um tall and mostly empty: the cell was 264 x 181 um, with about 40% of it
  bare.
  - Fix: each resistor is four 19.25 um segments in series, their tops and bottoms joined on
    tracks of their own. LVS merges the series segments. The three more pairs of contact heads
    add about 1% to each resistor, alike on both sides.
  - The load pairs sit common-centroid, B1 A1 A2 B2 B2 A2 A1 B1, twice.
  - DRC and LVS were clean at the first build of each floor plan (`signoff run
    signoff/botla_comp.toml --only drc,lvs`).
- The first extracted comparator failed comp_error at every corner
  (`signoff sim signoff/botla.toml comp_offset --corner C`, the chain on the merged extraction;
  runs /work/run_comp/e2.comp_offset.C):
  - tt 12.7 mV, ss_hot 14.3 mV, ff_cold 10.7 mV;
  - offset 5.0 / 7.1 / 2.7 mV, held-input step 6.6 / 6.2 / 7.0 mV;
  - at ss_cold the transient stopped on "timestep too small".
  - Cause: the wiring's coupling. The tracks of a channel and the trunks lay in the order their
    nets were first met:
    - inn's track ran beside inp's (11.8 fF), so inp's 0.5 V step moved the floating held input
      by about 5 mV;
    - b1, b2, a1, fn and cbp lay beside ck, clk, o1, o2 and o1b (15 to 24 fF each);
    - o1 and o2 differed by 20 fF each to ck, clk and enb.
  - Fix 1: in every channel, the analog nets apart from the logic, with the channel's supply as a
    shield between them and between inp and inn. Result (runs e3.comp_offset.C): inp to inn
    0.44 fF, every analog-to-logic coupling under 1 fF but cbp to qn (6.7 fF). comp_error was
    still 3.43 mV at tt and 2.54 mV at ff_cold: offset -2.2 and -1.1 mV, held-input step 0.40
    and 0.57 mV.
  - Cause of the rest: the pairs' tracks and trunks had unlike neighbours. b1 lay beside cbn and
    b2 beside vdd; x1 beside o2, x2 beside o2b. Their lengths also differed: the mirrored MIMs and
    the A B B A rows end with one side's unit, so one net of each pair reached further.
  - Fix 2: each matched pair (b, a, f, in; o1b/o2b, o, x) mirrored about a shield track, with
    shields outside it (S b1 a1 fp inp S inn fn a2 b2 S), and both tracks of a pair cut to the
    same length. The trunks are ordered the same way, with shield trunks of vss and vdd. The
    pairs' total wiring capacitances now agree within 1% (a1 340 fF, a2 336 fF; o1 200.4 fF, o2
    200.6 fF).
  - With that, comp_error is met at ff_cold (1.062 mV) and ss_hot (1.047 mV) (runs e4).
- The kickback run then stopped at tt and ss_cold with ngspice's "timestep too small" at a clock
  edge (46.9 ns; "trouble with node vdd#branch").
  - It stopped on signoff's flat extraction as well as on the merged one. It still stopped with
    the clock nets between shields, which took away clk's 42 and 44 fF to clkb and ck.
  - Scratch copies of the tt run deck, run 2 alone, to 120 ns:
    - without the wiring capacitors: passed;
    - without either half of the vdd capacitors: passed;
    - with trap in place of gear: passed;
    - with gear at maxord 2, or with abstol 1e-11: stopped;
    - with 5 ps in place of 10 ps steps: passed.
  - Cause: a fragile step at the clock edge under gear at 10 ps, not one element.
  - Fix: comp_offset's run 2 in 5 ps steps. Its kick figures are 0.002 to 0.02 mV either way.
- Result on the drawn comparator, the chain simulating its merged extraction (commit f9178b4;
  `signoff sim signoff/botla.toml comp_offset --corner C`, runs /work/run_comp/e5.comp_offset.C):

  | | tt | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|---|
  | comp_error (mV) | 1.001 | 1.052 | 0.981 | 1.065 |
  | held-input step (mV) | 0.040 | 0.098 | 0.021 | 0.157 |
  | offset (mV) | 0.095 | 0.086 | 0.086 | 0.036 |
  | kick_diff (mV) | 0.006 | 0.008 | 0.014 | 0.011 |

  - selftest on the same chain (`signoff sim signoff/botla.toml selftest --corner C --samples 0`,
    runs e5.selftest.C):
    - pass_flag 1 at tt and at ss_cold;
    - hold_step 0.16 / 0.40 mV;
    - detector_settle 0.146 / 0.485 us;
    - gain_inferred 0.13 / 0.27 dB.
- At two crossings (scratch copy of signoff/botla_cross.toml with comp_offset added; runs
  /work/run_comp/e5x.comp_offset.C), extracted:
  - ff_cold_wcs 1.082 mV;
  - ff_hot_lv 1.163 mV (doc/crossings.md has 1.375 mV for the earlier schematic).
- `signoff run signoff/botla_comp.toml -j 2` (commit a253ef6) ends SIGNOFF PASS:
  - DRC clean, LVS matched;
  - cell 41,257 um^2 (270 x 153 um, with the clock nets' shields);
  - comp_error on signoff's own (unmerged) extraction: 1.001 / 1.052 / 0.981 / 1.065 mV at tt /
    ss_hot / ss_cold / ff_cold, as on the merged one.
  - It took 33 minutes with two corners at a time; each corner's comp_offset on the 312-finger
    netlist ran about 16 minutes with another job beside it.

## The sequencer's self-checking bench

### 1. The sequencer's bench missed unknown outputs under Icarus
- Symptom: while benches/seq_tb.sv was first written, a phase check built on `$isunknown` let a
  vector with an unknown bit through under Icarus Verilog 13.
- Cause: not isolated. A short check afterwards (`$isunknown` on a 6-bit part-select holding an x,
  then a z) read right, so the operand form that misread was not found again.
- Fix: the reduction `(^v) === 1'bx`, true for any x or z bit, in every unknown-output check of the
  bench; scripts/seq_tb.tcl fails a log that lost an unknown-output line (tests/test_seq_tb.tcl).

## The injection ratio at the crossings

### 1. injsw_ratio missed its 2% at two crossings
- Symptom: `make crossings` on the mended gain test: injsw_ratio 4.873 at ss_cold_hv and 4.886 at
  ff_cold_wcs, against 4.9 to 5.1 (4.931 to 4.992 at CI's corners; 5.06 at ff_hot_lv).
- Cause: the two paths' transfers move together but not alike over process, supply, temperature
  and MIM: the reference path 0.649 to 0.705 V/V, the inject path 0.128 to 0.144 V/V, through the
  switches' resistance and the detector's input capacitance in the tap. Their ratio spans almost
  the whole +-2%, and C2 had been centred on CI's four corners only, about 0.6% under the centre
  of the extremes.
- Attempts (injsw_ratio at CI's four corners and the four crossings, `signoff sim` each):
  - C2 10.64 -> 10.72 um: 4.907 (ss_cold_hv) to 5.105 (ss_hot_bcs): ss_hot_bcs now over.
  - C2 10.705 um (174 fF): 4.9007 (ss_cold_hv) to 5.098 (ss_hot_bcs); CI's corners 4.959 to 5.020,
    tt 4.970. Kept. The crossings' margins are under 0.1%: the spread itself, not the centre, is
    what a wider margin needs (a smaller share of switch and detector capacitance in the tap,
    which costs C1 and so the LNA's load).

### 2. The drawn divider raised the ratio by 0.04
- Symptom: with botla_injsw extracted in the chain (C1 and C2 as 4.77 um units, the schematic's
  estimated wire loads dropped), injsw_ratio read 4.998 to 5.081 at CI's corners and 5.090 at
  ss_hot_bcs and ff_hot_lv (`signoff sim` of injsw_ratio at the eight corners), against 4.958 to
  5.047 on the schematic with its estimates.
- Cause: the drawn tap carries more fixed capacitance than the estimate (the TopMetal1 column
  lines and TopMetal2 exits over the array), so the inject path's share fell by about 1%.
- Fix: the unit cap from 4.77 to 4.92 um in the schematic and the layout script alike: 4.944
  (ss_cold_hv) to 5.034 (ss_hot_bcs), 4.947 to 5.022 at CI's corners (extracted injection
  switch; detector and comparator still schematics).

### 3. The drawn detector's inputs raised it again
- Symptom: with botla_det drawn as well, injsw_ratio read 4.992 to 5.094 over CI's corners and
  the crossings (unit 4.92 um; 5.094 at ss_hot_bcs and ff_hot_lv).
- Cause: the detector's input wiring, 15.6 fF at inp_sw and 12.5 fF at inn_sw, sits in the taps.
- Fix: the unit cap 5.02 um: 4.945 (ss_hot) to 5.042 (ss_hot_bcs); tt 4.988, ss_cold 4.952,
  ff_cold 5.037, ss_cold_hv 4.950, ff_hot_lv 5.041, ff_cold_wcs 4.952 (extracted injection switch
  and detector, comparator schematic). The block's own row (injsw_alone) stands the detector's
  input in as 115 fF and 8.9 kohm a side, the load with which it gives the chain's 4.99 at tt:
  the drawn inputs are not alike (133 and 127 fF), and the chain reads its ratio at the gates.

### 4. The detector's schematic back in the chain: the unit back to 4.92 um
- The drawn detector missed hold_step at ss_hot in the chain (the whole run of commit 622f7b0:
  1.77 mV), so the chain simulates its schematic again (signoff/pending, botla_det_in_chain), and
  the unit cap is 4.92 um as for that load: 4.981 / 4.948 / 4.954 / 5.023 at tt / ss_hot / ss_cold
  / ff_cold (injsw_ratio, `signoff sim`).

## The receive match at the crossings (R12) and the cascode node's coupling (R14)

### 1. S11 and NF missed at ss, 1.08 V, 125 C with bcs passives
- Symptom: with ctune 13.1 um, rx_ac gave S11 -6.14 dB and rx_noise NF 5.59 dB at the crossing
  ss_hot_bcs (`signoff sim crossings/botla_crossings.toml rx_ac --corner ss_hot_bcs`), against
  -7 dB and 5.5 dB; ff_hot_lv read -7.30 dB and 5.49 dB.
- Cause: the two ends of the narrow match are hot with the MIM at -10% (bcs) and cold with it at
  +10% (wcs), not the two cap corners at CI's temperatures. The hot end also has the most noise:
  at ss_hot_bcs the balun model's losses make about 60% of the output noise (substrate resistor at
  s3 18%, windings 26%) and the LNA's devices about 10% (a scratch `.noise` of the run deck, each
  device's share at 2.44 GHz), so a detuned noise match there costs NF directly.
- Fix: ctune 13.3 um, centred between those two ends. Greatest S11 and NF at the eight corners
  (rx_ac, rx_noise; extracted LNA and bias, the gain-test blocks as schematics):

  | corner | 13.1 um S11 / NF (dB) | 13.3 um S11 / NF (dB) |
  |---|---|---|
  | tt | -12.63 / 3.64 | -11.62 / 3.48 |
  | ss_hot | -11.98 / 4.38 | -10.91 / 4.22 |
  | ss_cold | -9.57 / 2.46 | -8.58 / 2.34 |
  | ff_cold | -9.10 / 3.25 | -10.91 / 3.09 |
  | ss_cold_hv | -9.74 / 2.43 | -8.71 / 2.31 |
  | ff_hot_lv | -7.30 / 5.49 | -8.46 / 5.28 |
  | ff_cold_wcs | -7.84 / 2.38 | -7.16 / 2.26 |
  | ss_hot_bcs | -6.14 / 5.59 | -7.16 / 5.37 |

  13.6 um gave -6.30 dB at ff_cold_wcs. The crossings' short rows now run in CI in a configuration
  of their own (signoff/botla_cross.toml: gain, S11, NF, mu and the injection ratio at the four
  crossings).

- Later, with the drawn injection switch in the chain (its C1 of 150 fF a side now loads the LNA
  outputs), S11 at ss_hot_bcs fell to -7.02 dB at 13.3 um (ff_cold_wcs -7.43 dB), and the gain at
  tt from 24.09 to 23.59 dB. ctune 13.4 um gave -7.11 dB at ff_cold_wcs and -7.58 dB at ss_hot_bcs;
  13.35 um, kept, gives -7.27 and -7.29 dB (rx_ac, `signoff sim signoff/botla_cross.toml`), with NF
  5.31 dB at ss_hot_bcs and 3.44 dB at tt (rx_noise).

### 2. The cascode node couples to the output (R14): cost measured
- Symptom: the merged extraction of the drawn LNA holds 31.4 fF from da to outp and 32.8 fF from
  db to outn.
- Cause: most of it is the cascode device's own finger-to-finger capacitance. One bare 6-finger
  unit of the kit's generator (w 4 um, L 0.13 um, as drawn in the LNA), extracted alone by Magic,
  shows 1.13 fF between each pair of neighbouring source and drain columns, with full_metal 1 and
  0 alike; M2's four units a side have 24 such gaps, 27.1 fF, leaving about 4 fF to the wiring.
  The capacitance grows with the device's total width, not with its finger count, so no routing
  takes it away.
- Cost: in a scratch copy of the merged netlist, those two capacitances moved from outp (outn) to
  vss, ctune 13.6 um, at tt / ss_hot / ss_cold / ff_cold: gain 23.63 / 21.80 / 22.37 / 24.94 dB
  against 23.73 / 21.85 / 22.35 / 25.13 with them (the coupling adds up to 0.19 dB), NF within
  0.01 dB, S11 -10.76 / -10.09 / -8.02 / -11.02 against -10.07 / -9.47 / -7.37 / -10.49 dB (it
  costs 0.5 to 0.7 dB of S11), mu 1.71 / 1.62 / 1.62 / 1.81 against 1.62 / 1.54 / 1.53 / 1.71.
  Every row keeps its margin with it; the layout is left as it is.

## The drawn detector (layout/botla_det.tcl)

Each entry: symptom, cause, fix, with the run that showed it. Capacitances are from signoff's
extraction of the layout (`signoff extract signoff/botla_det.toml`, capacitance only); chain
figures are from `signoff sim signoff/botla.toml BENCH --corner tt` with the drawn detector, the
detector alone from a scratch copy of benches/det_alone.sp on the merged extraction.

### 1. DRC on the first drawing
- EXTB.b (14): a resistor chain's last segment sat 0.6 um from the next item, the device gap,
  not the 1.5 um that EXTBlock needs. Fix: 1.5 um after every resistor chain.
- TM1.a (4): at the 2.5 um MIMs (CK, CKD) a 2 um TopMetal1 strap set 0.6 um off the centre left a
  0.65 um sliver beside the top-plate contact. Fix: straps centred and no wider than the contact.
- M1.b (2), M1.d (4): on the 0.25 and 0.35 um dummies (MRSD, MSWD) the widened gate pad sat
  0.16 um from the source and drain Metal1, and the kit cell's source and drain pads are 0.06 um2.
  Fix: a 0.6 x 0.16 um gate pad, and one Metal1 bridge joining source and drain (both on one net).
- M1.b (16) after the end vias of entry 4: a Via1 pad 0.15 um from the column's end reached
  0.115 um from the gate contact. Fix: the via 0.22 um inside the column's end; fingers under
  1 um keep the kit's vias.

### 2. The four gates saw unequal wiring (DR5)
- Symptom: gs1, gs2, gr1, gr2 carried 22.9, 20.4, 19.5 and 15.3 fF of wiring, with 6.1 fF gs1-gr1,
  6.2 fF gs2-gr2 and 5.4 fF gr1-gs2 (first drawing, 4966acb).
- Cause: the four gate tracks ran side by side 0.3 um apart across the 55 um cap row, each over
  its own span (CS1A to CS1B, CS2A to CS2B, and so on).
- Attempt 1: vss shields between them and one common span: 26.8 to 28.4 fF each, 23.3 to 23.6 fF
  of it to vss. The reading of the detector alone fell to 68% of the schematic's (12.4 against
  23.3 mV, 10 mV differential tone at tt): the shields cost 0.4 fF/um, and the gates' attenuation
  enters squared.
- Fix: the same common span, unshielded, the tracks 1.5 um apart: 14.7 / 15.0 / 15.0 / 13.1 fF,
  the largest gate-to-gate term 3.4 fF (gr1-gs2, most of it between neighbouring quad fingers).
  The gates' tone is 89% of the schematic's (6.13 against 6.89 mV peak to peak on gs1).

### 3. The chain's readings railed with the first drawing
- Symptom: det_read at tt read -423.5 mV for the reference (vdet at the bottom rail), selftest at
  tt gave pass_flag 0 with read_ref_mv -419 (52b4e23).
- Cause: the memory gate gm's track ran 120 um beside zb's in the OTA row's gate channel, 21.9 fF;
  zero's fall kicked gm by tens of mV. The summing node carried 208 fF of wiring, most of it from
  Metal4 trunks 0.6 um apart (s-ds 29.4 fF, s-gm 28.6 fF).
- Fix: the memory and reset switches at the OTA row's near end, shield tracks between the OTA
  row's signal tracks, trunks 1 um apart with vss or vdd between sensitive ones: gm-zb 0.22 fF,
  s-ds 6.3 fF.

### 4. The held reference followed vf through the kit's MOS cells (hold_step)
- Symptom: selftest at tt hold_step_mv 2.34 (c6c7bc6, schematic 0.21 in README), with vf-vhold
  4.9 fF extracted; moving the tracks changed it by 0.2 fF.
- Cause: the kit's cell draws Metal1 and Metal2 over the whole source and drain columns, 0.25 um
  apart at L = 0.13 um. MH (4u) and MHP (8u) alone, extracted bare, couple their columns by
  3.9 fF (1.7 fF with Metal1 alone). vf moves by the inject reading (about 220 mV at tt), so vhold
  moves by 4.9 / 270 of it.
- Fix: the switch row with no Via1 or Metal2 along its columns (viasrc, viadrn 0), one Via1 at
  each column's end and the stub from there, vhold and vdet on the channel's top track under
  their caps: vf-vhold 2.75 fF, hold_step 1.66 mV at tt (e6e34d2), 1.16 mV (d02c45b).

### 5. A reading offset after the zero phase (no-tone check)
- Symptom: det_read at tt (e6e34d2): pre_notone_mv +0.06 and cmp_pre_notone 1, a false presence
  (schematic -6.01); selftest gain_error_db 1.48 (0.32 in README). The detector alone read
  -7.75 mV with no tone (schematic -1.07).
- Cause, in two parts. First, the wiring's coupling from the switch drives onto the held nodes
  did not cancel: on x, rising drives (zb, zzb) less falling (zz) +0.127 fF, on gm -0.043 fF; the
  Metal1 bridges of entry 1 added 0.116 and 0.077 fF (extracted with and without them). Second,
  the zero logic sat at the top of the cell, and zz, zzb and zb carried 65, 48 and 64 fF of wire
  (15.6 fF of it zz to zzb, a Miller load), so the reset switch's NMOS and PMOS opened 2 to 3 ns
  apart while vf moved, and the half-size dummies no longer matched the charge each side took.
- Fix: trim tracks (zz beside x, zb beside gm, lengths set from the extraction) leave under
  0.01 fF net on either; the zero logic in the OTA row beside the switches, its trunks nearest the
  rows, zz, zzb and zb on shielded tracks, the OTA row's channels at 0.8 um: zz 45, zzb 29 fF.
  The detector alone with no tone: -7.75, -4.2, -2.1 mV before the merge of the 4x reset switch
  (schematic -1.1), -4.5 mV after it (schematic -2.3).

### 6. The inject reading fell short of the reference (gain_error_db)
- Symptom: selftest at tt gain_error_db 1.45 (inferred 23.43 dB against 24.88 dB of RF gain) with
  hold_step 0.42 mV (5cab227); det_read read the +0.75 dB inject as 1.02 times the reference
  (schematic 1.18).
- Cause: inp_sw and inn_sw carried 30.9 and 22.9 fF of wiring, most of it their shielded tracks
  across the 100 um input row (and inn_sw beside vbn, 7.3 fF). The tap's total is 5 C1 with the
  detector's input in it, so the inject path lost about a fifth, unequally on the two sides,
  while the reference path, driven through the reference switch, did not.
- Fix: the inputs' tracks 1.5 um apart over one common span, vss between them: 15.7 and 14.1 fF;
  selftest at tt gain_error_db 1.23, hold_step 0.45 mV (881e564; schematic detector 0.13 dB,
  0.42 mV). Then 3 um apart without shields: 15.6 and 12.5 fF. The rest is entry 7.

### 7. The injection ratio and the reading with the drawn detector (open)
- Symptom: injsw_ratio 5.163 / 5.188 / 5.136 / 5.226 at tt / ss_hot / ss_cold / ff_cold with the
  drawn detector (schematic detector 4.972 at tt), against 4.9 to 5.1. The reading of a 10 mV
  differential tone at the inputs (det_alone, `signoff run signoff/botla_det.toml`, final
  layout): 11.63 / 19.48 / 16.94 / 11.32 mV against 15 mV; the schematic reads 15.64 / 13.98 /
  30.77 / 15.04 mV (`signoff sim signoff/botla_det.toml det_alone --schematic`).
- Cause: the inputs carry 15.6 and 12.5 fF of wiring on the injection taps (resistor heads and
  jumpers of RLP and RLN, the MIMs' bottom plates, the tracks); the taps hold 5 C1 with the
  detector's input in them, so the inject path loses about 4%. Tracks 3 um apart without shields
  changed the inputs' wiring by under 1 fF: most of it is in the devices. The gates' wiring (13 to
  15 fF each, a fifth more load beside the 78 fF of coupling) takes about a fifth of the reading
  at both paths alike.
- Not mended: botla_injsw's C2 has to give up the detector's added input capacitance, and the
  reading needs its margin back in the schematic (at ss_hot it misses before layout); both rows
  are on signoff/pending.

### 8. Run time of the chain with the drawn detector
- Symptom: selftest's run_s 446 to 587 s at tt over the drawn layouts against 326 s with the
  schematic detector (the same commit, scratch configuration without the detector's layout
  key), the detector alone 45 s against 24 s.
- Cause: the extraction's 770 coupling capacitors (the merged detector; the LNA and the bias have
  70 each) and the per-segment resistors.
- Not mended: listed on signoff/pending (R8's 6 minute budget for one whole-chain run).
