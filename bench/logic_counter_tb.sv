`timescale 1fs/1fs
module logic_counter_tb;

  localparam int WINDOW = 8;
  localparam int WINDOWS = 400;
  localparam int RESTARTS = 63;

  logic [6:0]  coarse;
  logic [14:0] fine_t;
  logic [3:0]  fine_b;
  logic        div_rst = 1'b1;
  logic        bias_en = 1'b0;
  logic        ref_clk, early, div_clk, div_count, tspc;
  logic [3:0]  st;
  logic        rst_n;
  logic        measure = 1'b0;
  logic [15:0] count;
  logic        done;

  pll_env env (.*);

  pll_freq_counter counter (
    .clk     (ref_clk),
    .rst_n   (rst_n),
    .div_clk (div_count),
    .st      (st),
    .tspc    (tspc),
    .measure (measure),
    .window  (9'(WINDOW)),
    .count   (count),
    .done    (done)
  );

  // codes a few hundred ppm above 5 GHz, so that the reference edge walks through every
  // johnson state and both gray updates
  integer fine_code = 160;
  integer coarse_code = 56;
  assign coarse = 7'(coarse_code);
  assign fine_t = (15'h7FFF >> (15 - fine_code / 16));
  assign fine_b = 4'(fine_code % 16);

  // dco/2 periods counted by the environment at each reference edge, two edges back
  // to match the synchronizers
  longint history [3];
  longint start_truth;
  integer errors = 0;
  integer race = 0;
  integer largest = 0;
  integer windows = 0;
  integer difference;

  // the same count at every edge, for windows judged from their end
  longint ring [32];
  integer edges = 0;
  integer restarts = 0;
  longint end_truth;

  always @(posedge ref_clk) begin
    history[2] = history[1];
    history[1] = history[0];
    history[0] = env.toggles;
    ring[edges % 32] = env.toggles;
    edges++;
  end

  initial begin
    void'($value$plusargs("fine_code=%d", fine_code));
    history[0] = 0; history[1] = 0; history[2] = 0;
    #1.0e3 rst_n = 1'b0;
    #1.0e6 bias_en = 1'b1;
    #1.0e9;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk) div_rst = 1'b0;
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);

    for (int k = 0; k < WINDOWS; k++) begin
      @(negedge ref_clk) measure = 1'b1;
      @(posedge ref_clk) start_truth = history[1];
      @(negedge ref_clk) measure = 1'b0;
      @(posedge done);
      @(negedge ref_clk);
      difference = int'(count) - int'(history[2] - start_truth);
      windows++;
      if (difference > largest || -difference > largest)
        largest = difference < 0 ? -difference : difference;
      // the tspc level and a johnson state caught in its update read two periods apart
      if (difference == 2 || difference == -2)
        race++;
      if (difference > 2 || difference < -2) begin
        errors++;
        if (errors <= 5)
          $display("window %0d at %.3f ns: count %0d, dco/2 periods %0d", k, $realtime / 1.0e6, count,
                   history[2] - start_truth);
      end
    end

    // a second start 1 to 7 cycles into a window cuts it short, and the count must cover the
    // window cycles before its end
    for (int k = 0; k < RESTARTS; k++) begin
      @(negedge ref_clk) measure = 1'b1;
      @(negedge ref_clk) measure = 1'b0;
      repeat (k % (WINDOW - 1)) @(negedge ref_clk);
      measure = 1'b1;
      @(negedge ref_clk) measure = 1'b0;
      @(posedge done);
      @(negedge ref_clk);
      end_truth = ring[(edges - 3) % 32] - ring[(edges - 3 - WINDOW) % 32];
      difference = int'(count) - int'(end_truth);
      restarts++;
      if (difference > 2 || difference < -2) begin
        errors++;
        if (errors <= 5)
          $display("restart %0d at %.3f ns: count %0d, dco/2 periods %0d", k, $realtime / 1.0e6, count, end_truth);
      end
    end

    $display("counter_windows = %0d", windows);
    $display("counter_restarts = %0d", restarts);
    $display("counter_errors = %0d", errors);
    $display("counter_state_race = %0d", race);
    $display("counter_largest_error = %0d", largest);
    $finish;
  end

endmodule
