// =============================================================================
// garpix_seq_tb.sv : self-checking sequencer bench with a behavioural pixel
// =============================================================================

`timescale 1ns / 1ps

module garpix_seq_tb;

  // ---------------------------------------------------------------------------
  // Expected phase table
  // ---------------------------------------------------------------------------
  // Typed in here rather than taken from the design, so that a slip in the
  // design's table shows as a failure.

  localparam int CYCLE_TICKS    = 100;
  localparam int EQ_FALL_TICK   = 1;
  localparam int RST_FALL_TICK  = 1;
  localparam int OOS1_FALL_TICK = 6;
  localparam int OOS2_FALL_TICK = 10;
  localparam int THR_RISE_TICK  = 11;
  localparam int INJ_RISE_TICK  = 20;
  localparam int STROBE_TICK    = 98;
  localparam int DECISION_TICK  = 1;

  // ready is seen by the scan logic on the third clock edge after it rises
  localparam int READY_EDGES    = 3;

  // ---------------------------------------------------------------------------
  // Pixel model
  // ---------------------------------------------------------------------------
  // Q50 and sigma are the model's 50 % point and noise estimate at tt on the
  // extracted core, from make signoff at commit de4854a. The threshold is
  // taken to scale with its setting from the 500 e point, and the sensor gives
  // Q50 in direct mode, so a direct scan centres on the 500 e setting.

  localparam real Q50_E           = 526.1;
  localparam real SIGMA_E         = 43.5;
  localparam real SETTING_E       = 500.0;
  localparam real SENSOR_CHARGE_E = Q50_E;

  localparam real CLOCK_PERIOD_NS = 100.0;
  localparam int  MAX_CYCLES      = 8192;
  localparam real BINOMIAL_SIGMAS = 4.0;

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
  // Failures
  // ---------------------------------------------------------------------------

  int failures = 0;
  int tick     = 0;
  int cycle    = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns, cycle %0d tick %0d: %s", $realtime, cycle, tick, message);
  endtask

  // ---------------------------------------------------------------------------
  // Seeded generators
  // ---------------------------------------------------------------------------
  // xorshift64*, so a run gives the same draws in every simulator

  localparam int PIXEL  = 0;
  localparam int SOURCE = 1;

  longint unsigned generator_state [2] = '{64'h2545_f491_4f6c_dd1d, 64'h9e37_79b9_7f4a_7c15};

  function automatic real next_uniform(input int generator);
    longint unsigned state;
    longint unsigned scrambled;
    state     = generator_state[generator];
    state     = state ^ (state >> 12);
    state     = state ^ (state << 25);
    state     = state ^ (state >> 27);
    scrambled = state * 64'h2545_f491_4f6c_dd1d;
    generator_state[generator] = state;
    return real'(scrambled >> 11) / 9007199254740992.0;
  endfunction

  function automatic int next_integer(input int generator, input int low, input int high);
    return low + int'($floor(next_uniform(generator) * (high - low + 1)));
  endfunction

  // ---------------------------------------------------------------------------
  // S-curve
  // ---------------------------------------------------------------------------
  // Abramowitz and Stegun 7.1.26 for erf, within 1.5e-7

  function automatic real normal_cdf(input real x);
    real z;
    real t;
    real erf_value;
    z = (x < 0.0 ? -x : x) / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.3275911 * z);
    erf_value = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 +
                t * (-1.453152027 + t * 1.061405429)))) * $exp(-z * z);
    return x < 0.0 ? 0.5 * (1.0 - erf_value) : 0.5 * (1.0 + erf_value);
  endfunction

  function automatic real hit_probability(input real charge_e, input real threshold_e);
    return normal_cdf((charge_e - threshold_e) / SIGMA_E);
  endfunction

  function automatic real threshold_of(input real setting_e);
    return setting_e * Q50_E / SETTING_E;
  endfunction

  // ---------------------------------------------------------------------------
  // Threshold source
  // ---------------------------------------------------------------------------
  // The source drives vref_hi in direct mode and vtest_hi in test mode from the
  // index it was asked for. applied_index names the step whose level is on the
  // line, -1 while it is moving, and level_changes counts every change.

  real threshold_setting_e = SETTING_E;
  real test_charge_e       = 0.0;
  int  applied_index       = -1;
  int  level_changes       = 0;
  bit  beam_on             = 1'b1;

  bit  source_test         = 1'b0;
  bit  source_late         = 1'b0;
  int  withdraw_step       = -1;
  real level_start_e       = 0.0;
  real level_step_e        = 0.0;

  function automatic real level_of(input int index);
    return level_start_e + index * level_step_e;
  endfunction

  task automatic apply_level(input int index, input real level_e);
    if (source_test)
      test_charge_e = level_e;
    else
      threshold_setting_e = level_e;
    applied_index = index;
    level_changes++;
  endtask

  task automatic source_delay(input int low_cycles, input int high_cycles);
    #(next_integer(SOURCE, low_cycles * CYCLE_TICKS, high_cycles * CYCLE_TICKS) * CLOCK_PERIOD_NS
      + 37.0);
  endtask

  initial begin : threshold_source
    int requested;
    level_ready = 1'b0;
    forever begin
      @(posedge level_request);
      requested = step_index;

      // level and ready
      if (source_late) begin
        source_delay(1, 4);
        apply_level(-1, level_of(requested) + 0.5 * level_step_e);
        source_delay(0, 1);
        apply_level(requested, level_of(requested));
        source_delay(1, 3);
      end else begin
        #7.0;
        apply_level(requested, level_of(requested));
      end
      level_ready = 1'b1;

      // ready withdrawn once within the step
      if (requested == withdraw_step) begin
        #(2.5 * CYCLE_TICKS * CLOCK_PERIOD_NS);
        level_ready = 1'b0;
        apply_level(-1, level_of(requested) + 8.0 * level_step_e);
        #(1.5 * CYCLE_TICKS * CLOCK_PERIOD_NS);
        apply_level(requested, level_of(requested));
        #(0.3 * CYCLE_TICKS * CLOCK_PERIOD_NS);
        level_ready = 1'b1;
      end

      @(negedge level_request);
      if (source_late)
        source_delay(0, 2);
      else
        #7.0;
      level_ready = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Cycle records
  // ---------------------------------------------------------------------------
  // The bench keeps its own tick and cycle, declared with the failures. Cycle 0
  // starts with reset, and the first clock edge after reset starts tick 1.

  bit decision_of      [MAX_CYCLES];
  int index_at_start   [MAX_CYCLES];
  int index_at_strobe  [MAX_CYCLES];
  int changes_at_start [MAX_CYCLES];
  int changes_at_strobe[MAX_CYCLES];
  bit strobed          [MAX_CYCLES];

  // ---------------------------------------------------------------------------
  // Behavioural pixel
  // ---------------------------------------------------------------------------
  // A step of thr or inj before the oos2 release is stored and cancelled, so it
  // moves neither the threshold nor the charge. The decision is drawn at the
  // strobe from the levels on the lines then, and hit follows within 60 ns and
  // holds until the next strobe.

  bit  oos2_released  = 1'b0;
  bit  thr_effective  = 1'b0;
  bit  inj_effective  = 1'b0;

  always @(posedge rst) begin
    oos2_released = 1'b0;
    thr_effective = 1'b0;
    inj_effective = 1'b0;
  end

  always @(negedge oos2) oos2_released = 1'b1;
  always @(posedge thr)  thr_effective = oos2_released;
  always @(posedge inj)  inj_effective = oos2_released;

  initial hit = 1'b0;

  always @(posedge strobe) begin : pixel_decision
    real charge_e;
    real threshold_e;
    bit  decision;
    charge_e    = (beam_on ? SENSOR_CHARGE_E : 0.0) + (inj && inj_effective ? test_charge_e : 0.0);
    threshold_e = thr && thr_effective ? threshold_of(threshold_setting_e) : 0.0;
    decision    = next_uniform(PIXEL) < hit_probability(charge_e, threshold_e);
    if (cycle < MAX_CYCLES) begin
      decision_of[cycle]       = decision;
      index_at_strobe[cycle]   = applied_index;
      changes_at_strobe[cycle] = level_changes;
      strobed[cycle]           = 1'b1;
    end
    #(next_integer(PIXEL, 1, 60) * 1.0);
    hit = decision;
  end

  // ---------------------------------------------------------------------------
  // Phase and count checks
  // ---------------------------------------------------------------------------

  bit  expected_test_cycle = 1'b0;
  bit  scan_test           = 1'b0;
  int  expected_hits       = 0;
  int  expected_cycles     = 0;

  task automatic check_bit(input string name, input logic actual, input bit expected);
    if (actual !== expected)
      fail($sformatf("%s is %b, expected %b", name, actual, expected));
  endtask

  task automatic check_phases();
    check_bit("eq",     eq,     tick < EQ_FALL_TICK);
    check_bit("rst",    rst,    tick < RST_FALL_TICK);
    check_bit("oos1",   oos1,   tick < OOS1_FALL_TICK);
    check_bit("oos2",   oos2,   tick < OOS2_FALL_TICK);
    check_bit("thr",    thr,    tick >= THR_RISE_TICK);
    check_bit("inj",    inj,    expected_test_cycle && tick >= INJ_RISE_TICK);
    check_bit("strobe", strobe, tick >= STROBE_TICK);
  endtask

  task automatic check_counts();
    if (hit_count !== 16'(expected_hits))
      fail($sformatf("hit_count is %0d, expected %0d", hit_count, expected_hits));
    if (cycle_count !== 16'(expected_cycles))
      fail($sformatf("cycle_count is %0d, expected %0d", cycle_count, expected_cycles));
  endtask

  // ---------------------------------------------------------------------------
  // Scan checks
  // ---------------------------------------------------------------------------
  // The bench finds the first full cycle after each rise of ready itself, and
  // takes the cycles that the design counted from the edge of its valid flag.

  int  expected_step       = 0;
  int  scan_step_total     = 0;
  int  scan_cycles_per_step = 0;
  int  ready_edges         = -1;
  int  window_start        = -1;
  bit  step_closed         = 1'b0;
  int  steps_closed        = 0;
  bit  ready_seen          = 1'b0;

  always @(posedge level_ready) begin
    if (level_request === 1'b1) begin
      ready_edges  = 0;
      window_start = -1;
    end
  end

  always @(negedge level_ready) begin
    if (level_request === 1'b1 && !step_closed) begin
      ready_edges  = -1;
      window_start = -1;
    end
  end

  task automatic check_closed_step();
    int  first;
    int  sum;
    real level_e;
    real p;
    real mean;
    real spread;
    first = cycle - scan_cycles_per_step;

    if (step_index !== 8'(expected_step))
      fail($sformatf("step %0d closed with index %0d", expected_step, step_index));
    if (level_request !== 1'b0)
      fail($sformatf("request still high as step %0d closes", expected_step));

    // first full cycle after ready
    if (window_start < 0)
      fail($sformatf("step %0d closed with no ready seen", expected_step));
    else if (first != window_start)
      fail($sformatf("step %0d counted from cycle %0d, expected the first full cycle after ready, %0d",
                     expected_step, first, window_start));

    // levels of the counted cycles
    sum = 0;
    for (int counted = first; counted < cycle; counted++) begin
      if (counted < 0 || counted >= MAX_CYCLES || !strobed[counted]) begin
        fail($sformatf("step %0d counted cycle %0d, which had no strobe", expected_step, counted));
      end else begin
        if (index_at_start[counted] != expected_step || index_at_strobe[counted] != expected_step ||
            changes_at_start[counted] != changes_at_strobe[counted])
          fail($sformatf("step %0d counted cycle %0d at a stale level (index %0d at start, %0d at strobe)",
                         expected_step, counted, index_at_start[counted], index_at_strobe[counted]));
        sum += decision_of[counted];
      end
    end
    if (step_count !== 16'(sum))
      fail($sformatf("step %0d count is %0d, the pixel decided %0d hits in its cycles",
                     expected_step, step_count, sum));

    // binomial range
    level_e = level_of(expected_step);
    p       = scan_test ? hit_probability(level_e, threshold_of(SETTING_E))
                        : hit_probability(SENSOR_CHARGE_E, threshold_of(level_e));
    mean    = scan_cycles_per_step * p;
    spread  = BINOMIAL_SIGMAS * $sqrt(scan_cycles_per_step * p * (1.0 - p));
    if (step_count < mean - spread || step_count > mean + spread)
      fail($sformatf("step %0d at %0.1f e counted %0d, expected %0.1f +- %0.1f",
                     expected_step, level_e, step_count, mean, spread));
    $display("step %2d  level %6.1f e  count %4d  expected %6.1f +- %4.1f",
             expected_step, level_e, step_count, mean, spread);
  endtask

  // ---------------------------------------------------------------------------
  // Clock edges
  // ---------------------------------------------------------------------------
  // Inputs before the edge are read first, and the design's outputs one
  // nanosecond after it.

  bit  request_before;
  bit  valid_before;
  bit  busy_before;
  int  index_before;
  bit  window_cycle_start;

  always @(posedge clock) begin
    if (reset_n === 1'b1) begin
      request_before = level_request;
      valid_before   = step_valid;
      busy_before    = scan_busy;
      index_before   = step_index;

      // tick, cycle and mode
      tick = (tick + 1) % CYCLE_TICKS;
      if (tick == 0) begin
        cycle++;
        expected_test_cycle = busy_before ? scan_test : test_mode;
        if (cycle < MAX_CYCLES) begin
          index_at_start[cycle]   = applied_index;
          changes_at_start[cycle] = level_changes;
        end
      end

      // ready through the synchroniser
      if (ready_edges >= 0)
        ready_edges++;
      if (tick == 0 && ready_edges >= READY_EDGES && window_start < 0)
        window_start = cycle;

      // free-running counts
      if (tick == DECISION_TICK && cycle >= 1) begin
        expected_hits   = (expected_hits + decision_of[cycle - 1]) % 65536;
        expected_cycles = (expected_cycles + 1) % 65536;
      end

      #1.0;
      check_phases();
      check_counts();

      // handshake
      if (level_request === 1'b1 && !request_before && level_ready !== 1'b0)
        fail("request rose while ready was still high");
      if (level_request === 1'b1 && request_before && step_index !== 8'(index_before))
        fail("step index moved while the request was high");
      if (step_valid === 1'b1 && valid_before)
        fail("valid held for more than one clock");
      if (level_request === 1'b0 && request_before && step_valid !== 1'b1)
        fail("request fell without a closed step");

      // closed step
      step_closed = 1'b0;
      if (step_valid === 1'b1) begin
        if (!busy_before)
          fail("valid outside a scan");
        if (tick != DECISION_TICK)
          fail("valid away from the decision tick");
        check_closed_step();
        step_closed  = 1'b1;
        ready_edges  = -1;
        window_start = -1;
        steps_closed++;
      end else if (valid_before) begin
        if (expected_step + 1 < scan_step_total) begin
          if (step_index !== 8'(expected_step + 1) || scan_busy !== 1'b1)
            fail($sformatf("index is %0d after step %0d, expected %0d", step_index, expected_step,
                           expected_step + 1));
        end else if (scan_busy !== 1'b0) begin
          fail("scan still busy after its last step");
        end
        expected_step++;
      end else if (step_valid !== 1'b0) begin
        fail($sformatf("valid is %b", step_valid));
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Reset state
  // ---------------------------------------------------------------------------

  task automatic check_reset_state();
    check_phases();
    check_counts();
    if (level_request !== 1'b0 || step_valid !== 1'b0 || scan_busy !== 1'b0 ||
        step_index !== 8'd0 || step_count !== 16'd0)
      fail("scan outputs away from their reset state");
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  task automatic wait_cycles(input int count);
    repeat (count * CYCLE_TICKS) @(negedge clock);
  endtask

  task automatic wait_tick(input int target);
    do @(negedge clock); while (tick != target);
  endtask

  task automatic run_scan(input string name, input bit test, input bit late, input int steps,
                          input int cycles, input real start_e, input real step_e,
                          input int withdraw);
    int limit;
    $display("scan: %s", name);
    test_mode            = test;
    beam_on              = !test;
    threshold_setting_e  = SETTING_E;
    scan_test            = test;
    source_test          = test;
    source_late          = late;
    withdraw_step        = withdraw;
    level_start_e        = start_e;
    level_step_e         = step_e;
    scan_step_total      = steps;
    scan_cycles_per_step = cycles;
    expected_step        = 0;
    steps_closed         = 0;
    scan_steps           = 8'(steps);
    step_cycles          = 16'(cycles);
    applied_index        = -1;
    level_changes++;

    wait_cycles(1);
    wait_tick(37);
    scan_start = 1'b1;
    @(negedge clock);
    scan_start = 1'b0;
    @(negedge clock);
    if (scan_busy !== 1'b1)
      fail($sformatf("scan %s did not start", name));

    // the scan holds its mode against the input
    if (test) begin
      wait_cycles(steps * cycles / 3);
      test_mode = 1'b0;
      wait_cycles(3);
      test_mode = 1'b1;
    end

    limit = steps * (cycles + 12) * CYCLE_TICKS;
    while (scan_busy === 1'b1 && limit > 0) begin
      @(negedge clock);
      limit--;
    end
    if (scan_busy !== 1'b0)
      fail($sformatf("scan %s timed out", name));
    if (steps_closed != steps)
      fail($sformatf("scan %s closed %0d of %0d steps", name, steps_closed, steps));
    wait_cycles(2);
  endtask

  initial begin
    reset_n     = 1'b1;
    test_mode   = 1'b0;
    scan_start  = 1'b0;
    scan_steps  = 8'd0;
    step_cycles = 16'd0;

    // reset
    #20.0 reset_n = 1'b0;
    #130.0;
    check_reset_state();
    @(negedge clock);
    @(negedge clock);
    reset_n = 1'b1;

    // free-running cycles, test mode taken at the cycle start
    wait_cycles(2);
    wait_tick(50);
    test_mode = 1'b1;
    wait_cycles(2);
    wait_tick(30);
    test_mode = 1'b0;
    wait_cycles(3);

    // a start with no steps leaves the scan idle
    scan_steps = 8'd0;
    scan_start = 1'b1;
    @(negedge clock);
    scan_start = 1'b0;
    repeat (3) @(negedge clock);
    if (scan_busy !== 1'b0 || level_request !== 1'b0)
      fail("a scan of no steps started");

    run_scan("direct mode, source answers at once", 1'b0, 1'b0, 17, 100, 380.0, 15.0, -1);
    run_scan("test mode, source answers late",      1'b1, 1'b1, 17, 100, 370.0, 18.0, -1);
    run_scan("direct mode, ready withdrawn once",   1'b0, 1'b0, 3,  8,   470.0, 30.0, 1);
    run_scan("test mode, one cycle a step, late",   1'b1, 1'b1, 4,  1,   450.0, 40.0, -1);

    $display("ran %0d cycles", cycle);
    $display("failures = %0d", failures);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Time-out
  // ---------------------------------------------------------------------------

  initial begin
    #(6000.0 * CYCLE_TICKS * CLOCK_PERIOD_NS);
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
