# run.tcl: the project's own tests of the measurements it writes (not of signoff's checks).
#   tclsh tests/run.tcl          runs every tests/test_*.tcl and ends with "N passed, N failed"
# A test file calls check NAME EXPR-RESULT; a case listed in tests/known_misses.txt is a known miss:
# printed, and not counted as a failure.
set ::root [file normalize [file join [file dirname [info script]] ..]]
set ::passed 0
set ::failed 0
set ::missed 0
set ::known {}
set km [file join $::root tests known_misses.txt]
if {[file exists $km]} {
    set fh [open $km]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} { lappend ::known [lindex $line 0] }
    }
    close $fh
}
proc check {name ok {detail ""}} {
    if {$ok} {
        incr ::passed
        puts "ok      $name"
    } elseif {$name in $::known} {
        incr ::missed
        puts "missed  $name (a known miss, listed in tests/known_misses.txt) $detail"
    } else {
        incr ::failed
        puts "FAILED  $name $detail"
    }
}
# Run a script, returning {exit-code output}.
proc run_script {args} {
    set code [catch {exec tclsh {*}$args 2>@1} out opts]
    if {$code} {
        set ec [lindex [dict get $opts -errorcode] 2]
        if {$ec eq ""} { set ec 1 }
        return [list $ec $out]
    }
    return [list 0 $out]
}
# The figures "name = number" of an output, as a dict (the last value of a name wins;
# all values under a name are in figure_list).
proc figures {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}
proc near {a b tol} { expr {[string is double -strict $a] && abs($a - $b) <= $tol} }
foreach test [lsort [glob -directory [file join $::root tests] test_*.tcl]] {
    puts "-- [file tail $test]"
    if {[catch {source $test} err]} { check "[file tail $test] (ran to its end)" 0 $err }
}
if {$::missed} { puts "known misses: $::missed" }
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
