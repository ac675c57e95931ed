package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts package_record.tcl]

# a run folder with a post log for each corner of both benches and the given route runs
proc fake_run {name routes} {
    set folder [makeDirectory $name]
    foreach bench {package package_kelvin} {
        foreach corner $package_record::corners {
            set run [file join $folder spec $bench $corner]
            file mkdir $run
            set channel [open [file join $run post.log] w]
            foreach {figure limit label} $package_record::figures {
                puts $channel "$figure = [expr {$figure eq "tap_error_mv" && $corner eq "ss_cold" ? 4.2999 : 1}]"
            }
            close $channel
        }
    }
    set channel [open [file join $folder spec package tt cells.spice] w]
    puts $channel "* comparator, extracted by Magic"
    close $channel
    foreach {run tap} $routes {
        file mkdir [file join $folder spec package $run]
        set channel [open [file join $folder spec package $run post.log] w]
        puts $channel "tap_error_mv = $tap\nladder_ripple_mv = 2\nmissing_codes = 0\nvssa_bounce_mv = 3"
        close $channel
    }
    return $folder
}

test routes-read {route runs by inductance and resistance, each with its corners} -body {
    set folder [fake_run run1 {tt_pin_l_6e-10_pin_r_0.3 3.9 ff_cold_pin_l_6e-10_pin_r_0.3 3.7 ss_cold_pin_l_1e-09_pin_r_0.01 4.1}]
    set routes [package_record::routes $folder]
    list [lsort [dict keys $routes]] [lsort [dict keys [dict get $routes {6e-10 0.3}]]]
} -result {{{1e-09 0.01} {6e-10 0.3}} {ff_cold tt}}

test route-order {longest route first, then the most resistive, from either order} -body {
    list [package_record::route_order {{6e-10 0.3} {1e-09 0.01} {1e-09 0.5}}] \
        [package_record::route_order {{1e-09 0.5} {1e-09 0.01} {6e-10 0.3}}]
} -result {{{1e-09 0.5} {1e-09 0.01} {6e-10 0.3}} {{1e-09 0.5} {1e-09 0.01} {6e-10 0.3}}}

test route-label {route in nH and ohm} -body {
    package_record::route_label {6e-10 0.3}
} -result {0.6 nH, 0.3 ohm}

test routes-garbled {a run folder that names no corner and route fails} -body {
    package_record::routes [fake_run run2 {tt_pin_l_x 3.9}]
} -returnCodes error -match glob -result {*not a corner with a pin route*}

test routes-unknown-corner {a route run at a corner outside the five fails} -body {
    package_record::routes [fake_run run3 {nokit_pin_l_1e-09_pin_r_0.3 3.9}]
} -returnCodes error -match glob -result {*not a corner with a pin route*}

test routes-none {a run without any other route fails} -body {
    package_record::routes [fake_run run4 {}]
} -returnCodes error -match glob -result {*no run at another pin route*}

test record-values {the stated route's figure and a route's figure in their cells, a corner not run said so} -body {
    set folder [fake_run run5 {tt_pin_l_6e-10_pin_r_0.3 3.9188}]
    set output [makeFile {} record.rst]
    package_record::write $folder $output
    set text [viewFile $output]
    set table [string range $text [string first "list-table:: Tap-8 error" $text] end]
    list [regexp {\* - 1 nH, 0.5 ohm\n     - 1\n     - 4.30\n} $table] \
        [regexp {\* - 0.6 nH, 0.3 ohm\n     - 3.92\n     - not run\n     - not run\n     - not run\n     - not run} $table]
} -result {1 1}

test record-missing-log {a corner's missing post log fails} -body {
    set folder [fake_run run6 {tt_pin_l_6e-10_pin_r_0.3 3.9}]
    file delete [file join $folder spec package_kelvin ff_hot post.log]
    package_record::write $folder [makeFile {} record2.rst]
} -returnCodes error -match glob -result {*no post log*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
