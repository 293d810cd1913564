* ring_osc: start-up ring oscillator of wold-charge, powered from VIN (0.35-0.45 V).
*
* At these supplies every device is in weak or moderate inversion, and the lvt PMOS threshold
* moves ~0.35 V from ss, 0 C to ff, 70 C: a plain ring would span ~300x in frequency. So:
* - The bias is the one stable reference here, a res_high_po resistor into an NMOS diode:
*   I_B = (VR - Vgs_d) / R_B, ~13 nA at ss 0 C 0.35 V, ~28 nA at tt 0.40 V, ~46 nA at ff 70 C
*   0.45 V (nominal resistor). An NMOS diode, not a PMOS one: the nfet_01v8_lvt stays in true
*   subthreshold at ff_hot (7 pA/um leakage), while a pfet_01v8_lvt diode there sits at Vgs ~ 0
*   and its mirror copies leakage (a PMOS-starved ring ran at 1.5 MHz at ff_hot).
*   The branch has no zero-current state: it starts by itself as VIN ramps up (bench run a).
* - Two starved stages (S) discharge their node with a mirror of I_B only; their PMOS pull-up is
*   unstarved. Each S node is read by a plain inverter (D) whose threshold stays near mid-supply,
*   so each S node swings ~VIN/2 before the ring moves on. At ff_hot a half-period is one
*   starved discharge; at ss_cold the unstarved edges add to it, which narrows the range.
* - STOP and POR_OK (VOUT levels) both high open the run switch: VR, the bias and the ring lose
*   their supply, and N5 is pulled low, which parks RING high. No static current but leakage.
*   Either input low closes the switch and the ring starts again at once.
* - RING is buffered (B1-B3) to drive clock_gen's input: the level shifter and an inverter.
* - The ring is slow on purpose: at VMAX = VIN clock_gen's logic needs ~1-3 us (tt) to ~10 us
*   (ss, 0 C) from a ring edge to the next phase, and each phase must last several times that
*   (docs/design-notes.md, note 12).
* - Once POR_OK is high (VOUT above ~0.9 V, VMAX = VOUT) the logic is fast, and the ring is the
*   stage's clock whenever the bench clock is absent (before the handover, and after a takeback
*   until the bench clock returns): it must then carry the load alone. The stage's slow-switching
*   impedance is ~3 / (C_fly f), 270 pF: 1 uA at VOUT >= 1.2 V from 0.40 V in wants it well below
*   ~300 kOhm, f well above ~40 kHz at ss 0 C, 0.40 V (note 45). So POR_OK high does two things: PORB switches out all of each starved node's timing
*   capacitor (XCS), and switches out 60 of the bias diode's 80 um (XNDS behind XNDW), which
*   quadruples the starved stages' mirror ratio with I_B nearly unchanged. At ss 0 C the unstarved
*   pull-ups and the detectors then take as long as the starved edges, which is where it stops.
*   Cost: the ring's own VIN current (~11 nA at ss_cold, 41 at tt, 192 at ff_hot, 0.35 V) and,
*   the larger part, clock_gen's switching from VOUT at the higher rate (scratch at 0.40 V,
*   VOUT 1.3 V: 0.15 / 0.99 / 3.35 uA at ss / tt / ff). It runs only without the bench clock,
*   where efficiency is not specified.
* Range (ring bench, 0.35 V in): POR_OK low 6.8 kHz, 12 nA (ss_cold); 47.5 kHz, 30 nA (tt);
* 157 kHz, 133 nA (ff_hot). POR_OK high (f_khz_por): 32.6 / 305 / 1398 kHz (`signoff sim
* signoff/wold_charge.toml ring --corner C`, commit 65c76a5). At 0.40 V in (scratch, POR_OK and
* VOUT 1.3 V): 90 / 573 / 1171 kHz. In the slow mode XNDW's drop degenerates XNDS a little.
* On the ring alone at 0.40 V, 1 uA (row ring_hold): VOUT 1.380 V least at ss_cold over the last
* 150 us of 400, slope -6.6 mV/ms (`signoff sim signoff/wold_charge.toml takeback --corner ss_cold
* --at vdd=0.40 --at iload=1e-6 --at tb_case=0`, commit 65c76a5).
*
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (single finger, 0.29 um diffusion).

* Starved stage: PMOS pull-up 2.5/1 (1.7 nA/um at ss_cold; its leakage at ff_hot, 1.9 nA/um,
* stays well below the ~10 nA mirror current there, so the node still falls), mirror NMOS 16/1
* (1/5 of the 80/1 diode with POR_OK low: I_S ~ 2.6 nA at ss_cold; 4/5 of the 20/1 with it high), switch NMOS 3/0.5 below it (4 nA at ss_cold,
* a few mV at I_S), and 225 fF of MIM beside the ~28 fF of gate and junction on the node: it sets
* the period with I_S in the slow mode (POR_OK low: clock_gen at VMAX = VIN needs long phases,
* note 12). All of it (XCS, 10.6 x 10.6 um) sits behind the switch XNW, on while PORB is high
* (POR_OK low), so that in the fast mode only the node's own ~28 fF is left. XNW 4/0.5 (gate at
* VIN): ~14 MOhm at ss 0 C, ~3 us with 225 fF, short against the ~17 us starved edge; off, it
* leaves XCS floating.
.subckt wc_rstage IN OUT VR VSS PB PORB
XPA OUT IN VR VR sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNT OUT PB X VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCS OUT CS sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
XNW CS PORB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends wc_rstage

* Detector inverter: PMOS 1/0.5 (10 nA/um at ss_cold), NMOS 4/0.5 (1.4 nA/um at ss_cold): near
* mid-supply threshold at ss_cold, ~0.7 VIN at ff_hot. Its 2.5 um2 of gate is most of the S
* node's capacitance, which sets the period with I_S. The NMOS is 4x the PMOS's width so that a
* low input still wins against the lvt PMOS's leakage at ff_hot.
.subckt wc_rdet IN OUT VR VSS
XP OUT IN VR VR sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wc_rdet

.subckt ring_osc VIN VSS STOP POR_OK RING
* Stop logic. K = NAND(STOP, POR_OK) on VIN, and the run switch's gate SG = NOT K, whose high
* level is STOP itself (VOUT level): stopped, the switch sees Vgs = VOUT - VIN >= +0.45 V, off far
* below its Vgs = 0 leakage. At start-up (VOUT ~ 0) STOP and POR_OK are driven by unpowered
* VOUT logic and float (~0.15 V seen in the ring bench): the NAND's PMOS still hold K at VIN
* (|Vgs| ~ 0.2 V against two series NMOS at Vgs ~ 0.15 V), SG stays at 0 and the ring runs.
* Gating the run switch with STOP and POR_OK directly failed there (VR stuck ~0.1 V below VIN).
* All 0.42 um wide: they switch only gate charge. NAND NMOS L = 0.15 (gates at VOUT >= 0.9 V).
XKP1 K STOP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP2 K POR_OK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN1 K STOP KM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN2 KM POR_OK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 20 fF of MIM from K to VIN (3.16 x 3.16 um): STOP's fall at a takeback (a kit flop's edge of a few
* hundred ps, VOUT to 0) pulls K through the gate charge of XKN1 and XKP1 while K is between its
* pull-down letting go and XKP1 (|Vgs| -> VIN) lifting it: on K's own few fF of gate and junction
* it took K 0.38 V below VSS, 2.01 V from POR_OK across XKP2; with the 20 fF, 0.05 V (ff 70 C,
* VOUT 1.70 V; the stress takeback bench). To VIN, not VSS, so that K follows VIN's ramp at
* power-up. The ring bench at 0.35 V gives the figures of the circuit without it: restart after a
* stop 3.72 / 8.18 / 1.82 us at tt / ss_cold / ff_hot (8.24 us at ss_cold without), frequencies
* within 0.4 % (design note 55).
XCK K VIN sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
* SG: PMOS from STOP (its well on STOP, the higher terminal), NMOS 0.42/0.5 to VSS, gates on K.
XSP SG K STOP STOP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN SG K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Run switch 8/0.35 (|Vgs| = VIN: ~0.4 MOhm at ss_cold, a few mV at the bias and ring current).
XPS VR SG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PORB = not POR_OK, on VIN, for the stages' capacitor switches. Minimum sizes: it drives two gates.
* While VOUT is low POR_OK floats near 0.15 V: the lvt PMOS (|Vgs| ~ 0.2 V) still holds PORB at VIN.
* POR_OK high (VOUT level) leaves the PMOS at Vgs = VOUT - VIN > 0: no static current.
XQP PORB POR_OK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQN PORB POR_OK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bias: R_B 6.0 MOhm (res_high_po 0.35 x 6000 um, ~994 Ohm/um) into the diode, 80 um wide with
* POR_OK low. The wide diode sits at Vgs ~ 0.26 V at ss_cold, leaving ~0.08 V across R_B; at ff_hot
* Vgs ~ 0.17 V. XND 20/1 stays; XNDS 60/1 conducts only through XNDW (gate PORB, VIN level): with
* POR_OK high the diode is 20/1 and each 16/1 mirror carries 4/5 of I_B instead of 1/5. XNDW at the
* source (Vgs = VIN, not the ~0.1 V it would see at the drain), 20/0.15 to keep its drop at
* ~3/4 I_B small; lvt, since VIN is its only drive.
XRB VR PB VSS sky130_fd_pr__res_high_po w=0.35 l=6000
XND PB PB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNDS PB PB DS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNDW DS PORB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Ring: S1 D1 D2 S2 D3 (five inversions). S2 sits an even number of inversions after S1, so
* an edge that starts low-going through S1 is high-going (fast) through S2 and the reverse: each
* half-period holds one starved discharge, and the output duty cycle stays near 50 %.
XS1 N5 N1 VR VSS PB PORB wc_rstage
XD1 N1 N2 VR VSS wc_rdet
XD2 N2 N3 VR VSS wc_rdet
XS2 N3 N4 VR VSS PB PORB wc_rstage
XD3 N4 N5 VR VSS wc_rdet

* Stop pull-down on N5: both gates at VOUT level (>= 0.9 V), 0.42/0.15 is ample.
XNS1 N5 STOP NS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS2 NS POR_OK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output buffer on VIN (not VR: RING stays defined while stopped, at VIN).
* B1 1/0.5 + 2/0.5 (light load on N5); B2 2/0.5 + 10/0.5 drives B3's ~45 fF of gate.
* B3 drives RING, the level shifter's input in clock_gen (~11 um x 0.5 um of gate, ~50 fF with its
* wire): PMOS 1/0.5 (~10 nA at ss_cold, 0.35 V: a ~2 us edge against a ~85 us half-period; L = 0.5
* keeps its leakage at ff 70 C a few times below what the NMOS passes), NMOS 10/0.5 (~18 nA at
* ss_cold, ~0.45 uA at ff_hot, 0.35 V: a low RING holds against that leakage).
XPB1 B1 N5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 B1 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 B2 B1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 B2 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB3 RING B2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 RING B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ring_osc
