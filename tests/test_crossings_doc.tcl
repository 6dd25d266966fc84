# scripts/crossings_doc.tcl transcribes the logs of `make crossings`: the command line, and each
# figure line and row line as printed, nothing else; a missing or empty log folder fails, and a
# log with no figure line says so.
set doc [file join $::root scripts crossings_doc.tcl]
set dir [file join $::root build tests crossings_doc]
file delete -force $dir
file mkdir $dir/logs $dir/empty
set fh [open $dir/logs/rx_ac.ff_hot_lv.log w]
puts $fh "# command: signoff sim crossings/botla_crossings.toml rx_ac --corner ff_hot_lv --samples 0"
puts $fh "noise line that is no figure"
puts $fh "rx_ac ff_hot_lv: gain_db=23.867, s11_db=-8.3811"
puts $fh "row s11, met on the schematic: -8.3811 dB (at most -7) at ff_hot_lv"
close $fh
set fh [open $dir/logs/selftest.ss_cold_hv.log w]
puts $fh "# command: signoff sim crossings/botla_crossings.toml selftest --corner ss_cold_hv --samples 0"
puts $fh "# the run exited non-zero"
close $fh
lassign [run_script $doc $dir/logs] code out
check "crossings_doc runs" [expr {$code == 0}] $out
check "crossings_doc keeps the command" [string match "*    signoff sim crossings/botla_crossings.toml rx_ac --corner ff_hot_lv --samples 0*" $out]
check "crossings_doc keeps the figure line as printed" [string match "*- rx_ac ff_hot_lv: gain_db=23.867, s11_db=-8.3811*" $out]
check "crossings_doc keeps the row line" [string match "*- row s11, met on the schematic: -8.3811 dB*" $out]
check "crossings_doc drops other lines" [expr {![string match "*noise line*" $out]}]
check "crossings_doc says when a run gave no figure" [string match "*## selftest.ss_cold_hv*No figure: the run printed none*" $out]
lassign [run_script $doc $dir/empty] code out
check "crossings_doc fails on a folder with no logs" [expr {$code != 0}]
lassign [run_script $doc $dir/no_such_folder] code out
check "crossings_doc fails on a missing folder" [expr {$code != 0}]
