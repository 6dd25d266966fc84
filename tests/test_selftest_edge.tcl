# Known answers for the bench-load search of scripts/selftest_edge.tcl (decision rows, DR11),
# on the ideal amplifier of tests/cases/edge_search_amp.sp: gain 10 R / (R + 100).
set edge [file join $::root scripts selftest_edge.tcl]
set tmp [file join $::root build tests edge]
file mkdir $tmp
file copy -force [file join $::root tests cases edge_search_amp.sp] $tmp/amp.sp
lassign [run_script $edge search $tmp/amp.sp 12.5 15.5] code out
set f [figures $out]
check "edge search runs" [expr {$code == 0}] $out
check "edge search: open gain 20 dB" [near [dict get $f gain_open_db] 20.0 0.01]
check "edge search: 12.5 dB at 72.92 ohm" [near [dict get $f r_load_1] 72.92 0.1]
check "edge search: 15.5 dB at 147.32 ohm" [near [dict get $f r_load_2] 147.32 0.2]
# the other order of targets gives the same loads, each with its own target
lassign [run_script $edge search $tmp/amp.sp 15.5 12.5] code out
set f [figures $out]
check "edge search, targets the other way round" [expr {$code == 0 && [near [dict get $f r_load_1] 147.32 0.2] && [near [dict get $f r_load_2] 72.92 0.1]}] $out
# a gain above the open gain can't be set by a load: the search must fail, not pass a wrong load
lassign [run_script $edge search $tmp/amp.sp 25] code out
check "edge search fails when no load reaches the gain" [expr {$code != 0}] $out
# a deck that does not simulate must fail
set bad [open $tmp/broken.sp w]
puts $bad "* broken\nVrf src 0 dc 0 ac 1\nRload outp outn nonsense_value"
close $bad
lassign [run_script $edge search $tmp/broken.sp 12.5] code out
check "edge search fails on a broken deck" [expr {$code != 0}] $out
