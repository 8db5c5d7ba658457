`timescale 1ps/1ps
module pll_regs (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [5:0]        addr,
  input  logic [7:0]        wdata,
  input  logic              we,
  output logic [7:0]        rdata,

  output logic              enable,
  output logic              skip_search,
  output logic              cal_freeze,
  output logic              dither_en,
  output logic              alt_shift_en,
  output logic              ki_follow,
  output logic [6:0]        preset_coarse,
  output logic [23:0]       preset_integ,
  output logic [7:0]        pull_updates,
  output logic [7:0]        acq_updates,
  output logic [7:0]        acq_step,
  output logic [3:0]        acq_halvings,
  output logic [7:0]        kp_pull_m,
  output logic signed [3:0] kp_pull_e,
  output logic [7:0]        ki_pull_m,
  output logic signed [3:0] ki_pull_e,
  output logic [7:0]        kp_acq_m,
  output logic signed [3:0] kp_acq_e,
  output logic [7:0]        ki_acq_m,
  output logic signed [3:0] ki_acq_e,
  output logic [7:0]        kp_trk_m,
  output logic signed [3:0] kp_trk_e,
  output logic [7:0]        ki_trk_m,
  output logic signed [3:0] ki_trk_e,
  output logic [7:0]        bias_wait,
  output logic [7:0]        window,
  output logic [15:0]       target_count,
  output logic [7:0]        rail_tolerance,
  output logic [7:0]        fine_per_count,
  output logic [7:0]        band_lsb,
  output logic [7:0]        settle,
  output logic [7:0]        settle_run,
  output logic [7:0]        lock_run,
  output logic [7:0]        unlock_run,
  output logic [3:0]        cal_lag_a,
  output logic [3:0]        cal_lag_b,
  output logic signed [7:0] cal_target,
  output logic [3:0]        cal_block,
  output logic [7:0]        cal_kp_min,
  output logic [7:0]        cal_kp_max,
  output logic [1:0]        itail_trim,
  output logic [3:0]        pd_trim,

  input  logic [7:0]        status,
  input  logic [6:0]        coarse,
  input  logic [7:0]        cal_kp,
  input  logic [7:0]        fine,
  input  logic [7:0]        progress,
  input  logic [7:0]        flags,
  input  logic              ref_lost_set,
  output logic              ref_lost
);

  localparam int WRITABLE = 37;

  // reset values, the product's defaults
  function automatic logic [7:0] reset_value(input int address);
    case (address)
      0:       return 8'h39;
      1:       return 8'd64;
      2:       return 8'd128;
      3:       return 8'd0;
      4:       return 8'd32;
      5:       return 8'd255;
      6:       return 8'd12;
      7:       return 8'd9;
      8:       return 8'd128;
      9:       return 8'h05;
      10:      return 8'd128;
      11:      return 8'h0C;
      12:      return 8'd128;
      13:      return 8'h05;
      14:      return 8'd64;
      15:      return 8'h01;
      16:      return 8'd40;
      17:      return 8'h00;
      18:      return 8'd40;
      19:      return 8'h0A;
      20:      return 8'd78;
      21:      return 8'd104;
      22:      return 8'h80;
      23:      return 8'h06;
      24:      return 8'd10;
      25:      return 8'd99;
      26:      return 8'd55;
      27:      return 8'd8;
      28:      return 8'd12;
      29:      return 8'd24;
      30:      return 8'd128;
      31:      return 8'h26;
      32:      return 8'hF9;
      33:      return 8'd14;
      34:      return 8'd4;
      35:      return 8'd255;
      36:      return 8'h80;
      default: return 8'd0;
    endcase
  endfunction

  // bits that each register holds, the rest read as zero and are not stored
  function automatic logic [7:0] field_mask(input int address);
    case (address)
      0:                                return 8'h3F;
      1:                                return 8'h7F;
      7, 9, 11, 13, 15, 17, 19, 33:     return 8'h0F;
      36:                               return 8'hF3;
      default:                          return 8'hFF;
    endcase
  endfunction

  logic [7:0] value [WRITABLE];

  // Each register has its own clock gate, opened by its write decode, so that no register needs a
  // hold multiplexer. The register gates sit behind one gate on reg_we, so that their clock pins
  // toggle only on a write. rdata stays on the free clock.
  logic write_any_clk;

  pll_clock_gate write_any_gate (
    .clk       (clk),
    .enable    (we),
    .gated_clk (write_any_clk)
  );

  for (genvar k = 0; k < WRITABLE; k++) begin : registers
    logic write_clk;

    pll_clock_gate write_gate (
      .clk       (write_any_clk),
      .enable    (we && addr == 6'(k)),
      .gated_clk (write_clk)
    );

    always_ff @(posedge write_clk or negedge rst_n)
      if (!rst_n)
        value[k] <= reset_value(k) & field_mask(k);
      else
        value[k] <= wdata & field_mask(k);
  end

  // ref_lost stays set until the flags byte is written
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      ref_lost <= 1'b0;
    else if (ref_lost_set)
      ref_lost <= 1'b1;
    else if (we && addr == 6'h35)
      ref_lost <= 1'b0;
  end

  // read-only status from 0x30
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rdata <= '0;
    else if (addr < 6'(WRITABLE))
      rdata <= value[addr];
    else
      case (addr)
        6'h30:   rdata <= status;
        6'h31:   rdata <= {1'b0, coarse};
        6'h32:   rdata <= cal_kp;
        6'h33:   rdata <= fine;
        6'h34:   rdata <= progress;
        6'h35:   rdata <= flags;
        default: rdata <= '0;
      endcase
  end

  // fields
  assign enable         = value[0][0];
  assign skip_search    = value[0][1];
  assign cal_freeze     = value[0][2];
  assign dither_en      = value[0][3];
  assign alt_shift_en   = value[0][4];
  assign ki_follow      = value[0][5];
  assign preset_coarse  = value[1][6:0];
  assign preset_integ   = {value[2], value[3], 8'd0};
  assign pull_updates   = value[4];
  assign acq_updates    = value[5];
  assign acq_step       = value[6];
  assign acq_halvings   = value[7][3:0];
  assign kp_pull_m      = value[8];
  assign kp_pull_e      = value[9][3:0];
  assign ki_pull_m      = value[10];
  assign ki_pull_e      = value[11][3:0];
  assign kp_acq_m       = value[12];
  assign kp_acq_e       = value[13][3:0];
  assign ki_acq_m       = value[14];
  assign ki_acq_e       = value[15][3:0];
  assign kp_trk_m       = value[16];
  assign kp_trk_e       = value[17][3:0];
  assign ki_trk_m       = value[18];
  assign ki_trk_e       = value[19][3:0];
  assign bias_wait      = value[20];
  assign window         = value[21];
  assign target_count   = {value[23], value[22]};
  assign rail_tolerance = value[24];
  assign fine_per_count = value[25];
  assign band_lsb       = value[26];
  assign settle         = value[27];
  assign settle_run     = value[28];
  assign lock_run       = value[29];
  assign unlock_run     = value[30];
  assign cal_lag_a      = value[31][3:0];
  assign cal_lag_b      = value[31][7:4];
  assign cal_target     = value[32];
  assign cal_block      = value[33][3:0];
  assign cal_kp_min     = value[34];
  assign cal_kp_max     = value[35];
  assign itail_trim     = value[36][1:0];
  assign pd_trim        = value[36][7:4];

endmodule
