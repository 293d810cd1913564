// seq_model: what the sequencer must do, as a sequence of events on its clocks (not its circuit).
//
// After PG rises:
//   - PG's release is taken on the 2nd rising BENCH_CLK edge (two synchroniser flops), and
//     4 rising BENCH_CLK edges after the release the count is complete (ready);
//   - SEL rises on the next falling RING_LS edge;
//   - SEL is seen on two falling BENCH_CLK edges, and SEQ_CLK starts at the next rising edge
//     with a whole BENCH_CLK pulse, then follows BENCH_CLK;
//   - RING_STOP rises two bench periods after SEQ_CLK's first rising edge, and all three hold.
// PG low (or unknown): SEL, SEQ_CLK and RING_STOP low at once, and low until PG rises again.
`timescale 1ns / 1ps

module seq_model (
    input  logic PG,
    input  logic RING_LS,
    input  logic BENCH_CLK,
    output logic SEQ_CLK,
    output logic SEL,
    output logic RING_STOP
);

  logic seq_on;  // SEQ_CLK follows BENCH_CLK
  assign SEQ_CLK = seq_on & BENCH_CLK;

  initial begin
    seq_on = 1'b0;
    SEL = 1'b0;
    RING_STOP = 1'b0;
  end

  always begin
    wait (PG === 1'b1);
    fork
      begin
        repeat (2) @(posedge BENCH_CLK);  // release
        repeat (4) @(posedge BENCH_CLK);  // counted: ready
        @(negedge RING_LS) SEL = 1'b1;
        repeat (2) @(negedge BENCH_CLK);  // SEL in the bench clock's domain
        @(posedge BENCH_CLK) seq_on = 1'b1;
        repeat (2) @(posedge BENCH_CLK);
        RING_STOP = 1'b1;
      end
    join_none
    wait (PG !== 1'b1);
    disable fork;
    SEL = 1'b0;
    seq_on = 1'b0;
    RING_STOP = 1'b0;
  end

endmodule
