takeback: wold-charge gives the stage back to the ring: bench clock stuck high, stuck low, load step
* The whole circuit (the four analog blocks at transistor level, the sequencer's RTL co-simulated
* between kit cells: wold_charge_rtl, benches/sequencer_rtl.inc) with the bench harness
* (benches/harness.inc), after the handover (review finding R6). The run starts as the steady
* bench's first pass: VOUT at 3.75 {vdd}, the flying capacitors charged to the input, PG low, the
* input held at {vdd} through 100 Ohm (the cell dark: the takeback is the clock path's, not the
* light's). The sequencer hands the stage to the bench clock; at tev, well after RING_STOP has risen
* (the post script checks it), one event, tb_case:
*   1  the bench clock stops, stuck high (a switch pulls the clock's input to 1.8 V);
*   2  the bench clock stops, stuck low;
*   3  a load step: istep more load for tstep, which pulls VOUT below PG's falling threshold
*      (0.967 V) while the bench clock runs on.
* In cases 1 and 2 pgood's missing-clock detector must clear PG; in case 3 its comparator must. The
* sequencer's reset then clears SEL, SEQ_CLK and RING_STOP at once and the ring takes the stage
* back. scripts/takeback_post.py prints when PG falls, when the ring restarts, the least VOUT after
* the event and whether PG rises again, and checks the sequencer's outputs before and after the
* takeback (see its header). The run ends 10 us after PG rises again, or at tev + 150 us.
* Case 0 (row ring_hold) has no event and no bench clock: clk_on is 0, so the clock is absent from
* power-up and the ring alone clocks the stage from VOUT = 3.75 {vdd}, PG low, until n_hold rising
* RING_LS edges after PG's rise (the control block counts them), or the cap thold; the post script
* prints the least VOUT over the settled window (the last 20 ring periods), VOUT's slope over it,
* and whether PG held over it.

.include harness.inc
XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge_rtl
* The cell dark, its output held at {vdd} through 100 Ohm.
XPD VCELL 0 wc_photodiode iph=0 area=1
VHOLD NH 0 {vdd}
RHOLD NH VCELL 100

* Conditions (signoff sets vdd, iload, fclk, vref and tb_case; these are defaults).
.param vdd=0.40 iload=1u fclk=250k vref=0.9 tb_case=1
* The bench clock runs (1) or is absent from power-up (0): benches/harness.inc.
.param clk_on={tb_case == 0 ? 0 : 1}
* The event: 100 us is well after the handover from 1.5 V (RING_STOP rose at 41 us at tt; the
* post script checks it); the step: 14 uA more for 80 us, four times R_o C_L: the stage on the bench
* clock (R_o ~ 50 kOhm seen from the output, tt) settles VOUT near 0.8-0.9 V, below the falling
* threshold for tens of pgood's decisions (8 uA for 100 us took it only to 1.107 V, and 13 uA for
* 40 us below 0.967 V for ~8 us, within the divider tap's lag: PG held in both, tt).
.param tev=100u istep=14u tstep=80u
* The run ends at tev + 150 us at the latest: with the ring's fast mode (once POR_OK is high) the
* figures all fall well inside that. Clock stuck high at ss 0 C: PG fell at tev + 36.8 us, the ring's first
* edge came at 44.0 us, PG rose again at 49.1 us (the ring's first rising edge after it), and the
* least VOUT (1.377 V) came at 49.1 us; from there to tev + 270 us VOUT stayed within 1.386-1.414 V
* on the ring (`signoff sim signoff/wold_charge.toml takeback --corner ss_cold --at vdd=0.40
* --at iload=1e-6 --at tb_case=1`, commit 65c76a5, run to tev + 270 us). The rest of the tail
* only cost time.
* Case 3 (a step of 15 times the rated load) takes VOUT to near 0 V, and with the rated 1 uA still
* drawn the start-up path then relaxed between ~0.08 and ~0.48 V without PG (tt, a scratch run to
* tev + 700 us; design note 52): PG's return there is open (signoff/pending), and a longer cap
* would only cost time.
.param tend={tev + 150u}
* The run ends t_after once PG has risen again (it stops at tend if PG never falls or never rises
* again): the least VOUT comes by that rise (at ss 0 C at the rise itself, above), and from there
* the ring holds the rail (row ring_hold). In case 3 PG rises again only once the step has ended.
.param t_after=10u
* Case 0: 50 ring periods after PG's rise, the last 20 the settled window. The ring's rate after
* POR_OK spans 33 kHz (ss_cold) to 1.4 MHz (ff_hot), so the run is counted in its periods: the
* stage on the ring settles with R_o C_L = 3 C_L / (C_ST f) ~ 4.4 ring periods (400 pF), so the
* window starts ~7 R_o C_L after PG's rise (and more after the start: PG rises on the ring's
* decisions from VOUT = 1.5 V). 400 us, as first run, was 13 periods at ss_cold and 560 at ff_hot.
* The cap (2.5 ms) is 75 periods at ss_cold.
.param thold=2.5m n_hold=50
.param stuck_v={tb_case == 1 ? 1.8 : 0} stuck_on={(tb_case == 1 || tb_case == 2) ? 1 : 0}
.param step_a={tb_case == 3 ? istep : 0}

* The stuck clock: an ideal switch from the clock's input node (behind the harness's 1 kOhm) to the
* stuck level, closed at tev in cases 1 and 2.
VSTL NSTL 0 {stuck_v}
VSTC NSTC 0 pwl(0 0 {tev} 0 {tev + 1n} {stuck_on})
SSTK CK0 NSTL NSTC 0 wc_stuck
.model wc_stuck sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
* The load step, beside the domain's own load and like it fading out below 0.2 V (an ideal step
* sink pulled VOUT to -0.09 V, forward-biasing the IP's junctions to ground: no load does that).
VSTP NSTP 0 pwl(0 0 {tev} 0 {tev + 10n} 1 {tev + tstep} 1 {tev + tstep + 10n} 0)
BSTP VOUT 0 I = {step_a}*v(NSTP)*min(1, max(v(VOUT), 0)/0.2)
* tev as a node voltage, for the post script.
VTEV NTEV 0 {tev}

.ic v(VOUT)={3.75*vdd} v(xdut.vmax)={3.75*vdd} v(VIN)={vdd} v(VCELL)={vdd} v(PG)=0
+ v(xdut.xa.xps.top1)={vdd} v(xdut.xa.xps.top2)={vdd} v(xdut.xa.xps.top3)={vdd}
+ v(xdut.xa.xps.bot1)=0 v(xdut.xa.xps.bot2)=0 v(xdut.xa.xps.bot3)=0

* chgtol 1e-16 and trtol 1: this bench is about pgood's latches (R18), and at 1e-15 their Q and XL
* nodes flipped together in one 4.7 ns step with every input steady (ss 0 C, case 1, design note
* 52). The kit's flip-flops, which needed 1e-16 to 1e-18 and a 4 ns step here (design notes 8, 32
* and 41), are not in the run.
.option chgtol=1e-16 trtol=1
.csparam t_end = {tb_case == 0 ? thold : tend}
.csparam tbc = {tb_case}
.csparam n_hold = {n_hold}
.csparam t_pre = {tev - 1u}
.csparam t_after = {t_after}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(PG) v(xdut.sel) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls) v(xdut.vmax) v(NTEV)
stop when v(PG) > 0.95
tran 20n $&t_end uic
* Case 0 runs on to its end; SEL, SEQ_CLK or RING_STOP rising would count against pg_held.
if tbc eq 0
* count RING_LS's rising edges (through VMAX / 2) after PG's rise, 10 us at a time
  let t_pg = time[length(time)-1]
  let t_now = t_pg
  let n_up = 0
* at most the run's length in 10 us steps: a run that stops (no time vector) ends the loop too
  let n_it = 0
  let n_itmax = t_end/10e-6 + 2
  while n_up lt n_hold
    if t_now ge t_end
      break
    end
    let n_it = n_it + 1
    if n_it gt n_itmax
      break
    end
    let t_next = t_now + 10e-6
    delete all
    stop when time > $&t_next
    resume
    let t_now = time[length(time)-1]
    let hi = v(xdut.ring_ls) gt 0.5*v(xdut.vmax)
    let nn1 = length(hi) - 1
    let nn2 = length(hi) - 2
    let up = hi[1,$&nn1] - hi[0,$&nn2]
    let aft = time[1,$&nn1] gt t_pg
    let n_up = mean((up gt 0.5) * aft) * nn1
  end
  print t_pg t_now n_up
else
  if time[length(time)-1] lt t_pre
    delete all
    stop when time > $&t_pre
    resume
  end
* From tev: on until PG has fallen and risen again, then t_after more (or to t_end).
  delete all
  stop when v(PG) < 0.3
  resume
  if time[length(time)-1] lt t_end
    delete all
    stop when v(PG) > 0.95
    resume
  end
  if time[length(time)-1] lt t_end
    let t_tail = time[length(time)-1] + t_after
    delete all
    stop when time > $&t_tail
    resume
  end
end
wrdata takeback.dat v(VOUT) v(PG) v(xdut.sel) v(xdut.seq_clk) v(xdut.ring_stop) v(BENCH_CLK) v(xdut.ring_ls) v(xdut.vmax) v(NTEV)
.endc

.end
