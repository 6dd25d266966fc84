# seq_tb.tcl: the command bench seq_tb (rows sequencer_bench and sequencer_reset). Compiles the
# sequencer (rtl/botla_seq.sv), the real-number model (model/botla.sv) and the self-checking bench
# (benches/seq_tb.sv) with Icarus (iverilog -g2012), runs it with vvp in $SIGNOFF_DIR (build/seq_tb
# when run by hand), reads the bench's log and prints
#   checks = N            checks the bench ran
#   failures = N          checks that failed (row sequencer_bench: max 0)
#   unknown_outputs = N   sequencer outputs read as x or z after a reset (row sequencer_reset: max 0)
# The failed checks and unknown outputs are repeated on stderr. A compile or run that fails, or a
# log that can't be read as the bench writes it, ends the bench with exit 1 and no figures.
#
#   tclsh scripts/seq_tb.tcl              the bench, from the project's root
#   tclsh scripts/seq_tb.tcl parse LOG    read a saved log only (tests/test_seq_tb.tcl)



# The bench's log as a dict {checks F failures F unknown U problems {lines}}; an error when the log
# is not what the bench writes: no end line, a line after it, counts that don't add up, no check at
# all, or a simulator error.
set prog seq_tb
source [file join [file dirname [file normalize [info script]]] util.tcl]
proc parse_log {text} {
    set ok 0
    set failed {}
    set unknown {}
    set end {}
    foreach line [split $text \n] {
        if {[string match "seq_tb: *" $line]} {
            if {$end ne ""} { error "a bench line after the end line: $line" }
            if {[regexp {^seq_tb: end, (\d+) checks, (\d+) failures, (\d+) unknown outputs$} $line -> n f u]} {
                set end [list $n $f $u]
            } elseif {[string match "seq_tb: ok *" $line]} {
                incr ok
            } elseif {[string match "seq_tb: FAIL *" $line]} {
                lappend failed $line
            } elseif {[string match "seq_tb: UNKNOWN *" $line]} {
                lappend unknown $line
            } else {
                error "a bench line not understood: $line"
            }
        } elseif {[regexp -nocase {error|fatal|assert|not supported|sorry} $line]} {
            error "the simulator reported: $line"
        }
    }
    if {$end eq ""} { error "no end line (the bench did not finish)" }
    lassign $end n f u
    if {$n == 0} { error "the bench ran no check" }
    if {$ok + [llength $failed] != $n} {
        error "the end line says $n checks, the log holds $ok passed and [llength $failed] failed"
    }
    if {[llength $failed] != $f} { error "the end line says $f failures, the log holds [llength $failed]" }
    if {[llength $unknown] != $u} { error "the end line says $u unknown outputs, the log holds [llength $unknown]" }
    return [dict create checks $n failures $f unknown $u problems [concat $failed $unknown]]
}

proc report {text} {
    if {[catch {parse_log $text} r]} { fail "the log can't be read: $r" }
    foreach line [dict get $r problems] { puts stderr $line }
    puts "checks = [dict get $r checks]"
    puts "failures = [dict get $r failures]"
    puts "unknown_outputs = [dict get $r unknown]"
}

# Run a program with its output to a file; a non-zero exit or a failure to start ends the bench.
proc run_to {log args} {
    if {[catch {exec {*}$args >& $log} msg opts]} {
        set tail [join [lrange [split [string trim [slurp $log]] \n] end-20 end] \n]
        fail "[lindex $args 0] failed ($msg); the end of $log:\n$tail"
    }
}

if {[lindex $argv 0] eq "parse"} {
    if {[llength $argv] != 2} { fail "usage: tclsh scripts/seq_tb.tcl parse LOG" }
    report [slurp [lindex $argv 1]]
    exit 0
}
if {[llength $argv] != 0} { fail "usage: tclsh scripts/seq_tb.tcl \[parse LOG\]" }

set sources {rtl/botla_seq.sv model/botla.sv benches/seq_tb.sv}
foreach src $sources {
    if {![file readable $src]} { fail "can't read $src (run from the project's root)" }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir build/seq_tb
}
file mkdir $dir
set vvp [file join $dir seq_tb.vvp]
set log [file join $dir seq_tb.log]
file delete -force $vvp $log
run_to [file join $dir seq_tb.compile.log] iverilog -g2012 -o $vvp {*}$sources
set t0 [clock milliseconds]
run_to $log vvp -n $vvp
puts stderr [format "seq_tb: vvp ran %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
report [slurp $log]
