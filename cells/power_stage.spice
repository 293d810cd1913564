* power_stage: the 1:4 series-parallel switched-capacitor stage of wold-charge.
*
* Parallel phase (PH_P high): C1..C3 each charged to VIN (TOPk to VIN, BOTk to VSS).
* Series phase (PH_S high, PH_SB low): VIN + C1 + C2 + C3 stacked onto VOUT
*   (VIN to BOT1, TOP1 to BOT2, TOP2 to BOT3, TOP3 to VOUT).
* After "Switched-Capacitor Boost Converter Design and Modeling for Indoor Optical Energy
* Harvesting with Integrated Photodiodes", Section II-B (Fig. 2), ported from double-poly to MIM.
*
* Every switch is sized at its own terminal voltages (review finding R1), at 0.35 V in with
* VMAX ~ VOUT ~ 1.3 V (steady), to R_on <= 1 kOhm at ss, 0 C: R_on C_ST <= T/10 at 250 kHz.
* Figures per um of width used below (this kit, measured at Vds = 50 mV, ss 0 C):
*   nfet_01v8_lvt L=0.15: 4 kOhm*um at Vgs 0.9 V, 1.8 kOhm*um at 1.1 V, 54 kOhm*um at 0.7 V.
*   pfet_01v8_lvt L=0.35: 40 kOhm*um at |Vgs| 0.7 V, 11 kOhm*um at 1.05 V.
*   pfet_01v8    L=0.15:  6.5 kOhm*um at |Vgs| 1.4 V.
* Wells: no n-well sits below a terminal of its PMOS; each stacking PMOS has its n-well on its own
* higher terminal, the TOP3-VOUT PMOS a local well selector; the tops, VIN-BOT1 and the stacking
* NMOS sit in isolated p-wells with the body on the switch's lower terminal: no body effect where
* the source rises to VIN and above. Each deep n-well (layout only) sits at or above its p-well,
* below the subcircuit line.
*
* Start-up (VOUT ~ 0, VMAX = VIN): an nfet_01v8_lvt whose source sits at VIN barely conducts with its
* gate kicked to ~2 VIN (threshold ~0.55-0.6 V at tt). So helpers sit beside the paths from VIN and
* to VOUT. Two kinds conduct at 0.35 V: the pfet_01v8_lvt with |Vgs| = VIN (13 nA/um at ss 0 C,
* L = 0.35, Vds = 0.1 V) and the native nfet_05v0_nvt (L >= 0.9; on the substrate, body on VSS,
* with its source at VIN: 1.9 uA/um at Vgs = 0.35 V, ss 0 C, and off at Vgs = -0.35 V). The tops'
* helpers VIN-TOP1 and VIN-TOP2 and the output path's start-up NMOS are native, gated by the
* phase lines as the main switches are: VIN-BOT1 (gate PH_P) and TOP3-VOUT (gate PH_SB) are
* pfet_01v8_lvt. With C1 and C2 charged, the series stack lifts VOUT to ~3 VIN; the selector then
* takes VMAX to VOUT and the NMOS tops, kicked to VMAX + VIN, carry the stage (docs/design-notes.md,
* note 12 and "Start-up at ss_cold and ff_hot, 0.35 V").
* No two helpers conduct together from the two plates of one capacitor: the native VIN-TOP1 is off
* once PH_P falls (Vgs = -VIN), before the VIN-BOT1 PMOS turns on (PH_P below ~VIN - 0.3 V).
*
* Plate parasitics: none drawn here. The stage's layout (layout/power_stage.py) gives them by
* extraction (Magic, capacitance only; signoff/power_stage.toml): each flying capacitor's merged
* metal3 bottom plate with nothing beneath it, its switches' junctions and wells (review finding
* R11, budget 0.70 % of C_ST both plates together; scripts/cpratio.py reports the bottom plate's).
* Simulated from this schematic alone, the stage has no plate parasitic.
*
.subckt power_stage VIN VOUT VMAX VSS PH_P PH_S PH_SB
* Deep n-wells and their n-well rings (layout only; not in this netlist, and extraction gives no
* well diode): each at or above its p-well in both phases and from light-on, or a vertical PNP
* (p-well, deep n-well, substrate) takes charge to the substrate. VMAX = max(VIN, VOUT) is not:
* from 0 V at tt it lagged VIN by up to 0.27 V in the first microsecond, and while it sits near VIN
* the series phase lifts BOT2 to ~2 VIN and BOT3 to ~3 VIN (BOT3 0.21 V above VMAX at most;
* docs/design-notes.md, "Deep n-wells on VMAX at start-up"). So:
*   XN12, XN23: on TOP1 and TOP2, the switch's upper terminal (TOPk >= BOT(k+1) in both phases;
*   in that run BOT2 rose 69 mV above TOP1 at most, BOT3 0.15 V above TOP2 for < 0.1 us at an edge).
*   XMT1..3: on VIN, their own p-well's net (TOPk lies below VIN while C_k first charges).
*   XMS1 (p-well on BOT1 <= VIN): on VMAX, the stage's only tie to it (no device terminal is on
*   it); BOT1 rose at most 59 mV above VMAX in that run, too little to conduct.

* --- Capacitors (cap_mim_m3_1, 2 fF/um2) ---
* C_ST = 270 pF each (R2): 36 units of 61.1 x 61.1 um = 36 x 7.50 pF.
XC1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1 m=36
XC2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1 m=36
XC3 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1 m=36
* C_IN = 405 pF on VIN (R12): holds VIN against the 3:1 phase draw to <= 10 mV p-p at 250 kHz.
XCIN VIN VSS sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1 m=54

* --- Parallel-phase switches (gate PH_P) ---
* Tops TOPk-VIN: source at VIN, Vgs = VMAX - VIN ~ 0.95 V, body on VIN (the lower terminal; TOPk
* stays at or above VIN once charged): 4 kOhm*um -> W = 8 gives ~500 Ohm. Off in the series phase
* with Vgs = -VIN.
XMT1 TOP1 PH_P VIN VIN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 TOP2 PH_P VIN VIN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 TOP3 PH_P VIN VIN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Bottoms BOTk-VSS: source at VSS, Vgs = VMAX ~ 1.3 V: ~1.3 kOhm*um -> W = 4 gives ~330 Ohm.
* Off in the series phase at Vgs = 0 with k VIN across: nfet leakage ~3 pA/um (88 pA/um ff 70 C).
XMB1 BOT1 PH_P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 BOT2 PH_P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 BOT3 PH_P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- Series-phase switches ---
* VIN-BOT1 (gate PH_S): both terminals at VIN when on, Vgs ~ 0.95 V as the tops: W = 8. Body on
* BOT1, its lower terminal.
XMS1 BOT1 PH_S VIN BOT1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* TOP1-BOT2 at 2 VIN = 0.7 V: PMOS |Vgs| = 0.7 V (40 kOhm*um) -> W = 36 gives ~1.1 kOhm; its well
* on TOP1, the higher terminal (VIN against 0 V in the parallel phase). The NMOS (Vgs = VMAX - 2 VIN
* ~ 0.6 V) adds a little and carries start-up; isolated p-well, body on BOT2 (the lower terminal).
XP12 TOP1 PH_SB BOT2 TOP1 sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XN12 TOP1 PH_S BOT2 BOT2 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* TOP2-BOT3 at 3 VIN = 1.05 V: PMOS |Vgs| = 1.05 V (11 kOhm*um) -> W = 12 gives ~0.9 kOhm; well on
* TOP2. The NMOS (Vgs ~ 0.25 V at steady) is there for start-up, when the stack is low.
XP23 TOP2 PH_SB BOT3 TOP2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN23 TOP2 PH_S BOT3 BOT3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* TOP3-VOUT at 4 VIN ~ 1.4 V: pfet_01v8 (not lvt: in the parallel phase its gate PH_SB = VMAX sits
* only the selector's drop above VOUT, where a pfet_01v8_lvt would leak ~180 nA/um at ff 70 C).
* |Vgs| = 1.4 V (6.5 kOhm*um) -> W = 8 gives ~0.8 kOhm. Well on WELL3, the local selector below.
XP3 TOP3 PH_SB VOUT WELL3 sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Start-up path TOP3-VOUT: while VOUT is low the PMOS above has little |Vgs|; this NMOS (gate PH_S,
* kicked during start-up) conducts. Native nfet_05v0_nvt 2/0.9 (min L): at ss 0 C, 0.35 V in, an
* nfet_01v8_lvt 4/0.15 here dropped ~0.36 V and the start-up stalled at ~0.2 V (scratch). At steady
* state its Vgs ~ 0 in the series phase (current only towards VOUT) and -VIN with Vsb = VIN in the
* parallel phase (a few pA/um at ff 70 C). Body on VSS (substrate).
XN3 VOUT PH_S TOP3 VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Well selector of XP3: WELL3 = max(TOP3, VOUT). Minimum-size: it carries only junction current.
XPW1 WELL3 VOUT TOP3 WELL3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPW2 WELL3 TOP3 VOUT WELL3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42


* --- Start-up helpers (see the header) ---
* VIN-BOT1, gate PH_P: on while PH_P is low (series phase and dead times; BOT1 only rises towards
* VIN then), off with PH_P at VMAX or kicked. Well on VIN: BOT1 never exceeds VIN. It turns on
* below PH_P ~ VIN - 0.3 V and the bottom NMOS off below ~0.5 V, so the two never conduct together.
* 8/0.35: ~30 kOhm at tt, |Vgs| = 0.35 V, Vds = 0.1 V; at steady it adds to XMS1. Its gate is
* driver load at every cycle, so it is no wider (design note 12).
XHB1 BOT1 PH_P VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VIN-TOP1 and VIN-TOP2, gate PH_P: native nfet_05v0_nvt on the substrate (body on VSS), source at
* VIN. At start-up (gate kicked to ~VIN + 0.3 V, Vsb = VIN) 2/0.9 fills C1 to 0.345 V of 0.35 V in a
* 60-80 us parallel phase at ss 0 C (scratch), where the lvt top 8/0.15 beside it reached ~56 % of
* VIN (~200 us time constant). Off
* in the series phase and both dead times (PH_P low: Vgs = -VIN, 60 fA/um at tt, 3.6 pA/um at ff
* 70 C). At steady state they add to the tops. Minimum length and a small width: their
* thick-oxide gates (1.8 um2 each, estimated ~6 fF) are driver load at every cycle.
XHT1 TOP1 PH_P VIN VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHT2 TOP2 PH_P VIN VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TOP3-VOUT, gate PH_SB, beside XP3 (a pfet_01v8 with too high a threshold at start-up). L = 2: in
* the parallel phase its gate sits at VMAX, at most the selector's drop from VOUT (0.4 nA/um off at
* ff 70 C); 2/2 passes 9 nA/um at |Vgs| = 0.35 V (tt, Vds = 0.1 V) and more as TOP3 rises above VIN.
XHT3 TOP3 PH_SB VOUT WELL3 sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends power_stage
