stress_takeback: terminal voltages of every 1.8 V device through a handover and a takeback, Vin 0.45 V, no load
* The takeback bench's circuit (benches/takeback.sp) at the stress rows' conditions: the whole
* converter with the bench harness (benches/harness.inc) at {vdd} (0.45 V at the fast corner), no
* load, the input held at {vdd} through 100 Ohm (the cell dark). The sequencer is its synthesised
* transistor netlist (wold_charge): its kit cells are 1.8 V devices of the IP, clocked through the
* handover at VOUT near the ring's no-load level, and a takeback resets all of them at once.
* The run starts with VOUT at 3.8 {vdd} (near the ring's no-load level), the flying capacitors
* charged to the input, PG low and no bench clock (held low): the ring runs the stage and PG rises.
* At t_clk the bench clock starts and the sequencer hands the stage to it; at tev, after the
* handover is complete, the bench clock stops, stuck high (tb_case 1) or stuck low (2).
* pgood's missing-clock detector clears PG, the sequencer's asynchronous reset drops SEL, SEQ_CLK
* and RING_STOP together, and the ring takes the stage back.
* Every node voltage from t_save (10 us before t_clk) on is written to stress_takeback.raw at every
* time point of the solver (tran's tstart: nothing is stored before it); the run ends t_after after
* PG has risen again on the ring, or at tev + 150 us. scripts/stress.py --takeback reads it: it
* checks that the stage was on the ring with PG high when the bench clock started, on the bench
* clock at tev, that PG fell after tev and that the ring clocked the stage after that fall. It
* prints vdev_handover, the largest voltage across any two terminals of any 1.8 V MOS device of
* the IP (the instance XDUT) before tev (the handover: the count, SEL, SEQ_CLK, RING_STOP and the
* clock hold), and vdev_max, the same from 10 us before tev to the end (the takeback), each with
* its device.

.include harness.inc
XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge
* The cell dark, its output held at {vdd} through 100 Ohm, as on the stress bench.
XPD VCELL 0 wc_photodiode iph=0 area=1
VHOLD NH 0 {vdd}
RHOLD NH VCELL 100

.param vdd=0.45 iload=0 fclk=250k vref=0.9 tb_case=1
* The harness's bench clock runs from t = 0 (its first rising edge at 1 us, then every 4 us); a
* switch holds its input low until t_clk, at the start of a low half-period, so that the first
* edge is a whole rising edge at t_clk + 1 us.
.param clk_on=1
* The events. At ff_hot, 0.45 V PG rises at 8.6 us (the ring's first decisions from VOUT = 1.71 V)
* and the bench clock starts at t_clk = 12 us: its 6th rising edge releases the count (33 us), SEL
* takes it on the next ring edge, en two falling edges later (39 us), RING_STOP three rising edges
* after that (49 us) and the hold at the next falling edge (51 us). The clock stops at tev = 64 us,
* the stage on the bench clock for 3.75 periods. The post script checks RING_STOP at t_clk and tev.
.param t_clk=12u tev=64u
* The run ends t_after (ten ring periods at ff_hot) after PG's rise again, or at tev + 150 us (the
* missing-clock detector's trip is at most 80 us, row missing_clock_max).
.param t_save={t_clk - 10u} tend={tev + 150u} t_after=5u
.param stuck_v={tb_case == 1 ? 1.8 : 0}
* The stuck clock: an ideal switch from the clock's input node (behind the harness's 1 kOhm) to the
* stuck level, closed at tev.
VSTL NSTL 0 {stuck_v}
VSTC NSTC 0 pwl(0 0 {tev} 0 {tev + 1n} 1)
SSTK CK0 NSTL NSTC 0 wc_stuck
.model wc_stuck sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
* The held clock: an ideal switch from the clock's input node to ground, open from t_clk.
VHLC NHLC 0 pwl(0 1 {t_clk} 1 {t_clk + 1n} 0)
SHLD CK0 0 NHLC 0 wc_stuck
* t_clk and tev as node voltages, for the post script.
VTCL NTCLK 0 {t_clk}
VTEV NTEV 0 {tev}

.ic v(VOUT)={3.8*vdd} v(xdut.vmax)={3.8*vdd} v(VIN)={vdd} v(VCELL)={vdd} v(PG)=0
+ v(xdut.xa.xps.top1)={vdd} v(xdut.xa.xps.top2)={vdd} v(xdut.xa.xps.top3)={vdd}
+ v(xdut.xa.xps.bot1)=0 v(xdut.xa.xps.bot2)=0 v(xdut.xa.xps.bot3)=0

* The kit's flip-flops have ~1 fF nodes that ngspice simulates right only at chgtol 1e-16 and trtol 1
* (docs/design-notes.md, notes 8 and 32).
.option chgtol=1e-16 trtol=1
.csparam t_end = {tend}
.csparam t_save = {t_save}
.csparam t_after = {t_after}
.csparam t_ev = {tev}

.control
set num_threads=1
save all
stop when v(PG) < 0.3 when time > $&t_ev
tran 20n $&t_end $&t_save uic
* From PG's fall: on until PG has risen again, then t_after more (or to t_end).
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
write stress_takeback.raw
.endc
.end
