steady: wold-charge in steady state on the bench clock, from the photodiode to the load
* The whole circuit (all five blocks at transistor level) with the bench harness (photodiode
* cell, load, reference, bench clock: benches/harness.inc). Each pass starts from PG low, so the
* sequencer hands the stage over from the ring to the bench clock in every run, and its outputs
* are checked against its RTL (scripts/steady_post.py, seq_faults). scripts/steady_post.py
* measures the last 40 whole periods of pass 2 (see its header for the figures).
*
* The light is sized to the converter (R10), in two runs:
*   pass 1 (150 us) starts at VOUT = 3.75 {vdd}, near the steady state of every row (3.37-3.88
*          {vdd} in the CI run named in README), holds the cell's output at {vdd} through
*          100 Ohm and measures the converter's mean input current I_conv at the IP's pin and
*          the cell diode's current at {vdd}, over its last 60 us (after the handover);
*   pass 2 scales the diode so that it carries I_conv / 4 at the voltage its junction sits at
*          when the pin is at {vdd} (vdd + 1 kOhm x I_conv, the cell's series resistance), sets the
*          photocurrent to the sum (plus the shunt's), opens the hold, starts at the VOUT that
*          pass 1 reached, and runs the measured transient. The post script prints the window's
*          mean VIN (vin_mean) and gives no figure if it is more than 5 mV from {vdd}.
* The handover at VOUT well above the power-good threshold also shows the level shifter working
* at that VMAX; the ring bench's VMAX = 1.8 V case and the start-up bench (handover from below the
* threshold) cover the rest of review finding R4.

.include harness.inc

* Conditions (signoff sets vdd, iload, fclk, vref at each corner; these are defaults).
.param vdd=0.40 iload=1u fclk=250k vref=0.9
* Light, hold and start, changed between the passes.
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
* Gear integration (trapezoidal before): at tt, 0.35 V, 1 uA the trapezoidal rule let the flops
* jump in the handover (SEL never rose while SEQ_CLK ran, in both pass 1 and pass 2 decks; the
* whole check of commit eb9d3b5 and a scratch rerun), as it did once in the takeback bench (note
* 41, where gear or a 4 ns step cured it); gear gave a right handover there (design note 48).
.option chgtol=1e-16 trtol=1 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Pass 1: hold the input, measure the converter's draw and the diode's current.
save v(VIN) i(VPIN) v(VCELL) @d.xpd.dpd[id] v(VOUT) v(NVT) v(PG) v(xdut.ring_stop)
stop when v(PG) > 0.95
tran 20n 150u uic
let pg_now = v(PG)[length(time)-1]
if time[length(time)-1] < 149.9e-6
  if pg_now > 0.95
    option chgtol=1e-18
    delete all
    stop when v(xdut.ring_stop) > 0.6
    resume
    option chgtol=1e-16
    if time[length(time)-1] < 149.9e-6
      delete all
      resume
    end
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
print p1_iconv p1_idiode p1_vout p2_area p2_iph
alterparam pd_area = $&p2_area
alterparam pd_iph = $&p2_iph
alterparam rhold = 1e15
alterparam vout0 = $&p1_vout
reset

* Pass 2: the cell alone feeds the converter.
save v(VIN) i(VPIN) v(VOUT) i(VLS) v(xdut.sel) v(xdut.ph_p) v(xdut.ph_s) v(xdut.ph_sb) v(xdut.vmax) v(PG) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls)
stop when v(PG) > 0.95
tran 20n 450u uic
let pg_now = v(PG)[length(time)-1]
if time[length(time)-1] < 449.9e-6
  if pg_now > 0.95
    option chgtol=1e-18
    delete all
    stop when v(xdut.ring_stop) > 0.6
    resume
    option chgtol=1e-16
    if time[length(time)-1] < 449.9e-6
      delete all
      resume
    end
  end
end
wrdata steady.dat v(VIN) i(VPIN) v(VOUT) i(VLS) v(xdut.sel) v(xdut.ph_p) v(xdut.ph_s) v(xdut.ph_sb) v(xdut.vmax) v(PG) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls)
.endc
.end
