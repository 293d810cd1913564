// seq_tb: self-checking bench of the sequencer (rtl/sequencer.sv, or its synthesised netlist)
// against its event model (seq_model.sv).
//
// Each case draws a bench clock (250 kHz +-0.5 %, duty 49-51 %) and a ring (4-150 kHz,
// log-uniform, duty 45-55 %), both free-running and asynchronous to each other, holds PG low
// (20 ns to 1 us in one case of ten, else 1-40 us), raises it and drops it again at a random
// point: 0-40 us after the rise (one case in five; mostly while the edges are counted), 0-20 us
// after SEL rose (one in five) or 0-30 us after RING_STOP rose (three in five). The ring behaves
// as ring_osc: RING_STOP parks RING_LS high at once, and when RING_STOP falls the ring starts
// again with a whole high half period. New rates take effect at each clock's next edge.
//
// Checks; each failed check prints a FAIL line and counts:
//   - SEL, SEQ_CLK and RING_STOP equal the model's (0 or 1, never x or z) within tol ns;
//   - the stage clock, SEL ? SEQ_CLK : RING_LS (clock_gen's mux), has no runt: no high or low
//     pulse shorter than the shortest half period of the two clocks in force during it, less
//     2 tol. PG's fall is an asynchronous reset (the model's "all outputs low at once"), so the
//     stage goes back to the ring at once, whatever the clocks' levels: a short pulse that
//     spans PG's fall is that reset's, and is counted and printed, not failed;
//   - SEL rises only while RING_LS and SEQ_CLK are low, and falls only while PG is low;
//   - SEQ_CLK rises only with a rising BENCH_CLK edge, and falls only with a falling one or PG's;
//   - at least one handover completes, and PG falls at least once in each of its four stages.
// Plusargs: +seed=N (default 1), +cases=N (default 300), +tol_ps=N (default 1000).
// Prints a summary, then `failures = N` as its last line.
`timescale 1ns / 1ps

module seq_tb;

  // ---- settings ----
  integer seed = 1;
  integer ncases = 300;
  integer tol_ps = 1000;
  real tol;

  // ---- stimulus and the block ----
  logic PG, RING_LS, BENCH_CLK;
  wire SEQ_CLK, SEL, RING_STOP;
  wire m_SEQ_CLK, m_SEL, m_RING_STOP;
  wire stage = SEL ? SEQ_CLK : RING_LS;  // clock_gen's mux

  sequencer dut (
      .PG(PG),
      .RING_LS(RING_LS),
      .BENCH_CLK(BENCH_CLK),
      .SEQ_CLK(SEQ_CLK),
      .SEL(SEL),
      .RING_STOP(RING_STOP)
  );
  seq_model model (
      .PG(PG),
      .RING_LS(RING_LS),
      .BENCH_CLK(BENCH_CLK),
      .SEQ_CLK(m_SEQ_CLK),
      .SEL(m_SEL),
      .RING_STOP(m_RING_STOP)
  );

  // ---- counts ----
  integer failures = 0;
  integer case_no = 0;
  integer handovers = 0;
  integer takeback_kind[0:3];  // PG fell: counting, SEL up, SEQ_CLK on, ring stopped
  integer cut_pulses = 0;  // stage clock pulses cut short by PG's fall
  integer sel_fall_ring_high = 0;  // takebacks that switched the mux while RING_LS was high
  logic checking = 1'b0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %0.3f ns, case %0d: %s", $realtime, case_no, what);
  endtask

  // ---- random draws (fixed seed) ----
  function automatic real urand();
    urand = ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  // Half periods in force, ns, and the shortest of them (the runt limit).
  real b_hi = 2000.0, b_lo = 2000.0, r_hi = 10000.0, r_lo = 10000.0;
  real thr_now = 2000.0, thr_pulse = 2000.0;

  function automatic real min4(input real a, input real b, input real c, input real d);
    real m;
    m = a;
    if (b < m) m = b;
    if (c < m) m = c;
    if (d < m) m = d;
    return m;
  endfunction

  task automatic draw_rates();
    real tb, db, tr, dr;
    tb = 4000.0 * (1.0 + 0.01 * (urand() - 0.5));  // 250 kHz +-0.5 %
    db = 0.49 + 0.02 * urand();
    tr = 1.0e9 / (4.0e3 * ((150.0 / 4.0) ** urand()));  // 4-150 kHz, log-uniform
    dr = 0.45 + 0.10 * urand();
    b_hi = tb * db;
    b_lo = tb - b_hi;
    r_hi = tr * dr;
    r_lo = tr - r_hi;
    thr_now = min4(b_hi, b_lo, r_hi, r_lo);
    if (thr_now < thr_pulse) thr_pulse = thr_now;
  endtask

  // ---- bench clock: free-running ----
  real t_bench_rise = -1.0e9, t_bench_fall = -1.0e9;
  initial begin
    BENCH_CLK = 1'b0;
    #(urand() * 4000.0);
    forever begin
      BENCH_CLK = 1'b1;
      t_bench_rise = $realtime;
      #(b_hi);
      BENCH_CLK = 1'b0;
      t_bench_fall = $realtime;
      #(b_lo);
    end
  end

  // ---- ring: free-running, parked high while RING_STOP is high ----
  task automatic ring_half(input real d);  // d ns, or until RING_STOP rises
    fork
      #(d);
      wait (RING_STOP === 1'b1);
    join_any
    disable fork;
  endtask

  initial begin
    RING_LS = 1'b0;
    #(urand() * 20000.0);
    forever begin
      if (RING_STOP === 1'b1) begin
        RING_LS = 1'b1;
        wait (RING_STOP !== 1'b1);
      end
      RING_LS = 1'b1;
      ring_half(r_hi);
      if (RING_STOP !== 1'b1) begin
        RING_LS = 1'b0;
        ring_half(r_lo);
      end
    end
  end

  // ---- PG: the cases ----
  real t_pg_fall = -1.0e9;

  task automatic wait_model(input integer which);  // 0: SEL, 1: RING_STOP; at most 2 ms
    fork
      begin
        if (which == 0) wait (m_SEL === 1'b1);
        else wait (m_RING_STOP === 1'b1);
      end
      begin
        #(2.0e6);
        fail("the model did not reach its next step within 2 ms");
      end
    join_any
    disable fork;
  endtask

  initial begin
    real u;
    integer k;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("cases=%d", ncases)) ncases = 300;
    if (!$value$plusargs("tol_ps=%d", tol_ps)) tol_ps = 1000;
    tol = tol_ps / 1000.0;
    for (k = 0; k < 4; k = k + 1) takeback_kind[k] = 0;
    $display("seq_tb: seed %0d, %0d cases, tolerance %0.3f ns", seed, ncases, tol);
    PG = 1'bx;
    #1 PG = 1'b0;  // every flop reset
    #(1000.0);
    checking = 1'b1;
    for (case_no = 1; case_no <= ncases; case_no = case_no + 1) begin
      draw_rates();
      if (urand() < 0.1) #(20.0 + 980.0 * urand());
      else #(1000.0 + 39000.0 * urand());
      PG = 1'b1;
      u = urand();
      if (u < 0.2) #(40000.0 * urand());
      else if (u < 0.4) begin
        wait_model(0);
        #(20000.0 * urand());
      end else begin
        wait_model(1);
        #(30000.0 * urand());
      end
      if (m_RING_STOP === 1'b1) takeback_kind[3] = takeback_kind[3] + 1;
      else if (model.seq_on === 1'b1) takeback_kind[2] = takeback_kind[2] + 1;
      else if (m_SEL === 1'b1) takeback_kind[1] = takeback_kind[1] + 1;
      else takeback_kind[0] = takeback_kind[0] + 1;
      PG = 1'b0;
      t_pg_fall = $realtime;
    end
    case_no = ncases;
    #(50000.0);
    if (handovers == 0) fail("no handover completed");
    for (k = 0; k < 4; k = k + 1)
      if (takeback_kind[k] == 0) fail($sformatf("PG never fell in stage %0d of the handover", k));
    k = takeback_kind[0] + takeback_kind[1] + takeback_kind[2] + takeback_kind[3];
    $display({"cases %0d: handovers completed %0d; takebacks %0d (counting %0d, SEL up %0d, ",
              "SEQ_CLK on %0d, ring stopped %0d)"}, ncases, handovers, k, takeback_kind[0],
             takeback_kind[1], takeback_kind[2], takeback_kind[3]);
    $display({"asynchronous takeback: %0d stage clock pulses cut short at PG's fall; ",
              "SEL fell %0d times with RING_LS high"}, cut_pulses, sel_fall_ring_high);
    $display("failures = %0d", failures);
    $finish(0);
  end

  always @(posedge m_RING_STOP) handovers = handovers + 1;

  // ---- check: the block equals the model ----
  always @(SEL or m_SEL)
    if (checking && SEL !== m_SEL) begin
      #(tol);
      if (SEL !== m_SEL) fail($sformatf("SEL is %b, the model's %b", SEL, m_SEL));
    end

  always @(SEQ_CLK or m_SEQ_CLK)
    if (checking && SEQ_CLK !== m_SEQ_CLK) begin
      #(tol);
      if (SEQ_CLK !== m_SEQ_CLK)
        fail($sformatf("SEQ_CLK is %b, the model's %b", SEQ_CLK, m_SEQ_CLK));
    end

  always @(RING_STOP or m_RING_STOP)
    if (checking && RING_STOP !== m_RING_STOP) begin
      #(tol);
      if (RING_STOP !== m_RING_STOP)
        fail($sformatf("RING_STOP is %b, the model's %b", RING_STOP, m_RING_STOP));
    end

  // ---- check: no runt on the stage clock ----
  real t_stage = -1.0;
  always @(stage) begin
    real width;
    if (checking && t_stage >= 0.0) begin
      width = $realtime - t_stage;
      if (width < thr_pulse - 2.0 * tol) begin
        if (t_pg_fall >= t_stage - tol) cut_pulses = cut_pulses + 1;
        else
          fail($sformatf("stage clock pulse of %0.3f ns (shortest half period %0.3f ns)", width,
                         thr_pulse));
      end
    end
    if (stage !== 1'b0 && stage !== 1'b1 && checking) fail($sformatf("stage clock is %b", stage));
    t_stage = $realtime;
    thr_pulse = thr_now;
  end

  // ---- check: SEL changes only while the mux's inputs are low, or with PG low ----
  always @(SEL)
    if (checking) begin
      if (SEL === 1'b1) begin
        if (RING_LS !== 1'b0 || SEQ_CLK !== 1'b0)
          fail($sformatf("SEL rose with RING_LS %b and SEQ_CLK %b", RING_LS, SEQ_CLK));
      end else if (SEL === 1'b0) begin
        if (PG !== 1'b0) fail("SEL fell with PG high");
        else if (RING_LS === 1'b1) sel_fall_ring_high = sel_fall_ring_high + 1;
      end
    end

  // ---- check: SEQ_CLK starts and stops only with BENCH_CLK's edges (or PG) ----
  always @(posedge SEQ_CLK)
    if (checking && !(BENCH_CLK === 1'b1 && $realtime - t_bench_rise <= tol))
      fail("SEQ_CLK rose without a rising BENCH_CLK edge");

  always @(negedge SEQ_CLK)
    if (checking && !((BENCH_CLK === 1'b0 && $realtime - t_bench_fall <= tol) ||
                      (PG === 1'b0 && $realtime - t_pg_fall <= tol)))
      fail("SEQ_CLK fell without a falling BENCH_CLK edge or PG");

endmodule
