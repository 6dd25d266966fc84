# Known answers for the reading part of scripts/datasheet_plots.py (its --read and --note modes,
# run with the system python3: they import no matplotlib), on tables typed in by hand:
#   tests/cases/plots_rx_ac.txt     5 rows, 2.2-2.6 GHz; gain 20.5 24 25.25 24.5 19.75 dB (least
#                                   last, greatest in the middle), S11 -6.5 -10 -17.25 -12 -7.5 dB
#                                   (greatest first)
#   tests/cases/plots_rx_p1db.txt   5 levels -40 to -12 dBm, gain 20 to 17 dB
#   tests/cases/plots_run_rx_ac.log a run's log: signoff lists four blocks as schematic, so the LNA
#                                   and the bias are extracted; gain_db 21.5
#   tests/cases/plots_sweep.csv     tt: 3 gain rows (13.5 fails, 13.9 fails, 14.0 passes: the
#                                   first pass at 14.0 after sorting) and a tone row left out;
#                                   ss_hot: 2 rows, the pass first in the file (13.75 fails,
#                                   14.25 passes)
# and the gain test's table tests/cases/selftest_nominal.txt (2847 samples, 0 to 1.9 us).
# Each garbled copy (written under build/tests/datasheet_plots) and a missing file must fail, and
# the drawing mode must fail on a missing run folder before it draws anything.
set dp_script [file join $::root scripts datasheet_plots.py]
set dp_cases [file join $::root tests cases]
set dp_work [file join $::root build tests datasheet_plots]
file delete -force $dp_work
file mkdir $dp_work

# {exit-code output} of the script with these arguments, under the system python3
proc dp_run {args} {
    set code [catch {exec python3 $::dp_script {*}$args 2>@1} out opts]
    if {$code} {
        set ec [lindex [dict get $opts -errorcode] 2]
        if {![string is integer -strict $ec]} { set ec 1 }
        return [list $ec $out]
    }
    return [list 0 $out]
}

# a copy of a case with one regexp substitution (the first match), under the work folder
proc dp_derive {from name pattern replacement} {
    set fh [open [file join $::dp_cases $from]]
    set text [read $fh]
    close $fh
    if {![regsub -line -- $pattern $text $replacement text]} { error "dp_derive: '$pattern' not in $from" }
    set path [file join $::dp_work $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# an empty file under the work folder
proc dp_empty {name} {
    set path [file join $::dp_work $name]
    close [open $path w]
    return $path
}

# every number of a list within tol of its expected value
proc dp_near {got want tol} {
    if {[llength $got] != [llength $want]} { return 0 }
    foreach g $got w $want {
        if {$w eq "min" || $w eq "max"} {
            if {$g ne $w} { return 0 }
        } elseif {![near $g $w $tol]} { return 0 }
    }
    return 1
}

# "name = v1 v2 min a max b" lines as a dict name -> the words after '='
proc dp_lines {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\S+(?: rows)?) = (.*)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# ---- known answers
lassign [dp_run --read rx_ac [file join $dp_cases plots_rx_ac.txt]] code out
set d [dp_lines $out]
check "datasheet_plots rx_ac table: read" [expr {$code == 0}] $out
check "datasheet_plots rx_ac table: 5 rows" [expr {[dict exists $d rows] && [dict get $d rows] == 5}] $out
check "datasheet_plots rx_ac table: frequency 2.2 to 2.6 GHz" \
    [expr {[dict exists $d frequency] && [dp_near [lrange [dict get $d frequency] 0 1] {2.2e9 2.6e9} 1]}] $out
check "datasheet_plots rx_ac table: gain 20.5 first, least 19.75 (last), greatest 25.25" \
    [expr {[dict exists $d gain_db] && [dp_near [dict get $d gain_db] {20.5 19.75 min 19.75 max 25.25} 1e-9]}] $out
check "datasheet_plots rx_ac table: S11 greatest -6.5 (first), least -17.25" \
    [expr {[dict exists $d s11_db] && [dp_near [dict get $d s11_db] {-6.5 -7.5 min -17.25 max -6.5} 1e-9]}] $out

lassign [dp_run --read rx_p1db [file join $dp_cases plots_rx_p1db.txt]] code out
set d [dp_lines $out]
check "datasheet_plots rx_p1db table: 5 levels -40 to -12 dBm, gain 20 to 17 dB" \
    [expr {$code == 0 && [dict exists $d pin_dbm] && [dp_near [dict get $d pin_dbm] {-40 -12 min -40 max -12} 1e-9]
           && [dp_near [dict get $d gain_db] {20 17 min 17 max 20.01} 1e-9]}] $out

lassign [dp_run --read selftest [file join $dp_cases selftest_nominal.txt]] code out
set d [dp_lines $out]
check "datasheet_plots selftest table: 2847 samples from 0 to 1.9 us" \
    [expr {$code == 0 && [dict exists $d rows] && [dict get $d rows] == 2847
           && [near [lindex [dict get $d time] 0] 0 1e-15] && [near [lindex [dict get $d time] 1] 1.9e-6 1e-12]}] $out

lassign [dp_run --note [file join $dp_cases plots_run_rx_ac.log]] code out
set d [dp_lines $out]
check "datasheet_plots run note: LNA and bias extracted" \
    [expr {$code == 0 && [dict exists $d note] && [dict get $d note] eq "extracted LNA and bias, other blocks schematic"}] $out
check "datasheet_plots run note: the command and gain_db 21.5" \
    [expr {[dict exists $d command] && [string match "signoff sim signoff/botla.toml rx_ac --corner ss_hot *" [dict get $d command]]
           && [dict exists $d gain_db] && [dict get $d gain_db] eq "21.5"}] $out
set p [dp_derive plots_run_rx_ac.log note_lna_schematic.log {botla_balun;} {botla_balun, botla_lna;}]
lassign [dp_run --note $p] code out
check "datasheet_plots run note: the LNA listed as schematic leaves the bias alone extracted" \
    [expr {$code == 0 && [string match "*note = extracted bias, other blocks schematic*" $out]}] $out
set p [dp_derive plots_run_rx_ac.log note_all_schematic.log {botla_balun;} {botla_balun, botla_bias, botla_lna;}]
lassign [dp_run --note $p] code out
check "datasheet_plots run note: every block listed is a schematic run" \
    [expr {$code == 0 && [string match "*note = schematic\n*" "$out\n"]}] $out

lassign [dp_run --read sweep [file join $dp_cases plots_sweep.csv]] code out
check "datasheet_plots sweep: tt 3 gain rows, first pass at 14.0 dB" [string match "*tt rows = 3 first_pass_db = 14.0*" $out] $out
check "datasheet_plots sweep: ss_hot 2 rows, first pass at 14.25 dB (listed after the fail)" \
    [expr {$code == 0 && [string match "*ss_hot rows = 2 first_pass_db = 14.25*" $out]}] $out

# ---- missing and garbled inputs fail
# each case: name, kind, path, and the reason the script must give
set ac plots_rx_ac.txt
set bad [list \
    missing     rx_ac    [file join $dp_work no_such_table.txt] "no table" \
    empty       rx_ac    [dp_empty empty.txt] "is empty" \
    word        rx_ac    [dp_derive $ac word.txt {2\.4000000e\+01} {2.40x0000e+01}] "line 3: '2.40x0000e+01' is not a number" \
    short_line  rx_ac    [dp_derive $ac short_line.txt {-1\.0000000e\+01 $} {}] "line 3: 2 values, 3 columns" \
    no_column   rx_ac    [dp_derive $ac no_column.txt {s11_db} {s12_db}] "has no column s11_db" \
    not_finite  rx_ac    [dp_derive $ac not_finite.txt {2\.5250000e\+01} {nan}] "line 4: gain_db is nan" \
    infinite    rx_ac    [dp_derive $ac infinite.txt {1\.9750000e\+01} {-inf}] "line 6: gain_db is -inf" \
    not_rising  rx_ac    [dp_derive $ac not_rising.txt {2\.5000000e\+09} {2.3000000e+09}] "frequency does not rise at row 4" \
    few_rows    rx_ac    [dp_derive $ac few_rows.txt {^ 2\.3(.|\n)*$} {}] "holds 1 rows, fewer than 5" \
    wrong_scale rx_p1db  [file join $dp_cases $ac] "first column is 'frequency', not pin_dbm" \
    wrong_kind  rx_xx    [file join $dp_cases $ac] "unknown table kind" \
    sel_no_vdet selftest [dp_derive selftest_nominal.txt sel_no_vdet.txt { vdet } { vdez }] "has no column vdet" \
    sel_time_falls selftest [dp_derive selftest_nominal.txt sel_time_falls.txt {^ 4\.9500000000e-08} { 5.9500000000e-08}] "time does not rise at row 27" \
]
foreach {name kind path why} $bad {
    lassign [dp_run --read $kind $path] code out
    check "datasheet_plots: a table with $name fails ($why)" [expr {$code != 0 && [string first $why $out] >= 0}] $out
}
set log plots_run_rx_ac.log
set badlogs [list \
    missing     [file join $dp_work no_such.log] "no run log" \
    no_command  [dp_derive $log no_command.log {^# command: .*$} {}] "no '# command:' line" \
    no_note     [dp_derive $log no_note.log {^Not a sign-off.*$} {}] "no line naming the blocks" \
    fallback    [dp_derive $log fallback.log {^row gain} "note: converged only by ngspice's transient fallback\nrow gain"] "only by ngspice's transient fallback" \
    part_listed [dp_derive $log part_listed.log {botla_balun;} {botla_balun and 1 more;}] "only part of the schematic blocks" \
]
foreach {name path why} $badlogs {
    lassign [dp_run --note $path] code out
    check "datasheet_plots: a run log with $name fails ($why)" [expr {$code != 0 && [string first $why $out] >= 0}] $out
}
set sw plots_sweep.csv
set badsweeps [list \
    missing      [file join $dp_work no_such.csv] "no sweep table" \
    votes_17     [dp_derive $sw votes_17.csv {,12,1,} {,17,1,}] "line 3: gain 14.000, votes 17, pass 1 out of range" \
    pass_2       [dp_derive $sw pass_2.csv {,7,0,} {,7,2,}] "line 4: gain 13.900, votes 7, pass 2 out of range" \
    gain_word    [dp_derive $sw gain_word.csv {13\.500} {13.5x}] "line 2: gain_db, votes or pass is not a number" \
    no_votes     [dp_derive $sw no_votes.csv {,votes,} {,voted,}] "has no column votes" \
    short_row    [dp_derive $sw short_row.csv {,20\.1,19\.8,13\.93$} {}] "line 4: not as many fields as columns" \
    no_gain_rows [dp_derive $sw no_gain_rows.csv {^tt,gain(.|\n)*$} {}] "holds no gain sweep rows" \
]
foreach {name path why} $badsweeps {
    lassign [dp_run --read sweep $path] code out
    check "datasheet_plots: a sweep table with $name fails ($why)" [expr {$code != 0 && [string first $why $out] >= 0}] $out
}
set p [dp_derive plots_run_rx_ac.log note_nonzero.log {^(Not a sign-off.*)$} "\\1\n# the run exited non-zero"]
lassign [dp_run --note $p] code out
check "datasheet_plots run note: a run that exited non-zero is marked" \
    [expr {$code == 0 && [string match "*exited_nonzero = 1*" $out]}] $out
lassign [dp_run --note [file join $dp_cases plots_run_rx_ac.log]] code out
check "datasheet_plots run note: a run that exited zero is not marked" \
    [expr {$code == 0 && [string match "*exited_nonzero = 0*" $out]}] $out

# a whole runs folder as `make plots` lays it out, every table and log well formed, but the log of
# rx_noise at ss_cold names the run at tt: the script must refuse it before it draws anything
proc dp_runs {top bad_bench bad_corner} {
    set tables [dict create \
        rx_ac    [list "frequency gain_db s11_db" {2.2e9 20 -5} {2.3e9 22 -9} {2.4e9 24 -15} {2.5e9 23 -10} {2.6e9 21 -6}] \
        rx_noise [list "frequency nf_db" {2.2e9 4} {2.3e9 3.8} {2.4e9 3.6} {2.5e9 3.4} {2.6e9 3.2}] \
        rx_stab  [list "frequency mu" {1e8 2.5} {1e9 2.4} {3e9 2} {6e9 1.8} {1e10 1.6}] \
        rx_p1db  [list "pin_dbm gain_db" {-40 20} {-30 20} {-20 19.6} {-15 18.7} {-10 15}]]
    foreach c {tt ss_hot ss_cold ff_cold} {
        dict for {b rows} $tables {
            set dir [file join $top ${b}_$c spec $b $c]
            file mkdir $dir
            set fh [open [file join $dir $b.txt] w]
            puts $fh [join $rows \n]
            close $fh
            set lc [expr {$b eq $bad_bench && $c eq $bad_corner ? "tt" : $c}]
            set fh [open [file join $top ${b}_$c.log] w]
            puts $fh "# command: signoff sim signoff/botla.toml $b --corner $lc --samples 0 --out build/plots/${b}_$c"
            puts $fh "Not a sign-off. Schematic of botla_injsw, botla_det, botla_comp, botla_balun; runs in x"
            close $fh
        }
    }
    set dir [file join $top selftest_tt spec selftest tt]
    file mkdir $dir
    file copy -force [file join $::dp_cases selftest_nominal.txt] [file join $dir selftest.txt]
    set fh [open [file join $top selftest_tt.log] w]
    puts $fh "# command: signoff sim signoff/botla.toml selftest --corner tt --samples 0 --out build/plots/selftest_tt"
    puts $fh "Not a sign-off. Schematic of sg13g2_buf_2, botla_injsw, botla_det, botla_comp, botla_balun; runs in x"
    close $fh
}
set runs [file join $dp_work runs_wrong_corner]
dp_runs $runs rx_noise ss_cold
set docdir [file join $dp_work doc_wrong_corner]
lassign [dp_run $runs $docdir] code out
check "datasheet_plots: a log that names another corner's run fails before drawing" \
    [expr {$code != 0 && [string match "*rx_noise at ss_cold: the log's command is another run*" $out]
           && [llength [glob -nocomplain -directory $docdir *.png]] == 0}] $out
set docdir [file join $dp_work doc]
lassign [dp_run [file join $dp_work no_runs] $docdir] code out
check "datasheet_plots: no run folder fails and draws nothing" \
    [expr {$code != 0 && [llength [glob -nocomplain -directory $docdir *.png]] == 0}] $out
