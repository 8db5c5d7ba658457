// previous revision of pll_band_search, kept as the reference for the bit-for-bit testbench
`timescale 1ps/1ps
module pll_band_search_reference (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  window,
  input  logic [15:0] target,
  input  logic [7:0]  rail_tolerance,
  input  logic [7:0]  fine_per_count,
  input  logic [7:0]  band_lsb,
  input  logic [7:0]  settle,
  input  logic [15:0] count,
  input  logic        count_done,
  output logic        measure,
  output logic [8:0]  measure_window,
  output logic [6:0]  coarse,
  output logic [23:0] integ,
  output logic        done,
  output logic        fail
);

  typedef enum logic [3:0] {
    IDLE, SETTLE, COUNT, SQUARE_TOP, SQUARE_BOTTOM, SQUARE_TARGET, NUMERATOR, DENOMINATOR,
    DIVIDE, PRESET, FINISH
  } state_t;

  // band trials: top of the range, bottom of the range, then the computed band on a double window
  localparam logic [1:0] TRIAL_TOP    = 2'd0;
  localparam logic [1:0] TRIAL_BOTTOM = 2'd1;
  localparam logic [1:0] TRIAL_FINAL  = 2'd2;

  state_t       state;
  logic [1:0]   trial;
  logic [7:0]   wait_count;
  logic [15:0]  count_top;
  logic [15:0]  count_bottom;
  logic [15:0]  count_final;
  logic [25:0]  top_squared;
  logic [25:0]  bottom_squared;
  logic [25:0]  target_squared;
  logic [59:0]  numerator;
  logic [51:0]  denominator;
  logic [8:0]   quotient;
  logic [3:0]   divide_step;
  logic [25:0]  factor_a;
  logic [25:0]  factor_b;
  logic [51:0]  product;
  logic [25:0]  top_narrow;
  logic [25:0]  bottom_narrow;
  logic [25:0]  target_narrow;

  // one multiplier, shared by the steps of the computation; single-window counts stay below 2^13
  // for windows up to 255 cycles and the top of the range
  assign product       = factor_a * factor_b;
  assign top_narrow    = 26'(count_top[12:0]);
  assign bottom_narrow = 26'(count_bottom[12:0]);
  assign target_narrow = 26'(target[12:0]);

  always_comb begin
    factor_a = '0;
    factor_b = '0;
    case (state)
      SQUARE_TOP:    begin factor_a = top_narrow;                     factor_b = top_narrow;     end
      SQUARE_BOTTOM: begin factor_a = bottom_narrow;                  factor_b = bottom_narrow;  end
      SQUARE_TARGET: begin factor_a = target_narrow;                  factor_b = target_narrow;  end
      NUMERATOR:     begin factor_a = top_squared - target_squared;   factor_b = bottom_squared; end
      DENOMINATOR:   begin factor_a = top_squared - bottom_squared;   factor_b = target_squared; end
      default: ;
    endcase
  end

  // fine preset from the final count on the double window, where a count is half a window count
  logic signed [18:0] error;
  logic signed [31:0] preset;
  logic signed [31:0] band;
  logic signed [31:0] nearest;
  logic               band_up;
  logic               band_down;

  assign error  = 19'(signed'({3'b000, target, 1'b0})) - 19'(signed'({3'b000, count_final}));
  assign preset = 32'sd128 * 32'sd65536 + ((32'(error) * 32'(signed'({1'b0, fine_per_count}))) <<< 13);

  // one band further when the preset lies more than half a band from mid-scale
  assign band      = 32'(signed'({1'b0, band_lsb})) <<< 16;
  assign band_up   = (preset > 32'sd128 * 32'sd65536 + (band >>> 1)) && coarse != 7'd0;
  assign band_down = (preset < 32'sd128 * 32'sd65536 - (band >>> 1)) && coarse != 7'd127;
  assign nearest   = band_up ? preset - band : (band_down ? preset + band : preset);

  assign measure_window = (trial == TRIAL_FINAL) ? {window, 1'b0} : {1'b0, window};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      trial          <= TRIAL_TOP;
      wait_count     <= '0;
      count_top      <= '0;
      count_bottom   <= '0;
      count_final    <= '0;
      top_squared    <= '0;
      bottom_squared <= '0;
      target_squared <= '0;
      numerator      <= '0;
      denominator    <= '0;
      quotient       <= '0;
      divide_step    <= '0;
      coarse         <= 7'd64;
      integ          <= 24'h800000;
      measure        <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            trial      <= TRIAL_TOP;
            coarse     <= 7'd0;
            integ      <= 24'h800000;
            fail       <= 1'b0;
            wait_count <= settle;
            state      <= SETTLE;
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
              // dead oscillator
              fail  <= 1'b1;
              done  <= 1'b1;
              state <= IDLE;
            end else if (trial == TRIAL_TOP) begin
              count_top  <= count;
              trial      <= TRIAL_BOTTOM;
              coarse     <= 7'd127;
              wait_count <= settle;
              state      <= SETTLE;
            end else if (trial == TRIAL_BOTTOM) begin
              count_bottom <= count;
              state        <= SQUARE_TOP;
            end else begin
              count_final <= count;
              state       <= PRESET;
            end
          end

        // 1/f^2 is linear in the code, so the band for the target is
        // 127 (top^2 - target^2) bottom^2 / ((top^2 - bottom^2) target^2), counts for frequencies
        SQUARE_TOP: begin
          top_squared <= product[25:0];
          state       <= SQUARE_BOTTOM;
        end

        SQUARE_BOTTOM: begin
          bottom_squared <= product[25:0];
          state          <= SQUARE_TARGET;
        end

        SQUARE_TARGET: begin
          target_squared <= product[25:0];
          state          <= NUMERATOR;
        end

        NUMERATOR: begin
          // a range whose top lies below the target ends at the top band and fails its check
          numerator <= (top_squared > target_squared) ? 60'(product) * 60'd254 : '0;
          state     <= DENOMINATOR;
        end

        DENOMINATOR: begin
          denominator <= product;
          quotient    <= '0;
          divide_step <= 4'd8;
          if (top_squared <= bottom_squared) begin
            fail  <= 1'b1;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            state <= DIVIDE;
          end
        end

        // restoring division, one quotient bit a cycle, twice the band to round it
        DIVIDE: begin
          if (numerator >= (60'(denominator) << divide_step)) begin
            numerator <= numerator - (60'(denominator) << divide_step);
            quotient  <= quotient | (9'd1 << divide_step);
          end
          if (divide_step == 4'd0) begin
            trial      <= TRIAL_FINAL;
            wait_count <= settle;
            state      <= SETTLE;
          end else begin
            divide_step <= divide_step - 4'd1;
          end
          if (divide_step == 4'd0) begin
            if ((numerator >= 60'(denominator) ? quotient | 9'd1 : quotient) >= 9'd254)
              coarse <= 7'd127;
            else
              coarse <= 7'(((numerator >= 60'(denominator) ? quotient | 9'd1 : quotient) + 9'd1) >> 1);
          end
        end

        // fine preset from the final count, the nearest band, and the rail check
        PRESET: begin
          if (nearest < 0)
            integ <= '0;
          else if (nearest > 32'sd255 * 32'sd65536)
            integ <= 24'hFF0000;
          else
            integ <= 24'(nearest);
          if (band_up)
            coarse <= coarse - 7'd1;
          else if (band_down)
            coarse <= coarse + 7'd1;
          fail  <= (coarse == 7'd0 || coarse == 7'd127)
                   && (error > 19'(rail_tolerance) || error < -19'(rail_tolerance));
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
