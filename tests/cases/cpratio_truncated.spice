* cpratio test netlist: cut off before .ends.
.subckt power_stage VIN VOUT VMAX VSS PH_P PH_S PH_SB
X0 top1 bot1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=5
X1 top2 bot2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=5
X2 top3 bot3 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=5
Cw0 bot1 VSS 10f
