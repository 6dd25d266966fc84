# scripts/merge_extracted.tcl on a made-up extraction (tests/cases/extracted_fingers.spice):
#   X0, X1 (source and drain swapped), X2: one NMOS of 3 fingers on out/in/vss -> m = 3, each
#     junction the mean of the fingers' on the same net (below)
#   X3: a shorted dummy, dropped; X4: another gate (vdd), its own instance
#   X5, X6: one PMOS of 2 fingers (X5 swapped); X7: another width, its own instance
#   X8 (a resistor) and C0, C1 kept as they are
# Drain net of the merged NMOS: "out" sorts before "vss", so d = out:
#   X0 d=out: ad 0.76p pd 4.38u, as 1.36p ps 8.68u; X1 d=vss (swapped): out side is its as 0.76p,
#   ps 4.38u, vss side ad 0.76p, pd 4.38u; X2 d=out: ad 1.36p pd 8.68u, as 0.76p ps 4.38u.
#   mean ad = (0.76 + 0.76 + 1.36)/3 = 0.96p, pd = (4.38 + 4.38 + 8.68)/3 = 5.8133u,
#   mean as = (1.36 + 0.76 + 0.76)/3 = 0.96p, ps = 5.8133u.
# PMOS: "out" before "vdd": X5 swapped (d=vdd): out side as 0.5p ps 3u; X6 d=out: ad 0.7p pd 5u.
#   mean ad = 0.6p, pd = 4u; as = (0.5 + 0.3)/2 = 0.4p, ps = (3 + 1)/2 = 2u.
set merge [file join $::root scripts merge_extracted.tcl]
set dir [file join $::root build tests merge_extracted]
file delete -force $dir
file mkdir $dir
set in [file join $::root tests cases extracted_fingers.spice]
lassign [run_script $merge $in $dir/out.spice] code out
check "merge_extracted runs" [expr {$code == 0}] $out
set fh [open $dir/out.spice]; set text [read $fh]; close $fh
set mos [regexp -all -inline -line {^XM\d+ .*$} $text]
check "merge_extracted: four MOS instances (3 NMOS fingers, 1 NMOS, 2 PMOS fingers, 1 PMOS)" [expr {[llength $mos] == 4}] $mos
proc me_find {lines pattern} {
    foreach l $lines { if {[regexp $pattern $l]} { return $l } }
    return ""
}
proc me_param {line name} {
    if {[regexp "\\m$name=(\\S+)" $line -> v]} { return $v }
    return ""
}
set n [me_find $mos {^XM\d+ out in vss vss sg13_lv_nmos }]
check "merge_extracted: the NMOS fingers on out/in/vss are one instance, drain on out" [expr {$n ne ""}] $mos
check "merge_extracted: m = 3, w and ng of a finger" [expr {[me_param $n m] == 3 && [me_param $n w] eq "4u" && [me_param $n ng] == 1}] $n
check "merge_extracted: mean drain area 0.96p, perimeter 5.8133u" [expr {[near [me_param $n ad] 0.96e-12 1e-16] && [near [me_param $n pd] 5.81333e-6 1e-10]}] $n
check "merge_extracted: mean source area 0.96p, perimeter 5.8133u" [expr {[near [me_param $n as] 0.96e-12 1e-16] && [near [me_param $n ps] 5.81333e-6 1e-10]}] $n
check "merge_extracted: other parameters kept" [expr {[me_param $n pre_layout] eq "0"}] $n
set g [me_find $mos {^XM\d+ out vdd vss vss sg13_lv_nmos }]
check "merge_extracted: a finger with another gate stays apart (m = 1)" [expr {$g ne "" && [me_param $g m] == 1}] $mos
set p [me_find $mos {^XM\d+ out in vdd vdd sg13_lv_pmos w=2u }]
check "merge_extracted: the PMOS fingers, swapped or not, are one instance of m = 2" [expr {$p ne "" && [me_param $p m] == 2}] $mos
check "merge_extracted: PMOS drain side (out) mean 0.6p / 4u, source side 0.4p / 2u" [expr {[near [me_param $p ad] 0.6e-12 1e-16] && [near [me_param $p pd] 4e-6 1e-10] && [near [me_param $p as] 0.4e-12 1e-16] && [near [me_param $p ps] 2e-6 1e-10]}] $p
set q [me_find $mos {^XM\d+ out in vdd vdd sg13_lv_pmos w=1u }]
check "merge_extracted: a finger of another width stays apart" [expr {$q ne "" && [me_param $q m] == 1}] $mos
check "merge_extracted: the shorted dummy is dropped" [expr {![regexp -line {^XM\d+ vss vss vss vss} $text]}]
check "merge_extracted: resistor and capacitors kept as they are" [expr {[string match "*X8 out vss vss rppd l=23u w=2u*" $text] && [string match "*C0 out vss 1.5f*" $text] && [string match "*C1 in vss 2.25f*" $text]}]
check "merge_extracted: the subcircuit lines kept" [expr {[string match "*.subckt botla_demo in out vdd vss*" $text] && [string match "*.ends botla_demo*" $text]}]
# garbled, missing and empty inputs fail
set fh [open $in]; set src [read $fh]; close $fh
set fh [open $dir/garbled.spice w]; puts $fh [string map {"w=4u l=0.13u pre_layout=0\nX1" "w=4x l=0.13u pre_layout=0\nX1"} $src]; close $fh
lassign [run_script $merge $dir/garbled.spice $dir/g.spice] code out
check "merge_extracted fails on a width it can't read" [expr {$code != 0}] $out
set fh [open $dir/noparam.spice w]; puts $fh [string map {"X4 out vdd vss vss sg13_lv_nmos ad=0.76p" "X4 out vdd vss vss sg13_lv_nmos ad"} $src]; close $fh
lassign [run_script $merge $dir/noparam.spice $dir/n.spice] code out
check "merge_extracted fails on a parameter with no value" [expr {$code != 0}] $out
lassign [run_script $merge $dir/no_such.spice $dir/x.spice] code out
check "merge_extracted fails on a missing input" [expr {$code != 0}]
set fh [open $dir/empty.spice w]; puts $fh "* nothing"; close $fh
lassign [run_script $merge $dir/empty.spice $dir/e.spice] code out
check "merge_extracted fails on a file with no subcircuit" [expr {$code != 0}]
# with the schematic: XMn (3 x 4u, drain and source named the other way) and XMp (2 x 2u by m)
# name their merged instances; XMoff and XMtwin1 both fit X4, so it keeps its number; X7 (1u)
# fits no schematic device (XMq is 3u)
lassign [run_script $merge $in $dir/named.spice [file join $::root tests cases extracted_fingers_sch.spice]] code out
check "merge_extracted with a schematic runs" [expr {$code == 0}] $out
set fh [open $dir/named.spice]; set named [read $fh]; close $fh
check "merge_extracted: the 3-finger NMOS is named XMn" [regexp -line {^XMn out in vss vss sg13_lv_nmos .* m=3 } $named] $named
check "merge_extracted: the 2-finger PMOS is named XMp" [regexp -line {^XMp out in vdd vdd sg13_lv_pmos w=2u .* m=2 } $named] $named
check "merge_extracted: an instance that two schematic devices fit keeps its number" [expr {[regexp -line {^XM\d+ out vdd vss vss } $named] && ![regexp {XMoff|XMtwin1} $named]}] $named
check "merge_extracted: an instance of no schematic width keeps its number" [expr {[regexp -line {^XM\d+ out in vdd vdd sg13_lv_pmos w=1u } $named] && ![regexp {XMq} $named]}] $named
check "merge_extracted: the report counts two named instances" [string match "*2 instances named after the schematic*" $out] $out
lassign [run_script $merge $in $dir/n2.spice $dir/no_such_schematic.spice] code out
check "merge_extracted fails on a missing schematic" [expr {$code != 0}] $out
# -lump: couplings under the threshold between nets other than vss go to vss from each net
set cin [file join $::root tests cases extracted_couplings.spice]
lassign [run_script $merge -lump 1e-17 $cin $dir/lumped.spice] code out
check "merge_extracted -lump runs" [expr {$code == 0}] $out
set fh [open $dir/lumped.spice]; set lt [read $fh]; close $fh
check "merge_extracted -lump: 5 aF from a to b becomes 5 aF from each to vss" [expr {[regexp -line {^C0a a vss 5e-18$} $lt] && [regexp -line {^C0b b vss 5e-18$} $lt] && ![regexp -line {^C0 } $lt]}] $lt
check "merge_extracted -lump: 20 aF kept as a coupling" [regexp -line {^C1 a b 20a$} $lt] $lt
check "merge_extracted -lump: a capacitor to vss kept" [regexp -line {^C2 a vss 1e-18$} $lt] $lt
check "merge_extracted -lump: 9.9 aF from b to c lumped" [expr {[regexp -line {^C3a b vss 9.9e-18$} $lt] && [regexp -line {^C3b c vss 9.9e-18$} $lt]}] $lt
check "merge_extracted -lump: exactly the threshold kept" [regexp -line {^C4 c a 1e-17$} $lt] $lt
check "merge_extracted -lump: the report counts 2 couplings, 0.0149 fF" [string match "*2 couplings under 1e-17 F (0.0149 fF in all) lumped to vss*" $out] $out
lassign [run_script $merge $cin $dir/unlumped.spice] code out
set fh [open $dir/unlumped.spice]; set ut [read $fh]; close $fh
check "merge_extracted without -lump keeps every coupling" [expr {[regexp -line {^C0 a b 5e-18$} $ut] && [regexp -line {^C3 b c 9.9e-18$} $ut]}] $ut
lassign [run_script $merge -lump big $cin $dir/bad.spice] code out
check "merge_extracted fails on a -lump that is no number" [expr {$code != 0}] $out
set fh [open $dir/badcap.spice w]; puts $fh ".subckt d a b vss\nC0 a b 5x\n.ends"; close $fh
lassign [run_script $merge -lump 1e-17 $dir/badcap.spice $dir/bc.spice] code out
check "merge_extracted -lump fails on a capacitance it can't read" [expr {$code != 0}] $out
