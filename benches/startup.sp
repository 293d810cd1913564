startup: wold-charge from 0 V to handover and on, on the start-up ring, then the bench clock
* The whole circuit with every node at 0 V; light on at t = 0. The run stops 1 ms after SEL rises
* (the handover), or at the cap: 3.5 ms at 0.40 V in, 6 ms at 0.35 V (review finding R14).
* scripts/startup_post.py gives the figures (see its header).
*
* The light (R10, and the second plan review's case 3):
*   pass 1 (0.3 ms, from VOUT = 1.15 V) is the steady state at the row's load with the cell's output
*          held at {vdd} through 100 Ohm: it measures the converter's mean input current I_conv and
*          the cell diode's current at {vdd};
*   pass 2 scales the diode so that it carries 20 I_conv at {vdd} and sets the photocurrent to
*          21 I_conv (plus the shunt's): the cell is then stiff, and VIN stays within ~1.3 mV of
*          {vdd} whatever the start-up draw (VIN rises by 25.7 mV x ln(21/20) at no draw). A cell
*          sized only to the steady draw would sit up to ~40 mV high while the ring runs the stage,
*          and hide a converter that cannot start at the stated voltage. The post script checks
*          VIN from light-on to handover and gives no value beyond 5 mV.

.include ../cells/wold_charge.spice
.include photodiode.inc

.param vdd=0.40 iload=0.1u fclk=250k vref=0.9
.param rhold=100 pd_iph=0 pd_area=1 vout0=1.15 vin0={vdd}
.param tcap={vdd < 0.375 ? 6e-3 : 3.5e-3}

XPD VCELL 0 wc_photodiode iph={pd_iph} area={pd_area}
VHOLD NH 0 {vdd}
RHOLD NH VCELL {rhold}
VPIN VCELL VIN 0

XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge

VREF VR 0 {vref}
RREF VR VREFP 1k

VCK CKS 0 pulse(0 1.8 {0.25/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
RCK CKS CK0 1k
XCK1 CK0 0 0 VOUT VOUT CK1 sky130_fd_sc_hd__inv_1
XCK2 CK1 0 0 VOUT VOUT BENCH_CLK sky130_fd_sc_hd__inv_4

VLS VOUT NLD 0
XLD NLD 0 wc_load iload={iload}
XCL VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06

.ic v(VOUT)={vout0} v(xdut.vmax)={vout0} v(VIN)={vin0} v(VCELL)={vin0} v(PG)=0
.tran 50n {tcap} uic

* The kit's flip-flops in the sequencer need tight tolerances (docs/design-notes.md, note 8).
.option chgtol=1e-18 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Pass 1: steady state at the row's load, input held.
save v(VIN) i(VPIN) v(VCELL) @d.xpd.dpd[id] v(VOUT) v(xdut.sel)
tran 20n 300u uic
meas tran p1_iconv avg i(VPIN) from=140u to=300u
meas tran p1_idiode avg @d.xpd.dpd[id] from=140u to=300u
meas tran p1_vcell avg v(VCELL) from=140u to=300u
meas tran p1_vout avg v(VOUT) from=140u to=300u
let p2_area = 20*p1_iconv/p1_idiode
let p2_iph = 21*p1_iconv + p1_vcell/100e6
print p1_iconv p1_idiode p2_area p2_iph
alterparam pd_area = $&p2_area
alterparam pd_iph = $&p2_iph
alterparam rhold = 1e15
alterparam vout0 = 0
alterparam vin0 = 0
reset

* Pass 2: every node at 0 V, light on at t = 0; stop 1 ms after the handover.
save v(VIN) v(VOUT) v(xdut.sel) v(PG) v(xdut.vmax) v(xdut.por_ok)
stop when v(xdut.sel) > 0.6
run
delete all
meas tran p2_tsel when v(xdut.sel)=0.6 rise=1
let p2_tend = p2_tsel + 1e-3
stop when time > $&p2_tend
resume
wrdata startup.dat v(VIN) v(VOUT) v(xdut.sel) v(PG) v(xdut.vmax) v(xdut.por_ok)
.endc
.end
