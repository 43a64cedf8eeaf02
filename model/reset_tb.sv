// ---------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of the model and logic after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD   = 10.0;
  localparam real SAMPLE   = 0.5;
  localparam real Q_SAMPLE = 0.2;    // before the next rising edge
  localparam int  COLUMNS  = 16;
  localparam int  OUTPUTS  = 3 + 5 * COLUMNS + COLUMNS;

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

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // ===========================================================================
  // Sampling
  // ===========================================================================
  // Every output bit is sampled each SAMPLE ns once reset has been asserted.
  // Q counts only from the end of the first read after CAL_DONE to the next
  // reset, since it is undefined until then.
  bit checking;
  bit q_defined;
  bit unknown [OUTPUTS];
  int samples;

  function automatic bit is_unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  task automatic mark(input int index, input logic value, input string name);
    if (is_unknown(value) && !unknown[index]) begin
      unknown[index] = 1'b1;
      $display("UNKNOWN at %.3f ns: %s", $realtime, name);
    end
  endtask

  initial begin
    for (int i = 0; i < OUTPUTS; i++) unknown[i] = 1'b0;
    samples = 0;
    wait (checking);
    forever begin
      samples++;
      mark(0, model.calibration.CAL, "ratcol_cal CAL");
      mark(1, model.calibration.CAL_DONE, "ratcol_cal CAL_DONE");
      mark(2, cal_done, "model CAL_DONE");
      for (int i = 0; i < 5 * COLUMNS; i++)
        mark(3 + i, model.calibration.T[i], $sformatf("ratcol_cal T[%0d]", i));
      if (q_defined)
        for (int i = 0; i < COLUMNS; i++)
          mark(3 + 5 * COLUMNS + i, q[i], $sformatf("model Q[%0d]", i));
      #(SAMPLE);
    end
  end

  always @(negedge rst_n) q_defined = 1'b0;

  // ===========================================================================
  // Stimulus
  // ===========================================================================
  task automatic operate(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
    @(negedge clk);
    ce = enable;
    we = write;
    a  = address;
    d  = data;
    @(posedge clk);
  endtask

  task automatic wait_done();
    int edges = 0;
    while (cal_done !== 1'b1 && edges < 60) begin
      @(posedge clk);
      edges++;
    end
  endtask

  // Inputs other than RST_N stay unknown through reset and calibration,
  // where they are to be ignored.
  initial begin
    int total;
    q_defined = 1'b0;
    checking  = 1'b0;
    rst_n     = 1'bx;
    ce        = 1'bx;
    we        = 1'bx;
    a         = 'x;
    d         = 'x;

    #0.3 rst_n = 1'b0;
    #0.1 checking = 1'b1;
    repeat (3) @(posedge clk);
    #2.0 rst_n = 1'b1;
    wait_done();

    operate(1'b1, 1'b1, 4'd6, 16'hA5C3);
    operate(1'b1, 1'b0, 4'd6, 16'h0000);
    #(PERIOD - Q_SAMPLE) q_defined = 1'b1;
    operate(1'b0, 1'b0, 4'd0, 16'h0000);
    repeat (3) @(posedge clk);

    // Reset again with unknown inputs, mid-operation
    @(negedge clk);
    ce = 1'bx;
    we = 1'bx;
    a  = 'x;
    d  = 'x;
    #1.0 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #6.0 rst_n = 1'b1;
    wait_done();
    operate(1'b1, 1'b0, 4'd6, 16'h0000);
    #(PERIOD - Q_SAMPLE) q_defined = 1'b1;
    operate(1'b0, 1'b0, 4'd0, 16'h0000);
    repeat (3) @(posedge clk);

    total = 0;
    for (int i = 0; i < OUTPUTS; i++) total += unknown[i];
    if (cal_done !== 1'b1 || samples < 100) begin
      $display("FAIL: calibration did not finish or too few samples (%0d)", samples);
      total = OUTPUTS;
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", total);
    $finish(0);
  end

  initial begin
    #(PERIOD * 500);
    $display("FAIL: watchdog expired");
    $display("unknown_outputs = %0d", OUTPUTS);
    $finish(0);
  end

endmodule
