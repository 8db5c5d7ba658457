`timescale 1ps/1ps
module pll_logic #(
  parameter logic [6:0]  RESET_COARSE = 7'd64,
  parameter logic [23:0] RESET_INTEG  = 24'h800000
) (
  input  logic              clk_ref,
  input  logic              rst_n,
  input  logic              early,
  input  logic              dither_en,
  input  logic              restart,
  input  logic              regear,

  input  logic [6:0]        preset_coarse,
  input  logic [23:0]       preset_integ,

  input  logic [7:0]        pull_updates,
  input  logic [7:0]        acq_updates,
  input  logic [7:0]        acq_step,
  input  logic [3:0]        acq_halvings,
  input  logic              alt_shift_en,
  input  logic              alternation,
  input  logic              settled,
  input  logic [7:0]        kp_acq_m,
  input  logic signed [3:0] kp_acq_e,
  input  logic [7:0]        ki_acq_m,
  input  logic signed [3:0] ki_acq_e,
  input  logic [7:0]        kp_pull_m,
  input  logic signed [3:0] kp_pull_e,
  input  logic [7:0]        ki_pull_m,
  input  logic signed [3:0] ki_pull_e,
  input  logic [7:0]        kp_trk_m,
  input  logic signed [3:0] kp_trk_e,
  input  logic [7:0]        ki_trk_m,
  input  logic signed [3:0] ki_trk_e,

  output logic [6:0]        coarse,
  output logic [14:0]       fine_t,
  output logic [3:0]        fine_b,
  output logic              fine_sat,
  output logic              update,
  output logic              pull,
  output logic              track
);

  logic              rst_sync_n;
  logic              load;
  logic              load_reset;
  logic [23:0]       integ;
  logic [23:0]       code;
  logic [15:0]       random;
  logic [7:0]        kp_m;
  logic signed [3:0] kp_e;
  logic [7:0]        ki_m;
  logic signed [3:0] ki_e;
  logic [23:0]       kp_step;
  logic [23:0]       ki_step;
  logic [3:0]        halvings;
  logic              gear_clk;

  pll_reset_sync reset_sync (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // presets load on the first edge after the synchronizer releases, and on every restart
  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n)
      load_reset <= 1'b1;
    else
      load_reset <= 1'b0;
  end

  assign load = load_reset || restart;

  // The gears and the coarse code move only on a load, a regear or an update outside tracking, so
  // in TRACK they are clocked on a load or a regear alone.
  pll_clock_gate gear_gate (
    .clk       (clk_ref),
    .enable    (load || regear || (update && !track)),
    .gated_clk (gear_clk)
  );

  always_ff @(posedge gear_clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      coarse <= RESET_COARSE;
    else if (load)
      coarse <= preset_coarse;
  end

  // gear
  pll_gear gear (
    .clk         (gear_clk),
    .rst_n       (rst_sync_n),
    .load         (load),
    .regear       (regear),
    .update       (update),
    .pull_updates (pull_updates),
    .acq_updates  (acq_updates),
    .acq_step     (acq_step),
    .acq_halvings (acq_halvings),
    .alt_shift_en (alt_shift_en),
    .alternation  (alternation),
    .settled      (settled),
    .pull         (pull),
    .track        (track),
    .halvings     (halvings)
  );

  // step of a pair of equal decisions in units of 2^-16 lsb, m * 2^(e + 9), where e + 8 is e with
  // its sign bit inverted
  function automatic logic [23:0] pair_step(input logic [7:0] m, input logic signed [3:0] e);
    return {15'd0, m, 1'b0} << {!e[3], e[2:0]};
  endfunction

  // Acquire exponents less the halvings so far, held at the smallest gain. The subtraction is
  // made on e + 8, which is e with its sign bit inverted, so that the limit at -8 is its borrow.
  function automatic logic signed [3:0] lowered(input logic signed [3:0] e, input logic [3:0] steps);
    logic [4:0] offset;
    offset = {1'b0, !e[3], e[2:0]} - {1'b0, steps};
    return offset[4] ? -4'sd8 : {!offset[3], offset[2:0]};
  endfunction

  assign kp_m = track ? kp_trk_m : (pull ? kp_pull_m : kp_acq_m);
  assign kp_e = track ? kp_trk_e : (pull ? kp_pull_e : lowered(kp_acq_e, halvings));
  assign ki_m = track ? ki_trk_m : (pull ? ki_pull_m : ki_acq_m);
  assign ki_e = track ? ki_trk_e : (pull ? ki_pull_e : lowered(ki_acq_e, halvings));

  assign kp_step = pair_step(kp_m, kp_e);
  assign ki_step = pair_step(ki_m, ki_e);

  pll_pi_filter #(.RESET_INTEG(RESET_INTEG)) filter (
    .clk          (clk_ref),
    .rst_n        (rst_sync_n),
    .load         (load),
    .early        (early),
    .preset_integ (preset_integ),
    .kp_step      (kp_step),
    .ki_step      (ki_step),
    .step_source  ({kp_m, kp_e, ki_m, ki_e}),
    .update       (update),
    .integ        (integ),
    .code         (code),
    .sat          (fine_sat)
  );

  // fine code
  pll_lfsr lfsr (
    .clk   (clk_ref),
    .rst_n (rst_sync_n),
    .state (random)
  );

  pll_sigma_delta #(.RESET_FINE(RESET_INTEG[23:16])) sigma_delta (
    .clk       (clk_ref),
    .rst_n     (rst_sync_n),
    .load      (load),
    .code      (code),
    .dither_en (dither_en),
    .random    (random),
    .fine_t    (fine_t),
    .fine_b    (fine_b)
  );

endmodule
