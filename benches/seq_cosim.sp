BOTLA seq_cosim bench: botla_seq co-simulated by d_cosim (Icarus) with kit buffers on its outputs
* Proves benches/seq_cosim.inc in signoff's environment. One transient runs two tests, since a
* d_cosim (Icarus) simulation cannot be run twice in one ngspice process:
*   test 1: start rises at 100 ns, the cmp stand-in is 1 for the first 9 of the 16 samples -> pass 1
*   test 2: start rises at 2115 ns, 1 for the first 8 samples                              -> pass 0
* Between the tests, done and pass must hold; the second start must clear them.
* 32 MHz clock: PULSE with 100 ps edges through 50 ohm into a kit sg13g2_buf_2. rst_n, start and
* the cmp stand-in come through 50 ohm. Each sequencer output is loaded by 20 fF.
* Clock rising edges (PULSE) at 5 ns + k 31.25 ns. With start at 100 ns the synchroniser takes the
* edges k = 4, 5; ZERO starts at k = 6, SAMP at k = 43; the samples are read at k = 44 to 59, and done
* rises at k = 59 (1848.75 ns). The stand-in is 1 from 1365 to 1645 ns (reads k = 44 to 52: nine).
* Test 2 (start at 2115 ns) is 64 edges later: reads k = 108 to 123, stand-in 1 from 3365 to 3614 ns
* (reads k = 108 to 115: eight).
* Figures: flag_us (start's rising edge to done's rising edge, each test), pass_flag (test 1),
* cmp_pulses (cmp_clk pulses in each test), pass_9, pass_8, done_held, done_cleared, and run_s, the
* transient's wall time read from the shell (/proc/uptime through ngspice backquotes, 10 ms).

.include $ROOT/benches/seq_cosim.inc

vdd vdd 0 {vdd}
vhalf half 0 {0.5*vdd}

vclk clks 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
rclk clks clkb 50
xclk clk clkb vdd 0 sg13g2_buf_2

vrst rsts 0 PWL(0 0 20n 0 20.1n {vdd})
rrst rsts rst_n 50
vstart starts 0 PWL(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 2115n 0 2115.1n {vdd} 2215n {vdd} 2215.1n 0)
rstart starts start 50
vcmp cmps 0 PWL(0 0 1365n 0 1365.1n {vdd} 1645n {vdd} 1645.1n 0 3365n 0 3365.1n {vdd} 3614n {vdd} 3614.1n 0)
rcmp cmps cmp 50

cl_det_en  det_en  0 20f
cl_zero    zero    0 20f
cl_sel_ref sel_ref 0 20f
cl_sel_inj sel_inj 0 20f
cl_hold    hold    0 20f
cl_cmp_clk cmp_clk 0 20f
cl_done    done    0 20f
cl_pass    pass    0 20f

.save v(start) v(done) v(pass) v(cmp_clk) v(half) v(det_en) v(zero) v(sel_ref) v(sel_inj) v(hold)

.control
set num_threads=1
set t0 = `cat /proc/uptime`
tran 1n 4.2u
set t1 = `cat /proc/uptime`
let run_s = $t1 - $t0
echo "run_s = $&run_s"

* edges; a failed meas keeps its old value, so each starts at -1 and is checked
let ts1 = -1
let ts2 = -1
let td1 = -1
let td2 = -1
let tdf = -1
meas tran ts1 when v(start)=v(half) rise=1
meas tran ts2 when v(start)=v(half) rise=2
meas tran td1 when v(done)=v(half) rise=1
meas tran td2 when v(done)=v(half) rise=2
meas tran tdf when v(done)=v(half) fall=1
if (ts1 > 0) & (td1 > ts1)
  let f1 = (td1 - ts1) * 1e6
  echo "flag_us = $&f1"
else
  echo "error: test 1 start or done edge not found"
end
if (ts2 > 0) & (td2 > ts2)
  let f2 = (td2 - ts2) * 1e6
  echo "flag_us = $&f2"
else
  echo "error: test 2 start or done edge not found"
end

* flags: held between the tests (2.05 us), cleared by the second start, final at 4.2 us
let n = length(time)
let vp9 = -1
let vdh = -1
let vp8 = -1
meas tran vp9 find v(pass) at=2.05e-6
meas tran vdh find v(done) at=2.05e-6
meas tran vp8 find v(pass) at=4.15e-6
if (vp9 < 0) | (vdh < 0) | (vp8 < 0)
  echo "error: flag levels not found"
end
let pass9 = vp9 gt v(half)[0]
let doneh = vdh gt v(half)[0]
let pass8 = vp8 gt v(half)[0]
echo "pass_flag = $&pass9"
echo "pass_9 = $&pass9"
echo "pass_8 = $&pass8"
echo "done_held = $&doneh"
if (tdf > ts2) & (ts2 > 0) & (td2 > tdf)
  echo "done_cleared = 1"
else
  echo "done_cleared = 0"
end

* cmp_clk pulses in each test: rising crossings of vdd/2
let b = v(cmp_clk) gt v(half)
let b1 = b[1,n-1]
let b0 = b[0,n-2]
let t1v = time[1,n-1]
let r = b1 * (1 - b0)
let r1 = r * (t1v lt 2.05e-6)
let r2 = r * (t1v gt 2.05e-6)
let c1 = mean(r1) * length(r1)
let c2 = mean(r2) * length(r2)
echo "cmp_pulses = $&c1"
echo "cmp_pulses = $&c2"
.endc
.end
