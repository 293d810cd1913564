stress: terminal voltages of every 1.8 V device, Vin 0.45 V, no load, from 0 V to steady state
* The steady bench's circuit (benches/harness.inc) at {vdd} (0.45 V at the fast corner), no load,
* every node at 0 V at t = 0: the ring starts the stage with its gates kicked above VMAX, the
* sequencer hands over to the bench clock, and VOUT rises to its no-load level. Every node voltage
* is written to stress.raw on a 20 ns grid (.option interp; with every solver point the file would
* run to gigabytes); scripts/stress.py reads it with the netlist and prints vdev_max, the largest
* voltage across any two terminals of any 1.8 V MOS device of the IP (the instance XDUT; the
* bench's own clock inverters are not the IP), and names that device and terminal pair.
* Excursions shorter than the grid are not seen. 0.4 ms: at ff_hot the handover comes within
* ~0.1 ms of light-on and VOUT then settles with R_o C_L ~ 18 us, so the last 0.2 ms are the
* no-load steady state (0.6 ms before; the README's run-time table gives the cost).

.include harness.inc

.param vdd=0.45 iload=0 fclk=250k vref=0.9
* The cell's output held at {vdd} through 100 Ohm (no light sizing: the row is about voltages).
.param pd_iph=0 pd_area=1 rhold=100
* The bench clock runs (1) or is absent from power-up (0): benches/harness.inc.
.param clk_on=1

.ic v(PG)=0

* The kit's flip-flops in the sequencer need tight tolerances (docs/design-notes.md, note 8).
.option chgtol=1e-16 trtol=1 interp

.control
set num_threads=1
save all
tran 20n 400u uic
write stress.raw
.endc
.end
