// =============================================================================
// garpix_seq_reset_tb.sv : sequencer outputs known after reset
// =============================================================================

`timescale 1ns / 1ps

module garpix_seq_reset_tb;

  localparam real CLOCK_PERIOD_NS = 100.0;

  // ---------------------------------------------------------------------------
  // Design
  // ---------------------------------------------------------------------------

  logic        clock = 1'b0;
  logic        reset_n;
  logic        test_mode;
  logic        hit;
  logic        scan_start;
  logic [7:0]  scan_steps;
  logic [15:0] step_cycles;
  logic        level_ready;
  logic        rst;
  logic        eq;
  logic        oos1;
  logic        oos2;
  logic        strobe;
  logic        thr;
  logic        inj;
  logic [15:0] hit_count;
  logic [15:0] cycle_count;
  logic [7:0]  step_index;
  logic        level_request;
  logic [15:0] step_count;
  logic        step_valid;
  logic        scan_busy;

  garpix_seq #(
    .COUNT_WIDTH   (16),
    .STEP_WIDTH    (8)
  ) sequencer (
    .clock         (clock),
    .reset_n       (reset_n),
    .test_mode     (test_mode),
    .hit           (hit),
    .scan_start    (scan_start),
    .scan_steps    (scan_steps),
    .step_cycles   (step_cycles),
    .level_ready   (level_ready),
    .rst           (rst),
    .eq            (eq),
    .oos1          (oos1),
    .oos2          (oos2),
    .strobe        (strobe),
    .thr           (thr),
    .inj           (inj),
    .hit_count     (hit_count),
    .cycle_count   (cycle_count),
    .step_index    (step_index),
    .level_request (level_request),
    .step_count    (step_count),
    .step_valid    (step_valid),
    .scan_busy     (scan_busy)
  );

  always #(CLOCK_PERIOD_NS / 2.0) clock = ~clock;

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------
  // An output is counted once, however many of its bits or checks are unknown.
  // The reduction of a vector is x when any of its bits is x or z.

  localparam int OUTPUTS = 14;

  string names [OUTPUTS] = '{"rst", "eq", "oos1", "oos2", "strobe", "thr", "inj", "hit_count",
                             "cycle_count", "step_index", "level_request", "step_count",
                             "step_valid", "scan_busy"};
  bit    unknown [OUTPUTS];

  function automatic logic output_parity(input int which);
    case (which)
      0:       return ^rst;
      1:       return ^eq;
      2:       return ^oos1;
      3:       return ^oos2;
      4:       return ^strobe;
      5:       return ^thr;
      6:       return ^inj;
      7:       return ^hit_count;
      8:       return ^cycle_count;
      9:       return ^step_index;
      10:      return ^level_request;
      11:      return ^step_count;
      12:      return ^step_valid;
      default: return ^scan_busy;
    endcase
  endfunction

  task automatic check_outputs(input string moment);
    for (int which = 0; which < OUTPUTS; which++) begin
      if (output_parity(which) === 1'bx) begin
        $display("unknown %s %s", names[which], moment);
        unknown[which] = 1'b1;
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reset with every input driven
  // ---------------------------------------------------------------------------
  // Reset falls before the first clock edge, as it does in the pixel's deck, so
  // nothing but reset can take the registers out of x.

  initial begin
    int count;
    test_mode   = 1'b1;
    hit         = 1'b1;
    scan_start  = 1'b1;
    scan_steps  = 8'd5;
    step_cycles = 16'd10;
    level_ready = 1'b1;
    reset_n     = 1'b1;

    #10.0 reset_n = 1'b0;
    #1.0;
    check_outputs("as reset falls");

    repeat (3) @(negedge clock);
    check_outputs("in reset, clock running");

    reset_n = 1'b1;
    repeat (3) @(negedge clock);
    check_outputs("three clocks after reset");

    count = 0;
    for (int which = 0; which < OUTPUTS; which++)
      count += unknown[which];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
