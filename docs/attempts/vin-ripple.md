# VIN ripple on C_IN (project row vin_ripple, review finding R12)

Row: VIN peak to peak at the IP's pin over the steady bench's 40-period window, 0.40 V, 1 uA,
250 kHz, every corner, against the 10 mV that R12 gave C_IN >= 400 pF. The figure is
scripts/steady_post.py's vin_ripple_mv (tests/test_post.py has its known answer).

Why 405 pF gives ~30-40 mV: R12 counted the stage's 3:1 phase draw against C_IN and the cell. At
the start of each parallel phase the three flying capacitors, each drawn down by the series phase
by q / C_ST (q the charge a cycle, ~7 pC at 1 uA plus the converter's own draw), are connected to
VIN at once: the step is 3 q / (C_IN + 3 C_ST), ~17 mV with 405 pF, and the series phase then
takes q from C_IN and the cell alone (~14 mV). The two add to about what the runs show.

| # | C_IN | run | vin_ripple_mv | output ripple | other |
|---|---|---|---|---|---|
| 1 | 405 pF (54 units, as built) | the whole check of commit 901d41c (README), extracted stage | 30.7 / 32.2 / 39.5 mV at tt / ss_cold / ff_hot | 13.2 / 15.0 / 16.1 mV | |
| 2 | 810 pF (108 units) | `signoff sim signoff/wold_charge.toml steady --corner ff_hot --schematic --at vdd=0.40 --at iload=1e-6` on a scratch copy of cells/power_stage.spice with the extracted stage's 64 capacitances pasted in (the same copy with 54 units gave 39.53 mV, as the check) | 24.4 mV (ff_hot) | 17.7 mV | VOUT 1.483 V, 5.088 uW in |
| 3 | 1620 pF (216 units) | the same | 14.3 mV (ff_hot) | 18.9 mV | VOUT 1.479 V, 5.086 uW in |

So 10 mV at ff_hot needs well over 1.6 nF on VIN (over 0.8 mm2 of MIM more, twice the flying
capacitors' area), and the stiffer input already takes the output ripple to 18.9 mV of its
20 mV limit at 1.6 nF. The row stays open with its figure; C_IN stays at 405 pF.
