// ---------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the model and calibration logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  localparam int  V            = 3;
  localparam int  CYCLES       = 5 * V + 2;
  localparam int  CYCLE_LIMIT  = 48;
  localparam int  WORDS        = 16;
  localparam int  COLUMNS      = 16;
  localparam real PERIOD       = 10.0;
  localparam real Q_SAMPLE     = 0.2;    // before the next rising edge
  localparam real NOISE_SIGMAS = 4.0;
  localparam real RESET_AT     = 1.0;    // after the rising edge of the write it cuts
  localparam logic [15:0] MASK = 16'hFFFF;

  typedef enum {QUIET, HELD, TOGGLING} activity_t;

  logic        clk;
  logic        rst_n;
  logic        ce;
  logic        we;
  logic [3:0]  a;
  logic [15:0] d;
  wire  [15:0] q;
  wire         cal_done;

  ratcol_model model (
    .CLK      (clk),
    .RST_N    (rst_n),
    .CE       (ce),
    .WE       (we),
    .A        (a),
    .D        (d),
    .Q        (q),
    .CAL_DONE (cal_done)
  );

  int     passed;
  int     failed;
  int     worst_cycles;
  integer stimulus_seed = 7;
  int     calibrations;
  int     sense_index;
  int     injected;

  // ===========================================================================
  // Checks
  // ===========================================================================
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic int code_of(input int column);
    return int'(model.trim[5 * column +: 5]);
  endfunction

  // Expected code
  // With the trim convention of the model the search keeps the largest code
  // whose decision is 0, floor(16 - offset / step) clamped to 0..31. The one
  // decision that noise can turn is the one taken at the code n nearest to
  // 16 - offset / step, so where that point lies within NOISE_SIGMAS rms of
  // n the code may be n or n - 1; elsewhere it must be exact.
  function automatic bit code_allowed(input int column, input int code);
    real position, distance;
    int  ideal, nearest;
    position = 16.0 - model.offset_mv[column] / model.step_mv[column];
    ideal    = int'($floor(position));
    nearest  = int'($floor(position + 0.5));
    if (ideal < 0)  ideal = 0;
    if (ideal > 31) ideal = 31;
    distance = (position - nearest) * model.step_mv[column];
    if (distance < 0.0) distance = -distance;
    if (distance <= NOISE_SIGMAS * model.noise_mv && nearest >= 1 && nearest <= 31)
      return code == nearest || code == nearest - 1;
    return code == ideal;
  endfunction

  task automatic check_codes(input string run);
    for (int k = 0; k < COLUMNS; k++)
      check(code_allowed(k, code_of(k)),
            $sformatf("%s column %0d: code %0d for offset %.2f mV and step %.2f mV", run, k, code_of(k),
                      model.offset_mv[k], model.step_mv[k]));
  endtask

  task automatic check_reset_state(input string run);
    check(cal_done === 1'b0 && model.cal === 1'b1, $sformatf("%s: CAL_DONE or CAL wrong in reset", run));
    for (int k = 0; k < COLUMNS; k++)
      check(code_of(k) == 16, $sformatf("%s column %0d: code %0d in reset", run, k, code_of(k)));
  endtask

  // ===========================================================================
  // Clock and cycles
  // ===========================================================================
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  logic [15:0] expected_word;
  bit          expecting;
  string       expected_what;

  task automatic step(input logic enable, input logic write, input logic [3:0] address,
                      input logic [15:0] data);
    @(negedge clk);
    ce        = enable;
    we        = write;
    a         = address;
    d         = data;
    expecting = 1'b0;
    @(posedge clk);
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    step(1'b1, 1'b1, address, data);
  endtask

  task automatic read_word(input logic [3:0] address, input logic [15:0] expected, input string what);
    @(negedge clk);
    ce            = 1'b1;
    we            = 1'b0;
    a             = address;
    d             = $random(stimulus_seed);
    expecting     = 1'b1;
    expected_word = expected;
    expected_what = what;
    @(posedge clk);
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) step(1'b0, 1'b0, 4'd0, 16'h0000);
  endtask

  // Q is sampled as the transistor bench samples it, just before the next
  // rising edge.
  always @(posedge clk) begin
    logic [15:0] word;
    string       what;
    if (expecting) begin
      word = expected_word;
      what = expected_what;
      #(PERIOD - Q_SAMPLE);
      check(q === word, $sformatf("%s: read %h, expected %h", what, q, word));
    end
  end

  // ===========================================================================
  // Wrong decisions
  // ===========================================================================
  // In every calibration each column returns one wrong decision per trial
  // bit, at vote position (column + calibration) mod V, so every position is
  // hit in every column over the run and the majority must outvote each one.
  // The first rising edge after release is the settle cycle. The flip lands
  // between the model's decision and the falling edge that takes it.
  function automatic int wrong_vote(input int column);
    return (column + calibrations) % V;
  endfunction

  always @(posedge clk) begin
    int index, vote;
    if (sense_index >= 0) begin
      index = sense_index;
      sense_index++;
      if (index >= 1 && index <= 5 * V) begin
        vote = (index - 1) % V;
        #((model.t_clk_ns + model.t_timer_ns + PERIOD / 2) / 2);
        for (int k = 0; k < COLUMNS; k++)
          if (wrong_vote(k) == vote) begin
            model.decisions[k] = ~model.decisions[k];
            injected++;
          end
      end
    end
  end

  // ===========================================================================
  // Calibration
  // ===========================================================================
  // Drives CE, WE, A and D at every falling edge until CAL_DONE; HELD keeps a
  // write of word 5 on, TOGGLING changes every input each cycle.
  task automatic drive_during_calibration(input activity_t activity);
    logic [15:0] data;
    data = $random(stimulus_seed);
    while (cal_done !== 1'b1) begin
      @(negedge clk or posedge cal_done);
      if (cal_done === 1'b1) break;
      case (activity)
        QUIET:    begin ce = 1'b0; we = 1'b0; a = 4'd0; d = 16'h0000; end
        HELD:     begin ce = 1'b1; we = 1'b1; a = 4'd5; d = data; end
        TOGGLING: begin
          ce = $random(stimulus_seed);
          we = $random(stimulus_seed);
          a  = $random(stimulus_seed);
          d  = $random(stimulus_seed);
        end
      endcase
    end
  endtask

  task automatic count_to_done(input string run, output int edges);
    edges = 0;
    while (cal_done !== 1'b1 && edges <= CYCLE_LIMIT + 4) begin
      @(posedge clk or posedge cal_done);
      if (cal_done !== 1'b1) edges++;
    end
  endtask

  // Releases RST_N release_phase after a rising edge and follows the search
  // to CAL_DONE.
  task automatic calibrate(input string run, input real release_phase, input activity_t activity);
    int edges, injected_before;
    @(posedge clk);
    #(release_phase);
    injected_before = injected;
    sense_index     = 0;
    rst_n           = 1'b1;
    fork
      count_to_done(run, edges);
      drive_during_calibration(activity);
    join
    sense_index = -1;
    calibrations++;

    // CAL_DONE rises on a falling edge, where the next edge's inputs go on
    ce = 1'b0;
    we = 1'b0;
    #0.1;

    if (edges > worst_cycles) worst_cycles = edges;
    check(cal_done === 1'b1, $sformatf("%s: CAL_DONE never rose", run));
    check(edges <= CYCLE_LIMIT, $sformatf("%s: %0d cycles, limit %0d", run, edges, CYCLE_LIMIT));
    check(edges == CYCLES, $sformatf("%s: %0d cycles from reset release, expected %0d", run, edges, CYCLES));
    check(model.cal === 1'b0, $sformatf("%s: CAL still high after CAL_DONE", run));
    check(model.cal_cycles == edges,
          $sformatf("%s: the model counted %0d cycles, the bench %0d", run, model.cal_cycles, edges));
    check(injected - injected_before == 5 * COLUMNS,
          $sformatf("%s: %0d wrong decisions injected, expected %0d", run, injected - injected_before,
                    5 * COLUMNS));
    check_codes(run);
  endtask

  task automatic reset(input string run);
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #0.1;
    check_reset_state(run);
    repeat (2) @(posedge clk);
  endtask

  // ===========================================================================
  // Patterns
  // ===========================================================================
  function automatic logic [15:0] checkerboard_word(input int address);
    return ((address >> 1) + (address & 1)) % 2 ? MASK : 16'h0000;
  endfunction

  logic [15:0] words [WORDS];

  task automatic write_then_read(input string name);
    for (int address = 0; address < WORDS; address++)
      write_word(address, words[address]);
    for (int address = 0; address < WORDS; address++)
      read_word(address, words[address], $sformatf("%s word %0d", name, address));
    idle(1);
  endtask

  task automatic patterns();
    for (int address = 0; address < WORDS; address++) words[address] = checkerboard_word(address);
    write_then_read("checkerboard");
    for (int address = 0; address < WORDS; address++) words[address] = checkerboard_word(address) ^ MASK;
    write_then_read("inverse");
    for (int address = 0; address < WORDS; address++) words[address] = 16'h0001 << address;
    write_then_read("walking one");
  endtask

  // Every word read back against the last pattern written
  task automatic read_all(input string name);
    for (int address = 0; address < WORDS; address++)
      read_word(address, words[address], $sformatf("%s word %0d", name, address));
    idle(1);
  endtask

  // ===========================================================================
  // Reset in the middle of a write
  // ===========================================================================
  // Word 15 holds the inverse of the new word, so a mixed word shows.
  task automatic reset_in_write(input string run, input real reset_at, input bit may_land);
    logic [15:0] old_word, new_word, word;
    old_word = 16'h3C5A;
    new_word = ~old_word;
    write_word(4'd15, old_word);
    idle(1);

    @(negedge clk);
    ce = 1'b1;
    we = 1'b1;
    a  = 4'd15;
    d  = new_word;
    expecting = 1'b0;
    if (reset_at < 0.0) begin
      #(PERIOD / 2 + reset_at);
      rst_n = 1'b0;
      @(posedge clk);
    end else begin
      @(posedge clk);
      #(reset_at);
      rst_n = 1'b0;
    end
    repeat (2) @(posedge clk);
    calibrate($sformatf("%s, recalibration", run), 2.0, QUIET);

    step(1'b1, 1'b0, 4'd15, 16'h0000);
    #(PERIOD - Q_SAMPLE);
    word = q;
    if (may_land)
      check(word === new_word || word === old_word, $sformatf("%s: word 15 reads %h, a mixed word", run, word));
    else
      check(word === old_word, $sformatf("%s: word 15 reads %h, expected %h kept", run, word, old_word));
    idle(1);
  endtask

  // ===========================================================================
  // Sequence
  // ===========================================================================
  initial begin
    passed       = 0;
    failed       = 0;
    worst_cycles = 0;
    calibrations = 0;
    sense_index  = -1;
    injected     = 0;
    expecting    = 1'b0;
    ce           = 1'b0;
    we           = 1'b0;
    a            = 4'd0;
    d            = 16'h0000;
    rst_n        = 1'bx;
    #0.3 rst_n = 1'b0;
    #0.2 check_reset_state("power-up reset");
    repeat (2) @(posedge clk);

    // Quiet calibration, then the three patterns
    calibrate("first calibration", 6.0, QUIET);
    idle(2);
    patterns();

    // CE and WE held, then toggling, through a recalibration
    reset("reset before held inputs");
    calibrate("calibration under a held write", 3.0, HELD);
    read_all("held write during calibration");
    reset("reset before toggling inputs");
    calibrate("calibration under toggling inputs", 7.5, TOGGLING);
    read_all("toggling inputs during calibration");

    // Reset in mid-calibration
    reset("reset before a cut calibration");
    @(posedge clk);
    #2.0 rst_n = 1'b1;
    repeat (CYCLES / 2) @(posedge clk);
    check(model.cal === 1'b1 && cal_done === 1'b0, "cut calibration: search not under way");
    #2.5 rst_n = 1'b0;
    #0.1 check_reset_state("reset in mid-calibration");
    repeat (2) @(posedge clk);
    calibrate("restart after mid-calibration reset", 4.0, TOGGLING);
    read_all("after the cut calibration");

    // Reset in a write: in the high phase the write finishes or is kept out
    // whole; in the low phase before its edge it never lands.
    reset_in_write("reset 1 ns into a write", RESET_AT, 1'b1);
    reset_in_write("reset 3 ns into a write", 3.0, 1'b1);
    reset_in_write("reset 1 ns before the edge of a write", -1.0, 1'b0);
    patterns();

    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $display("cal_cycles = %0d", worst_cycles);
    $finish(0);
  end

  // Watchdog
  initial begin
    #(PERIOD * 3000);
    $display("FAIL: watchdog expired");
    $display("failures = %0d", failed + 1);
    $display("cal_cycles = %0d", worst_cycles > CYCLE_LIMIT ? worst_cycles : CYCLE_LIMIT + 1);
    $finish(0);
  end

endmodule
