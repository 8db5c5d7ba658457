`timescale 1ps/1ps
module pll_gain_cal #(
  parameter logic [3:0] FALLBACK_LAG_A = 4'd6,
  parameter logic [3:0] FALLBACK_LAG_B = 4'd2,
  parameter int         REVERSALS      = 4
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              active,
  input  logic              early,
  input  logic [7:0]        kp_start,
  input  logic [3:0]        lag_a,
  input  logic [3:0]        lag_b,
  input  logic signed [7:0] target,
  input  logic [3:0]        block,
  input  logic [7:0]        kp_min,
  input  logic [7:0]        kp_max,
  output logic [7:0]        kp,
  output logic              limit,
  output logic              settled,
  output logic              guard
);

  logic [15:0]        history;
  logic               lags_unusable;
  logic [3:0]         use_a;
  logic [3:0]         use_b;
  logic [7:0]         ceiling;
  logic [7:0]         floor;
  logic [7:0]         start;
  logic               equal_a;
  logic               equal_b;
  logic signed [2:0]  product;
  logic signed [17:0] sum;
  logic [15:0]        position;
  logic [15:0]        last;
  logic signed [24:0] bound_low2, bound_low1, bound_zero, bound_high1, bound_high2;
  logic [4:0]         beyond;
  logic               above;
  logic [3:0]         lag_a_used;
  logic [3:0]         lag_b_used;
  logic [12:0]        high;
  logic [12:0]        low;
  logic [11:0]        gain;
  logic [11:0]        step;
  logic [12:0]        raised;
  logic [12:0]        lowered;
  logic [3:0]         block_used;
  logic [11:0]        raised_gain;
  logic [11:0]        lowered_gain;
  logic               raised_held;
  logic               lowered_held;
  logic [2:0]         reversals;
  logic               stepped;
  logic               raised_last;

  // unusable settings
  // a lag pair out of order, equal or with lag a at 0 runs as the reset pair, because no single
  // lag or other pair holds the reset target
  assign lags_unusable = lag_a == 4'd0 || (lag_b != 4'd0 && lag_b >= lag_a);
  assign use_a   = lags_unusable ? FALLBACK_LAG_A : lag_a;
  assign use_b   = lags_unusable ? FALLBACK_LAG_B : lag_b;
  assign ceiling = kp_max == 8'd0 ? 8'd1 : kp_max;
  assign floor   = kp_min == 8'd0 ? 8'd1 : (kp_min > ceiling ? ceiling : kp_min);
  assign start   = kp_start > ceiling ? ceiling : (kp_start < floor ? floor : kp_start);
  assign block_used = block == 4'd0 ? 4'd1 : block;
  assign guard   = lags_unusable || kp_min == 8'd0 || kp_max == 8'd0 || kp_min > kp_max
                   || start != kp_start || block == 4'd0;

  // target in 1/128 scaled to the block, less a product of -2 to 2 still to come
  function automatic logic signed [24:0] threshold(input logic signed [7:0] value, input logic [3:0] size,
                                                   input int product_value);
    return (25'(value) <<< size) - 25'(product_value * 128);
  endfunction

  // the settings are registered to keep the guards and the block's scaling off the update paths,
  // so a write takes effect one cycle later
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lag_a_used <= FALLBACK_LAG_A;
      lag_b_used <= FALLBACK_LAG_B;
      high       <= 13'h0FF0;
      low        <= 13'h0010;
      last        <= '0;
      bound_low2  <= '0;
      bound_low1  <= '0;
      bound_zero  <= '0;
      bound_high1 <= '0;
      bound_high2 <= '0;
    end else begin
      lag_a_used <= use_a;
      lag_b_used <= use_b;
      high       <= 13'({ceiling, 4'd0});
      low        <= 13'({floor, 4'd0});
      last        <= (16'd1 << block_used) - 16'd1;
      bound_low2  <= threshold(target, block_used, -2);
      bound_low1  <= threshold(target, block_used, -1);
      bound_zero  <= threshold(target, block_used, 0);
      bound_high1 <= threshold(target, block_used, 1);
      bound_high2 <= threshold(target, block_used, 2);
    end
  end

  // +1 when the decision equals the one lag a before it, less the same at lag b unless lag b is 0
  assign equal_a = !(early ^ history[lag_a_used - 4'd1]);
  assign equal_b = !(early ^ history[lag_b_used - 4'd1]);
  assign product = (equal_a ? 3'sd1 : -3'sd1) - (lag_b_used == 4'd0 ? 3'sd0 : (equal_b ? 3'sd1 : -3'sd1));

  // the block's sum with this product above the target, as five compares of the sum so far
  // picked by the product
  assign beyond = {(25'(sum) <<< 7) > bound_high2, (25'(sum) <<< 7) > bound_high1, (25'(sum) <<< 7) > bound_zero,
                   (25'(sum) <<< 7) > bound_low1, (25'(sum) <<< 7) > bound_low2};

  assign above = product == -3'sd2 ? beyond[0] : product == -3'sd1 ? beyond[1] : product == 3'sd0 ? beyond[2]
                 : product == 3'sd1 ? beyond[3] : beyond[4];

  // both outcomes in steps of a sixteenth of the gain, and at least a sixteenth of a mantissa lsb
  // they are registered from the gain of the cycle before, which blocks of two decisions or more
  // leave in place at every block's end
  assign step    = (gain >> 4) == 12'd0 ? 12'd1 : (gain >> 4);
  assign raised  = 13'(gain) + 13'(step);
  assign lowered = gain > step ? 13'(gain - step) : 13'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      raised_held  <= 1'b0;
      raised_gain  <= '0;
      lowered_held <= 1'b0;
      lowered_gain <= '0;
    end else begin
      raised_held  <= raised > high || raised < low;
      raised_gain  <= raised > high ? high[11:0] : (raised < low ? low[11:0] : raised[11:0]);
      lowered_held <= lowered > high || lowered < low;
      lowered_gain <= lowered > high ? high[11:0] : (lowered < low ? low[11:0] : lowered[11:0]);
    end
  end

  assign kp = gain[11:4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      sum         <= '0;
      position    <= '0;
      gain        <= '0;
      limit       <= 1'b0;
      reversals   <= '0;
      stepped     <= 1'b0;
      raised_last <= 1'b0;
      settled     <= 1'b0;
    end else begin
      history <= {history[14:0], early};
      if (load) begin
        sum         <= '0;
        position    <= '0;
        gain        <= {start, 4'd0};
        limit       <= 1'b0;
        reversals   <= '0;
        stepped     <= 1'b0;
        settled     <= 1'b0;
      end else if (!active) begin
        sum      <= '0;
        position <= '0;
      end else if (position >= last) begin
        // a block shortened by a write in mid-block ends at once
        gain  <= above ? raised_gain : lowered_gain;
        limit <= above ? raised_held : lowered_held;

        // settled once the steps have turned REVERSALS times
        if (stepped && above != raised_last && !settled) begin
          reversals <= reversals + 3'd1;
          settled   <= reversals == 3'(REVERSALS - 1);
        end
        stepped     <= 1'b1;
        raised_last <= above;
        sum         <= '0;
        position    <= '0;
      end else begin
        sum      <= sum + 18'(product);
        position <= position + 16'd1;
      end
    end
  end

endmodule
