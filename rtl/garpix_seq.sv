// =============================================================================
// garpix_seq.sv : pixel cycle sequencer, hit counter and S-curve scan
// =============================================================================

module garpix_seq #(
  parameter int COUNT_WIDTH = 16,
  parameter int STEP_WIDTH  = 8
) (
  input  logic                   clock,
  input  logic                   reset_n,
  input  logic                   test_mode,
  input  logic                   hit,
  input  logic                   scan_start,
  input  logic [STEP_WIDTH-1:0]  scan_steps,
  input  logic [COUNT_WIDTH-1:0] step_cycles,
  input  logic                   level_ready,
  output logic                   rst,
  output logic                   eq,
  output logic                   oos1,
  output logic                   oos2,
  output logic                   strobe,
  output logic                   thr,
  output logic                   inj,
  output logic [COUNT_WIDTH-1:0] hit_count,
  output logic [COUNT_WIDTH-1:0] cycle_count,
  output logic [STEP_WIDTH-1:0]  step_index,
  output logic                   level_request,
  output logic [COUNT_WIDTH-1:0] step_count,
  output logic                   step_valid,
  output logic                   scan_busy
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
  localparam int unsigned RST_FALL      = 1;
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
  logic                  cycle_start;
  logic                  decision;

  always_comb begin
    if (tick == TICK_WIDTH'(CYCLE_TICKS - 1))
      tick_next = '0;
    else
      tick_next = tick + 1'b1;
  end

  assign cycle_start = tick_next == '0;
  assign decision    = tick_next == TICK_WIDTH'(DECISION_TICK);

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
  // injection step in the middle of a cycle. A scan holds the mode it was
  // started in, so every cycle of a test-mode step injects.

  logic test_cycle;
  logic scan_test;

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
      if (cycle_start)
        test_cycle <= scan_busy ? scan_test : test_mode;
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
  // Synchronisers
  // ---------------------------------------------------------------------------
  // The latch takes as long as its input makes it, and far longer near the
  // threshold, so hit is treated as asynchronous and passes two flops before any
  // logic uses it. The threshold source answers from its own clock, so ready
  // passes two flops as well.

  logic hit_meta;
  logic hit_sync;
  logic ready_meta;
  logic ready_sync;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      hit_meta   <= 1'b0;
      hit_sync   <= 1'b0;
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      hit_meta   <= hit;
      hit_sync   <= hit_meta;
      ready_meta <= level_ready;
      ready_sync <= ready_meta;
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
    end else if (decision) begin
      if (decided) begin
        cycle_count <= cycle_count + 1'b1;
        if (hit_sync)
          hit_count <= hit_count + 1'b1;
      end
      decided <= 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Scan control
  // ---------------------------------------------------------------------------
  // Four-phase handshake with the threshold source. The request for a step goes
  // up only once ready is down, so a ready still high from the last step is never
  // taken for the new one. The source holds its level while request is high.
  // A step counts the first step_cycles full cycles that start after ready is
  // seen, and closes once the last of them is decided. A ready that falls while
  // the step runs drops the step's count and restarts it on the next ready.

  typedef enum logic [2:0] {
    SCAN_IDLE,
    SCAN_RELEASE,
    SCAN_ASK,
    SCAN_COUNT,
    SCAN_CLOSE
  } scan_state_t;

  scan_state_t            scan_state;
  logic                   scan_start_last;
  logic [STEP_WIDTH-1:0]  last_step;
  logic [COUNT_WIDTH-1:0] cycles_per_step;
  logic [COUNT_WIDTH-1:0] cycles_armed;
  logic [COUNT_WIDTH-1:0] cycles_decided;
  logic [COUNT_WIDTH-1:0] step_hits;
  logic                   cycle_armed;
  logic                   decision_armed;
  logic                   arm_cycle;
  logic [COUNT_WIDTH-1:0] step_hits_next;

  assign arm_cycle = ready_sync && cycles_armed != cycles_per_step &&
                     (scan_state == SCAN_ASK || scan_state == SCAN_COUNT);

  assign step_hits_next = step_hits + COUNT_WIDTH'(hit_sync);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      scan_state      <= SCAN_IDLE;
      scan_start_last <= 1'b0;
      scan_test       <= 1'b0;
      scan_busy       <= 1'b0;
      last_step       <= '0;
      cycles_per_step <= '0;
      step_index      <= '0;
      level_request   <= 1'b0;
      cycles_armed    <= '0;
      cycles_decided  <= '0;
      step_hits       <= '0;
      cycle_armed     <= 1'b0;
      decision_armed  <= 1'b0;
      step_count      <= '0;
      step_valid      <= 1'b0;
    end else begin
      scan_start_last <= scan_start;
      step_valid      <= 1'b0;

      // cycles of the step
      if (cycle_start) begin
        decision_armed <= cycle_armed;
        cycle_armed    <= arm_cycle;
        if (arm_cycle)
          cycles_armed <= cycles_armed + 1'b1;
      end

      case (scan_state)
        SCAN_IDLE: begin
          if (scan_start && !scan_start_last && scan_steps != '0) begin
            scan_state      <= SCAN_RELEASE;
            scan_busy       <= 1'b1;
            scan_test       <= test_mode;
            last_step       <= scan_steps - 1'b1;
            cycles_per_step <= step_cycles;
            step_index      <= '0;
          end
        end

        SCAN_RELEASE: begin
          if (!ready_sync) begin
            scan_state     <= SCAN_ASK;
            level_request  <= 1'b1;
            cycles_armed   <= '0;
            cycles_decided <= '0;
            step_hits      <= '0;
            cycle_armed    <= 1'b0;
            decision_armed <= 1'b0;
          end
        end

        SCAN_ASK: begin
          if (ready_sync)
            scan_state <= SCAN_COUNT;
        end

        SCAN_COUNT: begin
          if (!ready_sync) begin
            scan_state     <= SCAN_ASK;
            cycles_armed   <= '0;
            cycles_decided <= '0;
            step_hits      <= '0;
            cycle_armed    <= 1'b0;
            decision_armed <= 1'b0;
          end else if (cycles_decided == cycles_per_step) begin
            scan_state    <= SCAN_CLOSE;
            level_request <= 1'b0;
            step_count    <= step_hits;
            step_valid    <= 1'b1;
          end else if (decision && decision_armed) begin
            cycles_decided <= cycles_decided + 1'b1;
            step_hits      <= step_hits_next;
            if (cycles_decided + 1'b1 == cycles_per_step) begin
              scan_state    <= SCAN_CLOSE;
              level_request <= 1'b0;
              step_count    <= step_hits_next;
              step_valid    <= 1'b1;
            end
          end
        end

        SCAN_CLOSE: begin
          if (step_index == last_step) begin
            scan_state <= SCAN_IDLE;
            scan_busy  <= 1'b0;
          end else begin
            scan_state <= SCAN_RELEASE;
            step_index <= step_index + 1'b1;
          end
        end

        default: scan_state <= SCAN_IDLE;
      endcase
    end
  end

endmodule
