.subckt small VDD GND A CLK RST_N Y
Xn6 A GND GND VDD VDD n6 sky130_fd_sc_hd__inv_1
Xq_reg_0 CLK n6 RST_N GND GND VDD VDD q_reg_0 sky130_fd_sc_hd__dfrtp_1
XY q_reg_0 tie_hi GND GND VDD VDD Y sky130_fd_sc_hd__and2_1
Xn8 GND GND VDD VDD n8 nc_n8_LO sky130_fd_sc_hd__conb_1
Xq_reg_1 n8 GND GND VDD VDD q_reg_1 sky130_fd_sc_hd__inv_1
Xtie GND GND VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1
.ends small
