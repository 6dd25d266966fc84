* selftest_tran.inc: the transient of a whole-chain gain-test run and its waveform table.
* The integration is benches/tone_step.inc (trap, 10 ps), the one the row tran_accuracy checks
* against AC; the run stops 1.9 us after reset, past the flag (start at 50 ns + 58 cycles =
* 1.86 us). The table goes to the file named by the variable 'table' (set before this is sourced); scripts/selftest_post.tcl reads it.
save v(start) v(zero) v(sel_ref) v(sel_inj) v(hold) v(cmp_clk) v(done) v(pass) v(ant) v(outp) v(outn) v(xchip.vdet) v(xchip.vhold)
.include tone_step.inc
set t0 = `cat /proc/uptime`
tran $tone_step 1.9u 0 $tone_step
set t1 = `cat /proc/uptime`
let run_s = $t1 - $t0
echo "run_s = $&run_s"
let vdet = v(xchip.vdet)
let vhold = v(xchip.vhold)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata $table v(start) v(zero) v(sel_ref) v(sel_inj) v(hold) v(cmp_clk) v(done) v(pass) vdet vhold v(ant) v(outp) v(outn)
