* Pin orders made unlike the real kit's, so that a test shows the order is read from this file.
.subckt sky130_fd_sc_hd__inv_1 VPWR VGND Y A VNB VPB
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 Q VGND VNB CLK D
+ RESET_B VPB VPWR
.ends
.subckt sky130_fd_sc_hd__and2_1 X B A VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__conb_1 LO HI VGND VNB VPB VPWR
.ends
