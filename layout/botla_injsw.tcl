# botla_injsw layout: the injection switch of the gain test, drawn from the kit's Magic devices.
# Run by `make layout` (Magic in batch, the kit's rc file): writes botla_injsw.mag, its device
# cells and botla_injsw.gds into build/layout (or $LAYOUT_OUT); layout/add_extblock.py then adds
# the EXTBlock that Magic leaves off the two rppd gate resistors.
#
# Floor plan, bottom to top:
#   p side: RGP, PMOS row (the select logic), gate tracks, NMOS row (MIP under the array's centre,
#           MREF and MSHP left of it on inp_sw, MTP right of it on tap_p), source/drain tracks,
#           the TopMetal2 bar of tap_p
#   the MIM array: 6 x 10 unit cap_cmim cells, columns D p n n p D, rows D 1..8 D
#   n side: the TopMetal2 bar of tap_n, source/drain tracks, NMOS row (MIN, MSHN, MTN), gate
#           tracks, RGN
# and a Metal4 trunk a net left of it all for the nets of both sides (vss, sel_inj, sel_injb).
#
# The array: each side owns two columns of 8 units (4 C1, 12 C2 a side), the p columns outside
# the n columns, and C1 of each side sits on two units of each of its columns placed point-
# symmetric about the array's centre, so C1p, C2p, C1n and C2n share one centroid. A ring of
# dummy units (both plates on vss) surrounds them. Top plates (TopMetal1) are the taps: one line
# a column over the units' contact strips, which sit on the side of each unit away from the other
# side's columns. Bottom plates (Metal5): C1 units stay isolated and reach their LNA output by a
# Via4 and a Metal4 line down their column; C2 and dummy plates are merged into one vss plate.
# Each tap leaves its columns on TopMetal2 over the dummy row and joins on a bar outside the
# array; the n bar runs as long as the p bar, so both taps carry the same wiring.

set cell botla_injsw
units microns
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(LAYOUT_OUT)]} {
    set out [file normalize $env(LAYOUT_OUT)]
} else {
    set out [file join $root build layout]
}
file mkdir $out
cd $out
# start from nothing: an earlier run's cells would be loaded and drawn over
file delete -force $cell.mag $cell.gds ${cell}_devs.mag

# ---------------------------------------------------------------- helpers
proc r5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} {
    box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
}
proc pt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }

# FIXED_BBOX (else drawn extent), port labels and the TopMetal1 strip of a cell's .mag (um)
proc magread {file} {
    set f [open $file]
    set txt [read $f]
    close $f
    set sc 0.01
    set labs [dict create]
    set fb {}
    set strip {}
    set layer ""
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach line [split $txt \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set sc [expr {0.01 * $a / double($b)}] }
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a1 b1 a2 b2]} {
            set bx1 [expr {min($bx1, $a1)}]; set by1 [expr {min($by1, $b1)}]
            set bx2 [expr {max($bx2, $a2)}]; set by2 [expr {max($by2, $b2)}]
            if {$layer eq "mimcapcontact"} {
                set strip [list [expr {$a1 * $sc}] [expr {$b1 * $sc}] [expr {$a2 * $sc}] [expr {$b2 * $sc}]]
            }
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> x1 y1 x2 y2 nm]} {
            dict set labs $nm [list [expr {($x1 + $x2) / 2.0 * $sc}] [expr {($y1 + $y2) / 2.0 * $sc}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a1 b1 a2 b2]} {
            set fb [list [expr {$a1 * $sc}] [expr {$b1 * $sc}] [expr {$a2 * $sc}] [expr {$b2 * $sc}]]
        }
    }
    if {$fb eq {}} {
        if {$bx1 > $bx2} { error "nothing drawn in $file" }
        set fb [list [expr {$bx1 * $sc}] [expr {$by1 * $sc}] [expr {$bx2 * $sc}] [expr {$by2 * $sc}]]
    }
    return [list $fb $labs $strip]
}

# the kit's via procedures read the box in internal units
proc kitvia {n} { units internal; sg13g2::via${n}_draw; units microns }
proc via1_at {x y} {
    pt metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 1
}
proc via2_at {x y} { bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 2 }
proc via3_at {x y} { bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 3 }
proc via4_at {x y} { bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 4 }
# TopVia1 with a 1.64 um TopMetal1 pad (TM1.a) over a Metal5 pad
proc via5_at {x y} {
    pt metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    pt metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    bx [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]; kitvia 5
}
# TopVia2: the contact's 1.9 um box carries TopMetal1 (TV2.c); TopMetal2 grown to its 2 um width
proc via6_at {x y} {
    pt metal7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    bx [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]; kitvia 6
}

# ---------------------------------------------------------------- device types
# MOS: every device a kit cell in its own guard ring, poly contacts at both gate ends. The gate
# leaves on Metal1 through the ring's side without contacts, sources and drains on Metal2 over
# the other side (as in layout/botla_bias.tcl). "dn": gate down, "up": gate up.
proc mosopt {gate} {
    if {$gate eq "dn"} { return {m 1 guard 1 topc 1 botc 1 viagate 0 full_metal 0 gtc 1 gbc 0 doports 1} }
    return {m 1 guard 1 topc 1 botc 1 viagate 0 full_metal 0 gtc 0 gbc 1 doports 1}
}
array set dtype {}
foreach g {dn up} {
    set dtype(n3x2_$g)  [list sg13g2::sg13_lv_nmos [concat {w 3 l 0.13 nf 2} [mosopt $g]]]
    set dtype(n6x2_$g)  [list sg13g2::sg13_lv_nmos [concat {w 6 l 0.13 nf 2} [mosopt $g]]]
    set dtype(n2x2_$g)  [list sg13g2::sg13_lv_nmos [concat {w 2 l 0.13 nf 2} [mosopt $g]]]
    set dtype(n05_$g)   [list sg13g2::sg13_lv_nmos [concat {w 0.5 l 0.13 nf 1} [mosopt $g]]]
}
set dtype(p1_up)  [list sg13g2::sg13_lv_pmos [concat {w 1 l 0.13 nf 1} [mosopt up]]]
set dtype(p2_up)  [list sg13g2::sg13_lv_pmos [concat {w 2 l 0.13 nf 1} [mosopt up]]]
# rppd 'bar 0' (CntB.h1), no ring of its own (see layout/botla_bias.tcl); drawn upright, turned
set dtype(rg)     [list sg13g2::rppd {w 0.5 l 38 m 1 nx 1 bar 0 guard 0 doports 1}]
# Unit capacitor: its TopVia1 strip cut to the 1.64 um TopMetal1 width (ccov) and put on one side
# (sign of ccov: + west, - east), so neighbouring columns' top-plate lines stay apart.
set unit 4.92
set ccov [format %.2f [expr {100.0 * 1.66 / ($unit - 0.4)}]]
set dtype(capw)   [list sg13g2::cap_cmim [list w $unit l $unit ccov +$ccov doports 0]]
set dtype(cape)   [list sg13g2::cap_cmim [list w $unit l $unit ccov -$ccov doports 0]]

# Phase 1: one of each in a scratch cell, to learn its size, terminals and (caps) strip.
load ${cell}_devs
set i 0
foreach t [lsort [array names dtype]] {
    lassign $dtype($t) gen par
    box values [expr {$i * 60}]um 0um [expr {$i * 60}]um 0um
    magic::gencell $gen probe_$t {*}$par
    set tdef($t) [instance list celldef probe_$t]
    incr i
}
writeall force
foreach t [array names dtype] {
    lassign [magread $tdef($t).mag] tfb($t) tlab($t) tstrip($t)
}
proc tw {t} { global tfb; lassign $tfb($t) x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc th {t} { global tfb; lassign $tfb($t) x1 y1 x2 y2; return [expr {$y2 - $y1}] }

load $cell

# ---------------------------------------------------------------- the MIM array
set P [expr {$unit + 1.8}]       ;# unit pitch: Metal5 plate (unit + 2 x 0.6, MIM.c) and 0.6 between
set hp [expr {$unit / 2.0 + 0.6}] ;# half the Metal5 plate
set hm [expr {$unit / 2.0}]       ;# half the MIM
proc ux {i} { global P; return [expr {$i * $P}] }
proc uy {j} { global P; return [expr {$j * $P}] }
# role of unit (i, j): D dummy, or tap and bottom-plate net
proc role {i j} {
    if {$i == 0 || $i == 5 || $j == 0 || $j == 9} { return D }
    set side [lindex {- p n n p} $i]
    set c1 {1 {2 6} 4 {3 7} 2 {3 7} 3 {2 6}}
    set bot vss
    if {[lsearch -exact [dict get $c1 $i] $j] >= 0} { set bot [expr {$side eq "p" ? "outp" : "outn"}] }
    return [list tap_$side $bot]
}
# strip side of each column: taps away from the other side, dummies outward, and the dummies at
# a tap's exit turned away from it
proc anchor {i j} {
    if {$j == 0} { return [lindex {w e e w w e} $i] }
    if {$j == 9} { return [lindex {w w w e e e} $i] }
    return [lindex {w w e w e e} $i]
}
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        set t [expr {[anchor $i $j] eq "w" ? "capw" : "cape"}]
        box values [r5 [ux $i]]um [r5 [uy $j]]um [r5 [ux $i]]um [r5 [uy $j]]um
        getcell $tdef($t) child 0 0
        lassign $tstrip($t) sx1 sy1 sx2 sy2
        set strip($i,$j) [list [expr {[ux $i] + $sx1}] [expr {[uy $j] + $sy1}] [expr {[ux $i] + $sx2}] [expr {[uy $j] + $sy2}]]
    }
}

# Metal5: the 0.6 um gaps between neighbouring vss plates filled, and a 2 um vss frame around
proc isvss {i j} { set r [role $i $j]; return [expr {$r eq "D" || [lindex $r 1] eq "vss"}] }
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        if {![isvss $i $j]} continue
        if {$i < 5 && [isvss [expr {$i + 1}] $j]} {
            pt metal5 [expr {[ux $i] + $hp}] [expr {[uy $j] - $hp}] [expr {[ux $i] + $P - $hp}] [expr {[uy $j] + $hp}]
        }
        if {$j < 9 && [isvss $i [expr {$j + 1}]]} {
            pt metal5 [expr {[ux $i] - $hp}] [expr {[uy $j] + $hp}] [expr {[ux $i] + $hp}] [expr {[uy $j] + $P - $hp}]
        }
        if {$i < 5 && $j < 9 && [isvss [expr {$i + 1}] $j] && [isvss $i [expr {$j + 1}]] && [isvss [expr {$i + 1}] [expr {$j + 1}]]} {
            pt metal5 [expr {[ux $i] + $hp}] [expr {[uy $j] + $hp}] [expr {[ux $i] + $P - $hp}] [expr {[uy $j] + $P - $hp}]
        }
    }
}
set ax1 [expr {-$hp}]; set ax2 [expr {[ux 5] + $hp}]
set ay1 [expr {-$hp}]; set ay2 [expr {[uy 9] + $hp}]
set fw 2.0
foreach {a b c d} [list [expr {$ax1 - $fw}] [expr {$ay1 - $fw}] [expr {$ax2 + $fw}] $ay1 \
                        [expr {$ax1 - $fw}] $ay2 [expr {$ax2 + $fw}] [expr {$ay2 + $fw}] \
                        [expr {$ax1 - $fw}] $ay1 $ax1 $ay2 \
                        $ax2 $ay1 [expr {$ax2 + $fw}] $ay2] {
    pt metal5 $a $b $c $d
}

# top-plate lines: a TopMetal1 line along each active column's strips
foreach i {1 2 3 4} {
    lassign $strip($i,1) x1 y1 x2 -
    lassign $strip($i,8) - - - y2
    pt metal6 $x1 $y1 $x2 $y2
}
# dummy top plates: a TopMetal1 ring over the dummies' strips (the outer columns' lines, and a
# line along the strips' outer ends in the end rows), tied to the vss frame by TopVia1 at the
# four corners, 0.6 um clear of the MIM (MIM.e)
foreach i {0 5} {
    lassign $strip($i,0) x1 - x2 -
    pt metal6 $x1 [expr {-$hm - 0.6 - 1.7}] $x2 [expr {[uy 9] + $hm + 0.6 + 1.7}]
    foreach y [list [expr {-$hm - 0.6 - 0.85}] [expr {[uy 9] + $hm + 0.6 + 0.85}]] {
        via5_at [expr {($x1 + $x2) / 2.0}] $y
    }
}
foreach j {0 9} {
    lassign $strip(0,$j) x1 - - -
    lassign $strip(5,$j) - - x2 -
    lassign $strip(1,$j) - sy1 - sy2
    if {$j == 0} { set y1 $sy1; set y2 [expr {$sy1 + 1.66}] } else { set y1 [expr {$sy2 - 1.66}]; set y2 $sy2 }
    pt metal6 $x1 $y1 $x2 $y2
    for {set i 1} {$i < 5} {incr i} {
        lassign $strip($i,$j) a - b -
        pt metal6 $a $y1 $b $y2
    }
}

# C1 bottom plates: a Via4 in each C1 plate's Metal5 border (between the MIM and the plate's edge),
# on the side its Metal4 line leaves: p columns down to the p side, n columns up to the n side.
set c1x [dict create 1 1.0 4 -1.0 2 -1.0 3 1.0]
set c1lines {}
foreach i {1 2 3 4} {
    set dx [dict get $c1x $i]
    set xs [expr {[ux $i] + $dx}]
    set ys {}
    for {set j 1} {$j < 9} {incr j} {
        set r [role $i $j]
        if {[lindex $r 1] eq "vss"} continue
        set down [expr {[lindex $r 0] eq "tap_p"}]
        set yv [expr {[uy $j] + ($down ? -1 : 1) * ($hm + 0.3)}]
        via4_at $xs $yv
        lappend ys $yv
        set net [lindex $r 1]
    }
    lappend c1lines [list $net $xs [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# ---------------------------------------------------------------- tap exits and bars
# Each active column's line gets a TopVia2 on one of its units; TopMetal2 takes it over the dummy
# row to the side's bar outside the frame, and the bar comes down to Metal4 at the array's centre.
# The inner columns' exits would sit 1.84 um apart (TM2.b): theirs starts one unit further in,
# on a line moved 0.25 um outward, and the p side does the same so the two taps stay alike.
set xc [expr {([ux 0] + [ux 5]) / 2.0}]
set ypbar [expr {$ay1 - $fw - 3.0}]
set ynbar [expr {$ay2 + $fw + 3.0}]
set barx1 1e9; set barx2 -1e9
foreach {i j shift} {1 1 0 4 2 0.25 2 8 0 3 7 0.25} {
    lassign $strip($i,$j) x1 - x2 -
    set xv [expr {($x1 + $x2) / 2.0}]
    set xm [expr {$xv + ($i == 3 || $i == 4 ? $shift : -$shift)}]
    set barx1 [expr {min($barx1, $xm - 1.0)}]
    set barx2 [expr {max($barx2, $xm + 1.0)}]
    via6_at $xv [uy $j]
    if {$i == 1 || $i == 4} {
        pt metal7 [expr {$xm - 1.0}] [expr {$ypbar - 1.0}] [expr {$xm + 1.0}] [expr {[uy $j] + 1.0}]
    } else {
        pt metal7 [expr {$xm - 1.0}] [expr {[uy $j] - 1.0}] [expr {$xm + 1.0}] [expr {$ynbar + 1.0}]
    }
}
# both bars span the p columns' exits
pt metal7 $barx1 [expr {$ypbar - 1.0}] $barx2 [expr {$ypbar + 1.0}]
pt metal7 $barx1 [expr {$ynbar - 1.0}] $barx2 [expr {$ynbar + 1.0}]
# the stacks at the centre: TopVia2, TopVia1, Via4 (Metal4 to the tap's track follows below)
foreach y [list $ypbar $ynbar] {
    via6_at $xc $y
    via5_at $xc $y
    via4_at $xc $y
}

# ---------------------------------------------------------------- tracks and rows
# Channels of Metal3 tracks, one a net, 0.5 um apart; every device terminal reaches its net's
# track by a straight Metal2 stub (as in layout/botla_bias.tcl). Channel order from the array out:
#   p side: A (p NMOS sources and drains, the tap and outp drops), NMOS row, B (gates), PMOS
#           row, D (PMOS sources and drains, RGP's far end), RGP
#   n side: A, NMOS row, B, RGN
set tp 0.5
set gap 1.5
set dgap 0.6
set cnets(pA) {tap_p outp inp_sw ant shp sel_injb vss}
set cnets(pB) {gip sel_ref shp sel_injb sel_inj}
set cnets(pD) {vdd nor1 shp sel_injb sel_inj}
set cnets(nA) {tap_n outn inn_sw vss}
set cnets(nB) {gin sel_injb sel_inj}
# place a channel from y going down (dir -1) or up (dir 1); returns the y past its last track
proc place_chan {c y dir} {
    global cnets tp ty
    foreach net $cnets($c) {
        set ty($c,$net) [r5 $y]
        set y [expr {$y + $dir * $tp}]
    }
    return [expr {$y - $dir * $tp}]
}

# rows: instance type terminal nets (nf 1: drain source; nf 2: left middle right) gate
set rowPN {
    MIA   n05_dn  {sel_injb vss}       sel_inj
    MNN1  n05_dn  {shp vss}            sel_ref
    MNN2  n05_dn  {shp vss}            sel_inj
    MSHP  n05_dn  {inp_sw vss}         shp
    MREF  n6x2_dn {ant inp_sw ant}     sel_ref
    MIP   n3x2_dn {tap_p inp_sw tap_p} gip
    MTP   n05_dn  {tap_p vss}          sel_injb
}
set rowPP {
    MIB   p1_up   {sel_injb vdd}       sel_inj
    MNP1  p2_up   {nor1 vdd}           sel_ref
    MNP2  p2_up   {shp nor1}           sel_inj
}
set rowNN {
    MSHN  n2x2_up {vss inn_sw vss}     sel_injb
    MIN   n3x2_up {tap_n inn_sw tap_n} gin
    MTN   n05_up  {tap_n vss}          sel_injb
}
proc rowh {row} {
    global tfb
    set h 0
    foreach {n t nets g} $row { set h [expr {max($h, [th $t])}] }
    return $h
}

# p side, from the bar down
set y [place_chan pA [expr {$ypbar - 2.5}] -1]
set yPNtop [expr {$y - $gap}]
set y [place_chan pB [expr {$yPNtop - [rowh $rowPN] - $gap}] -1]
set yPPtop [expr {$y - $gap}]
set yPPbot [expr {$yPPtop - [rowh $rowPP]}]
set y [place_chan pD [expr {$yPPbot - $gap}] -1]
set yRGP [expr {$y - $gap - 0.5}]
# n side, from the bar up
set y [place_chan nA [expr {$ynbar + 2.5}] 1]
set yNNbot [expr {$y + $gap}]
set y [place_chan nB [expr {$yNNbot + [rowh $rowNN] + $gap}] 1]
set yRGN [expr {$y + $gap}]

# term(inst,T) = {x y} of terminal T in the top cell; bb(inst) its box
proc put {inst t x y} {
    global dtype tfb tlab term bb
    lassign $dtype($t) gen par
    box values [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    magic::gencell $gen $inst {*}$par
    lassign $tfb($t) fx1 fy1 fx2 fy2
    set ox [expr {$x - $fx1}]
    set oy [expr {$y - $fy1}]
    dict for {nm xy} $tlab($t) {
        lassign $xy lx ly
        set term($inst,$nm) [list [expr {$ox + $lx}] [expr {$oy + $ly}]]
    }
    set bb($inst) [list $x $y [expr {$x + $fx2 - $fx1}] [expr {$y + $fy2 - $fy1}]]
}
# a row placed left to right from x, tops (top 1) or bottoms (top 0) at y
proc put_row {row x y top} {
    global dgap
    foreach {n t nets g} $row {
        put $n $t $x [expr {$top ? $y - [th $t] : $y}]
        set x [expr {$x + [tw $t] + $dgap}]
    }
    return [expr {$x - $dgap}]
}
# MIP and MIN under and over the array's centre, the rest of each row beside them
proc row_start {row centre} {
    global dgap xc
    set x $xc
    foreach {n t nets g} $row {
        if {$n eq $centre} { return [expr {$x - [tw $t] / 2.0}] }
        set x [expr {$x - [tw $t] - $dgap}]
    }
    error "no $centre in the row"
}
set xPN [row_start $rowPN MIP]
set xPNend [put_row $rowPN $xPN $yPNtop 1]
set xPPend [put_row $rowPP $xPN $yPPbot 0]
set xNN [row_start $rowNN MIN]
set xNNend [put_row $rowNN $xNN $yNNbot 0]

# the gate resistors: drawn upright, turned to lie along the row; R1, their gate end, near the
# switch's gate
proc put_res {inst x y} {
    global dtype tlab term bb
    lassign $dtype(rg) gen par
    box values [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    magic::gencell $gen $inst {*}$par
    select cell $inst
    clockwise 270
    lassign [box values] x1 y1 x2 y2
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    foreach nm {R1 R2} {
        lassign [dict get $tlab(rg) $nm] lx ly
        set term($inst,$nm) [list [expr {$cx + $ly}] [expr {$cy - $lx}]]
    }
    set bb($inst) [list $x1 $y1 $x2 $y2]
}
set rlen [th rg]
put_res RGP [expr {$xc + 2.0 - $rlen}] [expr {$yRGP - 0.5}]
put_res RGN [expr {$xc + 2.0 - $rlen}] $yRGN

# ---------------------------------------------------------------- wiring
set stubs {}
set taps {}
proc stub {net x y c} {
    global ty stubs taps
    set yt $ty($c,$net)
    if {$yt < $y} {
        set ylo [expr {$yt - 0.145}]; set yhi $y
    } else {
        set ylo $y; set yhi [expr {$yt + 0.145}]
    }
    pt metal2 [expr {$x - 0.1}] $ylo [expr {$x + 0.1}] $yhi
    via2_at $x $yt
    lappend stubs [list $net $x $ylo $yhi]
    lappend taps [list $c $net $x]
}
# a Metal4 line from y down or up to the net's track, Via3 onto it
proc drop4 {net x y c} {
    global ty taps
    set yt $ty($c,$net)
    pt metal4 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.145}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.145}]
    via3_at $x $yt
    lappend taps [list $c $net $x]
}
# source/drain terminals: nf 1 labels D, S; nf 2 the columns D0 (left), S1 (middle) and the
# right one, the left one's mirror
proc sd_terms {inst} {
    global term
    if {[info exists term($inst,D)]} { return [list $term($inst,D) $term($inst,S)] }
    lassign $term($inst,D0) lx ly
    lassign $term($inst,S1) mx my
    return [list [list $lx $ly] [list $mx $my] [list [expr {2 * $mx - $lx}] $ly]]
}
# A gate: its contacts on the exit side (the mirror of the labelled upper ones when it leaves
# downward) joined by Metal1, which leaves the ring to a Via1 0.5 um outside, then a stub. The
# contacts on the other side are joined too, so their Metal1 meets the minimum area (M1.d).
proc gate {inst net c side} {
    global term bb
    lassign $bb($inst) x1 y1 x2 y2
    if {[info exists term($inst,G)]} { set gs [list $term($inst,G)] } else { set gs [list $term($inst,G0) $term($inst,G1)] }
    set gy [lindex $gs 0 1]
    set go [expr {$y1 + $y2 - $gy}]
    set xa [expr {[lindex $gs 0 0] - 0.225}]
    set xb [expr {[lindex $gs end 0] + 0.225}]
    set gx [expr {([lindex $gs 0 0] + [lindex $gs end 0]) / 2.0}]
    foreach yy [list $gy $go] {
        pt metal1 $xa [expr {$yy - 0.105}] $xb [expr {$yy + 0.105}]
    }
    if {$side eq "up"} {
        set ys $gy; set yv [expr {$y2 + 0.5}]
    } else {
        set ys $go; set yv [expr {$y1 - 0.5}]
    }
    pt metal1 [expr {$gx - 0.1}] [expr {min($ys, $yv)}] [expr {$gx + 0.1}] [expr {max($ys, $yv)}]
    via1_at $gx $yv
    stub $net $gx $yv $c
}
proc wire_row {row sdchan gchan side} {
    foreach {n t nets g} $row {
        foreach xy [sd_terms $n] net $nets {
            lassign $xy x y
            stub $net $x $y $sdchan
        }
        gate $n $g $gchan $side
    }
}
wire_row $rowPN pA pB dn
wire_row $rowPP pD pB up
wire_row $rowNN nA nB up
# resistors: R1 on the gate, R2 on sel_inj
foreach {r gnet c1 c2} {RGP gip pB pD RGN gin nB nB} {
    lassign $term($r,R1) x y
    stub $gnet $x $y $c1
    lassign $term($r,R2) x y
    stub sel_inj $x $y $c2
}
# the taps' and the C1 lines' Metal4 drops
drop4 tap_p $xc $ypbar pA
drop4 tap_n $xc $ynbar nA
foreach line $c1lines {
    lassign $line net x ylo yhi
    if {$net eq "outp"} { drop4 outp $x $yhi pA } else { drop4 outn $x $ylo nA }
}

# Ring rails: a Metal1 strip along each row's aligned contacted rails, tied by a stub to its
# supply's track; one n-well over the PMOS row.
proc strip {yr x1 x2 net c} {
    pt metal1 [expr {$x1 - 1.0}] [expr {$yr - 0.08}] $x2 [expr {$yr + 0.08}]
    set xs [expr {$x1 - 0.7}]
    via1_at $xs $yr
    stub $net $xs $yr $c
}
strip $yPNtop $xPN $xPNend vss pA
strip $yPPbot $xPN $xPPend vdd pD
strip $yNNbot $xNN $xNNend vss nA
set nwy2 $yPPbot
foreach {n t nets g} $rowPP { set nwy2 [expr {max($nwy2, [lindex $bb($n) 3])}] }
pt nwell [expr {$xPN - 0.46}] [expr {$yPPbot - 0.46}] [expr {$xPPend + 0.46}] [expr {$nwy2 + 0.46}]

# ---------------------------------------------------------------- trunks and tracks
# Metal4 trunks left of everything for nets on more than one channel; vss also ties the frame.
set xmin [expr {min($ax1 - $fw, $xPN - 1.5, $xNN - 1.5)}]
set trunkx [dict create]
set k 0
foreach net {vss sel_inj sel_injb shp} {
    dict set trunkx $net [expr {$xmin - 1.5 - $k * 0.6}]
    incr k
}
# the frame onto the vss trunk: Metal4 under the frame's left side, Via4 up to it
set xt [dict get $trunkx vss]
set yf [expr {($ay1 + $ay2) / 2.0}]
pt metal4 [expr {$xt - 0.1}] [expr {$yf - 0.15}] [expr {$ax1 - $fw / 2.0 + 0.15}] [expr {$yf + 0.15}]
via4_at [expr {$ax1 - $fw / 2.0}] $yf
lappend trunkpts(vss) $yf
foreach c {pA pB pD nA nB} {
    foreach net $cnets($c) {
        set xsn {}
        foreach tap $taps { lassign $tap tc tn tx; if {$tc eq $c && $tn eq $net} { lappend xsn $tx } }
        if {[dict exists $trunkx $net]} {
            set xt [dict get $trunkx $net]
            lappend xsn $xt
            via3_at $xt $ty($c,$net)
            lappend trunkpts($net) $ty($c,$net)
        }
        if {[llength $xsn] < 1} { error "track $c/$net has no terminal" }
        set yt $ty($c,$net)
        set tx1($c,$net) [expr {[tcl::mathfunc::min {*}$xsn] - 0.145}]
        set tx2($c,$net) [expr {[tcl::mathfunc::max {*}$xsn] + 0.145}]
        if {$tx2($c,$net) - $tx1($c,$net) < 2.0} { set tx2($c,$net) [expr {$tx1($c,$net) + 2.0}] }
        pt metal3 $tx1($c,$net) [expr {$yt - 0.1}] $tx2($c,$net) [expr {$yt + 0.1}]
    }
}
dict for {net xt} $trunkx {
    set ylo [expr {[tcl::mathfunc::min {*}$trunkpts($net)] - 0.145}]
    set yhi [expr {[tcl::mathfunc::max {*}$trunkpts($net)] + 0.145}]
    pt metal4 [expr {$xt - 0.1}] $ylo [expr {$xt + 0.1}] $yhi
}

# No two stubs of different nets closer than the Metal2 space (0.21 um) where they overlap in y.
foreach a $stubs {
    foreach b $stubs {
        lassign $a na xa ya1 ya2
        lassign $b nb xb yb1 yb2
        if {$na eq $nb} continue
        if {abs($xa - $xb) < 0.41 && $ya1 < $yb2 + 0.21 && $yb1 < $ya2 + 0.21} {
            error "Metal2 stubs of $na and $nb clash at x = $xa, $xb"
        }
    }
}

# ---------------------------------------------------------------- ports and net labels
set pn 0
foreach {net c} {ant pA outp pA outn nA sel_ref pB sel_inj pB inp_sw pA inn_sw nA vdd pD vss pA} {
    incr pn
    set lx [r5 [expr {($tx1($c,$net) + $tx2($c,$net)) / 2.0}]]
    box values ${lx}um $ty($c,$net)um ${lx}um $ty($c,$net)um
    label $net c metal3
    port make $pn
}
foreach {net c} {tap_p pA tap_n nA gip pB gin nB} {
    set lx [r5 [expr {($tx1($c,$net) + $tx2($c,$net)) / 2.0}]]
    box values ${lx}um $ty($c,$net)um ${lx}um $ty($c,$net)um
    label $net c metal3
}

select top cell
puts "$cell: bounding box [box values] um"
writeall force
gds write $cell.gds
puts "$cell: wrote [file join $out $cell.gds]"
quit -noprompt
