`timescale 1ps/1ps
module pll_logic_cosim #(
  parameter int PRESET_COARSE = 64, parameter int PRESET_INTEG = 128 << 16,
  parameter int KP_ACQ_M = 128, KP_ACQ_E = 5, KI_ACQ_M = 128, KI_ACQ_E = -1,
  parameter int KP_TRK_M = 9, KP_TRK_E = 0, KI_TRK_M = 36, KI_TRK_E = -8,
  parameter int ACQ_UPDATES = 64, parameter int DITHER = 1
) (input wire [2:0] din, output wire [27:0] dout);

  // the codes hold their presets through reset, so that a bench starts the dco at them
  // the loop core runs without the sequencer here, in the two gears of its parameters
  // d_cosim maps its first listed input and output to the msb of each vector
  pll_logic #(
    .RESET_COARSE (7'(PRESET_COARSE)),
    .RESET_INTEG  (24'(PRESET_INTEG))
  ) logic_core (
    .clk_ref       (din[0]),
    .rst_n         (din[1]),
    .early         (din[2]),
    .dither_en     (DITHER != 0),
    .restart       (1'b0),
    .regear        (1'b0),
    .preset_coarse (7'(PRESET_COARSE)),
    .preset_integ  (24'(PRESET_INTEG)),
    .pull_updates  (8'd0),
    .acq_updates   (8'(ACQ_UPDATES)),
    .acq_step      (8'd0),
    .acq_halvings  (4'd0),
    .alt_shift_en  (1'b0),
    .alternation   (1'b0),
    .settled       (1'b0),
    .kp_acq_m      (8'(KP_ACQ_M)),
    .kp_acq_e      (4'(KP_ACQ_E)),
    .ki_acq_m      (8'(KI_ACQ_M)),
    .ki_acq_e      (4'(KI_ACQ_E)),
    .kp_pull_m     (8'd0),
    .kp_pull_e     (4'd0),
    .ki_pull_m     (8'd0),
    .ki_pull_e     (4'd0),
    .kp_trk_m      (8'(KP_TRK_M)),
    .kp_trk_e      (4'(KP_TRK_E)),
    .ki_trk_m      (8'(KI_TRK_M)),
    .ki_trk_e      (4'(KI_TRK_E)),
    .coarse        (dout[6:0]),
    .fine_t        (dout[21:7]),
    .fine_b        (dout[25:22]),
    .fine_sat      (dout[26]),
    .update        (),
    .pull          (),
    .track         (dout[27])
  );

endmodule
