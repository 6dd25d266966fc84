# Known answers for the measurements written in the benches' .control blocks. Each bench deck runs
# unchanged in ngspice against a stand-in circuit of ideal elements (tests/cases/standin_*.spice),
# whose answers are worked out by hand in its header. The harness lays out a run folder as signoff
# does: build/tests/benches/CASE/benches/DECK (a header of the kit's tt models, the options,
# .temp 27 and vdd = 1.2 V, then the deck with its title line kept as a comment, beside the
# benches' .inc files) and
# build/tests/benches/CASE/spice/botla.spice (the stand-in, found by the deck's
# `.include ../spice/botla.spice`); the balun's stand-in is put in the deck after the header.
# An ngspice error line, a non-zero exit or a time-out is a failed run; the figures are the
# `name = number` lines, every value of a name in the order printed.

set tb_cases [file join $::root tests cases]
set tb_work [file join $::root build tests benches]
# the kit, where the Makefile looks for it when PDK_ROOT is not set
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

# The start-up file that signoff writes, from the kit under PDK_ROOT.
proc tb_spiceinit {dir} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set lines {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10}}
    set osdi [lsort [glob -nocomplain -directory [file join $kit osdi] *.osdi]]
    if {[llength $osdi] == 0} { error "no osdi models under $kit/osdi" }
    foreach path $osdi { lappend lines "osdi $path" }
    set fh [open [file join $dir .spiceinit] w]
    puts $fh [join $lines \n]
    close $fh
}

# The header signoff puts before a deck at tt.
proc tb_header {title} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set h "* $title\n"
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        append h ".lib [file join $models $file] $section\n"
    }
    append h ".include [file join $models sg13g2_bondpad.lib]\n"
    append h ".option seed=1 method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n"
    return $h
}

proc tb_read {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# The lines of a log that make a run worthless (as signoff reads them): ngspice's error and fatal
# messages, aborted analyses, time-step failures, unknown commands and lines, undefined
# parameters, missing files and subcircuit port-count errors. A failed measure is not one of
# them: it is listed apart, and its figure is what a test then looks at.
proc tb_errors {log} {
    set errors {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error: measure\s+\S+|\.?meas(ure)?\s+\w+\s+\S+.*failed!)} $line]} { continue }
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit} $line]} {
            lappend errors [string range [string trim $line] 0 199]
        }
    }
    return $errors
}

proc tb_failed_measures {log} {
    set names {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)} $line -> a b]} {
            lappend names [string tolower "$a$b"]
        }
    }
    return $names
}

# name -> every value printed as a line `name = value`, in order.
proc tb_values {log} {
    set d [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> k v]} { dict lappend d $k $v }
    }
    return $d
}

# Run DECK (a file of benches/) against STANDIN in the folder of CASE. mode include: the
# stand-in is spice/botla.spice; mode prepend: it goes into the deck after the header.
# Returns a dict: ok (ran: exit 0, no error line, no time-out), code, errors, failed, values, log.
proc tb_run {case deck standin {mode include} {seconds 300}} {
    set dir [file join $::tb_work $case]
    file delete -force $dir
    file mkdir [file join $dir benches] [file join $dir spice]
    set result [dict create ok 0 code -1 errors {} failed {} values {} log ""]
    if {[catch {
        set body [tb_read [file join $::root benches $deck]]
        set stand [tb_read $standin]
        set head [tb_header "bench test $case: $deck against [file tail $standin], tt, 1.2 V, 27 C"]
        # the deck's title line stays as a comment: the header's title replaces it
        set lines [split $body \n]
        set body "* [lindex $lines 0]\n[join [lrange $lines 1 end] \n]"
        if {$mode eq "prepend"} {
            set text "$head$stand\n$body"
        } else {
            set text "$head$body"
            set fh [open [file join $dir spice botla.spice] w]
            puts -nonewline $fh $stand
            close $fh
        }
        set fh [open [file join $dir benches $deck] w]
        puts -nonewline $fh $text
        close $fh
        # the benches' shared include files (the tone's integration, the tester's side)
        foreach inc [glob -nocomplain -directory [file join $::root benches] *.inc] {
            file copy -force $inc [file join $dir benches]
        }
        tb_spiceinit [file join $dir benches]
    } problem]} {
        dict set result errors [list "could not lay out the run: $problem"]
        return $result
    }
    # ngspice reads the start-up file of SPICE_USERINIT_DIR; the caller's environment is put back
    set saved {}
    foreach name {SPICE_USERINIT_DIR PDK} {
        if {[info exists ::env($name)]} { lappend saved $name $::env($name) }
    }
    set ::env(SPICE_USERINIT_DIR) [file join $dir benches]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd [file join $dir benches]
    set code [catch {exec timeout -k 10 $seconds stdbuf -oL ngspice -b $deck 2>@1} log opts]
    cd $here
    unset ::env(SPICE_USERINIT_DIR) ::env(PDK)
    foreach {name value} $saved { set ::env($name) $value }
    if {$code} {
        set ec [lindex [dict get $opts -errorcode] 2]
        if {![string is integer -strict $ec]} { set ec 1; set log "$log\n(ngspice did not run: [dict get $opts -errorcode])" }
        set code $ec
    }
    set fh [open [file join $dir benches run.log] w]
    puts $fh $log
    close $fh
    set errors [tb_errors $log]
    if {$code == 124} { lappend errors "time-out after $seconds s" }
    if {$code != 0} { lappend errors "exit code $code" }
    dict set result code $code
    dict set result errors $errors
    dict set result failed [tb_failed_measures $log]
    dict set result values [tb_values $log]
    dict set result log $log
    dict set result ok [expr {$code == 0 && [llength $errors] == 0}]
    return $result
}

# The value of figure NAME (its first, last or Nth printing), or "" when it was not printed.
proc tb_fig {r name {which end}} {
    set v [dict get $r values]
    if {![dict exists $v $name]} { return "" }
    return [lindex [dict get $v $name] $which]
}
proc tb_count {r name} {
    set v [dict get $r values]
    if {![dict exists $v $name]} { return 0 }
    return [llength [dict get $v $name]]
}
proc tb_has {r name} { dict exists [dict get $r values] $name }

# "runs" check of a case: it ran, and no measure of the deck failed (a failed meas keeps an old value)
proc tb_ran {case r} {
    set failed [dict get $r failed]
    check "$case runs" [expr {[dict get $r ok] && [llength $failed] == 0}] \
        "[lrange [dict get $r errors] 0 2] [expr {[llength $failed] ? "failed measures: $failed" : ""}] (log: build/tests/benches/$case/benches/run.log)"
}
# a known answer: figure NAME (printing WHICH) within TOL of WANT
proc tb_near {case r name want tol {which end} {what ""}} {
    set got [tb_fig $r $name $which]
    if {$what eq ""} { set what "$name = $want" }
    check "$case: $what" [near $got $want $tol] "(got '$got', want $want +- $tol)"
}

# A stand-in written from another with one change (a missing node, device or coupling), into
# build/tests/benches/derived/; returns its path.
proc tb_derive {from name pattern replacement} {
    set text [tb_read [file join $::tb_cases $from]]
    set n [regsub -all -line $pattern $text $replacement text]
    if {$n == 0} { error "tb_derive $name: '$pattern' is not in $from" }
    set dir [file join $::tb_work derived]
    file mkdir $dir
    set path [file join $dir $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# ---- the harness itself: a run that can't finish is a failed run
# (a 5 GHz tone on an RC node makes the 1.1 ms start-up run need minutes of ps steps)
set slow [tb_derive standin_bias_startup_nostart.spice harness_slow.spice {^Rleak vdd vss 2.4k$} "Rleak vdd vss 2.4k\nIslow vss x sin(0 1m 5G)\nRx x vss 1k\nCx x vss 1p"]
set r [tb_run harness_timeout bias_startup.sp $slow include 2]
check "harness: a run cut by its time-out fails" [expr {![dict get $r ok] && [dict get $r code] == 124}] [dict get $r errors]
set r [tb_run harness_no_deck no_such_bench.sp $tb_cases/standin_rx_power_steady.spice]
check "harness: a missing deck fails" [expr {![dict get $r ok]}]
set empty [file join $tb_work empty.spice]
file mkdir $tb_work
close [open $empty w]
set r [tb_run harness_empty_standin rx_power.sp $empty]
check "harness: a stand-in without the chip's subcircuit fails" [expr {![dict get $r ok] && ![tb_has $r power_mw]}] [dict get $r errors]

# ---- balun.sp: three coupled windings with series R (standin_balun_a/b.spice give the answers)
set balun_known {
    a {vplus_mag {0.822987 0.830573 0.838391} vminus_mag {0.772661 0.780596 0.788779}
       phase_deg {180.1467 180.1610 180.1761} q {9 10 11 9 11} k {0.65 0.60 0.75} l {7.76 7.70 7.50}
       zin_p1 {26.6489 159.1646} ctune 409.811 s11_db {-5.3962 -6.6925 -8.3368}
       pin_gate_db {14.7730 16.1888 17.5018} zin_ant {26.7039 -30.2128}}
    b {vplus_mag {0.774038 0.781977 0.790167} vminus_mag {0.824235 0.831815 0.839629}
       phase_deg {179.9328 179.9198 179.9061} q {10.5 11 9.5 9.5 11} k {0.60 0.65 0.75} l {7.76 7.50 7.70}
       zin_p1 {24.8041 159.1318} ctune 409.896 s11_db {-5.0258 -6.2471 -7.7835}
       pin_gate_db {14.9573 16.4416 17.8418} zin_ant {24.8591 -30.2456}}
}
dict for {c known} $balun_known {
    set case balun_$c
    set r [tb_run $case balun.sp $tb_cases/standin_balun_$c.spice prepend]
    tb_ran $case $r
    foreach {name tol} {vplus_mag 2e-5 vminus_mag 2e-5 phase_deg 0.002 s11_db 0.002 pin_gate_db 0.002} {
        check "$case: $name printed at 2.40, 2.44 and 2.48 GHz" [expr {[tb_count $r $name] == 3}]
        foreach f {2.40 2.44 2.48} want [dict get $known $name] i {0 1 2} {
            tb_near $case $r $name $want $tol $i "$name = $want at $f GHz"
        }
    }
    foreach name {q_l2 q_l3 q_l4 q_min q_max} want [dict get $known q] {
        tb_near $case $r $name $want 1e-4
    }
    foreach name {k0 k1 k2} want [dict get $known k] { tb_near $case $r $name $want 1e-5 }
    foreach name {l2_nh l3_nh l4_nh} want [dict get $known l] { tb_near $case $r $name $want 1e-5 }
    tb_near $case $r zin_p1_re_ohm [lindex [dict get $known zin_p1] 0] 0.002
    tb_near $case $r zin_p1_im_ohm [lindex [dict get $known zin_p1] 1] 0.002
    tb_near $case $r ctune_ideal_ff [dict get $known ctune] 0.01
    tb_near $case $r zin_ant_re_ohm [lindex [dict get $known zin_ant] 0] 0.002
    tb_near $case $r zin_ant_im_ohm [lindex [dict get $known zin_ant] 1] 0.002
}
set r [tb_run balun_no_k2 balun.sp [tb_derive standin_balun_a.spice balun_no_k2.spice {^K2 .*$} {}] prepend]
check "balun_no_k2: a stand-in without the coupling K2 fails" [expr {![dict get $r ok]}] [dict get $r errors]

# ---- rx_ac.sp: gain rising (least at 2.40 GHz) and falling (least at 2.48 GHz), S11 greatest at the
# other end, 0.5 dB imbalance of either sign, phase 175 and 185 degrees
set ac_known {
    rising  {gain_db 19.8567 s11_db -4.0866 phase {174.9181 175.0819} lna_db 7.8155 rl {0.40 0.45} m2 {0.50 0.40}}
    falling {gain_db 19.8585 s11_db -4.0866 phase {184.9181 185.0819} lna_db 7.8173 rl {0.50 0.35} m2 {0.40 0.50}}
}
dict for {c known} $ac_known {
    set case rx_ac_$c
    set r [tb_run $case rx_ac.sp $tb_cases/standin_rx_ac_$c.spice]
    tb_ran $case $r
    tb_near $case $r gain_db [dict get $known gain_db] 0.003
    tb_near $case $r s11_db [dict get $known s11_db] 0.003
    tb_near $case $r imbalance_db 0.5 0.001
    check "$case: phase_deg printed twice (least, greatest)" [expr {[tb_count $r phase_deg] == 2}]
    tb_near $case $r phase_deg [lindex [dict get $known phase] 0] 0.003 0 "least phase_deg = [lindex [dict get $known phase] 0]"
    tb_near $case $r phase_deg [lindex [dict get $known phase] 1] 0.003 1 "greatest phase_deg = [lindex [dict get $known phase] 1]"
    tb_near $case $r pin_gate_db 12.0412 0.001
    tb_near $case $r lna_db [dict get $known lna_db] 0.003
    check "$case: rl_id_v printed for each side" [expr {[tb_count $r rl_id_v] == 2}]
    tb_near $case $r rl_id_v [lindex [dict get $known rl] 0] 1e-4 0 "rl_id_v = [lindex [dict get $known rl] 0] (outp)"
    tb_near $case $r rl_id_v [lindex [dict get $known rl] 1] 1e-4 1 "rl_id_v = [lindex [dict get $known rl] 1] (outn)"
    tb_near $case $r m1a_vds_v 0.30 1e-4
    tb_near $case $r m1b_vds_v 0.35 1e-4
    tb_near $case $r m2a_vds_v [lindex [dict get $known m2] 0] 1e-4
    tb_near $case $r m2b_vds_v [lindex [dict get $known m2] 1] 1e-4
}
set r [tb_run rx_ac_no_s3 rx_ac.sp [tb_derive standin_rx_ac_rising.spice rx_ac_no_s3.spice {\ms3\M} s3x]]
check "rx_ac_no_s3: a stand-in without the gate node s3 fails" [expr {![dict get $r ok]}] [dict get $r errors]
set r [tb_run rx_ac_no_da rx_ac.sp [tb_derive standin_rx_ac_rising.spice rx_ac_no_da.spice {^Vda da } {Vda dx }]]
check "rx_ac_no_da: a stand-in without the LNA's inner node da fails" [expr {![dict get $r ok]}] [dict get $r errors]
set r [tb_run rx_ac_dead rx_ac.sp $tb_cases/standin_rx_dead.spice]
check "rx_ac_dead: a chain with no output fails" [expr {![dict get $r ok] && ![tb_has $r gain_db]}] [dict get $r errors]

# ---- rx_noise.sp: one resistor at 290 K behind a noiseless amplifier, NF 3.0103 dB at 2.44 GHz,
# greatest at 2.48 GHz (rising) or at 2.40 GHz (falling)
foreach {c nf} {rising 3.0455 falling 3.0460} {
    set case rx_noise_$c
    set r [tb_run $case rx_noise.sp $tb_cases/standin_rx_noise_$c.spice]
    tb_ran $case $r
    tb_near $case $r nf_db $nf 0.002
    tb_near $case $r pin_gate_db 12.0412 0.001
    # the bench's own rppd against its ideal 10 kohm, both at 27 C: thermal noise, ratio 1
    tb_near $case $r rppd_noise_ratio 1 0.01
}

# ---- rx_stab.sp: mu from known Y parameters: least at the first point, least at 1 GHz inside
# the sweep, and a potentially unstable output (mu = 1/3)
foreach {c mu fghz} {lowpass 1.51722 0.1 bandpass 1.49923 1.0 negative 0.333335 0.1} {
    set case rx_stab_$c
    set r [tb_run $case rx_stab.sp $tb_cases/standin_rx_stab_$c.spice]
    tb_ran $case $r
    tb_near $case $r mu_min $mu 3e-4
    tb_near $case $r mu_min_freq_ghz $fghz 1e-4
}

# ---- rx_power.sp: a steady 5 mA, a 4-6 mA triangle inside the window (other currents outside
# it), and a chain that feeds the supply
foreach {c ripple} {steady 0 ripple 40} {
    set case rx_power_$c
    set r [tb_run $case rx_power.sp $tb_cases/standin_rx_power_$c.spice]
    tb_ran $case $r
    tb_near $case $r power_mw 6.000 0.001
    tb_near $case $r idd_ma 5.000 0.001
    tb_near $case $r idd_ripple_pct $ripple 0.01
}
set r [tb_run rx_power_reverse rx_power.sp $tb_cases/standin_rx_power_reverse.spice]
tb_ran rx_power_reverse $r
check "rx_power_reverse: no power_mw when the supply delivers none" [expr {![tb_has $r power_mw] && ![tb_has $r idd_ma]}] [dict get $r values]

# ---- rx_p1db.sp: a tanh limiter with its bench 1 dB point half way between -22 and -20 dBm, a
# gain that expands (never 1 dB down), and a dead chain (no 1 dB point at all)
set case rx_p1db_tanh
set r [tb_run $case rx_p1db.sp $tb_cases/standin_rx_p1db_tanh.spice]
tb_ran $case $r
tb_near $case $r ip1db_dbm -21.000 0.02
tb_near $case $r g0_db 19.9862 0.002
tb_near $case $r gain_db_at_m22 -0.7909 0.002
set case rx_p1db_expanding
set r [tb_run $case rx_p1db.sp $tb_cases/standin_rx_p1db_expanding.spice]
tb_ran $case $r
tb_near $case $r ip1db_dbm -6 1e-9 end "ip1db_dbm = -6 (the top level: never 1 dB down)"
tb_near $case $r g0_db 20.0083 0.002
tb_near $case $r gain_db_at_m22 0.500 0.002
set case rx_p1db_dead
set r [tb_run $case rx_p1db.sp $tb_cases/standin_rx_dead.spice]
tb_ran $case $r
check "$case: no ip1db_dbm from a chain with no output" [expr {![tb_has $r ip1db_dbm]}] [dict get $r values]

# ---- tran_accuracy.sp: a compressing and an expanding cubic (the AC slope is the same 5, the
# transient term 0.68 dB under and 0.63 dB over it: both must read as a positive error), and a dead
# chain (no figure)
set case tran_accuracy_compress
set r [tb_run $case tran_accuracy.sp $tb_cases/standin_tran_compress.spice]
tb_ran $case $r
tb_near $case $r ac_gain_db 13.9794 0.001
tb_near $case $r tran_gain_db 13.3025 0.01
tb_near $case $r tran_error_db 0.6769 0.01
set expand [tb_derive standin_tran_compress.spice standin_tran_expand.spice {\) - 5000 \*} {) + 5000 *}]
set case tran_accuracy_expand
set r [tb_run $case tran_accuracy.sp $expand]
tb_ran $case $r
tb_near $case $r tran_gain_db 14.6076 0.01
tb_near $case $r tran_error_db 0.6282 0.01
set case tran_accuracy_dead
set r [tb_run $case tran_accuracy.sp $tb_cases/standin_rx_dead.spice]
check "$case: no tran_error_db from a chain with no output" [expr {![tb_has $r tran_error_db]}] [dict get $r values]

# ---- bias_startup.sp: settled before the ramp's end, settling 5 us after it from below and
# from above, and a bias that never starts
set case bias_startup_settled
set r [tb_run $case bias_startup.sp $tb_cases/standin_bias_startup_settled.spice]
tb_ran $case $r
tb_near $case $r start_us 0 1e-9 end "start_us = 0 (settled at the ramp's end)"
tb_near $case $r idd_final_ma 5.010 0.001
tb_near $case $r idd_off_ua 10.00 0.01
tb_near $case $r wake_us 1.992 0.006 end "wake_us = 1.987 to 1.997"
foreach {c final} {late 5.00993 overshoot 5.01007} {
    set case bias_startup_$c
    set r [tb_run $case bias_startup.sp $tb_cases/standin_bias_startup_$c.spice]
    tb_ran $case $r
    tb_near $case $r start_us 4.95 0.051 end "start_us = 4.90 to 5.00"
    tb_near $case $r idd_final_ma $final 1e-4
}
set case bias_startup_nostart
set r [tb_run $case bias_startup.sp $tb_cases/standin_bias_startup_nostart.spice]
tb_ran $case $r
check "$case: no start_us when the final current is under 1 mA" [expr {![tb_has $r start_us]}] [dict get $r values]
check "$case: no wake_us when there is no receive current" [expr {![tb_has $r wake_us]}] [dict get $r values]
tb_near $case $r idd_final_ma 0.500 1e-4
tb_near $case $r idd_off_ua 500.0 0.1
