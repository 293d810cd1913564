startup: wold-charge from 0 V to handover and on, on the start-up ring, then the bench clock
* The circuit, light and run are benches/startup.inc's (see its header). Here the sequencer runs as
* its RTL in Icarus between kit cells (wold_charge_rtl, benches/sequencer_rtl.inc); the restart
* case (R7), where the flops' own power-up state is the point, keeps the transistor netlist
* (benches/restart.sp). The post script checks the sequencer's outputs against its RTL (seq_faults).
.include startup.inc
XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge_rtl
* pgood's StrongARM and latches want chgtol 1e-15 (benches/steady.sp).
.option chgtol=1e-15 trtol=1
.end
