# Design notes: failures met, and what was done

Each note: symptom, cause, fix, and the run that showed it. Runs named "scratch" were ngspice
decks outside the benches (power_stage and clock_gen alone, the ring replaced by a 100 kHz pulse
of VIN amplitude through 10 kOhm, VIN 0.40 V through 100 Ohm, 0.1 uA load with 400 pF, tt, 27 C,
the kit's combined models); they are described here and not kept.

## 1. Measure named like a node (bench writing)
- Symptom: VOUT read flat (peak to peak 0 mV) in a steady-state run of power_stage + clock_gen.
- Cause: `meas tran vout ...` in a .control block makes a vector `vout`, which then stands for
  the node in later `v(VOUT)` expressions.
- Fix: the benches leave all measuring to their post scripts (scripts/*_post.py), which read the
  waveforms written by wrdata; no measure in a deck shares a node's name.
- Run: scratch, power_stage + clock_gen on a 250 kHz SEQ_CLK with SEL = POR_OK = 1.8 V, 200 us.

## 2. Dead time only ~5 ns at tt
- Symptom: least dead time 4.8 ns (S off to P on), 5.3 ns (P off to S on) at VMAX = 1.5 V, tt.
- Cause: the sensed non-overlap loop alone is ~5 gate delays of ~1 ns at 1.5 V.
- Fix: one delay stage in each feedback path (first long-L inverters, then — see note 3 — an
  inverter into a poly RC of ~5 ns).
- Run: the same scratch run, edges read from its waveforms.

## 3. Start-up: the parallel phase vanished at VMAX = VIN
- Symptom: at VOUT = 0 (VMAX = VIN = 0.40 V) PH_P never rose, or rose for < 1 us of a 10 us
  period; VOUT stayed at 16 mV (scratch, 2 ms).
- Cause: the long-L (4 um, then 1 um with 20 fF) delay inverters take microseconds each at 0.4 V:
  gate delays grow ~300 times from VMAX = 1.5 V to 0.4 V, and the dead-time loop ate the phase.
- Fix: the delay stage is an ordinary inverter into a res_high_po / MIM RC (~5 ns), whose delay
  does not stretch at low VMAX.
- Run: scratch start-up, 2 ms, before and after.

## 4. Start-up: a gate kicked to 2 VIN does not pump (this kit's nfet_01v8_lvt)
- Symptom: with PH_P and PH_S kicked to ~0.6-0.7 V (VMAX + VIN at VMAX = VIN), the flying caps
  charged to ~0.12 V in the parallel phase and VOUT stalled at 0.19 V (scratch, 200 us and 2 ms).
- Cause: the tops (and VIN-BOT1) have their source at VIN; this kit's nfet_01v8_lvt has a
  threshold of ~0.55-0.6 V (tt; measured: 9 MOhm*um at Vgs = 0.4 V, 15 kOhm*um at 0.7 V), not the
  ~0.45 V the plan assumed, so Vgs = VIN leaves them off. Review finding R13's budget (<= 10 kOhm at
  VMAX = VIN = 0.35 V, ss_cold, with 2 VIN gates) cannot be met in this kit.
- Fix (first cut, in clock_gen): a start-up doubler pumps VD to ~2 VIN, switched by PMOS gated by
  the kicked lines themselves; the drivers kick by VD before POR_OK (gates ~VMAX + 2 VIN) and by
  VIN from POR_OK to the handover (a top's Vgs = VMAX). Status: see note 5.
- Run: scratch start-up.

## 5. Start-up doublers: two attempts, neither pumped (open)
- Symptom: (a) a doubler switched by PMOS gated by the kicked lines reached VD = 0.53 V of
  0.8 V and VOUT 0.24 V after 2 ms, with VMAX sagging to ~0.3 V and PH_P stopping for ~300 us;
  (b) a ring-clocked cross-coupled doubler feeding all of clock_gen through a second selector
  (VX = max(VMAX, VD)) brought VOUT to 0.82 V in 2 ms, but VX sat 55-75 mV below VIN in the
  ring bench (the selector's dead zone while VD ~ VMAX) and the level shifter then failed at
  VMAX = VIN (ls_ok = 0 at ss_cold and ff_hot).
- Cause: every pull-down at start-up is an NMOS whose gate swings only VIN (8 nA/um at 0.35 V,
  L = 0.5); the cross-coupled doubler's own charge switches have Vgs = VIN; a cross-coupled
  selector is off while its two inputs are within a threshold.
- Fix: open. clock_gen went back to the simple form (logic on VMAX, drivers kicked by VIN until
  the handover), which serves the steady state; start-up from 0 V stands in signoff/pending.
- Runs: scratch start-up (a), (b); the ring bench at tt, ss_cold, ff_hot for (b).

## 6. Ring oscillator (ring_osc)
- Ring at 1.5 MHz at ff_hot: a PMOS-diode bias mirror copied leakage at nA currents; the bias is
  now a 6 MOhm res_high_po into an NMOS diode with NMOS-starved stages (scratch ring deck).
- Ring stuck at its DC point at ff_hot: a 3-stage ring with one dominant pole; now five stages
  (scratch ring deck).
- Pulses of a few tens of ns at ff_hot: all starved stages slowed the same edge; the two starved
  stages now sit an even number of inversions apart, duty cycle near 50 % (scratch, ff_hot).
- The run switch's supply VR sat 0.1 V below VIN at start-up: STOP and POR_OK float near 0.15 V
  while the VOUT logic is unpowered; a NAND of STOP and POR_OK on VIN now drives the run switch,
  whose gate is lifted to the STOP level (scratch, ss_cold).

## 7. Level shifter (wc_ls in clock_gen)
- A Wilson-mirror shifter was dead at VMAX = VIN = 0.35 V, ss: two stacked PMOS with no headroom;
  replaced by a mirror with a cut set branch (scratch shifter deck).
- X stopped at 1.36 V of 1.8 V at ss_cold and the first output inverter drew 30 nA: G recovers
  after the cut; 20 fF on G keeps the mirror lifting X (scratch, ss, VMAX = 1.8 V).
- Output stuck at 0.12 V at ff_hot with a 0.3 V supply: the output NMOS only matched the lvt PMOS
  leakage; widened to 3/0.5 (ring bench, ff_hot, 0.35 V).

## 8. Kit flip-flops mis-simulate with ngspice's default tolerances
- Symptom: the sequencer's flops double-toggled, missed edges or never latched; a toggle flop gave
  34 toggles for 18 edges; SEL and RING_STOP came out wrong at VOUT = 1.2 and 1.8 V. In the first
  whole-chip steady run RING_STOP rose with SEL and fell without a reset.
- Cause: with chgtol = 1e-14 and trtol = 7 a 2-10 ns step passes over a clock edge: the cells'
  ~1 fF nodes hold less charge than chgtol. A 1 ns maximum step was still wrong.
- Fix: `.option chgtol=1e-18 trtol=1` in the decks that hold the sequencer (steady; startup and
  stress too): 18 of 18 toggles, and the netlist's handover then matched the RTL in Icarus
  (PG sync, 4 counts, SEL on a falling ring edge, SEQ_CLK two falling bench edges later,
  RING_STOP two periods after that). chgtol = 1e-17 also passed; 1e-16, trtol = 1 alone,
  chgtol alone, gear alone, gear with either, and reltol = 5e-3 with both failed. Gear
  integration was not needed and cost 1.7 times the run time. The price: the whole-chip steady
  run at tt went from ~5 to ~33 minutes (0.75 ms of simulated time), so the other decks keep
  ngspice's defaults.
- Runs: scratch toggle-flop and sequencer decks at tt, VOUT = 1.2 and 1.8 V; whole-chip steady,
  tt, 0.40 V, 1 uA (signoff sim): handover at 69.8 us, SEL never fell.

## 9. Stress on the kit cells' inner nodes
- Symptom: nodes inside the kit's reset flops reach 2.16 V with VOUT = 1.8 V (and -0.39 V inside
  a31o): vdev_max = 2.159 V against 1.95 V, on the sequencer alone at ff_hot.
- Cause: the kit's SPICE netlist of the standard cells carries no ad/as/pd/ps, so no junction
  diode clamps these floating nodes in simulation.
- Fix: open (to be tried: the kit cells' extracted layout, `parasitics = "c"`, in the stress run).
- Run: scratch signoff configuration, stress bench with the sequencer alone at ff_hot.

## 10. Yosys and abc (sequencer build)
- `check -assert` reported cell outputs "used but has no driver": the Liberty cells were not
  loaded; `read_liberty -lib` before `check`.
- abc chose and2_0 for the SEQ_CLK gate, the weakest size, for an output that leaves the block;
  the `*_0` sizes are left out of the mapping.
- Run: the first `make seq-netlist`.

## 11. Power-good detector (pgood)
- Kickback offset: vth_rise 1.154 V at 250 kHz; the input pair's gate charge kicked the tap (about
  0.15 pF of resistor parasitics) by ~120 mV while VREF was stiff. 1 pF on both inputs, VREF behind
  one divider unit: 1.101 V (scratch pgood deck, tt).
- Unequal output loads gave ~3 mV of systematic offset: the two StrongARM outputs now drive equal
  gates (scratch StrongARM deck, fixed input difference).
- Hysteresis switch too weak: vth_fall 1.012 V with a pfet_01v8 of L = 2 at VOUT = 1 V; 2/0.25
  (21 kOhm on, < 1 pA off at ff 70 C) gives 0.967 V (scratch pgood deck, tt).
- The solver stepped over clock edges: at 20 kHz PG rose at 1.00-1.02 V on random decisions; after
  a pulse corner ngspice took one step across the edge and the decision. A breakpoint source
  (vbrk, 0.2 ns into each edge) in the bench fixed it; a repeating PWL clock instead stopped with
  "Timestep too small" (scratch pgood deck, tt).
- Offset too large: 30 samples at tt spread 1.072-1.121 V, and at VOUT 0.95 V 2 of 20 seeds never
  reset PG: latch mismatch with a strong tail. A weak tail and larger input and cross-coupled pairs
  took the input-referred sigma from 9 to 3.4 mV (`signoff sim pgood --corner tt`, then scratch).
- PG glitch near balance: one sample gave vth_fall = vth_rise = 1.105 V; both outputs sat near
  mid-rail for ~30 ns and PG set, then reset. Set and reset are now each gated by the other output
  (`signoff sim pgood --samples 5 --corner tt`).
- The POR hold device drew ~30 nA at 1.5 V on the 3/11 tap: moved to the 2/11 tap, 111 nA for the
  whole block (scratch por deck, tt).
- PG and POR_OK followed VOUT at power-up (to 0.4 V at ss 0 C, 0.25 V at ff 70 C): capacitive
  division at ss, pfet leakage at L = 0.15 at ff; 50 fF caps and logic PMOS of L = 0.25 (scratch
  por deck, ss and ff).
- POR spread 0.994 / 1.024 / 0.917 V (tt / ss / ff, -2.9 mV/K): a stronger NMOS on the 5/11 tap
  so that the temperature terms cancel: 0.907 / 0.901 / 0.897 V (scratch DC sweeps, por bench).
- ngspice aborts at ss with nfet_01v8 of W 0.42-0.55 and L 8-20 (Pclm < 0): that range is avoided
  (scratch DC sweep, ss).

## 12. Start-up from 0 V: what stalled it, and the start-up helpers
- Symptom: with the first cut, VOUT stopped at 0.16-0.21 V at tt, 0.40 V (scratch, 2 ms).
- Causes, found one at a time in the waveforms:
  (a) PH_S never rose above 0.17 V: the drivers' final pull-up was a pfet_01v8 with |Vgs| = VIN
      before the kick; (b) the sensed non-overlap loop took ~1 us at VMAX = 0.37 V (logic NMOS
      1.5/0.5, delay stages of 50 fF) while the ring's high half lasted ~1 us, so the series phase
      got a few hundred ns or none; (c) the tops and VIN-BOT1 (nfet_01v8_lvt, source at VIN) do not
      conduct with gates at ~2 VIN, and nothing else brought charge from VIN.
- Fixes: (a) a pfet_01v8_lvt 1/1 beside each driver's pull-up; (b) delay stages of 250 kOhm into
  20 fF behind a 4/0.5 NMOS, and the ring slowed about five times (225 fF on each starved node:
  40.6 kHz at tt, 5.9 kHz at ss_cold, 120 kHz at ff_hot, all at 0.35 V; ring bench). With 112 fF
  (64 kHz) the start-up worked at 0.40 V but stalled at 0.26 V at tt, 0.35 V: VMAX sat 55 mV
  below VIN in the selector's dead zone, the logic on it took ~3 us from a ring edge to PH_P's
  fall, and the ring's high part (27 % of the period, the level shifter's slow rising edge) ended
  before the series phase began. Logic NMOS of 4/0.5 (from 1.5/0.5) also worked but raised the no-load
  input power at tt, 0.45 V from 2.63 to 3.16 uW together with the helpers below (steady, tt);
  with the ring slowed they were not needed and went back to 1.5/0.5; (c) the tops and VIN-BOT1 in isolated p-wells with the body on their
  lower terminal, and four pfet_01v8_lvt start-up helpers in power_stage: VIN-BOT1 (gate PH_P),
  VIN-TOP1 (gate BOT2), VIN-TOP2 (gate BOT3), TOP3-VOUT (gate PH_SB); 8/0.35, 8/0.5, 8/0.5, 2/2
  (twice those widths worked too; the no-load input power at tt was then 2.874 uW against 2.810 as
  drawn, steady bench and CI run, with the VB refresh PMOS also halved between the two). With C1 and C2 charged the
  series stack lifts VOUT towards 3 VIN; the selector then takes VMAX to VOUT and the kicked NMOS
  tops carry the stage. A first try gated VIN-BOT1 by PH_SB and VIN-TOP1 by PH_S: at ff 70 C with
  VMAX below VIN PH_SB no longer turned the helper off, and PH_S low in both dead times would have
  shorted C1 through the two helpers; the gates above avoid the first fault and the
  series-to-parallel half of the second. In the parallel-to-series dead time BOT2 is still at VSS,
  so VIN-TOP1 and VIN-BOT1 are on together and C1 loses charge through them: ~0.1 pC a cycle at
  steady state (16 ns through ~60 kOhm, an estimate from the device figures, not a run), more at
  start-up where that dead time lasts microseconds (open; found in review of the change).
- (d) At ff, 70 C the kick bled away (PH_P fell 80 mV a microsecond): the drivers' VB refresh PMOS
  (lvt, L = 0.35) sat at Vgs = 0 with VIN across; L = 1 stopped it.
- (e) A selector XSA of 32/1 (to cut its leakage at steady state at ff 70 C) let VMAX sag from
  0.40 to 0.22 V at tt while VOUT sat within a threshold of VIN, where both selector devices are
  near Vgs = 0: the start-up stalled at 0.19 V. XSA stays 16/0.35.
- Result (scratch: power_stage + clock_gen + ring_osc, POR_OK from a behavioural stand-in, no
  sequencer or pgood, VIN 100 Ohm from a source, 0.1 uA with 400 pF): VOUT reached 1.10 V at
  165 us at tt, 0.40 V, at 474 us at tt, 0.35 V, at 45 us at ff, 70 C, 0.45 V and at 1.11 ms at
  ss, 0 C, 0.40 V (the cells as committed). It does not start at 0.35 V at ss, 0 C (VOUT stays at
  0.19 V: the logic's falling edges take ~10 us at VMAX ~ 0.3 V, and an lvt PMOS at |Vgs| = 0.35 V
  passes 24 nA/um) nor at ff, 70 C (0.27 V; the ring bench's level shifter fails there at
  VMAX = VIN = 0.35 V, ls_ok = 0): open.
- Whole circuit (`signoff sim signoff/wold_charge.toml startup --corner tt`, with the sequencer,
  pgood and the bench photodiode, at an earlier state: 112 fF ring, 4/0.5 logic NMOS): at 0.40 V
  SEL rose at 0.207 ms and PG and VOUT (1.52 V) held to the end at 1.2 ms; at 0.35 V it stalled at
  ~0.23 V, the case above. Its post script then gave no figure: VIN fell 130 mV below the stated
  voltage as the first parallel phases filled the flying capacitors, which the two-sided 5 mV
  check read as a light that did not hold; the check is now one-sided (startup_post.py).
- Runs: scratch start-up decks at tt, ss 0 C and ff 70 C (2-3 ms each).

## 13. Selector bench: a 20 pF output read VOUT's own step as a selector drop
- Symptom: vmax_drop_mv 45 mV at tt (35 mV with XSB 32/0.35 and 40 pF on VMAX).
- Cause: the bench held VOUT with 20 pF behind 1 kOhm. At each series phase the stage pushed its
  charge into that node and VOUT rose ~60 mV in 40 ns; VMAX followed a few tens of ns behind, and
  the difference was read as the selector's drop. VMAX itself dipped ~14 mV at the edge.
- Fix: the bench's VOUT carries the load's 400 pF of MIM, as every other bench and the
  specification's load do.
- Run: a copy of the selector run's deck at tt writing VIN, VOUT, VMAX and the phases (scratch).

## 14. Start-up bench: the stiff light ignored the diode's temperature (mended: note 28)
- Symptom: in the whole-chip start-up runs of the CI run named in README, VIN settled at 0.230 V
  at ff_hot (0.40 V and 0.35 V stated) and VOUT stopped at 0.15-0.18 V; at ss_cold, 0.40 V, VIN
  rose 108 mV above the stated voltage and the post script gave no figure (vin_over_mv = 107.6).
- Cause: benches/startup.sp sizes the stiff cell's diode from its model's saturation current at
  27 C (1e-15 A x exp(vdd / Vt)), but ngspice scales a diode's saturation current with
  temperature (XTI = 3, EG = 1.11 eV): about 324 times at 70 C and about 1/92 at 0 C. So the cell
  clamps at vdd - Vt ln 324 = vdd - 0.171 V at ff_hot and ~0.11 V above vdd at ss_cold. The first
  version measured the diode's current at the run's temperature in a 0.3 ms steady pass and had
  this right; the analytic size that replaced it (to save that pass) did not.
- Fix (next): take the diode's current at {vdd} and the run's temperature from a reference copy
  of the cell held at {vdd} in the 2 ns pre-run (@d[id]), and scale the area from it. Until then
  the ff_hot and ss_cold start-up figures say nothing about the circuit: ff_hot is judged at
  0.23 V in (a harder start-up than stated), and ss_cold's post script refuses the run.
- Run: the CI run named in README (startup at ff_hot and ss_cold); the figures 0.230 V and
  107.6 mV match the model's temperature law to within 1 mV.

## 15. Post scripts: a repeated time point, and floating logic before power-up
- Symptom: in the CI run of 7e25d0d (the previous stop's, run again in a fresh clone) three of six steady runs gave no
  figure ("values are not finite, or time does not increase"); the first whole-chip start-up run
  at tt would have counted a SEL edge at ~20 us, when VOUT was 0.1 V.
- Cause: ngspice wrote one time point twice at 193 us (a breakpoint), and the reader refused any
  step that was not positive. Before power-up the sequencer's SEL and the PG latch float near
  0.1 V, above VOUT / 2, so crossings against VOUT / 2 alone saw edges.
- Fix: scripts/waves.py keeps the later row of a repeated time point and still refuses time
  going backwards; scripts/startup_post.py counts SEL and PG as high only above max(VOUT / 2,
  0.45 V). Both have tests in tests/test_post.py.
- Runs: that CI run's steady folders (tt 0.45 V, tt no load, ff_hot), read again by the mended
  script; the start-up run at tt of `signoff sim ... startup --corner tt` (note 12).

## 16. Steady bench at ff_hot: VIN 8 mV below the stated input (open)
- Symptom: at ff_hot, 0.40 V, the steady bench gives no figure: VIN averages 391.8 mV (the bench
  allows 5 mV, R10), in the runs of 7e25d0d and 8cd6e68.
- Cause, as read from the waveform: the stage draws ~20 uA there (the VIN-side selector PMOS and
  the lvt logic PMOS leak at ff, 70 C) and VIN swings ~70 mV peak to peak on C_IN at each phase;
  the cell's diode current is exponential in that swing, so the light sized from pass 1 (input
  held through 100 Ohm, hardly any swing) leaves the time average low.
- Fix: open (less leakage at ff_hot, or a light sizing that follows the swing).
- Run: the whole runs of 7e25d0d (391.97 mV) and 8cd6e68 (391.8 mV, README), steady, ff_hot.

## 17. Layout DRC: contact pitch, via enclosure on 0.29 um strips, latch-up taps
- Symptom: the first `signoff run signoff/power_stage.toml --only drc,lvs` of the layout script
  (a draft before 7f832a1) failed DRC: KLayout ct.2 (784, mcon spacing 0.19 um), via.5a (29) and
  m2.5 (38, 0.085 um enclosure of via on two adjacent edges); Magic mcon.2 (1568), met2.5 (152),
  via.5a (116) and LU.3 (6, p-diffusion more than 15 um from an n-tap). LVS matched.
- Cause: the contacts were stacked at the licon pitch, 0.34 um (licon spacing 0.17 um, mcon
  0.19 um). The source and drain strips are 0.29 um long (so that ad = as = 0.29 w, as the
  schematic has them), which leaves 0.07 um of metal1 across a via1. A group's one tap sat at its
  left end: the 36 um PMOS (TOP1-BOT2) and the far devices of the WELL3 group lay beyond 15 um.
- Fix: contacts at 0.36 um pitch; at each via1 a metal1 landing widened outwards and a 0.4 um
  metal2 jog; taps as tall as the tallest device beside them, and a tap between every two devices.
- Runs: `signoff run signoff/power_stage.toml --only drc,lvs` on the drafts (scratch).

## 18. Magic: a via3 under a via4 on a MIM reads as a narrow MIM contact
- Symptom: Magic DRC, 360 of 'MiM cap contact width < 0.32um (via3.1 + 2 * via3.4)', all under
  the top plates' metal5 strap. KLayout found nothing there.
- Cause: the strap's via4 array was stacked on the MIM contacts (via3 on capm).
- Fix: no via3 under the strap's via4s (the first unit of each row starts its via3s past the strap).
- Run: `signoff run signoff/power_stage.toml --only drc,lvs` on a draft of the script (scratch).

## 19. Extraction: a metal4 sheet over the MIM units counted as 4.5 % more C_ST
- Symptom: with one metal4 sheet over each capacitor's units (the top plate), `signoff extract`
  gave 12.10 pF between TOPk and BOTk besides the 268.8 pF of MIM devices.
- Cause: Magic's sky130A extraction counts metal4 over metal3 (84.03 aF/um2) also where the MIM
  top plate lies between the two, whose capacitance the MIM device already holds:
  142,600 um2 x 84 aF/um2 = 12.0 pF, which is not in the silicon.
- Fix: the units' top plates are tied by three 2 um metal4 strips a unit row under a metal5 strap.
  What Magic still counts is 2.20-2.21 pF a capacitor (0.82 % of C_ST, commit bc2fd2c): the
  extracted stage's flying capacitors read about that much larger than drawn.
- Runs: `signoff extract signoff/power_stage.toml power_stage` on the draft with the sheet
  (scratch) and on bc2fd2c.

## 20. Bottom-plate parasitic above the estimate; plates cost ~3 uA at 0.40 V in
- Symptom: the first clean layout (7f832a1) gave 1.94 pF from each BOTk to VSS, 0.72 % of C_ST,
  against the schematic's old estimate of 0.65 % (R11: 0.70 % for both plates).
- Cause: the bare metal3 plate over substrate is 12.37 aF/um2 against the MIM's 2 fF/um2, 0.62 %
  for the units' area alone; to it came the unit gaps (2 um) and margins, a 13 um tongue across
  the plate's width, and metal4 buses 1740 um long.
- Fix: 1 um unit gaps, the tongue only under the bottom strap, buses only as long as their
  landings need (BOT1..BOT3 and TOP1..TOP3 then stretched to equal lengths) and each stacking
  switch under the capacitor whose bottom plate it drives: 1.853-1.860 pF, 0.689-0.692 %
  (scripts/cpratio.py, worst 0.692 %, bc2fd2c). The top plates add 0.32-0.39 pF to VSS
  (0.12-0.15 %), so both plates come to 0.81-0.84 % of C_ST, over R11's 0.70 % (open: the units'
  area alone is 0.62 %). About 0.20 pF of each top plate's figure looks like extraction, not
  silicon: Magic gave 33.8 fF from each row of six units' top plates to the substrate (202 fF a
  capacitor) in a scratch GDS of one 6 x 6 array with its metal4 strips and via3s and nothing
  else, although every unit lies wholly over its metal3 plate; shortening the strips by 4.5 um at
  each end left it at 32.8 fF, so it comes from the units, not the strips.
- What it costs: the stage alone (benches/power_stage.sp, tt, 0.40 V, 1 uA, 250 kHz) draws
  7.14 uA with the extracted netlist of bc2fd2c (VOUT 1.525 V) against 4.19 uA from the schematic,
  which now carries no plate capacitance (VOUT 1.552 V, `signoff sim signoff/power_stage.toml
  stage --corner tt --schematic` at 7f832a1): ~1.2 uW at 0.40 V, as sum k^2 Cp VIN^2 f over the
  six plates gives.
- Runs: `signoff extract` and `signoff sim ... cpratio --corner tt` on a scratch copy of
  signoff/wold_charge.toml with the stage's [[cell]] layout entry and the cpratio bench;
  `signoff run signoff/power_stage.toml` (bc2fd2c); Magic with signoff's extraction script on the
  scratch one-array GDS (klayout.db, scratch).

## 21. Stage bench: a measure named vout shadowed v(VOUT)
- Symptom: the first run of benches/power_stage.sp printed a ripple of exactly 0 ("the measure
  vout_pp is exactly 0").
- Cause: `meas tran vout avg v(VOUT)` makes a vector vout, and ngspice's names ignore case, so the
  later measures of v(VOUT) read that one number.
- Fix: measures named m_*, and the figures echoed under their own names after all measures.
- Run: `signoff sim signoff/power_stage.toml stage --corner tt` on the first draft of the deck.

## 22. Extracted stage in the converter: the selector's drop grows (seen, within its limit)
- Symptom: selector_drop at tt, 0.35 V: 8.91 mV with the stage's schematic, 13.54 mV with the
  first extracted layout (7f832a1), 10.68 mV with bc2fd2c (limit 30 mV).
- Cause, by reading the netlists, not measured apart: the drawn phase lines (metal2 buses and
  stubs) add 36-91 fF to VSS and tens of fF to the plates and VIN, which the drivers on VMAX
  charge; shortening the buses (bc2fd2c) took back part of it.
- Runs: `signoff sim signoff/wold_charge.toml selector --corner tt`, and the same on a scratch copy
  of that configuration with `layout = "build/layout/power_stage.gds"` for power_stage.

## 23. Deep n-wells on VMAX at start-up: the stacking NMOS's on TOP1 and TOP2, the tops' on VIN (c9ca647; scratch start-up run at tt)
- Symptom: none that a run can show directly: Magic extracts no well diode.
- Cause, from the phase voltages: the isolated p-wells of XMS1, XN12 and XN23 sit on BOT1, BOT2
  and BOT3, which reach VIN, 2 VIN and 3 VIN in the series phase; their deep n-wells are on VMAX =
  max(VIN, VOUT). While VOUT is low at start-up, the BOT3 (and BOT2) p-well junction to its deep
  n-well can be forward-biased in each series phase.
- Measured: from 0 V to the handover at tt, 0.40 V (0.240 ms), BOT3 rose at most 0.371 V above
  VMAX, BOT2 0.191 V and BOT1 0.194 V. By estimate (not simulated: the kit's well diode is not in
  the netlist) a junction of a few hundred um2 passes nanoamperes at 0.37 V and 27 C; ff_hot and
  ss_cold are not measured.
- Run that showed it: `signoff sim` at tt of a scratch copy of benches/startup.sp that stops at
  the handover and reads BOT1..BOT3 against VMAX, on the converter's schematics at ef95de0 (the
  stage with no plate parasitic), from a scratch copy of signoff/wold_charge.toml.
- Fix (layout/power_stage.py): XN12's deep n-well and its n-well ring on TOP1 and XN23's on TOP2,
  each switch's upper terminal (TOPk >= BOT(k+1) in both phases); the tops' (p-well on VIN) on VIN
  itself, since the run below showed VMAX lagging VIN at light-on; XMS1's (p-well on BOT1) stays
  on VMAX, the stage's only tie to it. The ring taps rise on metal3 stubs to the TOP1, TOP2 and
  VIN buses as the other stubs do. `signoff run signoff/power_stage.toml` at c9ca647: SIGNOFF PASS;
  stage_vout 1.525 / 1.516 / 1.530 V (tt / ss_cold / ff_hot), as at bc2fd2c; the fault patch
  regenerated (its context had moved by two lines). Extracted to VSS (bc2fd2c in brackets): TOP1
  421 fF (393), TOP2 368 fF (344), VIN 3.78 pF (3.70), VMAX 25 fF (221); BOT2-TOP1 43 fF (28),
  BOT3-TOP2 36 fF (25); bottom plates 1852-1860 fF, 0.689-0.692 % of C_ST (cpratio, tt), as
  before. Both plates now come to 0.81-0.85 % of C_ST (R11: 0.70 %).
- After the fix (scratch run at tt, 0.40 V, from 0 V to the handover at 0.331 ms, VOUT 1.262 V
  there): each p-well against its deep n-well as now drawn: BOT2 at most 69 mV above TOP1 (over
  50 mV for 1.3 us in all, 2 us after light-on), BOT3 at most 146 mV above TOP2 (over 50 mV for
  0.10 us in all, at one phase edge 9 us before the handover), BOT1 at most 59 mV above VMAX
  (4.1 us over 50 mV), the tops' p-wells 0 (same net). Against VMAX, as drawn before, the same run
  gave BOT3 211 mV (52 us over 100 mV), BOT2 125 mV and VIN 272 mV (at 0.68 us, VMAX 35 mV; 32 us
  over 50 mV). As a sum over time of exp(V/Vt) - 1 where positive (a junction's forward charge in
  units of its saturation current): 4.3 us for BOT3-TOP2 and 20 us for BOT2-TOP1, against
  35,400 us for BOT3-VMAX and 15,900 us for VIN-VMAX. Not run: ss_cold and ff_hot, and the run
  after moving the tops (their bias is zero by construction; the node voltages differ only by the
  tens of fF above).
- Scratch deck: benches/startup.sp (the whole converter, the stage extracted from the layout at
  3f4313c: XN12 and XN23 already moved, the tops still on VMAX) with the harness's include made
  absolute, the run stopped when SEL rises, BOT1..BOT3, TOP1..TOP3, VIN and VMAX saved, and the
  light's pre-run lengthened from 2 ns to 1 us (last note), run by `signoff sim` on a scratch copy
  of signoff/wold_charge.toml with that bench added.

## 24. Non-overlap generator and pgood: fixed losses
- Symptom: no-load input power 2.810 uW (limit 2.8) and efficiency 37.9 % (limit 40) at tt,
  0.45 V (CI run of 8cd6e68). Of clock_gen's 697 nA from VMAX at 1.75 V, 250 kHz, the four RC
  delay stages took 217 nA, the non-overlap gates and line sensing 159 nA; pgood took 132 nA
  (scratch, below).
- Causes: (a) each path had two delay stages, and every inverter that read a slow RC edge (the
  second delay stage, 82 nA each; the NOR after it) conducted from rail to rail through the whole
  edge; (b) after the handover PH_P and PH_S sit 0.06-0.15 V below VMAX (the bootstrap node shares
  its charge with the line), and the lvt PMOS of the plain inverters sensing them leaked 94 nA
  (PH_P) and 28 nA (PH_S) while the line was high; (c) pgood's divider of 20.8 MOhm drew 84-96 nA
  of the block's 132 nA at 1.75 V.
- Fixes: (a) one RC stage a path (res_high_po 0.35 x 400 um into 20 fF) whose delayed output
  drives only the pull-up PMOS and a weak 0.42/2 keeper of a new non-overlap gate (wc_nog); the
  undelayed copy (the delay inverter's own output) drives its pull-down, so as the RC edge falls
  no strong NMOS is still on; (b) the PH_P and PH_SB sense inverters (wc_sinv) have two lvt PMOS
  in series, and PH_S is sensed in a NOR with PH_SB inverted (wc_snor), whose PMOS stack is off
  while S is on; (c) divider units of 0.35 x 3800 um (3.78 MOhm, 41.6 MOhm in all).
- Result (scratch, tt, 1.75 V, 250 kHz): clock_gen 697 -> 452 nA (245 nA, 0.44 uW at the input
  as 4 x 0.45 V x I); pgood 132.3 -> 84.5 nA (47.8 nA, 0.086 uW). Together ~0.53 uW less at the
  input; the no-load power would then be ~2.28 uW if the whole converter loses what the blocks
  alone lose: an estimate; the steady bench was not run. Dead time at the stage pins 9.8 ns (tt),
  8.2 ns (ff 70 C), 10.9 ns (ss 0 C) at 1.75 V in the same deck, 14.5 ns at tt before. At start-up
  (VMAX = VIN) the loop is faster than before: at tt, P off -> S on 2.1 us (2.9 before), S off ->
  P on 2.2 us (3.3); at ss 0 C on a 5.9 kHz ring clock 18.7 us (26.0) and 19.4 us (28.1).
  Start-up from 0 V (scratch deck of note 12: power_stage + clock_gen + ring_osc, VIN through
  100 Ohm, 0.1 uA with 400 pF, POR_OK from a behavioural stand-in, no sequencer or pgood), time for
  VOUT to reach 1.10 V, new against before: 165.0 / 165.3 us (tt, 0.40 V), 424.7 / 473.6 us
  (tt, 0.35 V), 1.040 / 1.113 ms (ss 0 C, 0.40 V), 46.4 / 46.8 us (ff 70 C, 0.45 V).
  The slower tap: pg_rise at 1 MHz 1.111 V (1.105 before), and POR_OK's release on the por
  bench's 1.2 V/ms ramp 0.887 / 0.886 / 0.879 V at tt / ss_cold / ff_hot (0.907 / 0.901 / 0.897
  before): the trip node D5 lags VOUT by the divider's RC.
- Runs: scratch decks under /tmp (not kept): clock_gen alone with 0 V sources in each
  instance's supply, power_stage (VIN 0.45 V, VOUT 1.75 V from its own source) as the gate load,
  VOUT and VMAX from a 1.75 V source through a 0 V sense source, a 250 kHz SEQ_CLK through 1 kOhm,
  SEL and POR_OK high through 1 kOhm, 64 us at a 1 ns step, currents over the last 20 us;
  the same with VOUT 0.25 V and VIN 0.35 V and the ring input clocked at 40 kHz (tt) and 5.9 kHz
  (ss 0 C) through 1 kOhm for start-up; pgood in the por bench's deck ramped to 1.75 V;
  `signoff sim signoff/wold_charge.toml pgood por` at the three corners, with 30 samples a corner
  for pgood (270 rising thresholds 1.0908-1.1183 V) and 10 for por (0.864-0.890 V).

## 25. Non-overlap sense PMOS of L = 1 stalled the start-up at ss 0 C
- Symptom: with the sense inverter's and the delay inverter's PMOS at 0.42/1 (lvt), at ss 0 C with
  VMAX = 0.31 V the S-side delay output never rose and P's turn-on waited 168 us after S fell
  (28 us before), on a 5.9 kHz ring clock.
- Cause: an lvt PMOS of L = 1 passes 0.07 nA at |Vgs| = 0.31 V, ss 0 C (DC, W = 0.42), against
  7.2 nA at L = 0.35 and 0.57 nA at L = 0.5; the delay stage's ~45 fF then takes tens of us.
- Fix: the delay inverter keeps 0.42/0.35; the sense inverters take two 0.42/0.35 in series
  (2.6 nA at ss, 0.31 V; 9.6 nA of leakage at 0.15 V below a 1.75 V rail at tt, 74 for one).
- Run: the scratch start-up deck of the note above at ss 0 C.
## 26. Start-up at ss_cold and ff_hot, 0.35 V
- Symptom: from 0 V at 0.35 V, 0.1 uA, VOUT stopped at ~0.16 V at ss, 0 C and at 0.265-0.268 V at
  ff, 70 C (scratch start-up deck, input held through 100 Ohm; ../shared/first-cut-measurements.md,
  section 2, with the bench light sized at the run's temperature).
- Causes: (a) ss 0 C: the lvt tops, gates kicked only ~0.29 V above their source at VIN, and the
  PMOS top helpers filled the flying capacitors with a ~200 us time constant against a 76 us phase,
  and the output path (XN3, nfet_01v8_lvt 4/0.15) dropped ~0.36 V. (b) ff 70 C: at VMAX = VIN an
  off pfet_01v8_lvt 0.42/0.35 leaked 75 nA against the 68 nA of the logic's 1.5/0.5 NMOS, so NAND
  outputs stayed at ~0.25 V and the clock stopped; the VIN-BOT1 helper then let the series path
  pull VOUT into the selector's dead zone, and VMAX sagged to 0.305 V. (c) Once (a) was mended,
  ss 0 C at 0.35 V levelled near 1.08-1.10 V: on the 5.9 kHz ring the stage's slow-switching
  impedance is 3 / (270 pF x 5.9 kHz) ~ 1.9 MOhm. A ring twice as fast from the start stalled at
  ss 0 C (0.157 V): the logic at VMAX ~0.31 V is too slow for it.
- Fix: (a) XHT1, XHT2 are native nfet_05v0_nvt 2/0.9 on the substrate gated by PH_P (were
  pfet_01v8_lvt 8/0.5 gated by BOT2, BOT3), XN3 is nfet_05v0_nvt 2/0.9; (b) logic-cell PMOS
  L = 0.5 (from 0.35); (c) ring_osc switches 150 fF of each starved node's 225 fF out once POR_OK
  is high (VOUT ~0.9 V), which doubles the ring (11.5 / 80 / 249 kHz at ss / tt / ff, 0.35 V).
- The PMOS helper pair XHT1 (gate BOT2) and XHB1 (gate PH_P) had both been on in the
  parallel-to-series dead time. Measured (scratch, charge leaving TOP1 through XHT1 from PH_P
  falling through VIN/2 to PH_S rising through VIN/2): 0.355 pC a cycle at start-up (tt, 0.40 V,
  first 150 us; the run's phases were microseconds long) and 0.025 pC a cycle at steady state
  (tt, 0.45 V, no load, after the handover, 250 kHz), against an estimate of ~0.1 pC. With the
  native XHT1 on PH_P this path is gone (below 1e-5 pC a cycle in both runs). What remains is the
  phase edge itself: as PH_P rises, the native helper, like the lvt top beside it, conducts from
  TOP1 (still ~2 VIN) to VIN before the bottom switch has pulled BOT1 down: 0.33 pC a cycle at
  steady state through XHT1 (0.034 pC through the PMOS helper before).
- Runs: scratch start-up decks at ss 0 C, tt, ff 70 C (docs/attempts/startup-corners.md,
  attempts 1-5); scratch steady deck (tt, 0.45 V, no load; power_stage + clock_gen + ring_osc,
  SEL, POR_OK, STOP at VOUT, SEQ_CLK 250 kHz, no pgood or sequencer): input power 2.602 uW before,
  2.427 uW after; ring and selector benches at all three corners on ba243a5.

## 27. The whole check took 98 minutes: where the time went, and what was done
- Symptom: one `.ci/run` took about 98 minutes (README of commit 9aee9a1): start-up runs 49-55
  minutes with a handover, steady 34-37, stress 34; a run past 120 minutes does not land.
- Cause, measured on a scratch deck of the whole converter from VOUT = 1.45 V at tt, 0.40 V,
  1 uA, through the handover to 240 us (`signoff sim` of a scratch configuration, one run a core,
  four side by side): the time points, not the flip-flops. With the tolerances the kit's flops
  need (chgtol 1e-18, trtol 1) the run took 117,899 accepted points (628 s); with the sequencer's
  flops no longer clocked after the handover (rtl/sequencer.sv, step 5) 116,426 (627 s): the
  flops are not what keeps the step small, every small node of the analog blocks is. chgtol
  1e-16 took 58,197 points (325 s), 1e-15 41,313 (248 s); VOUT over 160-240 us agreed within
  0.04 mV and the ripple within 0.01 mV across the three, and the sequencer's outputs followed
  the RTL in all of them (read with the check below). After the handover the run takes ~260
  points a microsecond at 1e-16 (~1,000 a bench period), before it ~190.
- What was done:
  - chgtol 1e-16 with trtol 1 in every deck that holds the sequencer (half the points). 1e-15
    would save another 30 %, but mis-simulated the flops in two of five runs in
    ../shared/first-cut-measurements.md, section 4, while the figures looked right.
  - The sequencer holds its flops' bench clock high once RING_STOP is up (gclk = BENCH_CLK |
    RING_STOP): no flop is clocked after the handover. It saves the flops' clock power; it does
    not save simulation time (above).
  - Every whole-converter run checks the sequencer's outputs against its RTL
    (scripts/waves.py, sequence_faults; steady and startup print seq_faults and give no figure
    with any), since a mis-simulated flop does not show in the figures.
  - steady: pass 1 lasts 150 us from VOUT = 3.75 VIN (was 300 us from 1.15 V); the start-up
    bench's tail after the handover is 0.32 ms (was 1.02 ms; pg_held asks for 0.3 ms, 75 bench
    periods); stress runs 0.4 ms (was 0.6 ms).
- A 200 ns bound on the step (tran's tstep, which ngspice takes as the largest step) saved
  17 % of the points on the scratch deck (48,210), but in the steady runs at tt, 0.45 V (1 uA and
  no load) SEL and RING_STOP fell together in 0.4 ns at a bench clock's rising breakpoint, with
  PG high and no clock edge at the flops (gclk held high), at 125 us and 145 us: the stage then
  had no clock and VOUT fell to 1.0 V. The sequence check gave seq_faults = 3 and no figure. The
  step bound is back at 20 ns, as in every run that was checked.
- Runs: the scratch decks above (build/exp, not kept); `signoff sim signoff/wold_charge.toml
  steady --corner tt` on commit 2277004's parent with tstep 200 ns.
- Open: 1e-16 is not safe everywhere. In the whole check of commit cc4effa the steady run at
  ss_cold, 0.40 V gave SEL rising at 21.978 us, 17 ns before its clock RING_LS fell, ~1 us after
  its D input (ready) rose, with nothing else moving: a flop mis-simulated. The sequence check
  caught it (seq_faults = 1) and the run gave no figure, so vout_min, ripple and dead_time have no
  figure at ss_cold (signoff/pending). Next: chgtol 1e-17 (0.65 x the points of 1e-18, first-cut
  measurements) in the runs that hand over at ss_cold.

## 28. Start-up bench: the light sized at the run's temperature (note 14 mended)
- Fix: a dark reference copy of the cell (XDARK) held at {vdd} gives its diode's current at the
  run's temperature in the 2 ns pre-run; the stiff cell is sized from it. An unloaded copy of the
  sized cell (XOPEN) shows where the light alone holds the input (vin_dark_mv, ~+1.3 mV).
- A first try read the dark diode at 1.1e-14 A instead of ~5 nA at tt, 0.40 V: the junction sits
  behind 1 kOhm and 75 pF (75 ns) and had not charged in the 2 ns pre-run; the cell was sized
  ~1e6 times too large and held VIN at 0.066 V. Both copies' junctions now start at {vdd} (.ic).
- Run: `signoff sim signoff/wold_charge.toml startup --corner tt` (vin_dark_mv = -334.5).

## 29. Steady bench: a light trimmed during pass 2 did not settle (tried, removed)
- Symptom: with the light of pass 2 trimmed by an integrator on VIN's error (time constant ~45 us
  as estimated from the cell's diode into CJ and C_IN) until the window, at tt, 0.45 V, no load
  the mean VIN ended 5.04 mV high (no figure) and was still drifting; at 0.35 V, 1 uA it was
  2.3 mV high, drifting.
- Cause: the cell does not see 480 pF but the output's 400 pF reflected through the 1:4 stage as
  well (~16 x 400 pF at the input), so behind the diode's ~50 kOhm at no load the input settles
  with ~300 us; the trim took up the start transient of the first 100 us and could not undo it
  within the run.
- Fix: the trim is gone; pass 2's light is sized from pass 1 as before. Note 16 (ff_hot) stays
  open: the stage's input ripple and the diode's exponential are still not followed.
- Run: `signoff sim signoff/wold_charge.toml steady --corner tt --schematic` (four conditions).

## 30. Ring output buffer B3 sized for its load
- Symptom (review of the first cut): the ring's last buffer B3 (PMOS 3/0.35, NMOS 60/0.5) was
  sized for ~2.2 pF, a start-up doubler that was removed; it loaded B2 with ~0.25 pF of its own
  gate and drew that charge from VIN at every ring edge.
- Fix: B3 drives only the level shifter's input (~50 fF): PMOS 1/0.5, NMOS 10/0.5 (L = 0.5 on
  the PMOS keeps its ff 70 C leakage below the NMOS's pull-down at 0.35 V).
- Run: `signoff sim signoff/wold_charge.toml ring --corner tt,ss_cold,ff_hot --schematic`:
  swing 108.3 / 115.9 / 107.1 %, 41.1 / 5.9 / 129.0 kHz, ls_ok = 1 at all three.

## 31. Start-up on the extracted stage stalled at ss_cold: the phase lines' wiring took the kick
- Symptom: in the whole check of commit cc4effa (README), with every run on the extracted power
  stage, the start-up bench handed over at tt (0.222 ms) and ff_hot (0.116 ms) at 0.40 V, but not
  at ss_cold, 0.40 V (VOUT rose to 0.34 V by 0.6 ms and fell back to 0.18 V, VMAX 73 mV below VIN),
  nor at 0.35 V at tt (VOUT 0.26 V at the 6 ms cap) or ss_cold (0.13 V); at ff_hot, 0.35 V the run
  passed signoff's 30-minute time-out. The same bench on the schematic stage handed over at every
  corner (ss_cold 0.715 ms at 0.40 V, 2.73 ms at 0.35 V). With the ring's former output buffer on
  the extracted stage, ss_cold at 0.40 V still stalled (VOUT 0.178 V).
- Cause, found by adding the extracted capacitances to the schematic stage in groups (scratch
  copies of cells/power_stage.spice with the C lines of the extracted netlist pasted in;
  `signoff sim signoff/wold_charge.toml startup --corner ss_cold --schematic --at vdd=0.40`):
  the three bottom plates alone (1.85 pF each) started (SEL rose at 0.678 ms, VOUT 1.549 V at
  the end); the top plates and the other non-gate wiring alone started (0.680 ms); the 32
  capacitances on PH_P, PH_S and PH_SB alone (PH_P 0.10 pF, PH_S 0.07 pF, PH_SB 0.04 pF to VSS,
  PH_P-VIN 30 fF, PH_P-PH_S 15 fF, a few fF to each plate) stalled it at 0.178 V, as all 65 did
  (0.180 V). The bootstrap drivers kick PH_P and PH_S by VIN through a 1 pF capacitor: against
  the schematic's ~0.1 pF of gates ~90 % of the step reached the line, against ~0.25 pF on the
  drawn line ~80 %, some 45 mV less gate drive at VIN = 0.35 V, a factor ~3 in subthreshold
  current at 0 C.
- Fix: first the bootstrap capacitor XCB 1 -> 3 pF (~92 %), runs below; then, since 3 pF broke
  the stress rating at ff_hot (note 35), the gate lines were redrawn just below the switches
  (PH_P's wiring 0.16 -> 0.08 pF) and XCB is 1.5 pF (~89 %). After the handover XCB only lends
  the line its charge and is refreshed to VMAX, so it costs no power there.
- Runs with 3 pF on the first drawn lines (`signoff sim signoff/wold_charge.toml startup --corner
  C`, extracted stage, the tolerance window of note 32): tt 0.183 ms (0.40 V) and 0.357 ms (0.35 V), ss_cold 0.897 ms
  (0.40 V), ff_hot 0.098 / 0.156 ms, PG held in each, seq_faults 0. The gate-wiring-only copy with
  3 pF handed over at 0.966 ms (ss_cold, 0.40 V). At ss_cold, 0.35 V the converter still stalled
  (VOUT 0.162 V at the 6 ms cap): see note 34.
- The bisection's ss_cold run with the bottom plates alone gave seq_faults = 1 at 1e-16 (SEL rose
  40 ns before the RING_LS edge that clocks it), and the full extraction with 3 pF at 1e-16 raised
  RING_STOP 20 us after PG with SEL never up, which the sequence check did not yet look for: it
  does now ("RING_STOP was high before SEL rose", tests/test_post.py). Note 32.

## 32. The sequencer's flops at ss_cold: a tight tolerance only while they are clocked
- Symptom: at ss_cold three whole-converter runs at chgtol 1e-16 mis-simulated the sequencer's
  flops: the steady run of the cc4effa check (SEL 17 ns before its clock edge), and the two
  ss_cold start-up runs of note 31 (SEL 40 ns early; RING_STOP with SEL low, the stage then had
  no clock and VOUT fell from 1.21 V to 0.56 V).
- Cause: the kit's flops need the tight tolerances of note 8 while they switch; 1e-16 halved the
  cost (note 27) and was right at tt and ff_hot, not at ss_cold.
- Fix: the flops are clocked only between PG's rise (before it they are held in reset) and
  RING_STOP's (gclk is held high after it). The steady and start-up decks run at chgtol 1e-16 up
  to PG > 0.95 V, switch to 1e-18 (`option` in the control block, then `resume`; ngspice takes the
  new value at the resume: a scratch RC deck printed chgtol 1e-12 before the resume and 1e-19
  after it, and its accepted points changed; ../shared/first-cut-measurements.md, section 4,
  records the opposite for its own deck, so each start-up run prints the point counts at PG and at
  RING_STOP, n_pg and n_rs), and go back to 1e-16 once RING_STOP is above 0.6 V. Cost at ss_cold,
  0.40 V start-up (3 pF run): 15,472 of the 54,138 accepted points up to RING_STOP fell in the
  window; the whole check of commit 901d41c took 37 minutes with it (README).
- Runs: the start-up runs of note 31 (seq_faults 0 at every corner and both inputs); steady at
  ss_cold, 0.40 V, 1 uA: handover 22.0 us, seq_faults 0, vout 1.509 V, ripple 15.5 mV, dead time
  12.9 ns (`signoff sim signoff/wold_charge.toml steady --corner ss_cold`).
- Still seen: in the same steady call the no-load run at ss_cold, 0.45 V lost its stage clock in
  pass 1 (from VOUT = 1.69 V: SEQ_CLK and RING_STOP followed the RTL's timing while SEL stayed at
  0 V in every written point; scratch copy of the run with pass 1 written out, not kept), so pass 1 measured 8 nA, pass 2's light was sized for that and VIN sagged to 0.24 V: no
  figure. Pass 1's lines are not checked by the post script; the row it feeds is the printed
  no-load power at every corner. That run had the 3 pF capacitor on the first lines; in the whole
  check of commit 901d41c (1.5 pF, redrawn lines) the same condition gave 2.503 uW, and every
  steady and start-up run gave seq_faults = 0, ss_cold included. The whole check took 37 minutes.


## 33. Selector leakage from VMAX back to VIN at ff_hot; output ripple 20.3 mV
- Symptom: in the whole check of commit cc4effa the steady run at ff_hot, 0.40 V, 1 uA drew
  6.2 uW and gave 20.32 mV of output ripple (limit 20): the charge a cycle into the load
  capacitance was that of ~2.5 uA, not 1 uA.
- Cause: the selector's XSA (VIN to VMAX, 16/0.35 lvt) sits at Vgs = 0 after start-up with
  VMAX - VIN ~1 V across it and leaks 92 nA/um at ff 70 C (0.45 V across; more at 1 V): ~1.5 uA
  from VMAX, that is from VOUT through the stage, back into VIN.
- Fix: XSC, a pfet_01v8_lvt 32/0.35 in series with XSA on the VIN side, gate POR_OK. Until POR_OK
  rises (VOUT ~0.88 V) its gate sits at 0-16 mV (start-up runs of note 31) and it conducts with
  |Vgs| = VIN; afterwards its gate is at VOUT, above both of its terminals, and the pair leaks far
  less than XSA alone. XSB alone holds VMAX = VOUT once POR_OK is high.
- Runs (extracted stage; with the 3 pF bootstrap capacitor of note 31 and the tolerance window of
  note 32): `signoff sim signoff/wold_charge.toml steady --corner ff_hot --at vdd=0.40 --at
  iload=1e-6`: ripple 16.48 mV, 5.131 uW in, VOUT 1.485 V (1.446 V before), VIN mean 0.3967 V,
  dead time 10.0 ns. At tt, 0.45 V: no load 2.753 uW (2.813 before), 1 uA 38.34 % (37.79 %),
  4.468 uW in, VOUT 1.713 V; `signoff sim signoff/wold_charge.toml steady --corner tt --at
  vdd=0.45 --at iload=0` and `--at iload=1e-6`. In the whole check of commit 901d41c (README;
  redrawn gate lines and 1.5 pF, note 35): ff_hot ripple 16.06 mV, 5.076 uW in, VOUT 1.486 V;
  tt no load 2.624 uW, 1 uA 39.51 %; no-load input 2.503 uW at ss_cold and 4.565 uW at ff_hot.

## 34. Start-up at ss_cold, 0.35 V on the extracted stage: the bottom switches (open)
- Symptom: with the 3 pF bootstrap capacitor (note 31) the start-up bench still stalls at
  ss_cold, 0.35 V on the extracted stage (VOUT 0.162 V at the 6 ms cap), as with a wider driver
  pull-up, a 6 pF capacitor, or both (docs/attempts/startup-corners.md, attempts 6-9). The
  schematic stage with only the extracted gate-line capacitances pasted in stalls the same way
  (0.161 V).
- What the waveforms show (scratch copies of that run and of the schematic stage without
  capacitances, PH_P, PH_S, PH_SB, TOP1, BOT1, TOP3 written out, first 1.2 ms; not kept): VMAX
  0.34 V in both. The kicked high level of PH_P is 0.537-0.567 V with the drawn lines against
  0.589-0.629 V without them, PH_S 0.595-0.601 V against 0.647-0.652 V, some 50-60 mV less, more
  than the capacitive divider alone (3 pF against ~0.25 pF) accounts for. In each parallel phase
  (~70 us) the bottom switch XMB1 (nfet_01v8_lvt 4/0.15, source on VSS, gate PH_P) then pulls BOT1
  from 0.35 V only to 0.15-0.26 V, where without the lines it reached ~0 V, so C1 is barely
  recharged: TOP1 - BOT1 ends near 0.05-0.15 V instead of ~0.34 V. The bottom switches, not the
  tops (native helpers), limit the pump at 0.35 V and 0 C.
- Not yet done: a bottom switch that conducts at these gate levels but stays off with its gate
  at 0 V and k VIN across it in the series phase (a native device does not: it conducts at
  Vgs = 0), or a larger kick that keeps within the 1.95 V stress rating at ff_hot, where the kick
  rides on VMAX ~1.5 V until the handover (note 35).

## 35. The kick against the stress rating at ff_hot; gate lines redrawn
- Symptom: with the 3 pF bootstrap capacitor of note 31 the stress bench at ff_hot (0.45 V, no
  load, from 0 V) gave 1.9531 V against 1.95, on the gate of a sense NOR's NMOS
  (xdut.xcg.xss2.xna, g-s, PH_S to ground at 75.5 us, before the handover).
- Cause: the drivers kick PH_P and PH_S by ~0.9 VIN above VMAX until the handover, and at ff_hot
  the converter reaches VOUT ~1.5 V before the sequencer hands over (PG, then 5 bench periods and
  a ring edge). A larger kick fraction, wanted for start-up at ss_cold, raises that level.
- Fix: the gate lines PH_P, PH_S, PH_SB and VMAX run in metal2, 0.5 um wide and 2 um apart, just
  below the switches instead of 45-57 um above them, so each gate's metal3 stub is a few um long
  (layout/power_stage.py): extracted PH_P to VSS 104 -> 51 fF, PH_P-VIN 30 -> 4.6 fF, PH_S to VSS
  68 -> 42 fF, PH_SB to VSS 44 -> 32 fF; PH_P-PH_S 15 -> 18 fF (DRC, LVS and the planted fault
  still pass: `signoff run signoff/power_stage.toml`). With the lighter lines 1.5 pF gives about the
  kick fraction that 3 pF gave before.
- Runs (`signoff sim signoff/wold_charge.toml startup --corner ss_cold` and `stress --corner
  ff_hot`, redrawn lines): 1.5 pF: handover 0.929 ms at 0.40 V, stall at 0.35 V (0.158 V), stress
  1.9138 V (xdut.xpg.xmxp2, d-s, in pgood); 2 pF: 0.897 ms, stall at 0.35 V (0.159 V), stress
  1.9421 V (PH_S, as above). On the first lines, 2 pF: ss_cold 0.40 V stalled (0.177 V), stress
  1.9096 V. 1.5 pF is committed.
- Next: end the kick once VOUT is well above the tops' need (PG rather than the handover would
  take it off at ~1.1 V), which would free the kick fraction from the stress rating.

## 36. The model's transistor reference: the cell alone cannot hold the input at 20 kHz
- Symptom: the model bench's reference (power_stage and clock_gen on the bench clock, 0.40 V,
  1 uA, tt), with the cell sized as the steady bench sizes it (a quarter of the draw in its diode)
  and the hold opened, landed its mean VIN at 0.367 V at 20 kHz; moving the light by the diode's
  exp(dV / Vt) overshot to 0.417 V, and Vout swung 0.97-1.19 V with it (scratch runs of
  scripts/model_bench.py at tt, the first cut of the reference).
- Cause: at 20 kHz each cycle's charge (~51 pC out, ~200 pC in) comes from C_IN and the cell's
  75 pF in bursts: VIN swings ~0.3 V, the diode's mean current is far above its current at the
  mean voltage, and the flying capacitors charge to VIN at the end of the parallel phase, well above
  the mean. A series R_1 of C_IN's swing (eq. 2 with a_c = 1/4, the model's first cut) does not
  describe it: the capacitors see more than the mean, not less.
- Fix: the reference keeps the hold (100 Ohm to 0.40 V) on in both passes and lights the cell to
  carry the draw, so the hold takes only the stage's ripple; the model's R_1 is that source's
  resistance (100 Ohm in parallel with the cell's 1 kOhm). With it the model and the transistors
  agree to ~1-2 % at 20 kHz, 250 kHz and 2 MHz at tt (the model bench's CI run, README). The
  cell-fed input at low frequency is a limit of the cell and C_IN (R12), not of the model; the
  steady bench at 250 kHz shows its ripple (row vin_ripple).
- The first cut's output term R_CL = 1 / (2 f C_L) was also too large: in the slow-switching limit
  the series phase joins the stack (C_s = C_ST / 3) to C_L, VOUT jumps and then falls with both, so
  the mean lies only q/8 (1/C_L - 1/(C_L + C_s)) below the series phase's end level (0.23 kOhm at
  250 kHz, not 5 kOhm; the 20 kHz run showed 1.009 V against 0.94 V from the first cut).

## 37. The sequencer's Icarus benches: the figure line and the reset window
- Symptom: scripts/seq_bench.py refused every run at first; then the reset test counted 28 outputs
  unknown on the RTL (the first `python3 scripts/seq_bench.py` and `vvp` of seq_reset_tb).
- Cause: `$finish` prints "$finish called at ..." after `failures = 0`, so the figure was no longer
  the last line; the reset test sampled in the same time step as PG fell, before the reset acted.
- Fix: `$finish(0)`; both check windows open 10 ns after PG falls.

## 38. The sequencer's flow: clock gates unchecked, and corners mixed
- Symptom: OpenSTA inferred no gating check on the OR (gclk = BENCH_CLK | RING_STOP) or the AND
  (SEQ_CLK); with `set_data_check` the setup was judged against the edge before the launch
  (-2000 ns). The flow's own finish report then gave hold 0.175 ns on a path whose capture clock
  carried slow-corner delays against fast data (`openroad` on 1_synth.odb; `python3 scripts/flow.py`).
- Cause: data checks are zero-cycle by default; with both corners loaded in one session a clock's
  latency mixes them (`signoff help closing`).
- Fix: data checks with `set_multicycle_path -setup 1` / `-hold -1` on each enable
  (flow/sequencer/constraint.sdc); each corner timed alone on the routed block
  (flow/sequencer/sta_corner.tcl): hold 0.18 ns fast, 1.77 ns slow.
- KLayout and Qt wrote ~/.klayout and /tmp/runtime-root on the first flow run: HOME and
  XDG_RUNTIME_DIR are now set under build/flow.

## 39. A takeback can cut a stage-clock pulse short (open)
- Symptom: in the self-checking bench (seq_tb, seed 1, 1000 cases), 320 of the random takebacks
  cut the stage clock's current pulse short: 273 of 644 after a completed handover, 44 of 74 while
  SEQ_CLK ran with the ring still running, 3 of 109 with SEL up and SEQ_CLK not started.
- Cause: PG low resets SEL at once (asynchronous reset, R6, R7), whatever the clocks' phase.
- Handling: the bench fails every runt that does not span a PG fall, and counts and prints the cut
  ones ("asynchronous takeback: N") without failing them. PG's real sources mostly avoid the cut:
  pgood decides on the stage clock's rising edge, so BENCH_CLK is then high, and the missing-clock
  detector fires only with the clock stopped. The non-overlap generator in clock_gen senses the
  lines themselves, so a short clock pulse gives a short phase, never an overlap; the
  whole-converter takeback bench (benches/takeback.sp) runs the takebacks on the transistors.

## 40. pgood's missing-clock detector: timeout, reference start-up, the 1.0 V point
- The detector (R6, cells/pgood.spice): a weak-inversion beta multiplier (I2 ~1.9 nA at tt through
  22.7 MOhm of res_high_po) charges two 110 fF timers, one timing CLK low and one CLK high, each
  watched by a scaled copy of the reference's own NMOS, so n kT/q cancels and the timeout is set by
  R, C and device ratios; SEL low holds both timers in reset and forces the trip low. ~4.4 nA.
- Symptom: 45-61 us trips with the first comparators. Cause: their 2/4 NMOS units put ~185 fF of
  gate on the timing node. Fix: 1/2 units; T = 13 us + 0.16 us/fF at tt, 28-37 us (scratch runs of
  the detector alone, three corners, 1.0 / 1.5 / 1.8 V).
- Symptom: 59.5 us at tt on the first missclk run, then no trip at all at ss_cold, 1.0 V (the
  reference at 2 mV instead of 35 mV). Cause: a kick onto the NMOS gate node alone decayed before
  the PMOS gate node (~140 fF at nA) slewed, so the loop fell back; a 200 fF capacitor from PORB
  onto the PMOS gate then tied that node to VSS and starved the reference when VOUT fell.
  Fix: a transistor pulse at the power-on reset's release (NOR of PORB and a delayed POR_OK) pulls
  the PMOS gate node down, with no capacitor on either gate node; it holds through 1.2 -> 1.0 ->
  1.8 V steps at all corners (`signoff sim signoff/wold_charge.toml missclk`, ss_cold, 1.0 V).
- The bench (benches/missclk.sp) ramps VOUT to max(vout_mc, 1.2 V) first: PG cannot be set below
  its 1.10 V threshold, so a bench held at 1.0 V from the start had no trip to time.
- ngspice: in `let` and `if` lines of a control block, `<` and `>` can be read as redirections
  (false_trips printed 2.9994 and a file named "0.75" appeared); the deck uses `lt` and `gt`.
- Result (schematic, 10 mismatch samples a corner): trips 27.95-43.1 us against 15-80 us, no false
  trip (SEL low at 4 kHz for 1 ms; a 12 us handover gap); pg_rise, pg_fall and por_on_v moved by
  less than 1 mV, pgood's idle current +3.7 to +5.5 nA.

## 41. Takeback bench: the sequencer's flops reset in one large time step
- Symptom: in the takeback bench at tt with the bench clock stuck high (tb_case 1), SEL,
  SEQ_CLK and RING_STOP fell together 23 ns before PG did, within one 3.5 ns step of the
  simulator, while PG still sat at 1.44 V; the post script counted "SEL fell before PG"
  (`signoff sim signoff/wold_charge.toml takeback --corner tt --at tb_case=1`, first version).
- Cause: numerical. Nothing but PG resets those three flops (three clocks, one reset), and a
  scratch rerun of the same deck saving pgood's nodes showed the step coming as the detector's trip
  node MC slewed through mid-rail, 10 ns before MC rose. With chgtol 1e-18 and reltol 1e-4 the same
  jump came at the same time; with the time step held to 4 ns, or with the gear method, SEL fell
  0.8 ns after PG, as the RTL has it (scratch reruns to 190 us, tt).
- Fix: the takeback deck holds the step to 4 ns (`tran 20n t_end 0 4n`); the post script's check
  of the sequencer stays as it is.
- The load step first used (10 uA for 40 us, then 8 uA for 100 us) never took VOUT below PG's
  falling threshold long enough (1.09 V and 1.107 V least, tt): the stage on the bench clock
  supplies ~50 kOhm's worth from the output. 14 uA for 80 us is now used.

## 42. Model bench: the drive fit at VMAX 0.8 V, ss_cold
- Symptom: in the whole check of commit 81f78c1 the switches and model benches stopped at ss_cold:
  "drive at VMAX 0.8: static current -1.05e-08 A below zero beyond the fit's noise" (the run was
  stopped after 51 minutes, its verdict certain to be FAIL).
- Cause: clock_gen's mean current at VMAX 0.8 V, ss 0 C was 150 nA at 250 kHz and 631 nA at 1 MHz:
  its charge a cycle is ~4 % larger at 1 MHz, where the slow logic's edges overlap more, so the
  two-rate fit's static current came out at -10.5 nA, beyond the 5 % of I(250 kHz) the check let
  pass. Its static current there is near zero (tt: 8 nA at 0.8 V).
- Fix: a static current below zero is taken as none and the charge a cycle as the 250 kHz one
  (the operating rate); a fit more than 50 % of I(250 kHz) below zero still stops the bench
  (scripts/model_bench.py, drive_fit; test in tests/test_model_bench.py). switch_ron at ss_cold:
  918.1 Ohm (`signoff sim signoff/wold_charge.toml switches --corner ss_cold`).

## 43. The whole check of d83d6ee: two steady runs past their 30-minute time-out
- Symptom: in the whole check of commit d83d6ee (`.ci/run`, fresh clone) the steady runs at
  ss_cold (0.40 V, 1 uA) and tt (0.45 V, no load) gave "ngspice had not finished after 30
  minutes"; the same runs took 13.5-17.8 minutes in the check of 901d41c.
- Cause: the machine's load stood at ~10 on 8 cores for the first half hour: the check's own eight
  runs and two scratch simulations running beside it.
- Fix: the steady bench's time-out is 45 minutes (signoff/wold_charge.toml). No whole check has
  run with it; the runs themselves are unchanged.

## 44. The kick ended at POR_OK; start-up at ss_cold, 0.35 V on the extracted stage (R15; notes 34, 35 mended)
- Symptom (R15): with the bench clock absent from power-up the stage stays on the ring, KEN = not
  (SEL and POR_OK) stays high, and at ff_hot, 0.45 V, no load the kicked lines rode ~0.9 VIN above
  VMAX ~1.7 V: 1.998 V against the 1.95 V rating (stress bench with the clock held at 0 V,
  xdut.xcg.xds.xpd, d-g). Apart from it, the start-up at ss_cold, 0.35 V stalled at ~0.16 V (note
  34), and the drivers' refresh PMOS had its n-well on VB, 0.06-0.15 V below its VMAX terminal
  once the line had taken its charge from VB (a forward-biased junction).
- Causes of the stall, found in scratch decks (docs/attempts/startup-corners.md, attempts 13-18):
  (a) the refresh PMOS (lvt 1/1, gate LINE) charged the 1.5 pF VB from 0 over ~1.3 ms at ss 0 C,
  VMAX = VIN, so for the first millisecond the kicked lines stayed at 0.42-0.50 V; (b) once VOUT
  came within a threshold of VIN, both selector devices sat near Vgs = 0, VMAX sagged to 0.30 V
  while VOUT's load drew through XSB, the logic on VMAX lost the series phase, and VOUT fell back
  (0.31 V at 2.1 ms, 0.13 V at 3 ms). With the lines up, BOT1 reached 0.01 V in each parallel
  phase: note 34's reading (the bottoms) came from the first 1.2 ms only, while VB was still low.
  The stage there is still slow: TOP3, with no native helper, charges to ~0.13 V of 0.35 V in a
  parallel phase at VMAX = VIN.
- Fix (clock_gen, commit 46928a8): KEN = not POR_OK (clockless, rises near VOUT 0.88 V, falls near
  0.45 V), so the kick ends by the converter's own level whatever the sequencer does; the refresh
  is two lvt 4/0.5 in series gated by RG = not KICK on VB (on except while kicked; RG rises before
  the plate); the refresh PMOS and RG's PMOS have their wells on WR = max(VB, VMAX) (a two-PMOS
  selector); XCB 3 pF (was 1.5; the kicked level at POR_OK is ~1.3 V at ff_hot, far from the
  rating); a native nfet_05v0_nvt 20/0.9 from VIN to VMAX with its gate at not POR_OK on VIN holds
  VMAX near VIN in the dead zone and is off (Vgs = -VIN) once POR_OK is high.
- Runs on 46928a8 (`signoff sim signoff/wold_charge.toml startup --corner C --at vdd=V --at
  iload=1e-7`): ss_cold 0.35 V handover 3.150 ms, PG held, seq_faults 0 (the run took 28 minutes
  of its 30-minute time-out); ff_hot 0.35 V 0.153 ms; tt 0.35 V 0.329 ms; stress with the clock
  absent (`stress --corner ff_hot --at clk_on=0`) 1.9341 V, on pgood's xdut.xpg.xmxp2 (d-s), no
  kicked line. Not run on 46928a8: stress with the clock running, startup at 0.40 V, steady. KEN = not POR_OK alone (74f61f0 with that
  line changed): ss_cold 0.40 V 0.970 ms; stress with the clock absent 1.9291 V.
- Open: the ss_cold 0.35 V run sits close to the bench's 30-minute time-out; between POR_OK and
  the handover VOUT levels near 1.19 V on the slow ring at ss_cold (scratch), just above pgood's
  rising threshold on the ring (1.095 V in that run).

## 45. On the ring alone the stage could not hold 1 uA at ss_cold (R16)
- Symptom: takeback at ss_cold, 0.40 V, 1 uA, bench clock stuck high: on the ring VOUT slid from
  1.48 V to 1.19 V in 240 us, still falling; with the bench clock absent, 1.30 -> 0.96 V over 450 us
  (../shared/design-review.md, R16).
- Cause: the ring's fast mode (POR_OK high) ran at ~28 kHz at ss 0 C, 0.40 V (scratch ring +
  clock_gen deck, VOUT 1.3 V): the stage's slow-switching impedance 3 / (270 pF x 28 kHz) ~ 400 kOhm.
- Fix (cells/ring_osc.spice): with POR_OK high all of each starved node's 225 fF is switched out
  (was 150 of it), and 60 of the bias diode's 80 um are switched out, so each starved mirror carries
  4/5 of I_B instead of 1/5. Scratch at 0.40 V, VOUT 1.3 V: 90 / 573 / 1171 kHz at ss / tt / ff
  (28 / 114 / 228 kHz before); the cap alone gave 50 kHz at ss, the diode split alone 39 kHz.
  Cost: clock_gen draws more from VOUT at the higher rate (0.15 / 0.99 / 3.35 uA, from 0.05 / 0.22 /
  1.55 uA, scratch). The slow mode also moved: 6.8 / 47.5 / 157 kHz (5.9 / 41.1 / 129 before; ring
  bench, 0.35 V), XNDW's drop degenerating the switched diode; ring_start still met (116 / 108 /
  106 %). No start-up run was made with it; note 12's margin at ss 0 C is untested.
- Runs: `signoff sim signoff/wold_charge.toml takeback --corner ss_cold --at vdd=0.40 --at
  iload=1e-6 --at tb_case=0` (commit 65c76a5): vout_hold 1.380 V, slope -6.6 mV/ms, PG held;
  the same at tb_case=1: pg_fall 36.76 us, ring restart 43.98 us, vout_least 1.377 V, PG again 1;
  ring bench at the three corners (commit 65c76a5). Case 0 at tt at chgtol 1e-16 did not finish
  within 30 minutes (commit 4d8885c); ff_hot not run.

## 46. PG re-set from a stale decision after a takeback (R18)
- Symptom: PG fell at 136.78 us and was high again 0.2 us later (R16's run), before any
  ring-clocked decision; takeback_again counted it.
- Cause: with the clock stuck high S kept its last "above"; the stopped ring parks RING_LS high,
  so the stage clock stayed high after SEL fell, and S set Q again as soon as SEL's fall dropped MC.
- Fix (cells/pgood.spice): an arm latch, cleared by MC or PORB and set only by CLK low (the
  StrongARM's reset phase); S sets Q only while ARM is high. scripts/takeback_post.py counts PG's
  rise only after a falling and then a rising RING_LS edge after the fall, with VOUT >= 1.08 V
  (tests in tests/test_takeback_post.py, R18's 0.2 us case included).
- Runs: ss_cold takeback above: PG rose at tev + 49.05 us, on the ring's first rising edge
  (49.04 us) after its first falling one (43.98 us), no early pulse. pgood and missclk benches at
  tt met every row (commit 65c76a5, missclk with its 10 mismatch samples); pgood, por and missclk
  at ss_cold and ff_hot, and por at tt, not run.

## 47. Takeback bench: the tail cut to tev + 150 us
- The ss_cold stuck-high run to tev + 270 us (note 45) had every figure by tev + 49.1 us and VOUT
  within 1.386-1.414 V from there on. The load-step case at tt to tev + 150 us (commit 4d8885c):
  pg_fall 37.13 us, ring restart 40.16 us, least VOUT 0.824 V (the step's own dip), PG again 1,
  seq_faults 0. Cases 1 and 2 at tt and case 1 at ff_hot were not run with the shorter tail.

## 48. The whole check in fewer core-minutes: runs cut to what their rows need
- Symptom: the whole check of commit 23d7c81 took ~408 core-minutes by its run folders (steady
  146, startup 88, pgood 51, takeback 42), against the specification's 240 (30 minutes on 8
  cores); on a 2-core machine it would not land. The new rows (stress_no_clock, ring_hold at three
  corners, the takeback at ss_cold and ff_hot) add whole-converter runs.
- Cause: a whole-converter run costs about one core-second per 0.1 us of a 250 kHz clock (~10 s a
  stage-clock period at tt); the step is set by the edges (docs/attempts/ci-time.md, attempt 1: a
  larger step cap saves at most 6 %, and at 250 ns the flops jump). The runs simulated more
  periods than their rows read.
- Fixes (each run still checks the sequencer against its RTL):
  - steady: not shortened (two runs, pass 1 0.15 ms and pass 2 0.45 ms from PG low, as in the
    check of 23d7c81). Tried and dropped (docs/attempts/ci-time.md, attempt 2): pass 2 as a
    continuation of pass 1 (the light resized by altermod and alter at 150 us, the hold opened
    2 us later, a window of 20 periods, ~0.43 ms in all). In the whole check of commit eb9d3b5
    the sequencer's flops, not clocked there, jumped at that restart: SEL fell 1.5 ns after it
    (tt, 0.45 V, no load; also at ff_hot, 0.40 V, 1 uA), the same with 1e-18 across the restart
    (scratch). Shorter still, the input's recovery after the hold opens (~3-4 mV dip, ~100 us:
    the load's 400 pF seen through the 1:4 stage against the cell's diode) left VOUT rising
    1.0-1.5 mV across the window.
  - startup: 0.19 ms after RING_STOP (0.31 before), with a check that VOUT is no longer falling at
    the end (pg_held).
  - takeback: cases 1-3 end 10 us after PG rises again (tev + 150 us at most); case 0 (ring_hold)
    runs 50 ring periods after PG's rise, counted in the control block, and reads the last 20:
    the ring's fast mode spans ~90 kHz (ss_cold) to ~1.8 MHz (ff_hot) at 0.40 V, and a fixed 400 us
    was 560 periods at ff_hot. Case 0 keeps the 20 ns step (no takeback in it; a 100 ns cap at
    ss_cold gave the same hold level, 1.3873 against 1.3871 V, 12.5 against 13.9 core-minutes,
    and PG's rise at 1.6 us instead of 14 us: not kept).
  - stress: 0.3 ms with the bench clock (0.4 before); without it, 80 ring periods after POR_OK
    (with 40, at ff_hot, 1.9329 V came 0.3 us before the run's end, on pgood's arm latch across
    VOUT: the largest voltage must come from a settled rail, not from where the run stops).
  - pgood: the ramp spans 1.04-1.16 V only (1.0-1.2 V before), at the same 1 mV a period.
  - missclk: runs 1 and 2 end once PG has fallen. deadtime: 4 periods (6 before).
- Steady's integration: gear (the trapezoidal rule let the flops jump in the handover at tt,
  0.35 V, 1 uA: SEL never rose while SEQ_CLK ran, in pass 1 of both deck forms; gear and a 4 ns
  step cap each gave a right pass 1 in scratch reruns, and gear a right pass 2: VOUT 1.3228 V,
  seq_faults 0). Cost: ~36 minutes a steady run in the whole check of ffc0eba.
- Found in the whole check of commit ffc0eba, open (signoff/pending): the light sizing (R10)
  misses by more than 5 mV at tt, 0.45 V, no load (VIN 0.4437 V; 0.4439 V in a scratch
  trapezoidal run of the same deck) and at ff_hot, 0.40 V, 1 uA (0.3929 V), so those runs give no
  figure: the light is sized from pass 1's held input and the converter then draws more from the
  soft cell (VIN's full ripple on C_IN), and where the cell's diode is small the step is large.
  The output ripple at tt, 0.40 V read 19.1 mV (12.0 mV in the trapezoidal continuation run of
  eb9d3b5); which of the two changes moved it was not found.
- Runs: see README, run-time table, for the whole check; the scratch runs above are named in
  docs/attempts/ci-time.md.

## 49. A floating node in pgood's arm latch, kicked above VOUT by the ring's fast clock (R15's row)
- Symptom: stress_no_clock (ff_hot, 0.45 V, no load, the bench clock absent) gave 1.987 V against
  1.95 V in the whole check of commit eb9d3b5, across xdut.xpg.xmbp4 (d-s, ARMB to ABX), at 62.5 us;
  VOUT itself was 1.70 V. With 40 ring periods after POR_OK (scratch) 1.9329 V at the run's end.
- Cause: ARMB's pull-up was CLKB's PMOS on VOUT, then ARM's PMOS to ARMB. In normal running ARM
  is high, so ARM's device is off and the node ABX between them is left to CLKB's device: each time
  CLKB rose, ABX floated and CLKB's edge kicked it ~0.28 V above VOUT (the stress run's waves: ABX
  up to 1.987 V with VOUT at 1.70 V, ARMB at 0). The ring's fast mode (~2 MHz at ff_hot) clocks it
  there on every cycle. The kicked gate lines no longer set the row (the kick ends at POR_OK).
- Fix (cells/pgood.spice): ARM's device on VOUT, CLKB's on ARMB; the node between them now sits
  between an off device and one that joins it to ARMB (low). Same logic (a series pull-up).
- Run: `signoff sim signoff/wold_charge.toml stress --corner ff_hot --at clk_on=0` (scratch clone
  of commit eb9d3b5 with the fixed pgood, 80 ring periods): 1.9073 V, on pgood's
  xdut.xpg.xmip (d-b, the comparator node P1, 0.19 V above VOUT at most, to ground). The whole
  check's figure is in README "Results".
- Found after it, in the same whole check of ffc0eba: at ss_cold with the bench clock stuck high
  PG rose again on the ring's first falling edge (tev + 44.0 us), before a fresh decision (R18's
  failing case again; tev + 49.05 us, on the first rising edge, in the scratch run of 65c76a5
  before the reorder and before the kick changes were merged). The arm latch's set (CLK low:
  CLKB rises, XMBN3 pulls ARMB down, ARM rises) races the StrongARM's reset of its stale output
  (S falls on the same CLK edge). The reorder touches only ARMB's pull-up, not that set path, so it
  is not the likely cause (read from the netlist; the cause was not found by a run). Open
  (signoff/pending, takeback_again_corners): the set path should let ARM rise only once S has
  fallen (ARMB's pull-down gated by S low as well as by CLKB), a fix at the latch, not built.

## 50. The whole check of ffc0eba: what failed in it (open)
- Runs: `.ci/run` on commit ffc0eba in a fresh clone with an empty HOME: SIGNOFF FAIL, 111.6
  minutes, 732.3 core-minutes.
- Load-step takeback (tt, 0.40 V, 14 uA more for 80 us): VOUT fell to -0.09 V and PG was not up
  again by tev + 150 us (0.824 V least and PG again at commit 4d8885c, before the kick's end at
  POR_OK and the ring's fast mode were merged). Cause not found; fix not made.
- Ring alone at tt (takeback case 0): the post script saw SEL rise without the bench clock, so
  pg_held = 0 (VOUT held 1.518 V). In a scratch run of the same deck (commit a1cddbf with the case-0
  deck) PG held. Cause (a flop jump or a real set) not found.
- Stuck-clock takeback at ss_cold: PG up again before a fresh decision (note 49).
- Steady light sizing at tt no load and ff_hot, 0.40 V: VIN 6-7 mV low, no figure (note 48).
- Not design faults, mended after it: the planted sequencer fault's patch no longer applied after
  a comment edit in its context (patch mended); signoff read restart's 0.082 ms against 3 ms as a
  unit slip (the startup bench declares t_handover_ms as printed); two pending rows were met.

## 51. The whole check ran past its 120 minutes: the sequencer's RTL in the long runs
- Symptom: the landing run of commit 6a7609a's check did not finish within CI's 7200 s (the spec
  step alone took 7047 s); the whole check of ffc0eba here took 111.6 minutes and 732 core-minutes
  (steady 325, takeback 115, startup 114, stress 46, the short benches and their mismatch samples
  the rest).
- Cause, by scratch runs of the steady deck at tt, 0.45 V, 1 uA, 100 us from its start (the
  handover included), one run a core: the kit's flip-flops in the sequencer (364 of the
  converter's ~650 transistors) need chgtol 1e-16 (note 8 and ../shared/first-cut-measurements.md
  section 4) and, in the handover at tt 0.35 V, gear integration (note 48). Gear, chgtol 1e-16:
  over 470 s; trapezoidal, 1e-16: 470 s, 36.5k points, handover right; trapezoidal at ngspice's
  default chgtol: 300 s, 17k points, and RING_STOP two bench periods early (the flops jumped).
- Fix: the whole-converter benches (steady, startup, stress, takeback) co-simulate the
  sequencer's RTL in Icarus through ngspice's d_cosim, between kit cells on VOUT
  (benches/sequencer_rtl.inc, the top wold_charge_rtl): buf_1 receivers with the netlist's other
  input loads, inv_1 drivers. The top level is now two levels (wold_charge_analog and the
  sequencer) so that both tops share the analog netlist. R7's restart case, where the flops'
  power-up state is the point, keeps the transistor netlist in a bench of its own
  (benches/restart.sp, on benches/startup.inc). The same 100 us: RTL at default chgtol 68 s,
  15k points; RTL at 1e-15 115 s, 25k points; RTL at 1e-16 about 230 s, 56k points.
- Kept at 1e-15, not the default: with the RTL at ngspice's default chgtol pgood's first decision
  from the steady deck's start came at 0.2 us, before its filtered tap (1.1 pF behind 6.2 MOhm)
  could have risen, against 12.9 us at 1e-15 and at 1e-16 alike: pgood's StrongARM and latches
  (nodes of ~10 fF) mis-simulate at the default. At 1e-15 the handover followed the RTL (PG 12.9,
  SEL 33.1, SEQ_CLK 41.0, RING_STOP 49.0 us) and VOUT and the input current over 80-100 us were
  within 0.03 % of the 1e-16 run's.
- What the RTL does not simulate: the flops' metastability and supply current (leakage of 11 flops
  and 8 gates, a few nA; their clocks are gated off after the handover). Pass 1 of the steady deck
  at tt, 0.45 V drew 9.624 uA (1 uA) and 5.825 uA (no load) against 9.611 and 5.816 uA with the
  transistor netlist and gear in the check of ffc0eba.
- Also found: the steady deck's second pass started with the cell's junction node at 0 V, and
  its 75 pF pulled VIN to 0.412 V and VOUT from 1.739 to 1.594 V in the first 20 us (tt, 0.45 V,
  no load, the check of ffc0eba); the pair crept back with the input's slow time constant and the
  window's VIN was still 6.3 mV low at 450 us. The junction now starts at the level pass 1's draw
  sets (.ic v(xpd.npd)).

## 52. R18 again: the arm latch's set raced the stale decision; a latch jump at chgtol 1e-15; the load step's ideal sink
- Symptom (R18): takeback at ss_cold, 0.40 V, 1 uA, bench clock stuck high: PG up again at tev +
  44.0 us on the ring's first low CLK, before a fresh decision (the whole check of ffc0eba; again
  in a scratch run of the co-simulated deck, `signoff sim signoff/wold_charge.toml takeback
  --corner ss_cold --at vdd=0.40 --at iload=1e-6 --at tb_case=1`).
- Cause: ARMB = NOR(CLKB, ARM) let ARM rise on CLKB's rise, in the same edge in which the
  StrongARM's reset pulls AN up and so S (the stale "above") down: two paths of equal depth.
- Fix (cells/pgood.spice): ARMB = NOR(CLKB AND AN, ARM). The rise of AN pulls S down in one stage
  and ARM up in two, so S has fallen before ARM can enable the set. The two gates added on AN are
  matched by dummy gates on BN. Run: the same case, PG fell at tev + 36.77 us, the ring restarted
  at 43.98 us, PG rose again on a fresh decision (pg_rise_again = 1), least VOUT 1.382 V
  (co-simulated deck at chgtol 1e-16, before commit f0536e1 was amended by this note's bench
  changes; the whole check's figures are in README "Results").
- Found on the way: in the same case at chgtol 1e-15 pgood's Q and XL (the PG latch) flipped
  together in one 4.7 ns step at 36.18 us, before tev, with every input of the latch steady (CLK
  low, AN and BN precharged, S low, MC and PORB low): a simulator jump like the flops' (note 8),
  which made PG fall and the handover start again (handed = 0). The takeback bench, which is
  about pgood's latches, runs at chgtol 1e-16. Steady, startup and stress stay at 1e-15: there
  such a jump can only show as PG falling, which resets the sequencer, and their post scripts
  give no figure when SEL falls after the handover (steady, startup) or is read in the stress
  run's every node.
- The load step (takeback case 3, tt): 14 uA more load for 80 us took VOUT from 0.87 V at PG's
  fall to 0 V, and the bench's ideal step sink then pulled it to -0.09 V (forward-biasing the
  IP's junctions to ground). The stage on the ring does not carry 15 times the rated load at
  VMAX below ~0.9 V, where the gates are no longer kicked (the kick ends at POR_OK, R15); after
  the step the converter starts again from near 0 V. The step sink now fades out below 0.2 V as
  the domain's load does; the run still ends at tev + 150 us.
- Still open: after the step, with the rated 1 uA drawn, the start-up path does not get the rail
  back. A scratch run to tev + 700 us (`signoff sim ... takeback --corner tt --at tb_case=3`,
  the deck with the fading sink) showed VOUT sitting at 0.03-0.1 V until ~tev + 280 us, rising
  to 0.48 V at tev + 346 us, falling back to 0.08 V by tev + 600 us and rising again (0.60 V at
  tev + 700 us): a relaxation with the ring's slow mode and the kick, PG never up. The specified
  start-up is at 0.1 uA; start-up under 1 uA is not a row, but a brown-out at the rated load is a
  state the product meets. Not fixed here: a kick enabled again below a VOUT level nearer 1 V
  would hold the rail higher through such a step (its level detector needs its own hysteresis
  below POR_OK's, and the stress row bounds its level), and the stall near 0.5 V wants its own
  run of the start-up path at 1 uA.

## 53. Kicks past the rails at fast logic edges, unseen on the stress bench's 20 ns grid
- Symptom: at ff_hot, 0.45 V, no load, 1.8 V devices saw up to 1.99 V in kicks of a few ns that
  the stress bench never read: it wrote its nodes on a 20 ns grid (.option interp). With every
  solver point read and the RTL's drivers replaced by the netlist's own output cells (and2_1; the
  flops' Q stage is the same inverter behind a NAND of 0.42 devices), the unchanged circuit gave
  2.063 V with the bench clock (pgood's SELB against VSS, at SEL's rise) and 1.923 V without it
  (pgood's P1); M1 in clock_gen reached 1.989 V across XM1's PMOS (scratch
  `signoff sim signoff/wold_charge.toml stress --corner ff_hot`).
- Cause: the logic's gates are wide, long NMOS (3/0.5) with small PMOS (0.42/0.5), sized for
  VMAX = VIN at start-up. An input edge of ~0.3 ns from a kit cell moves their channel and overlap
  charge onto the output faster than the PMOS can answer: M1 swung -0.28 to 1.84 V on a steady
  1.73 V (clock_gen's mux alone, SEQ_CLK from and2_1). SELB's fall (SEL through XA1) turned XM2's
  bottom NMOS off under a floating middle node (RING_LS low: SEL rises on its falling edge) and
  left it 0.28 V below VSS. In pgood, the StrongARM's reset PMOS released their channel
  charge into P1 and P2 at CLK's rise (0.19 V above VOUT), and SEL drove the 0.42/10 gates of
  SELB's starved inverter, whose channel charge lifted SELB 0.36 V above VOUT.
- Fix: SEQ_CLK enters the mux through 46 kOhm and SEL through 370 kOhm of res_high_po; pgood's
  four reset switches take CLK through 93 kOhm, so the tail has begun to pull when they let go;
  SELB's inverter switches minimum devices and takes its current from gate-on 0.42/10 devices
  into 98 fF (77 ns from SEL's fall to SELB at VOUT/2, ff 70 C, 1.8 V; 69.7 ns before).
  Scratch block runs at ff 70 C, 1.70-1.73 V: M1 -0.03 to 1.79 V, XM2's middle node 0.20 V below
  VSS, P1 0.08 V above VOUT, SELB 6 mV above it. The converter: 1.891 V with the bench clock and
  1.893 V without it (scratch stress runs before the XL capacitor below; the whole check's figures
  are in README "Results"). Efficiency at tt, 0.45 V, 1 uA: 39.339 % against 39.375 % for the
  unchanged cells with the same drivers (scratch steady runs): the filters' crowbar charge is
  ~4 nW. Swapping XM2's inputs instead was worse (docs/attempts/stress-kicks.md).
- Found on the way: with the new drivers the steady deck at tt, 0.35 V handed over at 90.5 us,
  after its light-sizing window had opened at 90 us, and VIN missed 0.35 V by 6 mV (no figure for
  function_tt). PG had fallen four times before the handover, each time by the Q/XL latch
  flipping within one solver step (5.4 ns) with every input steady, just before a ring edge: the
  jump of note 52, at chgtol 1e-15. At chgtol 1e-16, and at 1e-15 with 20 fF on XL, PG rose once
  at 19.1 us and the handover came at 44.2 us (scratch 60 us runs of the same deck). XL now has
  20 fF; it moves only with PG.
- Also found: the first whole check of the fix (commit 26c6036, stopped by hand) had gate-on
  0.42/20 devices there, and every ss_cold run with pgood in it (pgood, por, missclk and their
  samples, steady, startup, takeback) stopped at its first time point ("Timestep too small"); at
  0.42/10 with the cap doubled they run. Takeback's case 0 then looped for the bench's 45 minutes
  on a run with no time vector: its edge-counting loop, and stress's, are now bounded by count
  (the run's length in steps), so such a run fails at once.
- Not run: a takeback at ff_hot, 0.45 V, no load, where SEL and SELE fall; the stress bench
  starts from 0 V and runs to the no-load steady state with and without the bench clock.

## 54. KLU stopped two start-up runs: the stiff cell's diode size before the first solution
- Symptom: with `.option klu` in benches/harness.inc (KLU as ngspice's matrix solver, for run
  time: docs/attempts/ci-time.md, attempt 5), the whole check of commit f8d9ef9 lost two runs to
  "Timestep too small": restart at 0.5 ns (trouble with the stiff cell's diode, d.xpd.dpd) and the
  start-up at ff_hot, 0.40 V at 111.0 us, just after RING_STOP (node xpd.npd). No value for
  startup_time and restart: CI failed. Every other whole-converter run gave its figures.
- Cause: benches/startup.inc sizes the stiff cell's diode as KA = 20 I_BOUND over the dark
  reference cell's current NIDK. Under uic NIDK is 0 before the first solution, and its floor of
  1e-9 uA made KA 5e11 at the first time point: a diode 5e11 times area 1, through a
  current-controlled source. Sparse 1.3 got through it, KLU did not. The ff_hot 0.40 V stop at
  111 us was not traced; the same fix changes that run's path from its first steps.
- Fix: the floor at 1e-6 uA, 31 times below the least dark current the bench meets (31.4 pA at
  0 C, 0.35 V), so it binds only before the first solution. Scratch runs of both decks of the
  check of f8d9ef9 with the floor ran to their ends: restart cleared at 5.613 us and handed over at
  0.08209 ms, ff_hot 0.40 V handed over at 0.09338 ms (5.614 us, 0.08209 ms and 0.09339 ms in the
  check of 3fa7dfb). The whole check of commit 4489db6: every run gave its figures, the same as in
  the check of 3fa7dfb to the digits the README quotes but stress_no_clock (1.893 V against
  1.892 V); SIGNOFF OPEN, CI green.
- Not run: KLU on the short block benches (no gain at pgood, tt) and on the model bench.

## 55. Kicks past the rails through a takeback, in the sequencer's kit cells, K and XM1
- Symptom: with the sequencer on transistors at ff_hot, 0.45 V, no load, the stress takeback
  bench (benches/stress_takeback.sp: the stage handed over, then the bench clock stops high or
  low) read 2.120 / 2.110 V against 1.95 V on the circuit of commit 0402515: the sequencer's gclk
  or2_1 at every rising bench edge after the handover, its nand3b_1 n14 at the reset, ring_osc's K
  from POR_OK (2.015 V) and clock_gen's XM1, M1 to its middle node (1.980 V). The stress bench
  never held these: it starts from 0 V, never stops a running clock, and co-simulates the
  sequencer's RTL with only its output cells.
- Cause: a device in a series stack that turns off while its neighbour is already off leaves the
  node between them floating, and its channel charge takes that node ~0.3-0.4 V past the rail it
  was held at. In or2_1, BENCH_CLK's PMOS sat next to VOUT above the off PMOS on RING_STOP; in
  n14, rst_sync_1 fell between two off NMOS; at K, STOP's fall from VOUT met K between its
  pull-down letting go and XKP1 lifting it; in XM1, SELE's fall turned the bottom NMOS off under
  a node whose top NMOS SEQ_CLK had already turned off.
- Fix: rtl/sequencer.sv: the synchroniser and the count are one shift register of ones (every
  flop holds 1 when handed over, no decoding gate); gclk = hold | BENCH_CLK with hold, RING_STOP
  taken on the next falling edge, on the or2's PMOS next to VOUT, so that it turns off while
  BENCH_CLK's conducts, and BENCH_CLK's then switches next to the output over a low node (one more
  rising gclk edge when hold rises, at which every flop on gclk already holds its D); the or2_1
  and SEQ_CLK's and2_1 are instantiated so that their pin order stays. 20 fF from K to VIN; 20 fF
  from XM1's middle node to VSS (wc_nand2c). The ring bench at 0.35 V, the whole check of commit
  18b9abe against scratch runs of the circuit of commit 0402515: restart after a stop 3.72 / 8.18 /
  1.82 us against 3.72 / 8.24 / 1.82 us at tt / ss_cold / ff_hot, f_khz 47.55 / 6.782 / 156.25
  against 47.55 / 6.784 / 156.78, swing 108.3 / 116.0 / 106.8 % against 108.3 / 116.0 / 106.1 %.
  Scratch runs of the bench in the tree: 1.9102 /
  1.9211 V, the worst now the flops' internal nodes at the reset and SEQ_CLK's and2_1 with
  BENCH_CLK low; stress 1.8920 V, stress_no_clock 1.8932 V; efficiency at tt 39.337 %. The whole
  check of commit 4e653af: stress_takeback 1.9102 / 1.9211 V, stress 1.8928 V, stress_no_clock
  1.8926 V (PG's load in the co-simulated sequencer now that of 13 flops), efficiency 39.34 %,
  SIGNOFF OPEN, CI green (README "Results"). Swapping
  XM1's inputs instead met the row too but cost 0.08 points of efficiency
  (docs/attempts/stress-kicks.md).
- Found on the way, not mended: the kit flops' own clocking at VOUT near 1.7 V. With the window
  opened at 40 us (the end of the handover, VOUT 1.68-1.70 V; a scratch run of the bench in the
  tree, case 1, `--at t_save=4e-5`), RING_STOP's dfrtp_1 reached 2.038 V and hold's dfrtn_1
  2.019 V: the node between the master's clocked PMOS and its reset PMOS, isolated while the
  master holds 0, is lifted above VOUT at a clock edge. Any handover at that level (after a
  takeback, when the bench clock comes back at 0.45 V in, no load) meets it; the stress bench's
  own handover, from 0 V, co-simulates the RTL. Row stress_handover now holds it (note 56).

## 56. Kicks past the rail in the kit flip-flops at a handover near 1.7 V (not mended)
- Symptom: with the bench clock starting after PG has risen on the ring at its no-load level
  (ff_hot, 0.45 V, no load, VOUT 1.67-1.70 V through the handover; benches/stress_takeback.sp,
  whose window now opens 10 us before the bench clock starts, row stress_handover), ready's
  dfrtp_1 reached 2.0552 V at a falling bench edge against 1.95 V (a scratch run of the bench,
  case 1), and every flop of the sequencer went past 1.95 V as it took its 1 (1.963-2.055 V).
- Cause: the kit's flip-flops (the netlists of dfrtp_1 and dfrtn_1, read) keep their state in
  clocked inverters, a data device
  next to the rail in series with a clocked one next to the storage node. When the cell takes a
  new value the clocked device is off first and the data device turns off after it, and its gate
  swing lifts the node between them ~0.32 V past the rail (0.19-0.23 V when a reset is released
  with the master open). On one kit cell alone on an ideal rail, each of the 17 kit flops and
  latches tried read 1.97-2.10 V at 1.70-1.72 V, and dfrtp_1 needs the rail at about 1.62 V or
  less (docs/attempts/stress-handover.md). The sequencer is on VOUT (specification, requirement
  4), 1.67-1.70 V through this handover.
- Fix: none kept. Three attempts (larger flops; 50 ns clock edges from 3 pF on the bench-domain
  clock and its inverse; the same with every transfer within one clock edge and
  reset-release synchronisers) left 2.067, 2.061 and 2.061 V on a block deck of the sequencer
  alone, and attempt 3 read 2.157 V on the row's bench (docs/attempts/stress-handover.md). The
  row stays in signoff/pending as unmet; the datasheet states the limit of use.
- Run: the scratch runs above and the whole check in README "Results".
