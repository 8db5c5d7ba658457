`timescale 1ps/1ps
module pll_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] target,
  input  logic [3:0]  offset,
  input  logic [7:0]  rail_tolerance,
  input  logic [7:0]  fine_per_count,
  input  logic [7:0]  settle,
  input  logic [15:0] count,
  input  logic        count_done,
  output logic        measure,
  output logic [6:0]  coarse,
  output logic [23:0] integ,
  output logic        done,
  output logic        fail
);

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, FINAL, FINISH} state_t;

  state_t             state;
  logic [2:0]         bit_index;
  logic [6:0]         decided;
  logic [7:0]         wait_count;
  logic [15:0]        last_count;
  logic               have_count;
  logic               final_window;
  logic signed [17:0] error;
  logic signed [29:0] fine_offset;
  logic signed [29:0] preset;

  // counts are in dco/2 periods, fine_per_count in quarter lsb
  assign error       = 18'(signed'({2'b00, target})) - 18'(signed'({2'b00, last_count}));
  assign fine_offset = 30'(error) * 30'(signed'({1'b0, fine_per_count}));
  assign preset      = 30'sd128 * 30'sd65536 + (fine_offset <<< 14);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      bit_index    <= '0;
      decided      <= '0;
      coarse       <= 7'd64;
      integ        <= 24'h800000;
      wait_count   <= '0;
      last_count   <= '0;
      have_count   <= 1'b0;
      final_window <= 1'b0;
      measure      <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            bit_index    <= 3'd6;
            decided      <= '0;
            coarse       <= 7'd64;
            integ        <= 24'h800000;
            have_count   <= 1'b0;
            final_window <= 1'b0;
            fail         <= 1'b0;
            wait_count   <= settle;
            state        <= SETTLE;
          end

        // the bank and the synchronizers settle after each code step
        SETTLE:
          if (wait_count == 8'd0) begin
            measure <= 1'b1;
            state   <= COUNT;
          end else begin
            wait_count <= wait_count - 8'd1;
          end

        COUNT:
          if (count_done) begin
            if (count == 16'd0) begin
              fail  <= 1'b1;
              done  <= 1'b1;
              state <= IDLE;
            end else if (final_window) begin
              last_count <= count;
              state      <= FINAL;
            end else begin
              // keep the capacitor while the band stays above the target less half a band
              if (count + 16'(offset) >= target) begin
                decided    <= coarse;
                last_count <= count;
                have_count <= 1'b1;
              end
              if (bit_index == 3'd0) begin
                if (count + 16'(offset) >= target || have_count) begin
                  coarse <= (count + 16'(offset) >= target) ? coarse : decided;
                  state  <= FINAL;
                end else begin
                  // no trial kept, so the top band is counted before the preset
                  coarse       <= decided;
                  final_window <= 1'b1;
                  wait_count   <= settle;
                  state        <= SETTLE;
                end
              end else begin
                coarse     <= ((count + 16'(offset) >= target) ? coarse : decided) | (7'd1 << (bit_index - 3'd1));
                bit_index  <= bit_index - 3'd1;
                wait_count <= settle;
                state      <= SETTLE;
              end
            end
          end

        // fine preset from the last count, then the rail check
        FINAL: begin
          if (preset < 0)
            integ <= '0;
          else if (preset > 30'sd255 * 30'sd65536)
            integ <= 24'hFF0000;
          else
            integ <= 24'(preset);
          fail  <= (coarse == 7'd0 || coarse == 7'd127)
                   && (error > 18'(rail_tolerance) || error < -18'(rail_tolerance));
          state <= FINISH;
        end

        FINISH: begin
          done  <= 1'b1;
          state <= IDLE;
        end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
