# Known answers for scripts/model_bench.tcl: the fit of the model's parameters from block figures
# (tests/cases/model_*.log, written by hand: K = 200 /V, zero level 0.4 V, each level on a
# first-order settling), and the model's gain test (model/botla.sv with the sequencer) on a
# parameter file with 20 / 22 / 18 dB at 2.40 / 2.44 / 2.48 GHz (tests/cases/model_params.svh).
set mb [file join $::root scripts model_bench.tcl]
set cases [file join $::root tests cases]
set tmp [file join $::root build tests model]
file mkdir $tmp
proc case_logs {} { lmap b {rx inj det cmp} { file join $::cases model_$b.log } }

# ---- the fit
lassign [run_script $mb fit {*}[case_logs]] code out
set f [figures $out]
check "model fit runs" [expr {$code == 0}] $out
check "model fit: K = 200 /V from two levels extrapolated to their final values" [near [dict get $f p_k_det] 200.0 0.01] $out
check "model fit: zero level 0.4 V" [near [dict get $f p_v_zero] 0.4 1e-9]
check "model fit: time constant 50 ns" [near [dict get $f p_tau_det] 50e-9 1e-12]
check "model fit: rise to the zero level: 40 ns time constant" [near [dict get $f p_tau_zero] 40e-9 1e-13]
check "model fit: rise to the zero level: 45.79 ns dead time" [near [dict get $f p_t_wake] 45.786e-9 1e-12]
check "model fit: injection ratio 5" [near [dict get $f p_inj_ratio] 5.0 1e-9]
check "model fit: droop 0.5 mV/us = 500 V/s" [near [dict get $f p_hold_droop] 500.0 1e-6]
check "model fit: comparator offset -0.2 mV, sign kept" [near [dict get $f p_cmp_offset] -2e-4 1e-12]
check "model fit: margin 6 mV" [near [dict get $f p_v_margin] 6e-3 1e-12]
check "model fit: gains 20 / 22 / 18 dB" [expr {[near [dict get $f p_gain_2g40_db] 20 1e-9] && [near [dict get $f p_gain_2g44_db] 22 1e-9] && [near [dict get $f p_gain_2g48_db] 18 1e-9]}]
check "model fit: -30 dBm at a pin of half the EMF is 10 mV" [near [dict get $f p_ant_v] 0.01 1e-12]
check "model fit: currents 5 mA, 0.3 mA, 2 uA" [expr {[near [dict get $f p_i_rx] 5e-3 1e-12] && [near [dict get $f p_i_test] 3e-4 1e-12] && [near [dict get $f p_i_off] 2e-6 1e-15]}]

# a variant of a case log: lines matching a name replaced (value "" drops the line)
proc variant {name base changes} {
    set fh [open [file join $::cases $base]]
    set text [read $fh]
    close $fh
    set out {}
    foreach line [split $text \n] {
        set keep 1
        foreach {k v} $changes {
            if {[regexp "^$k = " $line]} {
                set keep 0
                if {$v ne ""} { lappend out "$k = $v" }
            }
        }
        if {$keep} { lappend out $line }
    }
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts $fh [join $out \n]
    close $fh
    return $path
}
proc fit_with {which path} {
    set logs [case_logs]
    lset logs [lsearch {rx inj det cmp} $which] $path
    return [run_script $::mb fit {*}$logs]
}
# settled levels (three equal samples) give the same K from the samples themselves
lassign [fit_with det [variant det_flat.log model_det.log {vdet_1a 0.42 vdet_1b 0.42 vdet_1c 0.42 vdet_2a 0.58 vdet_2b 0.58 vdet_2c 0.58}]] code out
check "model fit: settled samples give K = 200" [expr {$code == 0 && [near [dict get [figures $out] p_k_det] 200.0 0.01]}] $out
# the levels the other way round (falling readings) must fail, not fit a K
lassign [fit_with det [variant det_swap.log model_det.log {pin_1 0.03 pin_2 0.01}]] code out
check "model fit fails when the tone levels are the other way round" [expr {$code != 0}] $out
lassign [fit_with det [variant det_not63.log model_det.log {t63_ns ""}]] code out
check "model fit fails on a missing time constant" [expr {$code != 0}] $out
lassign [fit_with inj [variant inj_nan.log model_inj.log {inj_ratio nan}]] code out
check "model fit fails on a garbled ratio" [expr {$code != 0}] $out
lassign [fit_with cmp [variant cmp_stuck.log model_cmp.log {out_begin 1}]] code out
check "model fit fails when the comparator never switched in the ramp" [expr {$code != 0}] $out
lassign [fit_with rx [file join $tmp no_such.log]] code out
check "model fit fails on a missing log" [expr {$code != 0}] $out

# ---- the model's gain test
set params [file join $cases model_params.svh]
lassign [run_script $mb model $params $tmp/m22] code out
set f [figures $out]
check "model run" [expr {$code == 0}] $out
check "model: gain 22 dB at 2.44 GHz from outp - outn" [near [dict get $f gain_db] 22.0 1e-4] $out
check "model: passes at 22 dB" [expr {[dict get $f pass_flag] == 1 && [dict get $f present] == 1 && [dict get $f votes] == 16}] $out
check "model: reference reading 200 x (10 mV)^2 = 20 mV" [near [dict get $f read_ref_mv] 20.0 0.2] $out
check "model: inferred gain 22 dB" [near [dict get $f gain_inferred_db] 22.0 0.1] $out
check "model: flag 57 to 59 cycles of 32 MHz after start" [expr {[dict get $f flag_us] > 1.78 && [dict get $f flag_us] < 1.85}] $out
check "model: test-mode current 5.3 mA" [near [dict get $f idd_test_ma] 5.3 1e-6] $out
foreach {fhz g} {2.42e9 21.0 2.46e9 20.0 2.40e9 20.0 2.48e9 18.0} {
    lassign [run_script $mb model $params $tmp/mf -Pbotla_gaintest_tb.P_F_HZ=$fhz] code out
    check "model: gain $g dB at $fhz Hz (interpolated in dB)" [expr {$code == 0 && [near [dict get [figures $out] gain_db] $g 1e-4]}] $out
}
set low [list -Pbotla_gaintest_tb.P_GAIN_2G40_DB=12.5 -Pbotla_gaintest_tb.P_GAIN_2G44_DB=12.5 -Pbotla_gaintest_tb.P_GAIN_2G48_DB=12.5]
lassign [run_script $mb model $params $tmp/mlow {*}$low] code out
check "model: fails at 12.5 dB" [expr {$code == 0 && [dict get [figures $out] pass_flag] == 0 && [dict get [figures $out] votes] == 0}] $out
set high [list -Pbotla_gaintest_tb.P_GAIN_2G40_DB=15.5 -Pbotla_gaintest_tb.P_GAIN_2G44_DB=15.5 -Pbotla_gaintest_tb.P_GAIN_2G48_DB=15.5]
lassign [run_script $mb model $params $tmp/mhigh {*}$high] code out
check "model: passes at 15.5 dB" [expr {$code == 0 && [dict get [figures $out] pass_flag] == 1}] $out
lassign [run_script $mb model $params $tmp/mnotone -Pbotla_gaintest_tb.P_ANT_V=0.0] code out
set f [figures $out]
check "model: no tone, no pass (presence check)" [expr {$code == 0 && [dict get $f pass_flag] == 0 && [dict get $f present] == 0}] $out
check "model: no tone, no gain figure" [expr {![dict exists $f gain_db]}] $out
lassign [run_script $mb model $params $tmp/mrxoff -Pbotla_gaintest_tb.P_RX_EN=0] code out
set f [figures $out]
check "model: receiver off, no pass and no supply but I_OFF (2 uA)" [expr {$code == 0 && [dict get $f pass_flag] == 0 && [dict get $f present] == 0 && [near [dict get $f idd_rx_ma] 0.002 1e-9]}] $out
lassign [run_script $mb model $params $tmp/mclip -Pbotla_gaintest_tb.P_VDET_MAX=0.45] code out
check "model: the inject reading clips at the 0.45 V ceiling (50 mV)" [expr {$code == 0 && [near [dict get [figures $out] read_inj_mv] 50.0 0.5]}] $out
foreach {n p} {9 1 8 0} {
    lassign [run_script $mb model $params $tmp/mv$n -DBOTLA_FORCE_VOTES=$n] code out
    check "model: $n forced votes give pass $p" [expr {$code == 0 && [dict get [figures $out] votes] == $n && [dict get [figures $out] pass_flag] == $p}] $out
}
# the offset sits between vdet and vhold: an offset above the inject reading's lead fails the test
lassign [run_script $mb model $params $tmp/mos -Pbotla_gaintest_tb.P_CMP_OFFSET=0.2] code out
check "model: a 200 mV comparator offset turns the votes to 0" [expr {$code == 0 && [dict get [figures $out] votes] == 0}] $out
set bad [open $tmp/garbled.svh w]
puts $bad "parameter real P_GAIN_2G40_DB = twenty;"
close $bad
lassign [run_script $mb model $tmp/garbled.svh $tmp/mbad] code out
check "model fails on a garbled parameter file" [expr {$code != 0}] $out
lassign [run_script $mb model $tmp/none.svh $tmp/mnone] code out
check "model fails on a missing parameter file" [expr {$code != 0}] $out

# ---- the model on its own defaults (the shipped file, no parameter file)
# a copy of model/botla.sv whose gain defaults are set to bare_db in botla and top_db in botla_top
proc model_copy {name bare_db top_db} {
    set fh [open [file join $::root model botla.sv]]
    set text [read $fh]
    close $fh
    set cut [string first "module botla_top" $text]
    set bare [string range $text 0 [expr {$cut - 1}]]
    set top [string range $text $cut end]
    set nb [regsub -all {(GAIN_2G4[048]_DB\s*=\s*)[-0-9.]+} $bare "\\1$bare_db" bare]
    set nt [regsub -all {(GAIN_2G4[048]_DB\s*=\s*)[-0-9.]+} $top "\\1$top_db" top]
    if {$nb != 3 || $nt != 3} { error "model_copy: $nb and $nt gain defaults found, not 3 and 3" }
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh "$bare$top"
    close $fh
    return $path
}
set m22 [model_copy botla_22.sv 22.0 22.0]
foreach {chip dir} {21.5 below 22.5 above} {
    lassign [run_script $mb defaults $m22 $tmp/d$dir $chip] code out
    set f [figures $out]
    check "model defaults: 22 dB against a chip $dir at $chip dB reads 0.5 dB" [expr {$code == 0 && [near [dict get $f default_gain_db] 22.0 1e-4] && [near [dict get $f default_gain_error_db] 0.5 1e-4]}] $out
}
# the worse of the two modules, in both orders
foreach {bare top} {22.0 23.0 23.0 22.0} {
    lassign [run_script $mb defaults [model_copy botla_b$bare.sv $bare $top] $tmp/dw$bare 22.0] code out
    set f [figures $out]
    check "model defaults: botla $bare dB, botla_top $top dB against 22 dB reads 1 dB" [expr {$code == 0 && [near [dict get $f default_gain_db] $top 1e-4] && [near [dict get $f default_bare_gain_db] $bare 1e-4] && [near [dict get $f default_gain_error_db] 1.0 1e-4]}] $out
}
# the shipped file: its gain is its own GAIN_2G44_DB default, in both modules
set fh [open [file join $::root model botla.sv]]
set shipped [regexp -all -inline {GAIN_2G44_DB\s*=\s*([-0-9.]+)} [read $fh]]
close $fh
lassign [run_script $mb defaults [file join $::root model botla.sv] $tmp/dship 20.0] code out
set f [figures $out]
check "model defaults: the shipped file reads its own 2.44 GHz defaults" [expr {$code == 0 && [llength $shipped] == 4 && [near [dict get $f default_gain_db] [lindex $shipped 3] 1e-4] && [near [dict get $f default_bare_gain_db] [lindex $shipped 1] 1e-4]}] "$shipped $out"
lassign [run_script $mb defaults $tmp/no_such.sv $tmp/dnone 22.0] code out
check "model defaults fail on a missing model file" [expr {$code != 0}] $out
lassign [run_script $mb defaults $m22 $tmp/dgarbled twenty] code out
check "model defaults fail on a garbled chip gain" [expr {$code != 0}] $out
