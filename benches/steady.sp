steady: wold-charge in steady state on the bench clock, from the photodiode to the load
* The whole circuit (the four analog blocks at transistor level, the sequencer's RTL co-simulated
* between kit cells: benches/sequencer_rtl.inc) with the bench harness (photodiode cell, load,
* reference, bench clock: benches/harness.inc). The run starts from PG low, so the
* sequencer hands the stage over from the ring to the bench clock in every run, and its outputs
* are checked against its RTL (scripts/steady_post.py, seq_faults). scripts/steady_post.py
* measures the last 40 whole periods of the run (see its header for the figures).
*
* The light is sized to the converter (R10) within the one transient (d_cosim runs the RTL for a
* process's first analysis only, so a second run after `reset` has no sequencer):
*   0 to t1 (150 us): the run starts at VOUT = 3.75 {vdd}, near the steady state of every row
*          (3.37-3.88 {vdd} in the CI run named in README), with the cell dark and its output held
*          at {vdd} through 100 Ohm; integrators (bench B sources into 1 F) take the converter's
*          mean input current I_conv at the IP's pin, the cell diode's current and the pin's voltage
*          over ta to t1 (90-150 us, after the handover);
*   from t1: over 2 us the hold fades out and the light fades in: the diode scaled so that it
*          carries I_conv / 4 at the voltage its junction sits at when the pin is at {vdd} (vdd +
*          1 kOhm x I_conv, the cell's series resistance), the photocurrent set to the sum (plus the
*          shunt's); then to t_end = t1 + 280 us, the window the last 40 bench periods of it. The
*          post script prints the window's mean VIN (vin_mean) and gives no figure if it is more
*          than 5 mV from {vdd}, or if the window starts less than 10 R_o C_L (178 us) after the
*          handover (at tt, 0.35 V the handover came at 73.9 us: with t1 + 260 us the window
*          started 2 us too early, the whole check of commit f0536e1).
* The two passes of runs before this one restarted the circuit at t1 from a few node voltages;
* the restart itself pulled VIN and VOUT down and they crept back with the input's slow time
* constant (design note 51).
* The handover at VOUT well above the power-good threshold also shows the level shifter working
* at that VMAX; the ring bench's VMAX = 1.8 V case and the start-up bench (handover from below the
* threshold) cover the rest of review finding R4.

.include harness.inc
XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge_rtl

* Conditions (signoff sets vdd, iload, fclk, vref at each corner; these are defaults).
.param vdd=0.40 iload=1u fclk=250k vref=0.9
* Start, the light-sizing window and the run's end.
.param vout0={3.75*vdd} ta=90u t1=150u t_end={t1 + 280u}
* The bench clock runs (1) or is absent from power-up (0): benches/harness.inc.
.param clk_on=1

* The cell, its hold (faded out over 2 us from t1, as NW rises from 0 to 1) and its light (faded
* in as NW rises).
BW NW 0 V = min(max((time - {t1})/2e-6, 0), 1)
XPD VCELL 0 NIPH NKA NIDU wc_photodiode_v
BHOLD 0 VCELL I = ({vdd} - v(VCELL))/100*(1 - v(NW))
* Means over ta to t1, each a B source into 1 uF that is on only then (NWIN = 1): the pin's
* current (NQI, in uA), the pin's voltage (NQV, V) and the diode's current (NQD, uA).
BWIN NWIN 0 V = u(time - {ta})*u({t1} - time)
BQI 0 NQI I = i(VPIN)*v(NWIN)/({t1} - {ta})
CQI NQI 0 1u
BQV 0 NQV I = 1e-6*v(VCELL)*v(NWIN)/({t1} - {ta})
CQV NQV 0 1u
BQD 0 NQD I = 1e-6*v(NIDU)*v(NWIN)/({t1} - {ta})
CQD NQD 0 1u
* The light from t1: the diode's size KA and the photocurrent IPHU (uA) from those means, with the
* thermal voltage at the run's temperature.
BKA NKA 0 V = 1 + v(NW)*(0.25*v(NQI)/max(v(NQD), 1e-6)
+ *exp(-1e-3*v(NQI)/(8.617333e-5*(temper + 273.15))) - 1)
BIPH NIPH 0 V = v(NW)*(1.25*v(NQI) + 1e6*(v(NQV) + 1e-3*v(NQI))/100e6)
* Start: VOUT and VMAX at vout0, the flying capacitors charged to the input, PG low, the cell's
* junction at {vdd} (dark: no current in its 1 kOhm), the integrators at 0.
.ic v(VOUT)={vout0} v(xdut.vmax)={vout0} v(VIN)={vdd} v(VCELL)={vdd} v(PG)=0 v(xpd.npd)={vdd}
+ v(NQI)=0 v(NQV)=0 v(NQD)=0
+ v(xdut.xa.xps.top1)={vdd} v(xdut.xa.xps.top2)={vdd} v(xdut.xa.xps.top3)={vdd}
+ v(xdut.xa.xps.bot1)=0 v(xdut.xa.xps.bot2)=0 v(xdut.xa.xps.bot3)=0

* The sequencer runs as its RTL in Icarus between kit cells (wold_charge_rtl, above): the kit's
* flip-flops, whose ~1 fF nodes needed chgtol 1e-16 and, in the handover at tt 0.35 V, gear
* integration (design notes 8, 32 and 48), are not in the run. pgood's StrongARM and latches still
* want chgtol 1e-15: at ngspice's default (1e-14) pgood's first decision from this start came at
* 0.2 us, before its filtered tap had risen, against 12.9 us at 1e-15 and 1e-16 alike (design note
* 51). The post script still checks the sequencer's outputs against its RTL (seq_faults).
.option chgtol=1e-15 trtol=1

.csparam t_end = {t_end}
.csparam ta = {ta}
.csparam t1 = {t1}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VIN) i(VPIN) v(VOUT) i(VLS) v(xdut.sel) v(xdut.ph_p) v(xdut.ph_s) v(xdut.ph_sb) v(xdut.vmax) v(PG) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls) v(NKA) v(NIPH) v(VCELL)
tran 20n $&t_end uic
* The light-sizing window's figures, for the record.
meas tran p1_iconv avg i(VPIN) from=$&ta to=$&t1
meas tran p1_vcell avg v(VCELL) from=$&ta to=$&t1
meas tran p1_vout avg v(VOUT) from=$&ta to=$&t1
let p2_area = v(NKA)[length(time)-1]
let p2_iph = 1e-6*v(NIPH)[length(time)-1]
print p2_area p2_iph
wrdata steady.dat v(VIN) i(VPIN) v(VOUT) i(VLS) v(xdut.sel) v(xdut.ph_p) v(xdut.ph_s) v(xdut.ph_sb) v(xdut.vmax) v(PG) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls)
.endc
.end
