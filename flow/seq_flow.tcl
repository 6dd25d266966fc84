# seq_flow.tcl: botla_seq (rtl/botla_seq.sv) through the kit's stock OpenROAD flow, synthesis to
# detailed route, and its figures from the routed layout.
#   tclsh flow/seq_flow.tcl                     run the flow in build/seq_flow, time the routed layout, print figures
#   tclsh flow/seq_flow.tcl parse ROUTE_LOG STA_REPORT...   print the figures of existing reports
# The flow is ORFS's own Makefile ($FLOW_HOME) with flow/config.mk; each corner (slow, fast) is then
# timed alone by flow/seq_sta.tcl on the routed layout, extracted afresh, with the 5% derate of
# flow/constraint.sdc. Figures, as "name = number":
#   setup_slack_ns, hold_slack_ns   worst over the slow and fast corners (every check: registers,
#                                   ports, recovery/removal, the clock gate, the asynchronous bound)
#   route_violations                detailed-route DRC violations + nets that break the antenna rule
#   gate_hold_slack_ns, gate_settle_slack_ns   the comparator's clock gate's enable checks (already
#                                   in the slacks above; read apart so that a lost check shows)
#   route_drc_violations, antenna_violations, cell_count, cell_area_um2 (logic cells, fillers and
#   taps aside), die_area_um2, and each corner's slacks.
# Exits non-zero when a step fails or a figure can't be read: a missing report is never a zero.
set root [file normalize [file join [file dirname [info script]] ..]]

# The number after a line's fixed words; every such line of the text, in order.
proc numbers_after {text words pattern} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*${words}\\s+(\\S+)\\s*\\.?\\s*\$" $line -> value]} {
            if {![regexp $pattern $value]} { error "'$line': '$value' is not a number" }
            lappend found $value
        }
    }
    return $found
}
proc read_text {path} {
    if {![file isfile $path]} { error "no report $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}
set real {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
set count {^[0-9]+$}

# Detailed routing's violations: its last "Number of violations = N" (DRT-0199), after the run
# reached its end (DRT-0198 "Complete detail routing").
proc route_drc {path} {
    set text [read_text $path]
    if {[regexp {\[ERROR} $text]} { error "$path: the detailed router stopped with an error" }
    if {![regexp {Complete detail routing} $text]} { error "$path: detailed routing did not complete" }
    set n {}
    foreach line [split $text \n] {
        if {[regexp {Number of violations\s*=\s*(\S+?)\.?\s*$} $line -> value]} { set n $value }
    }
    if {$n eq ""} { error "$path: no count of violations" }
    if {![regexp $::count $n]} { error "$path: '$n' is not a count of violations" }
    return $n
}

# One corner's report of flow/seq_sta.tcl, as a dict: corner, setup, hold, antenna, cells, area.
proc sta_report {path} {
    set text [read_text $path]
    if {![regexp -line {^corner (slow|fast)\M} $text -> corner]} { error "$path: no corner named" }
    set r [dict create corner $corner]
    foreach {key words pattern} [list setup {worst slack max} $::real hold {worst slack min} $::real \
            antenna {antenna net violations} $::count cells {logic cells} $::count \
            area {logic cell area um2} $::real gate_hold {gate enable slack min} $::real \
            gate_settle {gate enable slack max} $::real] {
        set values [numbers_after $text $words $pattern]
        if {[llength $values] != 1} { error "$path: [llength $values] lines '$words N', not one" }
        set value [lindex $values 0]
        # OpenSTA's "no path" is a huge number where it isn't INF: a slack is a period's size
        if {$pattern eq $::real && $key ne "area" && abs($value) >= 1e3} { error "$path: '$words $value' is no timed path" }
        dict set r $key $value
    }
    return $r
}

# The figures from the route log and the corners' reports; slow and fast must both be there.
proc figures {route_log sta_reports} {
    set drc [route_drc $route_log]
    set seen {}
    foreach path $sta_reports {
        set r [sta_report $path]
        set c [dict get $r corner]
        if {$c in $seen} { error "$path: corner $c twice" }
        lappend seen $c
        lappend setups [dict get $r setup]
        lappend holds [dict get $r hold]
        lappend antennas [dict get $r antenna]
        lappend cells [dict get $r cells]
        lappend areas [dict get $r area]
        lappend gate_holds [dict get $r gate_hold]
        lappend gate_settles [dict get $r gate_settle]
        set corner_lines($c) [list "setup_slack_${c}_ns = [dict get $r setup]" "hold_slack_${c}_ns = [dict get $r hold]"]
    }
    foreach c {slow fast} {
        if {$c ni $seen} { error "no report of the $c corner" }
    }
    if {[llength [lsort -unique $cells]] != 1} { error "the corners' reports count different cells: $cells" }
    set antenna [tcl::mathfunc::max {*}$antennas]
    set out {}
    lappend out "setup_slack_ns = [tcl::mathfunc::min {*}$setups]"
    lappend out "hold_slack_ns = [tcl::mathfunc::min {*}$holds]"
    lappend out "route_violations = [expr {$drc + $antenna}]"
    lappend out "route_drc_violations = $drc"
    lappend out "antenna_violations = $antenna"
    lappend out "gate_hold_slack_ns = [tcl::mathfunc::min {*}$gate_holds]"
    lappend out "gate_settle_slack_ns = [tcl::mathfunc::min {*}$gate_settles]"
    lappend out "cell_count = [lindex $cells 0]"
    lappend out "cell_area_um2 = [lindex $areas 0]"
    foreach c {slow fast} { lappend out {*}$corner_lines($c) }
    return $out
}

if {[lindex $argv 0] eq "parse"} {
    if {[llength $argv] < 3} { puts stderr "usage: seq_flow.tcl parse ROUTE_LOG STA_REPORT..."; exit 2 }
    if {[catch {figures [lindex $argv 1] [lrange $argv 2 end]} lines]} { puts stderr "seq_flow: $lines"; exit 1 }
    puts [join $lines \n]
    exit 0
}
if {[llength $argv]} { puts stderr "usage: seq_flow.tcl \[parse ROUTE_LOG STA_REPORT...\]"; exit 2 }

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set work [file join $root build seq_flow]
set base [file join $work results ihp-sg13g2 botla_seq base]
set logs [file join $work logs ihp-sg13g2 botla_seq base]
set sta [file join $work sta]
if {[catch {
    file delete -force $work
    file mkdir $sta
    # the flow's own threads keep to two cores; its log goes to build/seq_flow/flow.log
    set flow_log [file join $work flow.log]
    puts "+ make -C $flow_home DESIGN_CONFIG=flow/config.mk WORK_HOME=build/seq_flow NUM_CORES=2 finish > build/seq_flow/flow.log"
    if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish > $flow_log 2>@1} err]} {
        set tail [lrange [split [read_text $flow_log] \n] end-30 end]
        error "the flow stopped ($err); the end of $flow_log:\n[join $tail \n]"
    }
    set env(FLOW_HOME) $flow_home
    set env(SEQ_ODB) [file join $base 6_final.odb]
    set reports {}
    foreach corner {slow fast} {
        set env(SEQ_CORNER) $corner
        set env(SEQ_OUT) [file join $sta $corner.rpt]
        puts "+ openroad -no_init -threads 1 -exit flow/seq_sta.tcl (corner $corner)"
        exec openroad -no_init -threads 1 -exit [file join $root flow seq_sta.tcl] > [file join $sta $corner.log] 2>@1
        lappend reports $env(SEQ_OUT)
    }
    set lines [figures [file join $logs 5_2_route.log] $reports]
    # the die, from the floorplan's DIE_AREA as the routed DEF has it
    set def [read_text [file join $base 6_final.def]]
    if {![regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $def -> x0 y0 x1 y1]
        || ![regexp {UNITS DISTANCE MICRONS (\d+)} $def -> dbu]} {
        error "no die area in [file join $base 6_final.def]"
    }
    lappend lines "die_area_um2 = [format %.1f [expr {($x1 - $x0) * ($y1 - $y0) / double($dbu) / $dbu}]]"
} err]} {
    puts stderr "seq_flow: $err"
    exit 1
}
puts [join $lines \n]
