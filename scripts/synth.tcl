set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(BUILD_DIR)

yosys read_slang rtl/encoder.sv
yosys synth -top encoder -flatten

# flip-flops and gates
# probe and lpflow cells are on the stock flow's dont-use list, so abc leaves them out too.
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge

# constants and feedthroughs
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys splitnets
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge

# internal nets
# Internal wires get numbered names to keep escaped bus bits such as captured[3] out of the netlist.
yosys rename -hide w:* x:* %d

yosys tee -q -o $out/cells.txt stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/encoder.v
