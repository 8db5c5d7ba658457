`timescale 1ps/1ps
module pll_filter_match_tb;

  localparam time PERIOD = 6400;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              load = 1'b0;
  logic              early = 1'b0;
  logic [23:0]       preset_integ = 24'h800000;
  logic [7:0]        kp_m = 8'd0, ki_m = 8'd0;
  logic signed [3:0] kp_e = 4'sd0, ki_e = 4'sd0;
  logic [7:0]        kp_m_late = 8'd0, ki_m_late = 8'd0;
  logic signed [3:0] kp_e_late = 4'sd0, ki_e_late = 4'sd0;
  logic              late_gains = 1'b0;

  logic              update, sat, reference_update, reference_sat;
  logic [23:0]       integ, code, reference_integ, reference_code;

  // steps as the loop core forms them from a mantissa and an exponent
  function automatic logic [23:0] pair_step(input logic [7:0] m, input logic signed [3:0] e);
    return 24'(m) << (int'(e) + 9);
  endfunction

  pll_pi_filter filter (
    .clk (clk), .rst_n (rst_n), .load (load), .early (early), .preset_integ (preset_integ),
    .kp_step (pair_step(kp_m, kp_e)), .ki_step (pair_step(ki_m, ki_e)), .step_source ({kp_m, kp_e, ki_m, ki_e}),
    .update (update), .integ (integ), .code (code), .sat (sat)
  );

  // with late_gains set, the reference sees every gain one cycle later
  pll_pi_filter_reference reference (
    .clk (clk), .rst_n (rst_n), .load (load), .early (early), .preset_integ (preset_integ),
    .kp_m (late_gains ? kp_m_late : kp_m), .kp_e (late_gains ? kp_e_late : kp_e),
    .ki_m (late_gains ? ki_m_late : ki_m), .ki_e (late_gains ? ki_e_late : ki_e),
    .update (reference_update), .integ (reference_integ), .code (reference_code), .sat (reference_sat)
  );

  always #(PERIOD / 2) clk = !clk;

  always @(posedge clk) begin
    kp_m_late <= kp_m;
    kp_e_late <= kp_e;
    ki_m_late <= ki_m;
    ki_e_late <= ki_e;
  end

  int failures = 0;
  int cycles = 0;
  int loads = 0;
  int gain_changes = 0;
  int rail_cycles = 0;

  task automatic compare(input string phase);
    cycles++;
    if (sat)
      rail_cycles++;
    if (integ !== reference_integ || code !== reference_code || sat !== reference_sat
        || update !== reference_update) begin
      failures++;
      if (failures <= 10)
        $display("FAIL %s at %0t ps: integ %h/%h code %h/%h sat %b/%b update %b/%b", phase, $time,
                 integ, reference_integ, code, reference_code, sat, reference_sat, update,
                 reference_update);
    end
  endtask

  // gains weighted towards the small steps of the loop, with the large ones that reach the rails
  // and some of zero
  task automatic random_gains();
    kp_m = ($urandom % 8 == 0) ? 8'd0 : 8'($urandom);
    ki_m = ($urandom % 8 == 0) ? 8'd0 : 8'($urandom);
    kp_e = ($urandom % 4 == 0) ? 4'($urandom) : 4'(-8 + $urandom % 6);
    ki_e = ($urandom % 4 == 0) ? 4'($urandom) : 4'(-8 + $urandom % 6);
    gain_changes++;
  endtask

  // one cycle: inputs change after the falling edge, outputs compared after the rising one
  // gains that change in a pair's first cycle reach both filters for the whole pair
  task automatic step(input int gains, input string phase);
    @(negedge clk);
    early = ($urandom % 8 < 5) ? ($urandom % 2) : early;
    load  = ($urandom % 400 == 0);
    if (load) begin
      preset_integ = ($urandom % 8 == 0) ? 24'($urandom) : 24'h800000 + 24'($signed($urandom % 65536) - 32768);
      loads++;
    end
    if (gains == 1 ? (!update && $urandom % 16 == 0) : (gains == 2 && $urandom % 24 == 0))
      random_gains();
    @(posedge clk);
    #1 compare(phase);
  endtask

  int seed = 5;
  int cycles_per_phase = 40000;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles_per_phase));
    void'($urandom(seed));

    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // gains that change between pairs, as the gear does: the same results as the reference
    late_gains = 1'b0;
    repeat (cycles_per_phase) step(1, "boundary");
    $display("boundary_cycles = %0d", cycles);
    $display("boundary_failures = %0d", failures);

    // gains that change on any edge: the reference given each gain one cycle later
    repeat (4) step(0, "boundary");
    late_gains = 1'b1;
    cycles = 0;
    repeat (cycles_per_phase) step(2, "any edge");
    $display("any_edge_cycles = %0d", cycles);
    $display("gain_changes = %0d", gain_changes);
    $display("loads = %0d", loads);
    $display("saturated_cycles = %0d", rail_cycles);
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
