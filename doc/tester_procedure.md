# BOTLA gain test: tester procedure

This is how a production tester runs BOTLA's built-in gain test. It applies one CW tone to the
antenna pin and reads one flag. The design and its figures are in `doc/datasheet.md`. Every figure
below names the run that made it. Figures marked (transistors) come from the whole CI run of commit
3a610d2 named in the datasheet: LNA, bias, injection switch and comparator extracted, the detector
schematic, the sequencer co-simulated from its RTL. Figures marked (model) come from the
real-number model's sweeps (`make sweeps`, `doc/decision_sweep.md`), whose parameters were fitted
on the earlier design of commit c6b36c9 and were not remade for this one.

## What the test decides

The test compares two readings of one square-law detector:
- the antenna tone itself (reference path);
- the LNA's differential output through a 5:1 capacitive divider (inject path).

The flag is 1 when the inject reading exceeds the held reference reading in at least 9 of 16
comparator samples, and a tone was seen at all (presence check). The decision point is set by the
divider, not by the tone level:

    gain at the decision point = 20 log10(5) = 13.98 dB (pin to differential LNA output)

- Measured decision point (model, `doc/decision_sweep.md`): the flag flips between 13.85 and
  14.06 dB over the four corners.
- Decision rows (transistors, rows decision_low and decision_high):
  - a part whose gain is set to 12.5 dB fails at every corner;
  - one set to 15.5 dB passes at every corner.
- A BOTLA at its own gain is 21.6 to 25.0 dB over the corners (least over 2.40 to 2.48 GHz),
  7.5 dB or more above the decision point (row gain, transistors).

## Equipment

- **RF source:** CW at 2.440 GHz, frequency within 1 MHz. Level -30 dBm available power into
  50 ohm at the antenna pin, after the fixture's loss is calibrated out. Hold it as close to
  -30 dBm as the fixture's calibration allows: no tolerance is given (see "Tone level" below).
- **Clock:** 32 MHz on clk, from the microcontroller's own clock or the tester. The sequence
  is counted in cycles, so a slower clock only lengthens the test.
- **Digital pins:** rst_n and start (drive); done and pass (read). Each logic 1 is vdd.
- **Supply:** 1.08 to 1.32 V on vdd, with a current meter. Receive-mode current is 5.04 mA at
  1.2 V, 27 C (rx_power, transistors).

## Tone level

- **Level:** -30 dBm, the specification's test tone. Every transistor run of the gain test with a
  tone is at -30 dBm, and there the flag is right at every corner (rows selftest, decision_low,
  decision_high). No transistor run used another level, so no tolerance on the level is given.
- **Under -30 dBm:** the decision itself does not depend on the level, but the presence check
  does: it needs the reference reading above the held zero level by the detector's no-tone margin,
  and the reading falls with the square of the tone. With the drawn detector in the chain, a tone
  2 dB under -30 dBm fails the presence check at ss_hot, so a good part reads as a fail. On the
  detector's schematic, as the project's chain simulates it, a -35 dBm tone fails there too (the
  design review, R18).
- **Over -30 dBm (model):** for a part at BOTLA's own gain, the inferred gain stays within 0.5 dB
  up to -26 to -30 dBm (by corner; -30 dBm at ss_cold). Above that, its inject reading reaches
  the detector's ceiling and reads lower, but the part still passes. A part near the decision
  point has an inject reading about 10 dB smaller. At 15.5 and 12.5 dB the flag and the inferred
  gain hold up to -20 dBm at every corner.
- **Frequency:** hold the frequency to the one the limits are set for. The gain at 2.48 GHz is
  1.02 dB lower than at 2.44 GHz at tt (AC of the model bench's block runs at tt in the CI run of
  3a610d2), and 0.6 to 1.5 dB lower over the corners (model bench, `make sweeps`).

## Contact check (before the gain test)

1. **Supply contacts:** with rx_en = 1 and the test idle, the supply current must be within the
   receive-mode range of the datasheet: 3.57 to 5.84 mA over the four corners (transient runs of
   the model bench, `make sweeps`, design of commit c6b36c9), 3.97 to 6.71 mA at the crossings
   (bias_startup, doc/crossings.md). With rx_en = 0 it draws under 10 uA at the four corners
   (8.5 uA at ss_hot) and up to 28.9 uA at ff, 1.08 V, 125 C (crossing ff_hot_lv). A part drawing under 1 mA with rx_en = 1 has its receiver
   off or a supply contact open.
2. **Antenna contact:** the antenna pin has no DC path (series tuning capacitor), so no DC check
   reaches it. The gain test's presence check covers it: with no tone reaching the pin the flag
   is 0 at every corner (row no_tone, transistors). An open antenna contact therefore reads as a
   fail, never as a pass.

## Sequence and timing

1. Power up. Set rx_en = 1 (the receiver on) and wait at least 20 us after the supply ramp ends
   (row startup: 0 us at every corner against its 20 us; row wake: 0.26 us from rx_en's rise at
   tt; transistors).
2. Apply the tone. Wait until it is settled at the pin (the source's own settling; the chip needs
   nothing more).
3. Hold rst_n high (rst_n = 0 resets the sequencer: all outputs 0, done = pass = 0).
4. Raise start. Any rising edge works; start is synchronised by two flops.
5. Wait for done = 1. It rises 57 to 58 clock edges after start: 1.794 us at 32 MHz in the
   transistor runs, 1.78 to 1.81 us in seq_tb over the start's phase. Read pass once done is 1,
   at the earliest 2.0 us after start. A tester that does not watch done waits 2.0 us.
6. done and pass hold until the next start. A start while the test runs is ignored. A new start
   clears done and pass and runs the test again.

While the test runs, the receiver stays on. The test blocks add about 0.38 mA of supply current
(model bench at tt in the CI run of 3a610d2).

## Guard band

The inferred gain error is the difference between the gain that the readings imply,
20 log10(5 sqrt(read_inj / read_ref)), and the transistors' RF gain in the same run:
- row gain_inferred: at most 1.5 dB;
- measured: 0.02 to 0.30 dB over the four corners and 0.02 to 0.13 dB over 5 mismatch samples
  at tt (transistors, selftest); up to 0.18 dB at the crossing ss, 1.08 V, 125 C with bcs
  passives (`make crossings` run beside the CI run, on the design of 3a610d2,
  doc/crossings.md).

The flag itself is decided at 13.85 to 14.06 dB of true gain (model). So:
- A part that passes has a gain of at least 12.5 dB. That is guaranteed by the rows decision_low
  and decision_high at every corner; the model puts it at 13.85 dB or more.
- A part that fails has a gain under 15.5 dB.
- The specification's gain limit is 14 dB. A pass therefore does not prove 14 dB by itself: parts
  between 12.5 and 15.5 dB may go either way.
- BOTLA's own gain is at least 21.6 dB at every corner. The test is a screen for gross faults that
  cost 7.5 dB or more, such as a dead LNA, a lost bias or an open balun winding; a dead LNA half
  costs only 6 dB and passes. It is not a measurement of the specification's limit.
- Tie the 14 dB limit to the design and the corners (the datasheet), not to this flag.

## Retest rules

- pass = 1: the part passes. No retest.
- pass = 0: check the tone at the fixture (level and frequency) and the contact check, then run
  the test once more (a new start). Reject the part if it fails again.
- A part must not be retested more than once per insertion. Two fails with a good tone and good
  contacts mean the receive gain is under about 15.5 dB or the tone does not reach the pin.

## Optional band-edge run

The same procedure with the tone at 2.400 GHz and then at 2.480 GHz checks the gain at the band
edges:
- The decision point stays 20 log10(5) = 13.98 dB of the gain at that frequency. The divider is
  capacitive, so its ratio does not depend on the frequency (4.95 to 5.02 over the corners at
  2.44 GHz, row injsw_ratio).
- The model's gain is interpolated between its fitted 2.40, 2.44 and 2.48 GHz points. Its decision
  against gain is the one of `doc/decision_sweep.md`: the sweep sets all three gain points alike,
  so the flip at 13.85 to 14.06 dB holds at any tone frequency in the band.
- At the band edges BOTLA's gain is 21.6 dB or more at every corner (rx_ac, least over
  2.40-2.48 GHz). The band-edge run screens the same gross faults at the edges, plus a detuned
  input match.

## What the test cannot see

- **Balance (imbalance and phase between outp and outn).** The inject path reads outp - outn, so
  a gain lost on one side shows only as half of it. A phase error up to tens of degrees barely
  changes |outp - outn|. Balance rests on the design (rows imbalance and phase, with mismatch
  samples).
- **S11 (input match).** A mismatched input lowers the gain, and that part shows. The match
  itself is not measured. If the tester needs S11, it measures it with a network analyser on a
  sample.
- **Gain away from the tone's frequency.** Only the tone's frequency is tested; the optional
  band-edge run adds 2.40 and 2.48 GHz.
- **Noise figure, compression, stability.** These are not tested. They rest on the design, the
  corners and the rows of the datasheet.
