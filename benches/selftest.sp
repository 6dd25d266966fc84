* selftest: the whole BOTLA chain with its gain test, the sequencer co-simulated by d_cosim (Icarus)
*
* The tester's side (tone, clock, reset, start, next-stage loads) is benches/selftest_stim.inc; the
* transient and its waveform table, benches/selftest_tran.inc. scripts/selftest_post.tcl makes
* the figures from the table: pass_flag, flag_us, settle_us, gain_error_db, and the zero level,
* the readings, vdet - vhold before each decision (DR4, DR7, DR8, DR9) and hold_step_mv, the held
* reference's change from hold's rise to the last decision (R3); run_s is the transient's wall
* time (DR13). The flag needs the presence check too: the reference reading above the held zero
* level by the detector's margin (R5).

.include ../spice/botla.spice
.include seq_cosim.inc
.include selftest_stim.inc
.param tone_amp=20m
.param rx_on=1

.control
set num_threads=1
set table = selftest.txt
.include selftest_tran.inc
.endc
.end
