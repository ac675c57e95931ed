set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set out $::env(BUILD_DIR)

read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $out/encoder.v
link_design encoder

# supply pins
set block [ord::get_db_block]
foreach {name type} {VDDD POWER VSS GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
    [odb::dbBTerm_create $net $name] setIoType INOUT
}

add_global_connection -net VDDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect

write_cdl -masters $kit/spice/sky130_fd_sc_hd.spice $out/encoder.cdl

# port order
# write_cdl sorts the ports by name (THERM[10] before THERM[1]), so the header is
# rewritten in the order that the converter instantiates, after checking the set.
set ports {CLK RST_N}
for {set i 1} {$i <= 15} {incr i} { lappend ports "THERM\[$i\]" }
for {set i 3} {$i >= 0} {incr i -1} { lappend ports "DOUT\[$i\]" }
lappend ports VDDD VSS

set fh [open $out/encoder.cdl]
regsub -all {\n\+} [read $fh] " " text
close $fh

set lines {}
set found 0
foreach line [split $text "\n"] {
    if {[string match -nocase ".subckt encoder *" $line]} {
        set written [lrange [split [regsub -all { +} [string trim $line] " "]] 2 end]
        if {[join [lsort $written]] ne [join [lsort $ports]]} {
            error "encoder ports differ from the expected set: [join $written]"
        }
        set line ".subckt encoder [join [lrange $ports 0 8]]\n+ [join [lrange $ports 9 17]]\n+ [join [lrange $ports 18 end]]"
        incr found
    }
    lappend lines $line
}
if {$found != 1} { error "no single .subckt encoder in $out/encoder.cdl" }

set fh [open $out/encoder.spice w]
puts $fh [join $lines "\n"]
close $fh
exit
