// =============================================================================
// garpix_seq.sv : pixel cycle sequencer and hit counter
// =============================================================================

module garpix_seq #(
  parameter int COUNT_WIDTH = 16
) (
  input  logic                   clock,
  input  logic                   reset_n,
  input  logic                   test_mode,
  input  logic                   hit,
  output logic                   rst,
  output logic                   eq,
  output logic                   oos1,
  output logic                   oos2,
  output logic                   strobe,
  output logic                   thr,
  output logic                   inj,
  output logic [COUNT_WIDTH-1:0] hit_count,
  output logic [COUNT_WIDTH-1:0] cycle_count
);

  // ---------------------------------------------------------------------------
  // Phase table
  // ---------------------------------------------------------------------------
  // A phase changes on the rising edge that starts the tick given here. At tick
  // 0 rst, eq, oos1 and oos2 rise and strobe, thr and inj fall. Hit passes the
  // synchroniser at ticks 99 and 0 and is counted at DECISION_TICK of the next
  // cycle.

  localparam int unsigned CYCLE_TICKS   = 100;
  localparam int unsigned EQ_FALL       = 1;
  localparam int unsigned RST_FALL      = 3;
  localparam int unsigned OOS1_FALL     = 6;
  localparam int unsigned OOS2_FALL     = 10;
  localparam int unsigned THR_RISE      = 11;
  localparam int unsigned INJ_RISE      = 20;
  localparam int unsigned STROBE_RISE   = 98;
  localparam int unsigned DECISION_TICK = 1;

  localparam int unsigned TICK_WIDTH    = $clog2(CYCLE_TICKS);

  // ---------------------------------------------------------------------------
  // Tick counter
  // ---------------------------------------------------------------------------

  logic [TICK_WIDTH-1:0] tick;
  logic [TICK_WIDTH-1:0] tick_next;

  always_comb begin
    if (tick == TICK_WIDTH'(CYCLE_TICKS - 1))
      tick_next = '0;
    else
      tick_next = tick + 1'b1;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      tick <= '0;
    else
      tick <= tick_next;
  end

  // ---------------------------------------------------------------------------
  // Phases
  // ---------------------------------------------------------------------------
  // Every phase is a register decoded from tick_next, so it changes on the same
  // edge as the tick and never glitches on its way to the pixel. Reset holds the
  // tick 0 state. Test mode is taken once a cycle, at tick 0, to avoid an
  // injection step in the middle of a cycle.

  logic test_cycle;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      test_cycle <= 1'b0;
      rst        <= 1'b1;
      eq         <= 1'b1;
      oos1       <= 1'b1;
      oos2       <= 1'b1;
      thr        <= 1'b0;
      inj        <= 1'b0;
      strobe     <= 1'b0;
    end else begin
      if (tick_next == '0)
        test_cycle <= test_mode;
      rst    <= tick_next < TICK_WIDTH'(RST_FALL);
      eq     <= tick_next < TICK_WIDTH'(EQ_FALL);
      oos1   <= tick_next < TICK_WIDTH'(OOS1_FALL);
      oos2   <= tick_next < TICK_WIDTH'(OOS2_FALL);
      thr    <= tick_next >= TICK_WIDTH'(THR_RISE);
      inj    <= test_cycle && tick_next >= TICK_WIDTH'(INJ_RISE);
      strobe <= tick_next >= TICK_WIDTH'(STROBE_RISE);
    end
  end

  // ---------------------------------------------------------------------------
  // Hit synchroniser
  // ---------------------------------------------------------------------------
  // The latch takes as long as its input makes it, and far longer near the
  // threshold, so hit is treated as asynchronous and passes two flops before any
  // logic uses it.

  logic hit_meta;
  logic hit_sync;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      hit_meta <= 1'b0;
      hit_sync <= 1'b0;
    end else begin
      hit_meta <= hit;
      hit_sync <= hit_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Counters
  // ---------------------------------------------------------------------------
  // Reset leaves the tick at 0, so the first pass through DECISION_TICK follows
  // no strobe and is skipped.

  logic decided;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      decided     <= 1'b0;
      hit_count   <= '0;
      cycle_count <= '0;
    end else if (tick_next == TICK_WIDTH'(DECISION_TICK)) begin
      if (decided) begin
        cycle_count <= cycle_count + 1'b1;
        if (hit_sync)
          hit_count <= hit_count + 1'b1;
      end
      decided <= 1'b1;
    end
  end

endmodule
