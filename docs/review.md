# Review table: the plan's findings and what covers each

The findings R1-R14 are those of the plan's review (kept beside the project as
shared/design-review.md, not in it); the second review's cases 1-4 follow. Each row names the
test or run that covers it, or says plainly that none does yet. "Built in" means the circuit has
the fix; "shown" means a run in CI measures it.

| ID | finding, in short | built in | covered by |
|---|---|---|---|
| R1 | stacking switches with no drive | cells/power_stage.spice: each switch sized at its own terminal voltages; transmission gates, wells on the higher terminal, TOP3-VOUT well selector | the steady bench (function_tt at 0.35 V, tt). No run yet prints each switch's R_on in place. |
| R2 | 20 kHz model point collapses | C_ST = 3 x 270 pF | none yet: the model and its transistor reference are not built (signoff/pending). |
| R3 | PH_SB outside the non-overlap rule | cells/clock_gen.spice: three phases, dead time sensed on the lines, RC delay margin | steady prints dead_ns (least dead time at the stage pins over 40 periods, scripts/steady_post.py); the project row dead_time holds it to 5 ns (12.4 ns at ss_cold). |
| R4 | steady starts where the level shifter is unproven | every steady pass starts with PG low and hands over from the ring (pass 1 at VOUT = 3.75 VIN, pass 2 where pass 1 ended), waits >= 10 R_o C_L after SEL rises (the post script gives no value otherwise); the handover from below the threshold is the start-up bench's | steady (t_handover_us, seq_faults); startup (handover from 0 V at every corner); the ring bench's VMAX = 1.8 V case (ls_ok_18). |
| R5 | input power must be the converter's | pin_uw from a 0 V sense source at the IP's VIN pin | tests/test_post.py (known answer); steady. |
| R6 | a stopped stage clock freezes PG high | not built (third step) | none yet (signoff/pending). |
| R7 | power-up state undefined | pgood's clockless power-on reset; SEL taken only with POR_OK (clock_gen), STOP only with POR_OK (ring_osc) | the por bench (por_on_v); no run yet starts at VOUT = 0.6 V with PG, SEL, RING_STOP set (signoff/pending). |
| R8 | selector dead zone, forward-biased wells | pfet_01v8_lvt selector (VOUT side 32/0.35), 40 pF on VMAX; the dead zone is held by the VIN-side device's leakage-level current (docs/design-notes.md, note 12) | benches/selector.sp with the load's 400 pF on VOUT (row selector_drop, met: 8.4 / 9.4 / 11.7 mV; it also prints fwd_bias_mv, the largest VIN - VMAX over the ramp, the selector's source-junction forward bias: 123 / 303 / 60 mV at tt / ss_cold / ff_hot). |
| R9 | handover gap without hysteresis | PG-switched divider leg; startup prints sel_falls, t_handover has no value if SEL falls | pgood bench (vth_fall), startup (sel_falls). |
| R10 | light does not hold VIN | two-pass light in steady and startup; vin_mean checked to 5 mV either way, vin_over_mv (start-up) to 5 mV above | tests/test_post.py; steady, startup. |
| R11 | power budget mis-added | the stage is drawn (layout/power_stage.py): merged metal3 bottom plates with nothing beneath, top straps as strips; every whole-converter run simulates its Magic C extraction, the estimates are gone | cpratio (ratio_pct, the worst bottom plate: see README); steady (pin_uw, eff_pct) on the extracted stage. Both plates together are 0.81-0.85 % of C_ST against the 0.70 % budget (design notes 20 and 23; part of the top plate's share is Magic counting metal over the MIM, note 19). |
| R12 | nothing holds VIN against the 3:1 draw | C_IN = 405 pF in power_stage | steady (vin_mean). |
| R13 | at VMAX = VIN the stage cannot pump | bootstrapped drivers (kick by VIN until the handover) in clock_gen, and pfet_01v8_lvt start-up helpers beside the NMOS paths from VIN in power_stage; the budget "<= 10 kOhm at VMAX = VIN = 0.35 V, ss_cold, with 2 VIN gates" is out of this kit's reach for the NMOS (docs/design-notes.md, notes 4, 5 and 12) | benches/startup.sp (rows startup_time, function_all): start-up from 0 V works on the whole circuit at tt; ss_cold and ff_hot are not judged yet, the bench's light being off at those temperatures (design note 14, signoff/pending). |
| R14 | no CI run-time budget | chgtol 1e-16 (half the time points of 1e-18), start-up runs end 0.32 ms after handover (caps 3.5 / 6 ms), steady's pass 1 is 0.15 ms, stress 0.4 ms (design note 27) | README run-time table, measured in the CI run named there. |
| case 1 | missing-clock detector trips on the slow ring | not built (third step); the rule, to time only the bench clock (SEL an input of the detector), is on the pending list | none yet. |
| case 2 | bootstrap removed as VOUT passes VIN | the kick stays, added to VMAX, until the handover | startup bench. |
| case 3 | start-up ring phase runs above the stated input | startup's pass 2 makes the cell stiff (diode 20 I_conv); vin_over_mv, the largest VIN above the stated voltage from light-on to handover, checked to 5 mV | tests/test_post.py; startup. |
| case 4 | PG threshold judged at 250 kHz only | the pgood bench ramps at 4 kHz (below the slowest ring, 5.9 kHz), 250 kHz and 1 MHz and prints vth_rise for each | pgood (pg_rise, pg_rise_mismatch). |

## Second review of the plan: cases

Four cases found by reading the plan and the specification; each was checked against the
circuit as built and simulated where a short run serves. The review table above, with
findings R1-R14, names the run that covers each case.

### 1. Missing-clock detector and the slow ring
Held for the plan, and more so now: at 0.35 V, slow and cold, the ring runs near 5.9 kHz (ring
bench, ss_cold; it was slowed for start-up, design note 12), so stage-clock edges come ~85 us
apart, and a detector that clears PG after about five bench
periods (20 us) on the same stage clock would reset the sequencer before the handover's ring
edge. The detector is not built yet (third step). Its rule is recorded with it on the pending
list: SEL is an input of the detector, whose timer is held in reset while SEL is low, so that it
times only the bench clock.

### 2. Bootstrap removed as VOUT passes VIN
Held, and worse in this kit: the nfet_01v8_lvt threshold is ~0.55-0.6 V, so even gates at 2 VIN
do not pump from VOUT = 0 (design notes 4 and 5). clock_gen now keeps the kick, added to VMAX,
until the handover rather than until POR_OK (gates at most ~1.65 V at VOUT = 1.2 V), and
pfet_01v8_lvt start-up helpers beside the NMOS paths from VIN carry the stage until VMAX has
followed VOUT up (design note 12). Start-up from 0 V works on the whole circuit at tt; at ss_cold
and ff_hot it is not judged yet, the start-up bench's light being off at those temperatures
(design note 14, signoff/pending).

### 3. Start-up ring phase above the stated input
Held: a cell sized to the steady draw sits tens of mV high while the ring runs the stage. The
start-up bench's second pass makes the cell stiff (its diode carries 20 times the converter's
draw, so that it sits at most ~1.3 mV above the stated voltage at no draw) and its post script
checks that VIN stays within 5 mV above the stated voltage from light-on to handover, giving no
value otherwise (tests/test_post.py). The first whole-chip run (tt) showed that a two-sided
check cannot serve: the first parallel phases share C_IN with three empty flying capacitors and
pull VIN 130 mV down, which is the stage's own draw and only makes start-up harder. The bench is
listed (rows startup_time and function_all). The check also caught the bench's own light at
ss_cold, 107 mV high (design note 14).

### 4. Power-good threshold judged only at 250 kHz
Held for the plan's clock-gated divider. The detector as built draws continuously (no clock
gating, ~0.1 uA at 1.8 V), so its tap does not depend on the clock. The pgood bench ramps at
4 kHz, 250 kHz and 1 MHz (the ring spans ~5.9 kHz at ss_cold to ~120 kHz at ff_hot, 0.35 V) and
prints vth_rise for each, so pg_rise and pg_rise_mismatch judge all three. Since the ring was
slowed for start-up (5.9 kHz at ss_cold, 0.35 V) the low rate is 4 kHz (the CI run in README
gives the figures).
