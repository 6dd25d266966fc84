set root [pwd]
set prog det_loop
source [file join [file dirname [file normalize [info script]]] util.tcl]

# LOOPS
# Each loop is broken at one device's gate, so the load side of the break is that gate alone.
set loops {
    ota  XMA2
    rcs  XMBS
    rcr  XMBR
}

# botla_det's text in a cells netlist: {before body after}, body from .subckt to .ends
proc det_subckt {cells} {
    set start [regexp -nocase -indices -line {^\s*\.subckt\s+botla_det\s.*$} $cells m]
    if {!$start} { fail "no .subckt botla_det in the cells netlist" }
    set i0 [lindex $m 0]
    set rest [string range $cells $i0 end]
    if {![regexp -nocase -indices -line {^\s*\.ends.*$} $rest e]} { fail "botla_det has no .ends" }
    set i1 [expr {$i0 + [lindex $e 1]}]
    return [list [string range $cells 0 [expr {$i0 - 1}]] [string range $cells $i0 $i1] \
        [string range $cells [expr {$i1 + 1}] end]]
}

# Node of a device's terminal (0 drain, 1 gate, 2 source, 3 bulk) in botla_det.
proc terminal {body inst k} {
    foreach line [split $body \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] $inst]} {
            if {[llength $w] < 6} { fail "device $inst has too few nodes: $line" }
            return [lindex $w [expr {$k + 1}]]
        }
    }
    fail "no device $inst in botla_det"
}

# The cells netlist with the loop broken at inst's gate: the gate moves to node lb_b, and a probe
# joins it to the rest of the net (lb_a): vlb sets v(lb_b) - v(lb_a), ilb pushes current into lb_a.
# extra: lines added inside botla_det (the inject phase's DC holds).
proc break_loop {cells inst extra} {
    lassign [det_subckt $cells] before body after
    set gate [terminal $body $inst 1]
    set out {}
    set done 0
    foreach line [split $body \n] {
        set w [regexp -all -inline {\S+} $line]
        if {!$done && [string equal -nocase [lindex $w 0] $inst]} {
            set w [lreplace $w 2 2 lb_b]
            set line [join $w " "]
            set done 1
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            lappend out "vlb lb_b $gate dc 0 ac 0" "ilb 0 $gate dc 0 ac 0" "vpa lb_a $gate 0" {*}$extra
        }
        lappend out $line
    }
    return "$before[join $out \n]$after"
}

# PHASE MARGIN
# T from the two injections (Middlebrook): Tv = -v(a)/v(b) with the voltage probe driven, Ti =
# -i(a)/i(b) with the current probe driven, T = (Tv Ti - 1) / (Tv + Ti + 2). Rows of the table:
# freq, then v(lb_a), v(lb_b) with vlb driven, then v(lb_a), i(vlb) with ilb driven (re, im each).
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { fail "division by zero in the loop gain" }
    list [expr {($ar*$br + $ai*$bi) / $d}] [expr {($ai*$br - $ar*$bi) / $d}]
}
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc cneg {a} { list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}] }

proc loop_gain {row} {
    if {[llength $row] != 9} { fail "a loop-gain row needs 9 numbers: $row" }
    foreach v $row {
        if {![string is double -strict $v] || [string match -nocase *n* $v]} { fail "not a number in a loop-gain row: $row" }
    }
    lassign $row f var vai vbr vbi iar iai ibr ibi
    set tv [cneg [cdiv [list $var $vai] [list $vbr $vbi]]]
    # with ilb driven, i(vlb) flows from lb_b to lb_a inside the probe, so the gate side takes
    # -i(vlb) and the driving side gives -i(vlb) - 1
    set ib [cneg [list $ibr $ibi]]
    set ia [list [expr {[lindex $ib 0] - 1.0}] [lindex $ib 1]]
    set ti [cneg [cdiv $ia $ib]]
    set num [cadd [cmul $tv $ti] {-1 0}]
    set den [cadd [cadd $tv $ti] {2 0}]
    return [list $f {*}[cdiv $num $den]]
}

# Unity-gain frequency and phase margin of T(f) given as {f re im} rows, frequencies rising, the
# phase unwrapped from the first row. Every fall of |T| through 1 is a crossing, and the least
# margin of them counts. A gain below 1 over the whole sweep has no margin to lose (180 degrees);
# a gain still above 1 at the sweep's end can't be judged and fails.
proc phase_margin {rows} {
    if {[llength $rows] < 2} { fail "a loop-gain sweep needs two points or more" }
    set prev {}
    set best {}
    foreach r $rows {
        lassign $r f re im
        set mag [expr {hypot($re, $im)}]
        set ph [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$prev ne ""} {
            lassign $prev f0 m0 p0
            if {$f <= $f0} { fail "loop-gain frequencies must rise" }
            while {$ph - $p0 > 180} { set ph [expr {$ph - 360}] }
            while {$ph - $p0 < -180} { set ph [expr {$ph + 360}] }
            if {$m0 >= 1.0 && $mag < 1.0} {
                set k [expr {log($m0) / (log($m0) - log($mag))}]
                set fc [expr {exp(log($f0) + $k * (log($f) - log($f0)))}]
                set pm [expr {180.0 + $p0 + $k * ($ph - $p0)}]
                if {$best eq "" || $pm < [lindex $best 1]} { set best [list $fc $pm] }
            }
        }
        set prev [list $f $mag $ph]
    }
    if {[lindex $prev 1] >= 1.0} { fail "the loop gain is still above 1 at [lindex $prev 0] Hz" }
    if {$best eq ""} { return [list 0 180.0] }
    return $best
}


proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)" $out -> v] || ![string is double -strict $v]} {
        fail "no figure $name in the run"
    }
    return $v
}

proc read_table {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        # wrdata: a frequency column before each vector's real and imaginary parts
        if {[llength $w] != 12} { fail "unexpected line in $path: $line" }
        lappend rows [list [lindex $w 0] {*}[lrange $w 1 2] {*}[lrange $w 4 5] {*}[lrange $w 7 8] {*}[lrange $w 10 11]]
    }
    if {![llength $rows]} { fail "$path is empty" }
    return $rows
}

# Zero phase: det_en and zero high, both paths open, hold tracking. Inject phase: zero low, the
# inject path selected, hold open; the nodes that then float keep their zero-phase levels through
# 1 GH chokes, which open above a few Hz.
proc deck {dir name header cells phase} {
    if {$phase eq "zero"} {
        set ctl "vdd vdd vdd 0 0 0 0"
    } else {
        set ctl "vdd vdd 0 0 vdd vdd 0"
    }
    set spice [list "* det_loop $name $phase" ".include $header" ".include $cells" \
        ".include $::root/spice/botla.spice" \
        "Vdd vdd 0 {vdd}" "Rant ant 0 50" \
        "Xchip ant outp outn $ctl cmp vdd 0 botla" \
        "Cnp outp 0 100f" "Cnn outn 0 100f" \
        ".control" "set num_threads=1" "op" \
        "let vx = v(xchip.xdet.hold_x)" "echo \"v_x = \$&vx\"" \
        "let vg = v(xchip.xdet.hold_gm)" "echo \"v_gm = \$&vg\"" \
        "let vh = v(xchip.vhold)" "echo \"v_hold = \$&vh\"" \
        "alter @v.xchip.xdet.vlb\[acmag\] = 1" \
        "ac dec 20 1e4 1e10" \
        "let va = v(xchip.xdet.lb_a)" "let vb = v(xchip.xdet.lb_b)" \
        "alter @v.xchip.xdet.vlb\[acmag\] = 0" "alter @i.xchip.xdet.ilb\[acmag\] = 1" \
        "ac dec 20 1e4 1e10" \
        "let ia = v(xchip.xdet.lb_a)" "let ib = i(v.xchip.xdet.vlb)" \
        "wrdata $name.txt ac1.va ac1.vb ia ib" ".endc" ".end"]
    set path [file join $dir $name.sp]
    write_file $path [join $spice \n]
    return $path
}

proc bench {} {
    set dir [env_or SIGNOFF_DIR]
    set header [env_or SIGNOFF_HEADER]
    set netlist [env_or SIGNOFF_NETLIST]
    write_spiceinit $dir
    set cells [slurp $netlist]
    lassign [det_subckt $cells] - body -
    set xnet [terminal $body XMA2 1]
    set gmnet [terminal $body XMM 1]
    set worst 1e9
    foreach {loop inst} $::loops {
        foreach phase {zero inject} {
            set extra [list "vpx hold_x $xnet 0" "vpg hold_gm $gmnet 0"]
            if {$phase eq "inject"} {
                lappend extra "lhx $xnet hxs 1e9" "vhx hxs 0 dc $vx" "lhg $gmnet hgs 1e9" \
                    "vhg hgs 0 dc $vgm" "lhh vhold hhs 1e9" "vhh hhs 0 dc $vhold"
            }
            set name ${loop}_$phase
            set cpath [file join $dir cells_$name.spice]
            write_file $cpath [break_loop $cells $inst $extra]
            set out [ngspice $dir [deck $dir $name $header $cpath $phase] {transient op}]
            if {$phase eq "zero"} {
                set vx [figure $out v_x]
                set vgm [figure $out v_gm]
                set vhold [figure $out v_hold]
            }
            set rows {}
            foreach r [read_table [file join $dir $name.txt]] { lappend rows [loop_gain $r] }
            lassign [phase_margin $rows] fc pm
            puts [format "pm_%s_deg = %.2f" $name $pm]
            puts [format "fc_%s_hz = %.4g" $name $fc]
            set worst [expr {min($worst, $pm)}]
        }
    }
    puts [format "pm_min_deg = %.2f" $worst]
}

switch -- [lindex $argv 0] {
    margin {
        set rows {}
        foreach r [read_table [lindex $argv 1]] { lappend rows [loop_gain $r] }
        lassign [phase_margin $rows] fc pm
        puts [format "pm_deg = %.2f" $pm]
        puts [format "fc_hz = %.4g" $fc]
    }
    pm {
        set rows {}
        foreach line [split [slurp [lindex $argv 1]] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {![llength $w]} continue
            if {[llength $w] != 3} { fail "a T row needs f, re, im: $line" }
            lappend rows $w
        }
        lassign [phase_margin $rows] fc pm
        puts [format "pm_deg = %.2f" $pm]
        puts [format "fc_hz = %.4g" $fc]
    }
    break {
        puts [break_loop [slurp [lindex $argv 1]] [lindex $argv 2] {}]
    }
    default { bench }
}
