// ---------------------------------------------------------------------------
// ratcol_model_run.sv  vector runner of the ratcol model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ratcol_model_run;

  localparam real PERIOD     = 10.0;
  localparam real FIRST_RISE = 5.0;
  localparam real Q_SAMPLE   = 0.2;    // before the next rising edge
  localparam int  WORDS      = 16;
  localparam int  COLUMNS    = 16;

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

  // ===========================================================================
  // Vectors
  // ===========================================================================
  int          line_rst_n [$];
  int          line_ce    [$];
  int          line_we    [$];
  int          line_addr  [$];
  logic [15:0] line_data  [$];

  function automatic bit is_bit(input string text);
    return text == "0" || text == "1";
  endfunction

  function automatic bit is_address(input string text);
    int value = 0;
    if (text.len() == 0 || text.len() > 2) return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] < "0" || text[i] > "9") return 1'b0;
      value = 10 * value + (text[i] - "0");
    end
    return value < WORDS;
  endfunction

  function automatic bit is_word(input string text);
    byte c;
    if (text.len() != 4) return 1'b0;
    for (int i = 0; i < 4; i++) begin
      c = text[i];
      if (!((c >= "0" && c <= "9") || (c >= "a" && c <= "f") || (c >= "A" && c <= "F"))) return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic load_vectors(input string path);
    integer      file;
    string       line, reset_text, enable_text, write_text, address_text, data_text, extra;
    int          count, number, value;
    logic [15:0] word;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ratcol_model_run: cannot open vector file %s", path);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      count = $sscanf(line, "%s %s %s %s %s %s", reset_text, enable_text, write_text, address_text,
                      data_text, extra);
      if (count <= 0) continue;
      if (count != 5 || !is_bit(reset_text) || !is_bit(enable_text) || !is_bit(write_text)
          || !is_address(address_text) || !is_word(data_text))
        $fatal(1, "ratcol_model_run: %s line %0d: expected 'rst_n ce we addr data_hex', got: %s",
               path, number, line);
      void'($sscanf(reset_text, "%d", value));   line_rst_n.push_back(value);
      void'($sscanf(enable_text, "%d", value));  line_ce.push_back(value);
      void'($sscanf(write_text, "%d", value));   line_we.push_back(value);
      void'($sscanf(address_text, "%d", value)); line_addr.push_back(value);
      void'($sscanf(data_text, "%h", word));     line_data.push_back(word);
    end
    $fclose(file);
    if (line_rst_n.size() == 0) $fatal(1, "ratcol_model_run: %s holds no vector", path);
  endtask

  // ===========================================================================
  // Clock and stimulus
  // ===========================================================================
  initial begin
    clk = 1'b0;
    #(FIRST_RISE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Line n goes on at the falling edge before rising edge n.
  initial begin
    string path;
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "ratcol_model_run: no vector file given (+vectors=PATH)");
    load_vectors(path);
    for (int n = 0; n < line_rst_n.size(); n++) begin
      if (n > 0) @(negedge clk);
      rst_n = line_rst_n[n];
      ce    = line_ce[n];
      we    = line_we[n];
      a     = line_addr[n];
      d     = line_data[n];
    end
    @(posedge clk);
    #(PERIOD - Q_SAMPLE);
    #(Q_SAMPLE);
    report();
    $finish(0);
  end

  // ===========================================================================
  // Read-back check against a shadow memory
  // ===========================================================================
  logic [15:0] shadow  [WORDS];
  bit          written [WORDS];
  int          edge_index;
  int          reads;
  int          read_errors;
  real         worst_access_ns;
  real         least_split_mv;

  initial begin
    edge_index      = 0;
    reads           = 0;
    read_errors     = 0;
    worst_access_ns = 0.0;
    least_split_mv  = 0.0;
    for (int i = 0; i < WORDS; i++) written[i] = 1'b0;
  end

  task automatic check_read(input int edge_number, input int address, input real access_ns,
                            input real split_mv);
    string expected;
    #(PERIOD - Q_SAMPLE);
    if (written[address]) begin
      expected = $sformatf("%h", shadow[address]);
      if (q !== shadow[address]) read_errors++;
    end else begin
      expected = "----";
    end
    $display("read %0d %0d %h %s %.6f %.6f", edge_number, address, q, expected, access_ns, split_mv);
  endtask

  always @(posedge clk) begin
    int  edge_number;
    int  address;
    edge_number = edge_index;
    edge_index++;
    address = a;
    if (cal_done === 1'b1 && ce === 1'b1) begin
      if (we === 1'b1) begin
        shadow[address]  = d;
        written[address] = 1'b1;
      end else if (we === 1'b0) begin
        #0;
        if (model.reads != reads + 1)
          $fatal(1, "ratcol_model_run: the model took no read at edge %0d", edge_number);
        if (reads == 0 || model.last_access_ns > worst_access_ns) worst_access_ns = model.last_access_ns;
        if (reads == 0 || model.last_split_mv < least_split_mv)   least_split_mv  = model.last_split_mv;
        reads++;
        check_read(edge_number, address, model.last_access_ns, model.last_split_mv);
      end
    end
  end

  // ===========================================================================
  // Figures
  // ===========================================================================
  task automatic report();
    string codes;
    codes = "";
    for (int k = 0; k < COLUMNS; k++)
      codes = {codes, $sformatf(" %0d", model.code(k))};
    $display("model_reads = %0d", reads);
    if (reads > 0) begin
      $display("model_access_ns = %.6f", worst_access_ns);
      $display("model_split_mv = %.6f", least_split_mv);
    end
    $display("model_read_errors = %0d", read_errors);
    if (model.cal_cycles >= 0)
      $display("model_cal_cycles = %0d", model.cal_cycles);
    $display("codes =%s", codes);
    if (model.power_from >= 0)
      $display("model_avg_mw = %.6f", model.avg_mw());
    $display("model_worst_residual_mv = %.6f", model.worst_residual_mv());
  endtask

endmodule
