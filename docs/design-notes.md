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

## 5. Start-up doubler: not yet pumping (open)
- Symptom: VD reached only ~0.53 V (of 0.8) and VOUT 0.24 V after 2 ms; VMAX sagged to ~0.3 V
  and PH_P stopped for ~300 us (scratch, 2 ms).
- Cause (analysis, not yet confirmed by a run): every pull-down at start-up is an NMOS with a
  gate drive of only VIN (8 nA/um at 0.35 V, L = 0.5): the kick plates (1 pF) and the doubler's
  plate (5 pF) fall in microseconds, and each late fall takes CB x VD from VMAX when VB is
  refreshed; the selector (4 um pfet_01v8_lvt at |Vgs| ~ VIN) does not keep up.
- Fix: open. The startup rows stand in signoff/pending with this reason.
- Run: scratch start-up.
