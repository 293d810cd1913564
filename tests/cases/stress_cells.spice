* Cells of tests/cases/stress_two_level.sp
.subckt inner p q
XMA p q n1 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 n1 p 0 sky130_fd_pr__res_high_po w=0.35 l=10
.ends inner

.subckt outer in vdd vss
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w = 1 l = 0.15 ; a comment
Xin mid vdd inner
XHV vdd hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends outer
