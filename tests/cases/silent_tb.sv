// ---------------------------------------------------------------------------
// silent_tb.sv  bench that ends without printing its figures
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module silent_tb;
  initial begin
    #1;
    $display("checks = 0");
    $finish(0);
  end
endmodule
