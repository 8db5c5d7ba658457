`timescale 1ps/1ps
module pll_top_preset_tb;

  localparam time PERIOD = 6400;
  localparam int  CYCLES = 1500;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        early_wrapper = 1'b0;
  logic        early_top = 1'b0;
  logic        div_count = 1'b0;
  logic [27:0] dout;
  logic [5:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic [6:0]  coarse;
  logic [14:0] fine_t;
  logic [3:0]  fine_b;
  logic        div_rst, bias_en, lock, fail;
  logic [1:0]  itail_trim;
  logic [3:0]  pd_trim;

  // the wrapper's own gears without dither, and the product set to the same through its registers;
  // the preset has no bits below the register's 1/256 LSB
  pll_logic_cosim #(.PRESET_COARSE (62), .PRESET_INTEG (7072512), .DITHER (0)) wrapper (
    .din  ({early_wrapper, rst_n, clk_ref}),
    .dout (dout)
  );

  pll_top product (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .early      (early_top),
    .div_count  (div_count),
    .st         (4'b0000),
    .tspc       (1'b0),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .coarse     (coarse),
    .fine_t     (fine_t),
    .fine_b     (fine_b),
    .div_rst    (div_rst),
    .bias_en    (bias_en),
    .itail_trim (itail_trim),
    .pd_trim    (pd_trim),
    .lock       (lock),
    .fail       (fail)
  );

  always #(PERIOD / 2) clk_ref = !clk_ref;

  // div_clk at exactly 5.0 GHz / 32, a quarter period after clk_ref, so that the lock detector's
  // count meets its target and the product stays in ACQUIRE and TRACK like the wrapper
  initial begin
    #(PERIOD / 4);
    forever #(PERIOD / 2) div_count = !div_count;
  end

  task automatic write_register(input int address, input int value);
    @(negedge clk_ref);
    reg_addr  = 6'(address);
    reg_wdata = 8'(value);
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  // a fixed sequence with runs shorter than the loss-of-lock threshold
  function automatic logic decision(input int cycle);
    logic [31:0] value;
    value = 32'(cycle) * 32'h9E3779B1;
    value ^= value >> 15;
    value *= 32'h85EBCA77;
    value ^= value >> 13;
    if (cycle < 40)
      return 1'b1;
    return value[7:0] < ((cycle / 200) % 2 ? 8'd150 : 8'd110);
  endfunction

  // decisions from the first cycle out of the load in each
  int wrapper_cycle = -1;
  int top_cycle = -1;
  logic [27:0] wrapper_codes [CYCLES];
  logic [27:0] top_codes [CYCLES];

  always @(negedge clk_ref) begin
    if (wrapper_cycle >= 0 || (rst_n === 1'b1 && !wrapper.logic_core.load)) begin
      wrapper_cycle++;
      if (wrapper_cycle < CYCLES)
        wrapper_codes[wrapper_cycle] = dout;
      early_wrapper = decision(wrapper_cycle);
    end
    if (top_cycle >= 0 || (rst_n === 1'b1 && product.state == 3'd3 && !product.loop.load)) begin
      top_cycle++;
      if (top_cycle < CYCLES)
        top_codes[top_cycle] = {product.track, product.fine_sat, fine_b, fine_t, coarse};
      early_top = decision(top_cycle);
    end
  end

  integer differ = 0;

  initial begin
    #100 rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);

    // skip the search with the wrapper's presets, gains and single acquire gear
    write_register(1, 62);
    write_register(2, 7072512 >> 16);
    write_register(3, (7072512 >> 8) & 255);
    write_register(4, 0);
    write_register(5, 64);
    write_register(6, 0);
    write_register(12, 128);
    write_register(13, 5);
    write_register(14, 128);
    write_register(15, -1);
    write_register(16, 9);
    write_register(17, 0);
    write_register(18, 36);
    write_register(19, -8);
    write_register(0, 8'h07);

    wait (top_cycle >= CYCLES && wrapper_cycle >= CYCLES);
    for (int k = 0; k < CYCLES; k++)
      if (wrapper_codes[k] !== top_codes[k]) begin
        differ++;
        if (differ <= 5)
          $display("cycle %0d: wrapper %h, product %h", k, wrapper_codes[k], top_codes[k]);
      end
    $display("top_cycles = %0d", CYCLES);
    $display("top_differ = %0d", differ);
    $finish;
  end

endmodule
