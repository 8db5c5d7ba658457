`timescale 1ps/1ps
module logic_step_tb #(
  parameter int PRESET_COARSE = 64, parameter int PRESET_INTEG = 128 << 16,
  parameter int KP_ACQ_M = 128, KP_ACQ_E = 5, KI_ACQ_M = 128, KI_ACQ_E = -1,
  parameter int KP_TRK_M = 9, KP_TRK_E = 0, KI_TRK_M = 36, KI_TRK_E = -8,
  parameter int ACQ_UPDATES = 64, parameter int DITHER = 1
);

  // one reference edge a line on stdin ("early rst_n"), the 28 code bits printed msb first after it
  // the edge comes 1 ps after early and rst_n, as the input bridges put it in d_cosim

  localparam int STDIN = 32'h8000_0000;
  localparam int HALF = 3200;

  // inputs start unknown and then fall, so that the asynchronous reset sees an edge, as in d_cosim
  logic ref_clk = 1'bx;
  logic rst_n = 1'bx;
  logic early = 1'bx;
  wire [27:0] dout;
  string line;
  int early_in, rst_in, fields;

  pll_logic_cosim #(
    .PRESET_COARSE (PRESET_COARSE), .PRESET_INTEG (PRESET_INTEG),
    .KP_ACQ_M (KP_ACQ_M), .KP_ACQ_E (KP_ACQ_E), .KI_ACQ_M (KI_ACQ_M), .KI_ACQ_E (KI_ACQ_E),
    .KP_TRK_M (KP_TRK_M), .KP_TRK_E (KP_TRK_E), .KI_TRK_M (KI_TRK_M), .KI_TRK_E (KI_TRK_E),
    .ACQ_UPDATES (ACQ_UPDATES), .DITHER (DITHER)
  ) logic_core (.din ({early, rst_n, ref_clk}), .dout (dout));

  initial begin
    #1 {early, rst_n, ref_clk} = 3'b000;
    #(HALF - 1);
    $display("codes %b", dout);
    $fflush();
    while ($fgets(line, STDIN) > 0) begin
      fields = $sscanf(line, "%d %d", early_in, rst_in);
      if (fields != 2 || early_in > 1 || rst_in > 1 || early_in < 0 || rst_in < 0) begin
        $display("error: unread line '%s'", line);
        $fflush();
        $finish;
      end
      early = early_in[0];
      rst_n = rst_in[0];
      #1 ref_clk = 1'b1;
      #(HALF - 1);
      $display("codes %b", dout);
      $fflush();
      ref_clk = 1'b0;
      #HALF;
    end
    $finish;
  end

endmodule
