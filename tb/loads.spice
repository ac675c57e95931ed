* output loads
xload3 CLK DOUT3 0 0 vsup vsup capture3 sky130_fd_sc_hd__dfxtp_1
xload2 CLK DOUT2 0 0 vsup vsup capture2 sky130_fd_sc_hd__dfxtp_1
xload1 CLK DOUT1 0 0 vsup vsup capture1 sky130_fd_sc_hd__dfxtp_1
xload0 CLK DOUT0 0 0 vsup vsup capture0 sky130_fd_sc_hd__dfxtp_1
