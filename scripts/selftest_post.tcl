# selftest_post.tcl: the figures of a whole-chain gain-test run, read from the waveform table
# that the bench's .control block writes with wrdata (wr_singlescale, wr_vecnames).
#
#   tclsh scripts/selftest_post.tcl                 run folder $SIGNOFF_DIR, file selftest.txt
#   tclsh scripts/selftest_post.tcl edge            files edge_low.txt and edge_high.txt; edge_error_db
#                                                   is the larger of their gain errors
#   tclsh scripts/selftest_post.tcl notone          file notone.txt: a run with no tone (flag only)
#   tclsh scripts/selftest_post.tcl FILE ?FILE?     explicit files (tests)
#
# Columns needed (by name): time start zero sel_ref sel_inj hold cmp_clk done pass vdet vhold
# ant outp outn. Logic levels are judged at half of $SIGNOFF_VDD (default 1.2 V).
#
# Definitions (architecture.md, test sequence; locked rows selftest_*, detector_settle,
# gain_inferred):
#   v_zero   mean of vdet over the last two clock cycles before zero falls
#   t_hold   the last rise of hold before sel_inj rises (hold also rises in the zero phase to
#            keep the zero level for the presence check; that rise is not this one)
#   read_ref mean of vdet over the two cycles before t_hold, less v_zero
#   read_inj mean of vdet over the two cycles before sel_inj falls, less v_zero
#   inferred_db    20 log10(5 sqrt(read_inj / read_ref))
#   rf_gain_db     20 log10(|F(outp - outn)| / |F(ant)|) at f, F the Fourier term over the
#                  whole RF cycles that end at the first comparator clock (inject path selected)
#   gain_error_db  |inferred_db - rf_gain_db|
#   settle_us      from sel_inj rising until vdet stays within 2% of read_inj about the value
#                  at the end of the inject phase
#   flag_us        from start rising to done rising; pass_flag = pass at done's rise
#   vdiff_*_mv     vdet - vhold 0.5 ns before each comparator clock rise after sel_inj rises
#   hold_step_mv   |vhold 0.5 ns before the last comparator clock rise less the mean of vhold
#                  over the two cycles before t_hold|: the held reference's change from hold's
#                  rise to the last decision (switch injection, droop, comparator disturbance)
# A missing file, a missing column, an unparsed line or a sequence that never reaches its
# phases is an error (exit 1): a run that can't be judged is never a pass.

namespace eval selftest {
    variable f_rf 2.44e9
    variable t_clk 31.25e-9
}

proc selftest::fail {msg} {
    puts stderr "selftest_post: $msg"
    exit 1
}

# Read a wrdata table into a dict: column name -> list of numbers.
proc selftest::read_table {path} {
    if {![file readable $path]} { fail "no waveform table $path" }
    set fh [open $path r]
    # Lines that start with '#' before the header are comments (a generator's note).
    while {[set got [gets $fh header]] >= 0 && [string match "#*" [string trim $header]]} {}
    set header [string trim $header]
    if {$got < 0 || $header eq ""} { close $fh; fail "$path is empty" }
    set names [list]
    foreach word $header { lappend names [string tolower [regsub {^v\((.*)\)$} $word {\1}]] }
    if {[lindex $names 0] ne "time"} { close $fh; fail "$path: first column is '[lindex $names 0]', not time" }
    set n [llength $names]
    set cols [lrepeat $n {}]
    set row 1
    while {[gets $fh line] >= 0} {
        incr row
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $n} { close $fh; fail "$path line $row: [llength $line] values, $n columns" }
        set i 0
        foreach v $line {
            if {![string is double -strict $v]} { close $fh; fail "$path line $row: '$v' is not a number" }
            lset cols $i end+1 $v
            incr i
        }
    }
    close $fh
    set table [dict create]
    foreach name $names col $cols { dict set table $name $col }
    if {[llength [dict get $table time]] < 10} { fail "$path holds fewer than 10 samples" }
    return $table
}

proc selftest::column {table name path} {
    if {![dict exists $table $name]} { fail "$path has no column $name" }
    return [dict get $table $name]
}

# Times at which a signal crosses level upwards (dir 1) or downwards (dir -1), interpolated.
proc selftest::crossings {t v level dir} {
    set out [list]
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $v [expr {$i - 1}]]
        set b [lindex $v $i]
        if {($dir > 0 && $a < $level && $b >= $level) || ($dir < 0 && $a > $level && $b <= $level)} {
            set ta [lindex $t [expr {$i - 1}]]
            set tb [lindex $t $i]
            lappend out [expr {$ta + ($level - $a) * ($tb - $ta) / ($b - $a)}]
        }
    }
    return $out
}

proc selftest::first_crossing {t v level dir what} {
    set c [crossings $t $v $level $dir]
    if {[llength $c] == 0} { return "" }
    return [lindex $c 0]
}

# Value of a signal at time x (linear interpolation); x must lie inside the table.
proc selftest::value_at {t v x} {
    set n [llength $t]
    set lo 0
    set hi [expr {$n - 1}]
    if {$x < [lindex $t 0] || $x > [lindex $t $hi]} { fail "time $x lies outside the run" }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]
    set tb [lindex $t $hi]
    if {$tb == $ta} { return [lindex $v $lo] }
    return [expr {[lindex $v $lo] + ([lindex $v $hi] - [lindex $v $lo]) * ($x - $ta) / ($tb - $ta)}]
}

# Time average of a signal over [t0, t1], trapezoidal on the samples inside plus both ends.
proc selftest::mean {t v t0 t1} {
    if {$t1 <= $t0} { fail "empty averaging window" }
    set xs [list $t0]
    set ys [list [value_at $t $v $t0]]
    foreach ti $t vi $v {
        if {$ti > $t0 && $ti < $t1} { lappend xs $ti; lappend ys $vi }
    }
    lappend xs $t1
    lappend ys [value_at $t $v $t1]
    set sum 0.0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set dt [expr {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]]}]
        set sum [expr {$sum + 0.5 * $dt * ([lindex $ys $i] + [lindex $ys [expr {$i - 1}]])}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Magnitude of the Fourier term at frequency f of a signal over [t0, t1] (trapezoidal).
proc selftest::fourier_mag {t v f t0 t1} {
    set w [expr {2.0 * acos(-1) * $f}]
    set re 0.0
    set im 0.0
    set px ""
    foreach ti $t vi $v {
        if {$ti < $t0 || $ti > $t1} continue
        set c [expr {$vi * cos($w * $ti)}]
        set s [expr {$vi * sin($w * $ti)}]
        if {$px ne ""} {
            set dt [expr {$ti - $px}]
            set re [expr {$re + 0.5 * $dt * ($c + $pc)}]
            set im [expr {$im + 0.5 * $dt * ($s + $ps)}]
        }
        set px $ti
        set pc $c
        set ps $s
    }
    return [expr {2.0 * hypot($re, $im) / ($t1 - $t0)}]
}

# The analysis of one run: a dict of figures.
proc selftest::analyse {path vdd {tone 1}} {
    variable f_rf
    variable t_clk
    set table [read_table $path]
    set t [column $table time $path]
    set half [expr {$vdd / 2.0}]
    foreach name {start zero sel_ref sel_inj hold cmp_clk done pass vdet vhold ant outp outn} {
        set sig($name) [column $table $name $path]
    }
    set r [dict create]
    set t_start [first_crossing $t $sig(start) $half 1 start]
    if {$t_start eq ""} { fail "$path: start never rises" }
    foreach {key name dir} {t_zero_end zero -1 t_inj sel_inj 1 t_inj_end sel_inj -1 t_done done 1} {
        set x [first_crossing $t $sig($name) $half $dir $name]
        if {$x eq "" || $x < $t_start} { fail "$path: $name never [expr {$dir > 0 ? "rises" : "falls"}] after start" }
        set ev($key) $x
    }
    set ev(t_hold) ""
    foreach x [crossings $t $sig(hold) $half 1] {
        if {$x > $t_start && $x < $ev(t_inj)} { set ev(t_hold) $x }
    }
    if {$ev(t_hold) eq ""} { fail "$path: hold never rises between start and sel_inj" }
    set clk_rises [list]
    foreach x [crossings $t $sig(cmp_clk) $half 1] { if {$x > $ev(t_inj)} { lappend clk_rises $x } }
    if {[llength $clk_rises] == 0} { fail "$path: the comparator is never clocked" }
    # Flag and its time.
    set t_read [expr {min($ev(t_done) + 1e-9, [lindex $t end])}]
    dict set r pass_flag [expr {[value_at $t $sig(pass) $t_read] > $half ? 1 : 0}]
    dict set r flag_us [expr {($ev(t_done) - $t_start) * 1e6}]
    # Readings from the zero-phase level.
    set w [expr {2.0 * $t_clk}]
    set v_zero [mean $t $sig(vdet) [expr {$ev(t_zero_end) - $w}] $ev(t_zero_end)]
    set v_ref [mean $t $sig(vdet) [expr {$ev(t_hold) - $w}] $ev(t_hold)]
    set v_end [mean $t $sig(vdet) [expr {$ev(t_inj_end) - $w}] $ev(t_inj_end)]
    set read_ref [expr {$v_ref - $v_zero}]
    set read_inj [expr {$v_end - $v_zero}]
    dict set r v_zero $v_zero
    dict set r read_ref_mv [expr {$read_ref * 1e3}]
    dict set r read_inj_mv [expr {$read_inj * 1e3}]
    # Settling on the reference-to-inject step, against the end-of-inject value.
    set band [expr {0.02 * abs($read_inj)}]
    set t_last $ev(t_inj)
    foreach ti $t vi $sig(vdet) {
        if {$ti <= $ev(t_inj) || $ti > $ev(t_inj_end) - $w} continue
        if {abs($vi - $v_end) > $band} { set t_last $ti }
    }
    dict set r settle_us [expr {($t_last - $ev(t_inj)) * 1e6}]
    if {!$tone} {
        # no tone at the antenna pin (a tester's open contact): only the flag and the readings
        return $r
    }
    # The RF gain from the same run: whole cycles ending at the first comparator clock.
    set t1 [lindex $clk_rises 0]
    set ncyc [expr {int(floor(($t1 - $ev(t_inj) - 0.1e-6) * $f_rf))}]
    if {$ncyc < 10} { fail "$path: fewer than 10 RF cycles between inject and the first sample" }
    set ncyc [expr {min($ncyc, 100)}]
    set t0 [expr {$t1 - $ncyc / $f_rf}]
    set vd [list]
    foreach p $sig(outp) n $sig(outn) { lappend vd [expr {$p - $n}] }
    set a_out [fourier_mag $t $vd $f_rf $t0 $t1]
    set a_ant [fourier_mag $t $sig(ant) $f_rf $t0 $t1]
    if {$a_ant <= 0 || $a_out <= 0} { fail "$path: no RF tone at the antenna pin or the outputs" }
    set rf_gain [expr {20.0 * log10($a_out / $a_ant)}]
    dict set r rf_gain_db $rf_gain
    dict set r ant_mv [expr {$a_ant * 1e3}]
    if {$read_ref > 0 && $read_inj > 0} {
        set inferred [expr {20.0 * log10(5.0 * sqrt($read_inj / $read_ref))}]
        dict set r inferred_db $inferred
        dict set r gain_error_db [expr {abs($inferred - $rf_gain)}]
    } else {
        puts "note: a reading is not positive (ref [format %.3g $read_ref] V, inject [format %.3g $read_inj] V): no inferred gain"
    }
    # vdet - vhold just before each decision (DR9), and the votes seen.
    set v_held [mean $t $sig(vhold) [expr {$ev(t_hold) - $w}] $ev(t_hold)]
    set t_lastdec [expr {[lindex $clk_rises end] - 0.5e-9}]
    dict set r hold_step_mv [expr {abs([value_at $t $sig(vhold) $t_lastdec] - $v_held) * 1e3}]
    set dmin ""
    set dmax ""
    foreach x $clk_rises {
        set d [expr {([value_at $t $sig(vdet) [expr {$x - 0.5e-9}]] - [value_at $t $sig(vhold) [expr {$x - 0.5e-9}]]) * 1e3}]
        if {$dmin eq "" || $d < $dmin} { set dmin $d }
        if {$dmax eq "" || $d > $dmax} { set dmax $d }
    }
    dict set r vdiff_min_mv $dmin
    dict set r vdiff_max_mv $dmax
    dict set r decisions [llength $clk_rises]
    return $r
}

proc selftest::show {r names} {
    foreach {name key} $names {
        if {[dict exists $r $key]} { puts [format "%s = %.6g" $name [dict get $r $key]] }
    }
}

proc selftest::main {argv} {
    set vdd 1.2
    if {[info exists ::env(SIGNOFF_VDD)]} { set vdd $::env(SIGNOFF_VDD) }
    set dir .
    if {[info exists ::env(SIGNOFF_DIR)]} { set dir $::env(SIGNOFF_DIR) }
    set all {pass_flag pass_flag flag_us flag_us settle_us settle_us gain_error_db gain_error_db
             v_zero v_zero read_ref_mv read_ref_mv read_inj_mv read_inj_mv inferred_db inferred_db
             rf_gain_db rf_gain_db ant_mv ant_mv vdiff_min_mv vdiff_min_mv vdiff_max_mv vdiff_max_mv
             hold_step_mv hold_step_mv decisions decisions}
    if {$argv eq "notone"} {
        set r [analyse [file join $dir notone.txt] $vdd 0]
        show $r {pass_notone pass_flag flag_notone_us flag_us read_ref_notone_mv read_ref_mv read_inj_notone_mv read_inj_mv}
    } elseif {$argv eq "edge"} {
        set errors {}
        foreach side {low high} {
            set r [analyse [file join $dir edge_$side.txt] $vdd]
            show $r [list pass_$side pass_flag gain_${side}_db rf_gain_db inferred_${side}_db inferred_db \
                         read_ref_${side}_mv read_ref_mv read_inj_${side}_mv read_inj_mv \
                         error_${side}_db gain_error_db]
            if {[dict exists $r gain_error_db]} { lappend errors [dict get $r gain_error_db] }
        }
        # the worse edge; none where either run gave no inferred gain
        if {[llength $errors] == 2} { puts [format "edge_error_db = %.6g" [tcl::mathfunc::max {*}$errors]] }
    } elseif {[llength $argv] == 0} {
        show [analyse [file join $dir selftest.txt] $vdd] $all
    } else {
        foreach path $argv { show [analyse $path $vdd] $all }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "selftest_post.tcl"} {
    selftest::main $argv
}
