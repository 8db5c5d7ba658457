// previous revision of pll_logic, kept as the reference for the bit-for-bit testbench
`timescale 1ps/1ps
module pll_logic_reference #(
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
  logic [3:0]        halvings;
  logic signed [3:0] kp_acq_ramp;
  logic signed [3:0] ki_acq_ramp;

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

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n)
      coarse <= RESET_COARSE;
    else if (load)
      coarse <= preset_coarse;
  end

  // gear
  pll_gear gear (
    .clk         (clk_ref),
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

  // acquire exponents less the halvings so far, held at the smallest gain
  function automatic logic signed [3:0] lowered(input logic signed [3:0] e, input logic [3:0] steps);
    logic signed [5:0] value;
    value = 6'(e) - 6'(signed'({1'b0, steps}));
    return (value < -6'sd8) ? -4'sd8 : 4'(value);
  endfunction

  assign kp_acq_ramp = lowered(kp_acq_e, halvings);
  assign ki_acq_ramp = lowered(ki_acq_e, halvings);

  assign kp_m = track ? kp_trk_m : (pull ? kp_pull_m : kp_acq_m);
  assign kp_e = track ? kp_trk_e : (pull ? kp_pull_e : kp_acq_ramp);
  assign ki_m = track ? ki_trk_m : (pull ? ki_pull_m : ki_acq_m);
  assign ki_e = track ? ki_trk_e : (pull ? ki_pull_e : ki_acq_ramp);

  pll_pi_filter_reference #(.RESET_INTEG(RESET_INTEG)) filter (
    .clk          (clk_ref),
    .rst_n        (rst_sync_n),
    .load         (load),
    .early        (early),
    .preset_integ (preset_integ),
    .kp_m         (kp_m),
    .kp_e         (kp_e),
    .ki_m         (ki_m),
    .ki_e         (ki_e),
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
