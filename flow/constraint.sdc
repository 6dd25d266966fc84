# Constraints of botla_seq, the gain test's sequencer: one 32 MHz clock from the tester, the
# comparator's clock made from it, and ports as the chain drives them. Read by the flow at every
# step and by flow/seq_sta.tcl, one corner at a time, on the routed layout; times in ns, loads in pF.
current_design botla_seq

set clk_period 31.25

# The tester's 32 MHz clock.
create_clock -name clk -period $clk_period [get_ports clk]

# The comparator's clock, cmp_clk = sample_en & ~clk: clk inverted through the gate (whose other
# input, the flop sample_en, only enables it), so a generated clock on the port the gate drives,
# traced back to clk through logic alone; the comparator evaluates while it is high.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# Margins of the tester's clock: jitter and skew against the chain.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The gate that makes cmp_clk: the two-input cell ahead of the port's buffers with one input from
# clk alone (its clock pin) and one from a register (sample_en). Returns {clock_pin enable_pin}.
proc cmp_clk_gate_pins {} {
    set found {}
    foreach cell [get_fanin -to [get_ports cmp_clk] -flat -only_cells -levels 6] {
        if {[get_full_name $cell] eq ""} continue
        set ins [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $ins] != 2} continue
        set clock_pin ""
        set enable_pin ""
        foreach pin $ins {
            set starts [lsort -unique [lmap p [get_fanin -to $pin -flat -startpoints_only] {get_full_name $p}]]
            if {$starts eq "clk"} {
                set clock_pin $pin
            } elseif {[llength $starts] && [lsearch -not -glob $starts {*/CLK}] < 0} {
                set enable_pin $pin
            }
        }
        if {$clock_pin ne "" && $enable_pin ne ""} { lappend found [list $clock_pin $enable_pin] }
    }
    if {[llength $found] != 1} { error "constraint.sdc: found [llength $found] gates making cmp_clk, not one" }
    return [lindex $found 0]
}
lassign [cmp_clk_gate_pins] gate_clock gate_enable
# The gate passes ~clk while sample_en is 1, so sample_en may change only while clk is high. It
# rises after a rising clk edge: that rise must reach the gate after clk's own rise has shut it
# (0.1 ns for the gate's skew between its inputs), or cmp_clk glitches at the start of a sampling
# phase. OpenSTA times a data check launched from a register one period late, so the check's setup
# edge is moved one period on (multicycle 2), which puts its hold edge on the launching edge.
# OpenSTA warns (STA-1551) that the enable pin is no valid endpoint for this and the bound below,
# and applies both: flow/seq_sta.tcl reads their slacks at the pin, and a missing one fails.
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0.1
set_multicycle_path 2 -setup -to $gate_enable
# It must also have settled 1 ns before clk falls and opens the gate (half the period less 1 ns,
# from the launching edge, latency included).
set_max_delay [expr {$clk_period / 2 - 1.0}] -from [get_clocks clk] -to $gate_enable

# 5% on-chip variation on cells and wires, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tester drives the inputs through a buffer; the outputs drive the chain's buffers, the
# switches' and the comparator's clock lines (about 20 fF, the comparator's clock 50 fF).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports {det_en zero sel_ref sel_inj hold done pass}]
set_load 0.05 [get_ports cmp_clk]
set_max_fanout 8 [current_design]

# After the tree, clocks are propagated and the port budgets count from the registers' mean clock
# arrival (signoff's helper; '-clock clk' before the tree).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# start and rst_n come from the tester at any time: start passes through the two-flop synchroniser,
# and rst_n releases the flops while start is low, when every flop's next state is its reset state,
# so a release near an edge changes nothing. Both keep a bound (a third of the period) and no hold check.
set async_inputs [get_ports {start rst_n}]
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# cmp comes from the comparator's output latch, which changes after cmp_clk rises (clk falls) and
# is read on the next rising clk edge: 8 ns allowed for the comparator's decision and latch,
# 0.1 ns at the least.
set_input_delay -max 8.0 -clock cmp_clk -reference_pin [get_ports cmp_clk] [get_ports cmp]
set_input_delay -min 0.1 -clock cmp_clk -reference_pin [get_ports cmp_clk] [get_ports cmp]

# The switch controls and the flag settle within 10 ns of the rising edge (the comparator evaluates
# from 15.6 ns); the chain holds nothing on them.
set outputs [get_ports {det_en zero sel_ref sel_inj hold done pass}]
set_output_delay -max [expr {$clk_period - 10.0}] {*}$outside $outputs
set_output_delay -min 0.0 {*}$outside $outputs
