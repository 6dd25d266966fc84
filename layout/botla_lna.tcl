# botla_lna layout: the pseudo-differential cascode LNA core, drawn from the kit's Magic devices.
# Run by `make layout` (Magic in batch, the kit's rc file) in build/layout/; it writes botla_lna.mag
# (with the device cells beside it) and botla_lna.gds there.
#
# Floor plan, bottom to top (a = inp side, b = inn side; slots of 3.9 um along x):
#   substrate ring (pSD tap, Metal1) around the whole core, tied to vss
#   Metal3 gate buses inn, inp
#   row 1: input devices M1a/M1b, 8 units of 6 fingers x 4 um (24 um each) in A B B A A B B A,
#          a shorted dummy unit at each end; Metal3 tracks da | vss | db over the row
#   Metal3 vcas bus
#   row 2: cascodes M2a/M2b, the same units and order; Metal3 tracks da | outp | outn | db
#   Metal3 output buses outp, outn
#   row 3: loads RLa/RLb, 4 rppd units 4 um wide x 3.4 um long in A B B A (two in parallel a side),
#          a dummy unit tied to vss at each end
#   Metal3 vdd bus
# Each side's four units lie symmetric about the centre of the row (common centroid, the same in
# rows 1 and 2 and for the loads); every unit is wired alike: its M1 drain rises to its M2 source
# on a Metal4 strap over its left half, and its M2 drain to the output bus on one over its right
# half. The end dummies give the outer units the surroundings of the inner ones.
# Sizes: the unit (4 um fingers, L 0.13 um) is the schematic's finger, so 4 units make its
# 96 um / 24 fingers; two 4 um rppd units in parallel make its 8 um x 3.4 um load. LVS merges the
# parallel units and drops the shorted dummies.

set cell botla_lna
# start from an empty cell: an earlier run's botla_lna.mag is not read
file delete -force $cell.mag $cell.gds
load $cell -silent
units microns
snap internal

# ---- geometry (um)
set P      3.9     ;# slot pitch: a 3.36 um unit and 0.54 um of field between diffusions
set x0     3.7     ;# centre of slot 0 (the left dummy)
set nslot  10
set cy1    6.5     ;# row 1 centre (input devices)
set cy2   12.5     ;# row 2 centre (cascodes)
set cy3   19.7     ;# row 3 centre (loads)
set RP     5.0     ;# load pitch
set order  {D A B B A A B B A D}

# unit nmos: w 4 um a finger, 6 fingers, L 0.13 um; its bounding box is 3.36 x 4.74 um
set uw 4
set unf 6
set hx 1.68
set hy 2.37

proc R {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}
proc xs {i} { global x0 P; return [expr {$x0 + $i * $P}] }

# a unit nmos centred at (cx, cy)
proc nunit {name cx cy} {
    global uw unf hx hy
    box [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx - $hx}] [expr {$cy - $hy}]
    magic::gencell sg13g2::sg13_lv_nmos $name w $uw l 0.13 nf $unf guard 0 conn_gates 1
}
# x of source/drain column k (0..6) and of gate k (0..5), relative to the unit centre
proc colx {k} { return [expr {-1.53 + 0.51 * $k}] }
proc gatx {k} { return [expr {-1.275 + 0.51 * $k}] }

# via2 from a unit's columns of one parity (0: even, 1: odd) onto a Metal3 track y1..y2
proc cols_to_track {cx parity y1 y2} {
    for {set k $parity} {$k <= 6} {incr k 2} {
        set x [expr {$cx + [colx $k]}]
        R via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}
# Metal2 strap over one side of a unit's gate pads (side 1 top, -1 bottom); returns its y span
proc gate_strap {cx cy side} {
    if {$side > 0} {
        set y1 [expr {$cy + 2.075}]; set y2 [expr {$cy + 2.365}]
    } else {
        set y1 [expr {$cy - 2.365}]; set y2 [expr {$cy - 2.075}]
    }
    R metal2 [expr {$cx - 1.375}] $y1 [expr {$cx + 1.375}] $y2
    return [list $y1 $y2]
}

# ---- substrate ring
set rx1 0.0
set rx2 [expr {[xs [expr {$nslot - 1}]] + $hx + 1.2 + 0.8}]
set ry1 0.0
set ry2 [expr {$cy3 + 2.13 + 1.6 + 0.8}]
set rw 0.8
foreach {a b c d} [list $rx1 $ry1 $rx2 [expr {$ry1 + $rw}] \
                        $rx1 [expr {$ry2 - $rw}] $rx2 $ry2 \
                        $rx1 $ry1 [expr {$rx1 + $rw}] $ry2 \
                        [expr {$rx2 - $rw}] $ry1 $rx2 $ry2] {
    R psd $a $b $c $d
    R psc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
}
foreach {a b c d} [list $rx1 $ry1 $rx2 [expr {$ry1 + $rw}] \
                        $rx1 [expr {$ry2 - $rw}] $rx2 $ry2 \
                        $rx1 $ry1 [expr {$rx1 + $rw}] $ry2 \
                        [expr {$rx2 - $rw}] $ry1 $rx2 $ry2] {
    R metal1 $a $b $c $d
}
# a Metal3 (or Metal2) net reaches the ring's Metal1 at x1..x2 (on the ring), y1..y2
proc ring_tie {x1 x2 y1 y2 {m3 1}} {
    R metal2 $x1 $y1 $x2 $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    R via1 [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] [expr {$ym - 0.1}]
    if {$m3} {
        R via2 [expr {$x1 + 0.2}] [expr {$ym + 0.1}] [expr {$x2 - 0.2}] $y2
    }
}

# ---- rows 1 and 2
set xl [expr {[xs 1] - 1.7}]
set xr [expr {[xs 8] + 1.7}]
set xc [expr {([xs 0] + [xs 9]) / 2.0}]

# Metal3 tracks of row 1 (da | vss | db) and row 2 (da | outp | outn | db)
set t1da  [list [expr {$cy1 - 1.8}] [expr {$cy1 - 1.0}]]
set t1vss [list [expr {$cy1 - 0.4}] [expr {$cy1 + 0.4}]]
set t1db  [list [expr {$cy1 + 1.0}] [expr {$cy1 + 1.8}]]
set t2da  [list [expr {$cy2 - 1.8}] [expr {$cy2 - 1.2}]]
set t2op  [list [expr {$cy2 - 0.8}] [expr {$cy2 - 0.2}]]
set t2on  [list [expr {$cy2 + 0.2}] [expr {$cy2 + 0.8}]]
set t2db  [list [expr {$cy2 + 1.2}] [expr {$cy2 + 1.8}]]
# gate buses below row 1, vcas between the rows, output buses below row 3, vdd above it. The gate
# buses lie 1.3 um apart: their coupling loads the gates differentially and detunes the input
# match (inp-inn extracted: 4.2 fF at 0.4 um apart, 1.9 fF here).
set binn  {1.4 1.9}
set binp  {3.2 3.7}
set bvcas [list [expr {$cy1 + 2.75}] [expr {$cy1 + 3.25}]]
set bop   [list [expr {$cy2 + 3.0}] [expr {$cy2 + 3.6}]]
set bon   [list [expr {$cy2 + 4.0}] [expr {$cy2 + 4.6}]]
set bvdd  [list [expr {$cy3 + 1.6}] [expr {$cy3 + 2.6}]]

foreach t [list $t1da $t1db $t2da $t2op $t2on $t2db $binn $binp $bop $bon] {
    R metal3 $xl [lindex $t 0] $xr [lindex $t 1]
}
# row 1's vss track runs from ring to ring, through the dummies
R metal3 $rx1 [lindex $t1vss 0] $rx2 [lindex $t1vss 1]
ring_tie $rx1 [expr {$rx1 + $rw}] [lindex $t1vss 0] [lindex $t1vss 1]
ring_tie [expr {$rx2 - $rw}] $rx2 [lindex $t1vss 0] [lindex $t1vss 1]
# vcas runs to the left edge, where the bias enters
R metal3 $rx1 [lindex $bvcas 0] $xr [lindex $bvcas 1]
# vdd across the loads, over the ring on both sides
R metal3 $rx1 [lindex $bvdd 0] $rx2 [lindex $bvdd 1]

for {set i 0} {$i < $nslot} {incr i} {
    set s  [lindex $order $i]
    set cx [xs $i]
    nunit m1_$i $cx $cy1
    nunit m2_$i $cx $cy2
    if {$s eq "D"} {
        # shorted dummy: every column onto a Metal3 plate tied to vss (row 1: its vss track; row 2:
        # the ring), the gates through the top pads to the ring
        foreach cy [list $cy1 $cy2] {
            R metal3 [expr {$cx - 1.7}] [expr {$cy - 1.8}] [expr {$cx + 1.7}] [expr {$cy + 1.8}]
            cols_to_track $cx 0 [expr {$cy - 1.8}] [expr {$cy + 1.8}]
            cols_to_track $cx 1 [expr {$cy - 1.8}] [expr {$cy + 1.8}]
            set g [gate_strap $cx $cy 1]
            if {$i == 0} {
                R metal2 $rx1 [lindex $g 0] $cx [lindex $g 1]
                R metal2 $rx1 [expr {[lindex $g 0] - 0.3}] [expr {$rx1 + $rw}] [lindex $g 1]
                R via1 [expr {$rx1 + 0.2}] [expr {[lindex $g 0] - 0.3}] [expr {$rx1 + $rw - 0.2}] [lindex $g 1]
                if {$cy == $cy2} {
                    R metal3 $rx1 [expr {$cy - 1.8}] $cx [expr {$cy - 1.0}]
                    ring_tie $rx1 [expr {$rx1 + $rw}] [expr {$cy - 1.8}] [expr {$cy - 0.6}]
                }
            } else {
                R metal2 $cx [lindex $g 0] $rx2 [lindex $g 1]
                R metal2 [expr {$rx2 - $rw}] [expr {[lindex $g 0] - 0.3}] $rx2 [lindex $g 1]
                R via1 [expr {$rx2 - $rw + 0.2}] [expr {[lindex $g 0] - 0.3}] [expr {$rx2 - 0.2}] [lindex $g 1]
                if {$cy == $cy2} {
                    R metal3 $cx [expr {$cy - 1.8}] $rx2 [expr {$cy - 1.0}]
                    ring_tie [expr {$rx2 - $rw}] $rx2 [expr {$cy - 1.8}] [expr {$cy - 0.6}]
                }
            }
        }
        continue
    }
    if {$s eq "A"} {
        set d1 $t1da; set d2 $t2da; set o2 $t2op; set ob $bop; set gb $binp
    } else {
        set d1 $t1db; set d2 $t2db; set o2 $t2on; set ob $bon; set gb $binn
    }
    # row 1: odd columns are the drain, even columns the source (vss, the outer ones)
    cols_to_track $cx 1 {*}$d1
    cols_to_track $cx 0 {*}$t1vss
    # row 1 gates: Metal2 strap on the bottom pads, a stub down to this side's bus
    set g [gate_strap $cx $cy1 -1]
    R metal2 [expr {$cx - 0.5}] [lindex $gb 0] [expr {$cx + 0.5}] [lindex $g 1]
    R via2 [expr {$cx - 0.4}] [lindex $gb 0] [expr {$cx + 0.4}] [lindex $gb 1]
    # row 2: even columns are the source (da/db), odd columns the drain (output)
    cols_to_track $cx 0 {*}$d2
    cols_to_track $cx 1 {*}$o2
    # row 2 gates: bottom pads down to the vcas bus
    set g [gate_strap $cx $cy2 -1]
    R metal2 [expr {$cx - 0.5}] [lindex $bvcas 0] [expr {$cx + 0.5}] [lindex $g 1]
    R via2 [expr {$cx - 0.4}] [lindex $bvcas 0] [expr {$cx + 0.4}] [lindex $bvcas 1]
    # Metal4 straps over the unit: drain of M1 to source of M2 (left), drain of M2 up to the
    # output bus (right)
    set sx1 [expr {$cx - 1.4}]; set sx2 [expr {$cx - 0.4}]
    R metal4 $sx1 [lindex $d1 0] $sx2 [lindex $d2 1]
    R via3 $sx1 [lindex $d1 0] $sx2 [lindex $d1 1]
    R via3 $sx1 [lindex $d2 0] $sx2 [lindex $d2 1]
    set sx1 [expr {$cx + 0.4}]; set sx2 [expr {$cx + 1.4}]
    R metal4 $sx1 [lindex $o2 0] $sx2 [lindex $ob 1]
    R via3 $sx1 [lindex $o2 0] $sx2 [lindex $o2 1]
    R via3 $sx1 [lindex $ob 0] $sx2 [lindex $ob 1]
}

# ---- row 3: loads, rppd 4 um x 3.4 um, A B B A; top terminal to vdd, bottom to the output bus
set j 0
foreach s {A B B A} off {-1.5 -0.5 0.5 1.5} {
    set cx [expr {$xc + $off * $RP}]
    box [expr {$cx - 2.0}] [expr {$cy3 - 2.13}] [expr {$cx - 2.0}] [expr {$cy3 - 2.13}]
    magic::gencell sg13g2::rppd rl_$j w 4 l 3.4 guard 0 bar 0
    incr j
    # top terminal (Metal2, y +1.755..+2.125) onto the vdd bus
    R via2 [expr {$cx - 1.8}] [expr {$cy3 + 1.76}] [expr {$cx + 1.8}] [expr {$cy3 + 2.12}]
    # bottom terminal down to this side's output bus
    set ob [expr {$s eq "A" ? $bop : $bon}]
    R metal2 [expr {$cx - 1.5}] [lindex $ob 0] [expr {$cx + 1.5}] [expr {$cy3 - 1.76}]
    R via2 [expr {$cx - 1.4}] [lindex $ob 0] [expr {$cx + 1.4}] [lindex $ob 1]
}

# dummy loads at both ends of the row, both terminals tied to the ring (vss), so the four
# loads see the same neighbours
foreach off {-2.5 2.5} {
    set cx [expr {$xc + $off * $RP}]
    box [expr {$cx - 2.0}] [expr {$cy3 - 2.13}] [expr {$cx - 2.0}] [expr {$cy3 - 2.13}]
    magic::gencell sg13g2::rppd rl_$j w 4 l 3.4 guard 0 bar 0
    incr j
    foreach {y1 y2} [list [expr {$cy3 + 1.755}] [expr {$cy3 + 2.125}] [expr {$cy3 - 2.125}] [expr {$cy3 - 1.755}]] {
        if {$off < 0} {
            R metal2 $rx1 $y1 $cx $y2
            R via1 [expr {$rx1 + 0.2}] $y1 [expr {$rx1 + $rw - 0.2}] $y2
        } else {
            R metal2 $cx $y1 $rx2 $y2
            R via1 [expr {$rx2 - $rw + 0.2}] $y1 [expr {$rx2 - 0.2}] $y2
        }
    }
}

# ---- ports, labelled on metal in this cell
proc port_label {name layer x y idx} {
    box $x $y $x $y
    label $name c $layer
    port make $idx
}
port_label inp  metal3 [expr {$xl + 0.5}] [expr {([lindex $binp 0] + [lindex $binp 1]) / 2.0}] 1
port_label inn  metal3 [expr {$xr - 0.5}] [expr {([lindex $binn 0] + [lindex $binn 1]) / 2.0}] 2
port_label outp metal3 [expr {$xl + 0.5}] [expr {([lindex $bop 0] + [lindex $bop 1]) / 2.0}] 3
port_label outn metal3 [expr {$xr - 0.5}] [expr {([lindex $bon 0] + [lindex $bon 1]) / 2.0}] 4
port_label vcas metal3 [expr {$rx1 + 0.4}] [expr {([lindex $bvcas 0] + [lindex $bvcas 1]) / 2.0}] 5
port_label vdd  metal3 [expr {$rx1 + 0.4}] [expr {([lindex $bvdd 0] + [lindex $bvdd 1]) / 2.0}] 6
port_label vss  metal3 [expr {$xl + 0.5}] $cy1 7

# the inner nets keep their schematic names in the extracted netlist (labels, not ports)
foreach {name t} [list da $t1da db $t1db] {
    box [expr {$xl + 0.5}] [expr {([lindex $t 0] + [lindex $t 1]) / 2.0}] [expr {$xl + 0.5}] [expr {([lindex $t 0] + [lindex $t 1]) / 2.0}]
    label $name c metal3
}

select top cell
puts "botla_lna: [box values]"
writeall force
gds write $cell.gds
quit -noprompt
