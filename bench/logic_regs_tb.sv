`timescale 1ps/1ps
module logic_regs_tb;

  localparam time PERIOD = 6400;
  localparam int  WRITABLE = 37;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        early = 1'b0;
  logic        div_count = 1'b0;
  logic [3:0]  st = 4'b0000;
  logic        tspc = 1'b0;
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

  pll_top dut (.*);

  logic [48:0] outputs;
  assign outputs = {reg_rdata, coarse, fine_t, fine_b, div_rst, bias_en, itail_trim, pd_trim, lock, fail};

  // reset values of the register table
  function automatic logic [7:0] table_value(input int address);
    case (address)
      0: return 8'h39;   1: return 8'd64;   2: return 8'd128;  3: return 8'd0;
      4: return 8'd32;   5: return 8'd255;  6: return 8'd12;   7: return 8'd9;
      8: return 8'd128;  9: return 8'h05;   10: return 8'd128; 11: return 8'h0C;
      12: return 8'd128; 13: return 8'h05;  14: return 8'd64;  15: return 8'h01;
      16: return 8'd40;   17: return 8'h00;  18: return 8'd40;   19: return 8'h0A;
      20: return 8'd78;   21: return 8'd104; 22: return 8'h80;  23: return 8'h06;
      24: return 8'd10;  25: return 8'd99;  26: return 8'd55;  27: return 8'd8;
      28: return 8'd12;  29: return 8'd24;  30: return 8'd128; 31: return 8'h26;
      32: return 8'hF9;  33: return 8'd14;  34: return 8'd4;   35: return 8'd255;
      36: return 8'h80;
      default: return 8'd0;
    endcase
  endfunction

  // field bits of the register table, the rest read as zero
  function automatic logic [7:0] table_mask(input int address);
    case (address)
      0: return 8'h3F;   1: return 8'h7F;   36: return 8'hF3;
      7, 9, 11, 13, 15, 17, 19, 33: return 8'h0F;
      default: return 8'hFF;
    endcase
  endfunction

  integer reset_failures = 0;
  integer reset_checks = 0;
  integer register_failures = 0;
  integer register_checks = 0;
  integer bias_failures = 0;
  integer bias_checks = 0;
  bit     clock_on = 1'b0;
  bit     watching = 1'b0;

  always #(PERIOD / 2) if (clock_on) clk_ref = !clk_ref;

  task automatic expect_known(input string when);
    reset_checks++;
    if ($isunknown(outputs)) begin
      reset_failures++;
      if (reset_failures <= 10)
        $display("unknown output at %0t ps (%s): %b", $time, when, outputs);
    end
  endtask

  task automatic expect_register(input string what, input logic [7:0] got, input logic [7:0] want);
    register_checks++;
    if (got !== want) begin
      register_failures++;
      if (register_failures <= 10)
        $display("%s: read %h, expected %h", what, got, want);
    end
  endtask

  task automatic write_register(input int address, input logic [7:0] value);
    @(negedge clk_ref);
    reg_addr  = 6'(address);
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input int address, output logic [7:0] value);
    @(negedge clk_ref);
    reg_addr = 6'(address);
    @(negedge clk_ref);
    value = reg_rdata;
  endtask

  // every change of an output after reset is known
  always @(outputs)
    if (watching) expect_known("output change");

  task automatic expect_bias(input string when, input logic want);
    bias_checks++;
    if (bias_en !== want) begin
      bias_failures++;
      $display("bias_en %b %s, expected %b", bias_en, when, want);
    end
  endtask

  // the bias falls only with reset or the enable bit, since each fall re-arms the start boost
  always @(negedge bias_en)
    if (watching && rst_n === 1'b1 && dut.enable === 1'b1) begin
      bias_failures++;
      $display("bias_en fell at %0t ps in state %0d", $time, dut.state);
    end

  // the analog inputs run as in the loop, a johnson counter on a 1.25 GHz clock
  logic [3:0] johnson = 4'b0000;
  bit         divider_on = 1'b0;

  always #400 if (divider_on) tspc = !tspc;

  always @(posedge tspc) begin
    johnson = {johnson[2:0], !johnson[3]};
    st <= #60 johnson;
    div_count <= #250 johnson[3];
  end

  initial begin
    logic [7:0] value;

    // asynchronous reset with no clock, from an unknown state
    #100 rst_n = 1'b0;
    #1;
    expect_known("reset without clock");
    watching = 1'b1;
    if (coarse !== 7'd16 || div_rst !== 1'b1 || bias_en !== 1'b0 || lock !== 1'b0 || fail !== 1'b0 ||
        pd_trim !== 4'd8 || itail_trim !== 2'd0) begin
      reset_failures++;
      $display("reset values: coarse %0d div_rst %b bias_en %b lock %b fail %b pd_trim %0d itail_trim %0d",
               coarse, div_rst, bias_en, lock, fail, pd_trim, itail_trim);
    end

    // release, then random decisions with the divider running
    // the bias stays off while reset is held and in RESET, and comes on with the start band
    clock_on = 1'b1;
    divider_on = 1'b1;
    repeat (4) @(posedge clk_ref);
    expect_bias("in reset with the reference running", 1'b0);
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk_ref);
      if (dut.state === 3'd0) expect_bias("in RESET", 1'b0);
      if (dut.state === 3'd1) break;
    end
    expect_bias("on entering BIAS_WAIT", 1'b1);
    bias_checks++;
    if (coarse !== 7'd16 || dut.sequence_integ !== 24'h800000) begin
      bias_failures++;
      $display("BIAS_WAIT starts on coarse %0d integrator %h, expected the start band 16 at mid-scale",
               coarse, dut.sequence_integ);
    end
    repeat (3000) begin
      @(negedge clk_ref) early = $urandom % 2;
      expect_known("running");
    end

    // reset in mid-run, then release on a clock edge
    @(posedge clk_ref) #(PERIOD / 4) rst_n = 1'b0;
    #1 expect_known("reset between edges");
    repeat (3) @(negedge clk_ref);
    @(posedge clk_ref) rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);

    // reset values
    for (int address = 0; address < WRITABLE; address++) begin
      read_register(address, value);
      expect_register($sformatf("reset value of %0d", address), value, table_value(address));
    end
    read_register(8'h35, value);
    expect_register("ref_lost after reset", value & 8'h08, 8'h00);

    // two patterns and ones through every writable register, enable kept low for the control register
    for (int address = 0; address < WRITABLE; address++) begin
      write_register(address, 8'hA4 ^ 8'(address));
      read_register(address, value);
      expect_register($sformatf("pattern A at %0d", address), value, (8'hA4 ^ 8'(address)) & table_mask(address));
      write_register(address, 8'h5A ^ 8'(address));
      read_register(address, value);
      expect_register($sformatf("pattern B at %0d", address), value, (8'h5A ^ 8'(address)) & table_mask(address));
      write_register(address, address == 0 ? 8'hFE : 8'hFF);
      read_register(address, value);
      expect_register($sformatf("ones at %0d", address), value, (address == 0 ? 8'hFE : 8'hFF) & table_mask(address));
    end

    // status is read-only and unused addresses read zero
    write_register(8'h00, 8'h00);
    repeat (4) @(negedge clk_ref);
    read_register(8'h30, value);
    expect_register("state with enable low", value & 8'h07, 8'h00);
    expect_bias("with enable low", 1'b0);
    write_register(8'h30, 8'hFF);
    read_register(8'h30, value);
    expect_register("status after a write", value & 8'h07, 8'h00);
    read_register(8'h31, value);
    expect_register("coarse status", value, {1'b0, coarse});
    for (int address = WRITABLE; address < 64; address++)
      if (address < 8'h30 || address > 8'h35) begin
        read_register(address, value);
        expect_register($sformatf("unused address %0d", address), value, 8'h00);
      end

    // calibration guard at 0x35 bit 1, set while a register holds a value the calibration cannot use
    write_register(16, 8'd40);
    write_register(31, 8'h26);
    write_register(34, 8'd4);
    write_register(35, 8'd255);
    read_register(8'h35, value);
    expect_register("flags with usable calibration settings", value, 8'h00);
    for (int k = 0; k < 8; k++) begin
      int address;
      logic [7:0] written, usable;
      case (k)
        0: begin address = 31; written = 8'h62; usable = 8'h26; end
        1: begin address = 31; written = 8'h66; usable = 8'h26; end
        2: begin address = 31; written = 8'h20; usable = 8'h26; end
        3: begin address = 34; written = 8'd0;  usable = 8'd4;  end
        4: begin address = 35; written = 8'd0;  usable = 8'd255; end
        5: begin address = 35; written = 8'd20; usable = 8'd255; end
        6: begin address = 34; written = 8'd100; usable = 8'd4; end
        default: begin address = 16; written = 8'd0; usable = 8'd40; end
      endcase
      write_register(address, written);
      read_register(8'h35, value);
      expect_register($sformatf("guard after writing %h to %0d", written, address), value, 8'h02);
      read_register(address, value);
      expect_register($sformatf("read back of %0d", address), value, written);
      write_register(address, usable);
      read_register(8'h35, value);
      expect_register($sformatf("guard after restoring %0d", address), value, 8'h00);
    end

    // reference stopped with the divider running: ref_lost at 0x35 bit 3 until the byte is written
    repeat (200) @(negedge clk_ref);
    read_register(8'h35, value);
    expect_register("ref_lost with the reference running", value & 8'h08, 8'h00);
    @(negedge clk_ref) clock_on = 1'b0;
    #1000000;
    register_checks++;
    if (lock !== 1'b0 || $isunknown(outputs)) begin
      register_failures++;
      $display("lock %b with the reference stopped", lock);
    end
    clock_on = 1'b1;
    repeat (20) @(negedge clk_ref);
    read_register(8'h35, value);
    expect_register("ref_lost after the reference returned", value & 8'h08, 8'h08);
    read_register(8'h35, value);
    expect_register("ref_lost read twice", value & 8'h08, 8'h08);
    write_register(8'h35, 8'h00);
    read_register(8'h35, value);
    expect_register("ref_lost after a write", value & 8'h08, 8'h00);
    repeat (200) @(negedge clk_ref);
    read_register(8'h35, value);
    expect_register("ref_lost with the reference running again", value & 8'h08, 8'h00);

    // reset while the reference is stopped and the watchdog has fired
    @(negedge clk_ref) clock_on = 1'b0;
    #1000000 rst_n = 1'b0;
    #1 expect_known("reset with the reference stopped");
    expect_bias("in reset with the reference stopped", 1'b0);
    #50000 rst_n = 1'b1;
    #50000 expect_bias("released with the reference stopped", 1'b0);
    rst_n = 1'b0;
    #1 clock_on = 1'b1;
    repeat (3) @(negedge clk_ref);
    @(posedge clk_ref) rst_n = 1'b1;
    repeat (200) @(negedge clk_ref);
    read_register(8'h35, value);
    expect_register("ref_lost after a reset during a stop", value & 8'h08, 8'h00);

    // trims reach their outputs
    write_register(36, 8'hB2);
    @(negedge clk_ref);
    register_checks++;
    if (itail_trim !== 2'b10 || pd_trim !== 4'hB) begin
      register_failures++;
      $display("trims %b %h after writing b2", itail_trim, pd_trim);
    end

    $display("reset_checks = %0d", reset_checks);
    $display("reset_failures = %0d", reset_failures);
    $display("register_checks = %0d", register_checks);
    $display("register_failures = %0d", register_failures);
    $display("bias_checks = %0d", bias_checks);
    $display("bias_failures = %0d", bias_failures);
    $finish;
  end

endmodule
