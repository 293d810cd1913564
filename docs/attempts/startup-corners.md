# Start-up from 0 V at ss_cold and ff_hot (rows startup_time, function_all)

Rows: startup_time (0.40 V, 0.1 uA, from 0 V, handover within 3 ms, every corner) and
function_all (0.35 V, 0.1 uA, from 0 V, PG held, every corner). At the start of these attempts
(commit 9aee9a1) start-up worked at tt and did not at 0.35 V at ss_cold (VOUT ~0.16 V) nor at
ff_hot (VOUT 0.265 V); ../shared/first-cut-measurements.md, section 2, has the causes.

Every figure below is from a scratch deck (not committed): power_stage + clock_gen + ring_osc of
the attempt, the corner's models as `signoff sim` writes them (ss: ss, 0 C, res high, cap low;
tt: 27 C; ff: ff, 70 C, res low, cap high), VIN from a 1 us ramp through 100 Ohm, 0.1 uA load
(wc_load) with the 400 pF MIM, STOP, SEL and SEQ_CLK held low through 1 kOhm, POR_OK from a
stand-in (VOUT through 1 kOhm once VOUT > 0.9 V, else 0) from attempt 4 on (held low before),
no pgood and no sequencer, default ngspice tolerances, 50 ns step. "t(1.10 V)" is the time VOUT
first reaches 1.10 V (pgood's rising threshold), standing in for the handover.

| # | change | why | run | figure |
|---|---|---|---|---|
| 1 | power_stage: the PMOS top helpers XHT1, XHT2 (8/0.5, gates BOT2, BOT3) became native nfet_05v0_nvt 2/0.9 on the substrate, gate PH_P; the output start-up NMOS XN3 became nfet_05v0_nvt 2/0.9 (was nfet_01v8_lvt 4/0.15) | at ss 0 C the tops filled C1..C3 with a ~200 us time constant against a 76 us phase and the output path dropped 0.36 V; the native device passes ~1000x the lvt NMOS at 0.35 V | scratch, ss 0.35 V and ff 0.35 V, 2 ms | ss: VOUT 0.884 V at 2 ms and rising (was 0.159 V); C1 reached 0.348 V of 0.35 V in each parallel phase. ff: unchanged, 0.268 V (the logic fault) |
| 2 | clock_gen: every logic-cell PMOS (wc_inv, wc_nand2, wc_nand3, wc_nor2) L = 0.35 -> 0.5 | at ff 70 C, VMAX = VIN, an off lvt PMOS at L = 0.35 leaked 75 nA (0.42 wide) against 68 nA from the 1.5/0.5 NMOS; at L = 0.5 it leaks 5.8 nA and passes 1.5 nA on at ss 0 C (NMOS 2.2 nA): balanced at ss, 12:1 at ff (scratch DC runs, Vds 0.175/0.35 V) | scratch, ss and ff 0.35 V (2 ms), ss 0.35 V (4 ms), ss 0.40 V (3 ms) | ff 0.35 V: t(1.10 V) 0.119 ms. ss 0.35 V: 0.791 V at 2 ms, then levelled (1.10 V touched at 3.49 ms, 1.082 V at 4 ms): the stage on the 5.9 kHz ring is limited by its slow-switching impedance, 3/(270 pF x 5.9 kHz) ~ 1.9 MOhm. ss 0.40 V: 0.677 ms |
| 3 | ring_osc: 112 fF on each starved node (from 225 fF), always; and, apart, L = 0.5 only in the NAND cells | a faster ring lowers that impedance; fewer long PMOS would cost less at ss | scratch, ss and ff 0.35 V, 3 ms / 2 ms | rejected: ss 0.35 V stalled at 0.157 V (the series phase vanished at VMAX ~0.31 V, the logic too slow for the faster ring); NAND-only L = 0.5 stalled at ff at 0.268 V |
| 4 | ring_osc: 75 fF fixed plus 150 fF behind an NMOS switch (XNW 4/0.5) gated by PORB = not POR_OK (new inverter XQP/XQN on VIN) | once POR_OK is high VMAX = VOUT > 0.9 V and the logic is fast: the ring may run faster only then | scratch, all three corners at 0.35 V (ss 4 ms), 0.40 V, ff 0.45 V | t(1.10 V): ss 2.64 ms at 0.35 V (VOUT 1.234 V at 4 ms, rising), 0.604 ms at 0.40 V; tt 0.261 ms at 0.35 V, 0.130 ms at 0.40 V; ff 0.091 ms at 0.35 V, 0.053 ms at 0.40 V, 0.040 ms at 0.45 V. Ring with POR_OK high 11.5 / 80 / 249 kHz (ss / tt / ff, 0.35 V) |
| 5 | check of attempt 4 with XN3 back to nfet_01v8_lvt 4/0.15 | is the native output device needed? | scratch, ss 0.35 V, 4 ms | yes: VOUT stalled, 0.197 V at 4 ms |

Committed as attempt 4 (commit ba243a5). Benches rerun on it (`signoff sim
signoff/wold_charge.toml ring|selector --corner C`): ring_start 111.8 / 104.9 / 101.4 % with
ls_ok = 1 at ss_cold / tt / ff_hot (ls_ok was 0 at ff_hot before; 5.9 / 41.1 / 129 kHz);
selector_drop 9.2 / 9.5 / 11.4 mV.

Not run: the whole-converter startup bench (its light is wrong at ss_cold and ff_hot in this
commit, design note 14, and a run at tt takes 10-50 minutes); so the handover itself (pgood,
sequencer, bench clock) at the new ring speed is not yet confirmed at any corner. Both rows stay
open until that bench, with its light mended, runs at all three corners.

No-load input power on attempt 4 (ba243a5), `signoff sim signoff/wold_charge.toml steady --corner tt
--at vdd=0.45 --at iload=0`: pin_uw 2.662 uW (2.810 uW in the CI run of 8cd6e68; limit 2.8), with
the handover at 33.2 us, VOUT 1.748 V, dead_ns 16.7 ns.

## On the extracted stage (attempts 6-9)

In the whole check of commit cc4effa, the first with the extracted power stage in every
whole-converter run, start-up stalled at ss_cold (0.40 V and 0.35 V) and at tt, 0.35 V (design
note 31). Runs below: the start-up bench itself (`signoff sim signoff/wold_charge.toml startup
--corner C`, extracted stage unless marked "schematic + caps", the tolerance window of note 32),
0.1 uA, from 0 V, the 6 ms cap at 0.35 V.

| # | change | why | run | figure |
|---|---|---|---|---|
| 6 | clock_gen: bootstrap capacitor XCB 1 -> 3 pF | the drawn phase lines (~0.25 pF) took the kick from ~90 % to ~80 % of VIN (note 31's bisection: the gate-line capacitances alone stalled it) | tt, ss_cold, ff_hot at 0.40 and 0.35 V | handover tt 0.183 / 0.357 ms, ss_cold 0.897 ms at 0.40 V, ff_hot 0.098 / 0.156 ms, PG held; ss_cold 0.35 V: VOUT 0.162 V at 6 ms, no handover |
| 7 | attempt 6 with XPDL (the drivers' lvt pull-up beside the pfet_01v8) 1/1 -> 2/0.5 | lift the heavier line to VB faster at VMAX = VIN | ss_cold, 0.35 V (with XSC of note 33) | 0.167 V at 6 ms, no handover |
| 8 | attempt 6 with XCB 6 pF | more of the kick on the line | ss_cold, 0.35 V (with XSC) | 0.157 V at 6 ms, no handover |
| 9 | attempts 7 and 8 together | | ss_cold, 0.35 V (with XSC) | 0.165 V at 6 ms, no handover |
| 10 | gate lines redrawn just below the switches (PH_P wiring 0.16 -> 0.08 pF), XCB 1.5 pF (design note 35) | lighter lines; 3 pF broke the 1.95 V stress rating at ff_hot | ss_cold at 0.40 and 0.35 V; stress at ff_hot | 0.929 ms at 0.40 V; 0.35 V: 0.158 V at 6 ms, no handover; stress 1.914 V |
| 11 | attempt 10 with XCB 2 pF | | the same | 0.897 ms; 0.35 V: 0.159 V, no handover; stress 1.942 V |

Attempt 10 is committed; 6-9 and 11 were not. The same bench on the schematic stage with only the
extracted gate-line capacitances pasted in, and XCB 3 pF, stalled at 0.161 V at ss_cold, 0.35 V
(`--schematic`, scratch copy of cells/power_stage.spice): the gate lines' wiring still stops it
there. function_all stays open at ss_cold (signoff/pending).

## The kick ended at POR_OK, and start-up at ss_cold, 0.35 V (attempts 12-18)

R15: with the kick lasting until the handover and the bench clock absent from power-up, the
kicked lines rode ~0.9 VIN above VMAX ~1.7 V at ff_hot (stress 1.998 V against 1.95). The kick
now ends at POR_OK (KEN = not POR_OK), which frees the bootstrap capacitor's size from the stress
rating (note 35). Attempt 12 is the whole-converter bench; 13-18 are scratch decks (not
committed) of the extracted power_stage of the run folder's cells.spice (`signoff sim` of
attempt 12), clock_gen of the attempt, ring_osc and pgood (its POR_OK real, SEL, RING_STOP and
SEQ_CLK held low through 1 kOhm, no sequencer), VIN from a 1 us ramp through 100 Ohm, 0.1 uA load
with the 400 pF MIM, ss 0 C, 0.35 V, chgtol 1e-16, 50 ns step: 3 ms in about 2 minutes.

| # | change | why | run | figure |
|---|---|---|---|---|
| 12 | clock_gen: the kick inverter XKE reads POR_OK (was SELE): KEN = not POR_OK | end the kick at a clockless level with hysteresis (R15) | `signoff sim signoff/wold_charge.toml startup --corner ss_cold --at vdd=0.40 --at iload=1e-7` and `stress --corner ff_hot --at clk_on=0`, commit 74f61f0 with that one line changed | ss_cold 0.40 V: handover 0.970 ms (0.929 before, attempt 10), PG held, seq_faults 0; stress with the clock absent: 1.9291 V (1.998 before) |
| 13 | attempt 12 with the refresh well selector (WR = max(VB, VMAX)) | the refresh PMOS's n-well on VB forward-biased its VMAX terminal | scratch, 3 ms | VOUT rose to 0.31 V at 2.1 ms, then VMAX sagged to 0.30 V (VOUT within a threshold of VIN: the selector's dead zone), the series phase stopped and VOUT fell to 0.13 V at 3 ms. VB charged from 0 through the 1/1 refresh PMOS over ~1.3 ms: the kicked PH_P was 0.42-0.50 V from 0.5 to 1.0 ms, 0.60-0.62 V after 1.3 ms. Once the lines were up, BOT1 reached 0.01 V in each parallel phase: the bottoms were not the limit (note 34 read the first 1.2 ms only) |
| 14 | attempt 13 with the refresh PMOS gated by RG (= not KICK, on VB) instead of LINE | keep the refresh on until the kick, off only while kicked | scratch, 1 ms | VOUT 0.038 V at 1 ms (0.043 in attempt 13): no gain alone, the 1/1 device stays the limit |
| 15 | attempt 13 with a native nfet_05v0_nvt 2/0.9 from VIN to VMAX, gate = not POR_OK on VIN (XSN) | hold VMAX near VIN in the dead zone | scratch, 3 ms | VOUT 0.353 V at 2.4 ms, back to 0.27 V at 3 ms, VMAX down to 0.304 V |
| 16 | attempt 15 with XSN 10/0.9 | more current in the dead zone | scratch, 3 ms | VOUT 0.648 V at 3 ms and rising (past the dead zone at ~2.8 ms), VMAX least 0.328 V |
| 17 | attempt 16 with the refresh of attempt 14 as two lvt 4/0.5 in series | charge VB in tens of us, not a millisecond | scratch, 3 ms | VOUT 0.262 V at 1 ms (0.073 in 16), kicked PH_P 0.60 V at 0.4 ms; then slow through the dead zone: 0.491 V at 3 ms, VMAX least 0.326 V |
| 18 | attempt 17 with XCB 3 pF (was 1.5) and XSN 20/0.9 | a larger kick fraction, now free of the stress rating; VMAX in the dead zone | scratch, 4 ms | kicked lines 0.64-0.68 V at VMAX = VIN (0.59-0.63 in 17); VOUT 0.30 V at 1 ms, 0.536 V at 1.8 ms, POR_OK at ~2.6 ms, 1.109 V at 3.0 ms, 1.19 V at 4 ms (levelling on the slow ring) |

Attempt 18 is commit 46928a8. Whole-converter runs on it (`signoff sim signoff/wold_charge.toml
startup --corner C --at vdd=V --at iload=1e-7`): ss_cold 0.35 V: handover 3.150 ms, PG held,
seq_faults 0, VOUT 1.345 V at the end (28 minutes of the bench's 30); ff_hot 0.35 V: 0.153 ms, PG
held; tt 0.35 V (`--at restart=0`): 0.329 ms, PG held. `signoff sim signoff/wold_charge.toml stress
--corner ff_hot --at clk_on=0`: 1.9341 V (rows stress_no_clock and stress), on pgood's
xdut.xpg.xmxp2 (d-s) at 312.7 us, not on a kicked line. Not run on 46928a8: stress with the clock
running, startup at 0.40 V at any corner, steady (dead_time).
