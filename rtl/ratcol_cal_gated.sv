// ---------------------------------------------------------------------------
// ratcol_cal_gated.sv  trim search behind its kit clock gate
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ratcol_cal_gated (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [15:0] Q,
  output logic        CAL,
  output logic        CAL_DONE,
  output logic [79:0] T
);

  logic logic_clock;

  // Logic clock, gated off once calibration is done
  sky130_fd_sc_hd__dlclkp_1 XLCLK (
    .CLK  (CLK),
    .GATE (CAL),
    .GCLK (logic_clock)
  );

  ratcol_cal search (
    .CLK      (logic_clock),
    .RST_N    (RST_N),
    .Q        (Q),
    .CAL      (CAL),
    .CAL_DONE (CAL_DONE),
    .T        (T)
  );

endmodule
