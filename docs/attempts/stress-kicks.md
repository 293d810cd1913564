# Stress at fast logic edges (locked row stress, project rows stress_no_clock, stress_takeback)

Rows: the largest voltage across any two terminals of a 1.8 V device of the IP, 0.45 V in, no
load, ff_hot, with the bench clock and without it (benches/stress.sp, scripts/stress.py), against
1.95 V. Since this work the bench writes every solver point and the RTL's drivers are the
netlist's output cells; the figures below are from that bench. Each run is
`signoff sim signoff/wold_charge.toml stress --corner ff_hot` on a scratch state of the working
tree (both rows in one call), read by scripts/stress.py; the lists of the next-worst pairs came
from the same raw files.

| # | circuit | with the clock | without it | worst pair |
|---|---|---|---|---|
| 0 | as before (commit cba02cf's cells) | 2.0627 V | 1.9231 V | pgood's SELB to VSS at SEL's rise (65.19 us); next XM1's M1 (1.989 V), P1 (1.937 V); without the clock P1 (1.923 V) |
| 1 | SEQ_CLK and SEL each through 46 kOhm into clock_gen's mux; pgood's reset switches through 93 kOhm; SELB's inverter on minimum switches and gate-on 0.42/20 devices (0.42/10 into 98 fF in the tree: at 0.42/20 every ss_cold run with pgood stopped at its first time point, design note 53) | 1.9409 V | 1.8925 V | XM2's top NMOS, M2 to its middle node at the handover (65.20 us); P1 1.809 V, M1 1.828 V |
| 2 | as 1, XM2's inputs swapped (SELB on the top NMOS) | 1.9834 V | 1.9174 V | the same pair at 65.65 us: after the handover the ring runs on until RING_STOP and its edges now kick the middle node with the top NMOS off; SELB is kicked above VMAX through the top gate. Reverted. |
| 3 | as 1, SEL through 370 kOhm | 1.8914 V | 1.8928 V | VMAX to M2 (XM2's PMOS) at RING_LS's edges before the handover |
| 4 | as 3, 20 fF on pgood's XL, SELB's gate-on devices 0.42/10 into 98 fF (the tree; the whole check of commit 3fa7dfb, README "Results") | 1.8922 V | 1.8924 V | VMAX to M2 (XM2's PMOS) at RING_LS's edges before the handover |

Row 4 is the circuit in the tree. The listed misses were read at tt, 0.45 V, 1 uA (scratch
steady runs with the same drivers): efficiency 39.339 % with attempt 1's cells against 39.375 %
with those of row 0, a change of 0.1 % of the figure; VIN ripple 35.88 against 35.85 mV at that
point; in the whole check of commit 3fa7dfb efficiency is 39.34 % (39.40 % in that of bd21de7) and
VIN's ripple at 0.40 V 31.7 / 34.1 / 39.4 mV (31.7 / 34.1 / 39.3).

## Through a takeback (project row stress_takeback)

Row: the same rating from 10 us before the bench clock stops (stuck high, tb_case 1; stuck low, 2)
to 5 us after PG rises again on the ring, ff_hot, 0.45 V, no load, the sequencer as its synthesised
transistor netlist (benches/stress_takeback.sp, scripts/stress.py --takeback; design note 55).
Each run is `signoff sim signoff/wold_charge.toml stress_takeback --corner ff_hot --at vdd=0.45
--at iload=0 --at tb_case=N` on a scratch state of the working tree; the lists of the next-worst
devices came from the same raw files. The first two rows of the table ran an earlier form of the
deck (the stop at 100 us, the window from 90 us); the others the deck in the tree.

| # | circuit | stuck high | stuck low | worst device |
|---|---|---|---|---|
| 0 | commit 0402515 (tev 100 us) | 2.1307 V | 2.1166 V | gclk's or2_1 (x4, d-s) at a rising bench edge after the handover; n14's nand3b_1 (x4) at the reset, 2.119 V; ring_osc's K from POR_OK 2.025 V; XM1, M1 to its middle node, 1.988 V |
| 1 | commit 0402515 (the deck in the tree) | 2.1203 V | 2.1098 V | the same four, 2.120 / 2.114 / 2.015 / 1.980 V |
| 2 | the sequencer's count as a shift register of ones and its clock hold on a falling edge, gclk's or2_1 with hold next to VOUT, and the two clock gates instantiated; 20 fF from ring_osc's K to VIN; XM1's inputs swapped (SELE on the NMOS at M1) (tev 100 us) | 1.9177 V | 1.9305 V | stuck high: the flops' internal nodes at the reset (en_sync_0's x9, 1.918 V); stuck low: SEQ_CLK's and2_1 (x2), its bottom NMOS on en turning off with BENCH_CLK low. Efficiency at tt, 0.45 V, 1 uA: 39.261 % against 39.337 % (the swap: XM1's middle node then follows M1 at every cycle, ~18 fC); left out for that |
| 3 | as 2 with XM1 in its old order and 20 fF from its middle node to VSS (the tree) | 1.9102 V | 1.9211 V | the same two; K 0.05 V and XM1's middle node 0.10 V below VSS (0.38 and 0.24 V in row 1). Efficiency at tt, 0.45 V, 1 uA: 39.337 %; VIN ripple there 35.88 mV (35.93 in row 2); stress 1.8920 V, stress_no_clock 1.8932 V |

Row 3 is the circuit in the tree. With the window opened at 40 us instead (the end of the
handover in it; the circuit in the tree, case 1, `--at t_save=4e-5`; 2.0381 V with row 2's), the
largest voltage was 2.0380 V, in RING_STOP's flop (x12, the node between its master's clocked PMOS
and the reset PMOS, above VOUT at a falling bench edge): the kit flops' own clocking at VOUT near
1.7 V, not the takeback (design note 55, signoff/pending).
