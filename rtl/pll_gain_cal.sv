`timescale 1ps/1ps
module pll_gain_cal (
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
  output logic              limit
);

  logic [15:0]        history;
  logic               equal_a;
  logic               equal_b;
  logic signed [2:0]  product;
  logic signed [17:0] sum;
  logic [15:0]        position;
  logic [15:0]        last;
  logic signed [24:0] threshold;
  logic [11:0]        gain;
  logic [11:0]        step;
  logic [12:0]        raised;
  logic [11:0]        lowered;

  // +1 when the decision equals the one lag_a before it, less the same at lag_b unless lag_b is 0
  assign equal_a = !(early ^ history[lag_a - 4'd1]);
  assign equal_b = !(early ^ history[lag_b - 4'd1]);
  assign product = (equal_a ? 3'sd1 : -3'sd1) - (lag_b == 4'd0 ? 3'sd0 : (equal_b ? 3'sd1 : -3'sd1));

  // target in 1/128, scaled to the block of 2^block decisions
  assign threshold = 25'(target) <<< block;
  assign last      = (16'd1 << block) - 16'd1;

  // steps of a sixteenth of the gain, and at least a sixteenth of a mantissa lsb
  assign step    = (gain >> 4) == 12'd0 ? 12'd1 : (gain >> 4);
  assign raised  = 13'(gain) + 13'(step);
  assign lowered = (gain > step) ? gain - step : 12'd0;

  assign kp = gain[11:4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history  <= '0;
      sum      <= '0;
      position <= '0;
      gain     <= '0;
      limit    <= 1'b0;
    end else begin
      history <= {history[14:0], early};
      if (load) begin
        sum      <= '0;
        position <= '0;
        gain     <= {kp_start, 4'd0};
        limit    <= 1'b0;
      end else if (!active) begin
        sum      <= '0;
        position <= '0;
      end else if (position == last) begin
        // correlation above target means too little gain, and a step clamped at either end
        // sets limit until the next load
        if (((25'(sum) + 25'(product)) <<< 7) > threshold) begin
          if (raised >= 13'({kp_max, 4'd0})) begin
            gain  <= {kp_max, 4'd0};
            limit <= 1'b1;
          end else begin
            gain <= raised[11:0];
          end
        end else begin
          if (lowered <= {kp_min, 4'd0}) begin
            gain  <= {kp_min, 4'd0};
            limit <= 1'b1;
          end else begin
            gain <= lowered;
          end
        end
        sum      <= '0;
        position <= '0;
      end else begin
        sum      <= sum + 18'(product);
        position <= position + 16'd1;
      end
    end
  end

endmodule
