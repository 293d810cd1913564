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
- Fix: `[spice] options = "chgtol=1e-18 trtol=1 method=gear"` in the configuration (all runs);
  18 of 18 toggles, and the netlist then matched the RTL in Icarus.
- Runs: scratch toggle-flop and sequencer decks at tt, VOUT = 1.2 and 1.8 V.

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
