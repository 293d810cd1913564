* pgood: power-good detector of wold-charge, supplied from VOUT (0 to 1.8 V).
*
* PG = 1 while the last decision of a clocked comparator said "VOUT above 1.10 V".
*  - Divider: res_high_po, 11 equal units in a chain (TAP = 9/11 VOUT, 0.90 V at VOUT = 1.10 V) and
*    one more equal unit that PG switches across the two top units (ratio 9/(9 + 2/3) = 0.931:
*    falling threshold 0.967 V, 133 mV of hysteresis). It draws continuously: 41.6 MOhm (11 units,
*    3.78 MOhm each), 43 nA at 1.8 V with PG low, 49 nA with PG high, 57 nA at the low resistor
*    corner; so it needs no clock gating, and its tap does not depend on the clock frequency.
*    The whole block takes 75.6 nA at VOUT = 1.5 V, 250 kHz, tt, SEL high (por bench, the whole
*    check of commit 3fa7dfb; 70.9 nA at ss 0 C, 85.1 nA at ff 70 C), 4.4 nA of it (3.7 to 5.5) in
*    the missing-clock detector.
*  - StrongARM latch clocked by CLK (CLK low: reset; CLK rising: decision), TAP against VREF; 1 pF
*    on each input.
*  - Set and reset decoded from both StrongARM outputs (each needs one low and the other high), and
*    a reset-dominant NOR latch holding PG between decisions; POR_OK low resets it. After the
*    missing-clock detector has cleared it, the set path waits for a reset phase of CLK (the arm
*    latch), so PG rises again only from a fresh decision.
*  - Clockless power-on reset from VOUT = 0: a long PMOS with VSG = VOUT against an NMOS whose gate
*    sits on the divider's 5/11 node. Their thresholds and the size ratio set a trip near 0.90 V in
*    which the temperature and process terms cancel at the three signoff corners (VREF is not
*    used, so the trip does not depend on it). After the trip the NMOS is switched out and one on
*    the 2/11 node holds the state down to ~0.45 V.
*  - Clockless missing-clock detector on CLK (R6): two timers, one running while CLK is low and
*    one while CLK is high, each reset by the other level; when either runs past ~30 us it clears
*    the PG latch through a fourth input of Q's NOR (beside RD, PORB, XL). SEL (the sequencer's mux
*    select) holds both timers in reset and the trip low while it is low, so that they time only
*    the bench clock after the handover, never the slow start-up ring.
* Logic PMOS are pfet_01v8 at L=0.25: at L=0.15 they leak ~1000 x more at ff 70 C, enough to pull
* POR_OK and PG up with VOUT below 0.25 V. Every node's size reason is beside it.
* Ports: VOUT supply, VSS ground, VREF 0.90 V reference, CLK (0..VOUT), SEL (0..VOUT), PG and
* POR_OK (0..VOUT).

.subckt pgood VOUT VSS VREF CLK SEL PG POR_OK

* ---- divider: 12 equal res_high_po units, 0.35 x 3800 um, 3.78 MOhm each ----
* One width and length for all: heads, corners and temperature cancel in the ratio; 1330 um2 a unit
* gives 0.06 % mismatch a unit (2.06 %/sqrt(area)), under 0.1 % in the ratio of the 0.5 % budgeted.
* The length sets the current (above); the tap's source resistance (6.2 MOhm) and the poly's own
* capacitance (~0.14 pF a unit) set how far the tap lags a ramp: pg_rise is 1.111 V at 1 MHz
* against 1.100 V at 4 kHz, and on the por bench's 1.2 V/ms ramp the trip node D5 lags VOUT, so
* POR_OK releases ~20 mV lower than a slow ramp would give (0.887 V at tt).
* Drawn as a meander of equal strips per unit.
* Chain from VOUT: D10 is 10/11, TAP 9/11, D5 5/11 (POR trip), D2 2/11 (POR hold).
XRU11 VOUT D10 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU10 D10 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU9 TAP D8 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU8 D8 D7 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU7 D7 D6 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU6 D6 D5 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU5 D5 D4 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU4 D4 D3 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU3 D3 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU2 D2 D1 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XRU1 D1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3800
* hysteresis unit: across the two top units while PG = 1
XRUH HYS TAP VSS sky130_fd_pr__res_high_po w=0.35 l=3800
* hysteresis switch: pfet_01v8, gate PGB. L=0.25 (not 0.15): off, with VSD ~ 0.2 V into TAP, it
* leaks < 1 pA at ff 70 C (0.7 nA at L=0.15); on at VSG 1 V, 21 kOhm (42 k at ss 0 C), 1.1 % of a
* unit. A longer L raises its threshold until it no longer turns on at VOUT = 1 V (L=2: PG fell
* at 1.012 V).
XMH HYS PGB VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- input filters: equal MIM on both comparator inputs ----
* The input pair's gate charge kicks both inputs as the tail falls. 1 pF on each makes the kick
* alike on both (common mode) and keeps the tap's lag behind a 1 mV/us ramp near 7 mV
* (6.2 MOhm x 1.1 pF). VREF reaches its cap through one divider unit (the tap sees 1.64 units), so
* both inputs recover alike from the kick whatever drives the VREF pin.
XCT TAP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRUV VREF VRI VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XCV VRI VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ---- StrongARM comparator: TAP (+) against VRI (-) ----
* tail: on while CLK is high. Weak on purpose (0.42/1): the tail node stays up, the input pair
* integrates near weak inversion (high gm/I), and the latch's own mismatch is divided by that gain
* (input-referred sigma 9 mV with a 1/0.15 tail, 4.5 mV with this one, in 10-seed runs at tt)
XMT TL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* input pair, separate instances: 8/0.5 (4 um2: 2.4 mV sigma of the pair); with the latch's share
* the input-referred sigma is 3.4 mV at VOUT = 1.1 V (12 seeds), 3-sigma 10 mV of the 20 budgeted
XMIP P1 TAP TL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIN P2 VRI TL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled NMOS: regeneration; AN falls when TAP > VRI ("above"), BN when below.
* 2/0.5 (1 um2): their mismatch, least divided at low VOUT, set the offset of the falling decision
XMCN1 AN BN P1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2 BN AN P2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled PMOS: restore the losing side to VOUT; 2/0.5 for matching (1 um2), still ~1 uA
* at VSG 1 V, ss 0 C: tens of ns for the ~10 fF output nodes
XMCP1 AN BN VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP2 BN AN VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset switches (CLK low): precharge outputs and input drains to VOUT; minimum width. Their gates
* take CLK through 93 kOhm of res_high_po (0.35 x 100 um; ~0.5 ns into the four gates): on CLK's
* rise, which comes from clock_gen's inverter in ~0.4 ns, the switches' channel charge alone kicked
* P1 and P2 0.19 V above VOUT (1.96 V across XMIP at ff 70 C, VOUT 1.73 V); released after the tail
* has started to pull, 0.08 V (scratch block runs, design note 53).
XRCK CLK CLKR VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMR1 AN CLKR VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 BN CLKR VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3 P1 CLKR VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4 P2 CLKR VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- set and reset of the PG latch, each gated by the other output ----
* Near balance the StrongARM's outputs can sit together near mid-rail for tens of ns before one
* wins. S needs AN low AND BN high, RD needs BN low AND AN high, so neither asserts until the
* decision has resolved (plain inverters set and then reset PG: a 10 ns glitch in a mismatch run).
* The four gates load AN and BN alike (one inverter and one NOR input each; the arm latch's two
* gates on AN are matched by two dummy gates on BN, below).
XMAIN ANB AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAIP ANB AN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBIN BNB BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBIP BNB BN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* S = NOR(AN, BNB) = "above"; series pull-ups 1.26 wide switch at VOUT ~ 0.95 V, ss 0 C
XMSN1 S AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN2 S BNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP1 SPX AN VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMSP2 S BNB SPX VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
* RD = NOR(BN, ANB) = "below"
XMDN1 RD BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN2 RD ANB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP1 RDX BN VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMDP2 RD ANB RDX VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1

* ---- reset-dominant latch: Q = NOR(MC, RD, PORB, XL), XL = NOR(S, Q) ----
* A "below" decision, a low POR_OK (PORB high) or a missing clock (MC high) clears Q whatever S
* does (S stays high while CLK is stuck high after an "above" decision). Four pfet_01v8 in series
* for Q's pull-up, 2.24 wide: Q rises through VOUT/2 29 ns after S at VOUT = 1.05 V, ss 0 C (with
* XCQ's 50 fF), far inside the half period (>= 0.5 us) in which S holds. MC, which moves only on
* a trip, sits nearest VOUT.
XMQN0 Q MC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN1 Q RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN2 Q PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN3 Q XL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP0 QP0 MC VOUT VOUT sky130_fd_pr__pfet_01v8 w=2.24 l=0.25 ad=0.65 as=0.65 pd=5.06 ps=5.06
XMQP1 QP1 RD QP0 VOUT sky130_fd_pr__pfet_01v8 w=2.24 l=0.25 ad=0.65 as=0.65 pd=5.06 ps=5.06
XMQP2 QP2 PORB QP1 VOUT sky130_fd_pr__pfet_01v8 w=2.24 l=0.25 ad=0.65 as=0.65 pd=5.06 ps=5.06
XMQP3 Q XL QP2 VOUT sky130_fd_pr__pfet_01v8 w=2.24 l=0.25 ad=0.65 as=0.65 pd=5.06 ps=5.06
* XL = NOT((S AND ARM) OR Q): S sets Q only while ARM is high (R18, below). S and ARM in series,
* 0.84 wide each, so that the pair pulls XL down as fast as one 0.42 device did; the PMOS pair
* S || ARM (1.26 each) in series with Q's (1.26).
XMXN1 XL S XS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMXN3 XS ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMXN2 XL Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP1 XPX S VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMXP3 XPX ARM VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMXP2 XL Q XPX VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 20 fF on XL (MIM 3.16 x 3.16, the delay stage's): XL alone is a few fF between minimum
* pull-downs and a two-stack pull-up, and at chgtol 1e-15 the Q/XL latch flipped within one solver
* step with every input steady, at a ring edge of the steady deck (tt, 0.35 V: PG fell four times
* before the handover; design notes 52 and 53). With it the latch holds in the same run; it moves
* only when PG does, so it costs no power and delays the set by a few ns.
XCXL XL VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* ---- arm latch: PG sets only from a decision that follows a reset phase (R18) ----
* When the missing-clock detector clears Q with CLK stuck high, S still holds the last "above"
* decision, and the takeback keeps the stage clock high (the stopped ring parks RING_LS high): as
* soon as SEL's fall drops MC, that stale S set Q again 0.2 us after PG fell (takeback, ss 0 C,
* clock stuck high). ARM is a reset-dominant NOR latch: MC or PORB clears it, a low CLK (CLKB
* high: the StrongARM in its reset phase) with AN precharged high (so S low) sets it, and nothing
* else moves it, so in normal running it stays high and each decision sets Q as before.
* ARM = NOR(MC, PORB, ARMB), ARMB = NOR(CLKB AND AN, ARM). Minimum devices: ARM moves only on a
* trip and at the first low CLK after it, ARMB only then too (later edges find ARM high and ARMB
* already low).
XMAN1 ARM MC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAN2 ARM PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAN3 ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP1 AP1 MC VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMAP2 AP2 PORB AP1 VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMAP3 ARM ARMB AP2 VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
* The set is CLKB AND AN, not CLKB alone: ARMB = NOR(CLKB AND AN, ARM). AN rises as the
* StrongARM's reset phase precharges it, and the same rise pulls S low through XMSN1 in one stage,
* while ARM needs two (ARMB, then ARM): ARM can no longer rise while S still holds a stale "above"
* decision. Set by CLKB alone, ARM raced S's fall on the ring's first low CLK after a takeback and
* won at ss 0 C: PG rose again at tev + 44.0 us from the stale decision (R18, design notes 49
* and 52). Minimum devices, as for the rest of the latch.
XMBN3 ARMB CLKB ABN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN5 ABN AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN4 ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ARMB's pull-up: ARM's device on VOUT, CLKB's and AN's (in parallel) on ARMB. In normal running
* ARM is high, so the node between them has only those two devices to ARMB (low): it stays near a
* PMOS threshold above ground, and while both are off (the reset phase) it floats there. With
* CLKB's device on VOUT instead, that node floated each time CLKB rose and its edge kicked it
* 0.28 V above VOUT: 1.987 V across ARM's device at ff_hot with the ring at ~2 MHz and no bench
* clock (stress_no_clock, design note 49).
XMBP4 ABX ARM VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP3 ARMB CLKB ABX VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP5 ARMB AN ABX VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* BN carries the same two gates, as dummies, so that AN and BN stay loaded alike (the comparator's
* offset, above).
XMDBN VSS BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDBP VOUT BN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- missing-clock detector (R6) ----
* Budget: <= 10 nA from VOUT. A node that each CLK edge recharges and a resistor bleeds draws
* VOUT/R, so R >= 300 MOhm (0.3 m of 0.35 um res_high_po); a long PMOS (L = 20) with VSG = VOUT
* carries 45 x (tt) to 300 x (ss 0 C) more at 1.8 V than at 1.0 V, and a timeout scaled
* to it would follow. Here the timers run on nA copies of a weak-inversion PTAT reference,
* and each timer's comparator is a scaled copy of the reference's own degenerated NMOS, so it
* trips when its capacitor reaches a PTAT voltage: n kT/q cancels, and the timeout is set by the
* reference resistor, the timing capacitor and device ratios, not by VOUT or a threshold voltage
* (the kit's res and cap corners also move R and C in opposite directions at ss 0 C and ff 70 C).
* Measured (missclk bench): 33.7 us at tt, 36.5 us at ss 0 C, 30.5 us at ff 70 C (VOUT 1.5 V);
* 29.8-37.6 us over VOUT = 1.0, 1.5, 1.8 V at the three corners; 28.0-43.1 us over 10 mismatch
* samples at each corner. It takes 4.4 nA at 1.5 V, 250 kHz, tt (3.7 at ss 0 C, 5.5 at ff 70 C).
* Reference: a beta multiplier in weak inversion. XKN1 (1 NMOS unit) carries I1 from XKP2A-B (2
* PMOS units); XKN2A-H (8 units) carry I2 = 2 I1 from the diode XKP1A-D (4 units) through XKR1-6:
* a current-density ratio of 4, so V(MRS) = n kT/q ln 4 (43 mV at tt, 39 at ss 0 C, 50 at ff 70 C)
* and I2 = V(MRS)/RB, ~1.9 nA at tt. PMOS unit 1/8: weak inversion at ~0.5 nA (VSG ~0.77 V at tt,
* so XKN2 keeps VDS >= 0.13 V at VOUT = 1.0 V, ss 0 C), long for output resistance, 8 um2 for the
* mirror ratios. NMOS unit 1/2: the comparators' gates load the timing nodes, so their units are
* small (2 um2 each, the same unit in the reference for matching).
XKP1A MVP MVP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1B MVP MVP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1C MVP MVP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1D MVP MVP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP2A MVN MVP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP2B MVN MVP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN1 MVN MVN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2A MVP MVN MRS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2B MVP MVN MRS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2C MVP MVN MRS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2D MVP MVN MRS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2E MVP MVN MRS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2F MVP MVN MRS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2G MVP MVN MRS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2H MVP MVN MRS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RB: 6 units of the divider's size in series (22.7 MOhm) set I2 ~1.9 nA; every current of the
* detector scales with 1/RB.
XKR1 MRS MR1 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XKR2 MR1 MR2 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XKR3 MR2 MR3 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XKR4 MR3 MR4 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XKR5 MR4 MR5 VSS sky130_fd_pr__res_high_po w=0.35 l=3800
XKR6 MR5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3800
* start-up: the beta multiplier also holds at zero current. The power-on reset's release starts
* it: MST = NOR(PORB, MSD) is a pulse from PORB's fall until MSD (POR_OK through a starved
* inverter into 50 fF) rises, 2.7 us at ff 70 C to 11.5 us at ss 0 C on the por bench's ramp
* (release near VOUT = 0.89 V), and XKST pulls MVP to VSS for that long: the PMOS then carry uA
* into MVN and the loop settles from above, within ~2 % ~50 us after the release. No capacitor
* ties MVP to VSS or MVN to a signal, so a VOUT step moves MVP with VOUT (its PMOS gates' own
* coupling, VSG kept) and the loop holds through it (1.2 -> 1.0 -> 1.8 V in 20 us steps at the
* three corners). Minimum devices for the NOR and the switch; the starved inverter and its cap
* start at VSS, so MST stays low while VOUT ramps up with PORB.
XKDP MSD PORB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKDN MSD PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKDC MSD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XKPN1 MST PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPN2 MST MSD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPP1 MSX PORB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPP2 MST MSD MSX VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKST MVP MST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Timers: A runs while CLK is low (reset by CLK high), B while CLK is high (reset by CLKB high);
* SELB high resets both. A level of CLK resets each directly, so no edge detector or delay line
* switches at the clock rate. Each: one PMOS unit (I2/4, ~0.5 nA) into CPx, a comparator of 4
* NMOS units from CPx to the timing node TMx with its gate on MVN, and a MIM capacitor on TMx.
* While TMx is low the comparator passes the PMOS current into the capacitor and holds CPx low;
* TMx rises until the 4 units can no longer carry I2/4, at V(MRS) + n kT/q ln 2 (~65 mV at tt),
* and CPx rises. 110 fF (7.4 x 7.4 um) centres the timeout in the 15-80 us window; the
* comparator's gate and junctions and its output's rise add ~40 % to it (T = 13 us + 0.16 us/fF
* at tt). While a timer is reset its PMOS current flows to VSS through the reset switch.
XKCAP CPA MVP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCA1 CPA MVN TMA VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCA2 CPA MVN TMA VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCA3 CPA MVN TMA VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCA4 CPA MVN TMA VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTA TMA VSS sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
* resets: minimum NMOS (~0.1 fF of overlap couples < 1 mV of a clock edge into TMx)
XKRA1 TMA CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKRA2 TMA SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKCBP CPB MVP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCB1 CPB MVN TMB VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCB2 CPB MVN TMB VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCB3 CPB MVN TMB VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCB4 CPB MVN TMB VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTB TMB VSS sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
XKRB1 TMB CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKRB2 TMB SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CLKB for timer B: a minimum inverter; its few fF, switched at 250 kHz, cost ~1 nA
XKIN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKIP CLKB CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trip: MCB = NOR(CPA, CPB) falls when either comparator has tripped; MC = NOR(MCB, SELB), so
* that MC is low whenever SEL is low, whatever the timers and the reference do. CPA and CPB rise
* slowly (~0.5 nA into a few fF), through the NOR's threshold only on a trip. Minimum devices.
XKON1 MCB CPA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKON2 MCB CPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKOP1 MCX CPA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKOP2 MCB CPB MCX VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKGN1 MC MCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKGN2 MC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKGP1 MGX MCB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKGP2 MC SELB MGX VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SELB: a current-starved inverter into 98 fF (MIM 7 x 7), so that MC stays high for tens of ns
* after SEL falls (SELB crosses VOUT/2 77 ns after SEL's fall at ff 70 C, VOUT 1.8 V, the fastest
* case; scratch block run, design note 53). In the converter a trip resets the sequencer, whose SEL
* and SEQ_CLK fall together, and the stage clock goes to RING_LS, which the stopped ring parks high:
* with the bench clock stuck high the clock does not fall there, and the StrongARM keeps its stale
* "above" decision (S high). The arm latch (ARM, above) keeps S from setting Q again until the
* StrongARM has reset (CLK low) after MC (R18, design note 46); MC's hold here only keeps the trip
* clean in the missclk bench, where nothing drops the clock. The cap sits on VOUT, so that SELB
* follows VOUT up at power-up and MC starts low. SEL switches minimum devices only: a long gate on
* SEL (35 fF at 0.42/10) dumps its channel charge into SELB at SEL's fast edge (0.36 V above VOUT at
* ff 70 C, design note 53). The current is set by a 0.42/10 device of each kind with its gate tied
* on (0.42/20 stopped every ss 0 C run with pgood at its first time point).
XKSN SELB SEL KSN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSNL KSN VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSP SELB SEL KSP VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSPL KSP VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSC VOUT SELB sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---- output: PGB drives the hysteresis switch, PG the next stage (sequencer input) ----
* minimum inverter for PGB; PG's inverter twice as wide for the wire to the sequencer
XMBN1 PGB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP1 PGB Q VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN2 PG PGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP2 PG PGB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- clockless power-on reset ----
* pull-up: pfet_01v8, VSG = VOUT; 6/10 sets the trip near 0.9 V with the NMOS below, and stays
* stronger than it up to 1.8 V (so a fast ramp cannot leave POR_OK low)
XMPP PX VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
* trip pull-down: gate on 5/11 VOUT; 2.2/2 balances the PMOS so that the threshold difference
* (falling ~0.9 mV/K) and the size-ratio term (PTAT) cancel: trip ~0.9 V at tt, ss 0 C and ff 70 C
XMN1 PX D5 NS1 VSS sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
* switches MN1 out once PX has risen: positive feedback and hysteresis, and no current above
XMS1 NS1 PORB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold pull-down: gate on 2/11 VOUT (0.28 V at 1.5 V with PG = 1, ~1 nA); POR_OK falls again
* below ~0.45 V. (On the 3/11 node it drew ~30 nA at 1.5 V.)
XMN2 PX D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
* Start-up state: below ~0.4 V (ss 0 C) the transistors carry less than the ramp's displacement
* currents, so the nodes settle as their capacitances divide VOUT. These 50 fF MIM caps (10 x the
* junctions on each node) pull PORB and PGB up with VOUT and hold Q, POR_OK and PG at VSS.
* PX gets none: its flip near 0.9 V is driven by nA, and 50 fF there delayed it by 45 mV of a
* 1.2 V/ms ramp at ss 0 C.
XCPORB VOUT PORB sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCPOR POR_OK VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCQ Q VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCPGB VOUT PGB sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCPG PG VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* PX -> PORB -> POR_OK; PORB clears the PG latch, POR_OK goes to the clock mux and the sequencer.
* Minimum first inverter (PX moves slowly only while it trips); POR_OK's twice as wide for its wires.
XMI1N PORB PX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P PORB PX VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N POR_OK PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2P POR_OK PORB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends pgood
