stress_takeback: terminal voltages of every 1.8 V device through a takeback, Vin 0.45 V, no load
* The takeback bench's circuit and start (benches/takeback.sp) at the stress rows' conditions: the
* whole converter with the bench harness (benches/harness.inc) at {vdd} (0.45 V at the fast
* corner), no load, the input held at {vdd} through 100 Ohm (the cell dark). The sequencer is its
* synthesised transistor netlist (wold_charge): its kit cells are 1.8 V devices of the IP, and a
* takeback resets all of its flops at once. The run starts with VOUT at 3.8 {vdd} (near its no-load
* level), the flying capacitors charged to the input and PG low; the sequencer hands the stage to
* the bench clock, and at tev, after the handover is complete, the bench clock stops, stuck high
* (tb_case 1) or stuck low (2). pgood's missing-clock detector clears PG, the sequencer's
* asynchronous reset drops SEL, SEQ_CLK and RING_STOP together, and the ring takes the stage back.
* Every node voltage from t_save on is written to stress_takeback.raw at every time point of the
* solver (tran's tstart: nothing is stored before it); the run ends t_after after PG has risen
* again on the ring, or at tev + 150 us. scripts/stress.py --takeback reads it: it checks that the
* stage was on the bench clock at tev, that PG fell after tev and that the ring clocked the stage
* after that fall, and prints vdev_max, the largest voltage across any two terminals of any 1.8 V
* MOS device of the IP (the instance XDUT) over the window, with the device.

.include harness.inc
XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge
* The cell dark, its output held at {vdd} through 100 Ohm, as on the stress bench.
XPD VCELL 0 wc_photodiode iph=0 area=1
VHOLD NH 0 {vdd}
RHOLD NH VCELL 100

.param vdd=0.45 iload=0 fclk=250k vref=0.9 tb_case=1
.param clk_on=1
* The event. At ff_hot, 0.45 V PG rises at 8.6 us (the ring's first decisions from VOUT = 1.71 V),
* SEL at 29 us and RING_STOP at 45.0 us (a scratch run of this deck to 100 us); the clock stops at
* tev = 60 us. The window starts 10 us before it, after the handover is complete: the stage on the
* bench clock for 2.5 periods, the stop, the missing-clock detector's trip (~30 us), the reset and
* the ring's return. The post script checks RING_STOP at tev.
.param tev=60u
* The run ends t_after (ten ring periods at ff_hot) after PG's rise again, or at tev + 150 us (the
* missing-clock detector's trip is at most 80 us, row missing_clock_max).
.param t_save={tev - 10u} tend={tev + 150u} t_after=5u
.param stuck_v={tb_case == 1 ? 1.8 : 0}
* The stuck clock: an ideal switch from the clock's input node (behind the harness's 1 kOhm) to the
* stuck level, closed at tev.
VSTL NSTL 0 {stuck_v}
VSTC NSTC 0 pwl(0 0 {tev} 0 {tev + 1n} 1)
SSTK CK0 NSTL NSTC 0 wc_stuck
.model wc_stuck sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
* tev as a node voltage, for the post script.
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
