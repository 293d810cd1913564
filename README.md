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
Start-up from 0 V works at typical on the whole circuit; at the slow and fast corners it is open,
as are efficiency and no-load power; see "Results" and signoff/pending.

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
   |      |                      +--PH_P, PH_S, PH_SB--> power_stage: 3 x 270 pF, 405 pF C_IN, 11 switches,
   |      |                      |                       4 PMOS start-up helpers
   |      |                      +--CLK_ST (stage clock)-+        |
   |      |                      +--RING_LS-----+        |        |
   |   sequencer (VOUT, sky130_fd_sc_hd) <------+        v        |
   |      RING_STOP, SEL, SEQ_CLK  <--PG-- pgood (VOUT): divider, StrongARM, POR
   |      <-- BENCH_CLK 250 kHz (VOUT levels)            <-- VREF 0.90 V (bench)
   +--------------------------------------------------------------------------+
```

## Results

Figures from the CI run of commit 8cd6e68 (`.ci/run` in a fresh clone with an empty HOME,
2026-12-23: `make check`, then `signoff run` of signoff/wold_charge.toml); the commit after it
changed only documents, comments, signoff/pending and the start-up bench's time limit (110 to 80 minutes;
its longest run took 55). Every block is simulated from its SPICE schematic
(transistors, the kit's resistors and MIM capacitors, estimated plate parasitics); nothing is
extracted yet. Corners: tt (27 C), ss_cold (ss, 0 C, res high, cap low), ff_hot (ff, 70 C, res
low, cap high).

Since then the stage is drawn (layout/power_stage.py) and its schematic has lost the estimated
plate capacitors, which extraction replaces. signoff/wold_charge.toml does not yet give the stage
its layout, so until it does, the converter's benches simulate a stage with no plate parasitic
(optimistic); the table below is from before that change. The drawn stage alone
(`signoff run signoff/power_stage.toml`, commit bc2fd2c, SIGNOFF PASS): mean VOUT 1.525 / 1.516 /
1.530 V at 0.40 V in, 1 uA, 250 kHz with bench phases on a stiff 1.6 V VMAX (limit 1.20 V);
bottom plate to VSS 0.689-0.692 % of C_ST and top plate 0.12-0.15 % (R11 budget 0.70 % for both;
docs/design-notes.md, "Bottom-plate parasitic above the estimate").

| row | condition | limit | figure (tt / ss_cold / ff_hot) | source | status |
|---|---|---|---|---|---|
| vout_min | 0.40 V, 1 uA, 250 kHz | >= 1.20 V | 1.514 / 1.512 / no value (VIN 391.8 mV, 8 mV off) | schematic | open at ff_hot |
| efficiency | 0.45 V, 1 uA, tt | >= 40 % | 37.9 % (1.705 V out, 4.50 uW in) | schematic | open |
| efficiency (stretch) | same | >= 50 % | 37.9 % | schematic | stretch |
| noload_power | 0.45 V, tt | <= 2.8 uW | 2.810 uW | schematic | open |
| startup_time | 0.40 V, 0.1 uA, from 0 V | <= 3 ms | 0.240 ms (tt; PG held 1 ms after); ss_cold: no figure (the bench's light sat 107 mV high); ff_hot: no handover, the light sat 171 mV low (VIN 0.230 V) | schematic | met at tt; open (bench light, design note 14) |
| ripple | 0.40 V, 1 uA | <= 20 mV | 14.1 / 16.5 / no value | schematic | open at ff_hot |
| pg_rise | 4 kHz / 250 kHz / 1 MHz clock | 1.10 +- 0.05 V | 1.0997 / 1.1006 / 1.1053 V at tt; ss_cold and ff_hot within 1 mV of these | schematic | met |
| pg_rise_mismatch | 30 samples at each corner, three clocks | 1.10 +- 0.05 V | all 279 values (93 runs x 3 clocks) 1.0907-1.1113 V | schematic | met |
| model_agree | 20 kHz, 250 kHz, 2 MHz | <= 8 % | model not built | - | open |
| stress | 0.45 V, no load, ff_hot, from 0 V | <= 1.95 V | 1.800 V on the bench's own clock inverter (its input driven while VOUT is still 0); 1.738 V the largest on the IP's 564 devices (a pgood PMOS, near steady VOUT) | schematic | met |
| function_tt | 0.35 V, 1 uA, tt | >= 1.20 V | 1.321 V (45.8 % efficiency) | schematic | met |
| function_all | 0.35 V, 0.1 uA, from 0 V | PG held | held at tt (handover 0.621 ms, VOUT 1.344 V 1 ms later); ff_hot: no handover, the light sat 171 mV low; ss_cold: no figure, the light sat 107 mV high | schematic | met at tt; open (bench light, design note 14) |
| ring_start | 0.35 V | >= 90 % swing | 104.9 / 111.8 / 100.9 %; 40.6 / 5.9 / 119.5 kHz | schematic | met |
| dead_time (project) | 0.40 V, 1 uA | >= 5 ns | 16.0 / 16.2 ns / no value | schematic | open at ff_hot |
| pg_fall (project) | every corner | <= 1.00 V | 0.966 / 0.968 / 0.966 V | schematic | met |
| por_release (project) | every corner | 0.8-1.0 V | 0.907 / 0.901 / 0.897 V | schematic | met |
| pgood_current (project) | VOUT 1.5 V, 250 kHz | <= 170 nA | 111 / 104 / 124 nA | schematic | met |
| selector_drop (project) | 0.35 V, VOUT ramp, 400 pF on VOUT | <= 30 mV | 8.4 / 9.4 / 11.7 mV | schematic | met |
| seq_bench, seq_reset, flow_* | - | - | not built | - | open |

The start-up bench sizes its stiff light from the diode's saturation current at 27 C, which
ngspice scales with temperature: at ss_cold and ff_hot the cell did not sit at the stated voltage,
so those start-up figures say nothing about the circuit yet (design note 14, signoff/pending).
Scratch start-up runs with the input held through 100 Ohm (design note 12) reached 1.10 V at
0.165 ms (tt, 0.40 V), 0.474 ms (tt, 0.35 V), 1.11 ms (ss 0 C, 0.40 V) and 0.045 ms (ff 70 C,
0.45 V), and did not start at 0.35 V at ss 0 C or ff 70 C.

At ff_hot the steady bench gives no figure: the stage draws ~20 uA at 0.40 V, VIN swings ~70 mV
peak to peak on C_IN at each phase, and the light sized from pass 1 leaves the time average of VIN
8 mV low (the bench checks it to 5 mV, R10). signoff/pending lists every open row with its reason.

## What the project needs, and how to run it

- `signoff`, the project's sign-off tool (on this kind of machine at /usr/local/bin/signoff), with
  ngspice, Yosys (read_slang built in), Icarus Verilog and the sky130A kit under $PDK_ROOT.
  Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  failed is listed, with its reason, in signoff/pending.
- Python 3 with the packages in requirements.txt (numpy, pytest).

Build everything and run the main bench at one corner (while designing):

    make
    signoff sim signoff/wold_charge.toml steady --corner tt

Draw the power stage and sign it off alone (a few seconds for DRC, LVS and extraction, and three
stage runs of about 10 s each):

    make layout
    signoff run signoff/power_stage.toml

Run the tests (the project's test command; CI runs it through .ci/run):

    make check

`make check` builds the sequencer netlist, runs the Python tests (tests/) and then
`signoff run` whole on each configuration in signoff/.

## Layout of the repository

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: power_stage, clock_gen, ring_osc, pgood, and the top wold_charge |
| rtl/sequencer.sv | the clock-handover sequencer; `make seq-netlist` synthesises it to sky130_fd_sc_hd cells and writes build/sequencer/sequencer.spice (scripts/seq2spice.py) |
| benches/ | plain ngspice decks: steady, startup, pgood, por, ring, selector, stress; photodiode.inc (bench cell and load) |
| scripts/ | the benches' post scripts (steady_post.py, startup_post.py, stress.py) and the netlist writer |
| tests/ | pytest tests of the project's own measurements and generator; inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits copy, and the open items (pending); power_stage.toml signs off the drawn stage alone |
| layout/power_stage.py | the power stage's layout, one klayout.db script (`make layout` writes build/layout/power_stage.gds): C1..C3 and C_IN as arrays of 61.1 um MIM units on merged metal3 plates, switches in their wells under the capacitors, metal4/metal5 straps |
| signoff/power_stage.toml | the drawn stage: DRC (KLayout and Magic), LVS, Magic C extraction, and the stage bench at tt, ss_cold, ff_hot; its planted layout fault |
| benches/power_stage.sp | the stage alone: bench phases from kit inverters on a stiff 1.6 V VMAX, 0.40 V through 100 Ohm, 1 uA and 400 pF (figure stage.vout) |
| scripts/cpratio.py | bottom-plate ratio Cp/C_ST of each flying capacitor from the extracted stage (command bench cpratio; tests in tests/test_cpratio.py) |
| scripts/layout_png.py | the layout picture docs/power_stage_layout.png (`make layout-png`) |
| tests/faults/ | planted faults (patches for `patch -p1`): bottom_strap_no_via.patch, caught by LVS |
| docs/ | review table of findings R1-R14 (review.md), design notes (design-notes.md), the stage's layout picture (power_stage_layout.png) |
| doc/design_review.rst | the second plan review's four cases and what became of each |

## Run times

Measured in the CI run named under "Results", on 8 cores (minutes a run, from the run folders'
file times; signoff runs up to eight side by side):

| bench | runs | minutes a run |
|---|---|---|
| startup | 6 (2 rows x 3 corners) | 9-15 where start-up stalls at ff_hot (to the cap); 49-52 with a handover at tt (then 1 ms on the bench clock); 51-55 at ss_cold (the bench's light sat high there, design note 14) |
| steady | 6 (rows at 5 conditions) | 34-37 (two passes, 0.75 ms simulated) |
| stress | 1 | 34 (0.6 ms from 0 V; a 0.5 GB raw file on a 20 ns grid) |
| pgood | 93 (3 corners, 90 mismatch samples) | 0.2-0.5 |
| por | 3 | 0.2 |
| ring | 3 | 0.7-1.2 |
| selector | 3 | 0.6-1.0 |

Every run that holds the sequencer uses `.option chgtol=1e-18 trtol=1`, which the kit's
flip-flops need (design note 8) and which costs about six times the run time. The whole of
`.ci/run` took about 98 minutes (the spec check 90, 5415 s): the 30-minute aim is not met.
