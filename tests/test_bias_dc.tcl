# Known answers for benches/bias_dc.sp (the bias block's own bench), run as the receive benches
# are: the deck unchanged in ngspice against stand-ins of ideal elements
# (tests/cases/standin_bias_dc_*), the stand-in put in the deck after the header, as signoff
# supplies the cell. Uses the harness of test_benches.tcl (tb_run, tb_ran, tb_near), which
# run.tcl sources first.

if {[info procs tb_run] eq ""} {
    check "test_bias_dc: the bench harness of test_benches.tcl is loaded" 0 "tb_run is not defined"
    return
}

# a running bias: every figure as worked out in the stand-in's header
set r [tb_run bias_dc_running bias_dc.sp $tb_cases/standin_bias_dc_running.spice prepend]
tb_ran bias_dc_running $r
tb_near bias_dc_running $r idd_ua 200 0.5
tb_near bias_dc_running $r ibdet_ua 25 0.1
tb_near bias_dc_running $r vg_v 0.600 0.001
tb_near bias_dc_running $r vcas_v 1.080 0.001
tb_near bias_dc_running $r wake_us 0.921 0.01
tb_near bias_dc_running $r idd_off_ua 0 0.01

# a bias that does not start (vg held at 0): the run ends cleanly but prints none of the running
# figures, so the row on idd_ua has no value and fails
set dead [tb_derive standin_bias_dc_running.spice bias_dc_nostart.spice {^Evgi a vss en vss 0.5$} {Evgi a vss en vss 0}]
set r [tb_run bias_dc_nostart bias_dc.sp $dead prepend]
check "bias_dc_nostart: a bias that does not start prints no idd_ua and no wake_us" \
    [expr {[dict get $r ok] && ![tb_has $r idd_ua] && ![tb_has $r wake_us]}] "(got idd_ua '[tb_fig $r idd_ua]', wake_us '[tb_fig $r wake_us]')"

# a cell without its port ibdet fails the run
set noport [tb_derive standin_bias_dc_running.spice bias_dc_no_port.spice {^\.subckt botla_bias en vdd vss vg vcas ibdet$} {.subckt botla_bias en vdd vss vg vcas}]
set r [tb_run bias_dc_no_port bias_dc.sp $noport prepend]
check "bias_dc_no_port: a cell without its port ibdet fails" [expr {![dict get $r ok]}] [dict get $r errors]
