`timescale 1fs/1fs
module pll_activity_tb;

  localparam logic [5:0] STATUS = 6'h30;
  localparam logic [2:0] TRACK = 3'd4;

  logic        rst_n = 1'b1;
  logic        ref_clk, early, div_clk, div_count, tspc;
  logic [3:0]  st;
  logic [7:0]  reg_rdata;
  logic [6:0]  coarse;
  logic [14:0] fine_t;
  logic [3:0]  fine_b;
  logic        div_rst, bias_en, lock, fail;
  logic [1:0]  itail_trim;
  logic [3:0]  pd_trim;

  pll_env env (
    .coarse    (coarse),
    .fine_t    (fine_t),
    .fine_b    (fine_b),
    .div_rst   (div_rst),
    .bias_en   (bias_en),
    .ref_clk   (ref_clk),
    .early     (early),
    .div_clk   (div_clk),
    .div_count (div_count),
    .st        (st),
    .tspc      (tspc)
  );

  // the register port stays on the status byte, so that no write or address change adds activity
  pll_top dut (
    .clk_ref    (ref_clk),
    .rst_n      (rst_n),
    .early      (early),
    .div_count  (div_count),
    .st         (st),
    .tspc       (tspc),
    .reg_addr   (STATUS),
    .reg_wdata  (8'd0),
    .reg_we     (1'b0),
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

  // settings
  string  vcd_path = "";
  real    release_ns = 100.0;
  real    search_us = 14.0;
  real    track_us = 20.0;

  real    release_time = 0.0;
  real    track_time = -1.0;
  real    lock_time = -1.0;
  integer exits = 0;

  always @(posedge lock)
    if (lock_time < 0.0)
      lock_time = $realtime;

  function automatic int fine_code();
    int value = fine_b;
    for (int k = 0; k < 15; k++)
      value += fine_t[k] ? 16 : 0;
    return value;
  endfunction

  initial begin
    void'($value$plusargs("vcd=%s", vcd_path));
    void'($value$plusargs("search_us=%f", search_us));
    void'($value$plusargs("track_us=%f", track_us));

    // an edge on rst_n, so that the RTL and the netlist leave time zero in the same state
    #1.0e6;
    rst_n = 1'b0;
    #(release_ns * 1.0e6 - $realtime);
    rst_n = 1'b1;
    release_time = $realtime;

    // reset to TRACK, read on the status byte
    while ($realtime - release_time < search_us * 1.0e9 && track_time < 0.0) begin
      @(negedge ref_clk);
      if (reg_rdata[2:0] === TRACK)
        track_time = $realtime;
    end

    if (track_time >= 0.0) begin
      if (vcd_path != "") begin
        $dumpfile(vcd_path);
        $dumpvars(0, dut);
      end
      while ($realtime - track_time < track_us * 1.0e9) begin
        @(negedge ref_clk);
        if (reg_rdata[2:0] !== TRACK)
          exits++;
      end
      if (vcd_path != "")
        $dumpflush;
    end

    $display("track_start_us = %.4f", track_time < 0.0 ? -1.0 : (track_time - release_time) / 1.0e9);
    $display("track_end_us = %.4f", track_time < 0.0 ? -1.0 : ($realtime - release_time) / 1.0e9);
    $display("release_us = %.4f", release_time / 1.0e9);
    $display("lock_time_us = %.4f", lock_time < 0.0 ? -1.0 : (lock_time - release_time) / 1.0e9);
    $display("track_exits = %0d", exits);
    $display("locked = %0d", lock);
    $display("fail = %0d", fail);
    $display("coarse = %0d", coarse);
    $display("fine = %0d", fine_code());
    $finish;
  end

endmodule
