* startup.inc: the start-up benches' circuit, light and run (benches/startup.sp, benches/restart.sp).
* The whole circuit with the bench harness (benches/harness.inc), every node at 0 V; light on at
* t = 0. The deck that includes this file instantiates the converter (XDUT) and sets the
* tolerances: benches/startup.sp with the sequencer's RTL, benches/restart.sp (R7) with its
* transistor netlist. The run stops 0.19 ms after RING_STOP rises (the handover complete), or at the cap:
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
* where I_BOUND = 25 uA bounds the converter's mean draw (steady bench, its held-input window: 5-6 uA at tt at
* 0.1 uA of load, ~20 uA at ff_hot at 1 uA). VIN then sits ~1.3 mV above {vdd} at no draw, and
* lower under draw (the diode's ln and the cell's 1 kOhm): the light never lifts the input, so a
* converter that cannot start at the stated voltage cannot pass. The post script checks that VIN
* stays within 5 mV above the stated voltage from light-on to handover, and gives no value
* otherwise (dips below it are the stage's own draw and only make the start-up harder).
* The diode's current at {vdd} is read at the run's temperature, from a dark reference copy of the
* cell held at {vdd} (XDARK), throughout the run (no pre-run: d_cosim runs the sequencer's RTL for
* a process's first analysis only): ngspice scales the diode's saturation current with
* temperature (x 324 at 70 C, / 92 at 0 C), so a size taken at 27 C put the cell 171 mV low at
* ff_hot and 107 mV high at ss_cold (design note 14). An unloaded copy of the sized cell (XOPEN,
* VOPEN) shows in the run where the light alone holds the input: the post script prints its level
* above {vdd} (vin_dark_mv).

.include harness.inc

.param vdd=0.40 iload=0.1u fclk=250k vref=0.9
.param i_bound=25u
* The bench clock runs (1) or is absent from power-up (0): benches/harness.inc.
.param clk_on=1
.param tcap={vdd < 0.375 ? 6e-3 : 3.5e-3}

* Dark reference cell held at {vdd}: its diode's current (NIDK, uA) sizes the light. The stiff
* cell (XPD) and an unloaded copy of it (XOPEN): diode KA = 20 I_BOUND / that current times area 1
* (NKS), photocurrent 21 I_BOUND plus the shunt's at {vdd} (NIPS, uA). Only XPD touches the
* converter.
XDARK NDARK 0 NZERO NONE NIDK wc_photodiode_v
VDARK NDARK 0 {vdd}
VZERO NZERO 0 0
VONE NONE 0 1
* NIDK's floor, 1e-6 uA, is 31 times below the least dark current the bench meets (31.4 pA at
* 0 C, 0.35 V). Before the first solution NIDK is 0: a floor of 1e-9 uA made KA 5e11 there, which
* ngspice's KLU solver (benches/harness.inc) could not solve (restart stopped at 0.5 ns in the whole
* check of commit f8d9ef9). With this floor the restart case and the ff_hot 0.40 V start-up, which
* had stopped at 111 us in that check (cause not traced), ran to their ends in scratch runs, with
* the figures of the check of 3fa7dfb to four digits.
BKS NKS 0 V = 20*1e6*{i_bound}/max(v(NIDK), 1e-6)
VIPS NIPS 0 {1e6*(21*i_bound + vdd/100e6)}
XPD VCELL 0 NIPS NKS NIDP wc_photodiode_v
XOPEN VOPEN 0 NIPS NKS NIDO wc_photodiode_v

* restart = 1 is R7's restart case (row restart): the run starts at VOUT = 0.6 V with PG, SEL and
* RING_STOP forced high (VOUT levels), as a brown-out could leave them; the power-on reset must clear
* them and the converter must still start and hand over. The post script reads every figure from
* the moment they have all fallen (restart_clear_us).
.param restart=0
.ic v(PG)={0.6*restart} v(VOUT)={0.6*restart} v(xdut.vmax)={0.6*restart}
+ v(xdut.sel)={0.6*restart} v(xdut.ring_stop)={0.6*restart}
+ v(VOPEN)={vdd} v(xopen.npd)={vdd} v(xdark.npd)={vdd}
.tran 50n {tcap} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every node at 0 V, light on at t = 0. After RING_STOP run on for 0.19 ms (RING_STOP follows SEL
* by ~2.5-4 bench periods; the post script wants 0.18 ms after its own reading of the SEL edge).
save v(VIN) v(VOUT) v(xdut.sel) v(PG) v(xdut.vmax) v(xdut.por_ok) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls) v(VOPEN)
stop when v(PG) > 0.95
run
let pg_now = v(PG)[length(time)-1]
let n_pg = length(time)
print pg_now n_pg
if pg_now > 0.95
  delete all
  stop when v(xdut.ring_stop) > 0.6
  resume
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
