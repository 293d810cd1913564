# wold-charge: 1:4 switched-capacitor boost converter for one on-chip photodiode cell

SKY130 (sky130A), transistor level. Product IP: a hard analog core (power stage, drawn) with its
clock generator, start-up oscillator, power-good detector and a clock-handover sequencer of
sky130_fd_sc_hd cells.

wold-charge lifts one on-chip photodiode cell of 0.35-0.45 V to an always-on rail of at least
1.20 V for a harvesting microcontroller's retention domain. It needs no battery and no external
part: an input-powered ring oscillator starts it from 0 V, and once the output has risen a
sequencer hands the stage to the system's 250 kHz bench clock, glitch-free; if that clock stops or
the output falls, the ring takes the stage back.

## Features

- 1:4 series-parallel stage: three 270 pF MIM flying capacitors, 405 pF MIM input capacitor,
  low-threshold switches, transmission gates for the stacking switches.
- Output-powered gate drive: the drivers run from VMAX = max(VIN, VOUT) (a cross-coupled
  low-threshold PMOS selector), bootstrapped by VIN until POR_OK rises (VOUT near 0.88 V).
- Cold start from 0 V at 0.35-0.45 V in (every corner), from a stiff cell (see "The cell that
  start-up needs" under Clocking), on a current-starved ring oscillator powered from the cell,
  which also runs the converter with no system clock (its fast mode, from POR_OK).
- Power-good with 133 mV of hysteresis (rising 1.10 V, falling 0.97 V), clockless power-on reset,
  clockless missing-clock detector (~30 us) that hands the stage back to the ring.
- Glitch-free clock handover (sequencer, 13 flops), routed with the stock OpenROAD flow.
- A cascaded loss model (model/, Python) whose parameters come from block simulations of the drawn
  stage at each corner.

## Block diagram

```
            photodiode cell                                      load
                 |VIN                                          VOUT|  Iload || 400 pF
   +-------------+-----------------------------------------------+---------+
   |   ring_osc (VIN) --RING--> clock_gen (VMAX)                 |
   |      ^ STOP                 | selector: VMAX = max(VIN,VOUT)|
   |      |                      | level shift RING -> RING_LS   |
   |      |              SEQ_CLK>| mux: SEL ? SEQ_CLK : RING_LS  |
   |      |                  SEL>| non-overlap 3-phase, drivers  |
   |      |                      +--PH_P, PH_S, PH_SB--> power_stage (drawn)
   |      |                      +--CLK_ST (stage clock)-+        |
   |   sequencer (VOUT) <-- RING_LS                      v        |
   |      RING_STOP, SEL, SEQ_CLK  <--PG-- pgood (VOUT): divider, StrongARM, POR,
   |      <-- BENCH_CLK 250 kHz                          missing-clock detector (SEL)
   +--------------------------------------------------------------------------+
```

## Electrical characteristics

Figures from the whole check of commit be40e3d (`.ci/run`, README "Results") unless a row names
another run, over the three corners: tt (27 C), ss_cold (ss, 0 C,
res high, cap low), ff_hot (ff, 70 C, res low, cap high); "typ" is tt. Source: extracted (the
drawn power stage's extraction in a whole-converter run), schematic (a block bench), model
(model/ with its bench's parameters). In the whole-converter runs the sequencer is its RTL
co-simulated in Icarus between kit cells on VOUT (the netlist's own output cells drive SEQ_CLK,
SEL and RING_STOP); the restart case and the stress takeback bench run its transistor netlist
(design notes 51, 55).

| quantity | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| VOUT | VIN 0.40 V, 1 uA, 250 kHz | 1.488 | 1.515 | 1.515 | V | extracted |
| VOUT | VIN 0.35 V, 1 uA, 250 kHz, tt | | 1.323 | | V | extracted |
| efficiency | VIN 0.45 V, 1 uA, 250 kHz, tt (limit 40 %: open) | | 39.34 | | % | extracted |
| input power, no load | VIN 0.45 V, 250 kHz | 2.54 | 2.638 | 4.40 | uW | extracted |
| start-up to handover | VIN 0.40 V, 0.1 uA, from 0 V; stiff cell: VIN at most 5 mV above the stated voltage from light-on to the handover | 0.093 | 0.157 | 0.718 | ms | extracted |
| start-up at 0.35 V | 0.1 uA, from 0 V; stiff cell: VIN at most 5 mV above the stated voltage from light-on to the handover; PG held at every corner | 0.150 | 0.278 | 2.523 | ms | extracted |
| start-up at 0.33 V, ss_cold | 0.1 uA, from 0 V, stiff cell (`make margin-033`, scratch, the decks of commit 85322eb) | no handover within the 6 ms cap: VOUT 0.86 V and rising, POR_OK just up | | | | extracted |
| output ripple, p-p | VIN 0.40 V, 1 uA, 250 kHz | 13.6 | 13.6 | 16.6 | mV | extracted |
| VIN ripple on C_IN, p-p | VIN 0.40 V, 1 uA, 250 kHz (budget 10 mV: open) | 31.7 | 31.7 | 39.4 | mV | extracted |
| dead time P to S, P to SB | at the stage pins | 9.9 | 11.4 | 12.7 | ns | extracted |
| PG rising threshold | untrimmed, 30 mismatch samples a corner | 1.092 | 1.100 | 1.116 | V | schematic |
| PG falling threshold | | 0.964 | 0.966 | 0.966 | V | schematic |
| power-on reset release | VOUT rising, 10 mismatch samples a corner | 0.867 | 0.888 | 0.903 | V | schematic |
| missing-clock timeout | clock stopped high or low, SEL high, 10 mismatch samples a corner | 27.9 | 33.7 | 42.6 | us | schematic |
| pgood current | VOUT 1.5 V, 250 kHz | 71 | 76 | 85 | nA | schematic |
| VMAX drop | VOUT above 1.0 V, VIN 0.35 V | 12.4 | | 16.4 | mV | schematic |
| largest switch R_on in place | VIN 0.35 V, VMAX = the model's Vout | 655 | 707 | 918 | Ohm | extracted |
| largest voltage on a 1.8 V device | VIN 0.45 V, no load, ff_hot, at every solver point: bench clock running / absent from power-up / stopping high, low after the handover (a takeback; the sequencer on transistors) | | | 1.893 / 1.893 / 1.910, 1.921 | V | extracted |
| bottom-plate ratio Cp/C_ST | worst flying capacitor, tt | | 0.693 | | % | extracted |
| takeback | bench clock stopped (high, low): PG falls, tt; stuck high at ss_cold, ff_hot | 30.7 | 33.0-33.9 | 36.8 | us | extracted |
| model against transistors | 20 kHz, 250 kHz, 2 MHz, worst (tt; no value at ss_cold and ff_hot: open) | | 3.72 | | % | model, extracted |


## Absolute maximum ratings

| quantity | min | max | note |
|---|---|---|---|
| VIN | -0.3 V | 0.45 V | the 1.8 V devices' rating: at 0.45 V in, no load, fast and hot, the largest voltage across any two terminals of a 1.8 V device at any time point is 1.893 V with the bench clock running or absent, and 1.921 V through a takeback (limit 1.95 V); a higher input lifts VOUT towards 4 VIN. Not met there: a handover at VOUT near 1.7 V (the bench clock starting, or coming back after a takeback, with the rail up) lifts a node inside the sequencer's kit flip-flops to 2.055 V (row stress_handover, the whole check of commit be40e3d; each of its 13 flops 1.96-2.06 V in a scratch run of the bench; design note 56, open) |
| VOUT (forced from outside) | -0.3 V | 1.8 V | the devices' rating |
| BENCH_CLK, VREF | -0.3 V | VOUT + 0.3 V | VOUT-level inputs |
| temperature, operating | 0 C | 70 C | the specification's range; the corners are 0 C (ss) and 70 C (ff) |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | in (power) | 0.35-0.45 V | the photodiode cell; C_IN (405 pF) is inside the IP |
| VOUT | out (power) | 1.20-1.80 V | the always-on rail; the load's 400 pF decoupling is the system's |
| VSS | ground | 0 V | |
| VREF | in | 0.90 V | power-good reference (bench), through 1 kOhm in the benches |
| BENCH_CLK | in | 0..VOUT | the system's 250 kHz clock; the stage runs on it after the handover |
| PG | out | 0..VOUT | power good: VOUT above 1.10 V (rising), falls below 0.97 V, when the clock has stopped for ~30 us, or at power-on reset |

## Clocking, and running with no system clock

- **Start-up and the ring.** From 0 V the stage runs on an input-powered ring (ring_osc, slow mode:
  6.8 / 47.5 / 157 kHz at ss_cold / tt / ff_hot, 0.35 V, ring bench). Once POR_OK rises (VOUT near
  0.88 V) the gate kick ends and the ring switches to its fast mode (~90 kHz / ~0.55 MHz / ~1.8 MHz
  at 0.40 V, read from the ring_hold runs' edge counts), which carries 1 uA with VOUT above 1.20 V
  at every corner (rows ring_hold, ring_hold_pg).
- **The cell that start-up needs.** The start-up figures (the start-up rows above, the README's
  startup_time and handover_035) come from the start-up bench's stiff cell (benches/startup.inc):
  its light is 525 uA and its diode is sized to carry 500 uA at the stated voltage at the run's
  temperature, so VIN is never more than 5 mV above the stated voltage from light-on to the
  handover (the bench checks it) and falls below it only under the stage's own draw, mostly
  across the cell's 1 kOhm.
  Start-up needs a cell that holds VIN near the stated voltage while the ring clocks the stage,
  which at tt and ff_hot draws more than the running converter: in the start-up runs of the check
  of 3fa7dfb, VIN sat on average 10-50 mV below the stated voltage there from 5 us to the handover
  (read from the runs' VIN; 0.1-3 mV at ss_cold), some 10-50 uA across the 1 kOhm, where the
  running converter takes 5.9 / 9.8 uA at tt / ff_hot, 0.45 V, no load (row noload_power). A cell
  whose light holds VIN at the stated voltage only at the rated load after the handover starts
  more slowly. At 0.35 V, fast and hot, such a cell was seen to stop short of power-good, in a
  run outside this project's benches; no bench here runs such a cell.
- **The system clock (BENCH_CLK).** 250 kHz nominal, VOUT levels. The sequencer hands the stage to
  it only after PG has risen and it has counted bench edges. Lowest usable frequency: each half
  period must be shorter than the missing-clock detector's shortest trip, 27.9 us over the three
  corners and 10 mismatch samples each (missclk bench), so about 18 kHz at 50 % duty
  (1 / (2 x 27.9 us)); a slower clock is taken as stopped.
- **No system clock.** A system whose clock starts only once the rail is good, or stops in sleep,
  is served by the ring alone: with the clock absent from power-up the sequencer never hands
  over, PG rises and holds on the ring's decisions, and the kicked gates stay within the 1.8 V
  devices' rating (row stress_no_clock: no kick after POR_OK). If the clock stops after the
  handover, the missing-clock detector clears PG within 28-43 us, the sequencer's reset gives the
  stage back to the ring, and PG rises again only from a fresh decision on the ring (R18; takeback
  rows); every 1.8 V device stays within its rating through it (row stress_takeback). The
  sequencer then starts again from reset, so a clock that starts or returns with the rail up is
  taken over as at start-up (the stress takeback bench starts its clock so); no bench runs a clock
  that stops and later returns. At 0.45 V in, no load, fast and hot, such a handover comes at
  VOUT near 1.7 V, where each of the sequencer's kit flip-flops, as it takes its 1, lifts a node
  inside it past the 1.95 V rating: 2.055 V at the worst (row stress_handover, open; design note
  56; 1.96-2.06 V over the 13 flops in a scratch run of the bench):
  there, a clock that starts or returns with the rail up takes the sequencer past the rating.

## What changed from the 180 nm original, and why (the port)

The design ports the 1:4 converter and the cascaded loss model of "Switched-Capacitor Boost
Converter Design and Modeling for Indoor Optical Energy Harvesting with Integrated Photodiodes"
(Sections II-B and IV-B), which was built in a 180 nm process with double-poly capacitors
(C_ST = 126 pF, C_p = 28 pF, Section IV-B).

How to read the original's C_p. Section IV-B gives C_ST = 126 pF and C_p = 28 pF without saying
whether 28 pF sits on each capacitor's bottom plate (22 % of C_ST) or on the three together
(9.3 pF each, 7.4 %), and says that the model predicts the bottom-plate parasitics to cut the
boost ratio from 4 to about 3 at VIN = 0.3 V. This project's model (model/wold_model.py, eqs. 2-4
as built here) with the section's other figures (R_i = 187 Ohm on every switch, C_L = 384 pF,
R_L = 10 MOhm, VIN = 0.3 V) gives: with 28 pF on each capacitor, no operating point at 1 kHz, 10 kHz, 100 kHz, 1 MHz or
5 MHz (the shunts R_p(k) of eq. 4 take more than the source gives); with
28 pF in all, a boost ratio of 3.03 at 100 kHz and 3.11 at 1 MHz (2.72 at 5 MHz); with none, 3.91
and 3.99. So the model supports the second reading: 28 pF is the three capacitors' bottom plates
together, about 7.4 % of each C_ST, and the ratio of about 3 follows from it. (The model with those
parameters, the load iterated as VOUT / 10 MOhm: tests/test_model.py,
test_paper_section_ivb_reading_of_cp, with tests/cases/model_paper_ivb.json; run by `make test`.)

- **MIM capacitors for the double-poly ones.** sky130A has no double poly; its
  cap_mim_m3_1 (2 fF/um2, metal3 to a capacitor metal) sits far above the substrate. Each flying
  capacitor is one merged metal3 bottom plate with nothing drawn beneath (layout/power_stage.py).
  Extracted: bottom plate to the substrate 0.69 % of C_ST (row bottom_plate_ratio, cpratio),
  both plates to every other net 0.84-0.86 % (signoff/pending, plate_budget), against the
  original's ~7.4 % (above). The shunt loss R_p(k) of the model (eq. 4) therefore costs ~1.6 uW at 250 kHz
  rather than dominating the loss, and C_ST could be made 270 pF (R2) to keep the 20 kHz point.
- **Low-threshold switches.** At 0.35-0.45 V in, a 1.8 V NMOS top switch with its source at VIN
  and its gate at VMAX has too little overdrive; the tops and bottoms are nfet_01v8_lvt, the
  stacking switches transmission gates (nfet_01v8_lvt in an isolated p-well on the lower terminal,
  pfet_01v8_lvt with its well on the higher one), each sized at its own terminal voltages (R1).
  Each switch's R_on in place: row switch_ron (918 Ohm the largest, at 0.35 V in, VMAX = the
  model's Vout). Native nfet_05v0_nvt and pfet_01v8_lvt helpers carry the stage at start-up.
- **Output-powered drive with its start-up selector.** The original drove its switches from a
  supply; here the drivers run from VMAX = max(VIN, VOUT), chosen by a cross-coupled
  pfet_01v8_lvt selector with its own decoupling (R8), so the drive grows with the output. Until
  POR_OK rises (VOUT near 0.88 V, clockless) the drivers' high level is kicked by VIN through a
  bootstrap capacitor (R13, R15), so the stage can pump from VOUT = 0.
- **The 1.8 V device rating caps the input at 0.45 V.** VOUT approaches 4 VIN at no load, and logic
  nodes are kicked past the rails for a few ns at fast edges (filtered at clock_gen's and pgood's
  inputs, design note 53), and where a series device turns off over an off neighbour (the
  sequencer's logic and clock gates, ring_osc's K, clock_gen's XM1, design note 55): at 0.45 V in,
  fast and hot, no load, the largest terminal-to-terminal voltage of any 1.8 V device at any time
  point is 1.893 V with the bench clock and without it, and 1.910 / 1.921 V through a takeback
  with the clock stopping high / low (the whole check of commit be40e3d), against 1.95 V (rows
  stress, stress_no_clock, stress_takeback). A handover at VOUT near 1.7 V exceeds it there
  (2.055 V inside the kit flip-flops, row stress_handover, above). A higher input would exceed
  the rating.
- **Start-up and handover added.** The original's clock came from outside; here an input-powered
  ring clocks the stage from 0 V, a clockless power-on reset holds the logic until 0.8-1.0 V (R7),
  and a sequencer moves the stage to the bench clock and back (R6, R9).

## The loss model

model/wold_model.py, after Section II-B (eqs. 2-4, Fig. 4's cascade: the text copy has no figure,
so the topology is read from the caption and text): per stage k, R_SSL,k = 1/(C_ST,k f) and
R_FSL,k = 2 sum R_i (a_c = a_r = 1) in quadrature, a shunt R_p(k) = Vout^2 / (f Cp_k (k Vin)^2) at the
stage's node, R_1 for the source, the ideal 1:4 transformer, and the output's switching ripple
(the stack joining C_L each series phase). R_on of each switch is taken at VMAX = Vout and solved
self-consistently (R2); the drivers' charge per cycle loads the output. Every parameter comes from
block simulations of the extracted stage and clock_gen at the corner (scripts/model_bench.py).

Against the transistor reference (the model bench in the whole check of commit 4e653af): at tt the
model gives 0.975 / 1.501 / 1.508 V against 1.012 / 1.510 / 1.530 V at 20 kHz / 250 kHz / 2 MHz
(worst 3.72 %). At ff_hot 1.471 / 1.502 V against 1.483 / 1.525 V at 250 kHz and 2 MHz (0.82 %,
1.56 %). At 20 kHz, ss_cold and ff_hot, neither the model nor the transistors carry 1 uA: the
model finds no operating point and the transistors' VOUT runs down (0.867 V at ss_cold and
0.709 V at ff_hot at the end of the run, still falling), so the row is open there
(docs/attempts/model-agree.md): at ss_cold the switches without a native helper rise to 30-45 kOhm
below ~1 V of VMAX with C_ST at its cap-low value; at ff_hot clock_gen's leakage (0.7-1.2 uA)
loads the output.

## Plots

Each plot names the run that made it (scripts/datasheet_plots.py, `make model-sweep`).

![Vout against f_sw](ds_vout_fsw.png)

![Start-up from 0 V](ds_startup.png)

The start-up plot is a run on the start-up bench's stiff cell (VIN's dips are the stage's draw).

![Efficiency against load](ds_efficiency.png)

![The model's curves](model_sweep.png)

![The power stage's layout](power_stage_layout.png)

## Open items

signoff/pending lists every open row with its figure: efficiency at tt (limit 40 %), PG's
return after the load-step takeback (15 times the rated load takes the rail to ~0 V, and the
start-up path does not bring it back under the rated 1 uA: design note 52), VIN's ripple on C_IN
(R12's 10 mV budget), the model's 20 kHz point at ss_cold and ff_hot, both plates' parasitic
against the 0.70 % budget (0.84-0.86 %), the sequencer bench's count of stage-clock pulses cut
short by an asynchronous takeback (design note 39), the kit flip-flops' 2.055 V at a handover at
VOUT near 1.7 V (row stress_handover, design note 56), and the whole check's run time (against
240 core-minutes; the README's run-time table).
