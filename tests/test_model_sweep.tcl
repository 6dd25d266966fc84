# Known answers for scripts/model_sweep.tcl on the hand-written parameters of
# tests/cases/model_params.svh (K = 200 /V, zero level 0.4 V, ceiling 1.1 V, margin 6 mV, gain
# 22 dB, -30 dBm = 10 mV at the pin, no offset, no noise):
#   flip:   the inject reading equals the held reference at a gain of 5 (13.98 dB)
#   floor:  200 A^2 > 6 mV needs A > 5.48 mV, -35.2 dBm: the lowest whole dBm that passes is -35
#   clip:   at 22 dB the inject reading is 1268 A^2, at the 0.7 V headroom from -22.6 dBm: -23 dBm
#           is the highest whole dBm within 0.5 dB (at -22 the inferred gain is 0.58 dB low)
# and a corner with no model run is listed as failed, with exit 1.
set sw [file join $::root scripts model_sweep.tcl]
set tmp [file join $::root build tests model_sweep]
file delete -force $tmp
file mkdir [file join $tmp tt spec model tt]
file copy [file join $::root tests cases model_params.svh] [file join $tmp tt spec model tt botla_model_params.svh]
lassign [run_script $sw $tmp tt] code out
check "model sweep runs" [expr {$code == 0}] [string range $out 0 400]
set row [lsearch -inline [split $out \n] "| tt | 22.00 |*"]
check "model sweep: the flag flips at 13.98 dB" [regexp {\| (13\.9[6-9]\d) \(0\.25 dB steps: 14\.00\)} $row -> flip] $row
check "model sweep: no split band without noise" [string match "*narrower than 0.002 dB*" $row] $row
set trow [lsearch -inline [split $out \n] "| tt | -*"]
check "model sweep: presence floor -35 dBm, inferred gain within 0.5 dB up to -23 dBm" [string match "| tt | -35 | -23 | 1.100 |" $trow] $trow
check "model sweep: a CSV row a run" [file exists [file join $tmp decision_sweep.csv]]
lassign [run_script $sw $tmp ss_hot] code out
check "model sweep: a corner without a model run is listed and fails" [expr {$code != 0 && [string match "*| ss_hot | the model run at this corner failed*" $out]}] [string range $out 0 400]
