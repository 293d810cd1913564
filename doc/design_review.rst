Second review of the plan: cases
================================

Four cases found by reading the plan and the specification; each was checked against the
circuit as built and simulated where a short run serves. The project's full review table, with
findings R1-R14, is docs/review.md.

1. Missing-clock detector and the slow ring
-------------------------------------------
Held for the plan: at 0.35 V, slow and cold, the ring runs near 26 kHz (ring bench, ss_cold),
so stage-clock edges come ~19 us apart, and a detector that clears PG after about five bench
periods (20 us) on the same stage clock would reset the sequencer before the handover's ring
edge. The detector is not built yet (third step). Its rule is recorded with it on the pending
list: SEL is an input of the detector, whose timer is held in reset while SEL is low, so that it
times only the bench clock.

2. Bootstrap removed as VOUT passes VIN
---------------------------------------
Held, and worse in this kit: the nfet_01v8_lvt threshold is ~0.55-0.6 V, so even gates at 2 VIN
do not pump from VOUT = 0 (design notes 4 and 5). clock_gen now keeps the kick, added to VMAX,
until the handover rather than until POR_OK (gates at most ~1.65 V at VOUT = 1.2 V). Start-up
from 0 V still does not work; it is open.

3. Start-up ring phase above the stated input
---------------------------------------------
Held: a cell sized to the steady draw sits tens of mV high while the ring runs the stage. The
start-up bench's second pass makes the cell stiff (its diode carries 20 times the converter's
draw, VIN within ~1.3 mV of the stated voltage at any draw) and its post script checks VIN from
light-on to handover, giving no value beyond 5 mV (tests/test_post.py). The bench is written but
not yet listed (start-up does not work yet).

4. Power-good threshold judged only at 250 kHz
----------------------------------------------
Held for the plan's clock-gated divider. The detector as built draws continuously (no clock
gating, ~0.1 uA at 1.8 V), so its tap does not depend on the clock. The pgood bench ramps at
20 kHz, 250 kHz and 1 MHz (the ring spans ~26 kHz at ss_cold to ~740 kHz at ff_hot, 0.45 V) and
prints vth_rise for each, so pg_rise and pg_rise_mismatch judge all three: 1.0997 / 1.1006 /
1.1043 V at tt.
