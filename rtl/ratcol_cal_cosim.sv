// ---------------------------------------------------------------------------
// ratcol_cal_cosim.sv  trim search as a d_cosim top level
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The ivlng shim passes every port as one 32-bit word, so the 80 trim bits
// are split into ports of 32 bits at most. Listed in port order, the output
// bits read {CAL, CAL_DONE, T[79:0]} from the left, as one vector would.
module ratcol_cal_cosim #(
  parameter int V = 3
) (
  input  logic [17:0] DIN,
  output logic [1:0]  STATUS,
  output logic [31:0] T_UPPER,
  output logic [31:0] T_MIDDLE,
  output logic [15:0] T_LOWER
);

  logic [79:0] trim;

  ratcol_cal #(.V(V)) search (
    .CLK      (DIN[17]),
    .RST_N    (DIN[16]),
    .Q        (DIN[15:0]),
    .CAL      (STATUS[1]),
    .CAL_DONE (STATUS[0]),
    .T        (trim)
  );

  assign {T_UPPER, T_MIDDLE, T_LOWER} = trim;

endmodule
