# model_bench.tcl: the `model` command bench of signoff (rows model_gain, model_agreement). Runs
# once a corner from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models,
# temperature, vdd) and SIGNOFF_NETLIST (the cells) set:
#   1. Block runs, each a short ngspice deck of its own in SIGNOFF_DIR:
#      model_rx   the model's gain blocks alone (botla_rx: tuning cap, balun, LNA, bias), AC gain
#                 20 log10(|Voutp - Voutn| / |Vant|) at 2.40, 2.42, 2.44, 2.46 and 2.48 GHz (the
#                 model takes 2.40, 2.44 and 2.48; the other two check its interpolation); beside
#                 it the whole chip in receive mode (as benches/rx_ac.sp, the test blocks attached
#                 and off): its AC gain at 2.44 GHz is the transistor gain the model is held to,
#                 and its pin-to-EMF ratio |Vant / Vsrc| at 2.44 GHz; the chip's supply current in
#                 receive mode and with rx_en = 0 (transients, as benches/rx_power.sp).
#      model_inj  botla_injsw + botla_det + botla_comp (as benches/injsw_ratio.sp): the ratio of
#                 the two test paths' transfers to the detector's gates at 2.44 GHz.
#      model_det  the same blocks in a transient (as benches/det_read.sp, integration of
#                 benches/tone_step.inc): zero phase, then the reference path with the tone at
#                 three levels (two in the square law, one far above the ceiling): the zero level,
#                 the readings, the time constant, the no-tone margin, the hold droop with the
#                 comparator clocked, and the test blocks' supply current.
#      model_cmp  botla_comp alone (as benches/comp_offset.sp, run 1): its offset by a slow ramp.
#   2. The parameters of model/botla.sv, fitted from those figures, are written to
#      SIGNOFF_DIR/botla_model_params.svh, and the model with the sequencer (botla_top) runs the
#      gain test in Icarus (model/botla_gaintest_tb.sv: -30 dBm available at 2.44 GHz, start,
#      wait for done).
#   3. Figures "name = number": gain_db (the model's own 20 log10(|outp - outn| / ant) at 2.44 GHz
#      in that run), gain_error_db (|gain_db - the whole chip's AC gain at 2.44 GHz|), the model's
#      pass_flag, gain_inferred_db, flag_us, the parameters, and the run times run_s (the model)
#      and blocks_s (the ngspice runs); beside them interp_error_db, the greater |model gain - AC
#      gain| at 2.42 and 2.46 GHz (two more model runs at those frequencies).
#   4. The model as shipped: model/botla.sv compiled with its own defaults (botla_top, and botla
#      alone beside it), the gain test run at 2.44 GHz with the fitted tone: default_gain_db,
#      default_bare_gain_db, default_pass_flag, and default_gain_error_db, the larger of the two
#      |default gain - the whole chip's AC gain at 2.44 GHz|.
# Any simulation that fails, or a figure that can't be read, ends the bench with exit 1.
#
#   tclsh scripts/model_bench.tcl                         the bench
#   tclsh scripts/model_bench.tcl fit RX INJ DET CMP      the fit alone, from four ngspice logs
#                                                         (prints the parameters; tests)
#   tclsh scripts/model_bench.tcl model PARAMS DIR [DEFINES..]  the model's gain test alone on a
#                                                         parameter file, in DIR (tests, sweeps)
#   tclsh scripts/model_bench.tcl defaults MODEL DIR CHIP_GAIN_DB   step 4 alone on the model file
#                                                         MODEL, a 10 mV tone at 1.2 V (tests)

# the project's root: the folder above this script's (the bench starts there; tests may not)
set script_dir [file dirname [file normalize [info script]]]
set root [file dirname $script_dir]




set prog model_bench
source [file join [file dirname [file normalize [info script]]] util.tcl]


# Run ngspice on a deck in dir; returns {output seconds}. Exit status or an error line fails.
proc ngspice {dir deck} {
    set log [file join $dir [file rootname [file tail $deck]].log]
    set t0 [clock milliseconds]
    set code [catch {exec sh -c "cd '$dir' && ngspice -b '[file tail $deck]' > '$log' 2>&1"} err]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out [slurp $log]
    if {$code} { fail "ngspice failed on $deck: $err (see $log)" }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|transient op} $line]} {
            fail "ngspice on $deck: $line (see $log)"
        }
    }
    return [list $out $secs]
}

# The figures "name = number" of a run's output, as a dict; a line "name = text" that is not a
# number is kept as text (so a garbled figure fails where it is asked for, not silently).
proc figures {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# One figure of a run: must be there and a finite number.
proc need {f name what} {
    if {![dict exists $f $name]} { fail "$what gave no $name" }
    set v [dict get $f $name]
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        fail "$what gave $name = $v, not a number"
    }
    return $v
}

# ---------------------------------------------------------------------------------------------
# The decks. Each prints its figures with echo; every measured value is printed only if its meas
# succeeded (a failed meas keeps an old value in ngspice, so each is checked by a flag).

proc deck_rx {common} {
    # Two circuits side by side, each on its own supply: the model's gain blocks (botla_rx: tuning
    # cap, balun, LNA and bias; ibdet on its supply, the detector's sink not attached) with the
    # injection switch off on the pin and the outputs, as its 5:1 dividers load the LNA, and the
    # whole chip in its receive state (botla, the test blocks attached and off), whose gain at
    # 2.44 GHz is the transistors' figure the model is held to. Currents are the chip's alone.
    return [join [list "* model_rx: receive chain AC gain at 2.40/2.44/2.48 GHz and supply currents" \
        $common \
        "Vdd vdd 0 {vdd}" "Vrx rx_en 0 {vdd}" "Vs src 0 dc 0 ac 1" "Rs src ant 50" \
        "Xchip ant outp outn rx_en 0 0 0 0 0 0 cmp vdd 0 botla" \
        "Cnp outp 0 100f" "Cnn outn 0 100f" \
        "Vddr vddr 0 {vdd}" "Vsr srcr 0 dc 0 ac 1" "Rsr srcr antr 50" \
        "Xrx antr outpr outnr rx_en vddr vddr 0 botla_rx" \
        "Xswr antr outpr outnr 0 0 inpr innr vddr 0 botla_injsw" \
        "Cnpr outpr 0 100f" "Cnnr outnr 0 100f" \
        ".control" "set num_threads=1" \
        "save v(ant) v(src) v(outp) v(outn) i(Vdd) v(vdd) v(antr) v(outpr) v(outnr)" \
        "ac lin 5 2.40e9 2.48e9" \
        "let gc = db((v(outp) - v(outn)) / v(ant))" \
        "let g = db((v(outpr) - v(outnr)) / v(antr))" \
        "let kp = mag(v(ant) / v(src))" \
        "if length(gc) = 5" \
        "  let gc2 = gc\[2\]" "  echo \"chip_gain_2g44_db = \$&gc2\"" \
        "end" \
        "if length(g) = 5" \
        "  let g0 = g\[0\]" "  let g1 = g\[1\]" "  let g2 = g\[2\]" "  let g3 = g\[3\]" "  let g4 = g\[4\]" \
        "  let k2 = kp\[2\]" \
        "  echo \"gain_2g40_db = \$&g0\"" "  echo \"gain_2g42_db = \$&g1\"" "  echo \"gain_2g44_db = \$&g2\"" \
        "  echo \"gain_2g46_db = \$&g3\"" "  echo \"gain_2g48_db = \$&g4\"" "  echo \"pin_per_emf = \$&k2\"" \
        "end" \
        "destroy all" \
        "tran 1n 420n" \
        "let idd = -i(Vdd)" \
        "meas tran iavg avg idd from=200n to=400n" \
        "if iavg > 0" "  let ima = 1000 * iavg" "  echo \"idd_rx_ma = \$&ima\"" "end" \
        "destroy all" \
        "alter Vrx dc = 0" \
        "tran 1n 420n" \
        "let idd = -i(Vdd)" \
        "meas tran ioff avg idd from=200n to=400n" \
        "let iua = 1e6 * ioff" "echo \"idd_off_ua = \$&iua\"" \
        ".endc" ".end"] \n]
}

proc deck_inj {common} {
    return [join [list "* model_inj: transfer ratio of the gain test's two paths at 2.44 GHz" \
        $common \
        "vdd vdd 0 {vdd}" \
        "iref vdd nref 20u" \
        "xnr nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1" \
        "xns ibdet nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1" \
        "een en 0 vdd 0 1" "ezr zero 0 vdd 0 1" "vhl hold 0 0" "vck clk 0 0" \
        "esr sel_ref 0 vdd 0 1" "esi sel_inj 0 vdd 0 0" \
        "vant asrc 0 dc 0 ac 1" "rant asrc ant 50" "rterm ant 0 50" \
        "vop opsrc 0 dc 0.8 ac 0" "rop opsrc outp 150" \
        "von onsrc 0 dc 0.8 ac 0 180" "ron onsrc outn 150" \
        "cnp outp 0 100f" "cnn outn 0 100f" \
        "xsw ant outp outn sel_ref sel_inj inp_sw inn_sw vdd 0 botla_injsw" \
        "xdet inp_sw inn_sw en zero hold vdet vhold ibdet vdd 0 botla_det" \
        "xcmp vdet vhold clk en cmp vdd 0 botla_comp" \
        "ccmp cmp 0 5f" \
        ".control" "set num_threads=1" \
        "save v(ant) v(outp) v(outn) v(xdet.gs1) v(xdet.gs2)" \
        "ac lin 1 2.44e9 2.44e9" \
        "let ref_mag = mag((v(xdet.gs1) - v(xdet.gs2)) / v(ant))" \
        "set refv = \$&ref_mag" \
        "alter vant acmag = 0" "alter vop acmag = 0.5" "alter von acmag = 0.5" \
        "alter esr gain = 0" "alter esi gain = 1" \
        "ac lin 1 2.44e9 2.44e9" \
        "let inj_mag = mag((v(xdet.gs1) - v(xdet.gs2)) / (v(outp) - v(outn)))" \
        "let ratio = \$refv / inj_mag" \
        "echo \"ref_mag = \$refv\"" "echo \"inj_mag = \$&inj_mag\"" "echo \"inj_ratio = \$&ratio\"" \
        ".endc" ".end"] \n]
}

# The detector transient. Sequencer stand-ins as in benches/det_read.sp (PWL, 100 ps edges through
# 500 ohm); the tone's EMF steps up at whole periods of 2.44 GHz (the sine sources' delays), so
# the phase is continuous:
#   20 ns        det_en rises, zero = 1 (8 cycles); hold = 1 from 238.75 ns and stays
#   270 ns       zero falls (the margin kick on vhold), sel_ref = 1: reference path, EMF e1
#   t2 = 1270 periods (520.49 ns)  EMF e2 (the second level in the square law)
#   t3 = 1880 periods (770.49 ns)  EMF e3 (far above the ceiling), to 870 ns
#   from 457.5 ns  the comparator decides once a cycle, as in the test's presence and vote phases
# Figures: v_zero (vdet, last 20 ns of zero), pin_1/pin_2/pin_3 (the pin amplitude, 2.44 GHz
# Fourier term over 80 periods before t2, before t3, and from t3 + 20 ns), vdet_1a/b/c and
# vdet_2a/b/c (vdet averaged over 5 ns ending 120, 60 and 0 ns before t2 and before t3: the fit
# extrapolates each level's final value from these three), vdet_max (vdet's greatest value in
# level 3), t63_ns (time from t2 until vdet first crosses vdet_1c + 0.632 (vdet_2c - vdet_1c)),
# t10_zero_ns, t90_zero_ns (time from det_en's rise at 20 ns until vdet first crosses 10% and
# 90% of v_zero: its rise from the off-state clamp to the zero level, in the zero phase),
# margin_mv (vhold 300 ns less vhold 268 ns), droop_mv_us (vhold's fall from 300 ns to 865 ns,
# per us), idd_test_ua (the test blocks' supply current, averaged from 300 ns to t2).
# three 5 ns averages of vdet ending 120, 60 and 0 ns before time vector t: names NAMEa/b/c
proc avg_windows {name t} {
    set l {}
    foreach s {a b c} d {120n 60n 0} {
        lappend l "let te$name$s = $t - $d" "let ts$name$s = te$name$s - 5n"
        lappend l "meas tran $name$s avg v(vdet) from=\$&ts$name$s to=\$&te$name$s"
    }
    return [join $l \n]
}

proc deck_det {common toneinc} {
    return [join [list "* model_det: detector zero level, square law, time constant, ceiling, margin, droop" \
        $common \
        ".param tcy=31.25n tr=100p rdrv=500" \
        ".param t0=20n tz1=270n th0=238.75n tp0=457.5n" \
        ".param e1=0.02 e2=0.06 e3=0.6 n2=1270 n3=1880" \
        "vdd vdd 0 {vdd}" \
        "vbb vbb 0 {vdd}" \
        "iref vbb nref 20u" \
        "xnr nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1" \
        "xns ibdet nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1" \
        "ven ens 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})" \
        "vz zs 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {tz1} {vdd} {tz1+tr} 0)" \
        "vsr srs 0 pwl(0 0 {tz1} 0 {tz1+tr} {vdd})" \
        "vsi sis 0 0" \
        "vh hs 0 pwl(0 0 {th0} 0 {th0+tr} {vdd})" \
        "vck cks 0 pulse(0 {vdd} {tp0+tcy/2} {tr} {tr} {tcy/2-tr} {tcy})" \
        "ren ens en {rdrv}" "rz zs zero {rdrv}" "rsr srs sel_ref {rdrv}" "rsi sis sel_inj {rdrv}" \
        "rh hs hold {rdrv}" "rck cks clk {rdrv}" \
        "vt1 asrc s1 sin(0 {e1} 2.44e9)" \
        "vt2 s1 s2 sin(0 {e2-e1} 2.44e9 {n2/2.44e9})" \
        "vt3 s2 0 sin(0 {e3-e2} 2.44e9 {n3/2.44e9})" \
        "rant asrc ant 50" "rterm ant 0 50" \
        "vop opsrc 0 0.8" "rop opsrc outp 150" "von onsrc 0 0.8" "ron onsrc outn 150" \
        "cnp outp 0 100f" "cnn outn 0 100f" \
        "xsw ant outp outn sel_ref sel_inj inp_sw inn_sw vdd 0 botla_injsw" \
        "xdet inp_sw inn_sw en zero hold vdet vhold ibdet vdd 0 botla_det" \
        "xcmp vdet vhold clk en cmp vdd 0 botla_comp" \
        "ccmp cmp 0 5f" \
        ".control" "set num_threads=1" \
        "save v(ant) v(vdet) v(vhold) i(vdd)" \
        $toneinc \
        "tran \$tone_step 870n 0 \$tone_step" \
        "let fr = 2.44e9" "let tc = 1 / fr" \
        "let t2 = 1270 * tc" "let t3 = 1880 * tc" "let tend = 870n" \
        "let vc = v(ant) * cos(2 * pi * fr * time)" "let vs = v(ant) * sin(2 * pi * fr * time)" \
        "let ta1 = t2 - 80 * tc" "let ta2 = t3 - 80 * tc" "let ta3 = t3 + 20n" "let tb3 = ta3 + 80 * tc" \
        "meas tran ia1 integ vc from=\$&ta1 to=\$&t2" "meas tran ib1 integ vs from=\$&ta1 to=\$&t2" \
        "meas tran ia2 integ vc from=\$&ta2 to=\$&t3" "meas tran ib2 integ vs from=\$&ta2 to=\$&t3" \
        "meas tran ia3 integ vc from=\$&ta3 to=\$&tb3" "meas tran ib3 integ vs from=\$&ta3 to=\$&tb3" \
        "let pin1 = 2 * sqrt(ia1^2 + ib1^2) / (80 * tc)" \
        "let pin2 = 2 * sqrt(ia2^2 + ib2^2) / (80 * tc)" \
        "let pin3 = 2 * sqrt(ia3^2 + ib3^2) / (80 * tc)" \
        "meas tran vz avg v(vdet) from=250n to=269n" \
        "let vz10 = 0.1 * vz" "let vz90 = 0.9 * vz" \
        "let tz10 = -1" "let tz90 = -1" \
        "meas tran tz10 when v(vdet)=\$&vz10 rise=1 from=20n to=270n" \
        "meas tran tz90 when v(vdet)=\$&vz90 rise=1 from=20n to=270n" \
        "let tz10ns = 1e9 * (tz10 - 20n)" "let tz90ns = 1e9 * (tz90 - 20n)" \
        [avg_windows vd1 t2] [avg_windows vd2 t3] \
        "meas tran vdmax max v(vdet) from=\$&t3 to=\$&tend" \
        "let v63 = vd1c + 0.632 * (vd2c - vd1c)" \
        "let t63 = -1" \
        "meas tran t63 when v(vdet)=\$&v63 rise=1 from=\$&t2 to=\$&t3" \
        "meas tran vhk0 find v(vhold) at=268n" \
        "meas tran vhk1 find v(vhold) at=300n" \
        "meas tran vhend find v(vhold) at=865n" \
        "meas tran idd avg i(vdd) from=300n to=\$&t2" \
        "let t63ns = 1e9 * (t63 - t2)" \
        "let mk = 1000 * (vhk1 - vhk0)" \
        "let dr = 1000 * (vhk1 - vhend) / (1e6 * (865n - 300n))" \
        "let iua = -1e6 * idd" \
        "echo \"pin_1 = \$&pin1\"" "echo \"pin_2 = \$&pin2\"" "echo \"pin_3 = \$&pin3\"" \
        "echo \"v_zero = \$&vz\"" \
        "echo \"vdet_1a = \$&vd1a\"" "echo \"vdet_1b = \$&vd1b\"" "echo \"vdet_1c = \$&vd1c\"" \
        "echo \"vdet_2a = \$&vd2a\"" "echo \"vdet_2b = \$&vd2b\"" "echo \"vdet_2c = \$&vd2c\"" \
        "echo \"vdet_max = \$&vdmax\"" \
        "if t63 > 0" "  echo \"t63_ns = \$&t63ns\"" "end" \
        "if tz10 > 0" "  echo \"t10_zero_ns = \$&tz10ns\"" "end" \
        "if tz90 > 0" "  echo \"t90_zero_ns = \$&tz90ns\"" "end" \
        "echo \"margin_mv = \$&mk\"" "echo \"droop_mv_us = \$&dr\"" "echo \"idd_test_ua = \$&iua\"" \
        ".endc" ".end"] \n]
}

# The comparator's offset: inn at the hold level, inp ramps from -1 to +1 mV around it in 1 us
# (32 decisions, 0.0625 mV apart); as benches/comp_offset.sp run 1, shortened. out must read 0
# at 0.3 us (-0.4 mV) and 1 at the end. The drawn comparator makes its first right decision about
# 200 ns after enable (its follower and preamplifier nodes carry MIM caps), so 0.2 us came too early.
proc deck_cmp {common} {
    return [join [list "* model_cmp: comparator offset by a slow ramp" \
        $common \
        ".param vcm=0.45 tcy=31.25n tr=100p rdrv=500" \
        "vdd vdd 0 {vdd}" \
        "ven ens 0 pwl(0 0 10n 0 {10n+tr} {vdd})" "ren ens en {rdrv}" \
        "vck cks 0 pulse(0 {vdd} {tcy/2} {tr} {tr} {tcy/2-tr} {tcy})" "rck cks clk {rdrv}" \
        "vinn innsrc 0 {vcm}" "rinn innsrc inn 10k" "cinn inn 0 0.25p" \
        "vinp inpsrc 0 pwl(0 {vcm-0.001} 1u {vcm+0.001})" "rinp inpsrc inp 10k" "cinp inp 0 0.25p" \
        "xc inp inn clk en out vdd 0 botla_comp" \
        "cout out 0 5f" \
        ".control" "set num_threads=1" \
        "save v(inp) v(inn) v(out) v(vdd)" \
        "tran 50p 1u 0 50p" \
        "let vd = v(inp) - v(inn)" \
        "let tsw = -1" \
        "meas tran tsw when v(out)=0.6 rise=last" \
        "meas tran outend find v(out) at=0.99u" \
        "meas tran outbeg find v(out) at=0.3u" \
        "if tsw > 0" \
        "  let tev = floor((tsw - 15.625e-9) / 31.25e-9) * 31.25e-9 + 15.625e-9" \
        "  let tev1 = tev - 31.25e-9" \
        "  meas tran vd0 find vd at=\$&tev" \
        "  meas tran vd1 find vd at=\$&tev1" \
        "  let osm = 1000 * (vd0 + vd1) / 2" \
        "  let hi = floor(outend / v(vdd)\[0\] + 0.5)" \
        "  let lo = floor(outbeg / v(vdd)\[0\] + 0.5)" \
        "  echo \"cmp_offset_mv = \$&osm\"" "  echo \"out_end = \$&hi\"" "  echo \"out_begin = \$&lo\"" \
        "end" \
        ".endc" ".end"] \n]
}

# ---------------------------------------------------------------------------------------------
# The final value of a first-order settling from three samples a, b, c equally spaced in time:
# with q = (c - b) / (b - a), the rest of the step is (c - b) q / (1 - q). A step that is not
# first-order and monotonic there (q not in 0..0.9) is taken as settled at c.
proc settled {a b c} {
    foreach v [list $a $b $c] {
        if {![string is double -strict $v]} { fail "settled: $v is not a number" }
    }
    if {$b == $a} { return $c }
    set q [expr {($c - $b) / double($b - $a)}]
    if {$q <= 0.0 || $q >= 0.9} { return $c }
    return [expr {$c + ($c - $b) * $q / (1.0 - $q)}]
}

# The fit: block figures -> model parameters (a dict of the model's parameter names).
# temp_c is the corner's temperature (for the noise estimate).
proc fit {frx finj fdet fcmp temp_c} {
    set p [dict create]
    foreach {k n} {GAIN_2G40_DB gain_2g40_db GAIN_2G44_DB gain_2g44_db GAIN_2G48_DB gain_2g48_db} {
        dict set p $k [need $frx $n model_rx]
    }
    set pin_per_emf [need $frx pin_per_emf model_rx]
    if {$pin_per_emf <= 0.0} { fail "model_rx: pin_per_emf = $pin_per_emf is not positive" }
    set irx [need $frx idd_rx_ma model_rx]
    set ioff [need $frx idd_off_ua model_rx]
    if {$irx <= 0} { fail "model_rx: receive current $irx mA is not positive" }
    dict set p I_RX [expr {$irx * 1e-3}]
    dict set p I_OFF [expr {max($ioff, 0.0) * 1e-6}]

    set ratio [need $finj inj_ratio model_inj]
    if {$ratio <= 0} { fail "model_inj: ratio $ratio is not positive" }
    dict set p INJ_RATIO $ratio

    set vz [need $fdet v_zero model_det]
    set a1 [need $fdet pin_1 model_det]
    set a2 [need $fdet pin_2 model_det]
    foreach i {1 2} {
        set v [settled {*}[lmap s {a b c} {need $fdet vdet_$i$s model_det}]]
        set r$i [expr {$v - $vz}]
    }
    if {$a1 <= 0 || $a2 <= $a1} { fail "model_det: the pin amplitudes ($a1, $a2 V) do not rise" }
    if {$r1 <= 0 || $r2 <= $r1} { fail "model_det: the readings ([expr {1e3*$r1}], [expr {1e3*$r2}] mV) do not rise with the tone" }
    # least squares of r = K A^2 through the origin
    dict set p K_DET [expr {($r1 * $a1 ** 2 + $r2 * $a2 ** 2) / ($a1 ** 4 + $a2 ** 4)}]
    dict set p V_ZERO $vz
    set t63 [need $fdet t63_ns model_det]
    if {$t63 <= 0} { fail "model_det: time constant $t63 ns is not positive" }
    dict set p TAU_DET [expr {$t63 * 1e-9}]
    # the rise to the zero level as a dead time and a first-order step: t10 = T_WAKE + 0.105 tau,
    # t90 = T_WAKE + 2.303 tau
    set t10 [need $fdet t10_zero_ns model_det]
    set t90 [need $fdet t90_zero_ns model_det]
    if {$t10 <= 0 || $t90 <= $t10} { fail "model_det: the rise to the zero level ($t10, $t90 ns) is not a rise" }
    set tauz [expr {($t90 - $t10) / log(9.0)}]
    dict set p TAU_ZERO [expr {$tauz * 1e-9}]
    dict set p T_WAKE [expr {max($t10 - $tauz * log(1.0 / 0.9), 0.0) * 1e-9}]
    set vmax [need $fdet vdet_max model_det]
    if {$vmax <= $vz + $r2} { fail "model_det: the ceiling $vmax V is under the second reading" }
    dict set p VDET_MAX $vmax
    dict set p V_MARGIN [expr {[need $fdet margin_mv model_det] * 1e-3}]
    # mV/us = 1e3 V/s
    dict set p HOLD_DROOP [expr {[need $fdet droop_mv_us model_det] * 1e3}]
    set itest [need $fdet idd_test_ua model_det]
    dict set p I_TEST [expr {$itest * 1e-6}]

    set os [need $fcmp cmp_offset_mv model_cmp]
    if {[need $fcmp out_end model_cmp] != 1 || [need $fcmp out_begin model_cmp] != 0} {
        fail "model_cmp: the comparator did not go from 0 to 1 over the ramp"
    }
    dict set p CMP_OFFSET [expr {$os * 1e-3}]
    # Input noise: an estimate, not a simulation (ngspice has no periodic noise): the kT/C noise
    # of the two sampled comparator inputs, each about 1.9 pF (hold or readout cap with the
    # follower's gate), sqrt(2 k T / C).
    dict set p CMP_NOISE [expr {sqrt(2.0 * 1.380649e-23 * ($temp_c + 273.15) / 1.9e-12)}]
    dict set p CMP_SEED 1
    # the test's tone: -30 dBm available from 50 ohm, EMF 20 mV peak, at the pin
    dict set p ANT_V [expr {0.02 * $pin_per_emf}]
    return $p
}

# The parameter file of model/botla_gaintest_tb.sv.
proc params_text {p vdd} {
    set lines {"// botla_model_params.svh: model parameters fitted by scripts/model_bench.tcl"}
    dict for {k v} $p {
        set type [expr {$k eq "CMP_SEED" ? "int " : "real"}]
        lappend lines [format "parameter %s P_%s = %s;" $type $k [expr {$k eq "CMP_SEED" ? int($v) : [format %.9g $v]}]]
    }
    lappend lines [format "parameter real P_VDD = %.6g;" $vdd]
    lappend lines "parameter real P_F_HZ = 2.44e9;"
    return [join $lines \n]
}

# Compile and run the model's gain test on a parameter file; returns {figures seconds}.
# defines: extra iverilog options (-DNAME=VALUE, -Pbotla_gaintest_tb.P_NAME=VALUE).
proc run_model {params dir {defines {}} {model ""}} {
    if {$model eq ""} { set model [file join $::root model botla.sv] }
    if {![file readable $model]} { fail "can't read the model $model" }
    set dir [file normalize $dir]
    set params [file normalize $params]
    file mkdir $dir
    if {[file normalize $params] ne [file normalize [file join $dir botla_model_params.svh]]} {
        file copy -force $params [file join $dir botla_model_params.svh]
    }
    set t0 [clock milliseconds]
    set vvp [file join $dir botla_gaintest.vvp]
    set srcs [list [file join $::root model botla_gaintest_tb.sv] [file normalize $model] \
        [file join $::root rtl botla_seq.sv]]
    # compiled and run in dir, so the include is the parameter file there and no other
    set here [pwd]
    cd $dir
    set code [catch {exec iverilog -g2012 -I . {*}$defines -s botla_gaintest_tb -o $vvp {*}$srcs 2>@1} err]
    if {!$code} { set code [catch {exec vvp -n $vvp 2>@1} out] } else { set out $err }
    cd $here
    if {$code} { fail "the model's compile or run failed: $out" }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    write_file [file join $dir model_run.log] $out
    return [list [figures $out] $secs]
}

# The model run's figures; gain_db and gain_inferred_db are printed where the run gave them (no
# tone gives neither), the others must be there.
proc print_model_figures {fm} {
    foreach n {gain_db pass_flag flag_us read_ref_mv read_inj_mv gain_inferred_db present votes idd_rx_ma idd_test_ma} {
        if {$n in {gain_db gain_inferred_db} && ![dict exists $fm $n]} { continue }
        puts [format "%s = %s" $n [need $fm $n "the model"]]
    }
}

# The model on its own defaults (step 4): the gain test of botla_top with no parameter given, and
# a bare botla, in dir; the tone ant_v (V peak at the pin) at 2.44 GHz, supply vdd. Prints the
# figures and returns default_gain_error_db.
proc run_defaults {model dir chip_db ant_v vdd} {
    if {![string is double -strict $chip_db]} { fail "the chip's gain $chip_db is not a number" }
    file mkdir $dir
    set pfile [file join [file normalize $dir] botla_model_params.svh]
    write_file $pfile [join [list "// botla_model_params.svh: the gain test's stimulus alone (the model on its defaults)" \
        [format "parameter real P_ANT_V = %.9g;" $ant_v] [format "parameter real P_VDD = %.6g;" $vdd] \
        "parameter real P_F_HZ = 2.44e9;"] \n]
    lassign [run_model $pfile $dir [list -DBOTLA_DEFAULTS] $model] fm -
    set g [need $fm gain_db "the model on its defaults"]
    set gb [need $fm bare_gain_db "the model on its defaults"]
    set e [expr {max(abs($g - $chip_db), abs($gb - $chip_db))}]
    puts [format "default_gain_db = %.6f" $g]
    puts [format "default_bare_gain_db = %.6f" $gb]
    puts [format "default_pass_flag = %d" [need $fm pass_flag "the model on its defaults"]]
    puts [format "default_gain_error_db = %.6f" $e]
    return $e
}

proc bench {} {
    set dir [env_or SIGNOFF_DIR]
    set header [env_or SIGNOFF_HEADER]
    set netlist [env_or SIGNOFF_NETLIST]
    set vdd [env_or SIGNOFF_VDD]
    set temp [env_or SIGNOFF_TEMP]
    write_spiceinit $dir
    set common [join [list ".include $header" ".include $netlist" ".include [file join $::root spice botla.spice]"] \n]
    set toneinc [slurp [file join $::root benches tone_step.inc]]
    set blocks_s 0.0
    foreach {name text} [list model_rx [deck_rx $common] model_inj [deck_inj $common] \
                             model_det [deck_det $common $toneinc] model_cmp [deck_cmp $common]] {
        write_file [file join $dir $name.sp] $text
        lassign [ngspice $dir [file join $dir $name.sp]] out secs
        set f($name) [figures $out]
        puts [format "%s_s = %.1f" $name $secs]
        set blocks_s [expr {$blocks_s + $secs}]
    }
    set p [fit $f(model_rx) $f(model_inj) $f(model_det) $f(model_cmp) $temp]
    set pfile [file join $dir botla_model_params.svh]
    write_file $pfile [params_text $p $vdd]
    # the block figures the parameters came from
    foreach n {pin_per_emf idd_off_ua} { puts "$n = [dict get $f(model_rx) $n]" }
    foreach n {ref_mag inj_mag} { puts "$n = [need $f(model_inj) $n model_inj]" }
    foreach n {pin_1 pin_2 pin_3 v_zero vdet_1c vdet_2c vdet_max t63_ns t10_zero_ns t90_zero_ns margin_mv droop_mv_us idd_test_ua} {
        puts "$n = [dict get $f(model_det) $n]"
    }
    foreach i {1 2} {
        set v [settled {*}[lmap s {a b c} {dict get $f(model_det) vdet_$i$s}]]
        puts [format "read_%d_mv = %.4f" $i [expr {1e3 * ($v - [dict get $f(model_det) v_zero])}]]
    }
    # the square law's exponent between the two levels (2 for an ideal square law)
    set n [expr {log(([settled {*}[lmap s {a b c} {dict get $f(model_det) vdet_2$s}]] - [dict get $f(model_det) v_zero]) / ([settled {*}[lmap s {a b c} {dict get $f(model_det) vdet_1$s}]] - [dict get $f(model_det) v_zero])) / log([dict get $f(model_det) pin_2] / [dict get $f(model_det) pin_1])}]
    puts [format "square_law_exponent = %.4f" $n]
    puts "cmp_offset_mv = [dict get $f(model_cmp) cmp_offset_mv]"
    dict for {k v} $p { puts [format "p_%s = %.6g" [string tolower $k] $v] }
    lassign [run_model $pfile $dir] fm run_s
    print_model_figures $fm
    # the transistors' gain: the whole chip's, test blocks attached (the model's gain blocks omit them)
    set g_tr [need $f(model_rx) chip_gain_2g44_db model_rx]
    puts [format "rx_blocks_gain_db = %.6f" [dict get $p GAIN_2G44_DB]]
    set g_model [need $fm gain_db "the model"]
    puts [format "transistor_gain_db = %.6f" $g_tr]
    puts [format "gain_error_db = %.6f" [expr {abs($g_model - $g_tr)}]]
    set ie 0.0
    foreach fq {2g42 2g46} fhz {2.42e9 2.46e9} {
        lassign [run_model $pfile [file join $dir model_$fq] [list -Pbotla_gaintest_tb.P_F_HZ=$fhz]] fmq -
        set e [expr {abs([need $fmq gain_db "the model at $fhz Hz"] - [need $f(model_rx) gain_${fq}_db model_rx])}]
        puts [format "model_gain_%s_db = %.6f" $fq [dict get $fmq gain_db]]
        set ie [expr {max($ie, $e)}]
    }
    puts [format "interp_error_db = %.6f" $ie]
    run_defaults [file join $::root model botla.sv] [file join $dir model_defaults] $g_tr [dict get $p ANT_V] $vdd
    puts [format "blocks_s = %.1f" $blocks_s]
    puts [format "run_s = %.3f" $run_s]
}

set mode [lindex $argv 0]
if {$mode eq "fit"} {
    lassign $argv - rx inj det cmp
    foreach v {rx inj det cmp} { if {[set $v] eq ""} { fail "usage: model_bench.tcl fit RX INJ DET CMP" } }
    set p [fit [figures [slurp $rx]] [figures [slurp $inj]] [figures [slurp $det]] [figures [slurp $cmp]] 27]
    dict for {k v} $p { puts [format "p_%s = %.9g" [string tolower $k] $v] }
} elseif {$mode eq "model"} {
    lassign $argv - params dir
    if {$params eq "" || $dir eq ""} { fail "usage: model_bench.tcl model PARAMS DIR \[IVERILOG OPTIONS..\]" }
    if {![file readable $params]} { fail "can't read $params" }
    lassign [run_model $params $dir [lrange $argv 3 end]] fm secs
    print_model_figures $fm
    puts [format "run_s = %.3f" $secs]
} elseif {$mode eq "defaults"} {
    lassign $argv - model dir chip
    if {$model eq "" || $dir eq "" || $chip eq ""} { fail "usage: model_bench.tcl defaults MODEL DIR CHIP_GAIN_DB" }
    run_defaults $model $dir $chip 0.01 1.2
} elseif {$mode eq ""} {
    bench
} else {
    fail "unknown mode $mode"
}
