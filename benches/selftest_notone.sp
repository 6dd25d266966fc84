* selftest_notone: the whole BOTLA gain test with no tone at the antenna pin (a tester's open
* contact, or an open antenna bond): the 50 ohm source stays, its EMF is 0. A part that receives
* nothing must not report a pass: the flag must be 0. The same chip, sequencer and tester side as
* the bench selftest; scripts/selftest_post.tcl notone prints pass_notone and the readings.

.include ../spice/botla.spice
.include seq_cosim.inc
.include selftest_stim.inc
.param tone_amp=0
.param rx_on=1

.control
set num_threads=1
set table = notone.txt
.include selftest_tran.inc
.endc
.end
