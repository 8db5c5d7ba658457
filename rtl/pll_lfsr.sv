`timescale 1ps/1ps
module pll_lfsr #(
  parameter logic [15:0] SEED = 16'hACE1
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] state
);

  // galois form of x^16 + x^14 + x^13 + x^11 + 1, maximal length
  function automatic logic [15:0] advance(input logic [15:0] value);
    return {1'b0, value[15:1]} ^ (value[0] ? 16'hB400 : 16'h0000);
  endfunction

  // The register moves four states on every fourth edge and the three states between are
  // formed from it, so that its flip-flops are clocked a quarter as often. The sequence is
  // the one of a register advanced on every edge.
  logic [15:0] held;
  logic [15:0] ahead [5];
  logic [1:0]  phase;
  logic        held_clk;

  assign ahead[0] = held;

  for (genvar k = 0; k < 4; k++) begin : step
    assign ahead[k+1] = advance(ahead[k]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      phase <= '0;
    else
      phase <= phase + 2'd1;
  end

  pll_clock_gate held_gate (
    .clk       (clk),
    .enable    (phase == 2'd3),
    .gated_clk (held_clk)
  );

  always_ff @(posedge held_clk or negedge rst_n) begin
    if (!rst_n)
      held <= SEED;
    else
      held <= ahead[4];
  end

  assign state = ahead[phase];

endmodule
