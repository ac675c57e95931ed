package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases]

test rows-read {rows in file order, other tables left out} -body {
    lmap spec [datasheet::read_specs $cases/datasheet_rows.toml] {dict get $spec name}
} -result {gain ripple sigma sndr}

test row-corners {least, tt and greatest over the corners, listed in any order, and a miss} -body {
    set specs [datasheet::read_specs $cases/datasheet_rows.toml]
    set values [datasheet::read_values $cases/values.csv]
    list [datasheet::row [lindex $specs 0] $values] [datasheet::row [lindex $specs 1] $values]
} -result {{{Preamplifier gain} 4.90 6.26 6.26 {at least 6} V/V preamp schematic unmet} {{Ladder ripple} 0.810 0.810 1.00 {at most 5} mV sine extracted met}}

test row-one-corner {a row of one corner names it} -body {
    set specs [datasheet::read_specs $cases/datasheet_rows.toml]
    lindex [datasheet::row [lindex $specs 2] [datasheet::read_values $cases/values.csv]] 2
} -result {3.45 (ss_hot)}

test row-samples {mismatch samples give their mean, least and greatest} -body {
    set specs [datasheet::read_specs $cases/datasheet_rows.toml]
    lrange [datasheet::row [lindex $specs 3] [datasheet::read_values $cases/values.csv]] 1 3
} -result {24.0 {24.5, mean of 2 samples} 25.0}

test row-unmeasured {a row without a value fails} -body {
    datasheet::row {name absent figure x.y about Absent} [datasheet::read_values $cases/values.csv]
} -returnCodes error -match glob -result {*no measured value for the row absent*}

test values-garbled {a garbled value fails} -body {
    datasheet::read_values $cases/values_garbled.csv
} -returnCodes error -match glob -result {*'six' is not a number*}

test values-missing {a missing file fails} -body {
    datasheet::read_values $cases/absent.csv
} -returnCodes error -match glob -result {*no values*}

test linearity-curves {one transition 0.25 LSB high gives DNL +0.25 and -0.25 around it} -body {
    set path [makeFile {} transitions.txt]
    set found {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend found [expr {0.9 + ($k + ($k == 5 ? 0.25 : 0.0)) * 0.0375}]
    }
    measure::write_transitions $path $found 0.9 1.5
    set curves [datasheet::linearity_curves $path]
    list [lmap point [lrange [dict get $curves dnl] 3 4] {format %.3f [lindex $point 1]}] \
        [format %.3f [lindex [dict get $curves inl] 4 1]]
} -result {{0.250 -0.250} 0.250}

test codes-garbled {a codes file without its signal bin fails} -body {
    datasheet::read_codes [makeFile "sample code\n0 3\n1 4" codes.txt]
} -returnCodes error -match glob -result {*no signal bin*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
