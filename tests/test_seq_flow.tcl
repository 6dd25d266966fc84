# Known answers for the report reading of flow/seq_flow.tcl (the sequencer's flow figures), on the
# typed-in excerpts of tests/cases/seq_flow/: worst of the corners either way round, DRC plus
# antenna, and a missing, cut, garbled or unfinished report must fail.
set flow [file join $::root flow seq_flow.tcl]
set cases [file join $::root tests cases seq_flow]
proc seq_parse {args} {
    set paths [lmap name $args {file join $::cases $name}]
    return [run_script $::flow parse {*}$paths]
}

lassign [seq_parse route_clean.log sta_slow.rpt sta_fast.rpt] code out
set f [figures $out]
check "seq_flow parse runs" [expr {$code == 0}] $out
check "seq_flow: setup slack is slow's 5.4949" [expr {$code == 0 && [near [dict get $f setup_slack_ns] 5.4949 1e-4]}] $out
check "seq_flow: hold slack is fast's 0.0518" [expr {$code == 0 && [near [dict get $f hold_slack_ns] 0.0518 1e-4]}] $out
check "seq_flow: clean route, last DRC count 0 (not 16)" [expr {$code == 0 && [dict get $f route_violations] == 0}] $out
check "seq_flow: gate enable slacks, slow's 0.29 and 13.9995" [expr {$code == 0 && [near [dict get $f gate_hold_slack_ns] 0.29 1e-4] && [near [dict get $f gate_settle_slack_ns] 13.9995 1e-4]}] $out
check "seq_flow: cells and area" [expr {$code == 0 && [dict get $f cell_count] == 221 && [near [dict get $f cell_area_um2] 3445.5 0.05]}] $out

# the worst side comes from the other corner: fast's setup, slow's hold; reports in both orders
foreach order {{sta_slow.rpt sta_fast_tight.rpt} {sta_fast_tight.rpt sta_slow.rpt}} {
    lassign [seq_parse route_clean.log {*}$order] code out
    set f [figures $out]
    check "seq_flow: setup 1.25 from fast, hold 0.3414 from slow ($order)" [expr {$code == 0
        && [near [dict get $f setup_slack_ns] 1.25 1e-4] && [near [dict get $f hold_slack_ns] 0.3414 1e-4]
        && [near [dict get $f setup_slack_slow_ns] 5.4949 1e-4] && [near [dict get $f hold_slack_fast_ns] 0.9 1e-4]}] $out
}
# a negative hold slack keeps its sign; DRC and antenna violations add up (3 + 2)
foreach order {{sta_slow.rpt sta_fast_negative.rpt} {sta_fast_negative.rpt sta_slow.rpt}} {
    lassign [seq_parse route_dirty.log {*}$order] code out
    set f [figures $out]
    check "seq_flow: hold -0.083, 5 route violations ($order)" [expr {$code == 0
        && [near [dict get $f hold_slack_ns] -0.083 1e-4] && [near [dict get $f setup_slack_ns] 5.4949 1e-4]
        && [dict get $f route_violations] == 5 && [dict get $f route_drc_violations] == 3
        && [dict get $f antenna_violations] == 2}] $out
}

# what must fail: a missing report or corner, a cut or garbled one, an unfinished route
foreach {what args} {
    "a missing route log"              {no_such_route.log sta_slow.rpt sta_fast.rpt}
    "a missing corner report"          {route_clean.log sta_slow.rpt no_such_fast.rpt}
    "one corner only"                  {route_clean.log sta_slow.rpt}
    "the same corner twice"            {route_clean.log sta_slow.rpt sta_slow.rpt}
    "a cut report"                     {route_clean.log sta_slow_cut.rpt sta_fast.rpt}
    "an unconstrained slack (INF)"     {route_clean.log sta_slow_unconstrained.rpt sta_fast.rpt}
    "a garbled DRC count"              {route_garbled.log sta_slow.rpt sta_fast.rpt}
    "a route that did not complete"    {route_unfinished.log sta_slow.rpt sta_fast.rpt}
    "a route log given as a report"    {route_clean.log route_clean.log sta_fast.rpt}
    "a lost clock-gate check (INF)"    {route_clean.log sta_slow.rpt sta_fast_nogate.rpt}
    "a slack of 1e30 (no path)"        {route_clean.log sta_slow_nopath.rpt sta_fast.rpt}
} {
    lassign [seq_parse {*}$args] code out
    check "seq_flow fails on $what" [expr {$code != 0 && ![string match "*_slack_ns =*" $out]}] $out
}
