`timescale 1ps/1ps
module pll_filter_tb;

  localparam longint CODE_MAX = 255 << 16;
  localparam time    PERIOD   = 6400;

  logic              clk_ref = 1'b0;
  logic              rst_n;
  logic              early = 1'b0;
  logic              dither_en = 1'b0;
  logic [6:0]        preset_coarse;
  logic [23:0]       preset_integ;
  logic [7:0]        acq_updates;
  logic [7:0]        kp_acq_m, ki_acq_m, kp_trk_m, ki_trk_m;
  logic signed [3:0] kp_acq_e, ki_acq_e, kp_trk_e, ki_trk_e;
  logic [6:0]        coarse;
  logic [14:0]       fine_t;
  logic [3:0]        fine_b;
  logic              fine_sat;
  logic              track;

  // sequencer inputs at rest, as in the cosimulation wrapper
  logic              restart = 1'b0, regear = 1'b0, alt_shift_en = 1'b0, alternation = 1'b0, settled = 1'b0;
  logic [7:0]        acq_step = 8'd0;
  logic [3:0]        acq_halvings = 4'd0;
  logic [7:0]        pull_updates = 8'd0, kp_pull_m = 8'd0, ki_pull_m = 8'd0;
  logic signed [3:0] kp_pull_e = 4'sd0, ki_pull_e = 4'sd0;
  logic              update, pull;

  pll_logic dut (.*);

  always #(PERIOD / 2) clk_ref = !clk_ref;

  // reference model
  longint model_integ;
  longint model_code;
  bit     model_sat;
  bit     model_track;
  int     model_count;
  bit     model_second;
  bit     model_first;
  int     failures = 0;
  int     checks = 0;

  function automatic longint pair_step(input logic [7:0] m, input logic signed [3:0] e);
    return longint'(m) << (int'(e) + 9);
  endfunction

  function automatic longint clamp(input longint value);
    return value < 0 ? 0 : (value > CODE_MAX ? CODE_MAX : value);
  endfunction

  function automatic int fine_value();
    int ones = 0;
    for (int k = 0; k < 15; k++)
      ones += fine_t[k];
    return 16 * ones + fine_b;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t ps: %s", $time, what);
  endtask

  task automatic check_state();
    checks++;
    if (dut.filter.integ !== model_integ[23:0])
      fail($sformatf("integ %h, expected %h", dut.filter.integ, model_integ[23:0]));
    if (dut.filter.code !== model_code[23:0])
      fail($sformatf("code %h, expected %h", dut.filter.code, model_code[23:0]));
    if (fine_sat !== model_sat)
      fail($sformatf("fine_sat %b, expected %b", fine_sat, model_sat));
    if (track !== model_track)
      fail($sformatf("track %b, expected %b", track, model_track));
    if (coarse !== preset_coarse)
      fail($sformatf("coarse %0d, expected %0d", coarse, preset_coarse));
  endtask

  // one reference cycle with the decision sampled at its rising edge
  task automatic cycle(input bit decision);
    longint ki, kp, sum;

    @(negedge clk_ref) early = decision;
    @(posedge clk_ref);
    #1;

    if (!model_second) begin
      model_first  = decision;
      model_second = 1'b1;
      return;
    end
    model_second = 1'b0;

    ki = model_track ? pair_step(ki_trk_m, ki_trk_e) : pair_step(ki_acq_m, ki_acq_e);
    kp = model_track ? pair_step(kp_trk_m, kp_trk_e) : pair_step(kp_acq_m, kp_acq_e);
    if (model_first && decision) begin
      model_integ = clamp(model_integ + ki);
      sum = model_integ + kp;
    end else if (!model_first && !decision) begin
      model_integ = clamp(model_integ - ki);
      sum = model_integ - kp;
    end else begin
      sum = model_integ;
    end
    model_code = clamp(sum);
    model_sat  = (sum != model_code);

    if (!model_track) begin
      model_count++;
      model_track = (model_count == acq_updates);
    end
    check_state();
  endtask

  // reset, then the presets load on the third edge after release
  task automatic start();
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    #1;
    model_integ  = clamp(longint'(preset_integ));
    model_code   = model_integ;
    model_sat    = (longint'(preset_integ) > CODE_MAX);
    model_count  = 0;
    model_track  = (acq_updates == 0);
    model_second = 1'b0;
    check_state();
  endtask

  task automatic random_gains();
    kp_acq_m = $urandom; kp_acq_e = $urandom;
    ki_acq_m = $urandom; ki_acq_e = $urandom;
    kp_trk_m = $urandom; kp_trk_e = $urandom;
    ki_trk_m = $urandom; ki_trk_e = $urandom;
  endtask

  // fine output against the code of the cycle before
  logic [23:0] code_before;
  bit          running = 1'b0;

  always @(negedge clk_ref) begin
    int fine, low;
    if (running && dut.rst_sync_n) begin
      fine = fine_value();
      low  = code_before[23:16];
      if (fine_t & (fine_t + 15'd1))
        fail($sformatf("fine_t %b is not a thermometer code", fine_t));
      if (fine < low || fine > low + (dither_en ? 2 : 1) || fine > 255)
        fail($sformatf("fine %0d outside the code %h", fine, code_before));
    end
    code_before = dut.filter.code;
    running     = dut.rst_sync_n;
  end

  task automatic average_fine(input int pairs, output real mean);
    longint total = 0;
    repeat (4) cycle(1'b1);
    repeat (pairs) begin
      cycle(1'b1);
      total += fine_value();
      cycle(1'b0);
      total += fine_value();
    end
    mean = real'(total) / (2 * pairs);
  endtask

  real mean, target;
  int  seed = 1;

  initial begin
    void'($urandom(seed));

    // acquire then tracking on random decisions
    preset_coarse = 7'd37;
    preset_integ  = 24'h648000;
    acq_updates   = 8'd20;
    kp_acq_m = 8'd200; kp_acq_e = 4'sd2;
    ki_acq_m = 8'd77;  ki_acq_e = -4'sd3;
    kp_trk_m = 8'd9;   kp_trk_e = 4'sd0;
    ki_trk_m = 8'd36;  ki_trk_e = -4'sd8;
    start();
    repeat (400) cycle($urandom % 2);
    $display("case random decisions: done");

    // both rails, with no windup at either
    acq_updates = 8'd255;
    kp_acq_m = 8'd255; kp_acq_e = 4'sd3;
    ki_acq_m = 8'd255; ki_acq_e = 4'sd1;
    start();
    repeat (200) cycle(1'b1);
    if (model_code != CODE_MAX || !fine_sat)
      fail("upper rail not reached");
    repeat (2) cycle(1'b0);
    if (dut.filter.integ >= 24'hFF0000)
      fail("integrator wound up at the upper rail");
    repeat (300) cycle(1'b0);
    if (model_code != 0 || !fine_sat)
      fail("lower rail not reached");
    repeat (2) cycle(1'b1);
    if (dut.filter.integ == 0)
      fail("integrator wound up at the lower rail");
    $display("case rails: done");

    // smallest integral gain is kept
    acq_updates = 8'd0;
    kp_trk_m = 8'd0; kp_trk_e = 4'sd0;
    ki_trk_m = 8'd1; ki_trk_e = -4'sd8;
    preset_integ = 24'h123456;
    start();
    repeat (40) cycle(1'b1);
    if (dut.filter.integ != 24'h123456 + 20 * 2)
      fail($sformatf("smallest ki lost, integ %h", dut.filter.integ));
    $display("case smallest gain: done");

    // preset above the top code
    preset_integ = 24'hFF8000;
    start();
    repeat (4) cycle($urandom % 2);
    $display("case preset clamp: done");

    // random gains, presets and gear lengths
    for (int run = 0; run < 40; run++) begin
      random_gains();
      preset_coarse = $urandom;
      preset_integ  = $urandom;
      acq_updates   = $urandom % 64;
      dither_en     = $urandom % 2;
      start();
      repeat (300) cycle(($urandom % 8) < (run % 8));
    end
    $display("case random gains: done");

    // sigma-delta mean, with the code held by alternating decisions
    kp_acq_m = 8'd0; ki_acq_m = 8'd0; kp_trk_m = 8'd0; ki_trk_m = 8'd0;
    for (int run = 0; run < 6; run++) begin
      dither_en    = run % 2;
      preset_integ = (run < 4) ? 24'h5A0000 + $urandom % 24'h10000 : (run == 4 ? 24'h000123 : 24'hFEFF00);
      start();
      average_fine(512, mean);
      target = real'(preset_integ) / 65536.0;
      if (mean - target > (dither_en ? 0.011 : 0.0015) || target - mean > 0.0015)
        fail($sformatf("sigma-delta mean %f, code %f, dither %b", mean, target, dither_en));
    end
    $display("case sigma-delta mean: done");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("PASS");
    $finish;
  end

endmodule
