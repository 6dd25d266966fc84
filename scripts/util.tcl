# util.tcl: helpers shared by the project's command-bench scripts (model_bench.tcl, seq_tb.tcl, det_loop.tcl,
# selftest_edge.tcl). A script sets ::prog (the name its errors carry) and sources this file.

# An error ends the script with exit 1 and one line on stderr: a bench that can't run fails.
proc fail {msg} {
    puts stderr "$::prog: $msg"
    exit 1
}

# An environment variable that signoff sets for a command bench, or the default if one is given.
proc env_or {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    fail "$name is not set (run this as a signoff command bench)"
}

# A file's whole text; a missing or unreadable file fails.
proc slurp {path} {
    if {![file readable $path]} { fail "can't read $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Write a text file whole.
proc write_file {path text} {
    set fh [open $path w]
    puts $fh $text
    close $fh
}

# ngspice's start-up file for the kit's compiled models, one thread, in a run folder.
proc write_spiceinit {dir} {
    set osdi [file join [env_or PDK_ROOT /opt/pdk] ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10"}
    foreach m {psp103 psp103_nqs r3_cmc mosvar} { lappend lines "osdi [file join $osdi $m.osdi]" }
    write_file [file join $dir .spiceinit] [join $lines \n]
}

# Run ngspice on a deck in dir; returns its output. Exit status or an error line is a failure
# (warnings, such as a singular matrix met while gmin stepping, are not); more adds patterns.
proc ngspice {dir deck {more ""}} {
    set log [file join $dir [file rootname [file tail $deck]].log]
    set code [catch {exec sh -c "cd '$dir' && ngspice -b '[file tail $deck]' > '$log' 2>&1"} err]
    set out [slurp $log]
    if {$code} { fail "ngspice failed on $deck: $err (see $log)" }
    set bad {^\s*error|simulation interrupted|timestep too small}
    if {$more ne ""} { append bad "|$more" }
    foreach line [split $out \n] {
        if {[regexp -nocase $bad $line]} { fail "ngspice on $deck: $line (see $log)" }
    }
    return $out
}
