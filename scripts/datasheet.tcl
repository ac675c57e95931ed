package require csv
source [file join [file dirname [info script]] measure.tcl]

namespace eval datasheet {}

# [[spec]] tables of a configuration; one key = value a line
proc datasheet::read_specs {path} {
    set lines [measure::read_lines $path configuration]
    set specs {}
    set current {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend specs $current
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend specs $current
    }
    foreach spec $specs {
        foreach key {name figure about} {
            if {![dict exists $spec $key]} {
                error "$path: a row without $key: $spec"
            }
        }
    }
    return $specs
}

# row -> corner -> value, and row -> netlist
proc datasheet::read_values {path} {
    set lines [measure::read_lines $path values]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path: '$value' is not a number in '$line'"
        }
        dict lappend values $row [list $where $value $netlist]
    }
    return $values
}

proc datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

proc datasheet::limit {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    return [join $parts ", "]
}

proc datasheet::holds {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return 0
    }
    if {[dict exists $spec max] && $value > [dict get $spec max]} {
        return 0
    }
    return 1
}

# one line of the characteristics table: least, typical and greatest over
# the corners, with the corner named where a row has one only
proc datasheet::row {spec values} {
    set name [dict get $spec name]
    if {![dict exists $values $name]} {
        error "no measured value for the row $name"
    }
    set entries [dict get $values $name]
    set netlists [lsort -unique [lmap entry $entries {lindex $entry 2}]]
    set numbers [lmap entry $entries {lindex $entry 1}]
    set met 1
    foreach value $numbers {
        set met [expr {$met && [holds $spec $value]}]
    }
    set samples [lsearch -all -regexp $entries {^\{?\S+ sample \d+}]
    if {[llength $samples] > 0} {
        if {[llength $samples] != [llength $entries]} {
            error "the row $name mixes mismatch samples with corners"
        }
        set corner [lindex [lindex $entries 0 0] 0]
        set least [number [tcl::mathfunc::min {*}$numbers]]
        set greatest [number [tcl::mathfunc::max {*}$numbers]]
        set mean [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
        set typical "[number $mean], mean of [llength $numbers] samples"
        if {$corner ne "tt"} {
            append typical " ($corner)"
        }
    } elseif {[llength $entries] == 1} {
        lassign [lindex $entries 0] where value
        set least ""
        set typical [number $value]
        if {$where ne "tt"} {
            append typical " ($where)"
        }
        set greatest ""
    } else {
        set least [number [tcl::mathfunc::min {*}$numbers]]
        set greatest [number [tcl::mathfunc::max {*}$numbers]]
        set typical ""
        foreach entry $entries {
            if {[lindex $entry 0] eq "tt"} {
                set typical [number [lindex $entry 1]]
            }
        }
    }
    set status [expr {$met ? "met" : "unmet"}]
    if {[dict exists $spec stretch]} {
        append status ", stretch"
    }
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    set bench [lindex [split [dict get $spec figure] .] 0]
    list [dict get $spec about] $least $typical $greatest [limit $spec] $unit $bench [join $netlists ", "] $status
}

# reStructuredText grid-free table
proc datasheet::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [join [lmap width $widths cell $header {format %-*s $width $cell}] "  "]
    lappend lines $rule
    foreach row $rows {
        set cells [lmap width $widths cell $row {format %-*s $width [expr {$cell eq "" ? ".." : $cell}]}]
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc datasheet::characteristics {configs values_path} {
    set specs {}
    foreach config $configs {
        lappend specs {*}[read_specs $config]
    }
    set values [read_values $values_path]
    set rows [lmap spec $specs {row $spec $values}]
    table {Parameter Min Typ Max Limit Unit Bench Netlist Status} $rows
}

# DNL of codes 1 to 14 and INL of every transition, in LSB
proc datasheet::linearity_curves {path} {
    set record [measure::read_transitions $path 16]
    set vrefn [dict get $record vrefn]
    set lsb [expr {([dict get $record vrefp] - $vrefn) / 16.0}]
    set found [dict get $record found]
    set inl {}
    set index 1
    foreach level $found {
        lappend inl [list $index [expr {($level - $vrefn - $index * $lsb) / $lsb}]]
        incr index
    }
    set dnl {}
    set code 1
    foreach lower [lrange $found 0 end-1] upper [lrange $found 1 end] {
        lappend dnl [list $code [expr {($upper - $lower) / $lsb - 1.0}]]
        incr code
    }
    return [dict create dnl $dnl inl $inl]
}

proc datasheet::write_data {path points} {
    set channel [open $path w]
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel
}

proc datasheet::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

proc datasheet::plot_linearity {curves folder png} {
    write_data $folder/dnl.dat [dict get $curves dnl]
    write_data $folder/inl.dat [dict get $curves inl]
    gnuplot "
        set terminal pngcairo size 640,360 font 'sans,10'
        set output '$png'
        set xlabel 'code'
        set ylabel 'LSB'
        set xrange \[0:16\]
        set xtics 1
        set grid
        set key top right
        plot '$folder/dnl.dat' using 1:2 with linespoints pt 7 title 'DNL', \\
             '$folder/inl.dat' using 1:2 with linespoints pt 5 title 'INL (transition k)'
    "
}

# tap 8 of both cores of the bypass bench, in mV about the ideal tap
proc datasheet::plot_tap8 {path folder png} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set start [lindex $times 0]
    set names {v(xgated.xcore.l8) v(xbypassed.xcore.l8) v(xgated.xcore.t8) v(xbypassed.xcore.t8)}
    set columns [lmap name $names {measure::column $table $name}]
    set points {}
    foreach time $times gated_ladder [lindex $columns 0] bypassed_ladder [lindex $columns 1] \
            gated_tap [lindex $columns 2] bypassed_tap [lindex $columns 3] {
        set row [list [expr {1e9 * ($time - $start)}]]
        foreach value [list $gated_ladder $bypassed_ladder $gated_tap $bypassed_tap] {
            lappend row [expr {1e3 * ($value - 1.2)}]
        }
        lappend points $row
    }
    write_data $folder/tap8.dat $points
    gnuplot "
        set terminal pngcairo size 720,520 font 'sans,10'
        set output '$png'
        set multiplot layout 2,1
        set autoscale xfix
        set grid
        set ylabel 'mV about 1.2 V'
        set key top right
        set title 'ladder side (L8)'
        plot '$folder/tap8.dat' using 1:3 with lines lw 1 title 'gates shorted', \\
             '$folder/tap8.dat' using 1:2 with lines lw 2 title 'with gates'
        set title 'comparator side (T8)'
        set xlabel 'ns'
        plot '$folder/tap8.dat' using 1:5 with lines lw 1 title 'gates shorted', \\
             '$folder/tap8.dat' using 1:4 with lines lw 2 title 'with gates'
        unset multiplot
    "
}

# codes of the model's sine, "sample code" lines after comments and a header
proc datasheet::read_codes {path} {
    set lines [measure::read_lines $path codes]
    set bin ""
    set codes {}
    foreach line $lines {
        if {[regexp {\(bin (\d+)\)} $line -> found]} {
            set bin $found
        }
        if {[string match #* $line] || $line eq "sample code"} {
            continue
        }
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
            error "$path: cannot read '$line'"
        }
        lappend codes [lindex $line 1]
    }
    if {$bin eq ""} {
        error "$path: no signal bin in the comments"
    }
    return [dict create bin $bin codes $codes]
}

# spectrum in dB against the signal bin
proc datasheet::plot_spectrum {path folder png} {
    set record [read_codes $path]
    set codes [dict get $record codes]
    set bin [dict get $record bin]
    set powers [measure::spectrum $codes]
    set signal [lindex $powers $bin]
    set count [llength $codes]
    set points {}
    set index 0
    foreach power $powers {
        if {$index > 0} {
            set level [expr {$power > 0 ? 10 * log10($power / $signal) : -200.0}]
            lappend points [list [expr {250.0 * $index / $count}] $level]
        }
        incr index
    }
    write_data $folder/spectrum.dat $points
    set sndr [format %.2f [measure::sndr $codes $bin]]
    gnuplot "
        set terminal pngcairo size 640,360 font 'sans,10'
        set output '$png'
        set xlabel 'MHz'
        set ylabel 'dB against the signal'
        set xrange \[0:125\]
        set yrange \[-90:5\]
        set grid
        set title 'model, $count samples at 250 MS/s, SNDR $sndr dB'
        plot '$folder/spectrum.dat' using 1:(-90):(0):(\$2 + 90) with vectors nohead notitle
    "
}

# tables and plots of one sign-off run
proc datasheet::generate {run doc} {
    set folder [file join $run datasheet]
    file mkdir $folder
    set spec [file join $run spec]
    set table [characteristics {signoff/littap.limits.toml signoff/littap.toml} [file join $spec values.csv]]
    set channel [open [file join $doc characteristics.rst] w]
    puts $channel ".. generated by scripts/datasheet.tcl from the spec/values.csv of a run of signoff/littap.toml; do not edit"
    puts $channel ""
    puts $channel $table
    close $channel
    plot_linearity [linearity_curves [file join $spec ramp tt transitions.txt]] $folder [file join $doc dnl_inl.png]
    plot_spectrum [file join $spec sndr tt_sample_1 sndr_codes.txt] $folder [file join $doc spectrum.png]
    plot_tap8 [file join $spec bypass tt tap8.txt] $folder [file join $doc tap8.png]
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 2} {
        error "usage: tclsh scripts/datasheet.tcl RUN_FOLDER DOC_FOLDER"
    }
    datasheet::generate {*}$::argv
}
