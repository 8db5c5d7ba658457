`timescale 1ps/1ps
module pll_pi_filter #(
  parameter logic [23:0] RESET_INTEG = 24'h800000
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              early,
  input  logic [23:0]       preset_integ,
  input  logic [23:0]       kp_step,
  input  logic [23:0]       ki_step,
  input  logic [23:0]       step_source,
  output logic              update,
  output logic [23:0]       integ,
  output logic [23:0]       code,
  output logic              sat
);

  localparam logic [23:0] CODE_MAX = 24'hFF0000;

  logic               first;
  logic               second;
  logic               pair_up;
  logic               pair_down;
  logic [23:0]        kp_held;
  logic [23:0]        ki_held;
  logic [23:0]        source_held;
  logic               step_clk;
  logic               pair_clk;
  logic [25:0]        integ_raised;
  logic signed [25:0] integ_lowered;
  logic [25:0]        code_raised;
  logic signed [25:0] code_lowered;
  logic               integ_over;
  logic               code_over;
  logic [23:0]        code_up;
  logic [23:0]        code_down;
  logic               sat_up;
  logic               sat_down;

  assign update = second;

  // Both steps are taken on the pair's middle edge into registers of their own, so that the gain
  // selection has a cycle of its own. Their gate opens only when the mantissas and exponents that
  // the steps are formed from (step_source) differ from those held, which keeps the step's shift
  // off the gate's enable, and the gate alone picks the edge. The load term below is redundant,
  // but without it the flow's ABC mapping crashed, and a condition on second put a multiplexer
  // select that toggles on every edge in front of all 48 bits.
  pll_clock_gate step_gate (
    .clk       (clk),
    .enable    (!second && !load && step_source != source_held),
    .gated_clk (step_clk)
  );

  always_ff @(posedge step_clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_held     <= '0;
      ki_held     <= '0;
      source_held <= '0;
    end else if (!load) begin
      kp_held     <= kp_step;
      ki_held     <= ki_step;
      source_held <= step_source;
    end
  end

  // second cycle: both integrator outcomes and both codes, the decisions only at the multiplexers
  pll_split_adder integ_raise (
    .a        ({2'd0, integ}),
    .b        ({2'd0, ki_held}),
    .carry_in (1'b0),
    .sum      (integ_raised)
  );

  pll_split_adder integ_lower (
    .a        ({2'd0, integ}),
    .b        (~{2'd0, ki_held}),
    .carry_in (1'b1),
    .sum      (integ_lowered)
  );

  pll_three_adder code_raise (
    .a     ({2'd0, integ}),
    .b     ({2'd0, ki_held}),
    .c     ({2'd0, kp_held}),
    .minus (1'b0),
    .sum   (code_raised)
  );

  pll_three_adder code_lower (
    .a     ({2'd0, integ}),
    .b     (~{2'd0, ki_held}),
    .c     (~{2'd0, kp_held}),
    .minus (1'b1),
    .sum   (code_lowered)
  );

  // The integrator outcomes are clamped only here. Neither the integrator nor the code exceeds
  // CODE_MAX, so a raised value is clamped at the top alone and a lowered one at zero alone. A code
  // from an outcome beyond its clamp clamps to the same rail, but is counted as saturated only with
  // a nonzero Kp step, as when the outcome was clamped first.
  assign integ_over = (integ_raised > 26'(CODE_MAX));
  assign code_over  = (code_raised > 26'(CODE_MAX));
  assign code_up    = code_over ? CODE_MAX : code_raised[23:0];
  assign code_down  = code_lowered[25] ? 24'd0 : code_lowered[23:0];
  assign sat_up     = code_over && (!integ_over || kp_held != 24'd0);
  assign sat_down   = code_lowered[25] && (!integ_lowered[25] || kp_held != 24'd0);

  assign pair_up   = first && early;
  assign pair_down = !first && !early;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= 1'b0;
      second <= 1'b0;
    end else if (load) begin
      first  <= 1'b0;
      second <= 1'b0;
    end else begin
      second <= !second;
      if (!second)
        first <= early;
    end
  end

  // The integrator, the code and the flag change only on a load or a pair's last edge. The gate
  // alone selects those edges, so no hold multiplexer sits in front of the registers.
  pll_clock_gate pair_gate (
    .clk       (clk),
    .enable    (load || second),
    .gated_clk (pair_clk)
  );

  always_ff @(posedge pair_clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= RESET_INTEG;
      code  <= RESET_INTEG;
      sat   <= 1'b0;
    end else if (load) begin
      integ <= (preset_integ > CODE_MAX) ? CODE_MAX : preset_integ;
      code  <= (preset_integ > CODE_MAX) ? CODE_MAX : preset_integ;
      sat   <= (preset_integ > CODE_MAX);
    end else if (pair_up) begin
      integ <= integ_over ? CODE_MAX : integ_raised[23:0];
      code  <= code_up;
      sat   <= sat_up;
    end else if (pair_down) begin
      integ <= integ_lowered[25] ? 24'd0 : integ_lowered[23:0];
      code  <= code_down;
      sat   <= sat_down;
    end else begin
      code <= integ;
      sat  <= 1'b0;
    end
  end

endmodule

module pll_split_adder (
  input  logic [25:0] a,
  input  logic [25:0] b,
  input  logic        carry_in,
  output logic [25:0] sum
);

  // Sections of 7, 7, 6 and 6 bits, each above the first formed for both incoming carries, so
  // that the carry passes through three selections instead of 26 bits. The keep attributes stop
  // the area-driven mapping from folding the sections back into one ripple carry.
  (* keep *) logic [7:0] first_section;
  (* keep *) logic [7:0] second_section [2];
  (* keep *) logic [6:0] third_section [2];
  (* keep *) logic [5:0] fourth_section [2];
  logic                  second_carry;
  logic                  third_carry;
  logic [7:0]            second_sum;
  logic [6:0]            third_sum;

  assign first_section     = {1'b0, a[6:0]} + {1'b0, b[6:0]} + {7'd0, carry_in};
  assign second_section[0] = {1'b0, a[13:7]} + {1'b0, b[13:7]};
  assign second_section[1] = {1'b0, a[13:7]} + {1'b0, b[13:7]} + 8'd1;
  assign third_section[0]  = {1'b0, a[19:14]} + {1'b0, b[19:14]};
  assign third_section[1]  = {1'b0, a[19:14]} + {1'b0, b[19:14]} + 7'd1;
  assign fourth_section[0] = a[25:20] + b[25:20];
  assign fourth_section[1] = a[25:20] + b[25:20] + 6'd1;

  assign second_sum   = first_section[7] ? second_section[1] : second_section[0];
  assign second_carry = second_sum[7];
  assign third_sum    = second_carry ? third_section[1] : third_section[0];
  assign third_carry  = third_sum[6];

  assign sum = {third_carry ? fourth_section[1] : fourth_section[0], third_sum[5:0], second_sum[6:0],
                first_section[6:0]};

endmodule

module pll_three_adder (
  input  logic [25:0] a,
  input  logic [25:0] b,
  input  logic [25:0] c,
  input  logic        minus,
  output logic [25:0] sum
);

  // Carry-save layer in front of the split adder. With minus set, b and c arrive inverted, and
  // the two ones that complete their negation go in as the free low bit of the carry word and
  // as the adder's carry input.
  (* keep *) logic [25:0] partial;
  (* keep *) logic [25:0] carries;

  assign partial = a ^ b ^ c;
  assign carries = (a & b) | (a & c) | (b & c);

  pll_split_adder adder (
    .a        (partial),
    .b        ({carries[24:0], minus}),
    .carry_in (minus),
    .sum      (sum)
  );

endmodule
