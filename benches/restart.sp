restart: wold-charge's start-up from a brown-out, with the sequencer's transistor netlist (R7)
* The circuit, light and run are benches/startup.inc's (see its header), with restart = 1: the run
* starts at VOUT = 0.6 V with PG, SEL and RING_STOP forced high (VOUT levels), as a brown-out could
* leave them; the power-on reset must clear them and the converter must still start and hand over.
* The sequencer is its synthesised netlist of kit cells here (the other whole-converter benches
* co-simulate its RTL): its flops' state at power-up is what this case is about, and it is the
* check's one whole-converter run of that netlist.
* The kit's flip-flops have ~1 fF nodes that ngspice simulates right only at chgtol 1e-16 and trtol 1
* (docs/design-notes.md, notes 8 and 32); the post script checks the sequencer's outputs against its
* RTL (seq_faults).
.param restart=1
.include startup.inc
XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge
.option chgtol=1e-16 trtol=1
.end
