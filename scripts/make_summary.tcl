# make_summary.tcl: the last line of `make`, from the log of `signoff sim signoff/botla.toml selftest
# --corner tt`: what the gain test decided (its pass flag, with the RF gain and the gain the
# readings infer) and which rows signoff printed as not met (its own words, "missed" or "not
# measured"). It judges no row itself. Exit 1 when the log is missing or holds no selftest figures.
# Usage: tclsh scripts/make_summary.tcl LOG
set log [lindex $argv 0]
if {$log eq "" || ![file readable $log]} { puts stderr "make_summary: no log '$log'"; exit 1 }
set f [open $log]; set text [read $f]; close $f
set figs [dict create]
set missed {}
foreach line [split $text \n] {
    if {[regexp {^selftest tt: (.*)$} $line -> rest]} {
        foreach item [split $rest ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> k v]} { dict set figs $k $v }
        }
    }
    if {[regexp {^row (\w+), (missed|not measured)} $line -> name]} { lappend missed $name }
}
if {![dict exists $figs pass_flag]} { puts stderr "make_summary: no selftest figures at tt in $log"; exit 1 }
set flag [dict get $figs pass_flag]
set word [expr {$flag == 1 ? "pass" : "fail"}]
set gains ""
if {[dict exists $figs rf_gain_db] && [dict exists $figs inferred_db]} {
    set gains [format " (RF gain %.2f dB, inferred from the readings %.2f dB)" [dict get $figs rf_gain_db] [dict get $figs inferred_db]]
}
set rows [expr {[llength $missed] ? [join [lsort -unique $missed] ", "] : "none"}]
puts "make: the gain test at tt decided $word, flag $flag$gains; rows missed: $rows"
