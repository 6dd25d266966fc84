# scripts/det_loop.tcl: the loop gain from its two injections, the phase margin, the loop's break.
set dl [file join $::root scripts det_loop.tcl]
set tmp [file join $::root build tests det_loop]
file mkdir $tmp
set pi [expr {acos(-1)}]

proc dl_cx {re im} { list $re $im }
proc dl_cm {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc dl_cd {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br + $bi*$bi}]; list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}] }
proc dl_ca {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }

# two-pole amplifier A0 / ((1 + jf/f1)(1 + jf/f2)) driving a gate C through Zs
proc amp {f a0 f1 f2} { dl_cd [dl_cx $a0 0] [dl_cm [dl_cx 1 [expr {$f/$f1}]] [dl_cx 1 [expr {$f/$f2}]]] }

# the injection table that ngspice's wrdata gives for this loop (driving side a, gate side b)
proc injection_table {path a0 f1 f2 zs cg} {
    set fh [open $path w]
    for {set k 0} {$k <= 140} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 20.0)}]
        set a [amp $f $a0 $f1 $f2]
        set zl [dl_cd {1 0} [dl_cx 0 [expr {2*$::pi*$f*$cg}]]]
        set zr [dl_cd [dl_cx $zs 0] $zl]
        set vb [dl_cd {1 0} [dl_ca [dl_ca {1 0} $a] $zr]]
        set va [dl_ca $vb {-1 0}]
        set yn [dl_ca [dl_cd {1 0} $zl] [dl_cd [dl_ca $a {1 0}] [dl_cx $zs 0]]]
        set vn [dl_cd {1 0} $yn]
        set ivlb [dl_cd [dl_cm {-1 0} $vn] $zl]
        set row {}
        foreach v [list $va $vb $vn $ivlb] { lappend row $f {*}$v }
        puts $fh [join $row " "]
    }
    close $fh
}

# the true margin of the same loop, T = A Zl / (Zs + Zl), by bisection on |T| = 1
proc true_margin {a0 f1 f2 zs cg} {
    set lo 1e3; set hi 1e11
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($lo*$hi)}]
        set t [dl_cd [amp $f $a0 $f1 $f2] [dl_cx 1 [expr {2*$::pi*$f*$cg*$zs}]]]
        if {hypot([lindex $t 0], [lindex $t 1]) > 1} { set lo $f } else { set hi $f }
    }
    set ph [expr {-atan($f/$f1) - atan($f/$f2) - atan(2*$::pi*$f*$cg*$zs)}]
    list $f [expr {180 + $ph*180/$::pi}]
}

# known answers: a 52 degree loop (second pole at the gain-bandwidth) and a 90 degree one
foreach {name a0 f1 f2 zs cg} {
    two_pole  100 1e4 1e6 1e3 100e-15
    one_pole  100 1e4 1e12 1 1e-18
    gate_pole 1000 1e4 2e8 5e4 100e-15
} {
    injection_table $tmp/$name.txt $a0 $f1 $f2 $zs $cg
    lassign [true_margin $a0 $f1 $f2 $zs $cg] fc pm
    lassign [run_script $dl margin $tmp/$name.txt] code out
    set f [figures $out]
    check "det_loop margin runs ($name)" [expr {$code == 0}] $out
    check "det_loop margin of $name: [format %.2f $pm] deg" [expr {[dict exists $f pm_deg] && [near [dict get $f pm_deg] $pm 0.5]}] $out
    check "det_loop unity gain of $name: [format %.4g $fc] Hz" [expr {[dict exists $f fc_hz] && abs([dict get $f fc_hz] / $fc - 1) < 0.03}] $out
}
check "det_loop known answers differ" [expr {[lindex [true_margin 100 1e4 1e6 1e3 100e-15] 1] < 60 && [lindex [true_margin 100 1e4 1e12 1 1e-18] 1] > 85}]

# a loop whose gain starts below 1 has nothing to lose; one still above 1 at the end fails
injection_table $tmp/low.txt 0.5 1e4 1e6 1e3 100e-15
lassign [run_script $dl margin $tmp/low.txt] code out
check "det_loop: a gain below 1 reads 180 degrees" [expr {$code == 0 && [near [dict get [figures $out] pm_deg] 180 0.01]}] $out
injection_table $tmp/high.txt 1e9 1e4 1e12 1 1e-18
lassign [run_script $dl margin $tmp/high.txt] code out
check "det_loop fails on a gain above 1 at the sweep's end" [expr {$code != 0}] $out

# two crossings: the worse margin counts, whichever comes first
proc t_rows {path rows} {
    set fh [open $path w]
    foreach r $rows {
        lassign $r f mag deg
        set p [expr {$deg * $::pi / 180}]
        puts $fh "$f [expr {$mag*cos($p)}] [expr {$mag*sin($p)}]"
    }
    close $fh
}
t_rows $tmp/first_worse.txt {{1e3 2 -150} {1e4 0.5 -150} {1e5 2 -100} {1e6 0.5 -100} {1e7 0.1 -100}}
t_rows $tmp/second_worse.txt {{1e3 2 -100} {1e4 0.5 -100} {1e5 2 -150} {1e6 0.5 -150} {1e7 0.1 -150}}
foreach case {first_worse second_worse} {
    lassign [run_script $dl pm $tmp/$case.txt] code out
    check "det_loop: two crossings, $case: 30 degrees" [expr {$code == 0 && [near [dict get [figures $out] pm_deg] 30 0.01]}] $out
}

# missing and garbled inputs fail
lassign [run_script $dl margin $tmp/none.txt] code out
check "det_loop fails on a missing table" [expr {$code != 0}] $out
set fh [open $tmp/short.txt w]; puts $fh "1e3 1 0 1e3 1 0 1e3 1 0 1e3 1"; close $fh
lassign [run_script $dl margin $tmp/short.txt] code out
check "det_loop fails on a short row" [expr {$code != 0}] $out
set fh [open $tmp/nan.txt w]; puts $fh "1e3 nan 0 1e3 1 0 1e3 1 0 1e3 1 0\n1e4 1 0 1e4 1 0 1e4 1 0 1e4 1 0"; close $fh
lassign [run_script $dl margin $tmp/nan.txt] code out
check "det_loop fails on nan" [expr {$code != 0}] $out

# the break: the device's gate moves to lb_b and a probe joins it to its net
set fh [open $tmp/cells.spice w]
puts $fh ".subckt other a b\nXMA2 a b a a sg13_lv_pmos w=1u l=1u\n.ends\n.subckt botla_det inp_sw inn_sw en zero hold vdet vhold ibdet vdd vss\nXMA2 vf x tl tl sg13_lv_pmos w=140u l=0.3u ng=14 m=1\nXC2 x vf cap_cmim w=5.1u l=5.1u m=1\n.ends"
close $fh
lassign [run_script $dl break $tmp/cells.spice XMA2] code out
check "det_loop break: the gate on lb_b" [expr {$code == 0 && [string match "*XMA2 vf lb_b tl tl sg13_lv_pmos*" $out]}] $out
check "det_loop break: the probe from lb_b to x" [string match "*vlb lb_b x dc 0 ac 0*" $out] $out
check "det_loop break: the other cell untouched" [string match "*XMA2 a b a a*" $out] $out
lassign [run_script $dl break $tmp/cells.spice XMB9] code out
check "det_loop break fails on a missing device" [expr {$code != 0}] $out
set fh [open $tmp/nodet.spice w]; puts $fh ".subckt other a b\n.ends"; close $fh
lassign [run_script $dl break $tmp/nodet.spice XMA2] code out
check "det_loop break fails without botla_det" [expr {$code != 0}] $out
