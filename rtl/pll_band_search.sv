`timescale 1ps/1ps
module pll_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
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
  output logic        fail,
  output logic        busy
);

  typedef enum logic [3:0] {
    IDLE, SETTLE, COUNT, WAIT, SQUARE_BOTTOM, PRODUCT, DIVIDE, PRESET, FINISH
  } state_t;

  // band trials: top of the range, bottom of the range, then the computed band on a double window
  localparam logic [1:0] TRIAL_TOP    = 2'd0;
  localparam logic [1:0] TRIAL_BOTTOM = 2'd1;
  localparam logic [1:0] TRIAL_FINAL  = 2'd2;

  // steps of the arithmetic that runs inside the counting windows
  localparam logic [4:0] SQUARE_STEPS     = 5'd13;
  localparam logic [4:0] SCALE_STEPS      = 5'd8;
  localparam logic [4:0] DIFFERENCE_LOW   = 5'd13;
  localparam logic [4:0] DIFFERENCE_HIGH  = 5'd14;
  localparam logic [4:0] TIMES_254_LOW    = 5'd15;
  localparam logic [4:0] TIMES_254_MIDDLE = 5'd16;
  localparam logic [4:0] TIMES_254_HIGH   = 5'd17;
  localparam logic [4:0] WINDOW_READY     = 5'd18;

  state_t       state;
  logic [1:0]   trial;
  logic [7:0]   wait_count;
  logic [1:0]   phase;

  // settings taken when the search starts
  logic [15:0]  target_held;
  logic [7:0]   fine_per_count_held;
  logic [7:0]   band_lsb_held;
  logic [7:0]   rail_tolerance_held;

  // window arithmetic
  logic [4:0]   target_step;
  logic [4:0]   top_step;
  logic [12:0]  top_narrow;
  logic [25:0]  target_squared;
  logic [25:0]  top_squared;
  logic [17:0]  target_scaled;
  logic [7:0]   scale_bits;
  logic [25:0]  difference;
  logic         borrow;
  logic         positive;
  logic [33:0]  scaled;
  logic [33:0]  scaled_high;
  logic [33:0]  scaled_low;
  logic [13:0]  target_sum;
  logic [13:0]  top_sum;
  logic signed [19:0] rail_low;
  logic signed [19:0] rail_high;
  logic         ready;

  assign target_sum  = {1'b0, target_squared[25:13]} + (target_squared[0] ? {1'b0, target_held[12:0]} : 14'd0);
  assign top_sum     = {1'b0, top_squared[25:13]} + (top_squared[0] ? {1'b0, top_narrow} : 14'd0);
  assign scaled_high = {difference, 8'd0};
  assign scaled_low  = {7'd0, difference, 1'b0};
  assign ready       = (top_step == WINDOW_READY);

  // products of the bottom count
  logic [25:0]  bottom_squared;
  logic [25:0]  bottom_difference;
  logic         range_empty;
  logic [25:0]  bottom_square_now;
  logic [59:0]  numerator_now;
  logic [51:0]  denominator_now;

  assign bottom_square_now = 26'(count[12:0]) * 26'(count[12:0]);
  assign numerator_now     = 60'(positive ? scaled : 34'd0) * 60'(bottom_squared);
  assign denominator_now   = 52'(bottom_difference) * 52'(target_squared);

  // restoring division, one quotient bit a cycle
  logic [59:0]  remainder;
  logic [59:0]  divisor;
  logic [7:0]   quotient;
  logic [2:0]   divide_step;
  logic [60:0]  division;
  logic [6:0]   band_rounded_up;

  // Compare and subtract in 10-bit sections, each formed for both incoming carries, so that the
  // carry passes through six selections instead of 60 bits. The keep attributes stop the
  // area-driven mapping from folding the sections back into one ripple carry.
  (* keep *) logic [10:0] section_plain [6];
  (* keep *) logic [10:0] section_carried [6];
  (* keep *) logic [6:0]  section_carry;

  assign section_carry[0] = 1'b1;

  for (genvar section = 0; section < 6; section++) begin : sections
    assign section_plain[section]   = {1'b0, remainder[10 * section +: 10]} + {1'b0, ~divisor[10 * section +: 10]};
    assign section_carried[section] = {1'b0, remainder[10 * section +: 10]} + {1'b0, ~divisor[10 * section +: 10]}
                                      + 11'd1;
    assign division[10 * section +: 10] = section_carry[section] ? section_carried[section][9:0]
                                                                 : section_plain[section][9:0];
    assign section_carry[section + 1]   = section_carry[section] ? section_carried[section][10]
                                                                 : section_plain[section][10];
  end

  assign division[60] = section_carry[6];

  assign band_rounded_up = quotient[7:1] + 7'd1;

  // fine preset from the final count on the double window
  logic [18:0]        count_scaled;
  logic signed [18:0] offset;
  logic signed [19:0] offset_wide;
  logic signed [19:0] band_upper;
  logic signed [19:0] band_lower;
  logic signed [19:0] band_step;
  logic signed [19:0] nearest;
  logic               band_up;
  logic               band_down;
  logic signed [19:0] count_wide;
  logic [23:0]        preset_integ;
  logic               band_up_held;
  logic               band_down_held;

  // The preset, 2^23 + (2 target - count) fine_per_count 2^13 in 32 bits, has its low 13 bits at
  // zero, so only its upper 19 bits are formed, and they wrap as the 32-bit value does.
  assign count_scaled = 19'(count) * 19'(fine_per_count_held);
  assign offset       = signed'({target_scaled, 1'b0} - count_scaled);
  assign offset_wide  = 20'(offset);
  assign band_upper   = signed'({10'd1, band_lsb_held, 2'd0});
  assign band_lower   = 20'sd1024 - signed'({10'd0, band_lsb_held, 2'd0});
  assign band_step    = signed'({9'd0, band_lsb_held, 3'd0});

  // one band further when the preset lies more than half a band from mid-scale
  assign band_up   = (offset_wide > band_upper) && coarse != 7'd0;
  assign band_down = (offset_wide < band_lower) && coarse != 7'd127;
  assign nearest   = band_up ? offset_wide - band_step : (band_down ? offset_wide + band_step : offset_wide);

  assign preset_integ = (nearest < 0) ? 24'd0 : ((nearest > 20'sd2040) ? 24'hFF0000 : {nearest[10:0], 13'd0});

  assign count_wide = signed'({4'd0, count});

  assign measure_window = (trial == TRIAL_FINAL) ? {window, 1'b0} : {1'b0, window};
  assign busy           = state != IDLE;

  // arithmetic inside the windows
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target_held         <= '0;
      fine_per_count_held <= '0;
      band_lsb_held       <= '0;
      rail_tolerance_held <= '0;
      target_step         <= SQUARE_STEPS;
      top_step            <= WINDOW_READY;
      top_narrow          <= '0;
      target_squared      <= '0;
      top_squared         <= '0;
      target_scaled       <= '0;
      scale_bits          <= '0;
      difference          <= '0;
      borrow              <= 1'b0;
      positive            <= 1'b0;
      scaled              <= '0;
      rail_low            <= '0;
      rail_high           <= '0;
    end else begin
      rail_low  <= signed'({3'd0, target_held, 1'b0}) - signed'({12'd0, rail_tolerance_held});
      rail_high <= signed'({3'd0, target_held, 1'b0}) + signed'({12'd0, rail_tolerance_held});

      if (start && !stop) begin
        target_held         <= target;
        fine_per_count_held <= fine_per_count;
        band_lsb_held       <= band_lsb;
        rail_tolerance_held <= rail_tolerance;
        target_squared      <= {13'd0, target[12:0]};
        target_scaled       <= 18'd2;
        scale_bits          <= fine_per_count;
        target_step         <= '0;
        top_step            <= WINDOW_READY;
      end else if (target_step != SQUARE_STEPS) begin
        // shift-add square, and 512 + target fine_per_count bit by bit from the top
        target_squared <= {target_sum, target_squared[12:1]};
        if (target_step < SCALE_STEPS) begin
          target_scaled <= {target_scaled[16:0], 1'b0} + (scale_bits[7] ? 18'(target_held) : 18'd0);
          scale_bits    <= {scale_bits[6:0], 1'b0};
        end
        target_step <= target_step + 5'd1;
      end

      if (state == COUNT && count_done && trial == TRIAL_TOP) begin
        top_narrow  <= count[12:0];
        top_squared <= {13'd0, count[12:0]};
        top_step    <= '0;
      end else if (top_step < SQUARE_STEPS) begin
        top_squared <= {top_sum, top_squared[12:1]};
        top_step    <= top_step + 5'd1;
      end else if (top_step != WINDOW_READY) begin
        case (top_step)
          DIFFERENCE_LOW:
            {borrow, difference[12:0]} <= {1'b0, top_squared[12:0]} - {1'b0, target_squared[12:0]};
          DIFFERENCE_HIGH:
            {borrow, difference[25:13]} <= {1'b0, top_squared[25:13]} - {1'b0, target_squared[25:13]}
                                           - {13'd0, borrow};
          TIMES_254_LOW: begin
            positive <= !borrow && difference != 26'd0;
            {borrow, scaled[11:0]} <= {1'b0, scaled_high[11:0]} - {1'b0, scaled_low[11:0]};
          end
          TIMES_254_MIDDLE:
            {borrow, scaled[23:12]} <= {1'b0, scaled_high[23:12]} - {1'b0, scaled_low[23:12]}
                                       - {12'd0, borrow};
          TIMES_254_HIGH:
            scaled[33:24] <= scaled_high[33:24] - scaled_low[33:24] - {9'd0, borrow};
          default: ;
        endcase
        top_step <= top_step + 5'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= IDLE;
      trial             <= TRIAL_TOP;
      wait_count        <= '0;
      phase             <= '0;
      bottom_squared    <= '0;
      bottom_difference <= '0;
      range_empty       <= 1'b0;
      remainder         <= '0;
      divisor           <= '0;
      quotient          <= '0;
      divide_step       <= '0;
      coarse            <= 7'd64;
      integ             <= 24'h800000;
      band_up_held      <= 1'b0;
      band_down_held    <= 1'b0;
      measure           <= 1'b0;
      done              <= 1'b0;
      fail              <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      if (stop) begin
        phase <= '0;
        state <= IDLE;
      end else if (start) begin
        // a start while running begins again from the first trial
        trial      <= TRIAL_TOP;
        coarse     <= 7'd0;
        integ      <= 24'h800000;
        fail       <= 1'b0;
        phase      <= '0;
        wait_count <= settle;
        state      <= SETTLE;
      end else begin
      case (state)
        IDLE: ;

        // the bank and the synchronizers settle after each code step
        SETTLE:
          if (wait_count == 8'd0) begin
            measure <= 1'b1;
            state   <= COUNT;
          end else begin
            wait_count <= wait_count - 8'd1;
          end

        // A window that ends as this one starts is another's, left over from a restart or a check.
        COUNT:
          if (count_done && !measure) begin
            phase <= '0;
            if (count == 16'd0) begin
              // dead oscillator
              fail  <= 1'b1;
              done  <= 1'b1;
              state <= IDLE;
            end else if (trial == TRIAL_TOP) begin
              trial      <= TRIAL_BOTTOM;
              coarse     <= 7'd127;
              wait_count <= settle;
              state      <= SETTLE;
            end else if (trial == TRIAL_BOTTOM) begin
              if (ready)
                state <= SQUARE_BOTTOM;
              else
                state <= WAIT;
            end else begin
              state <= PRESET;
            end
          end

        // windows too short for the window arithmetic
        WAIT:
          if (ready)
            state <= SQUARE_BOTTOM;

        // 1/f^2 is linear in the code, so the band for the target is
        // 127 (top^2 - target^2) bottom^2 / ((top^2 - bottom^2) target^2), counts for frequencies.
        // The bottom count's products run on multicycle paths from operands held here and in the
        // counter, which starts no window until the final band is set.
        SQUARE_BOTTOM: begin
          phase <= phase + 2'd1;
          if (phase == 2'd1) begin
            bottom_squared    <= bottom_square_now;
            bottom_difference <= top_squared - bottom_square_now;
            range_empty       <= (top_squared <= bottom_square_now);
            phase             <= '0;
            state             <= PRODUCT;
          end
        end

        PRODUCT: begin
          phase <= phase + 2'd1;
          if (phase == 2'd2) begin
            remainder   <= numerator_now;
            divisor     <= {1'b0, denominator_now, 7'd0};
            quotient    <= '0;
            divide_step <= 3'd7;
            phase       <= '0;
            if (range_empty) begin
              fail  <= 1'b1;
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              state <= DIVIDE;
            end
          end
        end

        // Twice the band to round it. The quotient's bit 8 is left out, because a quotient of 256
        // or more sets every lower bit and ends at the top band as before.
        DIVIDE: begin
          if (division[60]) begin
            remainder <= division[59:0];
            quotient  <= quotient | (8'd1 << divide_step);
          end
          divisor <= divisor >> 1;
          // half the quotient rounded, from its upper bits and the last one, and 127 from 254 up
          if (divide_step == 3'd0) begin
            if (quotient[7:1] == 7'd127)
              coarse <= 7'd127;
            else if (division[60])
              coarse <= band_rounded_up;
            else
              coarse <= quotient[7:1];
            trial      <= TRIAL_FINAL;
            wait_count <= settle;
            state      <= SETTLE;
          end else begin
            divide_step <= divide_step - 3'd1;
          end
        end

        // fine preset from the final count, the nearest band, and the rail check, the first two on
        // a multicycle path from the held count and settings
        PRESET: begin
          phase <= phase + 2'd1;
          if (phase == 2'd1) begin
            integ          <= preset_integ;
            band_up_held   <= band_up;
            band_down_held <= band_down;
            fail           <= (coarse == 7'd0 || coarse == 7'd127)
                              && (count_wide < rail_low || count_wide > rail_high);
            phase          <= '0;
            state          <= FINISH;
          end
        end

        FINISH: begin
          if (band_up_held)
            coarse <= coarse - 7'd1;
          else if (band_down_held)
            coarse <= coarse + 7'd1;
          done  <= 1'b1;
          state <= IDLE;
        end

        default:
          state <= IDLE;
      endcase
      end
    end
  end

endmodule
