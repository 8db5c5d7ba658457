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
  localparam logic signed [15:0] LOCK_COUNTS = 16'sd4;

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
  logic signed [15:0] error;
  logic [15:0]        distance;
  logic               in_band;
  logic [3:0]         judge_step;
  logic [7:0]         multiplier;
  logic [15:0]        multiplicand;
  logic [15:0]        product;
  logic               count_ok;
  logic               count_bad;
  logic               far_before;
  logic               judging;

  assign distance = error[15] ? 16'(-error) : 16'(error);
  assign in_band  = error >= -LOCK_COUNTS && error <= LOCK_COUNTS;
  assign judging  = counting && count_done && !starting;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting   <= 1'b0;
      starting   <= 1'b0;
      measure    <= 1'b0;
      count_ok   <= 1'b0;
      count_bad  <= 1'b0;
      far_before <= 1'b0;
      far        <= 1'b0;
    end else if (clear) begin
      counting   <= 1'b0;
      starting   <= 1'b0;
      measure    <= 1'b0;
      count_ok   <= 1'b0;
      count_bad  <= 1'b0;
      far_before <= 1'b0;
      far        <= 1'b0;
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

      // lock band
      if (judge_step == 4'd1) begin
        count_ok  <= in_band;
        count_bad <= !in_band;
      end

      // more than two bands (8 band_lsb quarter LSB) off, twice in a row
      if (judge_step == 4'd10) begin
        far_before <= product > {5'd0, band_lsb, 3'd0};
        far        <= far_before && product > {5'd0, band_lsb, 3'd0};
      end
    end
  end

  // error in quarter fine LSB by shift and add
  // The datapath holds its value from one judgement to the next count, so it is clocked only from
  // a count to the end of its judgement. The pulse flags above stay on the free clock, because with
  // them behind this gate (66 flip-flops) the tree's root buffer drove 16 leaf buffers against the
  // fanout limit of 8.
  logic judge_clk;

  pll_clock_gate judge_gate (
    .clk       (clk),
    .enable    (clear || judging || judge_step != 4'd0),
    .gated_clk (judge_clk)
  );

  always_ff @(posedge judge_clk or negedge rst_n) begin
    if (!rst_n) begin
      error        <= '0;
      judge_step   <= '0;
      multiplier   <= '0;
      multiplicand <= '0;
      product      <= '0;
    end else if (clear) begin
      judge_step <= '0;
    end else begin
      if (judging) begin
        error      <= signed'(count - target_copy);
        judge_step <= 4'd1;
      end

      if (judge_step == 4'd1) begin
        multiplier   <= fine_per_count;
        multiplicand <= (distance > 16'd255) ? 16'd255 : distance;
        product      <= '0;
        judge_step   <= 4'd2;
      end else if (judge_step >= 4'd2 && judge_step <= 4'd9) begin
        if (multiplier[0])
          product <= product + multiplicand;
        multiplier   <= multiplier >> 1;
        multiplicand <= multiplicand << 1;
        judge_step   <= judge_step + 4'd1;
      end

      if (judge_step == 4'd10)
        judge_step <= 4'd0;
    end
  end

  // run length
  logic       last;
  logic [9:0] run;
  logic [9:0] run_next;
  logic [4:0] position;
  logic       clean;
  logic       calm;
  logic [2:0] clean_windows;
  logic       long_run_seen;

  assign run_next = (early == last) ? ((run == TRACK_RUN) ? run : run + 10'd1) : 10'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last          <= 1'b0;
      run           <= '0;
      position      <= '0;
      clean         <= 1'b1;
      calm          <= 1'b1;
      clean_windows <= '0;
      long_run_seen <= 1'b0;
      alternation   <= 1'b0;
      settled       <= 1'b0;
      lock          <= 1'b0;
      lost          <= 1'b0;
    end else if (clear) begin
      last          <= early;
      run           <= '0;
      position      <= '0;
      clean         <= 1'b1;
      calm          <= 1'b1;
      clean_windows <= '0;
      long_run_seen <= 1'b0;
      alternation   <= 1'b0;
      settled       <= 1'b0;
      lock          <= 1'b0;
      lost          <= 1'b0;
    end else begin
      last <= early;
      run  <= run_next;
      lost <= 1'b0;

      if (lock_enable && !lock && early != last && run >= SLIP_RUN)
        long_run_seen <= 1'b1;

      // loss of lock on one long run or a count out of band, and the end of tracking without lock
      if ((lock && (run_next > 10'(unlock_run) || count_bad)) || (lock_enable && run_next == TRACK_RUN)
          || (lock_enable && !lock && long_run_seen && run_next == SLIP_RUN)) begin
        lock          <= 1'b0;
        lost          <= 1'b1;
        clean_windows <= '0;
      end

      if (position == 5'(WINDOW - 1)) begin
        position <= '0;
        clean    <= 1'b1;
        calm     <= 1'b1;

        // the acquire gear judges its windows by settle_run, lock by lock_run
        settled <= calm && run_next <= 10'(settle_run);
        if (calm && run_next <= 10'(settle_run))
          alternation <= 1'b1;
        if (clean && run_next <= 10'(lock_run)) begin
          if (lock_enable && clean_windows >= LOCK_WINDOWS - 3'd1 && count_ok
              && !(lock && run_next > 10'(unlock_run)))
            lock <= 1'b1;
          if (lock_enable && clean_windows != LOCK_WINDOWS)
            clean_windows <= clean_windows + 3'd1;
        end else begin
          clean_windows <= '0;
        end
      end else begin
        position <= position + 5'd1;
        if (run_next > 10'(lock_run))
          clean <= 1'b0;
        if (run_next > 10'(settle_run))
          calm <= 1'b0;
      end
    end
  end

endmodule
