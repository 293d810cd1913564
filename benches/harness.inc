* Bench harness of the whole-converter benches (steady, startup, restart, stress, stress_takeback,
* takeback): wold-charge between the photodiode cell and the load, with its reference and its
* bench clock. Not part of the IP.
* The deck that includes this file sets the parameters:
*   vdd, iload, fclk, vref   the row's conditions (signoff sets them at each corner)
*   clk_on                   1: the bench clock runs from t = 0; 0: it is absent (held low) from
*                            power-up, as in a system whose clock starts only once the rail is good
* The deck instantiates the converter itself, between these nets:
*   XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge_rtl   the sequencer as its RTL in Icarus
*                                                        between kit cells (benches/sequencer_rtl.inc)
*   XDUT VIN VOUT 0 VREFP BENCH_CLK PG wold_charge       its synthesised transistor netlist
.include ../cells/wold_charge.spice
.include sequencer_rtl.inc
.include photodiode.inc

* KLU as the matrix solver (ngspice here uses Sparse 1.3 unless asked): on the whole converter it
* took 38.5 s against 47.8 s for the steady deck's first 30 us at tt, 0.40 V, 1 uA, with 54828
* against 54821 iterations (scratch runs of the deck of commit 3b2da75, one core each); the whole
* steady and takeback benches at tt ran 25-37 % shorter with the same figures to four digits
* (docs/attempts/ci-time.md, attempt 5). The short block benches gained nothing (pgood at tt:
* 35.7 s against 36.2 s, the same figures), so they keep ngspice's default.
.option klu

* The IP's VIN pin through a 0 V sense source (R5); the deck puts its photodiode cell
* (benches/photodiode.inc) and any hold on VCELL.
VPIN VCELL VIN 0

* 0.90 V bench reference through 1 kOhm.
VREF VR 0 {vref}
RREF VR VREFP 1k

* Bench clock: a pulse through 1 kOhm and a kit inverter pair on VOUT (real edges, VOUT levels).
VCK CKS 0 pulse(0 {1.8*clk_on} {0.25/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
RCK CKS CK0 1k
XCK1 CK0 0 0 VOUT VOUT CK1 sky130_fd_sc_hd__inv_1
XCK2 CK1 0 0 VOUT VOUT BENCH_CLK sky130_fd_sc_hd__inv_4

* Load: the domain's current sink, through a 0 V sense source, and 400 pF of MIM decoupling.
VLS VOUT NLD 0
XLD NLD 0 wc_load iload={iload}
XCL VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06
