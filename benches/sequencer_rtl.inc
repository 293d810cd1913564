* sequencer_rtl: the sequencer of the whole-converter benches, as its RTL (rtl/sequencer.sv)
* co-simulated in Icarus by ngspice's d_cosim, between kit cells on VOUT. Not part of the IP.
* wold_charge_rtl, at the end, is the converter's top with it in place of the synthesised transistor
* netlist: the whole-converter decks instantiate it (benches/harness.inc).
*
* Why: the kit's flip-flops have ~1 fF nodes that ngspice simulates right only at chgtol 1e-16 and
* trtol 1 (docs/design-notes.md, notes 8 and 51), and their 378 transistors are over half of the
* converter's; both made the whole-converter runs the bulk of the check's core-minutes. The
* sequencer's own figures are judged elsewhere: its logic in Icarus on the RTL and on the
* synthesised netlist (seq bench, reset test), its timing by the flow at slow and fast corners, and
* the transistor netlist in the converter by the start-up bench's restart case (R7) and the stress
* takeback bench, which keep it.
*
* What stays analog: every pin of the block is a kit cell on VOUT, as in the netlist. The inputs
* (PG, RING_LS, BENCH_CLK) go through sky130_fd_sc_hd__buf_1 receivers, loaded with the rest of the
* netlist's input pins (PG reaches the reset pins of the 13 flops, 13 x 3.6 fF); the outputs
* (SEQ_CLK, SEL, RING_STOP) come from sky130_fd_sc_hd__and2_1 cells with B on VOUT, so that each
* edge into clock_gen and ring_osc is the netlist's own: SEQ_CLK is an and2_1 there, and the flops'
* Q (dfrtn_1 SEL, dfrtp_1 RING_STOP) is the same 1.0/0.65 inverter driven by a NAND of 0.42 devices.
* The flops' NAND node carries two more gates of 0.42 (their feedback), so their Q edges are a
* little slower than the and2_1's. The receivers' rail-to-rail outputs are read at 0.45 V: with VOUT
* below that every input reads low, so PG reads low and holds the RTL in reset, as the netlist's
* flops are held by PG low. What is not simulated: the flops' metastability and their supply current
* (leakage of 13 flops and 2 gates at rest, a few nA; their clocks are gated off after the handover,
* so they draw no switching current in steady state).
.subckt sequencer_rtl VOUT VSS PG RING_LS BENCH_CLK SEQ_CLK SEL RING_STOP
* Receivers and the netlist's other input loads (Liberty pin capacitances, tt).
XRPG PG VSS VSS VOUT VOUT PGR sky130_fd_sc_hd__buf_1
XRRL RING_LS VSS VSS VOUT VOUT RLR sky130_fd_sc_hd__buf_1
XRBC BENCH_CLK VSS VSS VOUT VOUT BCR sky130_fd_sc_hd__buf_1
CLPG PG VSS 44.7f
CLBC BENCH_CLK VSS 0.8f
.model seq_adc adc_bridge(in_low=0.45 in_high=0.4501 rise_delay=1e-10 fall_delay=1e-10)
AIN [PGR RLR BCR] [DPG DRL DBC] seq_adc
* The RTL: in = {BENCH_CLK, RING_LS, PG}, out = {RING_STOP, SEL, SEQ_CLK} (benches/seq/sequencer_cosim.sv);
* d_cosim takes each vector's most significant bit first.
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]
ASQ [DBC DRL DPG] [DSTOP DSEL DSQ] seq_vvp
* Drivers: a 0/1.8 V edge of 0.2 ns into a buf_1 on VOUT, then the output cell (and2_1, B on VOUT).
.model seq_dac dac_bridge(out_low=0 out_high=1.8 t_rise=2e-10 t_fall=2e-10)
AOUT [DSQ DSEL DSTOP] [ASQ0 ASEL0 ASTOP0] seq_dac
XDQ1 ASQ0 VSS VSS VOUT VOUT ASQ1 sky130_fd_sc_hd__buf_1
XDQ2 ASQ1 VOUT VSS VSS VOUT VOUT SEQ_CLK sky130_fd_sc_hd__and2_1
XDS1 ASEL0 VSS VSS VOUT VOUT ASEL1 sky130_fd_sc_hd__buf_1
XDS2 ASEL1 VOUT VSS VSS VOUT VOUT SEL sky130_fd_sc_hd__and2_1
XDR1 ASTOP0 VSS VSS VOUT VOUT ASTOP1 sky130_fd_sc_hd__buf_1
XDR2 ASTOP1 VOUT VSS VSS VOUT VOUT RING_STOP sky130_fd_sc_hd__and2_1
.ends sequencer_rtl

* The converter with the sequencer's RTL: cells/wold_charge.spice's top, sequencer_rtl for sequencer.
.subckt wold_charge_rtl VIN VOUT VSS VREF BENCH_CLK PG
XA VIN VOUT VSS VREF PG VMAX PH_P PH_S PH_SB POR_OK CLK_ST RING RING_LS SEQ_CLK SEL RING_STOP
+ wold_charge_analog
XSQ VOUT VSS PG RING_LS BENCH_CLK SEQ_CLK SEL RING_STOP sequencer_rtl
.ends wold_charge_rtl
