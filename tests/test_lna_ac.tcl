# Known answers for benches/lna_ac.sp (the LNA core's own bench), run as the receive benches are:
# the deck unchanged in ngspice against stand-ins of ideal elements (tests/cases/standin_lna_ac_*),
# the stand-in put in the deck after the header, as signoff supplies the cell. Uses the harness of
# test_benches.tcl (tb_run, tb_ran, tb_near), which run.tcl sources first.

if {[info procs tb_run] eq ""} {
    check "test_lna_ac: the bench harness of test_benches.tcl is loaded" 0 "tb_run is not defined"
    return
}

# the least gain is at 2.40 GHz (rising) or at 2.48 GHz (falling); imbalance and phase as worked
# out in each stand-in's header
set lna_known {
    rising  {gain 5.8773 phase {174.9181 175.0819} rl {0.40 0.45} id 1.5}
    falling {gain 5.8791 phase {184.9181 185.0819} rl {0.50 0.35} id 1.2}
}
dict for {c known} $lna_known {
    set case lna_ac_$c
    set r [tb_run $case lna_ac.sp $tb_cases/standin_lna_ac_$c.spice prepend]
    tb_ran $case $r
    tb_near $case $r lna_gain_db [dict get $known gain] 0.002
    tb_near $case $r imbalance_db 0.500 0.002
    tb_near $case $r phase_deg [lindex [dict get $known phase] 0] 0.003 0 "least phase_deg = [lindex [dict get $known phase] 0]"
    tb_near $case $r phase_deg [lindex [dict get $known phase] 1] 0.003 1 "greatest phase_deg = [lindex [dict get $known phase] 1]"
    tb_near $case $r rl_id_v [lindex [dict get $known rl] 0] 0.001 0 "rl_id_v (outp) = [lindex [dict get $known rl] 0]"
    tb_near $case $r rl_id_v [lindex [dict get $known rl] 1] 0.001 1 "rl_id_v (outn) = [lindex [dict get $known rl] 1]"
    tb_near $case $r id_ma [dict get $known id] 0.001
}

# a dead LNA gives no gain figure; an output left open, or a cell with a port missing, fails the run
set r [tb_run lna_ac_dead lna_ac.sp $tb_cases/standin_lna_ac_dead.spice prepend]
check "lna_ac_dead: a dead LNA fails and prints no lna_gain_db" [expr {![dict get $r ok] && ![tb_has $r lna_gain_db]}] "(got '[tb_fig $r lna_gain_db]')"
set r [tb_run lna_ac_open_outn lna_ac.sp [tb_derive standin_lna_ac_rising.spice lna_ac_open_outn.spice {^Von outn on dc 0.75$} {Von outx on dc 0.75}] prepend]
check "lna_ac_open_outn: a stand-in that leaves outn open fails" [expr {![dict get $r ok]}] [dict get $r errors]
set r [tb_run lna_ac_no_port lna_ac.sp [tb_derive standin_lna_ac_rising.spice lna_ac_no_port.spice {^\.subckt botla_lna inp inn outp outn vcas vdd vss$} {.subckt botla_lna inp inn outp vcas vdd vss}] prepend]
check "lna_ac_no_port: a cell without its port outn fails" [expr {![dict get $r ok]}] [dict get $r errors]
