flow_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# mapping
# The kit's full adders chain the ones count through eight adder delays at the slow corner,
# so none are mapped. SWAP_ARITH_OPERATORS sends the logic through abc9, which maps it faster.
export ADDER_MAP_FILE :=
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The port budgets follow the clock tree, so the repair after the tree is done in
# POST_CTS_TCL once the SDC has been read again. SDC_FILE is gone by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export ENCODER_SDC = $(flow_dir)/constraint.sdc
