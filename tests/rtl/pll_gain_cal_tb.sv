`timescale 1ps/1ps
module pll_gain_cal_tb #(
  parameter int FULL_BLOCK = 14
);

  localparam time PERIOD = 6400;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              load = 1'b0;
  logic              active = 1'b0;
  logic              early = 1'b0;
  logic [7:0]        kp_start;
  logic [3:0]        lag_a, lag_b, block;
  logic signed [7:0] target;
  logic [7:0]        kp_min, kp_max;
  logic [7:0]        kp;
  logic              limit;
  logic              settled;
  logic              guard;

  pll_gain_cal #(.FULL_BLOCK(FULL_BLOCK)) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int    file, count, value, running, restart, setting;
  string path;

  initial begin
    if (!$value$plusargs("decisions=%s", path)) $fatal(1, "no +decisions=");
    void'($value$plusargs("kp_start=%d", setting)); kp_start = 8'(setting);
    void'($value$plusargs("lag_a=%d", setting));    lag_a = 4'(setting);
    void'($value$plusargs("lag_b=%d", setting));    lag_b = 4'(setting);
    void'($value$plusargs("block=%d", setting));    block = 4'(setting);
    void'($value$plusargs("target=%d", setting));   target = 8'(setting);
    void'($value$plusargs("kp_min=%d", setting));   kp_min = 8'(setting);
    void'($value$plusargs("kp_max=%d", setting));   kp_max = 8'(setting);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    // reset, then one load cycle with the decision low, as after a restart
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    active = 1'b1;

    // one decision a cycle with its active and load levels, and the state after it
    count = 0;
    while ($fscanf(file, "%d %d %d", value, running, restart) == 3) begin
      early  = value[0];
      active = running[0];
      load   = restart[0];
      @(negedge clk);
      $display("gain %0d %0d %0d %0d %0d", count, dut.gain, limit, settled, guard);
      count++;
    end
    $display("decisions = %0d", count);
    $finish;
  end

endmodule
