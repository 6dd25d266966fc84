# botla_bias layout: the constant-gm bias of the LNA, drawn from the kit's Magic device generators.
#
# Built by `make build/layout/botla_bias.gds` (or `make layout`): Magic runs this script in batch,
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/botla_bias.tcl
# which writes botla_bias.mag (and its device cells) and botla_bias.gds into <project>/build/layout
# (or $LAYOUT_OUT), from any working folder; then layout/add_extblock.py adds to the GDS the
# EXTBlock (111/0) that Magic leaves off the rppd resistors.
#
# Floor plan, bottom to top (all wiring on a grid of tracks, so every connection is a straight
# Metal2 stub from a device terminal to a Metal3 track, and tracks of one net in different
# channels are joined by one vertical Metal4 trunk left of the devices):
#   C0   Metal3 tracks for the lower ends of the resistors (vss, vcas, vg)
#   R    the three rppd resistors RB, Ry, Rrc, upright
#   C1a  tracks for the upper ends of the resistors
#   C1b  tracks for the sources and drains of the NMOS row (stubs come down from the row)
#   N    the NMOS row: every device split into 4 um (or single) fingers, each a kit cell with its
#        own substrate ring (guard 1); the rings' bottom rails are joined by a Metal1 strip to vss
#   C2a  tracks for the NMOS gates (stubs come up)
#   C2b  tracks for the PMOS gates (stubs come down)
#   P    the PMOS row, each finger in its own n-well ring, one n-well painted over the row, the
#        rings' top rails joined by a Metal1 strip to vdd
#   C3   tracks for the sources and drains of the PMOS row
# Ccas (cap_cmim 30 x 30) sits right of the resistors: bottom plate (Metal5) to vss, top plate
# (TopMetal1) to vcas, each by a via stack onto its track in C0.
#
# Matching: the beta multiplier pair Mb (4 fingers) and Ma (1 finger, the replica of M1) is placed
# common-centroid, Mb Mb Ma Mb Mb, with Mac beside it; the PMOS mirror Pb (5), Pa (10) and
# Pd (2 fingers of 4u/0.5u) is one interdigitated row, symmetric about its centre finger:
#   a a b a d a b a b a b a d a b a a   (a = Pa, b = Pb, d = Pd)
# and the three 4u/2u sinks Mcs Mdd Mds sit side by side with the diode Mdd in the middle.
# Each finger sits in its own ring, so every finger of a matched group has the same surroundings
# up to its ring, and the groups need no dummy fingers at their ends.
# LVS merges the parallel fingers back into the schematic's multi-finger devices.

units microns
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(LAYOUT_OUT)]} {
    set out [file normalize $env(LAYOUT_OUT)]
} else {
    set out [file join $root build layout]
}
file mkdir $out
cd $out
# start from nothing: a botla_bias.mag left by an earlier run would be loaded and drawn over
file delete -force botla_bias.mag botla_bias_devs.mag

# ---------------------------------------------------------------- helpers
# All coordinates in um, on Magic's 5 nm grid.
proc r5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} {
    box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
}
proc pt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }

# A device cell's FIXED_BBOX (else its drawn extent) and port labels, read from the .mag that Magic wrote (um, cell origin)
proc magread {file} {
    set f [open $file]
    set txt [read $f]
    close $f
    set sc 0.01
    set labs [dict create]
    set fb {}
    set layer ""
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach line [split $txt \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a1 b1 a2 b2]} {
            set bx1 [expr {min($bx1, $a1)}]; set by1 [expr {min($by1, $b1)}]
            set bx2 [expr {max($bx2, $a2)}]; set by2 [expr {max($by2, $b2)}]
        }
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set sc [expr {0.01 * $a / double($b)}] }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> x1 y1 x2 y2 nm]} {
            dict set labs $nm [list [expr {($x1 + $x2) / 2.0 * $sc}] [expr {($y1 + $y2) / 2.0 * $sc}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a1 b1 a2 b2]} {
            set fb [list [expr {$a1 * $sc}] [expr {$b1 * $sc}] [expr {$a2 * $sc}] [expr {$b2 * $sc}]]
        }
    }
    # a cell with no ring has no FIXED_BBOX: its drawn extent stands in
    if {$fb eq {}} {
        if {$bx1 > $bx2} { error "nothing drawn in $file" }
        set fb [list [expr {$bx1 * $sc}] [expr {$by1 * $sc}] [expr {$bx2 * $sc}] [expr {$by2 * $sc}]]
    }
    return [list $fb $labs]
}

# ---------------------------------------------------------------- device types
# Every MOS finger has the kit's guard ring (substrate tie for NMOS, n-well tie for PMOS).
# MOS: poly contacts at both gate ends (with one only, the ring's implant comes within 0.3 um of the
# gate: pSD.i, pSD.j), no Via1 on them (a gate's Metal2 pad would sit 0.12 um from the drain's
# Metal2 in the narrow fingers: M2.b). The gate leaves on Metal1 through the side of the ring that
# has no contacts and no metal (NMOS: top, gtc 0; PMOS: bottom, gbc 0) to a Via1 outside it;
# sources and drains leave on Metal2 the other way, over the ring's contacted side.
set nopt {nf 1 m 1 guard 1 topc 1 botc 1 viagate 0 full_metal 0 gtc 0 gbc 1 doports 1}
set popt {nf 1 m 1 guard 1 topc 1 botc 1 viagate 0 full_metal 0 gtc 1 gbc 0 doports 1}
array set dtype {}
set dtype(n05)   [list sg13g2::sg13_lv_nmos [concat {w 0.5 l 0.13} $nopt]]
set dtype(n1)    [list sg13g2::sg13_lv_nmos [concat {w 1 l 0.13} $nopt]]
set dtype(n4)    [list sg13g2::sg13_lv_nmos [concat {w 4 l 0.13} $nopt]]
set dtype(n4l2)  [list sg13g2::sg13_lv_nmos [concat {w 4 l 2} $nopt]]
set dtype(p1)    [list sg13g2::sg13_lv_pmos [concat {w 1 l 0.13} $popt]]
set dtype(p05l10) [list sg13g2::sg13_lv_pmos [concat {w 0.5 l 10} $popt]]
set dtype(p4l05) [list sg13g2::sg13_lv_pmos [concat {w 4 l 0.5} $popt]]
# rppd 'bar 0' (CntB.h1): single contacts, not bars. No ring of their own (the kit's rppd has
# none): Magic merges a ring's pSD with the resistor's, and layout/add_extblock.py, which draws
# EXTBlock over the pSD that touches the body, would then cover the ring's contacts too (Rppd.c).
# The substrate beside them is tied by the NMOS row's rings, about 10 um above.
set dtype(rB)    [list sg13g2::rppd {w 2 l 23 m 1 nx 1 bar 0 guard 0 doports 1}]
set dtype(rY)    [list sg13g2::rppd {w 1 l 15 m 1 nx 1 bar 0 guard 0 doports 1}]
set dtype(rC)    [list sg13g2::rppd {w 0.5 l 40 m 1 nx 1 bar 0 guard 0 doports 1}]
set dtype(cap)   [list sg13g2::cap_cmim {w 30 l 30 doports 1}]

# Phase 1: draw one of each in a scratch cell to learn its size and terminal places.
load botla_bias_devs
set i 0
foreach t [lsort [array names dtype]] {
    lassign $dtype($t) gen par
    box values [expr {$i * 40}]um 0um [expr {$i * 40}]um 0um
    magic::gencell $gen probe_$t {*}$par
    set tdef($t) [instance list celldef probe_$t]
    incr i
}
writeall force
foreach t [array names dtype] {
    lassign [magread $tdef($t).mag] tfb($t) tlab($t)
}
proc th {t} { global tfb; lassign $tfb($t) x1 y1 x2 y2; return [expr {$y2 - $y1}] }

# ---------------------------------------------------------------- netlist of the rows
# NMOS row: instance type drain gate source
set rowN {
    Msz   n05  su    enb  vss
    Msn   n1   su    vgi  vss
    Msi   n1   pg    su   vss
    Min   n05  enb   en   vss
    Mpd2  n1   vgi   enb  vss
    Mpd4  n1   nd    enb  vss
    Mac   n4   vgi   vcas na
    Mb_1  n4   pg    vgi  nb
    Mb_2  n4   pg    vgi  nb
    Ma    n4   na    vgi  vss
    Mb_3  n4   pg    vgi  nb
    Mb_4  n4   pg    vgi  nb
    Mcs   n4l2 vcas  nd   vss
    Mdd   n4l2 nd    nd   vss
    Mds   n4l2 ibdet nd   vss
}
# PMOS row: the enable inverter's PMOS, the power-down pull-up, the start-up pull-up, the mirror
set rowP {
    Mip   p1     enb  en   vdd
    Mpd1  p1     pg   en   vdd
    Msp   p05l10 su   enb  vdd
}
set ka 0; set kb 0; set kd 0
foreach c {a a b a d a b a b a b a d a b a a} {
    switch $c {
        a { incr ka; lappend rowP Pa_$ka p4l05 vgi pg vdd }
        b { incr kb; lappend rowP Pb_$kb p4l05 pg  pg vdd }
        d { incr kd; lappend rowP Pd_$kd p4l05 nd  pg vdd }
    }
}
# Resistors: instance type upper-end net (R1) lower-end net (R2)
set rowR {
    RB   rB  nb  vss
    Ry   rY  vdd vcas
    Rrc  rC  vgi vg
}

# ---------------------------------------------------------------- tracks
# Channel sections, each a list of nets, one Metal3 track a net, bottom to top.
set chans {C0 C1a C1b C2a C2b C3}
set cnets(C0)  {vg vcas vss}
set cnets(C1a) {nb vdd vgi}
set cnets(C1b) {ibdet vcas nb na nd vgi enb pg su vss}
set cnets(C2a) {en enb vcas vgi nd su}
set cnets(C2b) {en enb pg}
set cnets(C3)  {su nd vgi pg enb vdd}
set tp 0.5      ;# track pitch: 0.2 um Metal3, 0.3 um space
# tracks, stubs and trunks are 0.2 um wide
set gap 1.5     ;# from a channel's outer track to a device ring
set dgap 0.6    ;# between the guard rings of neighbouring devices

# vertical stack
set hR 0; foreach {n t a b} $rowR { set hR [expr {max($hR, [th $t])}] }
set hN 0; foreach {n t d g s} $rowN { set hN [expr {max($hN, [th $t])}] }
set hP 0; foreach {n t d g s} $rowP { set hP [expr {max($hP, [th $t])}] }
set y 0.0
proc place_chan {c} {
    global y cnets tp ty
    foreach net $cnets($c) {
        set ty($c,$net) [r5 $y]
        set y [expr {$y + $tp}]
    }
    set y [expr {$y - $tp}]
}
place_chan C0
set yRtop [expr {$y + $gap + $hR}]
set y [expr {$yRtop + $gap}]
place_chan C1a
set y [expr {$y + $tp + 0.5}]
place_chan C1b
set yN [expr {$y + $gap}]
set y [expr {$yN + $hN + $gap}]
place_chan C2a
set y [expr {$y + $tp + 0.5}]
place_chan C2b
set yPtop [expr {$y + $gap + $hP}]
set y [expr {$yPtop + $gap}]
place_chan C3

# ---------------------------------------------------------------- place
load botla_bias
# term(inst,T) = {x y} of terminal T in the top cell
proc put {inst t x y} {
    global dtype tfb tlab term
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
    return [list $x $y [expr {$x + $fx2 - $fx1}] [expr {$y + $fy2 - $fy1}]]
}

set x0 0.0
# NMOS row, bottoms aligned at yN
set x $x0
foreach {n t d g s} $rowN {
    set bb($n) [put $n $t $x $yN]
    set x [expr {[lindex $bb($n) 2] + $dgap}]
}
set xNend [expr {$x - $dgap}]
# PMOS row, tops aligned at yPtop
set x $x0
foreach {n t d g s} $rowP {
    set bb($n) [put $n $t $x [expr {$yPtop - [th $t]}]]
    set x [expr {[lindex $bb($n) 2] + $dgap}]
}
set xPend [expr {$x - $dgap}]
# resistors, tops aligned at yRtop, 1.5 um apart (their EXTBlock and pSD: EXTB.b, pSD.b)
set x $x0
foreach {n t a b} $rowR {
    set bb($n) [put $n $t $x [expr {$yRtop - [th $t]}]]
    set x [expr {[lindex $bb($n) 2] + 1.5}]
}
set xRend [expr {$x - 1.5}]

# ---------------------------------------------------------------- wiring
set stubs {}   ;# {net x y1 y2} of every Metal2 stub, checked for clashes below
set taps {}    ;# {chan net x}: a track must reach x
# the kit's via procedures read the box in internal units
proc kitvia {n} { units internal; sg13g2::via${n}_draw; units microns }
proc via2_at {x y} { bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 2 }
proc via3_at {x y} { bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 3 }
proc via4_at {x y} { bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 4 }
proc via1_at {x y} {
    pt metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 1
}
# Metal2 stub from a terminal at (x, y) to the net's track in channel c, and the via onto it
proc stub {net x y c} {
    global ty stubs taps
    set yt $ty($c,$net)
    # the terminal's own Metal2 ends at its label; the stub reaches 0.145 past the track's via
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
proc tstub {inst T net c} {
    global term
    lassign $term($inst,$T) x y
    stub $net $x $y $c
}

# A gate: Metal1 from its poly contact across the ring's bare side to a Via1 0.5 um outside the ring
# (the label G marks the upper contact; the device is symmetric about its centre), then a stub.
proc gate {inst net c side} {
    global term bb
    lassign $term($inst,G) gx gy
    lassign $bb($inst) x1 y1 x2 y2
    # the other poly contact stays unwired: widen its Metal1 to 0.45 x 0.21 um (M1.d, 0.09 um2),
    # which keeps 0.185 um from the drain's and the ring's Metal1
    set go [expr {$y1 + $y2 - $gy}]
    if {$side eq "top"} {
        set yv [expr {$y2 + 0.5}]
    } else {
        lassign [list $go $gy] gy go
        set yv [expr {$y1 - 0.5}]
    }
    pt metal1 [expr {$gx - 0.225}] [expr {$go - 0.105}] [expr {$gx + 0.225}] [expr {$go + 0.105}]
    pt metal1 [expr {$gx - 0.1}] [expr {min($gy, $yv)}] [expr {$gx + 0.1}] [expr {max($gy, $yv)}]
    via1_at $gx $yv
    stub $net $gx $yv $c
}
foreach {n t d g s} $rowN {
    tstub $n D $d C1b
    tstub $n S $s C1b
    gate $n $g C2a top
}
foreach {n t d g s} $rowP {
    tstub $n D $d C3
    tstub $n S $s C3
    gate $n $g C2b bottom
}
foreach {n t a b} $rowR {
    tstub $n R1 $a C1a
    tstub $n R2 $b C0
}

# Ring rails: one Metal1 strip along the aligned rails of each row, tied to its supply track
# by a via stack left of the row.
set xs [expr {$x0 - 0.8}]
proc strip {yr xend net c} {
    global xs x0
    pt metal1 [expr {$xs - 0.15}] [expr {$yr - 0.08}] $xend [expr {$yr + 0.08}]
    via1_at $xs $yr
    stub $net $xs $yr $c
}
strip $yN $xNend vss C1b
strip $yPtop $xPend vdd C3
# One n-well over the PMOS row, so the fingers' wells merge without notches.
set nwy1 $yPtop
foreach {n t d g s} $rowP { set nwy1 [expr {min($nwy1, [lindex $bb($n) 1])}] }
pt nwell [expr {$x0 - 0.46}] [expr {$nwy1 - 0.46}] [expr {$xPend + 0.46}] [expr {$yPtop + 0.46}]

# ---------------------------------------------------------------- trunks and the capacitor
# Nets on more than one track get a Metal4 trunk left of the rows.
set trunkx [dict create]
set k 0
foreach net {vss vdd vcas vgi pg nd enb su en nb} {
    set cnt 0
    foreach c $chans { if {[lsearch -exact $cnets($c) $net] >= 0} { incr cnt } }
    if {$cnt > 1} {
        dict set trunkx $net [expr {$x0 - 2.0 - $k * 0.6}]
        incr k
    }
}

# Ccas right of the resistors, above C0: bottom plate (Metal5) by a Via4-Metal4-Via3 stack to the
# vss track under it; top plate (TopMetal1) by a strap out of its left side, TopVia1 onto a Metal5
# island, Via4 and a Metal4 stub down to the vcas track.
lassign $tfb(cap) cx1 cy1 cx2 cy2
set capx [expr {$xRend + 3.0}]
set capy [expr {$ty(C0,[lindex $cnets(C0) end]) + $gap}]
set bb(Ccas) [put Ccas cap $capx $capy]
lassign $bb(Ccas) kx1 ky1 kx2 ky2
set xv [expr {$kx1 + 2.0}]
set yv [expr {$ky1 + 2.0}]
pt metal4 [expr {$xv - 0.1}] [expr {$ty(C0,vss) - 0.145}] [expr {$xv + 0.1}] [expr {$yv + 0.145}]
via4_at $xv $yv
via3_at $xv $ty(C0,vss)
lappend taps [list C0 vss $xv]
set xc [expr {$kx1 - 1.5}]
set yc [expr {$ky1 + 4.0}]
pt metal6 [expr {$xc - 1.0}] [expr {$yc - 1.0}] [expr {$kx1 + 3.0}] [expr {$yc + 1.0}]
bx [expr {$xc - 0.31}] [expr {$yc - 0.31}] [expr {$xc + 0.31}] [expr {$yc + 0.31}]
kitvia 5
via4_at $xc $yc
pt metal4 [expr {$xc - 0.1}] [expr {$ty(C0,vcas) - 0.145}] [expr {$xc + 0.1}] [expr {$yc + 0.145}]
via3_at $xc $ty(C0,vcas)
lappend taps [list C0 vcas $xc]

# tracks
foreach c $chans {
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
        # a port's track with a single terminal still gets 2 um of length for its label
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

# ---------------------------------------------------------------- ports, on Metal3 tracks
set pn 0
foreach {net c} {en C2a vdd C3 vss C1b vg C0 vcas C0 ibdet C1b} {
    incr pn
    set lx [r5 [expr {($tx1($c,$net) + $tx2($c,$net)) / 2.0}]]
    set ly $ty($c,$net)
    box values ${lx}um ${ly}um ${lx}um ${ly}um
    label $net c metal3
    port make $pn
}

select top cell
puts "botla_bias: bounding box [box values] um"
writeall force
gds write botla_bias.gds
puts "botla_bias: wrote [file join $out botla_bias.gds]"
quit -noprompt
