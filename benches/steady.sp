steady: wold-charge in steady state on the bench clock, from the photodiode to the load
* The whole circuit (all five blocks at transistor level) with the bench harness (photodiode
* cell, load, reference, bench clock: benches/harness.inc), in one transient from PG low, so the
* sequencer hands the stage over from the ring to the bench clock in every run, and its outputs
* are checked against its RTL over the whole run (scripts/steady_post.py, seq_faults).
* scripts/steady_post.py measures the last 20 whole periods (see its header for the figures).
*
* The light is sized to the converter (R10), in two passes of the one run:
*   pass 1 (0-150 us) starts at VOUT = 3.75 {vdd}, near the steady state of every row (3.37-3.88
*          {vdd} in the CI run named in README), holds the cell's output at {vdd} through
*          100 Ohm, hands over, and measures the converter's mean input current I_conv at the
*          IP's pin and the cell diode's current at {vdd} over 90-150 us (after the handover);
*   pass 2 goes on from there: the diode is scaled (its saturation current, altermod) so that it
*          carries I_conv / 4 at the voltage its junction sits at when the pin is at {vdd}
*          (vdd + 1 kOhm x I_conv, the cell's series resistance), the photocurrent is set to the
*          sum (plus the shunt's), and, 2 us later (the cell's junction charged with the hold
*          still on), the hold opens (alter). The cell then carries what the hold carried.
* The run ends 280 us after the hold opens, the window its last 20 periods. When the hold opens the
* input dips ~3 mV (the cell now carries the converter's draw with VIN's full ripple on C_IN) and
* recovers through the cell's diode (~10 kOhm) against the load's 400 pF seen through the 1:4
* stage, ~100 us; at 170 us after the opening VOUT still rose 1.0 mV between the window's halves
* (design note 48). The post script gives no figure if the window starts less than 10 R_o C_L after
* SEL rose (R4) or 5 R_o C_L after the hold opened, if its mean VIN is more than 5 mV from {vdd},
* or if VOUT still drifts: its mean over the window's second half more than 1 mV from its mean
* over the first.
* The handover at VOUT well above the power-good threshold also shows the level shifter working
* at that VMAX; the ring bench's VMAX = 1.8 V case and the start-up bench (handover from below the
* threshold) cover the rest of review finding R4.

.include harness.inc

* Conditions (signoff sets vdd, iload, fclk, vref at each corner; these are defaults).
.param vdd=0.40 iload=1u fclk=250k vref=0.9
* Light, hold and start of pass 1 (pass 2 alters the light and the hold in the control block).
.param rhold=100 pd_iph=0 pd_area=1 vout0={3.75*vdd}
* The bench clock runs (1) or is absent from power-up (0): benches/harness.inc.
.param clk_on=1

* Thermal voltage at the run's temperature, for the light sizing below.
BVT NVT 0 V=8.617333e-5*(temper + 273.15)
RVT NVT 0 1meg
* Start: VOUT and VMAX at vout0, the flying capacitors charged to the input, PG low.
.ic v(VOUT)={vout0} v(xdut.vmax)={vout0} v(VIN)={vdd} v(VCELL)={vdd} v(PG)=0
+ v(xdut.xps.top1)={vdd} v(xdut.xps.top2)={vdd} v(xdut.xps.top3)={vdd}
+ v(xdut.xps.bot1)=0 v(xdut.xps.bot2)=0 v(xdut.xps.bot3)=0

* The kit's flip-flops in the sequencer have ~1 fF nodes and mis-simulate with ngspice's default
* charge and truncation tolerances (docs/design-notes.md, notes 8, 27 and 32): chgtol 1e-16 with
* trtol 1 outside the window where they are clocked, 1e-18 inside it, from PG's rise to RING_STOP's
* (the control block below); every run is checked by the post script (seq_faults).
.option chgtol=1e-16 trtol=1

* The light is resized at t_open and the hold opens 2 us later; the run ends t_pass2 after that,
* and at least t_win (20 periods and half a period) after RING_STOP's rise + 10 R_o C_L
* (R_o C_L = 3 / (C_ST fclk) x 400 pF = 17.8 us at 250 kHz); it is capped at 600 us (reached only
* if RING_STOP never rises).
.csparam t_open=150e-6
.csparam t_pass2=280e-6
.csparam t_settle={10*3/(270e-12*fclk)*400e-12}
.csparam t_win={20.5/fclk}
.csparam t_cap=600e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save i(VHOLD) v(VIN) i(VPIN) v(VCELL) @d.xpd.dpd[id] v(NVT) v(VOUT) i(VLS) v(xdut.sel) v(xdut.ph_p) v(xdut.ph_s) v(xdut.ph_sb) v(xdut.vmax) v(PG) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls)
* Pass 1: hold the input; hand over (chgtol 1e-18 from PG's rise to RING_STOP's).
stop when v(PG) > 0.95
stop when time > $&t_open
tran 20n $&t_cap uic
let t_rs = t_cap
if time[length(time)-1] < t_open
  option chgtol=1e-18
  delete all
  stop when v(xdut.ring_stop) > 0.6
  resume
  option chgtol=1e-16
  let t_rs = time[length(time)-1]
  if t_rs < t_open
    delete all
    stop when time > $&t_open
    resume
  end
end
meas tran p1_iconv avg i(VPIN) from=90u to=150u
meas tran p1_idiode avg @d.xpd.dpd[id] from=90u to=150u
meas tran p1_vcell avg v(VCELL) from=90u to=150u
meas tran p1_vout avg v(VOUT) from=90u to=150u
meas tran p1_vt avg v(NVT) from=90u to=150u
* The junction sits 1 kOhm x I_conv above the pin: scale the diode down by exp(-that / Vt).
let p2_area = 0.25*p1_iconv/p1_idiode*exp(-1e3*p1_iconv/p1_vt)
let p2_iph = 1.25*p1_iconv + (p1_vcell + 1e3*p1_iconv)/100e6
print p1_iconv p1_idiode p1_vout p2_area p2_iph t_rs
* Pass 2: the cell alone feeds the converter, from here on. The cell's diode model has
* is = 1e-15 (benches/photodiode.inc): scaling it is scaling the diode's area.
let p2_is = 1e-15*p2_area
altermod d.xpd.dpd is = $&p2_is
alter @i.xpd.iph[dc] = $&p2_iph
* The light first charges the cell's junction with the hold still on (75 pF behind 1 kOhm and the
* 100 Ohm hold: ~0.1 us), to the level at which the cell itself carries I_conv at {vdd}; only then
* does the hold open. Opened at once, the junction's 1 kOhm x I_conv step settled through the
* input with the load's 400 pF seen through the 1:4 stage, ~100 us (design note 48).
let t_lit = time[length(time)-1] + 2e-6
delete all
stop when time > $&t_lit
resume
alter @rhold[resistance] = 1e15
let t_end = time[length(time)-1] + t_pass2
if t_rs + t_settle + t_win > t_end
  let t_end = t_rs + t_settle + t_win
end
if t_end > t_cap
  let t_end = t_cap
end
print t_end
delete all
stop when time > $&t_end
resume
wrdata steady.dat i(VHOLD) v(VIN) i(VPIN) v(VOUT) i(VLS) v(xdut.sel) v(xdut.ph_p) v(xdut.ph_s) v(xdut.ph_sb) v(xdut.vmax) v(PG) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls)
.endc
.end
