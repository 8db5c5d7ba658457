`timescale 1ps/1ps
module pll_logic_match_tb;

  localparam time PERIOD = 6400;

  logic              clk_ref = 1'b0;
  logic              rst_n = 1'b0;
  logic              early = 1'b0;
  logic              dither_en = 1'b1;
  logic              restart = 1'b0;
  logic              regear = 1'b0;
  logic [6:0]        preset_coarse = 7'd64;
  logic [23:0]       preset_integ = 24'h800000;
  logic [7:0]        pull_updates = 8'd8;
  logic [7:0]        acq_updates = 8'd40;
  logic [7:0]        acq_step = 8'd4;
  logic [3:0]        acq_halvings = 4'd9;
  logic              alt_shift_en = 1'b1;
  logic              alternation = 1'b0;
  logic              settled = 1'b0;
  logic [7:0]        kp_acq_m = 8'd128, ki_acq_m = 8'd128, kp_pull_m = 8'd128, ki_pull_m = 8'd128;
  logic [7:0]        kp_trk_m = 8'd40, ki_trk_m = 8'd40;
  logic signed [3:0] kp_acq_e = 4'sd5, ki_acq_e = 4'sd1, kp_pull_e = 4'sd5, ki_pull_e = 4'sd1;
  logic signed [3:0] kp_trk_e = 4'sd0, ki_trk_e = -4'sd6;

  logic [6:0]  coarse, reference_coarse;
  logic [14:0] fine_t, reference_fine_t;
  logic [3:0]  fine_b, reference_fine_b;
  logic        fine_sat, reference_fine_sat;
  logic        update, reference_update;
  logic        pull, reference_pull;
  logic        track, reference_track;

  pll_logic core (.*);

  pll_logic_reference reference (
    .clk_ref (clk_ref), .rst_n (rst_n), .early (early), .dither_en (dither_en), .restart (restart),
    .regear (regear), .preset_coarse (preset_coarse), .preset_integ (preset_integ),
    .pull_updates (pull_updates), .acq_updates (acq_updates), .acq_step (acq_step),
    .acq_halvings (acq_halvings), .alt_shift_en (alt_shift_en), .alternation (alternation),
    .settled (settled), .kp_acq_m (kp_acq_m), .kp_acq_e (kp_acq_e), .ki_acq_m (ki_acq_m),
    .ki_acq_e (ki_acq_e), .kp_pull_m (kp_pull_m), .kp_pull_e (kp_pull_e), .ki_pull_m (ki_pull_m),
    .ki_pull_e (ki_pull_e), .kp_trk_m (kp_trk_m), .kp_trk_e (kp_trk_e), .ki_trk_m (ki_trk_m),
    .ki_trk_e (ki_trk_e), .coarse (reference_coarse), .fine_t (reference_fine_t),
    .fine_b (reference_fine_b), .fine_sat (reference_fine_sat), .update (reference_update),
    .pull (reference_pull), .track (reference_track)
  );

  always #(PERIOD / 2) clk_ref = !clk_ref;

  int failures = 0;
  int cycles = 0;
  int restarts = 0;
  int regears = 0;
  int halvings = 0;
  int tracking_cycles = 0;
  int saturated_cycles = 0;
  logic [3:0] halvings_before = '0;

  task automatic compare();
    cycles++;
    tracking_cycles += track;
    saturated_cycles += fine_sat;
    if (core.halvings != halvings_before && core.halvings != 4'd0)
      halvings++;
    halvings_before = core.halvings;
    if ({coarse, fine_t, fine_b, fine_sat, update, pull, track} !==
        {reference_coarse, reference_fine_t, reference_fine_b, reference_fine_sat, reference_update,
         reference_pull, reference_track}
        || core.filter.integ !== reference.filter.integ || core.filter.code !== reference.filter.code) begin
      failures++;
      if (failures <= 10)
        $display("FAIL at %0t ps: integ %h/%h code %h/%h fine_sat %b/%b pull %b/%b track %b/%b", $time,
                 core.filter.integ, reference.filter.integ, core.filter.code, reference.filter.code,
                 fine_sat, reference_fine_sat, pull, reference_pull, track, reference_track);
    end
  endtask

  task automatic random_settings();
    kp_acq_m = $urandom; ki_acq_m = $urandom; kp_pull_m = $urandom; ki_pull_m = $urandom;
    kp_trk_m = $urandom; ki_trk_m = $urandom;
    kp_acq_e = $urandom; ki_acq_e = $urandom; kp_pull_e = $urandom; ki_pull_e = $urandom;
    kp_trk_e = 4'(-8 + $urandom % 10); ki_trk_e = 4'(-8 + $urandom % 6);
    pull_updates = $urandom % 24;
    acq_updates  = $urandom % 64;
    acq_step     = $urandom % 6;
    acq_halvings = $urandom;
    alt_shift_en = $urandom;
    dither_en    = $urandom;
  endtask

  // Inputs change after the falling edge. Settings change only in a pair's first cycle and regear
  // only in its second, which moves the gear on the pair's last edge, so that both revisions take
  // the same gains. Restart comes on any edge.
  task automatic step();
    bit first_cycle;
    @(negedge clk_ref);
    first_cycle = !update;
    early       = ($urandom % 8 < 5) ? ($urandom % 2) : early;
    alternation = ($urandom % 16 == 0);
    settled     = ($urandom % 3 != 0);
    restart     = ($urandom % 1500 == 0);
    regear      = !first_cycle && ($urandom % 700 == 0);
    if (restart) begin
      preset_coarse = $urandom;
      preset_integ  = ($urandom % 8 == 0) ? 24'($urandom) : 24'h800000 + 24'($signed($urandom % 262144) - 131072);
      restarts++;
    end
    regears += regear;
    if (first_cycle && $urandom % 400 == 0)
      random_settings();
    @(posedge clk_ref);
    #1 compare();
  endtask

  int seed = 9;
  int cycle_count = 60000;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycle_count));
    void'($urandom(seed));
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (cycle_count) step();
    $display("cycles = %0d", cycles);
    $display("restarts = %0d", restarts);
    $display("regears = %0d", regears);
    $display("halvings = %0d", halvings);
    $display("tracking_cycles = %0d", tracking_cycles);
    $display("saturated_cycles = %0d", saturated_cycles);
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
