// ---------------------------------------------------------------------------
// ratcol_model.sv  real-number model of the ratcol macro
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ratcol_model (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  output logic        CAL_DONE
);

  localparam int  COLUMNS     = 16;
  localparam int  WORDS       = 16;
  localparam int  BITS        = 5;
  localparam int  SCALARS     = 10;
  localparam int  ENERGIES    = 4;
  localparam int  NAMES       = SCALARS + 2 * COLUMNS + ENERGIES;
  localparam int  NOISE_SCALE = 1000000;
  localparam real HALF_PERIOD = 5.0;
  localparam real LEAST_NET_V = 1.0e-6;

  // ===========================================================================
  // Parameters
  // ===========================================================================
  real vdd_v, t_clk_ns, t_dec_ns, t_timer_ns, i_cell_ua, c_dl_ff;
  real t0_ns, tau_ns, t_out_ns, noise_mv;
  real offset_mv [COLUMNS];
  real step_mv   [COLUMNS];
  real e_read_pj, e_write_pj, e_idle_pj, e_cal_pj;

  string names  [NAMES];
  real   least  [NAMES];
  real   most   [NAMES];
  real   values [NAMES];
  bit    seen   [NAMES];

  integer seed;
  int     power_from;
  bit     loaded;

  function automatic void declare(input int index, input string name, input real low, input real high);
    names[index] = name;
    least[index] = low;
    most[index]  = high;
    seen[index]  = 1'b0;
  endfunction

  // Ranges
  // t0 may come out slightly negative from a fit of the regeneration time,
  // and a negative trim step stands for a trim wired the wrong way round,
  // so both are accepted.
  function automatic void declare_all();
    declare(0, "vdd_v",      0.5,   3.0);
    declare(1, "t_clk_ns",   0.0,   HALF_PERIOD);
    declare(2, "t_dec_ns",   0.0,   HALF_PERIOD);
    declare(3, "t_timer_ns", 0.0,   HALF_PERIOD);
    declare(4, "i_cell_ua",  1e-3,  1000.0);
    declare(5, "c_dl_ff",    1e-3,  10000.0);
    declare(6, "t0_ns",      -1.0,  HALF_PERIOD);
    declare(7, "tau_ns",     1e-4,  2.0);
    declare(8, "t_out_ns",   0.0,   HALF_PERIOD);
    declare(9, "noise_mv",   0.0,   50.0);
    for (int k = 0; k < COLUMNS; k++) begin
      declare(SCALARS + k,           $sformatf("offset_mv_%0d", k), -500.0, 500.0);
      declare(SCALARS + COLUMNS + k, $sformatf("step_mv_%0d", k),   -100.0, 100.0);
    end
    declare(SCALARS + 2 * COLUMNS + 0, "e_read_pj",  0.0, 1000.0);
    declare(SCALARS + 2 * COLUMNS + 1, "e_write_pj", 0.0, 1000.0);
    declare(SCALARS + 2 * COLUMNS + 2, "e_idle_pj",  0.0, 1000.0);
    declare(SCALARS + 2 * COLUMNS + 3, "e_cal_pj",   0.0, 1000.0);
  endfunction

  // Number syntax
  // $sscanf reads a leading number and ignores what follows it, so each
  // value is checked character by character first.
  function automatic bit is_number(input string text);
    int  position = 0;
    int  digits   = 0;
    byte c;
    if (text.len() == 0) return 1'b0;
    c = text[0];
    if (c == "+" || c == "-") position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic string without_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  task automatic load_params(input string path);
    integer file;
    string  line, name, text, extra;
    int     count, number, index;
    real    value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ratcol_model: cannot open parameter file %s", path);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      count = $sscanf(without_comment(line), "%s %s %s", name, text, extra);
      if (count <= 0) continue;
      if (count != 2)
        $fatal(1, "ratcol_model: %s line %0d: expected 'name value'", path, number);

      index = -1;
      for (int i = 0; i < NAMES; i++)
        if (names[i] == name) index = i;
      if (index < 0)
        $fatal(1, "ratcol_model: %s line %0d: unknown parameter %s", path, number, name);
      if (seen[index])
        $fatal(1, "ratcol_model: %s line %0d: %s given twice", path, number, name);
      if (!is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "ratcol_model: %s line %0d: %s is not a number: %s", path, number, name, text);
      if (value < least[index] || value > most[index])
        $fatal(1, "ratcol_model: %s line %0d: %s = %g lies outside %g to %g",
               path, number, name, value, least[index], most[index]);
      values[index] = value;
      seen[index]   = 1'b1;
    end
    $fclose(file);

    for (int i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "ratcol_model: %s: parameter %s missing", path, names[i]);

    vdd_v      = values[0];
    t_clk_ns   = values[1];
    t_dec_ns   = values[2];
    t_timer_ns = values[3];
    i_cell_ua  = values[4];
    c_dl_ff    = values[5];
    t0_ns      = values[6];
    tau_ns     = values[7];
    t_out_ns   = values[8];
    noise_mv   = values[9];
    for (int k = 0; k < COLUMNS; k++) begin
      offset_mv[k] = values[SCALARS + k];
      step_mv[k]   = values[SCALARS + COLUMNS + k];
    end
    e_read_pj  = values[SCALARS + 2 * COLUMNS + 0];
    e_write_pj = values[SCALARS + 2 * COLUMNS + 1];
    e_idle_pj  = values[SCALARS + 2 * COLUMNS + 2];
    e_cal_pj   = values[SCALARS + 2 * COLUMNS + 3];

    // Calibration decisions must land in the high phase, before the logic
    // samples them on the falling edge.
    if (t_clk_ns + t_timer_ns >= HALF_PERIOD)
      $fatal(1, "ratcol_model: %s: t_clk_ns + t_timer_ns = %g ns leaves SAE outside the high phase",
             path, t_clk_ns + t_timer_ns);
  endtask

  initial begin
    string path;
    loaded = 1'b0;
    declare_all();
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ratcol_model: no parameter file given (+params=PATH)");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("power_from=%d", power_from))
      power_from = -1;
    load_params(path);
    loaded = 1'b1;
  end

  // ===========================================================================
  // Equations
  // ===========================================================================
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Split at SAE, held below the supply: the data lines cannot part further.
  function automatic real split_mv();
    real split;
    split = 1000.0 * i_cell_ua * (t_timer_ns - t_dec_ns) / c_dl_ff;
    if (split < 0.0)            split = 0.0;
    if (split > 1000.0 * vdd_v) split = 1000.0 * vdd_v;
    return split;
  endfunction

  // Regeneration from the net input, the residual taken against the split.
  // A column whose residual matches the split regenerates on what is left
  // of the wrong sign, floored at LEAST_NET_V.
  function automatic real regeneration_ns(input real split, input real residual);
    real net_v;
    net_v = magnitude(split - magnitude(residual)) / 1000.0;
    if (net_v < LEAST_NET_V) net_v = LEAST_NET_V;
    return t0_ns + tau_ns * $ln(vdd_v / net_v);
  endfunction

  // ===========================================================================
  // Calibration logic and amplifiers
  // ===========================================================================
  logic        cal;
  logic        cal_latched;
  logic        logic_clock;
  logic [15:0] decisions;
  logic [79:0] trim;

  always_latch begin
    if (!CLK)
      cal_latched = cal;
  end

  assign logic_clock = CLK & cal_latched;

  ratcol_cal #(.V(3)) calibration (
    .CLK      (logic_clock),
    .RST_N    (RST_N),
    .Q        (decisions),
    .CAL      (cal),
    .CAL_DONE (CAL_DONE),
    .T        (trim)
  );

  function automatic int code(input int column);
    return int'(trim[BITS * column +: BITS]);
  endfunction

  function automatic real residual_mv(input int column);
    return offset_mv[column] + step_mv[column] * (real'(code(column)) - 15.5);
  endfunction

  function automatic real worst_residual_mv();
    real worst = 0.0;
    for (int k = 0; k < COLUMNS; k++)
      if (magnitude(residual_mv(k)) > worst) worst = magnitude(residual_mv(k));
    return worst;
  endfunction

  // One decision, a fresh noise draw each time
  function automatic bit decide(input int column, input real input_mv, input bit cal_finger);
    real noise;
    noise = noise_mv * real'($dist_normal(seed, 0, NOISE_SCALE)) / NOISE_SCALE;
    return input_mv + offset_mv[column]
           + step_mv[column] * (real'(code(column)) - 16.0 + 0.5 - 0.5 * real'(cal_finger))
           + noise > 0.0;
  endfunction

  // The timer fires every amplifier once a cycle while CAL is high, with
  // both data lines at the precharge level.
  always @(posedge CLK) begin
    if (cal_latched === 1'b1) begin
      #(t_clk_ns + t_timer_ns);
      for (int k = 0; k < COLUMNS; k++)
        decisions[k] = decide(k, 0.0, cal === 1'b1);
    end
  end

  // ===========================================================================
  // Array, reads and writes
  // ===========================================================================
  logic [15:0] memory [WORDS];

  int  edges;
  int  reads;
  int  read_errors;
  real last_access_ns;
  real last_split_mv;
  real window_pj;
  int  window_cycles;
  real last_edge_ns;
  real period_ns;

  initial begin
    Q              = 'x;
    edges          = 0;
    reads          = 0;
    read_errors    = 0;
    window_pj      = 0.0;
    window_cycles  = 0;
    period_ns      = 0.0;
    last_edge_ns   = -1.0;
    last_access_ns = 0.0;
    last_split_mv  = 0.0;
  end

  task automatic read_word(input logic [3:0] address);
    logic [15:0] word;
    logic [15:0] output_word;
    real         split, worst_ns, regeneration;
    bit          stored, failed;

    word     = memory[address];
    split    = split_mv();
    worst_ns = 0.0;
    for (int k = 0; k < COLUMNS; k++) begin
      stored       = word[k];
      regeneration = regeneration_ns(split, residual_mv(k));
      failed       = (split <= magnitude(residual_mv(k)))
                     || (decide(k, stored ? split : -split, 1'b0) != stored);
      if (word[k] === 1'bx) begin
        output_word[k] = 1'bx;
      end else begin
        output_word[k] = failed ? ~stored : stored;
        read_errors   += failed;
      end
      if (regeneration > worst_ns) worst_ns = regeneration;
    end
    last_split_mv  = split;
    last_access_ns = t_clk_ns + t_timer_ns + worst_ns + t_out_ns;
    reads++;
    Q <= #(last_access_ns) output_word;
  endtask

  // The operation is decided by CAL as latched in the low phase, so a reset
  // after the rising edge lets a write in progress finish.
  always @(posedge CLK) begin
    real energy;

    if (last_edge_ns >= 0.0) period_ns = $realtime - last_edge_ns;
    last_edge_ns = $realtime;

    if (cal_latched !== 1'b0)
      energy = e_cal_pj;
    else if (CE === 1'b1 && WE === 1'b1)
      energy = e_write_pj;
    else if (CE === 1'b1 && WE === 1'b0)
      energy = e_read_pj;
    else
      energy = e_idle_pj;
    if (power_from >= 0 && edges >= power_from) begin
      window_pj     += energy;
      window_cycles += 1;
    end
    edges++;

    if (cal_latched === 1'b0 && CE === 1'b1) begin
      if (WE === 1'b1)
        memory[A] <= #(t_clk_ns + t_dec_ns) D;
      else if (WE === 1'b0)
        read_word(A);
    end
  end

  always @(negedge RST_N) Q <= 'x;

  function automatic real avg_mw();
    if (window_cycles == 0 || period_ns <= 0.0) return 0.0;
    return window_pj / (window_cycles * period_ns);
  endfunction

  // ===========================================================================
  // Calibration length
  // ===========================================================================
  // Rising edges strictly between the last RST_N release and CAL_DONE, as
  // the transistor bench counts them.
  int cal_cycles;
  int cal_edges;
  bit counting;

  initial begin
    cal_cycles = -1;
    cal_edges  = 0;
    counting   = 1'b0;
  end

  always @(posedge RST_N) begin
    cal_edges = 0;
    counting  = 1'b1;
  end

  always @(posedge CLK) if (counting) cal_edges++;

  always @(posedge CAL_DONE) begin
    if (counting) cal_cycles = cal_edges;
    counting = 1'b0;
  end

endmodule
