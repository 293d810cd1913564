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

## Attempt 2: simulate only what the rows need, with the settling shown (design note 48)
