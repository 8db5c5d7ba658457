`timescale 1ps/1ps
module pll_reset_tb;

  localparam time PERIOD = 6400;

  logic              clk_ref = 1'b0;
  logic              rst_n;
  logic              early = 1'b0;
  logic              dither_en = 1'b1;
  logic [6:0]        preset_coarse = 7'd90;
  logic [23:0]       preset_integ = 24'h3C8000;
  logic [7:0]        acq_updates = 8'd8;
  logic [7:0]        kp_acq_m = 8'd128, ki_acq_m = 8'd128, kp_trk_m = 8'd9, ki_trk_m = 8'd36;
  logic signed [3:0] kp_acq_e = 4'sd5, ki_acq_e = -4'sd1, kp_trk_e = 4'sd0, ki_trk_e = -4'sd8;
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

  // reference watchdog on a divider clock of its own, with the lock detector's flag from the testbench
  logic              div_clk = 1'b0;
  logic              lock_found = 1'b0;
  logic              watch_lock, watch_stopped, watch_returned;
  bit                divider_on = 1'b0;

  always #3050 if (divider_on) div_clk = !div_clk;

  pll_ref_watchdog watchdog (
    .clk_ref    (clk_ref),
    .div_clk    (div_clk),
    .rst_n      (rst_n),
    .lock_found (lock_found),
    .lock       (watch_lock),
    .stopped    (watch_stopped),
    .returned   (watch_returned)
  );

  logic [2:0] watch;
  assign watch = {watch_lock, watch_stopped, watch_returned};

  logic [27:0] outputs;
  assign outputs = {track, fine_sat, fine_b, fine_t, coarse};

  int  failures = 0;
  int  checks = 0;
  bit  clock_on = 1'b0;

  always #(PERIOD / 2) if (clock_on) clk_ref = !clk_ref;

  task automatic expect_known(input string when);
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t ps (%s): outputs %b", $time, when, outputs);
    end
  endtask

  task automatic expect_value(input string when, input logic [27:0] value);
    checks++;
    if (outputs !== value) begin
      failures++;
      $display("FAIL at %0t ps (%s): outputs %b, expected %b", $time, when, outputs, value);
    end
  endtask

  task automatic expect_watch(input string when, input logic [2:0] value);
    checks++;
    if (watch !== value) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t ps (%s): watchdog lock %b stopped %b returned %b, expected %b", $time, when,
                 watch_lock, watch_stopped, watch_returned, value);
    end
  endtask

  // coarse 64, fine 128, no saturation, acquire gear
  localparam logic [27:0] RESET_OUTPUTS = {1'b0, 1'b0, 4'd0, 15'b000000011111111, 7'd64};

  initial begin
    // asynchronous reset with no clock, from an unknown power-up state
    #100 rst_n = 1'b0;
    #1;
    expect_known("reset without clock");
    expect_value("reset without clock", RESET_OUTPUTS);
    expect_watch("reset without clock", 3'b000);

    // release, then run on random decisions with lock found and the divider running
    clock_on = 1'b1;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    divider_on = 1'b1;
    lock_found = 1'b1;
    repeat (2000) begin
      @(negedge clk_ref) early = $urandom % 2;
      expect_known("running");
      expect_watch("reference running", 3'b100);
    end

    // the reference stops: lock falls within 100 ns with no reference edge
    @(negedge clk_ref) clock_on = 1'b0;
    #100000 expect_watch("reference stopped 100 ns", 3'b000);
    #400000 expect_watch("reference stopped 500 ns", 3'b000);

    // it returns: one pulse of returned, the lock detector cleared as the sequencer restarts, and
    // the lock output low until the lock detector sets its flag again
    clock_on = 1'b1;
    repeat (2) @(posedge clk_ref);
    #1 expect_watch("second edge after the return", 3'b011);
    @(posedge clk_ref) #1 expect_watch("third edge after the return", 3'b010);
    @(posedge clk_ref) lock_found <= 1'b0;
    repeat (20) @(negedge clk_ref) begin
      checks++;
      if (watch_lock !== 1'b0 || watch_returned !== 1'b0) begin
        failures++;
        $display("FAIL at %0t ps: watchdog lock %b returned %b while it releases", $time, watch_lock, watch_returned);
      end
    end
    expect_watch("released", 3'b000);
    lock_found = 1'b1;
    repeat (200) @(negedge clk_ref) expect_watch("running again", 3'b100);
    if (coarse !== preset_coarse || track !== 1'b1) begin
      failures++;
      $display("FAIL: coarse %0d track %b after the run", coarse, track);
    end

    // reset in mid-cycle must act before the next edge
    @(posedge clk_ref) #(PERIOD / 4) rst_n = 1'b0;
    #1;
    expect_value("reset between edges", RESET_OUTPUTS);
    expect_watch("reset between edges", {lock_found, 2'b00});
    repeat (3) @(negedge clk_ref) expect_value("reset held", RESET_OUTPUTS);

    // release on a clock edge and check every cycle again
    @(posedge clk_ref) rst_n = 1'b1;
    repeat (500) begin
      @(negedge clk_ref) early = $urandom % 2;
      expect_known("after the second release");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("PASS");
    $finish;
  end

  // every output change after reset must be known
  always @(outputs)
    if (rst_n !== 1'bx) expect_known("output change");

  // the watchdog's outputs are checked once their change has settled, because they pass through
  // gates of their own
  always @(watch)
    if (rst_n !== 1'bx) begin
      #1;
      checks++;
      if ($isunknown(watch)) begin
        failures++;
        $display("FAIL at %0t ps (watchdog output change): %b", $time, watch);
      end
    end

endmodule
