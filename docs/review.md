# Review table: the plan's findings and what covers each

The findings R1-R14 are those of the plan's review (kept beside the project as
shared/design-review.md, not in it), R15-R18 those of the review of the built converter (the same
file); the second review's cases 1-4 follow. Each row names the
test or run that covers it, or says plainly that none does yet. "Built in" means the circuit has
the fix; "shown" means a run in CI measures it.

| ID | finding, in short | built in | covered by |
|---|---|---|---|
| R1 | stacking switches with no drive | cells/power_stage.spice (drawn: layout/power_stage.py): each switch sized at its own terminal voltages; transmission gates, wells on the higher terminal, TOP3-VOUT well selector | the switches bench (scripts/model_bench.py --switches) prints each switch's R_on in place at its own terminal voltages, VMAX = the model's Vout, 0.35 V in: row switch_ron, largest 707 / 918 / 655 Ohm against the 1 kOhm budget (the whole check of commit d83d6ee, README); the steady bench (function_tt at 0.35 V, tt). |
| R2 | 20 kHz model point collapses | C_ST = 3 x 270 pF; the model solves R_on(VMAX = Vout) self-consistently (model/wold_model.py); its reference is power_stage + clock_gen with SEL tied high by a kit tie cell, the cell and the load, starting from .ic at the model's Vout | the model bench (row model_agree, the whole check of commit d83d6ee, README): at tt the model gives 0.974 / 1.501 / 1.508 V against 1.009 / 1.510 / 1.524 V at 20 kHz / 250 kHz / 2 MHz (worst 3.43 %); at 250 kHz and 2 MHz it is within 1.3 % at every corner. At ss_cold and ff_hot the 20 kHz point collapses in both the model and the transistors (docs/attempts/model-agree.md; signoff/pending). |
| R3 | PH_SB outside the non-overlap rule | cells/clock_gen.spice: three phases, dead time sensed on the lines, RC delay margin | steady prints dead_ns (least dead time at the stage pins over 40 periods, scripts/steady_post.py); the project row dead_time holds it to 5 ns (12.4 ns at ss_cold). |
| R4 | steady starts where the level shifter is unproven | every steady pass starts with PG low and hands over from the ring (pass 1 at VOUT = 3.75 VIN, pass 2 where pass 1 ended), waits >= 10 R_o C_L after SEL rises (the post script gives no value otherwise); the handover from below the threshold is the start-up bench's | steady (t_handover_us, seq_faults); startup (handover from 0 V at every corner); the ring bench's VMAX = 1.8 V case (ls_ok_18). |
| R5 | input power must be the converter's | pin_uw from a 0 V sense source at the IP's VIN pin | tests/test_post.py (known answer); steady. |
| R6 | a stopped stage clock freezes PG high | pgood's clockless missing-clock detector (two PTAT-referenced timers, ~30 us; SEL holds it in reset), a fourth input of the PG latch's NOR; the sequencer hands over only after counting bench edges | missclk bench (rows missing_clock_*, every corner and 10 mismatch samples: trips 27.9-43.1 us, no false trip (`signoff sim signoff/wold_charge.toml missclk`, three corners with samples, design note 40)); takeback bench on the whole converter, tt (rows takeback_*, the whole check of commit d83d6ee, README): PG fell 33.9 / 33.0 / 37.1 us after the clock stuck high / stuck low / the load step, the ring clocked the stage 0.4-0.5 us later, least VOUT 1.422 / 1.414 V with the clock stuck, PG rose again in all three, the sequencer's outputs followed its RTL (`signoff sim signoff/wold_charge.toml takeback --corner tt --at tb_case=1` and 2, 3; design note 41) |
| R7 | power-up state undefined | pgood's clockless power-on reset; SEL taken only with POR_OK (clock_gen), STOP only with POR_OK (ring_osc) | the por bench (por_on_v); the restart bench (benches/restart.sp, the start-up circuit with restart = 1 and the sequencer's transistor netlist; row restart: VOUT = 0.6 V with PG, SEL and RING_STOP forced high, tt, the whole check of commit d83d6ee, README): the forced state cleared 5.4 us into the run and the handover came at 0.102 ms (`signoff sim signoff/wold_charge.toml startup --corner tt --at restart=1`) |
| R8 | selector dead zone, forward-biased wells | pfet_01v8_lvt selector (VOUT side 32/0.35), 40 pF on VMAX; the dead zone is held by the VIN-side device's leakage-level current (docs/design-notes.md, note 12); that path is cut once POR_OK is high (XSC, note 33) | benches/selector.sp with the load's 400 pF on VOUT (row selector_drop, met: 10.5 / 10.2 / 11.8 mV at tt / ss_cold / ff_hot in the whole check of commit 901d41c (README); it also prints fwd_bias_mv, the largest VIN - VMAX over the ramp); the start-up bench passes the dead zone from 0 V at tt and ff_hot at 0.35 and 0.40 V and at ss_cold at 0.40 V in the same check; at ss_cold, 0.35 V it stalls (notes 34, 35). |
| R9 | handover gap without hysteresis | PG-switched divider leg; startup prints sel_falls, t_handover has no value if SEL falls | pgood bench (vth_fall), startup (sel_falls). |
| R10 | light does not hold VIN | the light in steady sized within its one transient from the held input's means (design note 51; two runs before); startup's stiff cell sized from a dark reference cell at the run's temperature (note 28); vin_mean checked to 5 mV either way, vin_over_mv (start-up) to 5 mV above | tests/test_post.py; in the whole check of commit 901d41c (README) every steady run at every corner gave vin_mean within 5 mV (0.3968-0.4495 V against 0.40 / 0.45 / 0.35 V) and every start-up run vin_over_mv of 1.2-1.7 mV.; in the whole check of commit f0536e1 every steady run but tt 0.35 V (whose window started 2 us too early after its handover, mended after it) gave vin_mean within 5 mV |
| R11 | power budget mis-added | the stage is drawn (layout/power_stage.py): merged metal3 bottom plates with nothing beneath, top straps as strips, gate lines just below the switches; every whole-converter run simulates its Magic C extraction, the estimates are gone | cpratio (ratio_pct 0.693 %, the worst bottom plate); steady on the extracted stage in the whole check of commit 901d41c (README): no load 2.624 uW (met), efficiency 39.51 % (open; docs/attempts/efficiency.md has the measured split: plates ~1.59 uW, clock_gen ~1.05 uW). Both plates together are 0.84-0.86 % of C_ST against the 0.70 % budget (signoff/pending, plate_budget; part of the top plate's share is Magic counting metal over the MIM, note 19). |
| R12 | nothing holds VIN against the 3:1 draw | C_IN = 405 pF in power_stage | steady prints vin_ripple_mv (project row vin_ripple, budget 10 mV): 30.7 / 32.2 / 39.5 mV at tt / ss_cold / ff_hot in the whole check of commit 901d41c (README), open: each parallel phase also shares C_IN with three flying capacitors drawn down by the series phase (docs/attempts/vin-ripple.md). |
| R13 | at VMAX = VIN the stage cannot pump | bootstrapped drivers (kick by VIN until the handover, 1.5 pF against the drawn lines, notes 31 and 35) in clock_gen; native nfet_05v0_nvt top helpers and output device and pfet_01v8_lvt helpers in power_stage (notes 12, 26) | benches/startup.sp on the extracted stage in the whole check of commit 901d41c (README): handover 0.185 / 0.929 / 0.098 ms at 0.40 V and PG held at 0.35 V at tt and ff_hot; at ss_cold, 0.35 V no handover (VOUT 0.158 V): open, notes 34 and 35, attempts in docs/attempts/startup-corners.md. |
| R14 | no CI run-time budget | chgtol 1e-16 outside the window where the sequencer's flops are clocked, 1e-18 inside it (notes 27 and 32), start-up runs end 0.31 ms after RING_STOP (caps 3.5 / 6 ms), steady's pass 1 is 0.15 ms, stress 0.4 ms | README run-time table, measured in the whole check of commit 901d41c (README): the whole `.ci/run` took 37 minutes. |
| R15 | the gate kick follows the sequencer, not the converter's level | cells/clock_gen.spice: KEN = not POR_OK (clockless, pgood's power-on reset: POR_OK rises near VOUT 0.88 V), so the kick ends at the converter's level whatever the sequencer does; refresh PMOS wells on max(VB, VMAX); native hold of VMAX in the selector's dead zone (design note 44) | before: the stress bench with the bench clock held at 0 V, ff_hot, 0.45 V, no load, 1.998 V on xdut.xcg.xds.xpd (d-g) (../shared/design-review.md, R15). After: project row stress_no_clock (`signoff sim signoff/wold_charge.toml stress --corner ff_hot --at clk_on=0`), 1.9341 V on commit 46928a8, before the ring's fast mode was merged (note 44); 1.987 V in the whole check of commit eb9d3b5, on a node of pgood's arm latch kicked above VOUT by the ~2 MHz ring, and 1.907 V in a scratch run with that latch's pull-up reordered (note 49); README "Results" for the check of ffc0eba. In the whole check of commit 3fa7dfb, read at every solver point (note 53): stress_no_clock 1.8924 V, stress 1.8922 V. |
| R16 | on the ring alone the stage could not hold 1 uA at ss_cold | cells/ring_osc.spice: once POR_OK is high the ring's starved nodes lose all their timing capacitance and its mirrors 4/5 of the bias diode (~90 kHz at ss_cold, 0.40 V, from ~28) (design note 45) | before: takeback at ss_cold, clock stuck high, VOUT 1.48 -> 1.19 V in 240 us and falling (least 1.151 V; ../shared/design-review.md, R16). After: project rows ring_hold, ring_hold_pg (takeback case 0, every corner: 1.5185 / 1.3871 / 1.5017 V at tt / ss_cold / ff_hot, PG held, in scratch runs of commit a1cddbf with the case-0 deck of the next commit) and takeback_*_corners (ss_cold: least VOUT 1.377 V, commit 65c76a5; ff_hot: 1.366 V, PG again, scratch run as above); the whole check's figures in README "Results".; in the whole check of commit f0536e1 ring_hold 1.5185 / 1.3872 / 1.5017 V and PG held at every corner (at tt it had not held in that of ffc0eba: SEL rose there with no bench clock, from the transistor sequencer's flops, which the whole-converter benches no longer simulate, design note 51). |
| R17 | the output switch closes before the stack has risen | not built in this step | taken with efficiency in the next step. |
| R18 | PG re-set from a stale decision after a takeback | cells/pgood.spice: an arm latch, cleared by MC or the power-on reset and set only by CLK low with AN precharged (so after the stale S has fallen); S sets PG only while armed (design notes 46, 52) | before: PG high again 0.2 us after its fall, before any ring-clocked decision (../shared/design-review.md, R18). After: scripts/takeback_post.py counts a rise only after a falling and then a rising RING_LS edge after the fall, VOUT >= 1.08 V (tests/test_takeback_post.py, the 0.2 us case included); ss_cold, clock stuck high: PG rose at tev + 49.05 us, on the ring's first rising edge after its first falling one (commit 65c76a5).. Set by CLK low alone the arm raced S's fall and lost at ss_cold (PG up at tev + 44.0 us on a stale decision, the whole check of ffc0eba, design note 49); after the fix, the whole check of commit f0536e1: ss_cold PG fell 36.77 us after, up again on a fresh decision (takeback_again_corners met), ff_hot likewise. |
| case 1 | missing-clock detector trips on the slow ring | SEL is the detector's input: low, it holds both timers in reset and its trip low | missclk bench: SEL low with a 4 kHz clock for 1 ms and the 12 us handover gap, no trip at any corner or sample (row missing_clock_false*); every start-up run hands over on the ring with the detector in place (startup, the whole check of commit d83d6ee, README; at ss_cold, 0.35 V no handover happens, so the case is shown at ss_cold, 0.40 V). |
| case 2 | bootstrap removed as VOUT passes VIN | the kick stays, added to VMAX, until the handover | startup bench (the whole check of commit 901d41c (README)); the kick's size is bounded by the 1.95 V stress rating at ff_hot (note 35). |
| case 3 | start-up ring phase runs above the stated input | startup's pass 2 makes the cell stiff (diode 20 I_conv); vin_over_mv, the largest VIN above the stated voltage from light-on to handover, checked to 5 mV | tests/test_post.py; startup. |
| case 4 | PG threshold judged at 250 kHz only | the pgood bench ramps at 4 kHz (below the slowest ring, 5.9 kHz), 250 kHz and 1 MHz and prints vth_rise for each | pgood (pg_rise, pg_rise_mismatch). |
| edge kicks | few-ns kicks past the rails at fast cell edges (2.06 V) | input RCs in clock_gen's mux and pgood's reset switches; SELB's inverter on minimum switches (note 53) | stress rows read every solver point (README) |
| takeback kicks | 2.12 V through a takeback: sequencer gates, ring_osc's K, clock_gen's XM1 | count as a shift register, clock hold on a falling edge, pinned gate pins; 20 fF on K and XM1's middle node (note 55) | row stress_takeback (README) |
| handover kicks | 2.06 V at a handover near 1.7 V: every kit flip-flop of the sequencer as it takes its 1 | none kept: three attempts (docs/attempts/stress-handover.md); open (note 56) | row stress_handover (README) |

## Second review of the plan: cases

Four cases found by reading the plan and the specification; each was checked against the
circuit as built and simulated where a short run serves. The review table above, with
findings R1-R14, names the run that covers each case.

### 1. Missing-clock detector and the slow ring
Held for the plan, and more so now: at 0.35 V, slow and cold, the ring runs near 5.9 kHz (ring
bench, ss_cold; it was slowed for start-up, design note 12), so stage-clock edges come ~85 us
apart, and a detector that clears PG after about five bench periods (20 us) on the same stage clock
would reset the sequencer before the handover's ring edge. As built (cells/pgood.spice, design
note 40), SEL is an input of the detector: while it is low both timers are held in reset and the
trip is forced low, so the detector times only the bench clock. Its timeout is ~30 us (28-43 us
over the corners and mismatch), longer than the handover gap, in which the stage clock rests low
for up to ~10 us between SEL's rise and SEQ_CLK's first edge. The missclk bench holds SEL low
under a 4 kHz clock for 1 ms, and runs the 12 us gap, at every corner with mismatch.

### 2. Bootstrap removed as VOUT passes VIN
Held, and worse in this kit: the nfet_01v8_lvt threshold is ~0.55-0.6 V, so even gates at 2 VIN
do not pump from VOUT = 0 (design notes 4 and 5). clock_gen now keeps the kick, added to VMAX,
until the handover rather than until POR_OK (gates at most ~1.65 V at VOUT = 1.2 V), and
pfet_01v8_lvt start-up helpers beside the NMOS paths from VIN carry the stage until VMAX has
followed VOUT up (design note 12); the top helpers and the output device are now native
nfet_05v0_nvt (note 26). In the whole check of commit 901d41c (README), on the extracted stage,
start-up from 0 V hands over at every corner at 0.40 V and holds PG at 0.35 V at tt and ff_hot;
at ss_cold, 0.35 V it stalls (notes 34, 35; signoff/pending). The kick's size is now also bounded
by the 1.95 V stress rating at ff_hot, where it rides on VMAX ~1.5 V until the handover (note 35).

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
