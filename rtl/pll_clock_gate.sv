`timescale 1ps/1ps
module pll_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate_cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched <= enable;

  assign gated_clk = clk && enable_latched;
`endif

endmodule
