.subckt small VDD GND A CLK RST_N Y
Xn6 VDD GND n6 A GND VDD sky130_fd_sc_hd__inv_1
Xq_reg_0 q_reg_0 GND GND CLK n6 RST_N VDD VDD sky130_fd_sc_hd__dfrtp_1
XY Y tie_hi q_reg_0 GND GND VDD VDD sky130_fd_sc_hd__and2_1
Xn8 nc_n8_LO n8 GND GND VDD VDD sky130_fd_sc_hd__conb_1
Xq_reg_1 VDD GND q_reg_1 n8 GND VDD sky130_fd_sc_hd__inv_1
Xtie tie_lo tie_hi GND GND VDD VDD sky130_fd_sc_hd__conb_1
.ends small
