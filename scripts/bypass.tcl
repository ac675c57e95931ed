source [file join [file dirname [info script]] measure.tcl]

set settle 8
set samples 32
set clock v(xgated.xcore.clkc)
set waves {v(xgated.xcore.l8) v(xgated.xcore.t8) v(xbypassed.xcore.l8) v(xbypassed.xcore.t8)}

set table [measure::read_table [file join [measure::run_dir] bypass.txt]]
set times [measure::column $table time]
set instants [measure::instants $table $clock]

set gated [measure::ripple $times [measure::column $table v(xgated.xcore.l8)] $instants $settle $samples]
set bypassed [measure::ripple $times [measure::column $table v(xbypassed.xcore.l8)] $instants $settle $samples]
if {$bypassed <= 0} {
    error "no ripple on the bypassed ladder"
}

# tap-8 waveforms of both cores for the datasheet
set measured [measure::measured $instants $settle $samples]
set period [expr {[lindex $instants 1] - [lindex $instants 0]}]
set start [lindex $measured 0]
measure::write_window [file join [measure::run_dir] tap8.txt] $table [concat $clock $waves] \
    $start [expr {$start + $samples * $period}]

measure::report ripple_gated_mv [expr {1e3 * $gated}]
measure::report ripple_bypassed_mv [expr {1e3 * $bypassed}]
measure::report ripple_ratio [expr {$gated / $bypassed}]
