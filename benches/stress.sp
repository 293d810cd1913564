stress: terminal voltages of every 1.8 V device, Vin 0.45 V, no load, from 0 V to steady state
* The steady bench's circuit (benches/harness.inc) at {vdd} (0.45 V at the fast corner), no load,
* every node at 0 V at t = 0: the ring starts the stage with its gates kicked above VMAX, the
* sequencer hands over to the bench clock, and VOUT rises to its no-load level. Every node voltage
* is written to stress.raw at every time point of the solver (no .option interp: a kick of a few ns
* at a logic edge lies between the points of any output grid); scripts/stress.py reads it with the
* netlist and prints vdev_max, the largest voltage across any two terminals of any 1.8 V MOS device
* of the IP (the instance XDUT; the bench's own clock inverters are not the IP), and names that
* device and terminal pair. The sequencer runs as its RTL between kit cells (wold_charge_rtl,
* benches/sequencer_rtl.inc), whose output cells give SEQ_CLK, SEL and RING_STOP the netlist's own
* edges: its receivers and output cells are judged, its flops are not in the run; every pin of it
* sits between VSS and VOUT or VMAX, which the run does write (benches/stress_takeback.sp reads its
* transistor netlist through a takeback). With the bench clock (clk_on 1) the
* run lasts 0.3 ms: at ff_hot the handover comes within ~0.1 ms of light-on and VOUT then settles
* with R_o C_L ~ 18 us on the bench clock, 10 R_o C_L by 0.28 ms (0.4 ms, and 0.6 ms before it, cost
* more: design note 48). With the bench clock absent (clk_on 0) the stage stays on the ring, whose
* fast mode (from POR_OK's rise) runs at ~2 MHz at ff_hot: the run ends n_ring ring periods after
* POR_OK rises (the control block counts RING_LS's rising edges), ~18 R_o C_L of the ring (R_o C_L =
* 3 C_L / (C_ST f) ~ 4.4 ring periods), or at the cap of 0.4 ms. (With 40 periods, at ff_hot, the
* largest voltage, 1.9329 V, came 0.3 us before the end, on VOUT through pgood's arm latch: design
* note 48.)

.include harness.inc
XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge_rtl
* The cell dark, its output held at {vdd} through 100 Ohm (no light sizing: the row is about
* voltages).
XPD VCELL 0 wc_photodiode iph=0 area=1
VHOLD NH 0 {vdd}
RHOLD NH VCELL 100

.param vdd=0.45 iload=0 fclk=250k vref=0.9
* The bench clock runs (1) or is absent from power-up (0): benches/harness.inc.
.param clk_on=1

.ic v(PG)=0

* pgood's StrongARM and latches want chgtol 1e-15 (benches/steady.sp).
.option chgtol=1e-15 trtol=1

.param n_ring=80
.csparam clk_run = {clk_on}
.csparam n_ring = {n_ring}
.csparam t_cap = {clk_on > 0.5 ? 300u : 400u}

.control
set num_threads=1
save all
if clk_run gt 0.5
  tran 20n $&t_cap uic
else
  stop when v(xdut.por_ok) > 0.6
  tran 20n $&t_cap uic
* count RING_LS's rising edges (through VMAX / 2) after POR_OK's rise, 5 us at a time
  let t_por = time[length(time)-1]
  let t_now = t_por
  let n_up = 0
* at most the cap in 5 us steps: a run that stops (no time vector) ends the loop too
  let n_it = 0
  let n_itmax = t_cap/5e-6 + 2
  while n_up lt n_ring
    if t_now ge t_cap
      break
    end
    let n_it = n_it + 1
    if n_it gt n_itmax
      break
    end
    let t_next = t_now + 5e-6
    delete all
    stop when time > $&t_next
    resume
    let t_now = time[length(time)-1]
    let hi = v(xdut.ring_ls) gt 0.5*v(xdut.vmax)
    let nn1 = length(hi) - 1
    let nn2 = length(hi) - 2
    let up = hi[1,$&nn1] - hi[0,$&nn2]
    let aft = time[1,$&nn1] gt t_por
    let n_up = mean((up gt 0.5) * aft) * nn1
  end
  print t_por t_now n_up
end
write stress.raw
.endc
.end
