// previous revision of pll_pi_filter, kept as the reference for the bit-for-bit testbench
`timescale 1ps/1ps
module pll_pi_filter_reference #(
  parameter logic [23:0] RESET_INTEG = 24'h800000
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              early,
  input  logic [23:0]       preset_integ,
  input  logic [7:0]        kp_m,
  input  logic signed [3:0] kp_e,
  input  logic [7:0]        ki_m,
  input  logic signed [3:0] ki_e,
  output logic              update,
  output logic [23:0]       integ,
  output logic [23:0]       code,
  output logic              sat
);

  localparam logic [23:0] CODE_MAX = 24'hFF0000;

  // step of a pair of equal decisions in units of 2^-16 lsb, m * 2^(e + 9)
  function automatic logic [23:0] pair_step(input logic [7:0] m, input logic signed [3:0] e);
    logic [4:0] shift;
    shift = 5'(signed'({e[3], e}) + 5'sd9);
    return 24'(m) << shift;
  endfunction

  function automatic logic signed [26:0] apply(input logic signed [26:0] base, input logic [23:0] step,
                                               input logic up, input logic down);
    if (up)
      return base + 27'(step);
    else if (down)
      return base - 27'(step);
    else
      return base;
  endfunction

  function automatic logic [23:0] clamp(input logic signed [26:0] value);
    if (value < 0)
      return '0;
    else if (value > 27'(CODE_MAX))
      return CODE_MAX;
    else
      return value[23:0];
  endfunction

  logic                first;
  logic                second;
  logic                up;
  logic                down;
  logic signed [26:0]  integ_sum;
  logic [23:0]         integ_next;
  logic signed [26:0]  code_sum;
  logic [23:0]         code_next;

  assign update = second;

  // pair of decisions
  assign up   = first && early;
  assign down = !first && !early;

  // integral then proportional path
  assign integ_sum  = apply(27'(integ), pair_step(ki_m, ki_e), up, down);
  assign integ_next = clamp(integ_sum);
  assign code_sum   = apply(27'(integ_next), pair_step(kp_m, kp_e), up, down);
  assign code_next  = clamp(code_sum);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= 1'b0;
      second <= 1'b0;
      integ  <= RESET_INTEG;
      code   <= RESET_INTEG;
      sat    <= 1'b0;
    end else if (load) begin
      first  <= 1'b0;
      second <= 1'b0;
      integ  <= clamp(27'(preset_integ));
      code   <= clamp(27'(preset_integ));
      sat    <= (preset_integ > CODE_MAX);
    end else begin
      second <= !second;
      if (!second) begin
        first <= early;
      end else begin
        integ <= integ_next;
        code  <= code_next;
        sat   <= (code_sum != 27'(code_next));
      end
    end
  end

endmodule
