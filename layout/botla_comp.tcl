# botla_comp layout: the gain test's clocked comparator, drawn from the kit's Magic device generators.
#
# Built by `make build/layout/botla_comp.gds` (or `make layout`): Magic runs this script in batch,
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/botla_comp.tcl
# which writes botla_comp.mag (and its device cells) and botla_comp.gds into <project>/build/layout
# (or $LAYOUT_OUT); then layout/add_extblock.py adds the EXTBlock that Magic leaves off the rppd.
#
# The wiring is that of layout/botla_bias.tcl: every device terminal is a straight Metal2 stub to a
# Metal3 track in the channel beside its row, and tracks of one net in different channels are
# joined by one vertical Metal4 trunk left of everything. In every channel, and among the trunks,
# each matched pair lies mirrored about a shield of vss or vdd with shields outside it, its two
# tracks cut to one length, and the clock nets lie between shields (see the track order below).
# Floor plan, bottom to top:
#   C0   tracks for the lower ends of the resistors' segments and the capacitors' plates
#   R    the five 77 um rppd resistors, each four upright segments, the loads common-centroid
#        (B1 A1 A2 B2 B2 A2 A1 B1, twice), then RCB; to their right the MIMs on
#        fp, a1, b1 | b2, a2, fn, mirrored about their centre
#   C1   tracks for the upper ends of the resistors' segments
#   N1s  sources and drains of N1 (stubs come down)
#   N1   the first pair MA1/MA2: 16 units of 10 fingers (10 um x 1 um), A B B A four times
#   N1g  gates of N1 (stubs come up)
#   N2s  sources and drains of N2
#   N2   the bias NMOS, the second pair MB1/MB2 (A B B A twice, 2 fingers a unit), the StrongARM's NMOS,
#        the clock buffer, the latch
#   N2g  gates of N2
#   P1g  gates of P1 (stubs come down)
#   P1   the follower current sources MFTP/MFTN with the bias diode MCBP between them (A B M M B A),
#        the StrongARM's PMOS, the clock buffer, the latch
#   P1s  sources and drains of P1 (stubs go up)
#   P2g  gates of P2
#   P2   the followers MFP/MFN: 8 units of 10 fingers (10 um x 1 um), A B B A twice
#   P2s  sources and drains of P2
# Each unit sits in its own guard ring (NMOS: substrate tie; PMOS: n-well tie, one n-well over the
# row), so every unit of a matched group has the same surroundings and needs no dummy at the end.
# Matching: the followers and the first pair are common-centroid (above); in N2 and P1 the StrongARM
# (MN1 MI1 MST MI2 MN2 and MR3 MR1 MX1 | MX2 MR2 MR4, each output inverter at its side) is
# mirror-symmetric about one vertical axis shared by both rows, so its clock ck reaches MST and
# the four reset switches by stubs of equal length on both sides of that axis.
# The schematic's multi-finger devices are drawn as their fingers (W/ng each) in units; LVS
# merges the parallel units back.

units microns
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(LAYOUT_OUT)]} {
    set out [file normalize $env(LAYOUT_OUT)]
} else {
    set out [file join $root build layout]
}
file mkdir $out
cd $out
# start from nothing: a botla_comp.mag left by an earlier run would be loaded and drawn over
file delete -force botla_comp.mag botla_comp_devs.mag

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
    if {$fb eq {}} {
        if {$bx1 > $bx2} { error "nothing drawn in $file" }
        set fb [list [expr {$bx1 * $sc}] [expr {$by1 * $sc}] [expr {$bx2 * $sc}] [expr {$by2 * $sc}]]
    }
    return [list $fb $labs]
}

# ---------------------------------------------------------------- device types
# MOS options as in botla_bias: the kit's guard ring on every unit, poly contacts at both gate
# ends, no Via1 on them. The gates leave on Metal1 through the ring's side with no contacts and
# no metal (NMOS: top; PMOS: bottom) to a Via1 outside it; sources and drains leave on Metal2 the
# other way, over the ring's contacted side.
set nopt {m 1 guard 1 topc 1 botc 1 viagate 0 full_metal 0 gtc 0 gbc 1 doports 1}
set popt {m 1 guard 1 topc 1 botc 1 viagate 0 full_metal 0 gtc 1 gbc 0 doports 1}
# type: generator, w a finger, l, fingers
array set dtype {}
foreach {t pol w l nf} {
    n05   n 0.5 0.13 1
    n1    n 1   0.13 1
    n2    n 2   0.13 1
    n4    n 4   0.13 1
    n8l1  n 8   1    1
    n4l05 n 4   0.5  1
    n8l05 n 8   0.5  1
    nA    n 10  1    10
    nB    n 10  1    2
    p05   p 0.5 0.13 1
    p1    p 1   0.13 1
    p2    p 2   0.13 1
    p4    p 4   0.13 1
    p4l05 p 4   0.5  1
    pT    p 8   4    2
    pF    p 10  1    10
} {
    if {$pol eq "n"} {
        set dtype($t) [list sg13g2::sg13_lv_nmos [concat [list w $w l $l nf $nf] $nopt] $l $nf]
    } else {
        set dtype($t) [list sg13g2::sg13_lv_pmos [concat [list w $w l $l nf $nf] $popt] $l $nf]
    }
}
# rppd 'bar 0' (CntB.h1), no ring of its own (see botla_bias.tcl); the NMOS rows' rings tie the
# substrate beside them.
# Each 77 um resistor is four 19.25 um segments in series (LVS merges them; the three more
# pairs of contact heads add about 1% to each, alike on both sides).
set dtype(r05)  [list sg13g2::rppd {w 0.5 l 19.25 m 1 nx 1 bar 0 guard 0 doports 1} 0 0]
set dtype(r1)   [list sg13g2::rppd {w 1 l 19.25 m 1 nx 1 bar 0 guard 0 doports 1} 0 0]
set dtype(c14)  [list sg13g2::cap_cmim {w 14 l 14 doports 1} 0 0]
set dtype(c26)  [list sg13g2::cap_cmim {w 26 l 26 doports 1} 0 0]

# Phase 1: draw one of each in a scratch cell to learn its size and terminal places.
load botla_comp_devs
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
proc tw {t} { global tfb; lassign $tfb($t) x1 y1 x2 y2; return [expr {$x2 - $x1}] }

# Columns of a MOS type: nf + 1 source/drain columns from the labels D0 S1 D2 ... (D S for one
# finger; the last column has no label), and its gate contacts G0 G1 ... (G for one finger).
foreach t [array names dtype] {
    lassign $dtype($t) gen par l nf
    if {$nf == 0} continue
    set labs $tlab($t)
    if {$nf == 1} {
        set cx [list [lindex [dict get $labs D] 0] [lindex [dict get $labs S] 0]]
        set gx [list [lindex [dict get $labs G] 0]]
        set gy [lindex [dict get $labs G] 1]
    } else {
        set x0 [lindex [dict get $labs D0] 0]
        set pitch [expr {[lindex [dict get $labs S1] 0] - $x0}]
        set cx {}
        for {set k 0} {$k <= $nf} {incr k} { lappend cx [expr {$x0 + $k * $pitch}] }
        set gx {}
        for {set k 0} {$k < $nf} {incr k} { lappend gx [lindex [dict get $labs G$k] 0] }
        set gy [lindex [dict get $labs G0] 1]
    }
    set tcol($t) $cx
    set tgate($t) [list $gx $gy]
}

# ---------------------------------------------------------------- netlist of the rows
# A row entry: instance type even-column net gate net odd-column net. For one finger the even
# column is the generator's D, the odd one its S; for several, the outer columns are even.
set rowN1 {}
set k 0
foreach c {A B B A A B B A A B B A A B B A} {
    incr k
    if {$c eq "A"} { lappend rowN1 MA1_$k nA pt fp a1 } else { lappend rowN1 MA2_$k nA pt fn a2 }
}
set rowP2 {}
set k 0
foreach c {A B B A A B B A} {
    incr k
    if {$c eq "A"} { lappend rowP2 MFP_$k pF fp inp vss } else { lappend rowP2 MFN_$k pF fn inn vss }
}
# N2: left of the StrongARM's axis, the axis group (symmetric), right of it
set rowN2L {
    IENN  n05  enb   en    vss
    MCBO  n05  cbn   enb   vss
    MOFPT n05  pt    enb   vss
    MOFFP n05  fp    enb   vss
    MOFFN n05  fn    enb   vss
    MCBN  n8l1 cbp   cbn   vss
    MAT   n8l1 pt    cbn   vss
    MCB   n8l1 cbn   cbn   vss
    MBT   n8l1 pt2   cbn   vss
    MB1_1 nB   pt2   a2    b1
    MB2_1 nB   pt2   a1    b2
    MB2_2 nB   pt2   a1    b2
    MB1_2 nB   pt2   a2    b1
    MB1_3 nB   pt2   a2    b1
    MB2_3 nB   pt2   a1    b2
    MB2_4 nB   pt2   a1    b2
    MB1_4 nB   pt2   a2    b1
}
set rowN2C {
    IO1N  n05   o1b  o1    vss
    MN1   n4l05 o1   o2    x1
    MI1   n8l05 x1   b2    st
    MST   n4    st   ck    vss
    MI2   n8l05 x2   b1    st
    MN2   n4l05 o2   o1    x2
    IO2N  n05   o2b  o2    vss
}
set rowN2R {
    ICK1N n1    clkb clk   vss
    ICK2N n2    ck   clkb  vss
    L1N   n05   qn   o1b   vss
    L2N   n05   qn   q     vss
    L3N   n05   q    o2b   vss
    L4N   n05   q    enb   vss
    L5N   n05   q    qn    vss
    ION   n1    out  qn    vss
}
set rowP1L {
    IENP   p1  enb   en    vdd
    MCBE   p2  cbr   enb   vdd
    MCPO   p05 cbp   en    vdd
    MOFPT2 p05 pt2   en    vdd
    MFTP_1 pT  vdd   cbp   fp
    MFTN_1 pT  vdd   cbp   fn
    MCBP_1 pT  vdd   cbp   cbp
    MCBP_2 pT  vdd   cbp   cbp
    MFTN_2 pT  vdd   cbp   fn
    MFTP_2 pT  vdd   cbp   fp
}
set rowP1C {
    IO1P  p1    o1b  o1    vdd
    MR3   p1    o1   ck    vdd
    MR1   p1    x1   ck    vdd
    MX1   p4l05 o1   o2    vdd
    MX2   p4l05 o2   o1    vdd
    MR2   p1    x2   ck    vdd
    MR4   p1    o2   ck    vdd
    IO2P  p1    o2b  o2    vdd
}
set rowP1R {
    ICK1P p2    clkb clk   vdd
    ICK2P p4    ck   clkb  vdd
    L1P   p2    n1   o1b   vdd
    L2P   p2    qn   q     n1
    L3P   p2    n2   o2b   vdd
    L4P   p2    n3   enb   n2
    L5P   p2    q    qn    n3
    IOP   p2    out  qn    vdd
}
# Resistors: name type end nets. The segments of a resistor alternate between tops and bottoms
# (joined on tracks of their own), so both its ends are at the top. The load pairs are
# common-centroid: B1 A1 A2 B2 B2 A2 A1 B1, twice; RCB's four segments follow.
set rdef(RB1) {r1 vdd b1}
set rdef(RA1) {r1 vdd a1}
set rdef(RA2) {r1 vdd a2}
set rdef(RB2) {r1 vdd b2}
set rdef(RCB) {r05 cbr cbn}
# row entries: instance type upper-end net (R1) lower-end net (R2)
set rowR {}
foreach r {RB1 RA1 RA2 RB2 RB2 RA2 RA1 RB1 RB1 RA1 RA2 RB2 RB2 RA2 RA1 RB1 RCB RCB RCB RCB} {
    lassign $rdef($r) t p q
    set k [incr rseg($r)]
    set m [string tolower $r]_m
    switch $k {
        1 { lappend rowR ${r}_1 $t $p ${m}1 }
        2 { lappend rowR ${r}_2 $t ${m}2 ${m}1 }
        3 { lappend rowR ${r}_3 $t ${m}2 ${m}3 }
        4 { lappend rowR ${r}_4 $t $q ${m}3 }
    }
}
# capacitors, mirrored about their centre: instance type top-plate net
set caps {
    CF1 c26 fp
    CA1 c14 a1
    CB1 c14 b1
    CB2 c14 b2
    CA2 c14 a2
    CF2 c26 fn
}

# ---------------------------------------------------------------- channels
# Each channel's nets, one Metal3 track a net, from the stubs that reach it (filled in below).
set tp 0.5      ;# track pitch: 0.2 um Metal3, 0.3 um space
set gap 1.5     ;# from a channel's outer track to a device ring
set dgap 0.6    ;# between the guard rings of neighbouring units
set chans {C0 C1 N1s N1g N2s N2g P1g P1s P2g P2s}
foreach c $chans { set cnets($c) {} }
proc usenet {c net} {
    global cnets
    if {[lsearch -exact $cnets($c) $net] < 0} { lappend cnets($c) $net }
}
# rows: name, entries, polarity, source/drain channel, gate channel
set rows {
    N1 N n N1s N1g
    N2 N n N2s N2g
    P1 P p P1s P1g
    P2 P p P2s P2g
}
set rowN1C $rowN1; set rowN1L {}; set rowN1R {}
set rowP2C $rowP2; set rowP2L {}; set rowP2R {}
foreach {r kind pol sc gc} $rows {
    foreach part {L C R} {
        foreach {n t e g o} [set row${r}$part] {
            usenet $sc $e; usenet $sc $o; usenet $gc $g
        }
    }
    # the rings' rail strip
    usenet $sc [expr {$pol eq "n" ? "vss" : "vdd"}]
}
foreach {n t a b} $rowR { usenet C1 $a; usenet C0 $b }
foreach {n t net} $caps { usenet C0 $net }
usenet C0 vss
usenet P2g vdd

# Track order in each channel, bottom to top: the resistors' inner nets and the single analog
# nets, then each matched pair mirrored about a shield track of the channel's supply, with shields
# outside them too (S b1 a1 fp inp S inn fn a2 b2 S, then S o1b o1 x1 S x2 o2 o2b S), then the
# other logic nets. Both nets of a pair so have mirrored neighbours the whole length of the
# channel, and no analog track lies beside a logic track. Shields reach across the channel.
# (With the nets in the order they were met, the StrongARM's o1 and o2 differed by 20 fF to ck,
# clk and enb, and the extracted comparator read 2 mV of offset; the held input inn and the other
# input inp lay side by side, 12 fF apart, and inp's 0.5 V step moved the held node 5 mV.)
set singles {cbr cbn cbp pt pt2}
set apairs {{b1 b2} {a1 a2} {fp fn} {inp inn}}
set dpairs {{o1b o2b} {o1 o2} {x1 x2}}
proc realnet {n} { return [lindex [split $n .] 0] }
# a pair block: S left members S right members (mirrored) S; names of the shield tracks S, S.1 ...
proc pairblock {nets pairs S kvar} {
    upvar $kvar k
    set left {}; set right {}
    foreach pr $pairs {
        lassign $pr p q
        if {[lsearch -exact $nets $p] >= 0} { lappend left $p; set right [linsert $right 0 $q] }
    }
    if {$left eq {}} { return {} }
    set out {}
    foreach part [list {} $left {} $right {}] {
        if {$part eq {}} {
            lappend out [expr {$k == 0 ? $S : "$S.$k"}]; incr k
        } else { set out [concat $out $part] }
    }
    return $out
}
foreach c $chans {
    set S [expr {[string match P* $c] || $c eq "C1" ? "vdd" : "vss"}]
    set rn {}; set an {}; set dn {}; set sup {}
    foreach net $cnets($c) {
        if {[regexp {^r[ab0-9c]+_m[0-9]$} $net]} { lappend rn $net
        } elseif {[lsearch -exact $singles $net] >= 0} { lappend an $net
        } elseif {$net eq "vdd" || $net eq "vss"} { if {$net ne $S} { lappend sup $net }
        } elseif {[lsearch -exact [concat {*}$apairs {*}$dpairs] $net] < 0} { lappend dn $net }
    }
    set an [lsort -command {apply {{a b} { expr {[lsearch $::singles $a] - [lsearch $::singles $b]} }}} $an]
    set k 0
    set pa [pairblock $cnets($c) $apairs $S k]
    set pd [pairblock $cnets($c) $dpairs $S k]
    # two shields never side by side
    if {$pa ne {} && $pd ne {}} { set pd [lrange $pd 1 end] }
    if {$pa eq {} && $pd eq {}} { set pa [list $S] }
    # the clock nets each between shields: clk beside clkb and ck coupled 42 and 44 fF across the
    # clock buffer, and ngspice's transient stopped at a clock edge ("timestep too small")
    set dc {}
    foreach net {clk clkb ck} {
        if {[lsearch -exact $dn $net] >= 0} {
            if {$dc ne {} || $pd eq {}} { lappend dc "$S.$k"; incr k }
            lappend dc $net
            set dn [lsearch -all -inline -not -exact $dn $net]
        }
    }
    if {$dc ne {}} { lappend dc "$S.$k"; incr k }
    set cnets($c) [concat $rn $an $sup $pa $pd $dc $dn]
    set cshield($c) $S
}

# vertical stack
proc rowh {r} {
    global dtype
    set h 0
    foreach part {L C R} {
        foreach {n t e g o} [set ::row${r}$part] { set h [expr {max($h, [th $t])}] }
    }
    return $h
}
set hR 0; foreach {n t a b} $rowR { set hR [expr {max($hR, [th $t])}] }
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
place_chan C1
set y [expr {$y + $tp + 0.5}]
place_chan N1s
set ybase(N1) [expr {$y + $gap}]
set y [expr {$ybase(N1) + [rowh N1] + $gap}]
place_chan N1g
set y [expr {$y + $tp + 0.5}]
place_chan N2s
set ybase(N2) [expr {$y + $gap}]
set y [expr {$ybase(N2) + [rowh N2] + $gap}]
place_chan N2g
set y [expr {$y + $tp + 0.5}]
place_chan P1g
set ybase(P1) [expr {$y + $gap + [rowh P1]}]
set y [expr {$ybase(P1) + $gap}]
place_chan P1s
set y [expr {$y + $tp + 0.5}]
place_chan P2g
set ybase(P2) [expr {$y + $gap + [rowh P2]}]
set y [expr {$ybase(P2) + $gap}]
place_chan P2s

# ---------------------------------------------------------------- place
load botla_comp
# term(inst,T) = {x y} of terminal T in the top cell; bb(inst) = its ring's box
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
# the axis shared by every row: the StrongARM's centre and the matched arrays' centre
set xaxis 0.0
proc groupw {entries} {
    global dgap
    set w 0.0
    foreach {n t e g o} $entries { set w [expr {$w + [tw $t] + $dgap}] }
    return [expr {$w - $dgap}]
}
# y of a unit's lower edge: NMOS rows bottoms aligned, PMOS rows tops aligned
proc unity {r t} {
    global ybase
    if {[string index $r 0] eq "N"} { return $ybase($r) }
    return [expr {$ybase($r) - [th $t]}]
}
foreach {r kind pol sc gc} $rows {
    set wc [groupw [set row${r}C]]
    set x [expr {$xaxis - $wc / 2.0}]
    foreach {n t e g o} [concat [set row${r}C] [set row${r}R]] {
        set bb($n) [put $n $t $x [unity $r $t]]
        set x [expr {[lindex $bb($n) 2] + $dgap}]
    }
    set rx2($r) [expr {$x - $dgap}]
    # the left group, right to left from the axis group
    set x [expr {$xaxis - $wc / 2.0 - $dgap}]
    set left [set row${r}L]
    for {set k [expr {[llength $left] - 5}]} {$k >= 0} {incr k -5} {
        lassign [lrange $left $k [expr {$k + 4}]] n t e g o
        set bb($n) [put $n $t [expr {$x - [tw $t]}] [unity $r $t]]
        set x [expr {[lindex $bb($n) 0] - $dgap}]
    }
    set rx1($r) [expr {$x + $dgap}]
}
# resistors, tops aligned at yRtop, 1.5 um apart (their EXTBlock and pSD: EXTB.b, pSD.b), the row
# ending left of the axis; the capacitors to their right
set wr 0.0
foreach {n t a b} $rowR { set wr [expr {$wr + [tw $t] + 1.5}] }
set wk 0.0
foreach {n t net} $caps { set wk [expr {$wk + [tw $t] + 5.0}] }
set x [expr {$xaxis - ($wr + 2.5 + $wk) / 2.0}]
set rx1(R) $x
foreach {n t a b} $rowR {
    set bb($n) [put $n $t $x [expr {$yRtop - [th $t]}]]
    set x [expr {[lindex $bb($n) 2] + 1.5}]
}
set rx2(R) [expr {$x - 1.5}]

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

# A unit's sources and drains: a stub from every column's centre (the even columns to one net,
# the odd ones to the other).
proc sd {inst t e o c} {
    global bb tcol tfb
    lassign $bb($inst) x1 y1 x2 y2
    lassign $tfb($t) fx1 fy1 fx2 fy2
    set yc [expr {$y1 - $fy1}]
    set k 0
    foreach cx $tcol($t) {
        stub [expr {$k % 2 ? $o : $e}] [expr {$x1 - $fx1 + $cx}] $yc $c
        incr k
    }
}
# A unit's gates: a Metal1 strip along the contacts at each end of the fingers (0.21 um, so it
# keeps 0.185 um from the columns' and the ring's Metal1, and at least 0.45 um long for M1.d), and
# from the middle contact on the ring's bare side, Metal1 across the ring to a Via1 0.5 um outside
# it, then a stub.
proc gate {inst t net c side} {
    global bb tgate tfb dtype
    lassign $bb($inst) x1 y1 x2 y2
    lassign $tfb($t) fx1 fy1 fx2 fy2
    lassign $tgate($t) gxs gy
    set l [lindex $dtype($t) 2]
    set hw [expr {max(0.225, ($l - 0.14) / 2.0)}]
    set ox [expr {$x1 - $fx1}]
    set yc [expr {$y1 - $fy1}]
    set gxa [expr {$ox + [lindex $gxs 0] - $hw}]
    set gxb [expr {$ox + [lindex $gxs end] + $hw}]
    foreach yg [list [expr {$yc + $gy}] [expr {$yc - $gy}]] {
        pt metal1 $gxa [expr {$yg - 0.105}] $gxb [expr {$yg + 0.105}]
    }
    set gx [expr {$ox + [lindex $gxs [expr {[llength $gxs] / 2}]]}]
    if {$side eq "top"} {
        set gy0 [expr {$yc + $gy}]; set yv [expr {$y2 + 0.5}]
    } else {
        set gy0 [expr {$yc - $gy}]; set yv [expr {$y1 - 0.5}]
    }
    pt metal1 [expr {$gx - 0.1}] [expr {min($gy0, $yv)}] [expr {$gx + 0.1}] [expr {max($gy0, $yv)}]
    via1_at $gx $yv
    stub $net $gx $yv $c
}
foreach {r kind pol sc gc} $rows {
    foreach {n t e g o} [concat [set row${r}L] [set row${r}C] [set row${r}R]] {
        sd $n $t $e $o $sc
        gate $n $t $g $gc [expr {$pol eq "n" ? "top" : "bottom"}]
    }
}
foreach {n t a b} $rowR {
    tstub $n R1 $a C1
    tstub $n R2 $b C0
}

# Ring rails: one Metal1 strip along the aligned rails of each row, tied to its supply track by a
# via stack left of the row.
foreach {r kind pol sc gc} $rows {
    set xs [expr {$rx1($r) - 0.8}]
    set yr $ybase($r)
    set net [expr {$pol eq "n" ? "vss" : "vdd"}]
    pt metal1 [expr {$xs - 0.15}] [expr {$yr - 0.08}] $rx2($r) [expr {$yr + 0.08}]
    via1_at $xs $yr
    stub $net $xs $yr $sc
}
# One n-well over each PMOS row, so the units' wells merge without notches.
foreach r {P1 P2} {
    set nwy1 $ybase($r)
    foreach {n t e g o} [concat [set row${r}L] [set row${r}C] [set row${r}R]] {
        set nwy1 [expr {min($nwy1, [lindex $bb($n) 1])}]
    }
    pt nwell [expr {$rx1($r) - 0.46}] [expr {$nwy1 - 0.46}] [expr {$rx2($r) + 0.46}] [expr {$ybase($r) + 0.46}]
}

# ---------------------------------------------------------------- capacitors
# The six MIMs right of the resistors, above C0: bottom plate (Metal5) by a Via4-Metal4-Via3 stack to
# the vss track under it; top plate (TopMetal1) by a strap out of its left side, TopVia1 onto a
# Metal5 island, Via4 and a Metal4 stub down to its net's track in C0.
set capx [expr {$rx2(R) + 4.0}]
set capy [expr {$ty(C0,[lindex $cnets(C0) end]) + $gap}]
foreach {n t net} $caps {
    set bb($n) [put $n $t $capx $capy]
    lassign $bb($n) kx1 ky1 kx2 ky2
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
    pt metal4 [expr {$xc - 0.1}] [expr {$ty(C0,$net) - 0.145}] [expr {$xc + 0.1}] [expr {$yc + 0.145}]
    via3_at $xc $ty(C0,$net)
    lappend taps [list C0 $net $xc]
    set capx [expr {$kx2 + 5.0}]
}

# ---------------------------------------------------------------- trunks and tracks
# Nets on more than one channel get a Metal4 trunk left of everything, ordered as the tracks are:
# the single analog nets, the analog pairs mirrored between vss shields, vss and vdd, the logic
# pairs mirrored between vdd shields, the other logic nets. A shield trunk meets every track of
# its net that it crosses.
set xleft $rx1(R)
foreach {r kind pol sc gc} $rows { set xleft [expr {min($xleft, $rx1($r))}] }
set allnets {}
foreach c $chans { foreach net $cnets($c) { set net [realnet $net]; if {[lsearch -exact $allnets $net] < 0} { lappend allnets $net } } }
proc multi {net} {
    global chans cnets
    set cnt 0
    foreach c $chans { if {[lsearch -exact $cnets($c) $net] >= 0} { incr cnt } }
    return [expr {$cnt > 1}]
}
set order {}
foreach net $singles { if {[multi $net]} { lappend order $net } }
foreach {S pairs} [list vss $apairs vdd $dpairs] {
    set left {}; set right {}
    foreach pr $pairs {
        lassign $pr p q
        if {[multi $p]} { lappend left $p; set right [linsert $right 0 $q] }
    }
    set order [concat $order $S.t1 $left $S.t2 $right $S.t3]
}
set order [linsert $order [expr {[lsearch $order vss.t3] + 1}] vss vdd]
set k 4
foreach net {clk clkb ck} {
    if {[multi $net]} { lappend order $net vdd.t$k; incr k }
}
foreach net $allnets {
    if {[lsearch -exact $order $net] < 0 && [multi $net] && ![regexp {^r[ab0-9c]+_m[0-9]$} $net]} { lappend order $net }
}
set trunkx [dict create]
set k 0
foreach tr $order {
    dict set trunkx $tr [expr {$xleft - 2.0 - $k * 0.6}]
    incr k
}
foreach c $chans {
    foreach net $cnets($c) {
        set rnet [realnet $net]
        set xsn {}
        foreach tap $taps { lassign $tap tc tn tx; if {$tc eq $c && $tn eq $net} { lappend xsn $tx } }
        dict for {tr xt} $trunkx {
            if {[realnet $tr] eq $rnet} {
                lappend xsn $xt
                via3_at $xt $ty($c,$net)
                lappend trunkpts($tr) $ty($c,$net)
            }
        }
        if {[llength $xsn] < 1} { error "track $c/$net has no terminal" }
        set tx1($c,$net) [expr {[tcl::mathfunc::min {*}$xsn] - 0.145}]
        set tx2($c,$net) [expr {[tcl::mathfunc::max {*}$xsn] + 0.145}]
        if {$tx2($c,$net) - $tx1($c,$net) < 2.0} { set tx2($c,$net) [expr {$tx1($c,$net) + 2.0}] }
    }
    # both tracks of a pair span the same length, so their mirrored neighbours overlap them alike
    foreach pr [concat $apairs $dpairs] {
        lassign $pr p q
        if {[info exists tx1($c,$p)] && [info exists tx1($c,$q)]} {
            set u1 [expr {min($tx1($c,$p), $tx1($c,$q))}]
            set u2 [expr {max($tx2($c,$p), $tx2($c,$q))}]
            set tx1($c,$p) $u1; set tx1($c,$q) $u1; set tx2($c,$p) $u2; set tx2($c,$q) $u2
        }
    }
    # the shields reach as far as any track of their channel
    set cx1 1e9; set cx2 -1e9
    foreach net $cnets($c) {
        set cx1 [expr {min($cx1, $tx1($c,$net))}]
        set cx2 [expr {max($cx2, $tx2($c,$net))}]
    }
    foreach net $cnets($c) {
        if {[realnet $net] eq $cshield($c)} { set tx1($c,$net) $cx1; set tx2($c,$net) $cx2 }
        set yt $ty($c,$net)
        pt metal3 $tx1($c,$net) [expr {$yt - 0.1}] $tx2($c,$net) [expr {$yt + 0.1}]
    }
}
dict for {tr xt} $trunkx {
    if {![info exists trunkpts($tr)] || [llength $trunkpts($tr)] < 2} { error "trunk $tr meets fewer than two tracks" }
    set ylo [expr {[tcl::mathfunc::min {*}$trunkpts($tr)] - 0.145}]
    set yhi [expr {[tcl::mathfunc::max {*}$trunkpts($tr)] + 0.145}]
    pt metal4 [expr {$xt - 0.1}] $ylo [expr {$xt + 0.1}] $yhi
}

# No two stubs of different nets closer than the Metal2 space (0.21 um) where they overlap in y.
set sorted [lsort -real -index 1 $stubs]
set ns [llength $sorted]
for {set i 0} {$i < $ns} {incr i} {
    lassign [lindex $sorted $i] na xa ya1 ya2
    for {set j [expr {$i + 1}]} {$j < $ns} {incr j} {
        lassign [lindex $sorted $j] nb xb yb1 yb2
        if {$xb - $xa >= 0.41} break
        if {$na ne $nb && $ya1 < $yb2 + 0.21 && $yb1 < $ya2 + 0.21} {
            error "Metal2 stubs of $na and $nb clash at x = $xa, $xb"
        }
    }
}

# ---------------------------------------------------------------- ports, on Metal3 tracks
set pn 0
foreach {net c} {inp P2g inn P2g clk N2g en N2g out N2s vdd P1s vss N1s} {
    incr pn
    set lx [r5 [expr {($tx1($c,$net) + $tx2($c,$net)) / 2.0}]]
    set ly $ty($c,$net)
    box values ${lx}um ${ly}um ${lx}um ${ly}um
    label $net c metal3
    port make $pn
}
# the inner nets keep their schematic names in the extracted netlist (labels, not ports)
foreach {net c} {fp N1g fn N1g pt N1s a1 N1s a2 N1s b1 C0 b2 C0 cbn N2g cbp P1g} {
    set lx [r5 [expr {($tx1($c,$net) + $tx2($c,$net)) / 2.0}]]
    box values ${lx}um $ty($c,$net)um ${lx}um $ty($c,$net)um
    label $net c metal3
}

select top cell
puts "botla_comp: bounding box [box values] um"
writeall force
gds write botla_comp.gds
puts "botla_comp: wrote [file join $out botla_comp.gds]"
quit -noprompt
