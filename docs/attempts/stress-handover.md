# Stress through a handover at the ring's no-load level (project row stress_handover)

Row: the largest voltage across any two terminals of a 1.8 V device of the IP from 10 us before the
bench clock starts to tev, with the converter on the ring at its no-load level and PG high when it
starts, ff_hot, 0.45 V, no load, the sequencer as its synthesised transistor netlist
(benches/stress_takeback.sp, scripts/stress.py --takeback, figure vdev_handover; design note 56),
against 1.95 V. On the circuit in the tree the bench reads 2.0552 / 2.0553 V in cases 1 / 2 (the
whole check of commit be40e3d; the same in scratch runs), in ready's dfrtp_1 (x12, d-s:
the master's node to the node between its clocked PMOS and the PMOS pair from VPWR) at the
falling bench edge at 31.0 us, VOUT 1.67-1.70 V through the handover (the scratch run was
`signoff sim signoff/wold_charge.toml stress_takeback --corner ff_hot --at vdd=0.45 --at iload=0
--at tb_case=1`).

## Analysis: the kit's sequential cells on a rail near 1.7 V

dfrtp_1 and dfrtn_1 (their netlists, read) hold their state in clocked inverters: a data device
next to the rail in series with a clocked device next to the storage node. When the cell takes a
new value, the clocked device is already off, the data device then turns off too, and the node
between them is left floating; the data device's gate swing couples it ~0.3 V past the rail.
Scratch ngspice decks of one kit cell on an ideal rail at ff_hot (ff, 70 C, res low, cap high),
the clock from a source, chgtol 1e-16, trtol 1, read by scripts/stress.py (`--under ""`):

| cell | 1.70 V, D both ways, 2 ns clock edges |
|---|---|
| dfrtp_1, dfrtp_2, dfrtp_4, dfrbp_2 | 2.024 V (the master's PMOS-side node, x12 or its twin) |
| dfrtn_1 | 2.033 V (the slave's PMOS-side node, x4) |
| dfsbp_2, dfstp_2, dfstp_4 | 2.054, 2.062, 2.077 V |

At 1.72 V with 5 ns edges the latches dlrtp_1, dlrtn_1, dlxtp_1, dlxtn_1, dlrbp_1, dlxbp_1 and the
flops dfxtp_1, dfbbp_1, dfbbn_1 read 1.97-2.07 V. The kick is ~0.32 V whatever the rail: dfrtp_1 /
dfrtn_1 read 1.827 / 1.810 V at 1.50 V, 1.877 / 1.866 at 1.55, 1.926 / 1.923 at 1.60, 1.975 / 1.978
at 1.65 and 2.024 / 2.033 at 1.70 V. A dfrtp_1 or dfrtn_1 that changes state stays within 1.95 V
only on a rail of about 1.62 V or less. The specification puts the sequencer on the output rail,
which sits at 1.67-1.70 V through the row's handover at 0.45 V in, no load, ff_hot; a sequencer
on a lower rail of its own is not that structure and was not tried.

What the edge does (one dfrtp_1 taking a 1 once, 1.71 V): the clocked PMOS is still on while the
input gate begins to pull the master's node down if the clock edge is slow, so the floating node
starts lower: 2.069 / 1.969 / 1.896 / 1.842 / 1.808 / 1.738 V at 1 / 5 / 10 / 15 / 20 / 60 ns
edges. dfrtn_1 reads 1.973-1.977 V at every edge from 1 to 60 ns (its slave's input gate and
clocked NMOS switch on the same internal clock), dfrtp_4 2.034 / 1.859 V at 2 / 20 ns. The slow
edge helps only where the new data is at the master before the clock opens it.

## Attempts

A block deck (scratch): the sequencer's netlist alone on an ideal 1.71 V rail at ff_hot, PG high
from 1 us, the bench clock (through the harness's kit inverters) from 3 us, RING_LS at 2 MHz, read
under xsq. The circuit in the tree reads 2.0673 V there (ready's x12 at 21.0 us).

| # | change | block deck | whole converter (the row's bench) | worst device |
|---|---|---|---|---|
| 1 | every dfrtp_1 a dfrtp_4 (the kit has no other dfrtn) | 2.0673 V | not run | ready's x15, the same node |
| 2 | 3 pF on gclk and on its inverse (an inv_1), so that every bench-domain flop sees 50 ns edges; the falling-edge flops (en_sync, hold) as dfrtp_1 on the inverse | 2.0612 V (1 pF: 2.0612 V) | not run | SEL's dfrtn_1 on RING_LS's sharp edge; en_sync_0 2.053 V (its D, SEL, changes while its master is open); stop_dly_0 2.060 V (its D, en, changes at the other edge); sh_0 1.898 V at PG's rise; the other nine flops 1.78-1.84 V |
| 3 | as 2, with en_sync_0 to hold all on the inverse (every transfer within one edge), en_sync_0 and SEL as reset-release synchronisers (D high, reset by SEL and by ready) | 2.0610 V | 2.1572 V | block: SEL's dfrtn_1, en_sync_0 1.942 V and sh_0 1.905 V at their resets' release; whole converter: sh_3's slave (x6, d-g), its NMOS-side node lifted to 2.13 V at a 50 ns gclk edge with VOUT at 1.68 V |

None meets the row. Attempt 3's whole-converter run (`signoff sim ... stress_takeback --corner
ff_hot --at vdd=0.45 --at iload=0 --at tb_case=1` on a scratch copy of the tree with its netlist
in build/sequencer/sequencer.spice) also read the takeback at 1.8900 V. None of the three was kept:
the best figure is the circuit in the tree's, and the row stays in signoff/pending as unmet.
