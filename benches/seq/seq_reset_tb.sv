// seq_reset_tb: reset test of the sequencer (rtl/sequencer.sv, or its synthesised netlist).
//
// 18 cases, each its own copy of the block, starting from unknown state (every flop x):
// BENCH_CLK and RING_LS each running (250 kHz; ring 4-150 kHz), stopped low or stopped high,
// and PG unknown or high before the reset, with the clocks as they are. Then, at a random time
// (5-25 us), PG falls and stays low for 30 us; it rises for 300 us (a handover begins where both
// clocks run) and falls again for 10 us.
// An output counts once per case (so at most 3 x 18) if, 10 ns or more after PG fell and while
// PG is low, it is ever anything but 0 (x, z or 1), or if, after the first reset, it is ever x
// or z. The outputs are sampled at each of their changes and every 50 ns.
// Prints each bad output, then `unknown_outputs = N` as its last line.
`timescale 1ns / 1ps

module seq_reset_case #(
    parameter int BENCH_MODE = 0,  // 0 running, 1 stopped low, 2 stopped high
    parameter int RING_MODE  = 0,  // as BENCH_MODE
    parameter int PG_BEFORE  = 0,  // PG before the reset: 0 unknown, 1 high
    parameter int SEED       = 1
) ();
  localparam real SETTLE = 10.0;  // ns, for the netlist's unit delays

  integer seed = SEED;
  function automatic real urand();
    urand = ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  logic PG, RING_LS, BENCH_CLK;
  wire SEQ_CLK, SEL, RING_STOP;
  sequencer dut (
      .PG(PG),
      .RING_LS(RING_LS),
      .BENCH_CLK(BENCH_CLK),
      .SEQ_CLK(SEQ_CLK),
      .SEL(SEL),
      .RING_STOP(RING_STOP)
  );

  // Clocks.
  initial begin
    if (BENCH_MODE == 0) begin
      BENCH_CLK = 1'b0;
      #(urand() * 4000.0);
      forever begin
        BENCH_CLK = ~BENCH_CLK;
        #2000.0;
      end
    end else BENCH_CLK = (BENCH_MODE == 2);
  end

  initial begin
    real half;
    half = 0.5e9 / (4.0e3 * ((150.0 / 4.0) ** urand()));
    if (RING_MODE == 0) begin
      RING_LS = 1'b0;
      #(urand() * 2.0 * half);
      forever begin
        RING_LS = ~RING_LS;
        #(half);
      end
    end else RING_LS = (RING_MODE == 2);
  end

  // PG, and the window of each check: in_reset (outputs must be 0), after_reset (0 or 1).
  logic in_reset = 1'b0, after_reset = 1'b0;
  logic done = 1'b0;
  initial begin
    PG = PG_BEFORE ? 1'b1 : 1'bx;
    #(5000.0 + 20000.0 * urand());
    PG = 1'b0;
    #(SETTLE);
    after_reset = 1'b1;
    in_reset = 1'b1;
    #(30000.0 - SETTLE) in_reset = 1'b0;
    PG = 1'b1;
    #(300000.0);
    PG = 1'b0;
    #(SETTLE) in_reset = 1'b1;
    #(10000.0 - SETTLE) in_reset = 1'b0;
    done = 1'b1;
  end

  // The checks.
  logic [2:0] bad = 3'b000;
  function automatic string name(input int k);
    return k == 0 ? "SEL" : (k == 1 ? "SEQ_CLK" : "RING_STOP");
  endfunction

  task automatic sample();
    logic [2:0] v;
    int k;
    v = {RING_STOP, SEQ_CLK, SEL};
    for (k = 0; k < 3; k = k + 1) begin
      if (!bad[k] && after_reset) begin
        if (v[k] !== 1'b0 && v[k] !== 1'b1) begin
          bad[k] = 1'b1;
          $display("BAD %m: %s is %b at %0.3f ns (PG %b, BENCH_CLK %b, RING_LS %b)", name(k), v[k],
                   $realtime, PG, BENCH_CLK, RING_LS);
        end else if (in_reset && v[k] !== 1'b0) begin
          bad[k] = 1'b1;
          $display("BAD %m: %s is %b with PG low, at %0.3f ns", name(k), v[k], $realtime);
        end
      end
    end
  endtask

  always @(SEL or SEQ_CLK or RING_STOP or posedge in_reset) sample();
  initial forever #50.0 sample();

endmodule

module seq_reset_tb;
  integer unknown_outputs = 0;
  integer cases_done = 0;

  genvar b, r, p;
  generate
    for (b = 0; b < 3; b = b + 1) begin : bench
      for (r = 0; r < 3; r = r + 1) begin : ring
        for (p = 0; p < 2; p = p + 1) begin : pg
          seq_reset_case #(
              .BENCH_MODE(b),
              .RING_MODE(r),
              .PG_BEFORE(p),
              .SEED(1 + 6 * b + 2 * r + p)
          ) c ();
          initial begin
            wait (c.done === 1'b1);
            unknown_outputs = unknown_outputs + c.bad[0] + c.bad[1] + c.bad[2];
            cases_done = cases_done + 1;
          end
        end
      end
    end
  endgenerate

  initial begin
    wait (cases_done == 18);
    $display("reset cases 18: clocks running, stopped low or high; PG unknown or high before");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #(1.0e6);
    $display("the reset cases did not finish within 1 ms: no figure");
    $finish(0);
  end

endmodule
