# seq_sta.tcl: sign-off timing of the routed botla_seq at one corner, in OpenROAD.
#   openroad -no_init -exit flow/seq_sta.tcl   with env SEQ_ODB, SEQ_CORNER (slow | fast), SEQ_OUT
# The routed layout is extracted afresh with the flow's OpenRCX rules, scaled to the corner (slow:
# wire R and C +11%, fast: -11%), the constraints read with the tree built, and the worst setup and
# hold slack over every check (register, port, recovery/removal, clock gating, the asynchronous
# inputs' bound) written to SEQ_OUT with the layout's antenna check and cell count.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set corner $::env(SEQ_CORNER)
switch -- $corner {
    slow { set lib $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; set rc 1.11 }
    fast { set lib $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; set rc 0.89 }
    default { error "seq_sta: unknown corner $corner" }
}
set out $::env(SEQ_OUT)
set spef [file rootname $out].spef

read_db $::env(SEQ_ODB)
read_liberty $lib
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $spef
read_spef $spef
set ::clock_tree_built 1
source [file join [file dirname [info script]] constraint.sdc]
# the loads set by the constraints count once the parasitics are read again
read_spef $spef

# SEQ_OUT: the corner, then OpenSTA's own lines "worst slack max|min N" (ns), the slacks at the
# comparator's clock gate's enable (constraint.sdc), then the antenna
# check's count of nets that break the rule, then the layout's logic cells (fillers and taps aside) and area.
set fh [open $out w]
puts $fh "corner $corner (Liberty [file tail $lib], wire RC x $rc)"
close $fh
report_worst_slack -max -digits 4 >> $out
report_worst_slack -min -digits 4 >> $out
# the comparator's clock gate: both of its enable checks must be there (a number, not INF)
set fh [open $out a]
foreach side {min max} {
    set slack [get_property $gate_enable slack_$side]
    puts $fh "gate enable slack $side [expr {[string is double -strict $slack] && abs($slack) < 1e3 ? [format %.4f $slack] : "INF"}]"
}
close $fh
set antenna_nets [check_antennas -report_file [file rootname $out].antennas.rpt]
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
}
set fh [open $out a]
puts $fh "antenna net violations $antenna_nets"
puts $fh "logic cells $cells"
puts $fh "logic cell area um2 [format %.1f $area]"
close $fh
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > [file rootname $out].setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > [file rootname $out].hold.rpt
report_checks -unconstrained -path_delay min_max > [file rootname $out].unconstrained.rpt
check_setup -verbose > [file rootname $out].check_setup.rpt
