package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] littap-model-test-[pid]]
file mkdir [configure -tmpdir]
source [file join [file dirname $here] scripts model_params.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc with_folder {name} {
    set folder [makeDirectory $name]
    set ::env(SIGNOFF_DIR) $folder
    return $folder
}

# the model in Verilator

test model-ideal-transitions {ideal taps give transitions at 0.9 + k x 37.5 mV to 0.01 LSB} -body {
    with_folder ideal
    set worst 0.0
    set index 1
    foreach found [model::transitions [file join $cases model_ideal.txt]] {
        set worst [expr {max($worst, abs($found - (0.9 + $index * 0.0375)) / 0.0375)}]
        incr index
    }
    list [expr {$index - 1}] [expr {$worst <= 0.01}]
} -result {15 1}

# codes of an ideal quantiser of the model's sine, sampled a given time after each edge
proc sine_expected {header shift} {
    set period [dict get $header period_ps]
    set angle [expr {2 * acos(-1) * [dict get $header cycles] / ([dict get $header samples] * $period)}]
    set codes {}
    for {set n 0} {$n < [dict get $header samples]} {incr n} {
        set vin [expr {[dict get $header middle] + [dict get $header amplitude]
            * sin($angle * ($n * $period + $shift) + [dict get $header phase])}]
        lappend codes [measure::ideal_code $vin 0.9 1.5 16]
    }
    return $codes
}

proc differing {first second} {
    set count 0
    foreach a $first b $second {
        incr count [expr {$a != $b}]
    }
    return $count
}

test model-sine-latency {with no delay the codes are those of the input at each rising edge} -body {
    with_folder sine_ideal
    set sine [model::sine_codes [file join $cases model_ideal.txt]]
    set codes [dict get $sine codes]
    set header [dict get $sine header]
    list [llength $codes] [expr {[differing $codes [sine_expected $header 0.0]] <= 3}] \
        [expr {[differing $codes [sine_expected $header 4000.0]] > 500}]
} -result {1024 1 1}

test model-delay-sign {a delay of +100 ps samples the input 100 ps before the edge} -body {
    with_folder sine_early
    set sine [model::sine_codes [file join $cases model_early.txt]]
    set codes [dict get $sine codes]
    set header [dict get $sine header]
    list [expr {[differing $codes [sine_expected $header -100.0]] <= 3}] \
        [expr {[differing $codes [sine_expected $header 100.0]] > 100}]
} -result {1 1}

test model-sndr-ideal {the ideal model's 1024 codes give the SNDR of a 4-bit quantiser} -body {
    with_folder sine_sndr
    set sine [model::sine_codes [file join $cases model_ideal.txt]]
    set value [measure::sndr [dict get $sine codes] [dict get [dict get $sine header] cycles]]
    expr {$value > 25.0 && $value < 26.5}
} -result 1

test model-garbled {a garbled parameter fails loudly} -body {
    with_folder garbled
    model::transitions [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {*failed*cannot read 'offset 3 0.0x1*}

test model-short {a parameter file without delay 15 fails} -body {
    with_folder short
    model::transitions [file join $cases model_short.txt]
} -returnCodes error -match glob -result {*failed*lacks parameters*}

test model-missing {a missing parameter file fails} -body {
    with_folder missing
    model::transitions [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*failed*cannot open the parameter file*}

# search records

proc search_record {path thresholds resolution} {
    set channel [open $path w]
    set index 1
    foreach threshold $thresholds {
        set low -0.2
        set high 0.2
        while {$high - $low > $resolution} {
            set input [expr {0.5 * ($low + $high)}]
            set decision [expr {$input > $threshold}]
            puts $channel "step $index $input $decision"
            if {$decision} {
                set high $input
            } else {
                set low $input
            }
        }
        incr index
    }
    close $channel
}

test thresholds-known {fifteen searches read back to their resolution} -body {
    set path [makeFile {} steps.txt]
    set expected {}
    for {set index 1} {$index <= 15} {incr index} {
        lappend expected [expr {0.003 * ($index - 8) + 0.0001 * $index}]
    }
    search_record $path $expected 1e-4
    set worst 0.0
    foreach found [model::thresholds $path 1e-4] value $expected {
        set worst [expr {max($worst, abs($found - $value))}]
    }
    expr {$worst <= 5e-5}
} -result 1

test thresholds-order {the record's lines may come in any order} -body {
    set path [makeFile {} steps.txt]
    set expected [lrepeat 15 0.01]
    lset expected 0 -0.02
    search_record $path $expected 1e-4
    set channel [open $path]
    set lines [lreverse [split [string trim [read $channel]] \n]]
    close $channel
    set reversed [makeFile [join $lines \n] reversed.txt]
    set first [model::thresholds $path 1e-4]
    set second [model::thresholds $reversed 1e-4]
    list [expr {$first eq $second}] [near [lindex $second 0] -0.02 5e-5] [near [lindex $second 1] 0.01 5e-5]
} -result {1 1 1}

test thresholds-missing-circuit {a record without circuit 15 fails} -body {
    set path [makeFile {} steps.txt]
    search_record $path [lrepeat 14 0.01] 1e-4
    model::thresholds $path 1e-4
} -returnCodes error -match glob -result {*no search of circuit 15}

test thresholds-garbled {a garbled decision fails} -body {
    model::thresholds [file join $cases search_model_garbled.txt] 1e-4
} -returnCodes error -match glob -result {*line 3: cannot read 'step 2 0.05 yes'}

test thresholds-unbracketed {a search that never turns over fails} -body {
    set path [makeFile {} steps.txt]
    search_record $path [lreplace [lrepeat 15 0.01] 4 4 0.5] 1e-4
    model::thresholds $path 1e-4
} -returnCodes error -match glob -result {*circuit 5: the search never bracketed*}

test taps-short {a tap record with three taps fails} -body {
    model::read_taps [file join $cases taps_short.txt]
} -returnCodes error -match glob -result {*no tap 4}

# netlist rewrite

proc core_text {} {
    model::read_text [file join $::model::root cells core.spice]
}

test split-core {each comparator gets its own input} -body {
    set text [model::split_core [core_text]]
    set lines [model::spice_lines $text]
    set header [lsearch -inline -regexp $lines {^\.subckt core_split }]
    set inputs [lsearch -all -inline -regexp $header {^VIN[0-9]+$}]
    set rewired 0
    for {set index 1} {$index <= 15} {incr index} {
        set line [lsearch -inline -regexp $lines "^xcmp$index "]
        incr rewired [expr {[lindex $line 1] eq "VIN$index" && [lindex $line 2] eq "T$index"}]
    }
    list [llength $inputs] $rewired [lsearch -regexp $lines {\.include}] \
        [regexp {\mVIN\M} [join [lsearch -all -inline -not -regexp $lines {^\*}] \n]]
} -result {15 15 -1 0}

test split-core-missing {a core with 14 comparators fails} -body {
    model::split_core [regsub -line {^xcmp9 .*$} [core_text] {}]
} -returnCodes error -match glob -result {*14 comparators, not 1 and 15}

test split-core-extra {VIN used by anything else fails} -body {
    model::split_core [model::read_text [file join $cases core_extra_vin.spice]]
} -returnCodes error -match glob -result {*VIN is used where*rprobe*}

# simulation

test simulate-fails {an ngspice error fails the run} -body {
    set folder [with_folder broken]
    set deck [file join $folder broken.spice]
    model::write_text $deck "broken deck\nr1 a 0 1k\nq1 a b c no_such_model\n.op\n.end\n"
    model::simulate $deck
} -returnCodes error -match glob -result {ngspice*}

test simulate-passes {a clean deck runs} -body {
    set folder [with_folder clean]
    set deck [file join $folder clean.spice]
    model::write_text $deck "clean deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"tap 1 \$&v(a)\" > out.txt\n.endc\n.end\n"
    model::simulate $deck
    model::read_text [file join $folder out.txt]
} -match glob -result {tap 1*}

# parents of the drawn blocks

proc with_netlist {text} {
    set folder [with_folder netlist]
    set path [file join $folder cells.spice]
    model::write_text $path $text
    set ::env(SIGNOFF_NETLIST) $path
}

test parent-schematic {a block that the netlist lacks comes from its schematic, without includes} -body {
    with_netlist "* refcore, extracted\n.subckt refcore A B\nr1 A B 1k\n.ends refcore\n"
    set text [model::parent comparator]
    list [regexp -line {^\.subckt comparator } $text] [regexp -nocase {\.include} $text]
} -cleanup {unset ::env(SIGNOFF_NETLIST)} -result {1 0}

test parent-drawn {a block that the netlist holds as its extraction is not written again} -body {
    with_netlist "* comparator, extracted\n.SUBCKT Comparator VIN VREF\nr1 VIN VREF 1k\n.ends\n"
    model::parent comparator
} -cleanup {unset ::env(SIGNOFF_NETLIST)} -result {}

test parent-missing-netlist {a netlist that cannot be read fails} -body {
    set ::env(SIGNOFF_NETLIST) [file join [configure -tmpdir] no_such_cells.spice]
    model::parent comparator
} -cleanup {unset ::env(SIGNOFF_NETLIST)} -returnCodes error -match glob -result {*}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force [configure -tmpdir]
exit [expr {$failed > 0}]
