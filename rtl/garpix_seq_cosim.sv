// =============================================================================
// garpix_seq_cosim.sv : sequencer top for ngspice d_cosim
// =============================================================================

`timescale 10ns / 10ns

module garpix_seq_cosim (
  input  logic [1:0]  digital_in,
  output logic [22:0] digital_out
);

  // ---------------------------------------------------------------------------
  // Port map
  // ---------------------------------------------------------------------------
  // d_cosim joins its node lists to these vectors bit by bit, the first node to
  // the most significant bit. It also holds every output at 0 for the operating
  // point, so rst, eq, oos1 and oos2 leave inverted and the deck inverts them back
  // with ~. The operating point is then the reset state, every switch closed.

  logic        hit;
  logic        test_mode;
  logic        rst;
  logic        eq;
  logic        oos1;
  logic        oos2;
  logic        strobe;
  logic        thr;
  logic        inj;
  logic [15:0] hit_count;

  assign {hit, test_mode} = digital_in;
  assign digital_out      = {~rst, ~eq, ~oos1, ~oos2, strobe, thr, inj, hit_count};

  // ---------------------------------------------------------------------------
  // Clock and power-on reset
  // ---------------------------------------------------------------------------
  // The 10 MHz clock is made here rather than in the deck, so its edges are exact
  // and cost ngspice no events. Its first rising edge is at 100 ns, so cycle n
  // starts at n * 10 us. Reset falls at 10 ns rather than at 0, because a change
  // at time 0 can reach the flops before they wait for it.
  //
  // The time unit is 10 ns because ngspice may retry a rejected step from up to
  // a few ns before an edge that Icarus has already passed. The shim accepts
  // such a retry within one time unit and reports it as a time reversal beyond.

  localparam int HALF_PERIOD = 5;
  localparam int RESET_START = 1;
  localparam int RESET_END   = 2;

  logic clock = 1'b1;
  logic reset_n;

  always #HALF_PERIOD clock = ~clock;

  initial begin
    #RESET_START reset_n = 1'b0;
    #(RESET_END - RESET_START) reset_n = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // The deck has no threshold source, so the scan is tied off and the count
  // runs free over every cycle.

  garpix_seq #(
    .COUNT_WIDTH   (16),
    .STEP_WIDTH    (8)
  ) sequencer (
    .clock         (clock),
    .reset_n       (reset_n),
    .test_mode     (test_mode),
    .hit           (hit),
    .scan_start    (1'b0),
    .scan_steps    (8'd0),
    .step_cycles   (16'd0),
    .level_ready   (1'b0),
    .rst           (rst),
    .eq            (eq),
    .oos1          (oos1),
    .oos2          (oos2),
    .strobe        (strobe),
    .thr           (thr),
    .inj           (inj),
    .hit_count     (hit_count),
    .cycle_count   (),
    .step_index    (),
    .level_request (),
    .step_count    (),
    .step_valid    (),
    .scan_busy     ()
  );

endmodule
