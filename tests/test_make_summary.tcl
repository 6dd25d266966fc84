# scripts/make_summary.tcl: the decision and the missed rows from a `signoff sim` log, as printed.
set sum [file join $::root scripts make_summary.tcl]
set dir [file join $::root build tests make_summary]
file delete -force $dir
file mkdir $dir
proc ms_log {path lines} { set fh [open $path w]; puts $fh [join $lines \n]; close $fh }
ms_log $dir/pass.log {
    "selftest tt: pass_flag=1, flag_us=1.731, rf_gain_db=26.98, inferred_db=25.70, gain_error_db=1.28"
    "row selftest_typical, met on the schematic: 1 (at least 1) at tt"
    "row detector_settle, missed on the schematic: 0.78 us (at most 0.5) at tt"
    "row gain_inferred, met on the schematic: 1.28 dB (at most 1.5) at tt"
}
lassign [run_script $sum $dir/pass.log] code out
check "make_summary runs" [expr {$code == 0}] $out
check "make_summary: pass with both gains and the missed row" [expr {$out eq "make: the gain test at tt decided pass, flag 1 (RF gain 26.98 dB, inferred from the readings 25.70 dB); rows missed: detector_settle"}] $out
ms_log $dir/fail.log {
    "selftest tt: pass_flag=0, rf_gain_db=12.10, inferred_db=12.90"
    "row selftest, missed on the schematic: 0 (at least 1) at tt"
    "row selftest_typical, not measured: 1 of 1 runs gave no value"
}
lassign [run_script $sum $dir/fail.log] code out
check "make_summary: a fail names both rows" [expr {$out eq "make: the gain test at tt decided fail, flag 0 (RF gain 12.10 dB, inferred from the readings 12.90 dB); rows missed: selftest, selftest_typical"}] $out
ms_log $dir/none.log {"row selftest, not measured: 1 of 1 runs gave no value"}
lassign [run_script $sum $dir/none.log] code out
check "make_summary fails on a log with no selftest figures" [expr {$code != 0}]
lassign [run_script $sum $dir/no_such.log] code out
check "make_summary fails on a missing log" [expr {$code != 0}]
