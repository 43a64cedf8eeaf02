// ---------------------------------------------------------------------------
// ratcol_cal.sv  sense-amplifier offset trim search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ratcol_cal #(
  parameter int V = 3
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [15:0] Q,
  output logic        CAL,
  output logic        CAL_DONE,
  output logic [79:0] T
);

  localparam int COLUMNS    = 16;
  localparam int BITS       = 5;
  localparam int VOTE_WIDTH = $clog2(V + 1);

  typedef enum logic [1:0] {SETTLE, SEARCH, FINISH} state_t;

  state_t                  state;
  logic                    armed;
  logic [2:0]              trial;
  logic [VOTE_WIDTH-1:0]   vote;
  logic                    last_vote;

  assign last_vote = (vote == VOTE_WIDTH'(V - 1));

  // Parameter check
  if (V < 1 || V % 2 == 0 || 5 * V + 2 > 48) begin : bad_votes
    $error("ratcol_cal: V must be odd and give at most 48 cycles");
  end

  // Reset release, synchronised
  // The sequencer waits for one rising edge after RST_N rises, so the count of
  // rising edges up to CAL_DONE does not depend on the clock phase at release.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      armed <= 1'b0;
    else
      armed <= 1'b1;
  end

  // Sequencer
  // SETTLE drops the first decision after reset, and FINISH holds the last
  // code for one cycle with CAL still high, so the search takes 5V + 2 cycles.
  // CAL and CAL_DONE are flip-flop outputs rather than a state decode, to keep
  // glitches off the clock-gate enable and the precharge control.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state    <= SETTLE;
      trial    <= 3'd4;
      vote     <= '0;
      CAL      <= 1'b1;
      CAL_DONE <= 1'b0;
    end else if (armed && CAL) begin
      case (state)
        SETTLE: state <= SEARCH;
        SEARCH: begin
          if (last_vote) begin
            vote <= '0;
            if (trial == 3'd0)
              state <= FINISH;
            else
              trial <= trial - 3'd1;
          end else begin
            vote <= vote + 1'b1;
          end
        end
        FINISH: begin
          CAL      <= 1'b0;
          CAL_DONE <= 1'b1;
        end
        default: state <= SETTLE;
      endcase
    end
  end

  // Per-column vote and trim registers
  for (genvar column = 0; column < COLUMNS; column++) begin : columns
    logic [VOTE_WIDTH-1:0] ones;
    logic [VOTE_WIDTH-1:0] total;
    logic [BITS-1:0]       code;

    assign total = ones + VOTE_WIDTH'(Q[column]);
    assign T[BITS*column +: BITS] = code;

    always_ff @(negedge CLK or negedge RST_N) begin
      if (!RST_N) begin
        ones <= '0;
        code <= 5'd16;
      end else if (state == SEARCH) begin
        if (last_vote) begin
          ones <= '0;
          if (total > VOTE_WIDTH'(V / 2))
            code[trial] <= 1'b0;
          if (trial != 3'd0)
            code[trial - 3'd1] <= 1'b1;
        end else begin
          ones <= total;
        end
      end
    end
  end

endmodule
