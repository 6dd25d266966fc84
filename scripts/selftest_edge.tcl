# selftest_edge.tcl: the decision edges of the built-in gain test (rows decision_low, decision_high;
# DR11). A command bench of signoff: run once a corner from the project's root, with
# SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models, temperature, vdd) and SIGNOFF_NETLIST (the
# cells) set.
#   1. An AC search at 2.44 GHz sets a bench load, one resistor across outp-outn, so that the RF
#      gain |Voutp - Voutn| / |Vant| of the receive chain is 12.5 dB, then 15.5 dB (bisection in
#      log R, 40 steps, from 1 ohm to 1 Mohm).
#   2. For each load, one whole-chain transient with the co-simulated sequencer, as in the bench
#      selftest (a d_cosim's Icarus run can't be repeated in one ngspice process, so each
#      transient is its own ngspice run, and the search another).
#   3. scripts/selftest_post.tcl reads both tables: pass_low (must be 0), pass_high (must be 1),
#      and the RF gain each transient shows beside them.
# Any simulation that fails, a search that does not converge or a table that can't be read ends
# the bench with exit 1.
#
#   tclsh scripts/selftest_edge.tcl                       the bench
#   tclsh scripts/selftest_edge.tcl search DECK TARGET..  the search alone on a deck's circuit,
#                                                         whose load is Rload (tests)

set root [pwd]
set script_dir [file dirname [file normalize [info script]]]




# A project file with $ROOT replaced and its own .include lines read in (kit files stay included).
set prog selftest_edge
source [file join [file dirname [file normalize [info script]]] util.tcl]
proc inline {path} {
    set out {}
    set dir [file dirname $path]
    foreach line [split [string map [list {$ROOT} $::root] [slurp $path]] \n] {
        if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            set p [expr {[file pathtype $name] eq "absolute" ? $name : [file join $dir $name]}]
            if {[string match "*/libs.tech/*" $p] || [string match "*/libs.ref/*" $p]} {
                lappend out $line
            } else {
                lappend out "* ---- $name" [inline $p]
            }
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}




# The bisection, as an ngspice control block: finds Rload for each target gain in dB.
proc search_control {targets} {
    set c {}
    lappend c "set num_threads=1"
    lappend c "ac lin 1 2.44e9 2.44e9"
    lappend c "let g_open = db(mag((v(outp) - v(outn)) / v(ant)))"
    lappend c "echo \"gain_open_db = \$&g_open\""
    lappend c "destroy all"
    set i 0
    foreach target $targets {
        incr i
        lappend c "set lo = 1" "set hi = 1e6"
        lappend c "repeat 40"
        lappend c "  let mid = sqrt(\$lo * \$hi)"
        lappend c "  alter rload = \$&mid"
        lappend c "  ac lin 1 2.44e9 2.44e9"
        lappend c "  let g = db(mag((v(outp) - v(outn)) / v(ant)))"
        lappend c "  if g > $target" "    set hi = \"\$&mid\"" "  else" "    set lo = \"\$&mid\"" "  end"
        lappend c "  destroy all"
        lappend c "end"
        lappend c "let rfound = sqrt(\$lo * \$hi)"
        lappend c "alter rload = \$&rfound"
        lappend c "ac lin 1 2.44e9 2.44e9"
        lappend c "let g = db(mag((v(outp) - v(outn)) / v(ant)))"
        lappend c "echo \"r_load_$i = \$&rfound\"" "echo \"gain_at_load_$i = \$&g\""
        lappend c "destroy all"
    }
    return [join $c \n]
}

# Parse "name = value" lines of an ngspice run.
proc figures {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v] && [string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}

# Search on a circuit (text with an element Rload across outp-outn, a source giving ant ac 1).
# Returns a list of {R gain} pairs, one a target.
proc search {dir circuit targets} {
    write_file [file join $dir edge_search.sp] "* selftest_edge: AC search of the bench load\n$circuit\n.control\n[search_control $targets]\n.endc\n.end"
    set f [figures [ngspice $dir [file join $dir edge_search.sp]]]
    if {![dict exists $f gain_open_db]} { fail "the search gave no open gain" }
    set found {}
    set i 0
    foreach target $targets {
        incr i
        foreach k [list r_load_$i gain_at_load_$i] {
            if {![dict exists $f $k]} { fail "the search gave no $k" }
        }
        set r [dict get $f r_load_$i]
        set g [dict get $f gain_at_load_$i]
        if {abs($g - $target) > 0.01} {
            fail [format "no load sets the gain to %.2f dB (open gain %.2f dB, found %.4g ohm: %.2f dB)" $target [dict get $f gain_open_db] $r $g]
        }
        lappend found [list $r $g]
    }
    return [list [dict get $f gain_open_db] $found]
}

proc bench {} {
    set dir [env_or SIGNOFF_DIR]
    set header [env_or SIGNOFF_HEADER]
    set netlist [env_or SIGNOFF_NETLIST]
    set pdk [env_or PDK_ROOT /opt/pdk]
    write_spiceinit $dir
    set stdcells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set common [join [list ".include $header" ".include $netlist" ".include $stdcells" \
        [inline [file join $::root spice botla.spice]]] \n]
    # 1. the search, on the chip in receive mode (test signals at 0), tone of the stimulus
    set circuit [join [list $common \
        "Vdd vdd 0 {vdd}" "Vrf src 0 dc 0 ac 1" "Rs src ant 50" \
        "Xchip ant outp outn vdd 0 0 0 0 0 0 cmp vdd 0 botla" \
        "Cnp outp 0 100f" "Cnn outn 0 100f" "Rload outp outn 1e6"] \n]
    lassign [search $dir $circuit {12.5 15.5}] g_open found
    puts [format "gain_open_db = %.4f" $g_open]
    # 2. one transient a load
    foreach side {low high} pair $found {
        lassign $pair r g
        puts [format "r_load_%s = %.6g" $side $r]
        puts [format "ac_gain_%s_db = %.4f" $side $g]
        set deck [join [list "* selftest_edge: whole chain, bench load [format %.6g $r] ohm ($side)" $common \
            [inline [file join $::root benches seq_cosim.inc]] \
            [inline [file join $::root benches selftest_stim.inc]] ".param tone_amp=20m" ".param rx_on=1" \
            "Rload outp outn [format %.6g $r]" \
            ".control" "set num_threads=1" "set table = edge_$side.txt" \
            [inline [file join $::root benches selftest_tran.inc]] ".endc" ".end"] \n]
        write_file [file join $dir edge_$side.sp] $deck
        set out [ngspice $dir [file join $dir edge_$side.sp]]
        set f [figures $out]
        if {[dict exists $f run_s]} { puts [format "run_s = %.1f" [dict get $f run_s]] }
        if {![file exists [file join $dir edge_$side.txt]]} { fail "the $side transient wrote no table" }
    }
    # 3. the figures
    set code [catch {exec tclsh [file join $::script_dir selftest_post.tcl] edge 2>@1} out]
    puts $out
    if {$code} { fail "the tables could not be judged" }
}

if {[lindex $argv 0] eq "search"} {
    lassign $argv - deck
    set dir [file dirname [file normalize $deck]]
    write_spiceinit $dir
    set body [slurp $deck]
    lassign [search $dir $body [lrange $argv 2 end]] g_open found
    puts [format "gain_open_db = %.4f" $g_open]
    set i 0
    foreach pair $found {
        incr i
        puts [format "r_load_%d = %.6g" $i [lindex $pair 0]]
        puts [format "gain_at_load_%d = %.4f" $i [lindex $pair 1]]
    }
} else {
    bench
}
