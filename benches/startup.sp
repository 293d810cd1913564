startup: wold-charge from 0 V to handover and on, on the start-up ring, then the bench clock
* The whole circuit with the bench harness (benches/harness.inc), every node at 0 V; light on at
* t = 0. The run stops 0.19 ms after RING_STOP rises (the handover complete), or at the cap:
* 3.5 ms at 0.40 V in, 6 ms at 0.35 V (review finding R14). 0.18 ms after the handover is 45 bench
* periods: the handover gap's droop (R9) comes in the first few, RING_STOP three periods after the
* bench clock takes over, and VOUT then settles with R_o C_L ~ 18 us (10 time constants, the steady
* bench's settling rule). The post script asks that PG stays high through it and that VOUT is no
* longer falling at its end (design note 48; the tail was 0.31 ms, and 1 ms as first planned, note
* 27). scripts/startup_post.py gives the figures (see its header)
* and checks the sequencer's outputs against its RTL (seq_faults).
*
* The light (R10, and the second plan review's case 3): a stiff cell. Its diode is scaled to carry
* I_STIFF = 20 x I_BOUND at {vdd} and the photocurrent is set to 21 x I_BOUND (plus the shunt's),
* where I_BOUND = 25 uA bounds the converter's mean draw (steady bench, pass 1: 5-6 uA at tt at
* 0.1 uA of load, ~20 uA at ff_hot at 1 uA). VIN then sits ~1.3 mV above {vdd} at no draw, and
* lower under draw (the diode's ln and the cell's 1 kOhm): the light never lifts the input, so a
* converter that cannot start at the stated voltage cannot pass. The post script checks that VIN
* stays within 5 mV above the stated voltage from light-on to handover, and gives no value
* otherwise (dips below it are the stage's own draw and only make the start-up harder).
* The diode's current at {vdd} is read at the run's temperature, from a dark reference copy of the
* cell held at {vdd} (XDARK) in a 2 ns pre-run: ngspice scales the diode's saturation current with
* temperature (x 324 at 70 C, / 92 at 0 C), so a size taken at 27 C put the cell 171 mV low at
* ff_hot and 107 mV high at ss_cold (design note 14). An unloaded copy of the sized cell (XOPEN,
* VOPEN) shows in the run where the light alone holds the input: the post script prints its level
* above {vdd} (vin_dark_mv).

.include harness.inc

.param vdd=0.40 iload=0.1u fclk=250k vref=0.9
.param pd_iph=0 pd_area=1 i_bound=25u rhold=1e15
* The bench clock runs (1) or is absent from power-up (0): benches/harness.inc.
.param clk_on=1
.param tcap={vdd < 0.375 ? 6e-3 : 3.5e-3}

* Dark reference cell held at {vdd} (its diode's current sizes the light), and an unloaded copy of
* the sized cell. Neither touches the converter.
XDARK NDARK 0 wc_photodiode iph=0 area=1
VDARK NDARK 0 {vdd}
XOPEN VOPEN 0 wc_photodiode iph={pd_iph} area={pd_area}
* Two parameters that the control block reads as node voltages (sources with nothing on them).
VVDD NVDD 0 {vdd}
VIB NIB 0 {i_bound}

* restart = 1 is R7's restart case (row restart): the run starts at VOUT = 0.6 V with PG, SEL and
* RING_STOP forced high (VOUT levels), as a brown-out could leave them; the power-on reset must clear
* them and the converter must still start and hand over. The post script reads every figure from
* the moment they have all fallen (restart_clear_us).
.param restart=0
.ic v(PG)={0.6*restart} v(VOUT)={0.6*restart} v(xdut.vmax)={0.6*restart}
+ v(xdut.sel)={0.6*restart} v(xdut.ring_stop)={0.6*restart}
+ v(VOPEN)={vdd} v(xopen.npd)={vdd} v(xdark.npd)={vdd}
.tran 50n {tcap} uic

* The kit's flip-flops in the sequencer need tight tolerances (docs/design-notes.md, notes 8, 27
* and 32): 1e-16 with trtol 1 outside the window where they are clocked, 1e-18 inside it (set in
* the control block below); every run is checked by the post script (seq_faults).
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Pre-run: the dark cell's diode current at {vdd} and this temperature; size the stiff cell.
save @d.xdark.dpd[id] v(NVDD) v(NIB)
tran 1n 2n uic
let i_dark = @d.xdark.dpd[id][length(time)-1]
let vdd_v = v(NVDD)[length(time)-1]
let i_bound_v = v(NIB)[length(time)-1]
let p2_area = 20*i_bound_v/i_dark
let p2_iph = 21*i_bound_v + vdd_v/100e6
print i_dark p2_area p2_iph
alterparam pd_area = $&p2_area
alterparam pd_iph = $&p2_iph
reset

* Every node at 0 V, light on at t = 0. The sequencer's flops are clocked only from PG's rise
* (reset before it) to RING_STOP's (gclk held high after it): that window runs at the flops'
* chgtol of 1e-18 (docs/design-notes.md, note 32), the rest at 1e-16. After RING_STOP run on for
* 0.19 ms (RING_STOP follows SEL by ~2.5-4 bench periods; the post script wants 0.18 ms after its
* own reading of the SEL edge).
save v(VIN) v(VOUT) v(xdut.sel) v(PG) v(xdut.vmax) v(xdut.por_ok) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls) v(VOPEN)
stop when v(PG) > 0.95
run
let pg_now = v(PG)[length(time)-1]
let n_pg = length(time)
print pg_now n_pg
if pg_now > 0.95
  option chgtol=1e-18
  delete all
  stop when v(xdut.ring_stop) > 0.6
  resume
  option chgtol=1e-16
  let rs_now = v(xdut.ring_stop)[length(time)-1]
  let n_rs = length(time)
  print rs_now n_rs
  if rs_now > 0.6
    let p2_tend = time[length(time)-1] + 0.19e-3
    delete all
    stop when time > $&p2_tend
    resume
  end
end
wrdata startup.dat v(VIN) v(VOUT) v(xdut.sel) v(PG) v(xdut.vmax) v(xdut.por_ok) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls) v(VOPEN)
.endc
.end
