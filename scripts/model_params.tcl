source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 15
    variable lsb 0.0375
}

proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc model::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# continuation lines joined to the line they continue
proc model::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a parent subcircuit without its includes, whose cells come from the sign-off netlist
# A drawn block is already in that netlist as its extraction, and a second definition of
# the same name would put the schematic back in its place, so none is written then.
proc model::parent {name} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        foreach line [split [read_text $::env(SIGNOFF_NETLIST)] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                return ""
            }
        }
    }
    set kept {}
    foreach line [split [read_text [file join $root cells $name.spice]] \n] {
        if {![string match -nocase ".include*" [string trim $line]]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# The core with one input net for each comparator, so that every threshold can be searched
# at once. It is rewritten from cells/core.spice at every run so that the benches and this
# search share one netlist; any other use of VIN stops the rewrite.
proc model::split_core {text} {
    variable count
    set inputs {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend inputs VIN$index
    }
    set written {}
    set comparators 0
    set header 0
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".include"} {
            continue
        }
        if {$first eq ".subckt" && [lindex $words 1] eq "core"} {
            set at [lsearch -exact $words VIN]
            if {$at < 0} {
                error "the core has no VIN port"
            }
            set words [lreplace $words $at $at {*}$inputs]
            lset words 1 core_split
            set line [join $words " "]
            incr header
        } elseif {[regexp {^xcmp([0-9]+)$} $first -> index]} {
            if {[lindex $words 1] ne "VIN" || $index < 1 || $index > $count} {
                error "cannot give comparator '[lindex $words 0]' its own input"
            }
            lset words 1 VIN$index
            set line [join $words " "]
            incr comparators
        } elseif {$first eq ".ends"} {
            set words [lreplace $words 1 1 core_split]
            set line [join $words " "]
        }
        set netlist [lindex [split $line \$] 0]
        if {[string index [string trim $line] 0] ne "*" && [lsearch -exact [regexp -all -inline {\S+} $netlist] VIN] >= 0} {
            error "VIN is used where the rewrite does not expect it: '$line'"
        }
        lappend written $line
    }
    if {$header != 1 || $comparators != $count} {
        error "found $header core headers and $comparators comparators, not 1 and $count"
    }
    return [join $written \n]
}

# A deck from a body in tb/: its title line, the sign-off header and netlist, the parents and
# parameters given, and the rest of the body.
proc model::deck {name body {parents {}} {parameters {}}} {
    variable root
    set lines [split [read_text [file join $root tb $body]] \n]
    set text [lindex $lines 0]\n
    append text ".include [setting SIGNOFF_HEADER]\n"
    append text ".include [setting SIGNOFF_NETLIST]\n"
    foreach parent $parents {
        append text $parent\n
    }
    foreach {key value} $parameters {
        append text ".param $key=$value\n"
    }
    append text [join [lrange $lines 1 end] \n]
    set path [file join [measure::run_dir] $name.spice]
    write_text $path $text
    return $path
}

# one ngspice run; any error in its log fails it
proc model::simulate {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text [read_text $log]
    if {$status} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {error|too small|aborted|singular} $line]} {
            error "ngspice reports '[string trim $line]' in $log"
        }
    }
    puts [format "ran %s in %.1f s" [file tail $deck] $seconds]
    return $log
}

# lines "step INDEX INPUT DECISION" of one search for each of count circuits
proc model::read_steps {path count} {
    set steps [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 4 || [lindex $line 0] ne "step"} {
            error "$path line $number: cannot read '$line'"
        }
        lassign $line - index input decision
        if {![string is integer -strict $index] || $index < 1 || $index > $count} {
            error "$path line $number: no circuit '$index'"
        }
        if {![string is double -strict $input] || $decision ni {0 1}} {
            error "$path line $number: cannot read '$line'"
        }
        dict lappend steps $index [list $input $decision]
    }
    set found {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $steps $index]} {
            error "$path: no search of circuit $index"
        }
        lappend found [dict get $steps $index]
    }
    return $found
}

proc model::thresholds {path resolution} {
    variable count
    set found {}
    set index 1
    foreach steps [read_steps $path $count] {
        if {[catch {measure::threshold $steps $resolution} value]} {
            error "$path, circuit $index: $value"
        }
        lappend found $value
        incr index
    }
    return $found
}

proc model::read_taps {path} {
    variable count
    set taps [dict create]
    foreach line [split [string trim [read_text $path]] \n] {
        lassign $line name index value
        if {[llength $line] != 3 || $name ne "tap" || ![string is integer -strict $index]
                || $index < 1 || $index > $count || ![string is double -strict $value]} {
            error "$path: cannot read '$line'"
        }
        dict set taps $index $value
    }
    set found {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $taps $index]} {
            error "$path: no tap $index"
        }
        lappend found [dict get $taps $index]
    }
    return $found
}

proc model::tap_parameters {taps {name tap}} {
    set parameters {}
    set index 1
    foreach tap $taps {
        lappend parameters $name$index [format %.9g $tap]
        incr index
    }
    return $parameters
}

# block simulations

# DC taps of refcore with the reference network and the comparator load
proc model::taps {} {
    simulate [deck model_taps model_taps.spice [list [parent comparator]]]
    return [read_taps [file join [measure::run_dir] model_taps.txt]]
}

# VIN - VREF at which each comparator alone turns over, its reference at its own tap
proc model::offsets {taps} {
    set parents [list [parent comparator] [read_text [file join $::model::root tb model_comparator.spice]]]
    simulate [deck model_offsets model_offsets.spice $parents [tap_parameters $taps]]
    return [thresholds [file join [measure::run_dir] model_offsets.txt] 1e-4]
}

# Aperture of each comparator alone against its clock pin, from a 1 LSB step about its own
# threshold. A comparator that samples t seconds after its clock edge has a delay of -t.
# A 4 ps search is enough, because the delays spread over about 5 ps with mismatch, and
# setting every delay to the mean moves the model's SNDR by about 0.03 dB.
proc model::delays {taps offsets} {
    set parents [list [parent comparator] [read_text [file join $::model::root tb model_comparator.spice]]]
    set levels {}
    foreach tap $taps offset $offsets {
        lappend levels [expr {$tap + $offset}]
    }
    set parameters [concat [tap_parameters $taps] [tap_parameters $levels threshold]]
    simulate [deck model_delays model_delays.spice $parents $parameters]
    set found {}
    foreach aperture [thresholds [file join [measure::run_dir] model_delays.txt] 4e-12] {
        lappend found [expr {-$aperture}]
    }
    return $found
}

proc model::write_parameters {path taps offsets delays} {
    set channel [open $path w]
    puts $channel "# littap model parameters: taps and offsets in V, delays in s"
    puts $channel "# corner $::env(SIGNOFF_CORNER), seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {}}]"
    foreach name {tap offset delay} values [list $taps $offsets $delays] {
        set index 1
        foreach value $values {
            puts $channel [format "%s %d %.9g" $name $index $value]
            incr index
        }
    }
    close $channel
}

# the three block simulations, and the file that the model reads
proc model::parameters {path} {
    set taps [taps]
    set offsets [offsets $taps]
    set delays [delays $taps $offsets]
    write_parameters $path $taps $offsets $delays
    return [dict create taps $taps offsets $offsets delays $delays]
}

# the model in Verilator

proc model::binary {name} {
    variable root
    set path [file join $root build model $name]
    if {![file executable $path]} {
        error "no model binary $path (make model)"
    }
    return $path
}

proc model::run {name parameters output} {
    if {[catch {exec [binary $name] +params=$parameters > $output 2>@1} message]} {
        set reasons [lsearch -all -inline -regexp [split [read_text $output] \n] {Fatal|Error}]
        error "the model's $name failed: [join $reasons {; }] (see $output)"
    }
    return $output
}

# transitions of the model from its search on DOUT, to 0.01 LSB
proc model::transitions {parameters} {
    variable lsb
    set output [run model_search $parameters [file join [measure::run_dir] model_search.txt]]
    set steps {}
    foreach line [split [read_text $output] \n] {
        if {[lindex $line 0] eq "step"} {
            lappend steps $line
        }
    }
    set record [file join [measure::run_dir] model_search_steps.txt]
    write_text $record [join $steps \n]\n
    return [thresholds $record [expr {0.01 * $lsb}]]
}

# codes of the model's sine, with the header that names its record
proc model::sine_codes {parameters} {
    set output [run model_sine $parameters [file join [measure::run_dir] model_sine.txt]]
    set header {}
    set codes {}
    foreach line [split [read_text $output] \n] {
        switch -- [lindex $line 0] {
            sine {
                set header [lrange $line 1 end]
            }
            code {
                lassign $line - index value
                if {$index != [llength $codes] || ![string is integer -strict $value] || $value < 0 || $value > 15} {
                    error "$output: cannot read '$line'"
                }
                lappend codes $value
            }
        }
    }
    if {[llength $header] == 0 || [llength $header] % 2} {
        error "$output: no description of the sine"
    }
    if {[llength $codes] != [dict get $header samples]} {
        error "$output: [llength $codes] codes where [dict get $header samples] are expected"
    }
    return [dict create header $header codes $codes]
}
