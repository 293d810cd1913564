stress: terminal voltages of every 1.8 V device, Vin 0.45 V, no load, from 0 V to steady state
* The steady bench's circuit at {vdd} (0.45 V at the fast corner), no load, every node at 0 V at
* t = 0: the ring starts the stage with its gates kicked above VMAX, the sequencer hands over to
* the bench clock, and VOUT rises to its no-load level. Every node voltage is written to
* stress.raw on a 20 ns grid (.option interp; with every solver point the file would run to
* gigabytes); scripts/stress.py reads it with the netlist and prints vdev_max, the largest voltage
* across any two terminals of any 1.8 V MOS device. Excursions shorter than the grid are not seen.

.include ../cells/wold_charge.spice
.include photodiode.inc

.param vdd=0.45 iload=0 fclk=250k vref=0.9

* The cell's output held at {vdd} through 100 Ohm (no light sizing: the row is about voltages).
XPD VCELL 0 wc_photodiode iph=0 area=1
VHOLD NH 0 {vdd}
RHOLD NH VCELL 100
VPIN VCELL VIN 0

XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge

VREF VR 0 {vref}
RREF VR VREFP 1k

VCK CKS 0 pulse(0 1.8 {0.25/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
RCK CKS CK0 1k
XCK1 CK0 0 0 VOUT VOUT CK1 sky130_fd_sc_hd__inv_1
XCK2 CK1 0 0 VOUT VOUT BENCH_CLK sky130_fd_sc_hd__inv_4

VLS VOUT NLD 0
XLD NLD 0 wc_load iload={iload}
XCL VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06

.ic v(PG)=0

* The kit's flip-flops in the sequencer need tight tolerances (docs/design-notes.md, note 8).
.option chgtol=1e-18 trtol=1 interp

.control
set num_threads=1
save all
tran 20n 600u uic
write stress.raw
.endc
.end
