# Known answers for scripts/selftest_post.tcl on the synthetic tables of tests/cases
# (written by tests/cases/make_selftest_cases.tcl; the answers follow from its time line).
set post [file join $::root scripts selftest_post.tcl]
set cases [file join $::root tests cases]
proc case_figures {post path} {
    lassign [run_script $post $path] code out
    return [list $code [figures $out] $out]
}
lassign [case_figures $post $cases/selftest_nominal.txt] code f
check "nominal runs" [expr {$code == 0}]
check "nominal pass_flag is 1" [expr {[dict get $f pass_flag] == 1}]
check "nominal flag_us is 1.73125" [near [dict get $f flag_us] 1.73125 0.001]
check "nominal readings 20 and 80 mV" [expr {[near [dict get $f read_ref_mv] 20 0.05] && [near [dict get $f read_inj_mv] 80 0.05]}]
check "nominal inferred gain 20 dB" [near [dict get $f inferred_db] 20 0.01]
check "nominal RF gain 20 dB from the Fourier terms" [near [dict get $f rf_gain_db] 20 0.01]
check "nominal gain error 0" [near [dict get $f gain_error_db] 0 0.01]
# 60 mV step settling to 2% of 80 mV with tau 50 ns: 50 ns ln(37.5) = 0.1812 us
check "nominal settle 0.181 us" [near [dict get $f settle_us] 0.1812 0.004]
check "nominal 16 decisions" [expr {[dict get $f decisions] == 16}]
lassign [case_figures $post $cases/selftest_halfgain.txt] code f
check "halfgain error is 6.02 dB (a factor of 2 shows)" [near [dict get $f gain_error_db] 6.0206 0.01]
check "halfgain error is a magnitude" [expr {[dict get $f gain_error_db] > 0}]
lassign [case_figures $post $cases/selftest_unsettled.txt] code f
check "unsettled detector settles later than 0.5 us" [expr {[dict get $f settle_us] > 0.5}]
lassign [case_figures $post $cases/selftest_fail_droop.txt] code f
check "fail flag is 0" [expr {[dict get $f pass_flag] == 0}]
# vhold droops 2 mV/us from 800 ns: vdiff before the first decision (1283.9 ns) is
# 60 + 0.968 mV, before the last (1752.6 ns) 60 + 1.905 mV
check "droop: vdiff min is the first decision" [near [dict get $f vdiff_min_mv] 60.968 0.02]
check "droop: vdiff max is the last decision" [near [dict get $f vdiff_max_mv] 61.905 0.02]
lassign [case_figures $post $cases/selftest_creep.txt] code f
check "creep: vdiff min is the last decision" [near [dict get $f vdiff_min_mv] 58.095 0.02]
check "creep: vdiff max is the first decision" [near [dict get $f vdiff_max_mv] 59.032 0.02]
# hold step: vhold 0.5 ns before the last decision (1752.625 ns) against its mean over the two
# cycles before hold rises (800 ns): 2 mV/us over 952.6 ns = 1.905 mV, a magnitude in both signs
check "creep: hold step 1.905 mV" [near [dict get $f hold_step_mv] 1.905 0.01]
lassign [case_figures $post $cases/selftest_fail_droop.txt] code f
check "droop: hold step 1.905 mV" [near [dict get $f hold_step_mv] 1.905 0.01]
lassign [case_figures $post $cases/selftest_nominal.txt] code f
check "nominal: hold step 0" [near [dict get $f hold_step_mv] 0 0.001]
# hold rises twice (zero-phase hold for the presence check, then the reference hold): the
# reference is read before the last rise, and the hold step counts from it
lassign [case_figures $post $cases/selftest_zhold.txt] code f
check "zhold runs" [expr {$code == 0}]
check "zhold: reference read before the last hold rise, 20 mV" [near [dict get $f read_ref_mv] 20 0.05]
check "zhold: hold step 0" [near [dict get $f hold_step_mv] 0 0.001]
check "zhold: inferred gain 20 dB" [near [dict get $f inferred_db] 20 0.01]
lassign [case_figures $post $cases/selftest_negative.txt] code f
check "falling readings give no gain error" [expr {![dict exists $f gain_error_db] && [near [dict get $f read_ref_mv] -20 0.05]}]
# Missing and garbled inputs must fail.
lassign [run_script $post $cases/no_such_table.txt] code out
check "a missing table fails" [expr {$code != 0}]
set tmp [file join $::root build tests]
file mkdir $tmp
set src [open $cases/selftest_nominal.txt]
set lines [split [read $src] \n]
close $src
set bad [open $tmp/garbled.txt w]
puts $bad [join [lreplace $lines 900 900 " 8.1e-07 0 0 x 0 0 0 0 0 0.5 0.5 0 0.8 0.8"] \n]
close $bad
lassign [run_script $post $tmp/garbled.txt] code out
check "a garbled line fails" [expr {$code != 0}] $out
set bad [open $tmp/nocolumn.txt w]
puts $bad [join [lmap l $lines {lrange $l 0 end-1}] \n]
close $bad
lassign [run_script $post $tmp/nocolumn.txt] code out
check "a missing column fails" [expr {$code != 0}] $out
set bad [open $tmp/cut.txt w]
puts $bad [join [lrange $lines 0 1500] \n]
close $bad
lassign [run_script $post $tmp/cut.txt] code out
check "a run cut before the flag fails" [expr {$code != 0}] $out
# Edge runs: edge_error_db is the larger of the two runs' gain errors, in either order, and
# missing where a run gives no inferred gain.
proc edge_case {post low high} {
    set dir [file join $::root build tests edge_post]
    file delete -force $dir
    file mkdir $dir
    file copy $low $dir/edge_low.txt
    file copy $high $dir/edge_high.txt
    set ::env(SIGNOFF_DIR) $dir
    lassign [run_script $post edge] code out
    unset ::env(SIGNOFF_DIR)
    return [list $code [figures $out] $out]
}
lassign [edge_case $post $cases/selftest_halfgain.txt $cases/selftest_nominal.txt] code f out
check "edge: worse error 6.02 dB from the low run" [expr {$code == 0 && [near [dict get $f edge_error_db] 6.0206 0.01]}] $out
check "edge: each run's error printed" [expr {[near [dict get $f error_low_db] 6.0206 0.01] && [near [dict get $f error_high_db] 0 0.01]}] $out
lassign [edge_case $post $cases/selftest_nominal.txt $cases/selftest_halfgain.txt] code f out
check "edge: worse error 6.02 dB from the high run" [expr {$code == 0 && [near [dict get $f edge_error_db] 6.0206 0.01]}] $out
lassign [edge_case $post $cases/selftest_nominal.txt $cases/selftest_negative.txt] code f out
check "edge: no edge error where a run has no inferred gain" [expr {$code == 0 && ![dict exists $f edge_error_db]}] $out
set tmpd [file join $::root build tests edge_post_missing]
file delete -force $tmpd; file mkdir $tmpd
file copy $cases/selftest_nominal.txt $tmpd/edge_low.txt
set ::env(SIGNOFF_DIR) $tmpd
lassign [run_script $post edge] code out
unset ::env(SIGNOFF_DIR)
check "edge: a missing high run fails" [expr {$code != 0}] $out
