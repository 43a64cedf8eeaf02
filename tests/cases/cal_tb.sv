// ---------------------------------------------------------------------------
// cal_tb.sv  self-checking testbench of the trim search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_tb;

  parameter int V = 3;

  localparam int  COLUMNS    = 16;
  localparam int  CYCLES     = 5 * V + 2;
  localparam real PERIOD     = 10.0;
  localparam real OUTPUT_LAG = 0.8;

  // Comparator offsets in trim steps
  // Columns 6 and 7 lie beyond the range ends. Columns 13, 14 and 15 return
  // one wrong decision in every group of V, at votes 2, 1 and 0, which the
  // majority must outvote.
  real offset_first  [COLUMNS] = '{-15.3, -7.6, -0.2, 0.4, 3.5, 14.9, -16.0, 16.0,
                                     0.0, -1.0, 0.6, -11.2, 9.7, -3.9, 5.2, -6.3};
  real offset_second [COLUMNS] = '{12.2, -9.1, 7.3, -15.9, 1.5, -2.4, 15.7, -0.6,
                                    -13.3, 4.8, 0.9, -5.5, 10.4, 2.2, -8.7, 6.1};
  real offset [COLUMNS];
  int  flaky_vote [COLUMNS];

  logic        clk;
  logic        clock_enable;
  logic        gate_bypass;
  logic        gclk;
  logic        rst_n;
  logic [15:0] q;
  wire         cal;
  wire         cal_done;
  wire  [79:0] t;

  int passed;
  int failed;
  int seed = 20251;

  ratcol_cal #(.V(V)) dut (
    .CLK      (gclk),
    .RST_N    (rst_n),
    .Q        (q),
    .CAL      (cal),
    .CAL_DONE (cal_done),
    .T        (t)
  );

  // Checks
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic int code_of(input int column);
    return int'(t[5 * column +: 5]);
  endfunction

  // The search keeps the largest code whose decision is 0, which is
  // floor(15.5 + offset) clamped to 0..31, a residual within one step below.
  function automatic int expected_code(input real offset_steps);
    real level;
    level = $floor(15.5 + offset_steps);
    if (level < 0.0)  return 0;
    if (level > 31.0) return 31;
    return int'(level);
  endfunction

  // Clock and kit clock gate model
  // The gate latch is transparent while CLK is low, as in sky130_fd_sc_hd__dlclkp.
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  always_latch begin
    if (!clk)
      clock_enable = cal;
  end

  assign gclk = gate_bypass ? clk : (clk & clock_enable);

  // Edge bookkeeping
  int       edges_since_release;
  bit       counting;
  int       sense_index;
  int       code_at [COLUMNS][64];
  bit       decision_at [COLUMNS][64];

  always @(posedge clk) begin
    if (counting && !cal_done)
      edges_since_release++;
  end

  // Behavioural sense amplifiers
  // Each fires on the gated rising edge with the code present at that edge,
  // and Q settles 1 ns later. Edge 0 after release is the settle cycle, and
  // later edges are numbered by vote within each trim bit.
  logic [15:0] next_q;
  int          sensed_code;
  int          vote_index;
  bit          ideal;

  always @(posedge gclk) begin
    vote_index = (sense_index >= 1) ? (sense_index - 1) % V : -1;
    for (int column = 0; column < COLUMNS; column++) begin
      sensed_code    = code_of(column);
      ideal          = (real'(sensed_code) - 15.5 - offset[column]) > 0.0;
      next_q[column] = ideal ^ ((V >= 3) && (vote_index == flaky_vote[column]));
      if (counting && sense_index < 64) begin
        code_at[column][sense_index]     = sensed_code;
        decision_at[column][sense_index] = next_q[column];
      end
    end
    if (counting)
      sense_index++;
    q <= #1 next_q;
  end

  // Unknown outputs and trim timing
  // Outputs are sampled every 0.5 ns from the first reset onwards, so a
  // transient within one time step (CAL updated before T) is not counted.
  int  unknown_samples;
  int  samples;

  initial begin
    unknown_samples = 0;
    samples         = 0;
    #0.4;
    forever begin
      samples++;
      if ($isunknown(t) || $isunknown(cal) || $isunknown(cal_done)) begin
        unknown_samples++;
        if (unknown_samples <= 5)
          $display("FAIL at %.3f ns: unknown output", $realtime);
      end
      #0.5;
    end
  end

  always @(t or cal or cal_done) begin
    if (rst_n === 1'b1 && $realtime > 0.0)
      check(clk === 1'b0, "output changed while CLK was high");
  end

  // Search schedule against the recorded sense-enables
  task automatic check_schedule(input string run);
    for (int column = 0; column < COLUMNS; column++) begin
      int kept = 0;
      bit ok   = (code_at[column][0] == 16);
      for (int bit_index = 4; bit_index >= 0; bit_index--) begin
        int trial = kept | (1 << bit_index);
        int ones  = 0;
        for (int vote = 0; vote < V; vote++) begin
          int edge_index = 1 + (4 - bit_index) * V + vote;
          ok &= (code_at[column][edge_index] == trial);
          ones += decision_at[column][edge_index];
        end
        kept = (2 * ones > V) ? kept : trial;
      end
      ok &= (kept == code_of(column));
      check(ok, $sformatf("%s column %0d: trial codes do not follow the search", run, column));
    end
  endtask

  // One calibration from reset release
  task automatic calibrate(input string run, input real release_phase);
    counting            = 1'b0;
    edges_since_release = 0;
    sense_index         = 0;
    @(posedge clk);
    #(release_phase);
    rst_n    = 1'b1;
    counting = 1'b1;

    fork
      @(posedge cal_done);
      begin
        repeat (CYCLES + 4) @(posedge clk);
        check(1'b0, $sformatf("%s: CAL_DONE never rose", run));
      end
    join_any
    disable fork;
    counting = 1'b0;

    check(edges_since_release == CYCLES,
          $sformatf("%s: %0d rising edges from reset release to CAL_DONE, expected %0d",
                    run, edges_since_release, CYCLES));
    check(cal === 1'b0, $sformatf("%s: CAL did not fall with CAL_DONE", run));
    #OUTPUT_LAG;

    for (int column = 0; column < COLUMNS; column++) begin
      int expected = expected_code(offset[column]);
      check(code_of(column) == expected,
            $sformatf("%s column %0d: code %0d, expected %0d for offset %.2f",
                      run, column, code_of(column), expected, offset[column]));
    end
    check_schedule(run);
  endtask

  task automatic check_reset_state(input string run);
    for (int column = 0; column < COLUMNS; column++)
      check(code_of(column) == 16, $sformatf("%s column %0d: code not 16 in reset", run, column));
    check(cal === 1'b1 && cal_done === 1'b0, $sformatf("%s: CAL or CAL_DONE wrong in reset", run));
  endtask

  task automatic check_hold(input string run, input int cycles);
    logic [79:0] frozen = t;
    repeat (cycles) begin
      @(negedge clk);
      q = $random(seed);
      #1;
      check(t === frozen && cal === 1'b0 && cal_done === 1'b1,
            $sformatf("%s: outputs moved after CAL_DONE", run));
    end
  endtask

  // Stimulus
  initial begin
    passed       = 0;
    failed       = 0;
    gate_bypass  = 1'b0;
    q            = '0;
    for (int column = 0; column < COLUMNS; column++)
      flaky_vote[column] = -1;
    flaky_vote[13] = 2;
    flaky_vote[14] = 1;
    flaky_vote[15] = 0;
    for (int column = 0; column < COLUMNS; column++)
      offset[column] = offset_first[column];

    // Reset without a clock edge
    rst_n = 1'bx;
    #0.3 rst_n = 1'b0;
    #0.1 check_reset_state("reset before any edge");
    repeat (2) @(posedge clk);
    #3 check_reset_state("reset with clock");

    // Release in the low phase
    calibrate("release in low phase", 6.0);
    check_hold("gated hold", 20);
    gate_bypass = 1'b1;
    check_hold("ungated hold", 10);
    gate_bypass = 1'b0;

    // Release in the high phase
    #2.3 rst_n = 1'b0;
    #0.1 check_reset_state("second reset");
    repeat (3) @(posedge clk);
    calibrate("release in high phase", 1.7);

    // Reset in mid-calibration
    #4.1 rst_n = 1'b0;
    #0.1 check_reset_state("third reset");
    repeat (2) @(posedge clk);
    #6.0 rst_n = 1'b1;
    repeat (CYCLES - 3) @(posedge clk);
    check(cal === 1'b1 && t !== {16{5'd16}}, "mid-calibration: search not under way");
    #2.4 rst_n = 1'b0;
    #0.1 check_reset_state("reset in mid-calibration");
    for (int column = 0; column < COLUMNS; column++)
      offset[column] = offset_second[column];
    repeat (2) @(posedge clk);
    calibrate("restart after mid-calibration reset", 3.3);
    check_hold("hold after restart", 5);

    check(samples > 1000 && unknown_samples == 0,
          $sformatf("%0d of %0d output samples unknown", unknown_samples, samples));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Watchdog
  initial begin
    #(PERIOD * 400);
    $display("FAIL: watchdog expired");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
