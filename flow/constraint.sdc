current_design encoder

set therm [get_ports {THERM[*]}]
set dout [get_ports {DOUT[*]}]

create_clock -name CLK -period 4 [get_ports CLK]

# edges at the pins
# CLK comes from the clock driver's clkbuf_4, which gave 0.125 ns at ss_cold and 0.08 ns at
# ff_cold in convert. THERM comes from the SR latch's NAND (about a nand2_1), which gave
# 0.12 ns alone at the slow corners, and 0.5 ns allows about 200 um of route along the row (30 fF).
set_input_transition -max 0.13 [get_ports CLK]
set_input_transition -min 0.08 [get_ports CLK]
set_input_transition -max 0.5 $therm
set_input_transition -min 0.03 $therm
set_input_transition -max 0.3 [get_ports RST_N]
set_input_transition -min 0.05 [get_ports RST_N]

# one dfxtp_1 D pin on each bit
set_load 0.0018 $dout

# 5% derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets count from the registers' mean clock arrival once the tree is built. In the
# converter that clock is CLKD, and the figures below are taken against it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# comparator outputs
# The comparators decide on the rising edge and the encoder captures THERM on the falling
# edge. A 1 mV decision at ss_hot settles 0.61 ns after CLKD (0.57 ns after the latch clock,
# which trails CLKD by 0.04 ns), and 1.2 ns also covers the route along the row. The fastest
# THERM edge in convert at ff_cold came 0.18 ns after CLKD.
set_input_delay {*}$outside -max 1.2 $therm
set_input_delay {*}$outside -min 0.15 $therm

# reset release
# RST_N is released near a rising edge, midway between the falling edges, as the benches
# release it. 1 ns allows a user register's clock-to-output delay and the reset buffer.
set_input_delay {*}$outside -max 1.0 [get_ports RST_N]
set_input_delay {*}$outside -min 0 [get_ports RST_N]

# user register
# A dfxtp_1 on the rising edge of CLK captures DOUT half a cycle after it leaves. Its edge
# leads the encoder's clock by the clock driver's delay (0.39 ns at ss_cold, 0.18 ns at ff_cold
# in convert). The setup budget is its 0.46 ns of setup at the slow corner plus 0.39 ns, and
# the 0.18 ns lead exceeds its hold time.
set_output_delay {*}$outside -max 0.85 $dout
set_output_delay {*}$outside -min 0 $dout
