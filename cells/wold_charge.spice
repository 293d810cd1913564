* wold_charge: the converter's top level. Benches .include this file; its five blocks are the
* configuration's cells (signoff supplies their netlists).
*
*   VIN        photodiode cell, 0.35-0.45 V
*   VOUT       always-on rail, >= 1.20 V
*   VREF       0.90 V bench reference for the power-good detector
*   BENCH_CLK  250 kHz bench clock, VOUT levels
*   PG         power good
*
* Two levels: wold_charge_analog holds the four analog blocks and brings their shared nets out, so
* that a whole-converter bench can put the sequencer's RTL beside it (benches/sequencer_rtl.inc)
* with the same net names (xdut.vmax, xdut.ph_p, ...).
.subckt wold_charge VIN VOUT VSS VREF BENCH_CLK PG
XA VIN VOUT VSS VREF PG VMAX PH_P PH_S PH_SB POR_OK CLK_ST RING RING_LS SEQ_CLK SEL RING_STOP
+ wold_charge_analog
XSQ VOUT VSS PG RING_LS BENCH_CLK SEQ_CLK SEL RING_STOP sequencer
.ends wold_charge

.subckt wold_charge_analog VIN VOUT VSS VREF PG VMAX PH_P PH_S PH_SB POR_OK CLK_ST RING RING_LS
+ SEQ_CLK SEL RING_STOP
XPS VIN VOUT VMAX VSS PH_P PH_S PH_SB power_stage
XCG VIN VOUT VMAX VSS RING SEQ_CLK SEL POR_OK PH_P PH_S PH_SB CLK_ST RING_LS clock_gen
XRO VIN VSS RING_STOP POR_OK RING ring_osc
* pgood's missing-clock detector times the stage clock only while the sequencer's SEL is high
XPG VOUT VSS VREF CLK_ST SEL PG POR_OK pgood
.ends wold_charge_analog
