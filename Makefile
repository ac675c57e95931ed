PDK_ROOT ?= /opt/pdk
export PDK_ROOT

ENCODER_DIR := build/encoder

.PHONY: encoder cosim lock clean test sine signoff
.DELETE_ON_ERROR:

encoder: $(ENCODER_DIR)/encoder.spice

cosim: $(ENCODER_DIR)/encoder.vvp

# gate netlist
# abc hangs when its temporary folder has a long path, so yosys gets TMPDIR=/tmp.
$(ENCODER_DIR)/encoder.v: rtl/encoder.sv scripts/synth.tcl
	mkdir -p $(ENCODER_DIR)
	TMPDIR=/tmp BUILD_DIR=$(ENCODER_DIR) yosys -q -l $(ENCODER_DIR)/synth.log -c scripts/synth.tcl

# transistor netlist
$(ENCODER_DIR)/encoder.spice: $(ENCODER_DIR)/encoder.v scripts/cdl.tcl
	BUILD_DIR=$(ENCODER_DIR) openroad -no_init -no_splash -exit -log $(ENCODER_DIR)/cdl.log scripts/cdl.tcl

# RTL for d_cosim
# The Icarus shim delivers no events to a module without a timescale, so one is put ahead of the RTL.
$(ENCODER_DIR)/encoder.vvp: rtl/encoder.sv
	mkdir -p $(ENCODER_DIR)
	printf '`timescale 1ps/1ps\n' > $(ENCODER_DIR)/timescale.v
	iverilog -g2012 -o $@ $(ENCODER_DIR)/timescale.v rtl/encoder.sv

CONFIGS := $(filter-out signoff/corners.toml %.limits.toml,$(wildcard signoff/*.toml))

test:
	tclsh tests/measure.test

sine: encoder
	signoff sim signoff/littap.toml sine --corner tt

# every configuration; SIGNOFF OPEN passes, SIGNOFF FAIL stops the build
signoff: encoder cosim
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(ENCODER_DIR)
