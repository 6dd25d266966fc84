# botla_seq and its d_cosim harness: failures on the way

Each entry: symptom, cause, fix.

## 1. A second transient in one deck ran without the sequencer
- Symptom: a deck with two `tran` runs (9-ones pattern, then `reset` and the 8-ones pattern) printed
  "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator
  input counts: 4/0". Every sequencer output stayed at 0 in the second run.
- Cause: ivlng starts the Icarus simulation once in each ngspice process, and Icarus time cannot go
  back to 0.
- Fix: one transient with two tests. Start at 100 ns with a cmp stand-in of 9 ones, start again at
  2115 ns with 8 ones. The same run also shows that done and pass hold between the tests and that
  the second start clears them.

## 2. Wall time from `date` lost its fraction
- Symptom: `set t0 = \`date +%s.%N\`` in the deck's control section gave whole seconds. `date +%N`
  gave an empty string.
- Cause: ngspice's backquote substitution drops the `%N` part of the command's output (seen with
  ngspice 45 here; the shell itself prints the nanoseconds).
- Fix: `cat /proc/uptime` through backquotes (10 ms resolution). run_s is the difference of two
  readings around `tran`.

## 3. Cost of a 2 us transient at TMAX = 20 ps (a finding for the whole-chain budget)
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
