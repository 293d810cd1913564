# Stress at fast logic edges (locked row stress, project row stress_no_clock)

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
