BOTLA seq_cosim bench: botla_seq co-simulated by d_cosim (Icarus) with kit buffers on its outputs
* Proves benches/seq_cosim.inc in signoff's environment. One transient runs three tests, since a
* d_cosim (Icarus) simulation cannot be run twice in one ngspice process:
*   test 1: start rises at 100 ns; the cmp stand-in is 1 for the 4 presence samples and for the
*           first 9 of the 16 decision samples                                          -> pass 1
*   test 2: start rises at 2115 ns; 1 for the 4 presence samples, the first 8 decisions  -> pass 0
*   test 3: start rises at 4115 ns; 0 for the 4 presence samples (no tone), 1 for all 16
*           decisions                                                                   -> pass 0
* Between the tests, done and pass must hold; the second start must clear them.
* 32 MHz clock: PULSE with 100 ps edges through 50 ohm into a kit sg13g2_buf_2. rst_n, start and
* the cmp stand-in come through 50 ohm. Each sequencer output is loaded by 20 fF.
* Clock rising edges (PULSE) at 5 ns + k 31.25 ns. With start at 100 ns the synchroniser takes the
* edges k = 4, 5; ZERO starts at k = 6, PRES at k = 24 (presence samples read at k = 25 to 28), SAMP
* at k = 45 (decisions read at k = 46 to 61), and done rises at k = 61 (1911.25 ns). The stand-in is
* 1 from 755 to 885 ns (reads k = 25 to 28) and from 1425 to 1705 ns (reads k = 46 to 54: nine).
* Test 2 (start at 2115 ns) is 64 edges later: 1 from 2755 to 2885 ns and 3425 to 3675 ns (reads
* k = 110 to 117: eight). Test 3 (start at 4115 ns), 128 edges later: 0 through the presence
* samples, 1 from 5425 to 5925 ns (all 16 decisions).
* Figures: flag_us (start's rising edge to done's rising edge, tests 1 and 2), pass_flag (test 1),
* cmp_pulses (cmp_clk pulses in tests 1 and 2: 20 each), pass_9, pass_8, pass_absent (test 3),
* done_held, done_cleared, and run_s, the
* transient's wall time read from the shell (/proc/uptime through ngspice backquotes, 10 ms).

.include $ROOT/benches/seq_cosim.inc

vdd vdd 0 {vdd}
vhalf half 0 {0.5*vdd}

vclk clks 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
rclk clks clkb 50
xclk clk clkb vdd 0 sg13g2_buf_2

vrst rsts 0 PWL(0 0 20n 0 20.1n {vdd})
rrst rsts rst_n 50
vstart starts 0 PWL(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 2115n 0 2115.1n {vdd} 2215n {vdd} 2215.1n 0
+ 4115n 0 4115.1n {vdd} 4215n {vdd} 4215.1n 0)
rstart starts start 50
vcmp cmps 0 PWL(0 0 755n 0 755.1n {vdd} 885n {vdd} 885.1n 0 1425n 0 1425.1n {vdd} 1705n {vdd} 1705.1n 0
+ 2755n 0 2755.1n {vdd} 2885n {vdd} 2885.1n 0 3425n 0 3425.1n {vdd} 3675n {vdd} 3675.1n 0
+ 5425n 0 5425.1n {vdd} 5925n {vdd} 5925.1n 0)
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
tran 1n 6.1u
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

* flags: held between the tests (2.08 us), cleared by the second start; test 2 at 4.08 us, test 3 at 6.05 us
let n = length(time)
let vp9 = -1
let vdh = -1
let vp8 = -1
meas tran vp9 find v(pass) at=2.08e-6
meas tran vdh find v(done) at=2.08e-6
meas tran vp8 find v(pass) at=4.08e-6
let vpa = -1
meas tran vpa find v(pass) at=6.05e-6
if (vp9 < 0) | (vdh < 0) | (vp8 < 0) | (vpa < 0)
  echo "error: flag levels not found"
end
let pass9 = vp9 gt v(half)[0]
let doneh = vdh gt v(half)[0]
let pass8 = vp8 gt v(half)[0]
let passa = vpa gt v(half)[0]
echo "pass_flag = $&pass9"
echo "pass_9 = $&pass9"
echo "pass_8 = $&pass8"
echo "pass_absent = $&passa"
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
let r1 = r * (t1v lt 2.08e-6)
let r2 = r * (t1v gt 2.08e-6) * (t1v lt 4.08e-6)
let c1 = mean(r1) * length(r1)
let c2 = mean(r2) * length(r2)
echo "cmp_pulses = $&c1"
echo "cmp_pulses = $&c2"
.endc
.end
