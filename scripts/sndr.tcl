source [file join [file dirname [info script]] model_params.tcl]

set folder [measure::run_dir]

# block simulations with this sample's mismatch
set parameters [file join $folder model_parameters.txt]
set blocks [model::parameters $parameters]

# model on the coherent sine
set sine [model::sine_codes $parameters]
set header [dict get $sine header]
set codes [dict get $sine codes]
set period [expr {1e-12 * [dict get $header period_ps]}]
set frequency [expr {[dict get $header cycles] / ([dict get $header samples] * $period)}]

set channel [open [file join $folder sndr_codes.txt] w]
puts $channel "# littap model codes, corner $::env(SIGNOFF_CORNER), seed $::env(SIGNOFF_SEED)"
puts $channel [format "# %d samples at %.6g MS/s of a %.3f to %.3f V sine at %.9g MHz (bin %d)" \
    [llength $codes] [expr {1e-6 / $period}] \
    [expr {[dict get $header middle] - [dict get $header amplitude]}] \
    [expr {[dict get $header middle] + [dict get $header amplitude]}] \
    [expr {1e-6 * $frequency}] [dict get $header cycles]]
puts $channel "sample code"
set index 0
foreach code $codes {
    puts $channel "$index $code"
    incr index
}
close $channel

set offsets {}
foreach offset [dict get $blocks offsets] {
    lappend offsets [expr {1e3 * $offset}]
}
measure::report sndr_db [measure::sndr $codes [dict get $header cycles]]
measure::report offsets_sigma_mv [dict get [measure::spread $offsets] sigma]
