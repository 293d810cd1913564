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

Figures from the second CI run of this first cut (`make check` in a fresh clone, 2026-12-22,
signoff run of signoff/wold_charge.toml). Every block is simulated from its SPICE schematic
(transistors, the kit's resistors and MIM capacitors, estimated plate parasitics); nothing is
extracted yet. "pass 1" figures are the steady bench's first pass (input held at the stated voltage
through 100 Ohm), printed in its log; they stand where that run's measured pass did not finish
inside its time limit (then 40 minutes, now 100).

| row | condition | limit | figure | source | status |
|---|---|---|---|---|---|
| vout_min | 0.40 V, 1 uA, 250 kHz, every corner | >= 1.20 V | 1.512 V ss_cold (pass 2); 1.505 V tt, 1.353 V ff_hot (pass 1) | schematic | met at ss_cold; tt, ff_hot to be confirmed |
| efficiency | 0.45 V, 1 uA, tt | >= 40 % | 39.2 % (pass 1: 1.697 V out, 9.61 uA in) | schematic | open |
| efficiency (stretch) | same | >= 50 % | as above | schematic | stretch |
| noload_power | 0.45 V, tt | <= 2.8 uW | 2.61 uW (pass 1: 5.79 uA in) | schematic | to be confirmed |
| startup_time | 0.40 V, 0.1 uA | <= 3 ms | none: start-up from 0 V does not work | - | open |
| ripple | 0.40 V, 1 uA, every corner | <= 20 mV | 13.7 mV ss_cold | schematic | met at ss_cold |
| pg_rise | every corner | 1.10 +- 0.05 V | 1.0997 / 1.1006 / 1.1053 V (20 kHz / 250 kHz / 1 MHz), tt; same to 1 mV at ss_cold, ff_hot | schematic | met |
| pg_rise_mismatch | 30 samples at each corner | 1.10 +- 0.05 V | all 90 samples x 3 clocks inside | schematic | met |
| model_agree | 20 kHz, 250 kHz, 2 MHz | <= 8 % | model not built | - | open |
| stress | 0.45 V, no load, ff_hot | <= 1.95 V | not run (see pending) | - | open |
| function_tt | 0.35 V, 1 uA, tt | >= 1.20 V | 1.312 V (pass 1) | schematic | to be confirmed |
| function_all | 0.35 V, 0.1 uA, from 0 V | held | none | - | open |
| ring_start | 0.35 V, every corner | >= 90 % swing | 105.7 / 111.9 / 103.1 % (tt / ss_cold / ff_hot); 188 / 26 / 645 kHz | schematic | met |
| dead_time (project) | 0.40 V, 1 uA | >= 5 ns | 12.4 ns ss_cold | schematic | met at ss_cold |
| pg_fall (project) | every corner | <= 1.00 V | 0.966 / 0.968 / 0.966 V | schematic | met |
| por_release (project) | every corner | 0.8-1.0 V | 0.907 / 0.901 / 0.897 V | schematic | met |
| pgood_current (project) | VOUT 1.5 V, 250 kHz | <= 170 nA | 111 / 104 / 124 nA | schematic | met |
| selector_drop (project) | 0.35 V, VOUT ramp | <= 30 mV | 46 / 24.9 / 51 mV | schematic | open |
| seq_bench, seq_reset, flow_* | - | - | not built | - | open |

signoff/pending lists every open row with its reason.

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
| docs/ | review table of findings R1-R14 (review.md), design notes (design-notes.md) |
| doc/design_review.rst | the second plan review's four cases and what became of each |

## Run times

Measured in the second CI run of this first cut on 8 cores (minutes a run, from the run
folders' file times; the runs of a bench go side by side):

| bench | runs | minutes a run |
|---|---|---|
| steady | 6 (rows at 5 conditions) | ~40 (two passes, 0.75 ms simulated, tight tolerances for the sequencer's flip-flops) |
| pgood | 93 (3 corners, 90 mismatch samples) | 0.3 |
| por | 3 | 0.2 |
| ring | 3 | 1-2 |
| selector | 3 | 1-2 |

The whole of `make check` takes about an hour, set by the steady runs; the 30-minute aim is
not met yet. startup and stress are not listed (signoff/pending).
