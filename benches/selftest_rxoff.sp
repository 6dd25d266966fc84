* selftest_rxoff: the whole BOTLA gain test started while the receiver is off (rx_en = 0): the
* bias block is down, so the detector has no bias current (ibdet), while the comparator and the
* sequencer still run. A part tested in this state must not report a pass: the flag must be 0.
* The -30 dBm tone is applied as in the bench selftest; the presence check (the reference reading
* must clear the held zero level by the detector's margin) has no reading to see.
* scripts/selftest_post.tcl notone prints the flag (pass_notone) and the readings.

.include ../spice/botla.spice
.include seq_cosim.inc
.include selftest_stim.inc
.param tone_amp=20m
.param rx_on=0

.control
set num_threads=1
set table = notone.txt
.include selftest_tran.inc
.endc
.end
