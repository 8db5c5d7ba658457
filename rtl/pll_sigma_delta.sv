`timescale 1ps/1ps
module pll_sigma_delta #(
  parameter int DITHER_BITS = 10,
  parameter logic [7:0] RESET_FINE = 8'd128
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [23:0] code,
  input  logic        dither_en,
  input  logic [15:0] random,
  output logic [14:0] fine_t,
  output logic [3:0]  fine_b
);

  function automatic logic [14:0] thermometer(input logic [3:0] value);
    logic [14:0] bits;
    for (int k = 0; k < 15; k++)
      bits[k] = (value > 4'(k));
    return bits;
  endfunction

  logic [15:0] accum;
  logic [15:0] dither;
  logic [17:0] sum;
  logic [8:0]  fine_sum;
  logic [7:0]  fine_next;

  assign dither = dither_en ? 16'(random[DITHER_BITS-1:0]) : '0;

  // first-order error feedback on the 16-bit fraction
  assign sum = 18'(accum) + 18'(code[15:0]) + 18'(dither);

  // the carry can reach 2 when dither meets a full accumulator, so the sum saturates
  assign fine_sum  = 9'(code[23:16]) + 9'(sum[17:16]);
  assign fine_next = fine_sum[8] ? 8'd255 : fine_sum[7:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accum  <= '0;
      fine_t <= thermometer(RESET_FINE[7:4]);
      fine_b <= RESET_FINE[3:0];
    end else begin
      accum  <= load ? 16'd0 : sum[15:0];
      fine_t <= thermometer(fine_next[7:4]);
      fine_b <= fine_next[3:0];
    end
  end

endmodule
