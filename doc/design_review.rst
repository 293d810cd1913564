Second review of the plan: cases
================================

Four cases found by reading the plan and the specification; each was checked against the
circuit as built and simulated where a short run serves. The project's full review table, with
findings R1-R14, is docs/review.md.

1. Missing-clock detector and the slow ring
-------------------------------------------
Held for the plan, and more so now: at 0.35 V, slow and cold, the ring runs near 5.9 kHz (ring
bench, ss_cold; it was slowed for start-up, design note 12), so stage-clock edges come ~85 us
apart, and a detector that clears PG after about five bench
periods (20 us) on the same stage clock would reset the sequencer before the handover's ring
edge. The detector is not built yet (third step). Its rule is recorded with it on the pending
list: SEL is an input of the detector, whose timer is held in reset while SEL is low, so that it
times only the bench clock.

2. Bootstrap removed as VOUT passes VIN
---------------------------------------
Held, and worse in this kit: the nfet_01v8_lvt threshold is ~0.55-0.6 V, so even gates at 2 VIN
do not pump from VOUT = 0 (design notes 4 and 5). clock_gen now keeps the kick, added to VMAX,
until the handover rather than until POR_OK (gates at most ~1.65 V at VOUT = 1.2 V), and
pfet_01v8_lvt start-up helpers beside the NMOS paths from VIN carry the stage until VMAX has
followed VOUT up (design note 12). Start-up from 0 V works on the whole circuit at tt; at ss_cold
and ff_hot it is not judged yet, the start-up bench's light being off at those temperatures
(design note 14, signoff/pending).

3. Start-up ring phase above the stated input
---------------------------------------------
Held: a cell sized to the steady draw sits tens of mV high while the ring runs the stage. The
start-up bench's second pass makes the cell stiff (its diode carries 20 times the converter's
draw, so that it sits at most ~1.3 mV above the stated voltage at no draw) and its post script
checks that VIN stays within 5 mV above the stated voltage from light-on to handover, giving no
value otherwise (tests/test_post.py). The first whole-chip run (tt) showed that a two-sided
check cannot serve: the first parallel phases share C_IN with three empty flying capacitors and
pull VIN 130 mV down, which is the stage's own draw and only makes start-up harder. The bench is
listed (rows startup_time and function_all). The check also caught the bench's own light at
ss_cold, 107 mV high (design note 14).

4. Power-good threshold judged only at 250 kHz
----------------------------------------------
Held for the plan's clock-gated divider. The detector as built draws continuously (no clock
gating, ~0.1 uA at 1.8 V), so its tap does not depend on the clock. The pgood bench ramps at
4 kHz, 250 kHz and 1 MHz (the ring spans ~5.9 kHz at ss_cold to ~120 kHz at ff_hot, 0.35 V) and
prints vth_rise for each, so pg_rise and pg_rise_mismatch judge all three. Since the ring was
slowed for start-up (5.9 kHz at ss_cold, 0.35 V) the low rate is 4 kHz (the CI run in README
gives the figures).
