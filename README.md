# wold-charge

wold-charge is a 1:4 series-parallel switched-capacitor boost converter on SKY130 (sky130A,
transistor level). It lifts one on-chip photodiode cell of 0.35-0.45 V to an always-on rail of at
least 1.20 V for a harvesting microcontroller's retention domain. It ports the 180 nm double-poly
design and cascaded loss model of "Switched-Capacitor Boost Converter Design and Modeling for
Indoor Optical Energy Harvesting with Integrated Photodiodes" (Sections II-B and IV-B) to MIM
capacitors, low-threshold switches and output-powered gate drive: the gate drivers run from
VMAX = max(VIN, VOUT), chosen by a cross-coupled PMOS selector, and an input-powered ring
oscillator clocks the stage until a sequencer hands it over to the 250 kHz bench clock.

This is a first cut: the whole circuit at transistor level, judged at the typical corner.
Start-up from 0 V does not work yet; see "Results" and signoff/pending.

## Block diagram

```
            photodiode (bench)                                   load (bench)
                 |VIN                                          VOUT|  Iload || 400 pF MIM
   +-------------+-----------------------------------------------+---------+
   |             |                                               |
   |   ring_osc (VIN) --RING--> clock_gen (VMAX)                 |
   |      ^ STOP                 | selector: VMAX = max(VIN,VOUT)|
   |      |                      | level shift RING -> RING_LS   |
   |      |              SEQ_CLK>| mux: SEL ? SEQ_CLK : RING_LS  |
   |      |                  SEL>| non-overlap 3-phase, drivers  |
   |      |                      |  kicked by VIN until handover |
   |      |                      +--PH_P, PH_S, PH_SB--> power_stage: 3 x 270 pF, 405 pF C_IN, 11 switches
   |      |                      +--CLK_ST (stage clock)-+        |
   |      |                      +--RING_LS-----+        |        |
   |   sequencer (VOUT, sky130_fd_sc_hd) <------+        v        |
   |      RING_STOP, SEL, SEQ_CLK  <--PG-- pgood (VOUT): divider, StrongARM, POR
   |      <-- BENCH_CLK 250 kHz (VOUT levels)            <-- VREF 0.90 V (bench)
   +--------------------------------------------------------------------------+
```

## Results

RESULTS_TABLE

## What the project needs, and how to run it

- `signoff`, the project's sign-off tool (on this kind of machine at /usr/local/bin/signoff), with
  ngspice, Yosys (read_slang built in), Icarus Verilog and the sky130A kit under $PDK_ROOT.
  Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  failed is listed, with its reason, in signoff/pending.
- Python 3 with the packages in requirements.txt (numpy, pytest).

Build everything and run the main bench at one corner (while designing):

    make
    signoff sim signoff/wold_charge.toml steady --corner tt

Run the tests (the project's test command; CI runs it through .ci/run):

    make check

`make check` builds the sequencer netlist, runs the Python tests (tests/) and then
`signoff run` whole on each configuration in signoff/.

## Layout of the repository

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: power_stage, clock_gen, ring_osc, pgood, and the top wold_charge |
| rtl/sequencer.sv | the clock-handover sequencer; `make seq-netlist` synthesises it to sky130_fd_sc_hd cells and writes build/sequencer/sequencer.spice (scripts/seq2spice.py) |
| benches/ | plain ngspice decks: steady, startup, pgood, por, ring, stress; photodiode.inc (bench cell and load) |
| scripts/ | the benches' post scripts (steady_post.py, startup_post.py, stress.py) and the netlist writer |
| tests/ | pytest tests of the project's own measurements and generator; inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits copy, and the open items (pending) |
| docs/ | review table (review.md), design notes (design-notes.md) |

## Run times

RUNTIME_TABLE
