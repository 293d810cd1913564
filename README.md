# wold-charge

wold-charge is a 1:4 series-parallel switched-capacitor boost converter on SKY130 (sky130A,
transistor level). It lifts one on-chip photodiode cell of 0.35-0.45 V to an always-on rail of at
least 1.20 V for a harvesting microcontroller's retention domain. It ports the 180 nm double-poly
design and cascaded loss model of "Switched-Capacitor Boost Converter Design and Modeling for
Indoor Optical Energy Harvesting with Integrated Photodiodes" (Sections II-B and IV-B) to MIM
capacitors, low-threshold switches and output-powered gate drive: the gate drivers run from
VMAX = max(VIN, VOUT), chosen by a cross-coupled PMOS selector, and an input-powered ring
oscillator clocks the stage until a sequencer hands it over to the 250 kHz bench clock.

The whole specification is built: the circuit at transistor level (every whole-converter run
simulates the drawn and extracted power stage), the cascaded loss model with its transistor
reference, the sequencer's self-checking bench, reset test and OpenROAD flow, the missing-clock
path with its takeback bench, and the datasheet (docs/datasheet.md). The converter runs with no
system clock too: the ring's fast mode (from POR_OK) holds the load alone, and the gate kick ends at
POR_OK, a clockless level of VOUT. In the long whole-converter runs the sequencer is its RTL,
co-simulated in Icarus through ngspice's d_cosim between kit-cell receivers and the netlist's own
output cells on VOUT (benches/sequencer_rtl.inc); R7's restart case and the stress takeback bench
run its synthesised transistor netlist (design notes 51, 55). Open, each with its figure
(signoff/pending): efficiency at typical, 39.34 % against 40; PG's return after the load-step
takeback (15 times the rated load takes the rail to ~0 V, and the start-up path does not recover
under the rated 1 uA); VIN's ripple on C_IN; the model's 20 kHz point at the slow-cold and fast-hot
corners, where the transistors cannot carry 1 uA at 20 kHz either; a handover at VOUT near 1.7 V
(0.45 V in, no load, fast and hot: the bench clock starting, or returning after a takeback, with
the rail up), where a node inside each of the sequencer's kit flip-flops reaches up to 2.055 V
against the 1.95 V rating (row stress_handover; three attempts, design note 56); and the whole
check's run time against the budget of 240 core-minutes: 346.6 in the check of be40e3d (51.1
minutes on 8 cores; 230.7 and 251.7 for the decks of 4e653af), so it stays listed. See "Results"
and "Run times".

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
   |      RING_STOP, SEL, SEQ_CLK  <--PG-- pgood (VOUT): divider, StrongARM, POR,
   |      <-- BENCH_CLK 250 kHz (VOUT levels)       missing-clock detector (SEL) <-- VREF 0.90 V
   +--------------------------------------------------------------------------+
```

## Results

Figures from the whole check of commit be40e3d (`.ci/run` in a fresh clone with an empty HOME,
2026-12-26, 8 cores: 51.1 minutes of wall time, 346.6 core-minutes; SIGNOFF OPEN, CI green), the
circuit of design note 55 (the figures of the check of 4e653af but for stress_takeback's 1.9104 /
1.9213 V, 1.9102 / 1.9211 there, and the new row stress_handover).
Scratch `signoff sim` figures named elsewhere (docs/review.md, the design notes) say so where they
appear. Every whole-converter run (steady, startup, restart, stress, takeback) and the model and
switches benches simulate the drawn power stage's Magic capacitance extraction ("extracted"); the
other benches run the blocks' schematics ("schematic"). signoff's own table (spec/table.md and its
printed rows) labels every row of signoff/wold_charge.toml "on the schematic", the configuration's
kind; the runs of the whole-converter benches, model and switches nevertheless simulate the drawn
stage's Magic extraction (the run's netlists/power_stage.spice), and the "from" column below says
which. In steady, startup, stress and takeback the sequencer is its co-simulated RTL; in restart
and stress_takeback its transistor netlist. Corners: tt (27 C), ss_cold (ss, 0 C, res high, cap low), ff_hot (ff,
70 C, res low, cap high). signoff/pending gives every open row with its figure and reason;
docs/datasheet.md has the min / typ / max table.

| row | figure (tt / ss_cold / ff_hot) | from | status |
|---|---|---|---|
| vout_min (0.40 V, 1 uA) | 1.515 / 1.515 / 1.488 V | extracted | met |
| function_tt (0.35 V, 1 uA) | 1.323 V | extracted | met |
| efficiency (0.45 V, 1 uA, tt) | 39.34 % (4.345 uW in, 1.709 V out) | extracted | open (docs/attempts/efficiency.md) |
| noload_power (0.45 V, tt) | 2.638 uW (2.536 / 4.396 uW at ss_cold / ff_hot, printed) | extracted | met |
| startup_time (0.40 V, 0.1 uA; stiff cell, VIN at most 5 mV above the stated voltage from light-on to the handover: docs/datasheet.md, "The cell that start-up needs") | 0.157 / 0.718 / 0.093 ms | extracted | met |
| function_all, handover_035 (0.35 V, 0.1 uA; the same stiff cell) | PG held; handover 0.278 / 2.523 / 0.150 ms | extracted | met |
| ripple (0.40 V, 1 uA) | 13.6 / 16.6 / 15.4 mV | extracted | met |
| stress (ff_hot, 0.45 V, no load; every solver point) | 1.893 V (xdut.xa.xcg.xm2.xpa, d-s) | extracted | met |
| stress_no_clock (project, R15; every solver point) | 1.893 V (xdut.xa.xcg.xm2.xpa, d-s) | extracted | met |
| stress_handover (project; ff_hot, 0.45 V, no load, the bench clock starting with PG high on the ring; transistor sequencer; every solver point) | 2.055 V (xdut.xsq.xready.x12, d-s) | extracted | open (docs/attempts/stress-handover.md) |
| stress_takeback (project; ff_hot, 0.45 V, no load, the bench clock stopping high / low after the handover; transistor sequencer; every solver point) | 1.910 / 1.921 V (xdut.xsq.xen_sync_0.x9 / xdut.xsq.xseq_clk.x2, d-s) | extracted | met |
| ring_hold, ring_hold_pg (project, R16; 0.40 V, 1 uA, no bench clock) | 1.518 / 1.387 / 1.502 V; PG held at every corner | extracted | met |
| takeback_* (project, R6, tt: stuck high / stuck low / load step) | PG falls 33.9 / 33.0 / 45.1 us after; least VOUT 1.428 / 1.420 / 0.054 V; PG again in cases 1 and 2, not in case 3 | extracted | open: takeback_again in case 3 (signoff/pending, design note 52) |
| takeback_*_corners (R18; stuck high, ss_cold, ff_hot) | PG falls 36.8 / 30.7 us after, least VOUT 1.380 / 1.365 V, PG again from a fresh decision at both | extracted | met |
| restart (project, R7, tt; transistor sequencer) | forced state cleared at 4.51 us, handover 0.079 ms | extracted | met |
| pg_rise, pg_rise_mismatch | 1.0997-1.1113 V nominal; 1.0917-1.1163 V over 30 samples a corner | schematic | met |
| pg_fall | 0.9635-0.9655 V | schematic | met |
| por_release, por_release_mismatch | 0.879-0.888 V; 0.867-0.903 V | schematic | met |
| missing_clock_* | trips 30.5-36.5 us; 27.9-42.6 us over 10 samples a corner; no false trip | schematic | met |
| ring_start | 106.8-116.0 % | schematic | met |
| bottom_plate_ratio (stretch) | 0.693 % | extracted | reported |
| model_agree | 3.724 % / no value / no value | extracted stage, clock_gen schematic | open at ss_cold, ff_hot (docs/attempts/model-agree.md) |
| switch_ron (project, R1) | 654.8-918.3 Ohm against 1000 | extracted | met |
| dead_time (project), dead_time_mismatch | 11.37 / 12.74 / 9.95 ns; 9.72 ns least over the samples | extracted; schematic | met |
| vin_ripple (project, R12) | 31.7 / 34.1 / 39.4 mV against 10 | extracted | open (docs/attempts/vin-ripple.md) |
| selector_drop, pgood_current, seq_bench, seq_reset, flow_* | 16.4 mV; 85.1 nA; 0; 0; 0 violations, setup 1993 ns, hold 0.179 ns | schematic, logic | met |

Planted faults (each caught by the check it names): a bottom-plate strap with no via (layout,
LVS of signoff/power_stage.toml); a pgood divider unit shorted (circuit, pg_rise); the stacking
switch TOP1-BOT2 drawn a quarter of its width (circuit, moves the model's R_on: switch_ron); SEL's
flop on the rising ring edge (logic, seq_bench).

## What the project needs, and how to run it

- `signoff`, the project's sign-off tool (on this kind of machine at /usr/local/bin/signoff), with
  ngspice, Yosys (read_slang built in), Icarus Verilog and the sky130A kit under $PDK_ROOT.
  Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  failed is listed, with its reason, in signoff/pending.
- Python 3 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest); Icarus
  Verilog for the sequencer's benches; OpenROAD, KLayout and OpenROAD-flow-scripts ($FLOW_HOME)
  for its flow.

Build everything and run the main bench at one corner (while designing):

    make
    signoff sim signoff/wold_charge.toml steady --corner tt

(the steady bench's four conditions at tt side by side, about 10 minutes; `--at vdd=0.40 --at
iload=1e-6` runs one of them).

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
| cells/ | one hand-written SPICE subcircuit a block: power_stage, clock_gen, ring_osc, pgood, and the top wold_charge (with wold_charge_analog, the four analog blocks) |
| rtl/sequencer.sv | the clock-handover sequencer (its two clock gates instantiated kit cells); `make seq-netlist` synthesises it to sky130_fd_sc_hd cells and writes build/sequencer/sequencer.spice (scripts/seq2spice.py) |
| benches/ | plain ngspice decks: steady, startup and restart (both on startup.inc), stress, takeback, stress_takeback (whole converter, sharing harness.inc), pgood, por, missclk, ring, selector, deadtime, power_stage; photodiode.inc (bench cell and load); sequencer_rtl.inc (the sequencer's RTL for d_cosim between kit cells, and the top wold_charge_rtl); seq/ (the sequencer's Icarus benches and sequencer_cosim.sv, compiled by `make seq-cosim`) |
| model/ | the cascaded loss model (wold_model.py, one function a term of "Switched-Capacitor Boost Converter Design and Modeling...", Section II-B), its parameter reader (params.py), command line (`python3 -m model`) and sweep (sweep.py); params_tt.json, the model bench's parameters at tt (generated, see its generated_by) |
| scripts/ | the benches' post scripts (steady_post.py, startup_post.py, takeback_post.py, deadtime_post.py, stress.py, waves.py), the command benches (model_bench.py: the model and switches benches; seq_bench.py; flow.py; cpratio.py), datasheet_plots.py, layout_png.py and the netlist writer |
| flow/sequencer/ | the sequencer's design configuration and constraints for the stock OpenROAD flow (scripts/flow.py, `make flow`) |
| tests/ | pytest tests of the project's own measurements and generator; inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits copy, and the open items (pending); power_stage.toml signs off the drawn stage alone |
| layout/power_stage.py | the power stage's layout, one klayout.db script (`make layout` writes build/layout/power_stage.gds): C1..C3 and C_IN as arrays of 61.1 um MIM units on merged metal3 plates, switches in their wells under the capacitors, metal4/metal5 straps, the gate lines just below the switches |
| signoff/power_stage.toml | the drawn stage: DRC (KLayout and Magic), LVS, Magic C extraction, and the stage bench at tt, ss_cold, ff_hot; its planted layout fault |
| benches/power_stage.sp | the stage alone: bench phases from kit inverters on a stiff 1.6 V VMAX, 0.40 V through 100 Ohm, 1 uA and 400 pF (figure stage.vout) |
| scripts/cpratio.py | bottom-plate ratio Cp/C_ST of each flying capacitor from the extracted stage (command bench cpratio; tests in tests/test_cpratio.py) |
| scripts/layout_png.py | the layout picture docs/power_stage_layout.png (`make layout-png`) |
| tests/faults/ | planted faults (patches for `patch -p1`): bottom_strap_no_via.patch (layout), caught by LVS; pgood_divider_unit_short.patch (circuit), caught by pg_rise; tg12_quarter_width.patch (a stacking switch drawn a quarter of its width, moving the model's R_on), caught by switch_ron; seq_sel_rising_ring_edge.patch (logic), caught by seq_bench |
| docs/ | the datasheet (datasheet.md) and its plots (ds_*.png, model_sweep.png, power_stage_layout.png), review table of findings R1-R14 (review.md), design notes (design-notes.md), attempts at open rows (attempts/) |

## Run times

From the whole check of commit be40e3d (`.ci/run` in a fresh clone with an empty HOME, 8 cores,
eight runs side by side; scripts/run_minutes.py over its run folders, printed by `.ci/run`): a
run's core-minutes are its wall time from its log's creation to its last write, one core a run
(the flow bench two). Sum 346.6 core-minutes, 51.1 minutes of wall time.

| bench | runs | core-minutes |
|---|---|---|
| steady (8 conditions) | 8 | 60.5 |
| pgood (3 nominal, 90 mismatch) | 93 | 48.7 |
| stress_takeback (2; the transistor sequencer, every solver point from 10 us before the bench clock starts written) | 2 | 43.0 |
| takeback (8 conditions) | 8 | 38.9 |
| startup (6 conditions) | 6 | 32.3 |
| missclk (3 nominal, 30 mismatch) | 33 | 22.9 |
| por (with mismatch) | 33 | 19.7 |
| deadtime (with mismatch) | 30 | 18.0 |
| restart (the transistor sequencer) | 1 | 13.4 |
| stress (2; every solver point written) | 2 | 12.3 |
| model | 3 | 11.9 |
| planted faults (rerun rows; 4 patches) | 20 | 9.4 |
| ring, selector, switches, flow, seq, stage, DRC | | 15.7 |

(signoff counts a deck's run and its post script as two runs; the runs column above counts
conditions, and for the planted faults signoff's runs.) The budget is 240 core-minutes (the
specification's 30 minutes on 8 cores, 120 on 2). This check missed it. Against the check of
4e653af (230.7 core-minutes, 34.4 minutes) every other bench took 25-79 % longer (steady 60.5
against 39.0, pgood 48.7 against 35.9) and the stress takeback bench 125 % longer (43.0 against
19.1). Of that bench's share, its new window costs little: its deck before this
change took 19.0 minutes in a scratch run beside one of the deck in the tree (20.8 minutes), and
each of its runs in this check 21.5. The decks of 4e653af gave 251.7 core-minutes in the check of
8774bad, and earlier decks 224.3 and 258.4 (defa23a, 4489db6), 247.4 and 252.8 (64f6559, 3b2da75),
373.9 and 426.0 (3fa7dfb, c0c704a): the figure varies between checks on this machine by more than
the margin. So the budget stays listed in signoff/pending (ci_core_minutes;
docs/attempts/ci-time.md, five attempts; design notes 48, 51 and 54). The stress takeback bench
spends most of its run on the handover (the ring at ~2 MHz clocking the transistor sequencer). A
third of the sum is the short benches' mismatch samples. `.ci/run` has 120 minutes; a 2-core
machine would need about 173 at this check's figure, 115 at that of 4e653af.
