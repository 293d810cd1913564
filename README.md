# wold-charge

wold-charge is a 1:4 series-parallel switched-capacitor boost converter on SKY130 (sky130A,
transistor level). It lifts one on-chip photodiode cell of 0.35-0.45 V to an always-on rail of at
least 1.20 V for a harvesting microcontroller's retention domain. It ports the 180 nm double-poly
design and cascaded loss model of "Switched-Capacitor Boost Converter Design and Modeling for
Indoor Optical Energy Harvesting with Integrated Photodiodes" (Sections II-B and IV-B) to MIM
capacitors, low-threshold switches and output-powered gate drive: the gate drivers run from
VMAX = max(VIN, VOUT), chosen by a cross-coupled PMOS selector, and an input-powered ring
oscillator clocks the stage until a sequencer hands it over to the 250 kHz bench clock.

The whole circuit is at transistor level and every whole-converter run simulates the drawn and
extracted power stage. Start-up, output, ripple and no-load power are met at the corners their
rows name except start-up at 0.35 V, slow and cold; efficiency at typical is 38 % against 40; the
loss model, the sequencer's logic bench and flow, the missing-clock path and the datasheet are
the next step. See "Results" and signoff/pending.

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
   |      |                      |                       start-up helpers (3 native NMOS, 2 PMOS)
   |      |                      +--CLK_ST (stage clock)-+        |
   |      |                      +--RING_LS-----+        |        |
   |   sequencer (VOUT, sky130_fd_sc_hd) <------+        v        |
   |      RING_STOP, SEL, SEQ_CLK  <--PG-- pgood (VOUT): divider, StrongARM, POR
   |      <-- BENCH_CLK 250 kHz (VOUT levels)            <-- VREF 0.90 V (bench)
   +--------------------------------------------------------------------------+
```

## Results

Figures from the whole check of commit cc4effa (`.ci/run` in a fresh clone with an empty HOME,
2026-12-23; every whole-converter run on the extracted power stage; the rest schematic).
Corners: tt (27 C), ss_cold (ss, 0 C, res high, cap low), ff_hot (ff, 70 C, res low, cap high).
signoff/pending gives every open row with its figure and reason.

| row | figure (tt / ss_cold / ff_hot) | status |
|---|---|---|
| vout_min | 1.519 V / no figure (flop mis-simulation caught, note 27) / 1.446 V | open at ss_cold |
| efficiency | 37.79 % (extracted stage) | open |
| noload_power | 2.813 uW | open |
| startup_time | 0.222 ms / no handover / 0.116 ms | open at ss_cold (note 31) |
| ripple | 14.1 mV / no figure / 20.32 mV | open |
| pg_rise, pg_rise_mismatch | 1.0908-1.1183 V over all runs | met |
| stress | 1.862 V (xdut.xpg.xmxp2, the IP's devices only) | met |
| function_tt | 1.338 V | met |
| function_all | no handover at tt and ss_cold on the extracted stage; ff_hot timed out | open (note 31) |
| ring_start | 107.1-115.9 % | met |
| dead_time_mismatch, por_release_mismatch (project) | 9.85-13.4 ns; 0.864-0.890 V | met |
| bottom_plate_ratio (stretch) | 0.692 % | measured |
| model_agree, seq_*, flow_* | not built | open |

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
| benches/ | plain ngspice decks: steady, startup, stress (whole converter, sharing harness.inc), pgood, por, ring, selector, deadtime, power_stage; photodiode.inc (bench cell and load) |
| scripts/ | the benches' post scripts (steady_post.py, startup_post.py, deadtime_post.py, stress.py, waves.py), cpratio.py, layout_png.py and the netlist writer |
| tests/ | pytest tests of the project's own measurements and generator; inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits copy, and the open items (pending); power_stage.toml signs off the drawn stage alone |
| layout/power_stage.py | the power stage's layout, one klayout.db script (`make layout` writes build/layout/power_stage.gds): C1..C3 and C_IN as arrays of 61.1 um MIM units on merged metal3 plates, switches in their wells under the capacitors, metal4/metal5 straps, the gate lines just below the switches |
| signoff/power_stage.toml | the drawn stage: DRC (KLayout and Magic), LVS, Magic C extraction, and the stage bench at tt, ss_cold, ff_hot; its planted layout fault |
| benches/power_stage.sp | the stage alone: bench phases from kit inverters on a stiff 1.6 V VMAX, 0.40 V through 100 Ohm, 1 uA and 400 pF (figure stage.vout) |
| scripts/cpratio.py | bottom-plate ratio Cp/C_ST of each flying capacitor from the extracted stage (command bench cpratio; tests in tests/test_cpratio.py) |
| scripts/layout_png.py | the layout picture docs/power_stage_layout.png (`make layout-png`) |
| tests/faults/ | planted faults (patches for `patch -p1`): bottom_strap_no_via.patch, caught by LVS; pgood_divider_unit_short.patch, caught by pg_rise |
| docs/ | review table of findings R1-R14 (review.md), design notes (design-notes.md), attempts at open rows (attempts/), the stage's layout picture (power_stage_layout.png) |

## Run times

Measured in the CI run named under "Results", on 8 cores (wall minutes a run, from the run
folders' file times; signoff runs up to eight side by side): steady 15-20 (6 runs); startup 11-19,
and one run at ff_hot, 0.35 V stopped by the 30-minute time-out; stress 13; pgood 93 runs in about
2 minutes in all; por 33 runs in 8; ring, selector, deadtime about 1 each. The whole of `.ci/run`
took about 52 minutes (3147 s), inside the 60-minute budget, over the 30-minute aim.
