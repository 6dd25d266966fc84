* selftest_tran.inc: the transient of a whole-chain gain-test run and its waveform table.
* TMAX 20 ps is 20 points a cycle of 2.44 GHz; the run stops 1.9 us after reset, past the flag
* (start at 50 ns + 58 cycles = 1.86 us). The table goes to the file named by the variable
* 'table' (set before this is sourced); scripts/selftest_post.tcl reads it.
save v(start) v(zero) v(sel_ref) v(sel_inj) v(hold) v(cmp_clk) v(done) v(pass) v(ant) v(outp) v(outn) v(xchip.vdet) v(xchip.vhold)
* reltol 1e-3 (ngspice's default) for this run alone: at the configuration's 1e-4 the whole chain
* took twice the Newton iterations for the same time points (scratch runs of 200 ns at tt).
option reltol=1e-3
set t0 = `cat /proc/uptime`
tran 20p 1.9u 0 20p
set t1 = `cat /proc/uptime`
let run_s = $t1 - $t0
echo "run_s = $&run_s"
let vdet = v(xchip.vdet)
let vhold = v(xchip.vhold)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata $table v(start) v(zero) v(sel_ref) v(sel_inj) v(hold) v(cmp_clk) v(done) v(pass) vdet vhold v(ant) v(outp) v(outn)
