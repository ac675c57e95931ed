source [file join [file dirname [info script]] measure.tcl]

# VIN - VREF for which the comparator turns over, to 0.1 mV
set resolution 1e-4

set path [file join [measure::run_dir] offset_search.txt]
if {![file readable $path]} {
    error "no search record $path"
}
set channel [open $path r]
set steps {}
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[lindex $line 0] ne "step" || [llength $line] != 3} {
        error "$path: cannot read '$line'"
    }
    lappend steps [lrange $line 1 2]
}
close $channel

measure::report offset_mv [expr {1e3 * [measure::threshold $steps $resolution]}]
