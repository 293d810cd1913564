startup: wold-charge from 0 V to handover and on, on the start-up ring, then the bench clock
* The whole circuit with every node at 0 V; light on at t = 0. The run stops 1.02 ms after SEL rises
* (the handover), or at the cap: 3.5 ms at 0.40 V in, 6 ms at 0.35 V (review finding R14).
* scripts/startup_post.py gives the figures (see its header).
*
* The light (R10, and the second plan review's case 3): a stiff cell. Its diode is scaled to carry
* I_STIFF = 20 x I_BOUND at {vdd} and the photocurrent is set to 21 x I_BOUND (plus the shunt's),
* where I_BOUND = 25 uA bounds the converter's mean draw (steady bench, pass 1: 5-6 uA at tt at
* 0.1 uA of load, ~20 uA at ff_hot at 1 uA). VIN then sits ~1.3 mV above {vdd} at no draw, and
* lower under draw (the diode's ln and the cell's 1 kOhm): the light never lifts the input, so a
* converter that cannot start at the stated voltage cannot pass. A cell sized only to the steady
* draw would sit up to ~40 mV high while the ring runs the stage. The post script checks that VIN
* stays within 5 mV above the stated voltage from light-on to handover, and gives no value
* otherwise (dips below it are the stage's own draw and only make the start-up harder).
* A first version sized the diode from a 0.3 ms steady pass at the row's load (20 x its draw): the
* stiffness does not need that figure, and the pass cost 19-39 minutes a run at tt.
* A 2 ns pre-run reads the thermal voltage at the corner's temperature (BVT) for the diode's size.
* Known fault (open, docs/design-notes.md, note 14): the size takes the diode model's saturation
* current at 27 C, but ngspice scales it with temperature, so at 0 C the cell sits ~107 mV above
* {vdd} (the post script then gives no figure) and at 70 C ~171 mV below it.

.include ../cells/wold_charge.spice
.include photodiode.inc

.param vdd=0.40 iload=0.1u fclk=250k vref=0.9
.param pd_iph=0 pd_area=1 i_bound=25u
.param tcap={vdd < 0.375 ? 6e-3 : 3.5e-3}

XPD VCELL 0 wc_photodiode iph={pd_iph} area={pd_area}
VPIN VCELL VIN 0
* Thermal voltage at the run's temperature (the diode's n = 1), and the two parameters that the
* control block reads as node voltages (sources with nothing on them).
BVT NVT 0 V=8.617333e-5*(temper + 273.15)
VVDD NVDD 0 {vdd}
VIB NIB 0 {i_bound}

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

.ic v(PG)=0
.tran 50n {tcap} uic

* The kit's flip-flops in the sequencer need tight tolerances (docs/design-notes.md, note 8).
.option chgtol=1e-18 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Pre-run: the thermal voltage at this temperature; size the stiff cell.
save v(NVT) v(NVDD) v(NIB)
tran 1n 2n uic
let vt = v(NVT)[length(time)-1]
let vdd_v = v(NVDD)[length(time)-1]
let i_bound_v = v(NIB)[length(time)-1]
let p2_area = 20*i_bound_v/(1e-15*(exp(vdd_v/vt) - 1))
let p2_iph = 21*i_bound_v + vdd_v/100e6
print vt p2_area p2_iph
alterparam pd_area = $&p2_area
alterparam pd_iph = $&p2_iph
reset

* Every node at 0 V, light on at t = 0; after the handover (SEL up) run on for 1.02 ms (the post
* script wants 1 ms after its own reading of the SEL edge, a few ns from this stop).
save v(VIN) v(VOUT) v(xdut.sel) v(PG) v(xdut.vmax) v(xdut.por_ok)
stop when v(xdut.sel) > 0.6
run
let sel_now = v(xdut.sel)[length(time)-1]
if sel_now > 0.6
  let p2_tend = time[length(time)-1] + 1.02e-3
  delete all
  stop when time > $&p2_tend
  resume
end
wrdata startup.dat v(VIN) v(VOUT) v(xdut.sel) v(PG) v(xdut.vmax) v(xdut.por_ok)
.endc
.end
