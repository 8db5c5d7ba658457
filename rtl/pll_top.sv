`timescale 1ps/1ps
module pll_top (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        early,
  input  logic        div_count,
  input  logic [3:0]  st,
  input  logic        tspc,

  input  logic [5:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  output logic [6:0]  coarse,
  output logic [14:0] fine_t,
  output logic [3:0]  fine_b,
  output logic        div_rst,
  output logic        bias_en,
  output logic [1:0]  itail_trim,
  output logic [3:0]  pd_trim,
  output logic        lock,
  output logic        fail
);

  logic              rst_sync_n;

  logic              enable, skip_search, cal_freeze, dither_en, alt_shift_en, ki_follow;
  logic [6:0]        preset_coarse;
  logic [23:0]       preset_integ;
  logic [7:0]        pull_updates, acq_updates, acq_step;
  logic [3:0]        acq_halvings;
  logic [7:0]        kp_pull_m, kp_acq_m, ki_pull_m, ki_acq_m, kp_trk_m, ki_trk_m;
  logic signed [3:0] kp_pull_e, kp_acq_e, ki_pull_e, ki_acq_e, kp_trk_e, ki_trk_e;
  logic [7:0]        bias_wait, window, rail_tolerance, fine_per_count, band_lsb, settle;
  logic [15:0]       target_count;
  logic [7:0]        settle_run, lock_run, unlock_run;
  logic [3:0]        cal_lag_a, cal_lag_b, cal_block;
  logic signed [7:0] cal_target;
  logic [7:0]        cal_kp_min, cal_kp_max;

  logic [2:0]        state;
  logic              search_start, search_done, search_fail, count_done;
  logic [6:0]        search_coarse, sequence_coarse;
  logic [23:0]       search_integ, sequence_integ;
  logic [15:0]       count;
  logic [8:0]        measure_window;
  logic              hold, regear, cal_load, cal_fail, sat_fail;
  logic [1:0]        researches;
  logic              update, pull, track, fine_sat;
  logic              alternation, settled, lost, far;
  logic              search_measure, check_measure;
  logic [8:0]        check_window;
  logic [3:0]        ramp_halvings;
  logic [7:0]        cal_kp;
  logic              cal_limit;
  logic [7:0]        fine;
  logic              cal_settled, cal_guard, search_again;
  logic              lock_found, ref_stopped, ref_back, ref_lost;

  pll_reset_sync reset_sync (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  pll_regs regs (
    .clk            (clk_ref),
    .rst_n          (rst_sync_n),
    .addr           (reg_addr),
    .wdata          (reg_wdata),
    .we             (reg_we),
    .rdata          (reg_rdata),
    .enable         (enable),
    .skip_search    (skip_search),
    .cal_freeze     (cal_freeze),
    .dither_en      (dither_en),
    .alt_shift_en   (alt_shift_en),
    .ki_follow      (ki_follow),
    .preset_coarse  (preset_coarse),
    .preset_integ   (preset_integ),
    .pull_updates   (pull_updates),
    .acq_updates    (acq_updates),
    .acq_step       (acq_step),
    .acq_halvings   (acq_halvings),
    .kp_pull_m      (kp_pull_m),
    .kp_pull_e      (kp_pull_e),
    .ki_pull_m      (ki_pull_m),
    .ki_pull_e      (ki_pull_e),
    .kp_acq_m       (kp_acq_m),
    .kp_acq_e       (kp_acq_e),
    .ki_acq_m       (ki_acq_m),
    .ki_acq_e       (ki_acq_e),
    .kp_trk_m       (kp_trk_m),
    .kp_trk_e       (kp_trk_e),
    .ki_trk_m       (ki_trk_m),
    .ki_trk_e       (ki_trk_e),
    .bias_wait      (bias_wait),
    .window         (window),
    .target_count   (target_count),
    .rail_tolerance (rail_tolerance),
    .fine_per_count (fine_per_count),
    .band_lsb       (band_lsb),
    .settle         (settle),
    .settle_run     (settle_run),
    .lock_run       (lock_run),
    .unlock_run     (unlock_run),
    .cal_lag_a      (cal_lag_a),
    .cal_lag_b      (cal_lag_b),
    .cal_target     (cal_target),
    .cal_block      (cal_block),
    .cal_kp_min     (cal_kp_min),
    .cal_kp_max     (cal_kp_max),
    .itail_trim     (itail_trim),
    .pd_trim        (pd_trim),
    .status         ({cal_limit, fine_sat, sat_fail, cal_fail, lock, state}),
    .coarse         (coarse),
    .cal_kp         (cal_kp),
    .fine           (fine),
    .progress       ({4'd0, pull, track, researches}),
    .flags          ({4'd0, ref_lost, search_again, cal_guard, cal_settled}),
    .ref_lost_set   (ref_stopped),
    .ref_lost       (ref_lost)
  );

  // div_clk-domain watchdog on the reference, which clears lock with no reference edge
  pll_ref_watchdog watchdog (
    .clk_ref    (clk_ref),
    .div_clk    (div_count),
    .rst_n      (rst_sync_n),
    .lock_found (lock_found),
    .lock       (lock),
    .stopped    (ref_stopped),
    .returned   (ref_back)
  );

  // in TRACK the sequencer waits for a loss of lock, a count far off, the reference's return or a
  // disable, and takes one edge to note the first lock after a band move
  logic sequencer_clk;
  logic lock_note;

  pll_clock_gate sequencer_gate (
    .clk       (clk_ref),
    .enable    (state != 3'd4 || lost || far || ref_back || !enable || lock_note),
    .gated_clk (sequencer_clk)
  );

  pll_sequencer sequencer (
    .clk           (sequencer_clk),
    .rst_n         (rst_sync_n),
    .enable        (enable),
    .skip_search   (skip_search),
    .bias_wait     (bias_wait),
    .preset_coarse (preset_coarse),
    .preset_integ  (preset_integ),
    .band_lsb      (band_lsb),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .search_coarse (search_coarse),
    .search_integ  (search_integ),
    .update        (update),
    .track         (track),
    .fine_sat      (fine_sat),
    .fine_high     (fine_t[7]),
    .lost          (lost),
    .lock          (lock_found),
    .far           (far),
    .ref_back      (ref_back),
    .held_fine     (fine),
    .state         (state),
    .search_start  (search_start),
    .hold          (hold),
    .regear        (regear),
    .div_rst       (div_rst),
    .coarse        (sequence_coarse),
    .integ         (sequence_integ),
    .cal_load      (cal_load),
    .cal_fail      (cal_fail),
    .sat_fail      (sat_fail),
    .researches    (researches),
    .search_again  (search_again),
    .lock_note     (lock_note),
    .bias_en       (bias_en)
  );

  pll_freq_counter counter (
    .clk     (clk_ref),
    .rst_n   (rst_sync_n),
    .div_clk (div_count),
    .st      (st),
    .tspc    (tspc),
    .measure (search_measure || check_measure),
    .window  (search_measure ? measure_window : check_window),
    .count   (count),
    .done    (count_done)
  );

  // Clocked from RESET to BAND_SEARCH and on until the search is idle, which it is told to be in
  // any other state, so that a search cut short never resumes at the next BAND_SEARCH.
  logic search_clk, search_busy;

  pll_clock_gate search_gate (
    .clk       (clk_ref),
    .enable    (state <= 3'd2 || search_busy),
    .gated_clk (search_clk)
  );

  pll_band_search search (
    .clk            (search_clk),
    .rst_n          (rst_sync_n),
    .start          (search_start),
    .stop           (state != 3'd2),
    .window         (window),
    .target         (target_count),
    .rail_tolerance (rail_tolerance),
    .fine_per_count (fine_per_count),
    .band_lsb       (band_lsb),
    .settle         (settle),
    .count          (count),
    .count_done     (count_done),
    .measure        (search_measure),
    .measure_window (measure_window),
    .coarse         (search_coarse),
    .integ          (search_integ),
    .done           (search_done),
    .fail           (search_fail),
    .busy           (search_busy)
  );

  // the lock detector starts after the pull-in gear, so that its first alternation ends acquire,
  // and counts windows towards lock in the tracking gear alone
  pll_lock_detect lock_detect (
    .clk            (clk_ref),
    .rst_n          (rst_sync_n),
    .load           (hold),
    .clear          (hold || regear || pull),
    .lock_enable    (track),
    .early          (early),
    .settle_run     (settle_run),
    .lock_run       (lock_run),
    .unlock_run     (unlock_run),
    .window         (window),
    .target         (target_count),
    .fine_per_count (fine_per_count),
    .band_lsb       (band_lsb),
    .count          (count),
    .count_done     (count_done),
    .measure        (check_measure),
    .measure_window (check_window),
    .alternation    (alternation),
    .settled        (settled),
    .lock           (lock_found),
    .lost           (lost),
    .far            (far)
  );

  pll_gain_cal gain_cal (
    .clk      (clk_ref),
    .rst_n    (rst_sync_n),
    .load     (cal_load),
    .active   (state == 3'd4 && !cal_freeze),
    .early    (early),
    .kp_start (kp_trk_m),
    .lag_a    (cal_lag_a),
    .lag_b    (cal_lag_b),
    .target   (cal_target),
    .block    (cal_block),
    .kp_min   (cal_kp_min),
    .kp_max   (cal_kp_max),
    .kp       (cal_kp),
    .limit    (cal_limit),
    .settled  (cal_settled),
    .guard    (cal_guard)
  );

  // acquire ramp length
  // The ramp ends at the first stage whose Kp is no larger than the calibrated tracking Kp, or
  // after acq_halvings halvings. Mantissas are compared from their leading ones, so that no
  // shifter wider than a mantissa is needed.
  function automatic logic [2:0] leading_one(input logic [7:0] value);
    logic [2:0] place;
    place = '0;
    for (int k = 1; k < 8; k++)
      if (value[k])
        place = 3'(k);
    return place;
  endfunction

  logic [2:0]        acq_lead, trk_lead;
  logic [7:0]        acq_normal, trk_normal;
  logic signed [6:0] stop_stage;
  logic [3:0]        ramp_next;

  assign acq_lead   = leading_one(kp_acq_m);
  assign trk_lead   = leading_one(cal_kp);
  assign acq_normal = kp_acq_m << (3'd7 - acq_lead);
  assign trk_normal = cal_kp << (3'd7 - trk_lead);
  assign stop_stage = 7'(kp_acq_e) - 7'(kp_trk_e) + 7'(signed'({1'b0, acq_lead})) - 7'(signed'({1'b0, trk_lead}))
                      + ((acq_normal > trk_normal) ? 7'sd1 : 7'sd0);

  always_comb
    if (cal_kp == 8'd0 || stop_stage >= 7'(signed'({1'b0, acq_halvings})))
      ramp_next = acq_halvings;
    else if (stop_stage < 7'sd0)
      ramp_next = '0;
    else
      ramp_next = 4'(stop_stage);

  // clocked only when the calibration or a setting moves the end of the ramp
  logic ramp_clk;

  pll_clock_gate ramp_gate (
    .clk       (clk_ref),
    .enable    (ramp_next != ramp_halvings),
    .gated_clk (ramp_clk)
  );

  always_ff @(posedge ramp_clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      ramp_halvings <= '0;
    else
      ramp_halvings <= ramp_next;
  end

  // loop core, held at the sequencer's codes outside ACQUIRE and TRACK
  pll_logic #(.RESET_COARSE (7'd16)) loop (
    .clk_ref       (clk_ref),
    .rst_n         (rst_sync_n),
    .early         (early),
    .dither_en     (dither_en),
    .restart       (hold),
    .regear        (regear),
    .preset_coarse (sequence_coarse),
    .preset_integ  (sequence_integ),
    .pull_updates  (pull_updates),
    .acq_updates   (acq_updates),
    .acq_step      (acq_step),
    .acq_halvings  (ramp_halvings),
    .alt_shift_en  (alt_shift_en),
    .alternation   (alternation),
    .settled       (settled),
    .kp_acq_m      (kp_acq_m),
    .kp_acq_e      (kp_acq_e),
    .ki_acq_m      (ki_acq_m),
    .ki_acq_e      (ki_acq_e),
    .kp_pull_m     (kp_pull_m),
    .kp_pull_e     (kp_pull_e),
    .ki_pull_m     (ki_pull_m),
    .ki_pull_e     (ki_pull_e),
    .kp_trk_m      (cal_kp),
    .kp_trk_e      (kp_trk_e),
    .ki_trk_m      (ki_follow ? cal_kp : ki_trk_m),
    .ki_trk_e      (ki_trk_e),
    .coarse        (coarse),
    .fine_t        (fine_t),
    .fine_b        (fine_b),
    .fine_sat      (fine_sat),
    .update        (update),
    .pull          (pull),
    .track         (track)
  );

  // fine code for the status read
  always_comb begin
    fine = {4'd0, fine_b};
    for (int k = 0; k < 15; k++)
      fine = fine + (fine_t[k] ? 8'd16 : 8'd0);
  end

  assign fail    = cal_fail || sat_fail;

endmodule
