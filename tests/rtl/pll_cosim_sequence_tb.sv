`timescale 1ps/1ps
module pll_cosim_sequence_tb;

  localparam time PERIOD = 6400;
  localparam int  CYCLES = 1200;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic [27:0] dout_default;
  logic [27:0] dout_loop;

  // the wrapper's defaults, and the gains and a preset of the transistor loop bench
  pll_logic_cosim default_gains (.din({early, rst_n, clk_ref}), .dout(dout_default));

  pll_logic_cosim #(
    .PRESET_COARSE (62), .PRESET_INTEG (7072589),
    .KP_ACQ_M (128), .KP_ACQ_E (5), .KI_ACQ_M (128), .KI_ACQ_E (-2),
    .KP_TRK_M (192), .KP_TRK_E (2), .KI_TRK_M (128), .KI_TRK_E (-3),
    .ACQ_UPDATES (16), .DITHER (1)
  ) loop_gains (.din({early, rst_n, clk_ref}), .dout(dout_loop));

  always #(PERIOD / 2) clk_ref = !clk_ref;

  // xorshift, so that the sequence does not depend on the simulator's generator
  logic [31:0] state = 32'h2545F491;

  function automatic logic [31:0] next_state(input logic [31:0] value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  // runs of each sign drive the rails and the gear shift, random stretches the rest
  function automatic logic decision(input int cycle, input logic [31:0] random);
    if (cycle < 150)
      return 1'b1;
    else if (cycle < 300)
      return random[7:0] < 8'd90;
    else if (cycle < 600)
      return 1'b0;
    else if (cycle < 900)
      return random[7:0] < 8'd160;
    else
      return random[7:0] < 8'd128;
  endfunction

  initial begin
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk_ref);
      $display("%0d %h %h", cycle, dout_default, dout_loop);
      state = next_state(state);
      early = decision(cycle, state);
    end
    $finish;
  end

endmodule
