// sequencer: hands the switched-capacitor stage from the ring clock to the bench clock.
//
// Supply VOUT, built from sky130_fd_sc_hd cells (make seq-netlist). clock_gen's mux is
//   stage clock = SEL ? SEQ_CLK : RING_LS
// so SEL may change only while RING_LS is low and SEQ_CLK is held low, and SEQ_CLK may start
// or stop only while BENCH_CLK is low.
//
// Sequence after PG rises:
//   1. PG's release is synchronised to BENCH_CLK, then 4 rising BENCH_CLK edges are counted
//      (the bench clock is seen running before the stage is handed to it) -> ready.
//   2. SEL takes ready on the next falling edge of RING_LS: the ring path is dropped within one
//      ring edge of ready (R9). SEQ_CLK is still held low, so the mux output stays low.
//   3. SEL is synchronised into the BENCH_CLK domain on falling edges -> en; SEQ_CLK = BENCH_CLK
//      & en, with en changing only while BENCH_CLK is low, so no runt pulse.
//   4. Two bench periods after SEQ_CLK's first rising edge, RING_STOP rises and stops the ring.
//   5. Half a period later, on the falling edge, hold rises and holds the flops' bench clock high
//      (gclk = BENCH_CLK | hold): with the handover complete nothing in here is clocked any more,
//      only SEQ_CLK's AND gate follows BENCH_CLK. gclk rises with hold (BENCH_CLK is low), one
//      more rising edge, at which every rising-edge flop is already at its final value; no flop's
//      state changes after that. This saves the flops' clock power at every bench period, and lets
//      the whole-converter runs after the handover go without the tiny time steps that clocked
//      flops need in ngspice (docs/design-notes.md, note 8).
// PG low is an asynchronous reset of every flop: SEL, SEQ_CLK and RING_STOP fall at once, gclk
// follows BENCH_CLK again, and the ring takes the stage back (R6, R7). 13 flops.
//
// Terminal voltages of the kit cells (the 1.95 V rating of every 1.8 V device at VOUT ~1.7 V): a
// series device that turns off while its neighbour in the stack is already off leaves the node
// between them floating, and its channel charge takes that node ~0.3 V past the rail it was held
// at, so the off neighbour sees VOUT + 0.3 V. The logic here keeps out of that state where it
// can (design note 55):
//   - The synchroniser and the count are one shift register of ones, with no gates between the
//     flops: in the handed-over state every flop holds 1, and the reset takes each Q from 1 to 0.
//   - SEQ_CLK's and2_1: BENCH_CLK on the NMOS next to the output (pin A), en below it (pin B).
//     While en is low (before the handover, after a takeback) BENCH_CLK's NMOS switches over a
//     node held up by the output; only a reset with BENCH_CLK low turns en's NMOS off under it.
//   - gclk's or2_1: hold on the PMOS next to VOUT (pin A), BENCH_CLK on the one next to the output
//     (pin B); hold rises while BENCH_CLK is low, its PMOS then turning off with the node below it
//     held by the output, and after that BENCH_CLK's PMOS switches over a node held low.
// Both gates are kit cells instantiated here, so that synthesis keeps that pin order. Not kept
// out: each kit flop lifts a node inside it ~0.3 V past VOUT as it takes its 1 (design note 56).

module sequencer (
    input  logic PG,         // power good from pgood (VOUT levels); low = reset
    input  logic RING_LS,    // ring clock, level-shifted (0..VMAX), the stage clock before handover
    input  logic BENCH_CLK,  // 250 kHz bench clock (VOUT levels), the stage clock after handover
    output logic SEQ_CLK,    // gated bench clock into clock_gen's mux
    output logic SEL,        // mux select: 0 = RING_LS, 1 = SEQ_CLK
    output logic RING_STOP   // stops the ring once the bench clock drives the stage
);

  // Reset-release synchroniser and count, one shift register of ones: PG comes from pgood's latch,
  // clocked by the stage clock, so it rises at any time relative to BENCH_CLK. The first two
  // stages let a metastable first stage settle for a whole bench period; the next four count 4
  // rising bench edges after the release. ready is sh[5] (a flop output, so glitch-free, as it is
  // sampled by the ring domain below), and the register holds there. Assertion stays
  // asynchronous. Bench clock of every flop below: held high once the handover is complete (5).
  logic hold;
  logic gclk;
  // gclk = hold | BENCH_CLK; hold on A, next to VOUT (header).
  sky130_fd_sc_hd__or2_1 u_gclk (.A(hold), .B(BENCH_CLK), .X(gclk));

  logic [5:0] sh;
  logic       ready;
  assign ready = sh[5];
  always_ff @(posedge gclk or negedge PG)
    if (!PG) sh <= 6'd0;
    else     sh <= {sh[4:0], 1'b1};

  // SEL: one flop on falling RING_LS edges, with no synchroniser ahead of it, so that the ring
  // path is dropped at the first ring edge after ready (R9). ready is asynchronous to RING_LS,
  // so this flop may go metastable; while it settles both mux inputs are low (RING_LS has just
  // fallen, SEQ_CLK is still gated off), so the stage clock cannot glitch, and a ring half
  // period (>= ~0.25 us, the ring's fast mode at ff_hot) is far longer than any settling time.
  always_ff @(negedge RING_LS or negedge PG)
    if (!PG) SEL <= 1'b0;
    else     SEL <= ready;

  // Clock-gate enable: SEL is asynchronous to BENCH_CLK, so a two-flop synchroniser brings it
  // in. Both flops take falling BENCH_CLK edges, so en changes only while BENCH_CLK is low and
  // the AND below never cuts a pulse short.
  logic [1:0] en_sync;
  logic       en;
  assign en = en_sync[1];
  always_ff @(negedge gclk or negedge PG)
    if (!PG) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], SEL};

  // SEQ_CLK = BENCH_CLK & en; BENCH_CLK on A, next to the output (header).
  sky130_fd_sc_hd__and2_1 u_seq_clk (.A(BENCH_CLK), .B(en), .X(SEQ_CLK));

  // RING_STOP: en delayed by three rising bench edges (two whole periods after SEQ_CLK's first
  // rising edge), so the ring stops only after the bench clock has driven the stage. en is
  // already in this clock domain (it changes half a period before these edges): no synchroniser.
  // hold: RING_STOP taken on the next falling edge, so that it rises while BENCH_CLK is low.
  logic [2:0] stop_dly;
  assign RING_STOP = stop_dly[2];
  always_ff @(posedge gclk or negedge PG)
    if (!PG) stop_dly <= 3'b000;
    else     stop_dly <= {stop_dly[1:0], en};

  always_ff @(negedge gclk or negedge PG)
    if (!PG) hold <= 1'b0;
    else     hold <= stop_dly[2];

endmodule
