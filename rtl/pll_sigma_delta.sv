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
  logic [7:0]  fine_next [3];
  logic [14:0] high_next [3];
  logic [2:0]  high_moves;
  logic [1:0]  carry;
  logic        high_clk;

  assign dither = dither_en ? 16'(random[DITHER_BITS-1:0]) : '0;

  // first-order error feedback on the 16-bit fraction
  // The code's fraction is added to the accumulator first and the dither then to the low bits
  // alone, whose carry reaches the top through an all-ones test of the bits between. That keeps
  // the dither word, which the LFSR picks by its phase, off a 16-bit carry chain into the
  // thermometer's gate and the accumulator.
  (* keep *) logic [16:0]          base;
  (* keep *) logic [DITHER_BITS:0] low_sum;
  logic                            high_carry;

  assign base       = 17'(accum) + 17'(code[15:0]);
  assign low_sum    = (DITHER_BITS+1)'(base[DITHER_BITS-1:0]) + (DITHER_BITS+1)'(dither[DITHER_BITS-1:0]);
  assign high_carry = low_sum[DITHER_BITS] && (&base[15:DITHER_BITS]);

  assign sum[DITHER_BITS-1:0] = low_sum[DITHER_BITS-1:0];
  assign sum[15:DITHER_BITS]  = base[15:DITHER_BITS] + (16-DITHER_BITS)'(low_sum[DITHER_BITS]);
  assign sum[17:16]           = 2'(base[16]) + 2'(high_carry);
  assign carry                = sum[17:16];

  // The carry can reach 2 when dither meets a full accumulator, so the sum saturates. The fine
  // code is formed for every carry from the code alone, which changes once a pair, and the carry
  // only selects.
  function automatic logic [7:0] raised(input logic [7:0] value, input logic [1:0] step);
    logic [8:0] total;
    total = 9'(value) + 9'(step);
    return total[8] ? 8'd255 : total[7:0];
  endfunction

  for (genvar k = 0; k < 3; k++) begin : candidate
    assign fine_next[k]  = raised(code[23:16], 2'(k));
    assign high_next[k]  = thermometer(fine_next[k][7:4]);
    assign high_moves[k] = (high_next[k] != fine_t);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accum  <= '0;
      fine_b <= RESET_FINE[3:0];
    end else begin
      accum  <= load ? 16'd0 : sum[15:0];
      fine_b <= fine_next[carry][3:0];
    end
  end

  // the thermometer is clocked only when its value moves
  pll_clock_gate high_gate (
    .clk       (clk),
    .enable    (high_moves[carry]),
    .gated_clk (high_clk)
  );

  always_ff @(posedge high_clk or negedge rst_n) begin
    if (!rst_n)
      fine_t <= thermometer(RESET_FINE[7:4]);
    else
      fine_t <= high_next[carry];
  end

endmodule
