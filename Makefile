PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

ENCODER_DIR := build/encoder
LAYOUT_DIR := build/layout
MODEL_DIR := build/model
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: bench encoder cosim layout model picture datasheet lock clean test sine logic signoff crossings mismatch-ramp package convert-cells flow
.DELETE_ON_ERROR:

encoder: $(ENCODER_DIR)/encoder.spice

# everything that signoff sim needs for any bench
bench: encoder cosim layout model

cosim: $(ENCODER_DIR)/encoder.vvp

# gate netlist
# abc hangs when its temporary folder has a long path, so yosys gets TMPDIR=/tmp.
$(ENCODER_DIR)/encoder.v: rtl/encoder.sv scripts/synth.tcl
	mkdir -p $(ENCODER_DIR)
	TMPDIR=/tmp BUILD_DIR=$(ENCODER_DIR) yosys -q -l $(ENCODER_DIR)/synth.log -c scripts/synth.tcl

# transistor netlist
$(ENCODER_DIR)/encoder.spice: $(ENCODER_DIR)/encoder.v scripts/cdl.tcl
	BUILD_DIR=$(ENCODER_DIR) openroad -no_init -no_splash -exit -log $(ENCODER_DIR)/cdl.log scripts/cdl.tcl

layout: $(LAYOUT_DIR)/refcore.mag $(LAYOUT_DIR)/comparator.mag

# reference core
# magic exits 0 on a script error, so the outputs are removed first and checked after.
$(LAYOUT_DIR)/refcore.mag: layout/refcore.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/refcore.mag $(LAYOUT_DIR)/refcore.gds
	BUILD_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/refcore.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	test -s $(LAYOUT_DIR)/refcore.mag && test -s $(LAYOUT_DIR)/refcore.gds

$(LAYOUT_DIR)/refcore.gds: $(LAYOUT_DIR)/refcore.mag

# comparator slice and its row of 15
$(LAYOUT_DIR)/comparator.mag: layout/comparator.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $(addprefix $(LAYOUT_DIR)/,comparator.mag comparator.gds comparator_row.mag comparator_row.gds)
	BUILD_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null > $(LAYOUT_DIR)/comparator.log 2>&1
	test -s $(LAYOUT_DIR)/comparator.mag && test -s $(LAYOUT_DIR)/comparator.gds
	test -s $(LAYOUT_DIR)/comparator_row.mag && test -s $(LAYOUT_DIR)/comparator_row.gds

$(LAYOUT_DIR)/comparator.gds $(LAYOUT_DIR)/comparator_row.mag: $(LAYOUT_DIR)/comparator.mag

picture: doc/refcore.png doc/comparator.png

doc/refcore.png: $(LAYOUT_DIR)/refcore.gds scripts/render.py
	klayout -zz -r scripts/render.py -rd gds=$< -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=$@ -rd width=1600 -rd height=130

doc/comparator.png: $(LAYOUT_DIR)/comparator.gds scripts/render.py
	klayout -zz -r scripts/render.py -rd gds=$< -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=$@ -rd width=300 -rd height=840

# RTL for d_cosim
# The Icarus shim delivers no events to a module without a timescale, so one is put ahead of the RTL.
$(ENCODER_DIR)/encoder.vvp: rtl/encoder.sv
	mkdir -p $(ENCODER_DIR)
	printf '`timescale 1ps/1ps\n' > $(ENCODER_DIR)/timescale.v
	iverilog -g2012 -o $@ $(ENCODER_DIR)/timescale.v rtl/encoder.sv

# encoder through the stock OpenROAD flow, outside sign-off
flow:
	tclsh flow/run.tcl build/flow

# real-number model and its testbenches
# The model reads VIN both on its changes and at the clock edges, which Verilator's SYNCASYNCNET
# takes for a flip-flop with an asynchronous input.
MODEL_BENCHES := model_search model_sine
MODEL_SOURCES := model/littap_parameters.sv model/littap.sv rtl/encoder.sv

model: $(addprefix $(MODEL_DIR)/,$(MODEL_BENCHES))

$(MODEL_DIR)/%: tb/%.sv $(MODEL_SOURCES)
	mkdir -p $(MODEL_DIR)
	verilator --binary --timing -Wall -Wno-SYNCASYNCNET --top-module $* -Mdir $(MODEL_DIR)/$*.build -o ../$* \
		tb/$*.sv $(MODEL_SOURCES) > $(MODEL_DIR)/$*.log 2>&1 || { cat $(MODEL_DIR)/$*.log; exit 1; }

CONFIGS := $(filter-out signoff/corners.toml %.limits.toml,$(wildcard signoff/*.toml))

test: model
	tclsh tests/measure.test
	tclsh tests/datasheet.test
	tclsh tests/model.test
	tclsh tests/package_record.test

sine: bench
	signoff sim signoff/littap.toml sine --corner tt

# datasheet tables and plots from the last sign-off run of littap
datasheet:
	tclsh scripts/datasheet.tcl build/signoff/littap doc

# the logic bench outside signoff, into build/logic
logic: encoder
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic tclsh scripts/logic.tcl

# every configuration, each run even after another has failed; SIGNOFF OPEN passes, and any
# SIGNOFF FAIL fails the target once all have run
signoff: bench
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# outside CI: block benches and convert at the crossings of the corner ranges
CROSSINGS := ff_hot_1v62,ss_cold_1v98,ff_cold_rchigh,ss_hot_rclow,ff_hot_1v62_rchigh,tt_hot_1v62_rchigh

crossings: encoder cosim layout
	mkdir -p build
	signoff sim sweeps/crossings.toml gates preamp bias offset convert --corner $(CROSSINGS) --samples 0 \
		--out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# outside CI: the ramp over 10 mismatch samples beside the offset bench's 30
mismatch-ramp: encoder cosim layout
	mkdir -p build
	signoff sim sweeps/mismatch.toml ramp offset --corner tt --out build/mismatch > build/mismatch.log 2>&1; \
		status=$$?; cat build/mismatch.log; exit $$status
	tclsh scripts/mismatch_record.tcl build/mismatch 10 doc/mismatch_ramp.rst

# outside CI: the sine through bond wires, references and input on the package ground and then
# Kelvin-connected to VSSA, over the datasheet's range of pin routes at each row's corners
PACKAGE_JOBS := 4

# The record is written whether or not every row holds, and the target then fails on a miss.
package: encoder cosim layout
	mkdir -p build
	signoff sim sweeps/package.toml package package_kelvin -j $(PACKAGE_JOBS) \
		--out build/package > build/package.log 2>&1; status=$$?; cat build/package.log; \
		tclsh scripts/package_record.tcl build/package doc/package.rst || exit 1; exit $$status

# outside CI: convert with the kit-cell encoder at the five corners, for its codes and DOUT's
# setup and hold at the bench's load flip-flops
convert-cells: encoder cosim layout
	mkdir -p build
	signoff sim sweeps/convert_cells.toml convert_cells --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 \
		--out build/convert_cells > build/convert_cells.log 2>&1; status=$$?; cat build/convert_cells.log; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(ENCODER_DIR) $(LAYOUT_DIR) build/logic build/flow $(MODEL_DIR)
