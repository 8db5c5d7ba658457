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
    IDLE, SETTLE, COUNT, WAIT, PRODUCT, DIVIDE, PRESET, FINISH
  } state_t;

  // work done in the bottom window, in this order
  typedef enum logic [2:0] {
    HALT, SQUARE_TARGET, SQUARE_TOP, SCALE, READY
  } work_t;

  // band trials: top of the range, bottom of the range, then the computed band on a double window
  localparam logic [1:0] TRIAL_TOP    = 2'd0;
  localparam logic [1:0] TRIAL_BOTTOM = 2'd1;
  localparam logic [1:0] TRIAL_FINAL  = 2'd2;

  localparam logic [7:0] SQUARE_LAST  = 8'd25;
  localparam logic [7:0] SCALE_LAST   = 8'd33;
  localparam logic [7:0] PRODUCT_LAST = 8'd26;
  localparam logic [7:0] DIVIDE_LAST  = 8'd8;
  localparam logic [7:0] PRESET_LAST  = 8'd7;

  state_t       state;
  work_t        work;
  logic [1:0]   trial;
  logic [7:0]   steps;

  // settings taken when the search starts
  logic [15:0]  target_held;
  logic [7:0]   fine_per_count_held;
  logic [7:0]   band_lsb_held;
  logic [7:0]   rail_tolerance_held;
  logic         held_clk;

  // the held settings are clocked on a start alone
  pll_clock_gate held_gate (
    .clk       (clk),
    .enable    (start && !stop),
    .gated_clk (held_clk)
  );

  always_ff @(posedge held_clk or negedge rst_n)
    if (!rst_n) begin
      target_held         <= '0;
      fine_per_count_held <= '0;
      band_lsb_held       <= '0;
      rail_tolerance_held <= '0;
    end else begin
      target_held         <= target;
      fine_per_count_held <= fine_per_count;
      band_lsb_held       <= band_lsb;
      rail_tolerance_held <= rail_tolerance;
    end

  logic         working;
  logic         last_square;

  assign working     = (state == COUNT || state == WAIT) && trial == TRIAL_BOTTOM;
  assign last_square = steps == SQUARE_LAST;

  // Operands of the bottom count's products: 254 (top^2 - target^2) and target^2. The numerator
  // and denominator rows hold the top count and top^2 until the products start.
  logic [33:0]  scaled;
  logic [25:0]  target_squared;
  logic [60:0]  numerator;
  logic [51:0]  denominator;
  logic         borrow;
  logic         nonzero;
  logic         positive;
  logic         saturated;

  // serial squarer: one bit of the square a cycle, least significant first
  logic [12:0]  factor;
  logic [12:0]  square_partial;
  logic [13:0]  square_sum;
  logic         factor_bit;
  logic         square_bit;

  always_comb begin
    case (work)
      SQUARE_TARGET: factor = target_held[12:0];
      SQUARE_TOP:    factor = numerator[12:0];
      default:       factor = count[12:0];
    endcase
  end

  assign factor_bit = (steps < 8'd13) ? factor[steps[3:0]] : 1'b0;
  assign square_sum = {1'b0, square_partial} + (factor_bit ? {1'b0, factor} : 14'd0);
  assign square_bit = square_sum[0];

  // the products take the square's bits one cycle late, from a register
  logic         square_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      square_held <= 1'b0;
    else
      square_held <= square_bit;

  // serial differences: top^2 - target^2 and 256 a - 2 a in the bottom window, top^2 - bottom^2 in
  // the products
  logic         minuend_bit;
  logic         subtrahend_bit;
  logic         difference_bit;
  logic         borrow_next;
  logic         range_bit;
  logic         range_borrow;

  assign minuend_bit    = (work == SCALE) ? scaled[0] : square_bit;
  assign subtrahend_bit = (work == SCALE) ? (steps <= 8'd26) && scaled[7] : target_squared[0];
  assign difference_bit = minuend_bit ^ subtrahend_bit ^ borrow;
  assign borrow_next    = (!minuend_bit && (subtrahend_bit || borrow)) || (subtrahend_bit && borrow);
  assign range_bit      = denominator[0] ^ square_held ^ borrow;
  assign range_borrow   = (!denominator[0] && (square_held || borrow)) || (square_held && borrow);

  // shift-and-add rows, one multiplier bit a cycle
  logic         numerator_add;
  logic         denominator_add;
  logic [33:0]  numerator_addend;
  logic [25:0]  denominator_addend;
  logic [34:0]  numerator_sum;
  logic [26:0]  denominator_sum;

  assign numerator_add      = positive && square_held;
  assign denominator_add    = (state == PRESET) ? fine_per_count_held[steps[2:0]] : range_bit;
  assign numerator_addend   = numerator_add ? scaled : 34'd0;
  assign denominator_addend = denominator_add ? target_squared : 26'd0;

  // Each row adds in two halves, the upper one formed for both carries, to keep the carry chain
  // within a clk_ref cycle at slow. The keep attributes stop the area-driven mapping from folding
  // the halves back into one ripple carry.
  (* keep *) logic [17:0] numerator_low;
  (* keep *) logic [17:0] numerator_plain;
  (* keep *) logic [17:0] numerator_carried;
  (* keep *) logic [13:0] denominator_low;
  (* keep *) logic [13:0] denominator_plain;
  (* keep *) logic [13:0] denominator_carried;

  assign numerator_low       = {1'b0, numerator[42:26]} + {1'b0, numerator_addend[16:0]};
  assign numerator_plain     = {1'b0, numerator[59:43]} + {1'b0, numerator_addend[33:17]};
  assign numerator_carried   = {1'b0, numerator[59:43]} + {1'b0, numerator_addend[33:17]} + 18'd1;
  assign numerator_sum       = {numerator_low[17] ? numerator_carried : numerator_plain, numerator_low[16:0]};
  assign denominator_low     = {1'b0, denominator[38:26]} + {1'b0, denominator_addend[12:0]};
  assign denominator_plain   = {1'b0, denominator[51:39]} + {1'b0, denominator_addend[25:13]};
  assign denominator_carried = {1'b0, denominator[51:39]} + {1'b0, denominator_addend[25:13]} + 14'd1;
  assign denominator_sum     = {denominator_low[13] ? denominator_carried : denominator_plain,
                                denominator_low[12:0]};

  // Restoring division, the remainder with the next numerator bit against the denominator. The
  // subtraction runs in 9-bit sections, each formed for both incoming carries, for the same reason.
  logic [53:0]  division;
  logic         quotient_bit;
  logic [6:0]   band_rounded_up;
  logic [53:0]  division_left;
  logic [53:0]  division_right;

  (* keep *) logic [9:0] section_plain [6];
  (* keep *) logic [9:0] section_carried [6];
  (* keep *) logic [6:0] section_carry;

  assign division_left     = {1'b0, numerator[60:8]};
  assign division_right    = ~{2'b0, denominator};
  assign section_carry[0]  = 1'b1;

  for (genvar section = 0; section < 6; section++) begin : sections
    assign section_plain[section]   = {1'b0, division_left[9 * section +: 9]} + {1'b0, division_right[9 * section +: 9]};
    assign section_carried[section] = {1'b0, division_left[9 * section +: 9]} + {1'b0, division_right[9 * section +: 9]}
                                      + 10'd1;
    assign division[9 * section +: 9] = section_carry[section] ? section_carried[section][8:0]
                                                               : section_plain[section][8:0];
    assign section_carry[section + 1] = section_carry[section] ? section_carried[section][9]
                                                               : section_plain[section][9];
  end

  assign quotient_bit    = section_carry[6];
  assign band_rounded_up = numerator[6:0] + 7'd1;

  // fine preset from the final count: 1024 + (2 target - count) fine_per_count, the upper 19 bits
  // of the 32-bit preset, which wrap as the 32-bit value does
  logic signed [18:0] error;
  logic signed [18:0] offset;
  logic signed [19:0] offset_wide;
  logic signed [19:0] band_upper;
  logic signed [19:0] band_lower;
  logic signed [19:0] band_step;
  logic signed [19:0] nearest;
  logic               band_up;
  logic               band_down;
  logic [10:0]        preset_integ;
  logic [10:0]        integ_upper;

  assign error       = signed'({2'b0, target_held, 1'b0} - {3'b0, count});
  assign offset      = signed'(denominator[36:18]);
  assign offset_wide = 20'(offset);
  assign band_upper  = signed'({10'd1, band_lsb_held, 2'd0});
  assign band_lower  = 20'sd1024 - signed'({10'd0, band_lsb_held, 2'd0});
  assign band_step   = signed'({9'd0, band_lsb_held, 3'd0});

  // one band further when the preset lies more than half a band from mid-scale
  assign band_up   = (offset_wide > band_upper) && coarse != 7'd0;
  assign band_down = (offset_wide < band_lower) && coarse != 7'd127;
  assign nearest   = offset_wide + (band_up ? ~band_step : (band_down ? band_step : 20'sd0)) + 20'(band_up);

  assign preset_integ = (nearest < 0) ? 11'd0 : ((nearest > 20'sd2040) ? 11'd2040 : nearest[10:0]);

  assign integ          = {integ_upper, 13'd0};
  assign measure_window = (trial == TRIAL_FINAL) ? {window, 1'b0} : {1'b0, window};
  assign busy           = state != IDLE;

  // arithmetic
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      work                <= HALT;
      square_partial      <= '0;
      scaled              <= '0;
      target_squared      <= '0;
      numerator           <= '0;
      denominator         <= '0;
      borrow              <= 1'b0;
      nonzero             <= 1'b0;
      positive            <= 1'b0;
      saturated           <= 1'b0;
    end else if (start && !stop) begin
      work                <= HALT;
      square_partial      <= '0;
    end else if (state == COUNT && count_done && !measure && trial == TRIAL_TOP) begin
      // the top count waits in the numerator row, which stays clear above it
      numerator   <= {48'd0, count[12:0]};
      denominator <= '0;
      scaled      <= '0;
      borrow      <= 1'b0;
      nonzero     <= 1'b0;
      work        <= SQUARE_TARGET;
    end else if (working && work != READY) begin
      if (work != SCALE)
        square_partial <= square_sum[13:1];
      case (work)
        SQUARE_TARGET:
          target_squared <= {square_bit, target_squared[25:1]};

        // top^2 into the denominator row, and top^2 - target^2 into the scaled row's upper bits
        SQUARE_TOP: begin
          denominator[25:0] <= {square_bit, denominator[25:1]};
          target_squared    <= {target_squared[0], target_squared[25:1]};
          scaled            <= {difference_bit, scaled[33:1]};
          borrow            <= borrow_next;
          nonzero           <= nonzero || difference_bit;
          if (last_square)
            positive <= !borrow_next && (nonzero || difference_bit);
        end

        // 256 a - 2 a, with 2 a read seven places up until the results reach it
        SCALE: begin
          scaled <= {difference_bit, scaled[33:1]};
          borrow <= borrow_next;
        end

        default: ;
      endcase
      if ((work != SCALE && last_square) || (work == SCALE && steps == SCALE_LAST)) begin
        borrow  <= 1'b0;
        nonzero <= 1'b0;
        work    <= work_t'(work + 3'd1);
      end
    end else if (state == PRODUCT) begin
      // bottom^2 bit by bit into both rows: 254 a bottom^2 and target^2 (top^2 - bottom^2)
      square_partial <= square_sum[13:1];
      if (steps != 8'd0) begin
        numerator   <= {1'b0, numerator_sum, numerator[25:1]};
        denominator <= {denominator_sum, denominator[25:1]};
        borrow      <= range_borrow;
        nonzero     <= nonzero || range_bit;
      end
    end else if (state == DIVIDE) begin
      numerator <= {quotient_bit ? division[51:0] : numerator[59:8], numerator[7:0], quotient_bit};
      if (steps == 8'd0)
        saturated <= quotient_bit;
    end else if (state == COUNT && count_done && !measure && trial == TRIAL_FINAL) begin
      // the preset's product starts from mid-scale
      target_squared[18:0] <= error;
      denominator[51:26]   <= 26'd1024;
    end else if (state == PRESET) begin
      denominator <= {denominator_sum, denominator[25:1]};
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      trial       <= TRIAL_TOP;
      steps       <= '0;
      coarse      <= 7'd64;
      integ_upper <= 11'd1024;
      measure     <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      if (stop) begin
        state <= IDLE;
      end else if (start) begin
        // a start while running begins again from the first trial
        trial       <= TRIAL_TOP;
        coarse      <= 7'd0;
        integ_upper <= 11'd1024;
        fail        <= 1'b0;
        steps       <= settle;
        state       <= SETTLE;
      end else begin
      case (state)
        IDLE: ;

        // the bank and the synchronizers settle after each code step
        SETTLE:
          if (steps == 8'd0) begin
            measure <= 1'b1;
            state   <= COUNT;
          end else begin
            steps <= steps - 8'd1;
          end

        // A window that ends as this one starts is another's, left over from a restart or a check.
        COUNT: begin
          if (working && work != READY)
            steps <= (steps == SQUARE_LAST && work != SCALE) || steps == SCALE_LAST ? 8'd0 : steps + 8'd1;
          if (count_done && !measure) begin
            if (count == 16'd0) begin
              // dead oscillator
              fail  <= 1'b1;
              done  <= 1'b1;
              state <= IDLE;
            end else if (trial == TRIAL_TOP) begin
              trial <= TRIAL_BOTTOM;
              coarse <= 7'd127;
              steps <= settle;
              state <= SETTLE;
            end else if (trial == TRIAL_BOTTOM) begin
              if (work == READY) begin
                steps <= '0;
                state <= PRODUCT;
              end else begin
                state <= WAIT;
              end
            end else begin
              steps <= '0;
              state <= PRESET;
            end
          end
        end

        // windows too short for the work on the top count
        WAIT:
          if (work == READY) begin
            steps <= '0;
            state <= PRODUCT;
          end else begin
            steps <= (steps == SQUARE_LAST && work != SCALE) || steps == SCALE_LAST ? 8'd0 : steps + 8'd1;
          end

        // 1/f^2 is linear in the code, so the band for the target is
        // 127 (top^2 - target^2) bottom^2 / ((top^2 - bottom^2) target^2), counts for frequencies
        PRODUCT:
          if (steps == PRODUCT_LAST) begin
            steps <= '0;
            if (range_borrow || !(nonzero || range_bit)) begin
              // the top of the range is not above its bottom
              fail  <= 1'b1;
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              state <= DIVIDE;
            end
          end else begin
            steps <= steps + 8'd1;
          end

        // Twice the band to round it, after a first step that finds a quotient of 256 or more.
        DIVIDE:
          if (steps == DIVIDE_LAST) begin
            if (saturated || numerator[6:0] == 7'd127)
              coarse <= 7'd127;
            else if (quotient_bit)
              coarse <= band_rounded_up;
            else
              coarse <= numerator[6:0];
            trial <= TRIAL_FINAL;
            steps <= settle;
            state <= SETTLE;
          end else begin
            steps <= steps + 8'd1;
          end

        PRESET:
          if (steps == PRESET_LAST)
            state <= FINISH;
          else
            steps <= steps + 8'd1;

        // the nearest band and the rail check
        FINISH: begin
          integ_upper <= preset_integ;
          if (band_up)
            coarse <= coarse - 7'd1;
          else if (band_down)
            coarse <= coarse + 7'd1;
          fail  <= (coarse == 7'd0 || coarse == 7'd127)
                   && (error > signed'({11'd0, rail_tolerance_held}) || error < -signed'({11'd0, rail_tolerance_held}));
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
