steady: wold-charge in steady state on the bench clock, from the photodiode to the load
* The whole circuit (all five blocks at transistor level) with the bench photodiode cell, the load
* and the bench clock. Pass 1 starts at VOUT = 1.15 V (review finding R4), pass 2 at the VOUT pass 1
* settled to; each hands over from the start-up ring to the bench clock, waits >= 10 R_o C_L, and scripts/steady_post.py measures the last 40 whole
* periods (see its header for the figures).
*
* The light is sized to the converter (R10), in two runs:
*   pass 1 (0.3 ms) holds the cell's output at {vdd} through 100 Ohm and measures the converter's
*          mean input current I_conv (at the IP's pin) and the cell diode's current at {vdd};
*   pass 2 scales the diode so that it carries I_conv / 4 at the voltage its junction sits at
*          when the pin is at {vdd} (vdd + 1 kOhm x I_conv, the cell's series resistance), sets the
*          photocurrent to the sum (plus the shunt's), opens the hold, and runs the measured
*          transient.

.include ../cells/wold_charge.spice
.include photodiode.inc

* Conditions (signoff sets vdd, iload, fclk, vref at each corner; these are defaults).
.param vdd=0.40 iload=1u fclk=250k vref=0.9
* Light and hold, changed between the passes.
.param rhold=100 pd_iph=0 pd_area=1 vout0=1.15

* Thermal voltage at the run's temperature, for the light sizing below.
BVT NVT 0 V=8.617333e-5*(temper + 273.15)
RVT NVT 0 1meg
* Photodiode cell, and the pass-1 hold.
XPD VCELL 0 wc_photodiode iph={pd_iph} area={pd_area}
VHOLD NH 0 {vdd}
RHOLD NH VCELL {rhold}
* The IP's VIN pin, through a 0 V sense source (R5).
VPIN VCELL VIN 0

XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge

* 0.90 V bench reference through 1 kOhm.
VREF VR 0 {vref}
RREF VR VREFP 1k

* Bench clock: a pulse through 1 kOhm and a kit inverter pair on VOUT (real edges, VOUT levels).
VCK CKS 0 pulse(0 1.8 {0.25/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
RCK CKS CK0 1k
XCK1 CK0 0 0 VOUT VOUT CK1 sky130_fd_sc_hd__inv_1
XCK2 CK1 0 0 VOUT VOUT BENCH_CLK sky130_fd_sc_hd__inv_4

* Load: the domain's current sink, through a 0 V sense source, and 400 pF of MIM decoupling.
VLS VOUT NLD 0
XLD NLD 0 wc_load iload={iload}
XCL VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06

* Start (R4): pass 1 at VOUT = 1.15 V, below the power-good threshold, so that the run proves the
* handover from the ring; pass 2 at the VOUT that pass 1 settled to (the cell's limited light would
* otherwise take longer than the run to lift VOUT). The flying capacitors start charged to the
* input, PG low.
.ic v(VOUT)={vout0} v(xdut.vmax)={vout0} v(VIN)={vdd} v(VCELL)={vdd} v(PG)=0
+ v(xdut.xps.top1)={vdd} v(xdut.xps.top2)={vdd} v(xdut.xps.top3)={vdd}
+ v(xdut.xps.bot1)=0 v(xdut.xps.bot2)=0 v(xdut.xps.bot3)=0

* The kit's flip-flops in the sequencer have ~1 fF nodes: with ngspice's default chgtol and
* trtol a step passes over a clock edge and the flops double-toggle or miss edges
* (docs/design-notes.md, note 8). Tight charge and truncation tolerances for this deck.
.option chgtol=1e-18 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Pass 1: hold the input, measure the converter's draw and the diode's current.
save v(VIN) i(VPIN) v(VCELL) @d.xpd.dpd[id] v(VOUT) v(xdut.sel) v(NVT)
tran 20n 300u uic
meas tran p1_iconv avg i(VPIN) from=140u to=300u
meas tran p1_idiode avg @d.xpd.dpd[id] from=140u to=300u
meas tran p1_vcell avg v(VCELL) from=140u to=300u
meas tran p1_vout avg v(VOUT) from=140u to=300u
meas tran p1_vt avg v(NVT) from=140u to=300u
* The junction sits 1 kOhm x I_conv above the pin: scale the diode down by exp(-that / Vt).
let p2_area = 0.25*p1_iconv/p1_idiode*exp(-1e3*p1_iconv/p1_vt)
let p2_iph = 1.25*p1_iconv + (p1_vcell + 1e3*p1_iconv)/100e6
print p1_iconv p1_idiode p2_area p2_iph
alterparam pd_area = $&p2_area
alterparam pd_iph = $&p2_iph
alterparam rhold = 1e15
alterparam vout0 = $&p1_vout
reset

* Pass 2: the cell alone feeds the converter.
save v(VIN) i(VPIN) v(VOUT) i(VLS) v(xdut.sel) v(xdut.ph_p) v(xdut.ph_s) v(xdut.ph_sb) v(xdut.vmax) v(PG)
tran 20n 450u uic
wrdata steady.dat v(VIN) i(VPIN) v(VOUT) i(VLS) v(xdut.sel) v(xdut.ph_p) v(xdut.ph_s) v(xdut.ph_sb) v(xdut.vmax)
.endc
.end
