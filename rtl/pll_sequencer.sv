`timescale 1ps/1ps
module pll_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        skip_search,
  input  logic [7:0]  bias_wait,
  input  logic [6:0]  preset_coarse,
  input  logic [23:0] preset_integ,
  input  logic [7:0]  band_lsb,
  input  logic        search_done,
  input  logic        search_fail,
  input  logic [6:0]  search_coarse,
  input  logic [23:0] search_integ,
  input  logic        update,
  input  logic        track,
  input  logic        fine_sat,
  input  logic        fine_high,
  input  logic        lost,
  input  logic        lock,
  input  logic        far,
  input  logic        ref_back,
  input  logic [7:0]  held_fine,
  output logic [2:0]  state,
  output logic        search_start,
  output logic        hold,
  output logic        regear,
  output logic        div_rst,
  output logic [6:0]  coarse,
  output logic [23:0] integ,
  output logic        cal_load,
  output logic        cal_fail,
  output logic        sat_fail,
  output logic [1:0]  researches,
  output logic        search_again,
  output logic        lock_note,
  output logic        bias_en
);

  localparam logic [2:0] RESET       = 3'd0;
  localparam logic [2:0] BIAS_WAIT   = 3'd1;
  localparam logic [2:0] BAND_SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE     = 3'd3;
  localparam logic [2:0] TRACK       = 3'd4;
  localparam logic [2:0] FAIL        = 3'd5;

  // div8 is held for ALIGN_DIV cycles on entry to ACQUIRE and the filter until ALIGN_LOOP,
  // so that the first decisions come from the restarted divider
  localparam logic [3:0] ALIGN_DIV  = 4'd4;
  localparam logic [3:0] ALIGN_LOOP = 4'd8;

  // the DCO starts on a band at or above 4.9 GHz at every corner, where its start-up ratio is met
  localparam logic [6:0] START_COARSE = 7'd16;

  logic [7:0]  wait_count;
  logic [3:0]  align;
  logic [6:0]  sat_updates;
  logic [6:0]  coarse_q;
  logic [23:0] integ_q;
  logic        div_rst_request;
  logic        ref_restart;
  logic        lock_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= RESET;
      wait_count   <= '0;
      align        <= '0;
      sat_updates  <= '0;
      coarse_q     <= START_COARSE;
      integ_q      <= 24'h800000;
      bias_en      <= 1'b0;
      search_start <= 1'b0;
      cal_fail     <= 1'b0;
      sat_fail     <= 1'b0;
      researches   <= '0;
      lock_seen    <= 1'b0;
      search_again <= 1'b0;
      ref_restart  <= 1'b0;
    end else begin
      search_start <= 1'b0;
      if (align != ALIGN_LOOP)
        align <= align + 4'd1;
      else
        ref_restart <= 1'b0;

      // lock since the last band move: a die that warms or cools through several bands, each
      // move ending in lock, is no failure
      if (lock)
        lock_seen <= 1'b1;

      // a flip-flop, because a state decode could pulse low between states and re-arm the start
      if (!enable) begin
        state   <= RESET;
        bias_en <= 1'b0;
      end else begin
        case (state)
          RESET: begin
            bias_en      <= 1'b1;
            coarse_q     <= START_COARSE;
            integ_q      <= 24'h800000;
            wait_count   <= bias_wait;
            cal_fail     <= 1'b0;
            sat_fail     <= 1'b0;
            researches   <= '0;
            lock_seen    <= 1'b0;
            search_again <= 1'b0;
            state        <= BIAS_WAIT;
          end

          BIAS_WAIT:
            if (wait_count != 8'd0) begin
              wait_count <= wait_count - 8'd1;
            end else if (skip_search) begin
              coarse_q <= preset_coarse;
              integ_q  <= preset_integ;
              align    <= '0;
              state    <= ACQUIRE;
            end else begin
              search_start <= 1'b1;
              state        <= BAND_SEARCH;
            end

          // a gap in the reference spoils the window in progress, so the search starts again
          BAND_SEARCH:
            if (ref_back) begin
              search_start <= 1'b1;
            end else if (search_done) begin
              coarse_q <= search_coarse;
              integ_q  <= search_integ;
              if (search_fail) begin
                cal_fail <= 1'b1;
                state    <= FAIL;
              end else begin
                align <= '0;
                state <= ACQUIRE;
              end
            end

          // after a gap in the reference, ACQUIRE starts again from the codes held through it
          ACQUIRE:
            if (ref_back) begin
              if (align == ALIGN_LOOP)
                integ_q <= {held_fine, 16'd0};
              sat_updates <= '0;
              align       <= '0;
              ref_restart <= 1'b1;
            end else if (align != ALIGN_LOOP) begin
              sat_updates <= '0;
            end else if (far) begin
              search_start <= 1'b1;
              search_again <= 1'b1;
              researches   <= '0;
              lock_seen    <= 1'b0;
              state        <= BAND_SEARCH;
            end else if (update && fine_sat && sat_updates == 7'd63) begin
              // one band towards the rail the fine code holds, at most twice without lock between
              sat_updates <= '0;
              if ((researches == 2'd2 && !lock_seen) || (fine_high && coarse_q == 7'd0)
                  || (!fine_high && coarse_q == 7'd127)) begin
                sat_fail <= 1'b1;
                state    <= FAIL;
              end else begin
                // the new band starts where the rail left the frequency
                researches <= lock_seen ? 2'd1 : researches + 2'd1;
                lock_seen  <= 1'b0;
                coarse_q   <= fine_high ? coarse_q - 7'd1 : coarse_q + 7'd1;
                integ_q    <= fine_high ? {8'd255 - band_lsb, 16'd0} : {band_lsb, 16'd0};
                align      <= '0;
              end
            end else if (update) begin
              sat_updates <= fine_sat ? sat_updates + 7'd1 : 7'd0;
            end else if (track) begin
              state <= TRACK;
            end

          TRACK:
            if (ref_back) begin
              integ_q     <= {held_fine, 16'd0};
              align       <= '0;
              ref_restart <= 1'b1;
              state       <= ACQUIRE;
            end else if (far) begin
              search_start <= 1'b1;
              search_again <= 1'b1;
              researches   <= '0;
              lock_seen    <= 1'b0;
              state        <= BAND_SEARCH;
            end else if (lost) begin
              state <= ACQUIRE;
            end

          default: ;
        endcase
      end
    end
  end

  // the gears restart on the same edge, so that a stale track cannot return the state to TRACK
  assign regear   = enable && state == TRACK && lost && !far && !ref_back;
  assign hold     = (state != ACQUIRE && state != TRACK) || align != ALIGN_LOOP;

  // opens the gated clock for one edge, to note a lock in TRACK
  assign lock_note = lock && !lock_seen;

  // the calibrated gain is kept through a gap in the reference
  assign cal_load = hold && !ref_restart;
  assign coarse   = (state == BAND_SEARCH) ? search_coarse : coarse_q;
  assign integ    = (state == BAND_SEARCH) ? 24'h800000 : integ_q;

  // div8 restarts on a falling reference edge, so that its first output edge falls near a rising one
  assign div_rst_request = state == RESET || state == BIAS_WAIT || (state == ACQUIRE && align < ALIGN_DIV);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      div_rst <= 1'b1;
    else
      div_rst <= div_rst_request;
  end

endmodule
