# Known answers for scripts/seq_tb.tcl's reading of the bench's log (tests/cases/seq_tb_*.log,
# written in the form benches/seq_tb.sv prints), and logs it must refuse.
set seq [file join $::root scripts seq_tb.tcl]
set cases [file join $::root tests cases]
lassign [run_script $seq parse $cases/seq_tb_pass.log] code out
set f [figures $out]
check "seq_tb pass log reads" [expr {$code == 0}] $out
check "seq_tb pass log: 7 checks, 0 failures, 0 unknown outputs" [expr {[dict exists $f checks] &&
    [dict get $f checks] == 7 && [dict get $f failures] == 0 && [dict get $f unknown_outputs] == 0}] $out
# unequal counts, so that swapped figures show
lassign [run_script $seq parse $cases/seq_tb_fail.log] code out
set f [figures $out]
check "seq_tb fail log reads" [expr {$code == 0}] $out
check "seq_tb fail log: 7 checks, 3 failures, 2 unknown outputs" [expr {[dict exists $f checks] &&
    [dict get $f checks] == 7 && [dict get $f failures] == 3 && [dict get $f unknown_outputs] == 2}] $out
check "seq_tb fail log repeats the failed checks" [string match "*FAIL decision votes 9, last sample 1*" $out]
# Missing and garbled logs must fail, with no figure.
proc seq_refused {name path} {
    lassign [run_script $::seq parse $path] code out
    check "seq_tb refuses $name" [expr {$code != 0 && ![dict exists [figures $out] failures]}] $out
}
seq_refused "a missing log" $cases/no_such_seq_tb.log
set seq_tmp [file join $::root build tests seq_tb]
file mkdir $seq_tmp
set seq_n 0
set src [open $cases/seq_tb_fail.log]
set lines [split [string trimright [read $src] \n] \n]
close $src
proc seq_variant {name lines} {
    set path [file join $::seq_tmp variant[incr ::seq_n].log]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    seq_refused $name $path
}
seq_variant "a log cut before its end line" [lrange $lines 0 5]
seq_variant "a log that lost a failed check" [lreplace $lines 7 7]
seq_variant "a log that lost an unknown output" [lreplace $lines 1 1]
seq_variant "an end line with more checks than lines" \
    [lreplace $lines 9 9 "seq_tb: end, 8 checks, 3 failures, 2 unknown outputs"]
seq_variant "a garbled end line" [lreplace $lines 9 9 "seq_tb: end, seven checks, 3 failures, 2 unknown outputs"]
seq_variant "a bench line after the end line" [linsert $lines end "seq_tb: ok late: a check after the end"]
seq_variant "a bench line not understood" [linsert $lines 3 "seq_tb: FAILED something"]
seq_variant "a simulator error" [linsert $lines 3 "ERROR: benches/seq_tb.sv:200: vvp: array index out of range"]
seq_variant "no check at all" [list "seq_tb: end, 0 checks, 0 failures, 0 unknown outputs"]
# The bench itself refuses to run without its sources (from a folder that has none).
set here [pwd]
cd $seq_tmp
lassign [run_script $seq] code out
cd $here
check "seq_tb fails without its sources" [expr {$code != 0 && ![dict exists [figures $out] failures]}] $out
