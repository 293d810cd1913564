* cpratio test netlist: a capacitor value that cannot be read.
.subckt power_stage VIN VOUT VMAX VSS PH_P PH_S PH_SB
X0 top1 bot1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=5
X1 top2 bot2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=5
X2 top3 bot3 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=5
Cw0 bot1 VSS 1.2.3f
Cw1 bot2 VSS 20f
Cw2 bot3 VSS 5f
.ends power_stage
