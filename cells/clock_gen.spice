* clock_gen: gate-drive rail selector, ring level shifter, clock mux, three-phase non-overlap
* generator and gate drivers of wold-charge.
*
*   VMAX    = max(VIN, VOUT) by a cross-coupled pfet_01v8_lvt selector (R8), decoupled on chip.
*   RING_LS = the start-up ring's clock (0..VIN) lifted to 0..VMAX (wc_ls).
*   clk     = (SEL and POR_OK) ? SEQ_CLK : RING_LS; SEL is taken only while POR_OK is high (R7).
*   clk low = parallel phase (PH_P high); clk high = series phase (PH_S high, PH_SB low).
*   PH_P, PH_S, PH_SB are three phases with dead time between P and each series phase on both
*   edges, sensed on the driven lines themselves with their real gate loads (R3).
*   Until POR_OK rises (VOUT ~0.88 V) the high level of PH_P and PH_S is kicked by VIN above VMAX
*   by bootstrap capacitors (R13), so that the nfet_01v8_lvt tops, whose source sits at VIN,
*   conduct: see "Start-up gate drive" below.
*   CLK_ST is the stage clock (clk, buffered) for pgood's latch.
*
* Supply of all logic here is VMAX. The logic must work from VMAX = VIN = 0.35 V (start-up) at every
* corner. There an nfet_01v8_lvt 1.5/0.5 passes 2.2 nA at ss 0 C and 68 nA at ff 70 C (Vgs 0.35 V,
* Vds 0.175 V), while a pfet_01v8_lvt 0.42 wide passes, on at |Vgs| = 0.35 V at ss 0 C / off at
* Vgs = 0 at ff 70 C (Vds 0.35 V): 16.5 nA / 75 nA at L = 0.35, 1.5 nA / 5.8 nA at L = 0.5
* (scratch DC runs). So logic NMOS are wide and 0.5 long, and logic PMOS 0.42 wide and 0.5 long:
* at L = 0.35 a PMOS held off leaked more than the NMOS could pull at ff 70 C (NAND outputs stuck
* at ~0.25 V, the start-up stalled); at L = 0.5 it is about as strong as the NMOS at ss 0 C. At
* VMAX = 1.3-1.8 V the small PMOS keep the leakage and the switched charge low.
*
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (single finger, 0.29 um diffusion).

* ---------------------------------------------------------------------------------------------
* Logic cells on a rail VDD (VMAX, or VIN for the kick inverter).
* Inverter: PMOS 0.42/0.5 lvt, NMOS 1.5/0.5 lvt (figures above): a few tenths of a us a stage at
* start-up at tt, ~1 ns at 1.3 V. The sensed non-overlap loop then takes ~1 us at VMAX = VIN (tt),
* which the start-up ring's half-period must exceed several times (ring_osc); a wider NMOS would
* shorten it at the price of gate charge at every cycle (design note 12).
.subckt wc_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends wc_inv

* NAND2: two NMOS in series, each twice the inverter's width; PMOS as the inverter's.
.subckt wc_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends wc_nand2

* NAND2 with 20 fF of MIM (3.16 x 3.16 um) from the node between its NMOS to VSS, for a gate whose
* bottom input may fall while the top one is already low (clock_gen's XM1, below).
.subckt wc_nand2c A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCN N1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
.ends wc_nand2c

* NAND3: three NMOS in series, each three times the inverter's width; PMOS as the inverter's.
.subckt wc_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58
XNB N1 B N2 VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58
XNC N2 C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58
.ends wc_nand3

* NOR2: two PMOS in series (twice the inverter's width, L = 0.5), NMOS as the inverter's.
.subckt wc_nor2 A B Y VDD VSS
XPA N1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B N1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends wc_nor2

* Delay stage: an inverter driving a poly RC (res_high_po 0.35 x 400 um ~ 370 kOhm and its ~15 fF
* of poly into 20 fF of MIM). An RC delay does not stretch at start-up as gate delays do (x300 from
* VMAX = 1.5 V to 0.4 V), so the dead-time margin costs little of the ring's half period; the small
* capacitor keeps the inverter's own charging time short at VMAX = VIN (an NMOS of 4/0.5 here; 50 fF
* behind a 1.5/0.5 NMOS took ~1.6 us, note 12). Y0 is the inverter's own output, undelayed, and Y the
* delayed copy. Only wc_nog reads Y, on a PMOS and a weak keeper: an inverter reading a slow RC edge
* draws ~80 nA of crowbar current at 250 kHz, 1.75 V, tt. One stage a path; 400 um gives 9.8 ns of
* dead time at tt (ff_hot 8.2, ss_cold 10.9; 1.75 V, scratch), 270 um gave 6.3 ns at tt.
.subckt wc_dly A Y0 Y VDD VSS
XP Y0 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN Y0 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR Y0 Y VSS sky130_fd_pr__res_high_po w=0.35 l=400
XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
.ends wc_dly

* Sense inverter on PH_P and PH_SB. After the handover PH_P's high level sits ~0.1-0.15 V below
* VMAX (the bootstrap node shares its charge with the line), where the 0.42/0.35 lvt PMOS of wc_inv
* leaked 94 nA (tt, 1.75 V). Two such PMOS in series (DC, tt, 0.15 V below a 1.75 V source):
* 9.6 nA against 74 for one; at ss 0 C, 0.31 V on: 2.6 nA against 7.2 (a single L = 0.5 device
* leaks 3.4 nA but passes only 0.57 nA at ss; L = 1 passes 0.07 nA there, too little at start-up).
* NMOS 1.5/0.5 as the logic's.
.subckt wc_sinv A Y VDD VSS
XP1 N1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 Y A N1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends wc_sinv

* Sense NOR for the series lines: Y high only when PH_S (A) is low and PH_SB is high (B = PH_SB
* inverted). The PMOS stack: with S on, the B device is hard off, so PH_S's own high level ~0.1 V
* below VMAX leaks only as a stack. PMOS 0.84/0.35 lvt each (as the logic's NOR), NMOS 1.5/0.5.
.subckt wc_snor A B Y VDD VSS
XPA N1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B N1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends wc_snor

* Non-overlap gate: Y = not C and not D, where D is the other phase's "on", delayed by an RC, and
* F the same "on" undelayed. Pull-up: PMOS C and D in series (0.84/0.35 lvt each). Pull-down: C
* and F (1.5/0.5 each), and a weak keeper on D (0.42/2). The slow edge of D reaches only the PMOS
* and the keeper: as D falls, F is already low, so the crowbar current is the keeper's (6.4 uA at
* Vgs = 1.0 V, tt, DC) for a few ns instead of a 1.5/0.5 NMOS's (80 uA). D rises only while C is already high (the
* phase is already disabled), so its rising edge draws no crowbar current. F holds Y low from the
* clock edge until the other line is sensed off; the keeper holds it for the RC delay after that,
* so Y is driven in every state.
.subckt wc_nog C D F Y VDD VSS
XPC N1 C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD Y D N1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNF Y F VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNK Y D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wc_nog

* ---------------------------------------------------------------------------------------------
* wc_ls: level shifter for the start-up ring, IN 0..VIN (0.35-0.45 V) to OUT 0..VMAX, for
* VMAX from VIN (start-up) up to 1.8 V, at ring rates (to ~1 MHz).
*
* A cross-coupled shifter cannot work here: at VIN = 0.35 V the nfet_01v8_lvt input passes
* ~1.4 nA/um (ss, 0 C, L = 0.5), while any PMOS with |Vgs| = VMAX = 1.8 V passes microamps.
* So nothing fights the input. A set branch pulls the diode P2 (node G) with the input NMOS N1;
* the mirror PO (x4) lifts X. Once X is up, XB falls and the cut NC opens the set branch: no
* static current with IN high. With IN low, N2 pulls X down; PO is then off because G has
* recovered to VMAX through the diode (no current in it): no static current with IN low
* either, only leakage. Every device is low-threshold so that all of it works at VMAX = VIN.
*   IN high: X = OUT = VMAX.   IN low: X = OUT = 0.
* Static current measured at VMAX = 1.8 V (IN held 100 us): ss_cold 0.01-0.07 nA, tt 0.05-0.07 nA,
* ff_hot 2-4 nA (lvt PMOS leakage).
*
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt wc_ls VIN VMAX VSS IN OUT
* Input inverter on VIN gives INB for the reset pull-down. NMOS 2/0.5 (L = 0.5 is the strongest
* per gate area in subthreshold here), PMOS 1/0.5 (the lvt PMOS is ~10x stronger at 0.35 V).
XPI INB IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI INB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Set branch: N1 8/0.5 (~11 nA at ss_cold, 0.35 V, more with drain-induced lowering at 1.8 V) in
* series with the cut NC 2/0.5, whose gate XB is a VMAX-level signal (strong at VMAX = 1.8 V, still
* 0.35 V of drive at start-up).
XN1 D1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC G XB D1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mirror: diode P2 1/2 and output PO 4/2 (gain 4). L = 2 keeps PO's leakage with IN low at
* 0.5 nA/um (ff_hot, 1.8 V) instead of 38 nA/um at L = 0.5.
XP2 G G VMAX VMAX sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO X G VMAX VMAX sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 fF on G (to VMAX, so that a VMAX step does not move PO's gate drive): after the cut, G
* recovers slowly and PO keeps lifting X the rest of the way to VMAX (without it X stopped at
* 1.36 V of 1.8 V at ss_cold and the first output inverter drew 30 nA).
XCG G VMAX sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* Reset pull-down N2 8/0.5 (~17 nA at ss_cold, 0.35 V gate, 1.8 V drain).
XN2 X INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Output inverters on VMAX. The first is small and long (1/1 PMOS, 0.42/1 NMOS): it reads the
* slow node X, and its crowbar current at VMAX = 1.8 V is the shifter's main dynamic cost; the
* weak NMOS also puts its threshold above VMAX/2 so that the cut comes late. Its PMOS passes
* ~1.7 nA at VMAX = 0.35 V, ss_cold, enough to lift XB in a few us at start-up.
XPO1 XB X VMAX VMAX sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO1 XB X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Second inverter drives OUT (one logic input of clock_gen). PMOS 1/0.5 (10 nA at 0.35 V,
* ss_cold) for OUT's rising edge at start-up; it is on, not leaking, in the parked state (IN high).
* NMOS 3/0.5: at ff_hot with VMAX ~ 0.3 V a 1/0.5 NMOS only matched the PMOS's leakage and OUT
* stopped at 0.12 V instead of 0.
XPO2 OUT XB VMAX VMAX sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 OUT XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends wc_ls

* ---------------------------------------------------------------------------------------------
* Bootstrapped gate driver for PH_P and PH_S (R13). LINE = EN or EN delayed, from VB. VB is
* refreshed to VMAX except while kicked; while KEN is high, a VIN step on the bottom plate of CB
* lifts VB (and the LINE) by ~VIN after the line has risen, and drops it before the line falls:
* KICK = EN and EN_D and KEN rises with EN_D and falls with EN, the line falls with EN_D.
.subckt wc_bdrv VIN VMAX VSS EN KEN LINE
XD1 EN E1 VMAX VSS wc_inv
XD2 E1 EN_D VMAX VSS wc_inv
XNR EN EN_D LINEB VMAX VSS wc_nor2
* Final stage. pfet_01v8 (not lvt): off at Vgs = 0 with 76 pA/um. At start-up VB = VMAX = VIN until
* the kick, and a pfet_01v8 with |Vgs| = VIN left PH_S below 0.17 V (note 12): a pfet_01v8_lvt 1/1
* beside it lifts the line to VB first (0.03 uA at tt, 0.35 V; 2 nA off at ff 70 C). NMOS 8/0.5.
XPD LINE LINEB VB VB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPDL LINE LINEB VB VB sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND LINE LINEB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Refresh VB to VMAX whenever it is not kicked: gate RG = 0 (on), RG = VB while kicked (off). RG
* rises with KICKB's fall before the plate does (a few fF against CB), so no kick leaks back to VMAX
* through it. Two lvt 4/0.5 in series: at ss 0 C, VMAX = VIN = 0.35 V, the former single 1/1 (gate
* LINE) took ~1 ms to charge VB from 0 and to make up what the line takes from it each cycle, and
* the kicked lines stayed near 0.5 V for the first millisecond (note 44); while kicked, the stack
* at Vgs = 0 with VIN across leaks far less than one device of its width at ff 70 C (note 12 (d)).
* Once KEN is low RG stays at 0 and VB sits at VMAX, so the line's high level is VMAX.
XPR VB RG NPR WR sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR2 NPR RG VMAX WR sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RG = not KICK, on VB: the PMOS 0.42/2 (long: at KEN low it holds Vgs = 0 with VMAX across for
* good, 0.5 nA/um at ff 70 C, 1.8 V) only charges the refresh gates (~10 fF); NMOS as the logic's.
XRGP RG KICKB VB WR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGN RG KICKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
* The n-wells of the PMOS on VB are on WR = max(VB, VMAX): VB is the higher while kicked, VMAX while
* VB is refreshed, and VB falls below VMAX as the line takes its charge at the line's rise, so a well
* on VB forward-biased the p+ terminal on VMAX. Each selector device is on when its source is the
* higher terminal and off (gate at or above source) the other way, so WR follows the higher and
* the pair in series passes only the off device's leakage. lvt: the two terminals sit within a
* few tenths of a volt. Minimum size: they carry only the wells' junction current.
XWA WR VMAX VB WR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWB WR VB VMAX WR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Bootstrap capacitor 3 pF against the drawn line's ~0.13-0.18 pF (gates ~0.1 pF, wiring): ~95 % of
* the VIN step reaches the line. The kick ends at POR_OK (VOUT ~0.88 V), so the kicked level stays
* below ~1.35 V at ff_hot, 0.45 V; while the kick lasted until the handover (VMAX ~1.5 V at ff_hot)
* 2 pF put PH_S at 1.942 V against the 1.95 V rating (note 35). At ss 0 C, 0.35 V, VMAX = VIN,
* 1.5 pF (with XSN 10/0.9) kicked the lines to 0.59-0.63 V, 3 pF (XSN 20/0.9) to 0.64-0.68 V, and
* VOUT reached 0.5 V at 3.0 ms against 1.75 ms (scratch, note 44).
* After the kick VB only lends the line its charge and is refreshed to VMAX: no power cost.
XCB VB PLATE sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XK EN EN_D KEN KICKB VMAX VSS wc_nand3
* Kick inverter on VIN: the plate swings 0..VIN. NMOS 10/0.5 pulls 3 pF down (its gate swings
* 0..VMAX).
XKP PLATE KICKB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKN PLATE KICKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends wc_bdrv

* ---------------------------------------------------------------------------------------------
.subckt clock_gen VIN VOUT VMAX VSS RING SEQ_CLK SEL POR_OK PH_P PH_S PH_SB CLK_ST RING_LS

* Selector (R8): VMAX = max(VIN, VOUT). pfet_01v8_lvt so that |Vgs| = VIN = 0.35 V at VOUT = 0
* still conducts. Wells on VMAX.
* XSB (VOUT to VMAX) carries the drive at steady state: W = 32, L = 0.35 keeps the selector's drop
* above VOUT = 1.0 V near 10 mV of the 30 allowed at every corner (selector bench; notes 12, 13).
* XSA (VIN to VMAX) feeds VMAX at start-up, including the dead zone where VOUT is within a
* threshold of VIN and both devices sit near Vgs = 0: there its leakage-level current (~1 nA/um at
* tt) holds VMAX against the ~10 nA that the logic draws. A 32/1 device (48 times less leakage) let
* VMAX sag from 0.40 to 0.22 V there at tt and the start-up stalled (note 12), so 16/0.35 stays; the
* price is its leakage at steady state from VMAX back to VIN, 92 nA/um at ff 70 C (Vds = 0.45 V,
* more at the ~1 V it sees): XSC in series cuts that path once POR_OK is high.
XSA VMAX VOUT NSA VMAX sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* XSC (VIN to XSA), gate POR_OK: on with |Vgs| = VIN until POR_OK rises (VOUT ~0.88 V, where XSB
* alone holds VMAX = VOUT), then off with its gate at VOUT, at or above both of its terminals:
* the pair in series leaks less than XSA alone (ff_hot, 0.40 V, 1 uA: 5.08 uW in against 6.2 uW,
* with the gate-line and kick changes of the same check, note 33). 32/0.35, twice XSA: little drop
* in the dead zone, where XSA passes only its leakage-level current.
XSC NSA POR_OK VIN VMAX sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* XSN (VIN to VMAX, native nfet_05v0_nvt on the substrate, gate PORV = not POR_OK at VIN level):
* while VOUT sits within a threshold of VIN both selector devices are near Vgs = 0 and VMAX sagged
* to 0.30 V at ss 0 C, 0.35 V; the logic on it then lost the series phase and VOUT fell back from
* VIN (note 44). As a source follower with its gate at VIN it holds VMAX near VIN (native: it
* conducts at Vgs ~ 0). 20/0.9 (min L): 10/0.9 still let VMAX sag to 0.326-0.328 V there (scratch,
* note 44). Its back-leakage from VMAX to VIN (Vgs = 0) lasts only from VOUT ~VIN to POR_OK; off once POR_OK is high
* (gate 0, source VIN: Vgs = -VIN, a few pA/um at ff 70 C, note 26 figures for the 2/0.9 helpers).
XSN VIN PORV VMAX VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PORV = not POR_OK on VIN (its PMOS off with its gate at VOUT levels); sizes as the logic's.
XQVP PORV POR_OK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQVN PORV POR_OK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XSB VMAX VIN VOUT VMAX sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* VMAX decoupling 40 pF (141 x 141 um of MIM, ~5 % of the flying capacitors' area): the drivers take
* ~0.4 pF x VMAX a cycle, a 1 % step.
XCMX VMAX VSS sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* Start-up gate drive (R13, R15): the drivers kick PH_P and PH_S by VIN above VMAX while POR_OK is
* low, a clockless level of VOUT with hysteresis (rises near 0.88 V, falls near 0.45 V; pgood),
* whatever the sequencer does. Kicked until the handover instead, with the bench clock absent from
* power-up the lines rode ~0.9 VIN above VMAX ~1.7 V at ff_hot, 0.45 V, no load (1.998 V against
* the 1.95 V rating, note 44). Between POR_OK and the handover a top's Vgs = VMAX - VIN, ~0.55 V
* at 0.35 V in; the native helpers beside the tops carry part of the parallel phase there. At
* VOUT ~ 0 the kick gives gates of only ~2 VIN, which this kit's nfet_01v8_lvt (threshold
* ~0.55-0.6 V) barely pumps with (notes 4 and 5): the power stage's native start-up devices and
* PMOS helpers carry the stage until VMAX follows VOUT.

* Ring clock lifted to VMAX, and buffered for the sequencer.
XLS VIN VMAX VSS RING RLS wc_ls
XRB1 RLS RLSB VMAX VSS wc_inv
XRB2 RLSB RING_LS VMAX VSS wc_inv

* Mux. SEL counts only with POR_OK (R7): a VOUT-level input into VMAX gates is safe. SEQ_CLK and
* SEL come from the sequencer's kit cells in ~0.3 ns. Into a gate of these wide NMOS (3/0.5) and
* small PMOS (0.42/0.5) such an edge kicks the gate's output, or the node between its NMOS, past
* the rails by channel and overlap charge before anything restores it (design note 53; ff 70 C,
* VMAX 1.73 V, scratch block runs). SEQ_CLK enters through 46 kOhm of res_high_po (0.35 x 50 um)
* into XM1's ~15 fF, a ~0.7 ns edge: M1 stays within -0.03 to 1.79 V (-0.28 to 1.84 V unfiltered);
* the added crowbar charge in XM1 is ~8 fC a cycle, ~4 nW at 250 kHz. SEL enters through 370 kOhm
* (0.35 x 400 um, the delay stage's unit), a ~5 ns edge: SEL rises just after RING_LS has fallen,
* so SELB's fall turns XM2's bottom NMOS off under a floating middle node, which its channel charge
* takes 0.20 V below VSS (0.28 V unfiltered). SEL moves only at the handover and a takeback, so the
* slow edge costs nothing in steady state.
* XM1 is a NAND2 with 20 fF on the node between its NMOS (wc_nand2c). At a takeback SEQ_CLK falls
* first, turning XM1's top NMOS off, and SELE's own fast edge (XA2; SEL's filter does not slow it)
* then turns the bottom one off under the floating middle node, whose channel charge takes it below
* VSS: 0.24 V on the node's own few fF, 0.10 V with the 20 fF (ff 70 C, VMAX 1.70 V; the stress
* takeback bench). After the handover SELE is high and the node sits at VSS, so the capacitor is
* not switched at the bench clock's rate.
XRQ SEQ_CLK SEQR VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRS SEL SELR VSS sky130_fd_pr__res_high_po w=0.35 l=400
XA1 SELR POR_OK SELB VMAX VSS wc_nand2
XA2 SELB SELE VMAX VSS wc_inv
XM1 SEQR SELE M1 VMAX VSS wc_nand2c
XM2 RING_LS SELB M2 VMAX VSS wc_nand2
XM3 M1 M2 CLK VMAX VSS wc_nand2
XC1 CLK CLKB VMAX VSS wc_inv
XC2 CLKB CLK_ST VMAX VSS wc_inv

* Non-overlap (R3): P may start only when both series lines are off, S only when P is off, as
* sensed on the lines; one RC delay in each path adds margin. The whole block draws 452 nA at
* VMAX = 1.75 V, 250 kHz, tt (scratch: clock_gen alone, power_stage as the load; design notes,
* "Non-overlap generator and pgood: fixed losses").
*   P_EN = not clk and not S_OND;  S_EN = clk and not P_OND.
XNP CLK S_OND S_ON P_EN VMAX VSS wc_nog
XNS CLKB P_OND P_ON S_EN VMAX VSS wc_nog
* P_OFF = PH_P low; P_ON its inverse, P_OND that delayed.
XSP1 PH_P P_OFF VMAX VSS wc_sinv
XSP3 P_OFF P_ON P_OND VMAX VSS wc_dly
* S_OFF = PH_S low and PH_SB high; S_ON its inverse, S_OND that delayed.
XSS1 PH_SB SB_ON VMAX VSS wc_sinv
XSS2 PH_S SB_ON S_OFF VMAX VSS wc_snor
XSS3 S_OFF S_ON S_OND VMAX VSS wc_dly

* Kick enabled while POR_OK is low (see "Start-up gate drive" above).
XKE POR_OK KEN VMAX VSS wc_inv
* Drivers. PH_P loads: 3 tops 8/0.15 + 3 bottoms 4/0.15 (~0.1 pF); PH_S: 8 + 8 + 4 + 4 um.
XDP VIN VMAX VSS P_EN KEN PH_P wc_bdrv
XDS VIN VMAX VSS S_EN KEN PH_S wc_bdrv

* PH_SB = not S_EN, from VMAX (PMOS gates: 36/0.35 + 12/0.35 lvt + 8/0.15, ~0.2 pF).
XB1 S_EN SB1 VMAX VSS wc_inv
XB2 SB1 SB2 VMAX VSS wc_inv
XBP PH_SB SB2 VMAX VMAX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN PH_SB SB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends clock_gen
