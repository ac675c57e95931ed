source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_dir]
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set netlist build/encoder/encoder.v
if {![file readable $netlist]} {
    error "no gate netlist $netlist (make encoder)"
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see $log: $message"
    }
}

# self-checking bench in Verilator
run $folder/verilator.log verilator --binary --timing --top-module encoder_tb \
    -Mdir $folder/verilator -o encoder_tb tb/encoder_tb.sv rtl/encoder.sv
run $folder/encoder_tb.log $folder/verilator/encoder_tb
set bench [measure::read_log $folder/encoder_tb.log {checks failures}]
if {[dict get $bench checks] < 1} {
    error "the encoder bench made no checks"
}

# slow ramp through the model with ideal parameters
run $folder/verilator_model.log verilator --binary --timing -Wno-SYNCASYNCNET --top-module model_ramp_tb \
    -Mdir $folder/verilator_model -o model_ramp_tb tb/model_ramp_tb.sv model/littap_parameters.sv model/littap.sv rtl/encoder.sv
run $folder/model_ramp.log $folder/verilator_model/model_ramp_tb +params=tests/cases/model_ideal.txt
set ramp [measure::read_log $folder/model_ramp.log {checks failures}]
if {[dict get $ramp checks] < 256} {
    error "the model ramp made [dict get $ramp checks] checks, 256 or more expected"
}

# reset test in Icarus, on the RTL and on the kit-cell netlist
run $folder/iverilog_rtl.log iverilog -g2012 -o $folder/reset_rtl.vvp tb/encoder_reset_tb.sv rtl/encoder.sv
run $folder/reset_rtl.log vvp -n $folder/reset_rtl.vvp
run $folder/iverilog_gates.log iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY=#0.1 \
    -o $folder/reset_gates.vvp tb/encoder_reset_tb.sv $netlist $cells/primitives.v $cells/sky130_fd_sc_hd.v
run $folder/reset_gates.log vvp -n $folder/reset_gates.vvp
set unknown 0
foreach name {rtl gates} {
    incr unknown [dict get [measure::read_log $folder/reset_$name.log unknown_outputs] unknown_outputs]
}

measure::report failures [expr {[dict get $bench failures] + [dict get $ramp failures]}]
measure::report unknown_outputs $unknown
