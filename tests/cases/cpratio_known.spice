* cpratio test netlist: three flying capacitors of 1 pF MIM each (2 fF/um2 x 10 x 10 x 5, one
* split in two devices), bottom-plate capacitance to VSS of 10, 20 and 5 fF (1, 2, 0.5 %), written
* as Magic writes it (f suffix, exponent, node order either way, a continuation line), plus
* capacitors that must not count: top to bottom, bottom to bottom, top to VSS, and a bottom-plate
* capacitor in another subcircuit.
.subckt other bot1 VSS
C9 bot1 VSS 1p
.ends other

.subckt power_stage VIN VOUT VMAX VSS PH_P PH_S PH_SB
X0 top1 bot1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=5
X1 top2 bot2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=3
X2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2
X3 top3 bot3
+ sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=5
X4 VIN VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=7
Cw0 bot1 VSS 1e-14
Cw1 VSS bot2 12f
Cw2 bot2 VSS 0.008p
Cw3 bot3
+ VSS 5f
Cw4 bot1 top1 2.2p
Cw5 bot1 bot2 10.6f
Cw6 VSS top1 0.3p
.ends power_stage
