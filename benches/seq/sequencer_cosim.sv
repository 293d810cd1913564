// sequencer_cosim: rtl/sequencer.sv as one input and one output vector, for ngspice's d_cosim
// (Icarus, simulation = "ivlng"), in the whole-converter benches that co-simulate the sequencer
// (benches/sequencer_rtl.inc). Not part of the IP; compiled by `make seq-cosim`.
//   in  = {BENCH_CLK, RING_LS, PG}      (bits 2..0)
//   out = {RING_STOP, SEL, SEQ_CLK}     (bits 2..0)
// Precision 1 ns: ngspice may step back by a fraction of a nanosecond after the co-simulator has
// advanced (a rejected time step), which the Icarus shim tolerates within one tick and otherwise
// reports as an error ("time reversal ... in Icarus Shim VPI", 68 ps with a 1 ps tick, takeback
// at ff_hot; design note 51). The sequencer's outputs move on bench and ring edges microseconds
// apart, so a 1 ns grid costs nothing.
`timescale 1ns / 1ns

module sequencer_cosim (
    input  logic [2:0] in,
    output logic [2:0] out
);
  sequencer u_seq (
      .PG       (in[0]),
      .RING_LS  (in[1]),
      .BENCH_CLK(in[2]),
      .SEQ_CLK  (out[0]),
      .SEL      (out[1]),
      .RING_STOP(out[2])
  );
endmodule
