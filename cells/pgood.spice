* pgood: power-good detector of wold-charge, supplied from VOUT (0 to 1.8 V).
*
* PG = 1 while the last decision of a clocked comparator said "VOUT above 1.10 V".
*  - Divider: res_high_po, 11 equal units in a chain (tap TAP = 9/11 VOUT, 0.90 V at VOUT = 1.10 V)
*    plus one equal unit that PG switches across the two top units (ratio 9/(9 + 2/3) = 0.931:
*    falling threshold 0.967 V, 133 mV of hysteresis). The divider draws continuously: at 18.7 MOhm
*    its mean current is 96 nA at 1.8 V (112 nA at the low resistor corner), so it needs no
*    clock gating and its tap does not depend on the clock frequency.
*  - StrongARM latch clocked by CLK (CLK low: reset; CLK rising: decision), comparing TAP with VREF.
*  - Reset-dominant NOR latch holding PG between decisions; POR_OK low resets it.
*  - Clockless power-on reset from VOUT = 0: a long PMOS with VSG = VOUT against an NMOS whose gate
*    sits on the divider's 5/11 node. Their thresholds and sizes set a trip of about 0.9 V whose
*    temperature and process terms cancel at the signoff corners; after the trip the NMOS is
*    switched out and a weaker one on the 3/11 node holds the state down to ~0.55 V.
*  - Not built yet: the clockless missing-clock detector on CLK (R6, third step). It will reset the
*    PG latch through a third series input of the reset NAND (R) when CLK stops.
* Ports: VOUT supply, VSS ground, VREF 0.90 V reference, CLK (0..VOUT), PG and POR_OK (0..VOUT).

.subckt pgood VOUT VSS VREF CLK PG POR_OK

* ---- divider: 12 equal res_high_po units, 0.35 x 1700 um, ~1.70 MOhm each ----
* One width and length for all: heads, corners and temperature cancel in the ratio; 595 um2 a unit
* gives 0.08 % mismatch a unit (2.06 %/sqrt(area)), well inside the 0.5 % ratio budget.
* Chain from VOUT: D10 is 10/11, TAP 9/11, D5 5/11 (POR trip), D3 3/11 (POR hold).
XRU11 VOUT D10 VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU10 D10 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU9 TAP D8 VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU8 D8 D7 VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU7 D7 D6 VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU6 D6 D5 VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU5 D5 D4 VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU4 D4 D3 VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU3 D3 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU2 D2 D1 VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XRU1 D1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1700
* hysteresis unit: across the two top units while PG = 1
XRUH HYS TAP VSS sky130_fd_pr__res_high_po w=0.35 l=1700
* hysteresis switch: pfet_01v8, gate PGB. L=0.25 (not 0.15): off, with VSD ~ 0.2 V into TAP, it
* leaks < 1 pA at ff 70 C (0.7 nA at L=0.15); on at VSG 1 V, 21 kOhm (42 k at ss 0 C), 2.5 % of a
* unit. A longer L raises its threshold until it no longer turns on at VOUT = 1 V.
XMH HYS PGB VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- input filters: equal MIM on both comparator inputs ----
* The input pair's gate charge kicks both inputs as the tail falls. 1 pF on each makes the kick
* alike on both (common mode) and keeps the tap's lag behind a 1 mV/us ramp near 3 mV
* (2.8 MOhm x 1.2 pF). VREF reaches its cap through one divider unit (the tap sees 1.64 units), so
* both inputs recover alike from the kick whatever drives the VREF pin.
XCT TAP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRUV VREF VRI VSS sky130_fd_pr__res_high_po w=0.35 l=1700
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
* reset switches (CLK low): precharge outputs and input drains to VOUT; minimum size
XMR1 AN CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 BN CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3 P1 CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4 P2 CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- set and reset of the PG latch ----
* S = not AN (above); sized as the NAND input below so that AN and BN carry equal loads
XMSN S AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSP S AN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* R = not (BN and POR_OK): a "below" decision or a low POR_OK resets PG
XMRN1 R BN RNX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRN2 RNX POR_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRP1 R BN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRP2 R POR_OK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- reset-dominant latch: Q = NOR(R, XL), XL = NOR(S, Q); S = R = 1 gives Q = 0 ----
* NOR pull-ups are two pfet_01v8 in series: W=1.26 keeps them switching at VOUT ~ 0.95 V, ss 0 C
XMQN1 Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN2 Q XL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP1 QPX R VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMQP2 Q XL QPX VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMXN1 XL S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXN2 XL Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP1 XPX S VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMXP2 XL Q XPX VOUT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* ---- output: PGB drives the hysteresis switch, PG the next stage (sequencer input) ----
XMBN1 PGB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP1 PGB Q VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN2 PG PGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP2 PG PGB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- clockless power-on reset ----
* pull-up: pfet_01v8, VSG = VOUT; 6/10 sets the trip near 0.9 V with the NMOS below, and stays
* stronger than it up to 1.8 V (so a fast ramp cannot leave POR_OK low)
XMPP PX VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
* trip pull-down: gate on 5/11 VOUT; 2.2/2 balances the PMOS so that the threshold difference
* (falling ~0.9 mV/K) and the size-ratio term (PTAT) cancel: trip ~0.9 V at tt, ss 0 C and ff 70 C
XMN1 PX D5 NS1 VSS sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
* switches MN1 out once PX has risen: positive feedback and hysteresis, and no current above
XMS1 NS1 PORB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold pull-down: gate on 3/11 VOUT; releases POR_OK below ~0.55 V, draws ~1 nA at 1.5 V
XMN2 PX D3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
* PX -> PORB -> POR_OK; POR_OK drives the reset NAND, the clock mux and the sequencer
XMI1N PORB PX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P PORB PX VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N POR_OK PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2P POR_OK PORB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends pgood
