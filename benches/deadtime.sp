deadtime: clock_gen's dead time on the bench clock, with the power stage's gate loads
* clock_gen alone after the handover: SEL and POR_OK high from a kit tie cell on VOUT, the start-up
* ring's input held low by the same cell, and a 250 kHz pulse into SEQ_CLK through a kit inverter
* pair on VOUT (real edges, VOUT levels). The phases drive power_stage itself (its switches' gates,
* at their own terminal voltages): VIN {vdd} and VOUT {vout_dt} each come from a source through
* 1 kOhm (res_high_po), VOUT with the load's 400 pF of MIM. clock_gen's selector makes VMAX.
* The run lasts {nper} clock periods; scripts/deadtime_post.py reads the phases from PH_P's second
* falling edge on (after the bootstrap nodes' first charge sharing; 4 periods leave three falling
* edges and the six dead times around them: 6 periods, as first run, cost half as much again) and
* prints
*   dead_ns   least dead time between PH_P and each series phase, on both edges, at the switches'
*             turn-on levels (the steady bench's measure, steady_post.dead_times)
*   edges     PH_P's falling edges in that window (a stopped clock gives none, and no dead_ns)

* Conditions (signoff sets vdd at each corner; these are defaults).
.param vdd=0.40 fclk=250k vout_dt=1.5 nper=4

VVIN VS 0 {vdd}
XRVIN VS VIN 0 sky130_fd_pr__res_high_po w=5.73 l=16.5
VVOUT VO 0 {vout_dt}
XRVOUT VO VOUT 0 sky130_fd_pr__res_high_po w=5.73 l=16.5
XCL VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4 m=10

* Tie cell on VOUT: HI to SEL and POR_OK, LO to the ring input.
XTIE 0 0 VOUT VOUT HI LO sky130_fd_sc_hd__conb_1

* Bench clock: a pulse through 1 kOhm and a kit inverter pair on VOUT.
VCK CKS 0 pulse(0 {vout_dt} {0.25/fclk} 2n 2n {0.5/fclk-2n} {1/fclk})
RCK CKS CK0 1k
XCK1 CK0 0 0 VOUT VOUT CK1 sky130_fd_sc_hd__inv_1
XCK2 CK1 0 0 VOUT VOUT SEQ_CLK sky130_fd_sc_hd__inv_4

XCG VIN VOUT VMAX 0 LO SEQ_CLK HI HI PH_P PH_S PH_SB CLK_ST RING_LS clock_gen
XPS VIN VOUT VMAX 0 PH_P PH_S PH_SB power_stage

* The flying capacitors start charged to the input.
.ic v(VOUT)={vout_dt} v(VMAX)={vout_dt} v(VIN)={vdd}
+ v(xps.top1)={vdd} v(xps.top2)={vdd} v(xps.top3)={vdd} v(xps.bot1)=0 v(xps.bot2)=0 v(xps.bot3)=0

.csparam t_stop = {nper/fclk}
.save v(PH_P) v(PH_S) v(PH_SB) v(VMAX)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The phases' edges last a few ns: a 0.5 ns step at most, so that the crossings are read to
* ~0.1 ns.

tran 0.5n $&t_stop uic
wrdata deadtime.dat v(PH_P) v(PH_S) v(PH_SB) v(VMAX)
.endc

.end
