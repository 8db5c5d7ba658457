`timescale 1ps/1ps
module pll_gain_cal #(
  parameter logic [3:0] FALLBACK_LAG_A = 4'd6,
  parameter logic [3:0] FALLBACK_LAG_B = 4'd2,
  parameter int         REVERSALS      = 4,
  parameter int         STEP_SHIFT     = 4,
  parameter int         SETTLED_SHIFT  = 8,
  parameter int         FULL_BLOCK     = 14,
  parameter int         DESCENT        = 8,
  parameter int         RUN_STEPS      = 16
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

  localparam int HALVINGS    = SETTLED_SHIFT - STEP_SHIFT - 1;
  localparam int DESCENT_END = DESCENT * ((1 << HALVINGS) - 1);
  localparam int COUNT_BITS  = $clog2(DESCENT_END + 1);

  typedef struct packed {
    logic [2:0]            reversals;
    logic [COUNT_BITS-1:0] descent;
    logic [3:0]            same_way;
    logic [3:0]            shift;
    logic                  settled;
  } walk_t;

  logic [14:0]        history;
  logic               history_clk;
  logic               lags_unusable;
  logic [3:0]         use_a;
  logic [3:0]         use_b;
  logic [7:0]         ceiling;
  logic [7:0]         floor;
  logic [7:0]         start;
  logic [3:0]         block_used;
  logic               changed;
  logic               refresh;
  logic               ending;
  logic               settings_clk;
  logic               outcome_clk;
  logic               step_clk;
  logic [3:0]         lag_a_used;
  logic [3:0]         lag_b_used;
  logic [7:0]         high;
  logic [7:0]         low;
  logic signed [7:0]  target_used;
  logic [3:0]         size;
  logic [14:0]        last;
  logic signed [16:0] bound_low2, bound_low1, bound_zero, bound_high1, bound_high2;
  logic               equal_a;
  logic               equal_b;
  logic signed [2:0]  product;
  logic signed [16:0] sum;
  logic [4:0]         sum_low;
  logic signed [11:0] sum_high;
  logic signed [6:0]  low_next;
  logic               carry;
  logic               borrow;
  logic               sum_clk;
  logic [14:0]        position;
  logic [3:0]         position_low;
  logic [10:0]        position_high;
  logic               position_clk;
  logic               clear;
  logic               counting;
  logic [4:0]         beyond;
  logic               above;
  logic [11:0]        gain;
  logic [11:0]        step;
  logic [3:0]         shift;
  logic               shift_clk;
  logic [3:0]         shift_raised;
  logic [3:0]         shift_lowered;
  walk_t              walk_now;
  walk_t              walk_raised;
  walk_t              walk_lowered;
  walk_t              walk_next;
  logic [12:0]        raised;
  logic [12:0]        lowered;
  logic [11:0]        raised_gain;
  logic [11:0]        lowered_gain;
  logic               raised_held;
  logic               lowered_held;
  logic [2:0]         reversals;
  logic               stepped;
  logic               raised_last;
  logic [3:0]         same_way;
  logic [COUNT_BITS-1:0] descent;
  logic [3:0]         fine_shift;
  logic [3:0]         settled_shift;

  // unusable settings
  // a lag pair out of order, equal or with lag a at 0 runs as the reset pair, because no single
  // lag or other pair holds the reset target
  assign lags_unusable = lag_a == 4'd0 || (lag_b != 4'd0 && lag_b >= lag_a);
  assign use_a      = lags_unusable ? FALLBACK_LAG_A : lag_a;
  assign use_b      = lags_unusable ? FALLBACK_LAG_B : lag_b;
  assign ceiling    = kp_max == 8'd0 ? 8'd1 : kp_max;
  assign floor      = kp_min == 8'd0 ? 8'd1 : (kp_min > ceiling ? ceiling : kp_min);
  assign start      = kp_start > ceiling ? ceiling : (kp_start < floor ? floor : kp_start);
  assign block_used = block == 4'd0 ? 4'd1 : block;
  assign guard      = lags_unusable || kp_min == 8'd0 || kp_max == 8'd0 || kp_min > kp_max
                      || start != kp_start || block == 4'd0;

  // target in 1/128 of the block, as the largest sum that is not above it, less a product of -2
  // to 2 still to come
  function automatic logic signed [16:0] threshold(input logic signed [7:0] value, input logic [3:0] shift,
                                                   input int product_value);
    logic signed [22:0] scaled;
    scaled = (23'(value) <<< shift) >>> 7;
    return 17'(scaled) - 17'(product_value);
  endfunction

  // usable settings
  // They are registered to keep the guards and the block's scaling off the update paths, and
  // clocked only when a written value differs from the one in use, so a write takes effect one
  // cycle later.
  always_comb
    if (int'(block_used) >= FULL_BLOCK)
      settled_shift = 4'(SETTLED_SHIFT);
    else if (int'(block_used) + SETTLED_SHIFT - FULL_BLOCK > STEP_SHIFT)
      settled_shift = 4'(int'(block_used) + SETTLED_SHIFT - FULL_BLOCK);
    else
      settled_shift = 4'(STEP_SHIFT);

  assign changed = use_a != lag_a_used || use_b != lag_b_used || ceiling != high || floor != low
                   || target != target_used || block_used != size;

  pll_clock_gate settings_gate (
    .clk       (clk),
    .enable    (changed),
    .gated_clk (settings_clk)
  );

  always_ff @(posedge settings_clk or negedge rst_n) begin
    if (!rst_n) begin
      lag_a_used  <= FALLBACK_LAG_A;
      lag_b_used  <= FALLBACK_LAG_B;
      high        <= 8'hFF;
      low         <= 8'h01;
      target_used <= '0;
      size        <= '0;
      fine_shift  <= 4'(STEP_SHIFT);
      bound_low2  <= '0;
      bound_low1  <= '0;
      bound_zero  <= '0;
      bound_high1 <= '0;
      bound_high2 <= '0;
    end else begin
      lag_a_used  <= use_a;
      lag_b_used  <= use_b;
      high        <= ceiling;
      low         <= floor;
      target_used <= target;
      size        <= block_used;
      fine_shift  <= settled_shift;
      bound_low2  <= threshold(target, block_used, -2);
      bound_low1  <= threshold(target, block_used, -1);
      bound_zero  <= threshold(target, block_used, 0);
      bound_high1 <= threshold(target, block_used, 1);
      bound_high2 <= threshold(target, block_used, 2);
    end
  end

  assign last = (15'd1 << size) - 15'd1;

  // +1 when the decision equals the one lag a before it, less the same at lag b unless lag b is 0
  assign equal_a = !(early ^ history[lag_a_used - 4'd1]);
  assign equal_b = !(early ^ history[lag_b_used - 4'd1]);
  assign product = (equal_a ? 3'sd1 : -3'sd1) - (lag_b_used == 4'd0 ? 3'sd0 : (equal_b ? 3'sd1 : -3'sd1));

  // the block's sum with this product above the target, as five compares of the sum so far
  // picked by the product
  assign beyond = {sum > bound_high2, sum > bound_high1, sum > bound_zero, sum > bound_low1, sum > bound_low2};

  assign above = product == -3'sd2 ? beyond[0] : product == -3'sd1 ? beyond[1] : product == 3'sd0 ? beyond[2]
                 : product == 3'sd1 ? beyond[3] : beyond[4];

  // step size
  // From the fourth turn the step halves after DESCENT blocks, again after twice as many and so
  // on, down to the block's finest step, and the flag is set there. A single block tells the
  // gain's side of its steady value only weakly, so the halving steps average the walk of
  // sixteenths out much as a running mean would. The finest step is a 256th of the gain on blocks
  // of 2^FULL_BLOCK or more and a bit coarser for each bit the block is shorter, down to a
  // sixteenth at 2^10, because a short block can turn four times far from the steady gain.
  // RUN_STEPS steps in one direction take the step back up by one halving, and from the first
  // halving to a sixteenth until the next turn.
  function automatic int halvings(input logic [COUNT_BITS-1:0] count, input logic [3:0] finest_shift);
    int passed;
    passed = 0;
    for (int k = 1; k <= HALVINGS; k++)
      if (int'(count) >= DESCENT * ((1 << k) - 1))
        passed = k;
    return passed < int'(finest_shift) - STEP_SHIFT - 1 ? passed : int'(finest_shift) - STEP_SHIFT - 1;
  endfunction

  function automatic logic [3:0] shift_for(input logic [2:0] turns, input logic [COUNT_BITS-1:0] count,
                                           input logic [3:0] run, input logic [3:0] finest_shift);
    int passed;
    passed = halvings(count, finest_shift);
    if (turns != 3'(REVERSALS) || run == 4'(RUN_STEPS - 1) || passed < 0)
      return 4'(STEP_SHIFT);
    return 4'(STEP_SHIFT + 1 + passed);
  endfunction

  // the walk's state after a block's end that raises or lowers the gain, formed for both
  // directions so that the block's outcome only picks one
  function automatic walk_t walk_after(input logic up, input walk_t now, input logic was_stepped,
                                       input logic was_raised, input logic [3:0] finest_shift);
    walk_t after;
    logic  descending;
    int    passed;
    after           = now;
    after.reversals = was_stepped && up != was_raised && now.reversals != 3'(REVERSALS) ? now.reversals + 3'd1
                      : now.reversals;
    after.same_way  = !was_stepped || up != was_raised ? 4'd0
                      : (now.same_way == 4'(RUN_STEPS - 1) ? now.same_way : now.same_way + 4'd1);
    descending      = now.reversals == 3'(REVERSALS) && now.same_way != 4'(RUN_STEPS - 1);
    passed          = halvings(now.descent, finest_shift);
    if (descending && after.same_way == 4'(RUN_STEPS - 1) && passed > 0) begin
      after.descent  = COUNT_BITS'(DESCENT * ((1 << (passed - 1)) - 1));
      after.same_way = 4'd0;
    end else if (descending && int'(now.descent) < DESCENT_END)
      after.descent = now.descent + COUNT_BITS'(1);
    after.shift   = shift_for(after.reversals, after.descent, after.same_way, finest_shift);
    after.settled = now.settled || (after.reversals == 3'(REVERSALS) && after.shift == finest_shift);
    return after;
  endfunction

  // A block's end takes the walk on with the settings that the block ran with. The next step's
  // size follows a write on the same edge, which is picked last to keep the settings compare off
  // the walk's path.
  assign walk_now      = {reversals, descent, same_way, shift, settled};
  assign walk_raised   = walk_after(1'b1, walk_now, stepped, raised_last, fine_shift);
  assign walk_lowered  = walk_after(1'b0, walk_now, stepped, raised_last, fine_shift);
  assign walk_next     = above ? walk_raised : walk_lowered;
  assign shift_raised  = changed ? shift_for(walk_raised.reversals, walk_raised.descent, walk_raised.same_way,
                                             settled_shift) : walk_raised.shift;
  assign shift_lowered = changed ? shift_for(walk_lowered.reversals, walk_lowered.descent, walk_lowered.same_way,
                                             settled_shift) : walk_lowered.shift;

  pll_clock_gate shift_gate (
    .clk       (clk),
    .enable    (load || ending || changed),
    .gated_clk (shift_clk)
  );

  always_ff @(posedge shift_clk or negedge rst_n) begin
    if (!rst_n)
      shift <= 4'(STEP_SHIFT);
    else if (load)
      shift <= 4'(STEP_SHIFT);
    else if (ending)
      shift <= above ? shift_raised : shift_lowered;
    else
      shift <= shift_for(reversals, descent, same_way, settled_shift);
  end

  // step outcomes
  // Both outcomes, raised and lowered and each clamped to the bounds, are registered on the
  // edge after the gain, its step or the settings change, and held through the block. A
  // block's end waits one edge while they are refreshed, so that its compare and its clamps
  // always come from the same settings. Each clamp compares the step with the room between the
  // gain and a bound, which is formed beside the step's shift, so that no add lies in front of a
  // compare.
  logic [11:0]        ceiling_gain;
  logic [11:0]        floor_gain;
  logic signed [13:0] room_up;
  logic signed [13:0] room_down;
  logic signed [13:0] above_ceiling;
  logic signed [13:0] above_floor;
  logic signed [13:0] step_signed;
  logic               raised_over;
  logic               raised_under;
  logic               lowered_over;
  logic               lowered_under;

  assign step    = (gain >> shift) == 12'd0 ? 12'd1 : (gain >> shift);
  assign raised  = 13'(gain) + 13'(step);
  assign lowered = gain > step ? 13'(gain - step) : 13'd0;

  assign ceiling_gain  = {high, 4'd0};
  assign floor_gain    = {low, 4'd0};
  assign room_up       = $signed({2'b00, ceiling_gain}) - $signed({2'b00, gain});
  assign room_down     = $signed({2'b00, floor_gain}) - $signed({2'b00, gain});
  assign above_ceiling = $signed({2'b00, gain}) - $signed({2'b00, ceiling_gain});
  assign above_floor   = $signed({2'b00, gain}) - $signed({2'b00, floor_gain});
  assign step_signed   = $signed({2'b00, step});

  // The gain's excess over each bound is formed by a subtraction of its own, because compares
  // against the negated rooms made the flow's ABC mapping crash. The floor is at least 16, so a
  // step that takes the lowered gain to zero is below it.
  assign raised_over   = step_signed > room_up;
  assign raised_under  = step_signed < room_down;
  assign lowered_over  = step_signed < above_ceiling;
  assign lowered_under = step_signed > above_floor;

  pll_clock_gate outcome_gate (
    .clk       (clk),
    .enable    (refresh),
    .gated_clk (outcome_clk)
  );

  always_ff @(posedge outcome_clk or negedge rst_n) begin
    if (!rst_n) begin
      raised_held  <= 1'b0;
      raised_gain  <= '0;
      lowered_held <= 1'b0;
      lowered_gain <= '0;
    end else begin
      raised_held  <= raised_over || raised_under;
      raised_gain  <= raised_over ? ceiling_gain : (raised_under ? floor_gain : raised[11:0]);
      lowered_held <= lowered_over || lowered_under;
      lowered_gain <= lowered_over ? ceiling_gain : (lowered_under ? floor_gain : lowered[11:0]);
    end
  end

  // block end
  // a block shortened by a write in mid-block ends at once
  assign ending = active && !load && position >= last && !refresh;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      refresh <= 1'b1;
    else
      refresh <= load || ending || changed;
  end

  // decision history
  // the places beyond the longer lag hold what no product reads, so they shift only while a lag
  // of more than 6 is in use
  pll_clock_gate history_gate (
    .clk       (clk),
    .enable    (lag_a_used > 4'd6),
    .gated_clk (history_clk)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history[5:0] <= '0;
    else
      history[5:0] <= {history[4:0], early};
  end

  always_ff @(posedge history_clk or negedge rst_n) begin
    if (!rst_n)
      history[14:6] <= '0;
    else
      history[14:6] <= history[13:5];
  end

  // block sum and position
  // Each is split into a low part on the free clock and a high part clocked only on a carry or
  // borrow out of the low part and on a clear, so that most of their flip-flops hold through a
  // block. The sum is the two's complement concatenation of its parts, so no add is needed to read
  // it.
  assign clear    = load || !active || ending;
  assign counting = !clear && position < last;
  assign low_next = $signed({2'b00, sum_low}) + 7'(product);
  assign carry    = low_next > 7'sd31;
  assign borrow   = low_next < 7'sd0;
  assign sum      = {sum_high, sum_low};
  assign position = {position_high, position_low};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum_low      <= '0;
      position_low <= '0;
    end else if (clear) begin
      sum_low      <= '0;
      position_low <= '0;
    end else if (counting) begin
      sum_low      <= low_next[4:0];
      position_low <= position_low + 4'd1;
    end
  end

  pll_clock_gate sum_gate (
    .clk       (clk),
    .enable    (clear ? sum_high != 12'sd0 : counting && (carry || borrow)),
    .gated_clk (sum_clk)
  );

  always_ff @(posedge sum_clk or negedge rst_n) begin
    if (!rst_n)
      sum_high <= '0;
    else if (clear)
      sum_high <= '0;
    else
      sum_high <= carry ? sum_high + 12'sd1 : sum_high - 12'sd1;
  end

  pll_clock_gate position_gate (
    .clk       (clk),
    .enable    (clear ? position_high != 11'd0 : counting && position_low == 4'hF),
    .gated_clk (position_clk)
  );

  always_ff @(posedge position_clk or negedge rst_n) begin
    if (!rst_n)
      position_high <= '0;
    else if (clear)
      position_high <= '0;
    else
      position_high <= position_high + 11'd1;
  end

  // gain and its flags, clocked on a restart and at a block's end
  pll_clock_gate step_gate (
    .clk       (clk),
    .enable    (load || ending),
    .gated_clk (step_clk)
  );

  assign kp = gain[11:4];

  always_ff @(posedge step_clk or negedge rst_n) begin
    if (!rst_n) begin
      gain        <= '0;
      limit       <= 1'b0;
      reversals   <= '0;
      stepped     <= 1'b0;
      raised_last <= 1'b0;
      settled     <= 1'b0;
      same_way    <= '0;
      descent     <= '0;
    end else if (load) begin
      gain        <= {start, 4'd0};
      limit       <= 1'b0;
      reversals   <= '0;
      stepped     <= 1'b0;
      settled     <= 1'b0;
      same_way    <= '0;
      descent     <= '0;
    end else begin
      gain        <= above ? raised_gain : lowered_gain;
      limit       <= above ? raised_held : lowered_held;
      reversals   <= walk_next.reversals;
      same_way    <= walk_next.same_way;
      descent     <= walk_next.descent;
      settled     <= walk_next.settled;
      stepped     <= 1'b1;
      raised_last <= above;
    end
  end

endmodule
