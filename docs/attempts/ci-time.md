# The whole check in at most 240 core-minutes

The budget: the specification's 30 minutes on 8 cores, 240 core-minutes, so that the whole check
also lands on a 2-core machine (120 minutes of wall time). `.ci/run` prints the sum from the runs'
own folders (scripts/run_minutes.py: each run's log, from its creation to its last write).

Where the time goes: a whole-converter run (about 700 kit devices, the drawn stage's extraction)
costs ~10 ms a time step, and ~60 % of its steps fall within 10 ns of a clock edge
(../shared/first-cut-measurements.md, section 4, on the first cut). So a run's cost follows the
number of stage-clock periods it simulates, ~10 s of one core a period at tt: the step is set by
the edges, not by the step cap, and the sequencer's flip-flops need chgtol 1e-16 and trtol 1
(1e-18 while they are clocked).

## Attempt 1: a larger step cap (scratch clones of commit 74f61f0 with the one-run steady deck)
- steady, tt, 0.45 V, 1 uA, step cap 100 ns instead of the 20 ns print step: the same figures
  (4.3568 against 4.3541 uW, dead time 10.714 against 10.716 ns), 20.8 against 22.2 core-minutes.
- the same at a 250 ns cap: SEL fell at 205 us, after the handover, with no reset (the post script
  counted it; no figure); at ss_cold, 0.40 V, two sequencer faults. The flops jump in large steps.
- startup, ss_cold, 0.40 V, 0.1 uA at a 250 ns cap (commit 2a2af49): handover 0.7176 against
  0.7178 ms, 16.2 against 17.2 minutes.
- Result: at most 6 %; a cap large enough to matter breaks the flops. Not kept.

## Attempt 2: steady in one transient (scratch clones and the whole check of commit eb9d3b5)
Pass 2 continued pass 1 instead of a second run from PG low with its own handover: the light
resized by altermod and alter at 150 us, the hold opened 2 us later, a window of 20 periods.
- Ending as soon as the post script's rules let the window start (10 R_o C_L after RING_STOP, 5
  after the hold opened: 0.32 ms in all, against 0.6 ms): at tt, 0.45 V, 1 uA VOUT still rose
  1.46 mV between the window's halves (the input dips 3-4 mV when the hold opens and recovers
  through the cell's diode against the load's 400 pF seen through the 1:4 stage, ~100 us); with
  the cell's junction charged before the opening, 0.997 mV. Ending 280 us after the opening
  (0.43 ms in all) settled it (0.32-0.76 mV at tt and ss_cold, 0.40-0.45 V, 1 uA).
- But in the whole check of eb9d3b5 the sequencer's flops, not clocked there, jumped at the
  restart after the alteration: SEL fell 1.5 ns after it at tt, 0.45 V, no load, and at ff_hot,
  0.40 V, 1 uA (seq_faults, no figure); a scratch rerun with chgtol 1e-18 across each restart
  gave the same jump at the same time. Dropped: steady is the two-run deck of 23d7c81 again.

## Attempt 3: the cuts kept (design note 48)
- startup: 0.19 ms after RING_STOP (0.31 ms), VOUT no longer falling at the end;
- takeback: cases 1-3 end 10 us after PG's rise again (tev + 150 us at most); case 0 (ring_hold)
  50 ring periods after PG's rise;
- stress: 0.3 ms with the bench clock (0.4 ms); without it 80 ring periods after POR_OK;
- pgood: ramp 1.04-1.16 V (1.0-1.2 V); missclk: runs 1 and 2 end once PG has fallen; deadtime: 4
  periods (6).

## Attempt 4: the sequencer's RTL in the whole-converter runs (design notes 51 and 52)
- Scratch runs of the steady deck, tt, 0.45 V, 1 uA, 100 us, one run a core: transistor
  sequencer, trapezoidal, chgtol 1e-16: 470 s; gear: more than 1.5 times that. The sequencer's
  RTL co-simulated in Icarus (d_cosim) between kit cells: 68 s at the default chgtol (pgood's first
  decision then wrong), 115 s at 1e-15, about 230 s at 1e-16.
- Kept: steady, startup and stress with the RTL at chgtol 1e-15, trapezoidal; takeback with the
  RTL at 1e-16 (pgood's latch jumped at 1e-15, note 52); R7's restart case alone with the
  transistor netlist, at 1e-16. Each deck runs one transient (d_cosim serves a process's first
  analysis only): steady sizes its light within the run (0.43 ms against 0.6 ms in two runs),
  startup its stiff cell from a dark reference during the run.
- The whole check of commit f0536e1 (`.ci/run`, fresh clone, empty HOME, 8 cores, with scratch
  runs sharing the cores for part of it): 342.0 core-minutes, 49.8 minutes of wall time (732.3 and
  111.6 in that of ffc0eba): steady 70.6, pgood 54.0, startup 43.3, takeback 42.5, missclk 21.1,
  por 20.4, restart 18.1, deadtime 16.7, stress 15.5, model 13.5, the rest 26.
- Result: under half, still over 240. What is left is spread: the short benches with their
  mismatch samples (pgood, missclk, por, deadtime: 112 core-minutes in 219 runs) are a third of it,
  and no row, corner or sample may be dropped. Open (signoff/pending, ci_core_minutes).
- The whole check of commit bd21de7 (the same decks, steady to t1 + 280 us, the cores to itself):
  339.1 core-minutes, 51.6 minutes of wall time, SIGNOFF OPEN, CI green (README "Run times").
- The whole check of commit 3fa7dfb (the stress bench writing every solver point, the kick
  filters of design note 53, the netlist's output cells as the RTL's drivers; the cores to
  itself): 373.9 core-minutes, 56.1 minutes of wall time, SIGNOFF OPEN, CI green: steady 74.3,
  takeback 55.0, pgood 50.1, startup 43.7, missclk 25.7, deadtime 23.7, por 23.3, restart 21.9,
  stress 17.0, model 12.2 (README "Run times"). Not an attempt at the budget; the rise is not
  broken down by run (design note 53, README).
- The whole check of commit 64f6559 (the circuit and decks of 3fa7dfb; only the datasheet and the
  README changed; the cores to itself): 247.4 core-minutes, 37.7 minutes of wall time, SIGNOFF
  OPEN, CI green, every figure in values.csv the same as in the check of 3fa7dfb: steady 53.0,
  pgood 38.7, startup 30.8, takeback 30.6, missclk 17.2, por 13.6, deadtime 13.3, stress 10.8,
  restart 10.7, model 8.9. The same decks took 373.9 core-minutes in the check of 3fa7dfb and
  426.0 in that of c0c704a: on this machine the run time of identical checks varies by up to 1.7
  times, so run-time figures compare only within one check. Not an attempt at the budget.

## Attempt 5: KLU as ngspice's matrix solver in the whole-converter benches (design note 54)
- ngspice here runs Sparse 1.3 unless a deck asks for KLU (`.option klu`). Scratch runs of the
  decks of commit 3b2da75, one to a core: the steady deck's first 30 us at tt, 0.40 V, 1 uA took
  38.5 s on KLU against 47.8 s (54828 against 54821 iterations); the whole steady bench at tt
  (four runs) and the whole takeback bench at tt (four runs), side by side on eight cores, took
  25-37 % less each run than in the check of 3b2da75, with the same figures to four digits; pgood
  at tt took 35.7 s against 36.2 s, so the short block benches keep Sparse 1.3.
- Kept: `.option klu` in benches/harness.inc (steady, startup, restart, stress, takeback). The
  first whole check with it (commit f8d9ef9) lost restart and the ff_hot 0.40 V start-up to
  "Timestep too small" (227.8 core-minutes with those two runs cut short; CI failed); the stiff
  cell's dark-current floor mended both (design note 54).
- The whole check of commit 4489db6: 258.4 core-minutes, 38.9 minutes of wall time, SIGNOFF OPEN,
  CI green; every figure the same as in the check of 3fa7dfb to the digits the README quotes, but
  stress_no_clock (1.893 V against 1.892 V). The whole-converter benches took 129.3 core-minutes
  against 135.9 in the check of 3b2da75 (steady 47.9 against 53.0, startup 27.5 against 30.8,
  restart 9.8 against 10.7, takeback 32.9 against 30.6, stress 11.2 against 10.8), while the
  unchanged short benches took 107.0 against 91.7 (pgood, missclk, deadtime, por, model).
- The whole check of commit defa23a (the same decks; documents only): 224.3 core-minutes, 33.7
  minutes, SIGNOFF OPEN, CI green, every figure as in that of 4489db6. The unchanged short benches
  took 90.8 core-minutes (91.7 in the check of 3b2da75), the whole-converter benches 114.5 (135.9):
  steady 47.3, startup 26.0, takeback 24.5, stress 8.9, restart 7.8.
- Result: met in the check of defa23a, missed in that of 4489db6 with the same decks. The spread
  between checks on this machine (224.3 to 426.0 core-minutes) is larger than the margin, so the
  budget stays listed (signoff/pending, ci_core_minutes).
