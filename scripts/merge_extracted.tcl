# merge_extracted.tcl: the drawn blocks' extracted netlists with their parallel MOS fingers merged,
# for the whole-chain benches. Magic extracts each gate finger of the kit's multi-finger devices as
# a device of its own (botla_lna: 120 fingers where the schematic has 4 devices), and ngspice then
# evaluates the PSP model once a finger at every time point. This writes each subcircuit again
# with every set of MOS fingers that share model, W, L, ng, gate, bulk and the same two
# source/drain nets (in either order) as one instance with m = the number of fingers and each
# junction area and perimeter the fingers' mean (ad and pd go with the drain net, each finger's
# orientation taken to the instance's). m copies at the mean area and perimeter carry exactly the
# sum of the fingers' junctions, which are linear in both. Not ng: the kit's model divides its
# fringe capacitance by ng, so one 24-finger device has less gate capacitance than 24 one-finger
# devices (at 2.44 GHz, 1.25 against 1.81 mA/V of gate susceptance for M1a). Mismatch: the kit
# draws one threshold shift per instance with a sigma over sqrt(m W L), as for the averaged
# fingers, but one L and W shift for all m copies, as for the schematic's single device. Fingers
# with all four terminals on one net (shorted dummies) are dropped: they join no two nets. Every
# other line (capacitors, resistors, the floating-net ties) is kept as it is, so all of Magic's
# capacitance stays.
# With the schematic's netlist as a third argument, a merged instance takes the name of the one
# schematic device with its model, L, gate, bulk, source and drain nets and total width (m W), so
# benches can probe devices of a drawn block as on its schematic; an instance that matches none,
# or more than one, keeps its XM number.
# With -lump C, a capacitor under C farads between two nets other than vss becomes one of the same
# value from each net to vss: every net keeps its capacitance, and the sparse matrix loses the
# many tiny couplings that slowed the whole-chain transients (doc/failures.md).
# Usage: tclsh scripts/merge_extracted.tcl ?-lump C? IN.spice OUT.spice ?SCHEMATIC.spice?
# Exit 1 on a missing input, a MOS line it can't read, or a file with no subcircuit.
set lump 0.0
if {[lindex $argv 0] eq "-lump"} {
    set lump [lindex $argv 1]
    if {![string is double -strict $lump] || $lump < 0} { puts stderr "merge_extracted: -lump needs farads, not '$lump'"; exit 1 }
    set argv [lrange $argv 2 end]
}
lassign $argv in out sch
if {$in eq "" || $out eq ""} { puts stderr "usage: merge_extracted.tcl ?-lump C? IN.spice OUT.spice ?SCHEMATIC.spice?"; exit 1 }
if {![file readable $in]} { puts stderr "merge_extracted: no file '$in'"; exit 1 }
if {$sch ne "" && ![file readable $sch]} { puts stderr "merge_extracted: no schematic '$sch'"; exit 1 }
set f [open $in]; set text [read $f]; close $f

# SPICE number with an SI suffix -> double
proc num {s} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $s -> v sfx]} {
        error "not a number: '$s'"
    }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    return [expr {double($v) * [dict get $scale [string tolower $sfx]]}]
}

# join continuation lines
proc joined {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}
set lines [joined $text]

# schematic devices: name -> {model l gate b d s width}
set schdev [dict create]
if {$sch ne ""} {
    set f [open $sch]; set stext [read $f]; close $f
    foreach line [joined $stext] {
        set t [string trim $line]
        if {![regexp -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(lv|hv)_(nmos|pmos))\M(.*)$} $t -> name d gate s b model - - rest]} continue
        set w ""; set l ""; set m 1
        regexp -nocase {\mw=(\S+)} $rest -> w
        regexp -nocase {\ml=(\S+)} $rest -> l
        regexp -nocase {\mm=(\S+)} $rest -> m
        if {[catch { set wt [expr {[num $w] * [num $m]}]; set lv [num $l] } err]} {
            puts stderr "merge_extracted: $err in the schematic: $t"; exit 1
        }
        if {[string compare $d $s] > 0} { lassign [list $s $d] d s }
        dict set schdev $name [list $model $lv $gate $b $d $s $wt]
    }
}

# the schematic name of a merged group, or "" where none or several match
proc schname {g} {
    upvar #0 schdev schdev
    set hits {}
    dict with g {
        set wt [expr {[num $w] * $m}]
        dict for {name dev} $schdev {
            lassign $dev smodel sl sgate sb sd ss swt
            if {$smodel eq $model && abs($sl - [num $l]) <= 1e-3 * $sl && $sgate eq $gate && $sb eq $b
                && $sd eq $d && $ss eq $s && abs($swt - $wt) <= 0.01 * $swt} {
                lappend hits $name
            }
        }
    }
    if {[llength $hits] != 1} { return "" }
    return [lindex $hits 0]
}

set outlines {}
set groups [dict create]   ;# key -> {d s gate b model w l ng m ad as pd ps extra}: sums over m
set order {}
set subckts 0
set merged 0
set dropped 0
set named 0
set lumped 0
set lumped_f 0.0
proc flush {} {
    upvar #0 outlines outlines groups groups order order
    upvar #0 named named
    set i 0
    set names {}
    set taken [dict create]
    foreach key $order {
        set name [schname [dict get $groups $key]]
        lappend names $name
        if {$name ne ""} { dict incr taken $name }
    }
    foreach key $order name $names {
        set g [dict get $groups $key]
        if {$name eq "" || [dict get $taken $name] > 1} {
            set name XM$i
        } else {
            incr named
        }
        dict with g {
            lappend outlines [format "%s %s %s %s %s %s w=%s l=%s ng=%s m=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g%s" \
                $name $d $gate $s $b $model $w $l $ng $m \
                [expr {$ad / $m}] [expr {$as / $m}] [expr {$pd / $m}] [expr {$ps / $m}] $extra]
        }
        incr i
    }
    set groups [dict create]
    set order {}
}
foreach line $lines {
    set t [string trim $line]
    if {[regexp -nocase {^\.subckt\s} $t]} { incr subckts; lappend outlines $line; continue }
    if {[regexp -nocase {^\.ends} $t]} { flush; lappend outlines $line; continue }
    if {[regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_(lv|hv)_(nmos|pmos))\M} $t]} {
        set words [split [regsub -all {\s+} $t " "] " "]
        lassign $words name d gate s b model
        set p [dict create]
        foreach kv [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $kv -> k v]} { puts stderr "merge_extracted: can't read '$kv' in: $t"; exit 1 }
            dict set p [string tolower $k] $v
        }
        foreach k {w l} {
            if {![dict exists $p $k]} { puts stderr "merge_extracted: no $k in: $t"; exit 1 }
        }
        if {[catch {
            foreach k {w l} { num [dict get $p $k] }
            set m [expr {[dict exists $p m] ? [num [dict get $p m]] : 1.0}]
            if {$m < 1 || $m != int($m)} { error "m is no whole number" }
            set m [expr {int($m)}]
            foreach k {ad as pd ps} { set $k [expr {[dict exists $p $k] ? $m * [num [dict get $p $k]] : 0.0}] }
        } err]} { puts stderr "merge_extracted: $err in: $t"; exit 1 }
        if {$d eq $gate && $gate eq $s && $s eq $b} { incr dropped; continue }
        set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
        # other parameters (pre_layout, ...) must agree within a group: they are part of the key
        set extra ""
        foreach k [lsort [dict keys $p]] {
            if {$k ni {w l ng m ad as pd ps}} { append extra " $k=[dict get $p $k]" }
        }
        if {[string compare $d $s] > 0} {
            lassign [list $s $d $as $ad $ps $pd] d s ad as pd ps
        }
        set key [list $model [dict get $p w] [dict get $p l] $ng $gate $b $d $s $extra]
        if {[dict exists $groups $key]} {
            set g [dict get $groups $key]
            dict set g m [expr {[dict get $g m] + $m}]
            foreach k {ad as pd ps} { dict set g $k [expr {[dict get $g $k] + [set $k]}] }
            dict set groups $key $g
            incr merged
        } else {
            dict set groups $key [dict create d $d s $s gate $gate b $b model $model w [dict get $p w] \
                l [dict get $p l] ng $ng m $m ad $ad as $as pd $pd ps $ps extra $extra]
            lappend order $key
        }
        continue
    }
    if {$lump > 0 && [regexp -nocase {^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $t -> cname n1 n2 cval]} {
        if {[catch { set cv [num $cval] } err]} { puts stderr "merge_extracted: $err in: $t"; exit 1 }
        if {$cv < $lump && $n1 ni {vss 0} && $n2 ni {vss 0} && $n1 ne $n2} {
            lappend outlines "${cname}a $n1 vss $cval" "${cname}b $n2 vss $cval"
            incr lumped
            set lumped_f [expr {$lumped_f + $cv}]
            continue
        }
    }
    lappend outlines $line
}
if {$subckts == 0} { puts stderr "merge_extracted: no subcircuit in '$in'"; exit 1 }
set fh [open $out w]
puts $fh "* [file tail $out]: written by scripts/merge_extracted.tcl from $in, parallel MOS fingers merged"
puts $fh [join $outlines \n]
close $fh
puts "merge_extracted: $in -> $out: $merged fingers joined to the instance of their device, $dropped shorted dummies dropped, $named instances named after the schematic[expr {$lump > 0 ? [format ", %d couplings under %g F (%.3g fF in all) lumped to vss" $lumped $lump [expr {$lumped_f * 1e15}]] : ""}]"
