# Efficiency and no-load power at tt (rows efficiency, noload_power)

Rows: efficiency >= 40 % at 0.45 V, 1 uA, 250 kHz, tt; noload_power <= 2.8 uW at 0.45 V,
250 kHz, tt. Both from the steady bench (benches/steady.sp) on the whole converter.

| # | change | run | figure |
|---|---|---|---|
| 1 | non-overlap generator with one RC stage a path and sense gates with stacked PMOS; pgood's divider 20.8 -> 41.6 MOhm (design note 24) | scratch block decks of note 24; then the whole check of commit cc4effa (README), the first with the extracted stage | blocks alone: clock_gen 697 -> 452 nA, pgood 132 -> 84.5 nA at 1.75 V (~0.53 uW at the input). Whole converter, extracted stage: 37.79 %, 2.813 uW (the drawn plates, 0.81-0.85 % of C_ST, took more than the estimates that 8cd6e68 carried: 37.9 %, 2.810 uW there) |
| 2 | logic-cell PMOS L = 0.35 -> 0.5 in clock_gen (design note 26, for start-up at ff_hot) | scratch steady deck of note 26 (tt, 0.45 V, no load, no pgood or sequencer) | 2.602 -> 2.427 uW; in the whole check of cc4effa together with attempt 1 (above) |
| 3 | selector leakage path cut once POR_OK is high (XSC, note 33); bootstrap capacitor 3 pF (note 31); then the gate lines redrawn just below the switches and the bootstrap capacitor 1.5 pF (note 35) | `signoff sim signoff/wold_charge.toml steady --corner tt --at vdd=0.45 --at iload=1e-6` and `--at iload=0` with 3 pF on the first lines; then the whole check of commit 901d41c (README) | first step: 38.34 % (4.468 uW in), no load 2.753 uW; committed form, CI of 901d41c: 39.51 % (4.343 uW in, 1.716 V out), no load 2.624 uW: noload_power met, efficiency 0.49 points short |

Where the input power goes (scratch deck, not kept: the five blocks with the extracted stage's
capacitances, VIN 0.45 V and VOUT 1.75 V from sources with a 0 V sense source on each block's
supply pin, the bench clock, tt, 100 us, currents over the last 40 us; before attempt 3):
the stage drew 5.015 uA from VIN while delivering 0.372 uA into VOUT, so its plates took
~1.59 uW (bottom plates 1.85 pF each ~1.31 uW, top plates 0.32-0.38 pF ~0.24 uW, as
Cp (k VIN)^2 f); clock_gen drew 583 nA from VOUT (non-overlap 173 nA, PH_P driver 130, PH_S 96,
PH_SB 143, mux 28, level shifter 0.1), ~1.05 uW at the input at 4 VIN a microampere; pgood
84 nA (0.15 uW); the sequencer 7 nA.

Why 40 % is not reached: it needs the input down by another ~0.05 uW at 1 uA (4.289 uW against
4.343). The plates' 1.59 uW follow from C_ST = 270 pF (R2: the 20 kHz model point) and the merged
metal3 bottom plate with nothing beneath (0.62 % of C_ST at best, 0.69 % drawn). The rest is
mostly clock_gen's node charge: its logic NMOS are wide and 0.5 long, and its PMOS 0.5 long, so
that it works from VMAX = VIN = 0.35 V at ss_cold and ff_hot (notes 25, 26), and start-up at
ss_cold, 0.35 V still stalls on the extracted stage (docs/attempts/startup-corners.md), so smaller
logic is not open to it without a new start-up margin. Cuts of about the size needed, not tried:
the steady-state gate charge of the start-up helpers XHB1 (8/0.35 on PH_P) and XHT3 (2/2 on
PH_SB), ~27 nA at VMAX by estimate from their gate areas (~0.05 uW at the input), which start-up at ss_cold leans on; pgood's
divider made longer again (~20 nA at 1.75 V), which moves pg_rise and the POR release; the RC
delays' 20 fF, which sets the dead time (9.65 ns least with mismatch).

Attempt 4, measured but not in the product: a cut of clock_gen's charge a cycle in a scratch clone
(kick-delay gates stopped after the handover by a NAND with KEN; the RC delays' MIM 20 -> 10 fF
behind 3/0.5; the line pull-down 8/0.5 -> 6/0.5; PH_SB's final pair halved). Block run: clock_gen
373 -> 317 nA at VMAX 1.5 V, 471 -> 397 nA at 1.75 V (tt, 250 kHz). `signoff sim` runs of that clone:
efficiency 40.56 % (4.238 uW in, 1.719 V out) at tt, no load 2.516 uW, dead time 7.23-9.81 ns with
10 mismatch samples a corner, start-up 0.929 ms at ss_cold, 0.40 V, stress 1.920 V at ff_hot,
restart 0.102 ms at tt. It came after the whole check of d83d6ee had started and no whole check
has run on it, so it is not committed; the restart case at ss_cold (not a judged corner) showed a
sequencer flop mis-simulation with it. The efficiency row's figure (39.40 %) is the committed
design's.
