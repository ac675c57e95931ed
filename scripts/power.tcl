source [file join [file dirname [info script]] measure.tcl]

set settle 8
set samples 32
set currents {i(vdda) i(vddd) i(vrefp)}

set table [measure::read_table [file join [measure::run_dir] power.txt]]
set instants [measure::instants $table v(xdut.xcore.clkc)]
set measured [measure::measured $instants $settle $samples]
set period [expr {[lindex $instants 1] - [lindex $instants 0]}]

# whole periods from the first measured decision
set start [lindex $measured 0]
set stop [expr {$start + $samples * $period}]
measure::report power_mw [expr {1e3 * [measure::power $table $currents $start $stop]}]
