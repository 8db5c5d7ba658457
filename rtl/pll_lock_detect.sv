`timescale 1ps/1ps
module pll_lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        clear,
  input  logic        lock_enable,
  input  logic        early,
  input  logic [7:0]  settle_run,
  input  logic [7:0]  lock_run,
  input  logic [7:0]  unlock_run,
  input  logic [7:0]  window,
  input  logic [15:0] target,
  input  logic [7:0]  fine_per_count,
  input  logic [7:0]  band_lsb,
  input  logic [15:0] count,
  input  logic        count_done,
  output logic        measure,
  output logic [8:0]  measure_window,
  output logic        alternation,
  output logic        settled,
  output logic        lock,
  output logic        lost,
  output logic        far
);

  // windows of 16 updates, two decisions an update
  localparam int WINDOW = 32;
  localparam logic [2:0] LOCK_WINDOWS = 3'd4;

  // lock needs the last full count within LOCK_COUNTS of the target. The counter itself can read
  // two counts off, and a slip fast enough to give only short runs is over 30 counts off.
  localparam logic signed [8:0] LOCK_COUNTS = 9'sd4;

  // tracking without lock ends on one run of TRACK_RUN or a second run of SLIP_RUN. A converging
  // tracking gear can make one run of several hundred decisions, while a slipping loop repeats its runs.
  localparam logic [9:0] TRACK_RUN = 10'd1023;
  localparam logic [9:0] SLIP_RUN  = 10'd128;

  // window and target copies
  logic [7:0]  window_copy;
  logic [15:0] target_copy;
  logic        copy_clk;

  pll_clock_gate copy_gate (
    .clk       (clk),
    .enable    (load),
    .gated_clk (copy_clk)
  );

  always_ff @(posedge copy_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_copy <= '0;
      target_copy <= '0;
    end else if (load) begin
      window_copy <= window;
      target_copy <= target;
    end
  end

  assign measure_window = {1'b0, window_copy};

  // frequency windows
  // A window starts only after the detector is released, so that no count spans div8's restart
  // or the pull-in gear. The done pulse of a window cut short by a new start can come on the
  // cycle after that start, so done is ignored on that cycle.
  logic               counting;
  logic               starting;
  logic signed [15:0] difference;
  logic signed [8:0]  error;
  logic               error_wide;
  logic [8:0]         error_size;
  logic [7:0]         distance;
  logic               in_band;
  logic [3:0]         judge_step;
  logic [7:0]         multiplier;
  logic [11:0]        product;
  logic [12:0]        product_next;
  logic               product_far;
  logic               count_ok;
  logic               count_bad;
  logic               far_before;
  logic               judging;

  // the error is held to 9 bits and a flag for anything wider
  assign difference = signed'(count - target_copy);
  assign error_size = error[8] ? 9'(-error) : 9'(error);
  assign distance   = (error_wide || error_size > 9'd255) ? 8'd255 : error_size[7:0];
  assign in_band    = !error_wide && error >= -LOCK_COUNTS && error <= LOCK_COUNTS;
  assign judging    = counting && count_done && !starting;

  // distance times fine_per_count from the top bit
  // The product is held at 2048 once it passes 2047, which is above 8 band_lsb for any band_lsb.
  assign product_next = {product[10:0], 1'b0} + (multiplier[7] ? 13'(distance) : 13'd0);
  assign product_far  = product > {1'b0, band_lsb, 3'd0};

  // These registers change only from a count to the end of its judgement and at the start of a
  // window, so they are clocked only then.
  logic judge_clk;

  pll_clock_gate judge_gate (
    .clk       (clk),
    .enable    (clear || !counting || judging || judge_step != 4'd0 || measure || far),
    .gated_clk (judge_clk)
  );

  always_ff @(posedge judge_clk or negedge rst_n) begin
    if (!rst_n) begin
      counting   <= 1'b0;
      starting   <= 1'b0;
      measure    <= 1'b0;
      count_ok   <= 1'b0;
      count_bad  <= 1'b0;
      far_before <= 1'b0;
      far        <= 1'b0;
      error      <= '0;
      error_wide <= 1'b0;
      judge_step <= '0;
      multiplier <= '0;
      product    <= '0;
    end else if (clear) begin
      counting   <= 1'b0;
      starting   <= 1'b0;
      measure    <= 1'b0;
      count_ok   <= 1'b0;
      count_bad  <= 1'b0;
      far_before <= 1'b0;
      far        <= 1'b0;
      judge_step <= '0;
    end else begin
      measure   <= 1'b0;
      starting  <= 1'b0;
      count_bad <= 1'b0;
      far       <= 1'b0;

      if (!counting || judging) begin
        counting <= 1'b1;
        starting <= 1'b1;
        measure  <= 1'b1;
      end

      // error in quarter fine LSB by shift and add
      if (judging) begin
        error      <= difference[8:0];
        error_wide <= difference[15:9] != {7{difference[8]}};
        judge_step <= 4'd1;
      end

      // lock band
      if (judge_step == 4'd1) begin
        count_ok   <= in_band;
        count_bad  <= !in_band;
        multiplier <= fine_per_count;
        product    <= '0;
        judge_step <= 4'd2;
      end else if (judge_step >= 4'd2 && judge_step <= 4'd9) begin
        if (!product[11])
          product <= product_next[12:11] != 2'd0 ? 12'h800 : product_next[11:0];
        multiplier <= multiplier << 1;
        judge_step <= judge_step + 4'd1;
      end

      // more than two bands (8 band_lsb quarter LSB) off, twice in a row
      if (judge_step == 4'd10) begin
        far_before <= product_far;
        far        <= far_before && product_far;
        judge_step <= 4'd0;
      end
    end
  end

  // run length
  // The upper bits of the run and the window position, and the window's results, are clocked
  // only when their value changes.
  logic       last;
  logic [2:0] run_low;
  logic [6:0] run_high;
  logic [9:0] run;
  logic [9:0] run_next;
  logic [6:0] run_high_next;
  logic [1:0] position_low;
  logic [2:0] position_high;
  logic [4:0] position;
  logic [4:0] position_next;

  assign run           = {run_high, run_low};
  assign run_next      = (early == last) ? ((run == TRACK_RUN) ? run : run + 10'd1) : 10'd1;
  assign run_high_next = clear ? 7'd0 : run_next[9:3];
  assign position      = {position_high, position_low};
  assign position_next = clear ? 5'd0 : position + 5'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last         <= 1'b0;
      run_low      <= '0;
      position_low <= '0;
    end else begin
      last         <= early;
      run_low      <= clear ? 3'd0 : run_next[2:0];
      position_low <= position_next[1:0];
    end
  end

  logic run_clk;
  logic position_clk;

  pll_clock_gate run_gate (
    .clk       (clk),
    .enable    (run_high_next != run_high),
    .gated_clk (run_clk)
  );

  pll_clock_gate position_gate (
    .clk       (clk),
    .enable    (position_next[4:2] != position_high),
    .gated_clk (position_clk)
  );

  always_ff @(posedge run_clk or negedge rst_n) begin
    if (!rst_n)
      run_high <= '0;
    else
      run_high <= run_high_next;
  end

  always_ff @(posedge position_clk or negedge rst_n) begin
    if (!rst_n)
      position_high <= '0;
    else
      position_high <= position_next[4:2];
  end

  // window results
  logic       clean, clean_next;
  logic       calm, calm_next;
  logic [2:0] clean_windows, clean_windows_next;
  logic       long_run_seen, long_run_seen_next;
  logic       alternation_next;
  logic       settled_next;
  logic       lock_next;
  logic       lost_next;

  always_comb begin
    clean_next         = clean;
    calm_next          = calm;
    clean_windows_next = clean_windows;
    long_run_seen_next = long_run_seen;
    alternation_next   = alternation;
    settled_next       = settled;
    lock_next          = lock;
    lost_next          = 1'b0;

    if (clear) begin
      clean_next         = 1'b1;
      calm_next          = 1'b1;
      clean_windows_next = '0;
      long_run_seen_next = 1'b0;
      alternation_next   = 1'b0;
      settled_next       = 1'b0;
      lock_next          = 1'b0;
    end else begin
      if (lock_enable && !lock && early != last && run >= SLIP_RUN)
        long_run_seen_next = 1'b1;

      // loss of lock on one long run or a count out of band, and the end of tracking without lock
      if ((lock && (run_next > 10'(unlock_run) || count_bad)) || (lock_enable && run_next == TRACK_RUN)
          || (lock_enable && !lock && long_run_seen && run_next == SLIP_RUN)) begin
        lock_next          = 1'b0;
        lost_next          = 1'b1;
        clean_windows_next = '0;
      end

      if (position == 5'(WINDOW - 1)) begin
        clean_next = 1'b1;
        calm_next  = 1'b1;

        // the acquire gear judges its windows by settle_run, lock by lock_run
        settled_next = calm && run_next <= 10'(settle_run);
        if (calm && run_next <= 10'(settle_run))
          alternation_next = 1'b1;
        if (clean && run_next <= 10'(lock_run)) begin
          if (lock_enable && clean_windows >= LOCK_WINDOWS - 3'd1 && count_ok
              && !(lock && run_next > 10'(unlock_run)))
            lock_next = 1'b1;
          if (lock_enable && clean_windows != LOCK_WINDOWS)
            clean_windows_next = clean_windows + 3'd1;
        end else begin
          clean_windows_next = '0;
        end
      end else begin
        if (run_next > 10'(lock_run))
          clean_next = 1'b0;
        if (run_next > 10'(settle_run))
          calm_next = 1'b0;
      end
    end
  end

  logic [9:0] results;
  logic [9:0] results_next;
  logic       results_clk;

  assign results      = {clean, calm, clean_windows, long_run_seen, alternation, settled, lock, lost};
  assign results_next = {clean_next, calm_next, clean_windows_next, long_run_seen_next, alternation_next,
                         settled_next, lock_next, lost_next};

  pll_clock_gate results_gate (
    .clk       (clk),
    .enable    (results_next != results),
    .gated_clk (results_clk)
  );

  always_ff @(posedge results_clk or negedge rst_n) begin
    if (!rst_n) begin
      clean         <= 1'b1;
      calm          <= 1'b1;
      clean_windows <= '0;
      long_run_seen <= 1'b0;
      alternation   <= 1'b0;
      settled       <= 1'b0;
      lock          <= 1'b0;
      lost          <= 1'b0;
    end else begin
      clean         <= clean_next;
      calm          <= calm_next;
      clean_windows <= clean_windows_next;
      long_run_seen <= long_run_seen_next;
      alternation   <= alternation_next;
      settled       <= settled_next;
      lock          <= lock_next;
      lost          <= lost_next;
    end
  end

endmodule
