`timescale 1ps/1ps
module pll_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       lock_enable,
  input  logic       early,
  input  logic [7:0] settle_run,
  input  logic [7:0] lock_run,
  input  logic [7:0] unlock_run,
  output logic       alternation,
  output logic       settled,
  output logic       lock,
  output logic       lost
);

  // windows of 16 updates, two decisions an update
  localparam int WINDOW = 32;
  localparam logic [2:0] LOCK_WINDOWS = 3'd3;

  // tracking without lock ends on one run of TRACK_RUN or a second run of SLIP_RUN. A converging
  // tracking gear can make one run of several hundred decisions, while a slipping loop repeats its runs.
  localparam logic [9:0] TRACK_RUN = 10'd1023;
  localparam logic [9:0] SLIP_RUN  = 10'd255;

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

      // loss of lock on one long run, and the end of tracking without lock
      if ((lock && run_next > 10'(unlock_run)) || (lock_enable && run_next == TRACK_RUN)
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
          if (lock_enable && clean_windows == LOCK_WINDOWS - 3'd1 && !(lock && run_next > 10'(unlock_run)))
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
