`timescale 1fs/1fs
module pll_phase_tb;

  localparam real T_REF = 6.4e6;
  localparam real F_TARGET = 5.0e9;

  logic        rst_n = 1'b0;
  logic        ref_clk, early, div_clk, div_count, tspc;
  logic [3:0]  st;
  logic [5:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic [6:0]  coarse;
  logic [14:0] fine_t;
  logic [3:0]  fine_b;
  logic        div_rst, bias_en, lock, fail;
  logic [1:0]  itail_trim;
  logic [3:0]  pd_trim;

  pll_env env (
    .coarse    (coarse),
    .fine_t    (fine_t),
    .fine_b    (fine_b),
    .div_rst   (div_rst),
    .bias_en   (bias_en),
    .ref_clk   (ref_clk),
    .early     (early),
    .div_clk   (div_clk),
    .div_count (div_count),
    .st        (st),
    .tspc      (tspc)
  );

  pll_top dut (
    .clk_ref    (ref_clk),
    .rst_n      (rst_n),
    .early      (early),
    .div_count  (div_count),
    .st         (st),
    .tspc       (tspc),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .coarse     (coarse),
    .fine_t     (fine_t),
    .fine_b     (fine_b),
    .div_rst    (div_rst),
    .bias_en    (bias_en),
    .itail_trim (itail_trim),
    .pd_trim    (pd_trim),
    .lock       (lock),
    .fail       (fail)
  );

  // settings
  string  mode = "reset";
  string  trace_path = "";
  real    run_us = 12.0;
  real    late_us = -1.0;
  string  register_prefix = "reg_";
  real    stats_from_us = -1.0;
  real    release_ns = 100.0;
  real    preset_offset_lsb = 0.0;
  integer preset_band_offset = 0;
  real    handover_offset_lsb = 0.0;
  integer trace_file = 0;
  string  control_writes = "";

  // register port
  task automatic write_register(input int address, input int value);
    @(negedge ref_clk);
    reg_addr  = 6'(address);
    reg_wdata = 8'(value);
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input int address, output int value);
    @(negedge ref_clk);
    reg_addr = 6'(address);
    @(negedge ref_clk);
    value = reg_rdata;
  endtask

  task automatic override(input string name, input int address);
    integer value;
    if ($value$plusargs({register_prefix, name, "=%d"}, value) && !$isunknown(value))
      write_register(address, value);
  endtask

  task automatic overrides();
    override("control", 0); override("preset_coarse", 1);
    override("preset_fine", 2); override("preset_fraction", 3);
    override("pull_updates", 4); override("acq_updates", 5);
    override("acq_step", 6); override("acq_halvings", 7);
    override("kp_pull_m", 8); override("kp_pull_e", 9);
    override("ki_pull_m", 10); override("ki_pull_e", 11);
    override("kp_acq_m", 12); override("kp_acq_e", 13);
    override("ki_acq_m", 14); override("ki_acq_e", 15);
    override("kp_trk_m", 16); override("kp_trk_e", 17);
    override("ki_trk_m", 18); override("ki_trk_e", 19);
    override("bias_wait", 20); override("window", 21);
    override("target_low", 22); override("target_high", 23);
    override("rail_tolerance", 24); override("fine_per_count", 25);
    override("band_lsb", 26); override("settle", 27);
    override("settle_run", 28); override("lock_run", 29);
    override("unlock_run", 30); override("cal_lag", 31);
    override("cal_target", 32); override("cal_block", 33);
    override("cal_kp_min", 34); override("cal_kp_max", 35);
    override("trim", 36);
  endtask

  // coarse code whose fine code for the target lies nearest mid-scale, and that fine code
  task automatic ideal_codes(output int best_coarse, output real best_fine);
    real fine;
    best_coarse = 0;
    best_fine   = 1.0e9;
    for (int code = 0; code < 128; code++) begin
      fine = (1.0 / (F_TARGET * F_TARGET) - env.inv_f2_base - env.inv_f2_coarse * code) / env.inv_f2_fine;
      if ((fine - 128.0) * (fine - 128.0) < (best_fine - 128.0) * (best_fine - 128.0)) begin
        best_coarse = code;
        best_fine   = fine;
      end
    end
  endtask

  // records
  real    release_time = 0.0;
  real    lock_time = -1.0;
  real    last_loss_time = -1.0;
  real    relock_time = -1.0;
  real    loss_start = -1.0;
  real    handover_time = -1.0;
  real    handover_residual = 0.0;
  real    research_time = -1.0;
  integer searches = 0;
  logic [2:0] state_before = 3'd0;
  real    largest_error = 0.0;
  integer losses = 0;
  logic   lock_before = 1'b0;
  integer stats_cycles = 0;
  real    error_sum = 0.0;
  real    error_square = 0.0;
  integer decision_history [16];
  real    correlation [16];
  integer lag_cycles [16];
  real    settled_time = -1.0;
  real    stop_lock_low = -1.0;
  real    return_lock = -1.0;
  integer gap_code_changes = 0;
  integer band_moves = 0;
  real    longest_loss = 0.0;

  // result of each search that ends
  integer search_results = 0;
  integer first_search_coarse = -1;
  integer first_search_integ = -1;
  integer last_search_coarse = -1;
  integer last_search_integ = -1;
  integer last_search_fail = -1;

  always @(posedge ref_clk)
    if (dut.search_done) begin
      search_results++;
      if (first_search_coarse < 0) begin
        first_search_coarse = dut.search_coarse;
        first_search_integ  = dut.search_integ;
      end
      last_search_coarse = dut.search_coarse;
      last_search_integ  = dut.search_integ;
      last_search_fail   = dut.search_fail;
    end

  // timed writes of the control register, from +control_writes=us:value,us:value,...
  initial begin
    real    at_us;
    integer value;
    integer place;
    string  rest;
    void'($value$plusargs("control_writes=%s", control_writes));
    rest = control_writes;
    while (rest.len() > 0) begin
      if ($sscanf(rest, "%f:%d", at_us, value) != 2)
        $fatal(1, "control_writes: %s", rest);
      wait (rst_n);
      if ($realtime < release_time + at_us * 1.0e9)
        #(release_time + at_us * 1.0e9 - $realtime);
      write_register(0, value);
      place = 0;
      while (place < rest.len() && rest[place] != ",")
        place++;
      if (place < rest.len())
        rest = rest.substr(place + 1, rest.len() - 1);
      else
        rest = "";
    end
  end

  always @(posedge dut.cal_settled)
    if (settled_time < 0.0)
      settled_time = $realtime;

  // lock and codes around a stop of the reference
  always @(lock) begin
    if (!lock && env.ref_stop_time >= 0.0 && stop_lock_low < 0.0)
      stop_lock_low = $realtime;
    if (lock && env.ref_return_time >= 0.0 && return_lock < 0.0)
      return_lock = $realtime;
  end

  always @(coarse or fine_t or fine_b)
    if (env.ref_gap)
      gap_code_changes++;

  // coarse moves after the first lock outside a band search
  always @(coarse)
    if (lock_time >= 0.0 && dut.state != 3'd2)
      band_moves++;

  function automatic real fine_position();
    return dut.loop.filter.code / 65536.0;
  endfunction

  always @(env.decided) begin
    real error_ps;
    error_ps = env.phase_valid ? env.phase_error_fs / 1.0e3 : (env.decision ? 3200.0 : -3200.0);
    if (trace_file != 0)
      $fdisplay(trace_file, "%.3f %.4f %0d %.5f %0d %0d %0d", $realtime / 1.0e6, error_ps, coarse,
                fine_position(), dut.state, lock, env.decision);

    // the dco moves at the first hand-over, as a residual the acquire gear left
    if (dut.state == 3'd4 && handover_time < 0.0) begin
      handover_time = $realtime;
      handover_residual = dut.loop.filter.integ / 65536.0
                          - (1.0 / (F_TARGET * F_TARGET) - env.inv_f2_base - env.inv_f2_coarse * coarse) / env.inv_f2_fine;
      env.fine_offset = handover_offset_lsb;
    end
    if (dut.state == 3'd2 && state_before != 3'd2) begin
      searches++;
      if (state_before == 3'd3 || state_before == 3'd4)
        research_time = $realtime;
    end
    state_before = dut.state;

    if (lock && !lock_before) begin
      if (lock_time < 0.0)
        lock_time = $realtime;
      else if (relock_time < 0.0 && last_loss_time >= 0.0)
        relock_time = $realtime;
    end
    if (!lock && lock_before) begin
      losses++;
      if (last_loss_time < 0.0)
        last_loss_time = $realtime;
      loss_start = $realtime;
    end
    if (lock && !lock_before && loss_start >= 0.0 && $realtime - loss_start > longest_loss)
      longest_loss = $realtime - loss_start;
    lock_before = lock;

    if (lock_time >= 0.0 && (error_ps < 0 ? -error_ps : error_ps) > largest_error)
      largest_error = (error_ps < 0 ? -error_ps : error_ps);

    // statistics over the end of the run
    if (stats_from_us >= 0.0 && $realtime >= stats_from_us * 1.0e9) begin
      stats_cycles++;
      error_sum    += error_ps;
      error_square += error_ps * error_ps;
      for (int lag = 1; lag < 16; lag++)
        if (stats_cycles > lag) begin
          correlation[lag] += (env.decision == decision_history[lag - 1]) ? 1.0 : -1.0;
          lag_cycles[lag]++;
        end
    end
    for (int k = 15; k > 0; k--)
      decision_history[k] = decision_history[k - 1];
    decision_history[0] = env.decision;
  end

  initial begin
    int  preset_coarse;
    real preset_fine;
    int  integ;
    int  value;
    real mean;

    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("trace=%s", trace_path));
    void'($value$plusargs("run_us=%f", run_us));
    void'($value$plusargs("stats_from_us=%f", stats_from_us));
    void'($value$plusargs("late_us=%f", late_us));
    void'($value$plusargs("preset_offset_lsb=%f", preset_offset_lsb));
    void'($value$plusargs("preset_band_offset=%d", preset_band_offset));
    void'($value$plusargs("handover_offset_lsb=%f", handover_offset_lsb));
    for (int k = 0; k < 16; k++) begin
      decision_history[k] = 0;
      correlation[k] = 0.0;
      lag_cycles[k] = 0;
    end
    if (trace_path != "")
      trace_file = $fopen(trace_path, "w");

    #(release_ns * 1.0e6);
    rst_n = 1'b1;
    release_time = $realtime;
    repeat (4) @(posedge ref_clk);

    // presets from the tuning for preset mode, before any override
    if (mode == "preset") begin
      ideal_codes(preset_coarse, preset_fine);
      preset_coarse += preset_band_offset;
      preset_fine   += preset_offset_lsb;
      if (preset_fine < 0.0) preset_fine = 0.0;
      if (preset_fine > 255.0) preset_fine = 255.0;
      integ = $rtoi(preset_fine * 256.0);
      write_register(1, preset_coarse);
      write_register(2, integ >> 8);
      write_register(3, integ & 255);
      write_register(0, 8'h3B);
    end
    overrides();

    // writes while running, from the +late_reg_* plusargs
    if (late_us >= 0.0) begin
      #(late_us * 1.0e9 - ($realtime - release_time));
      register_prefix = "late_reg_";
      overrides();
    end

    #(run_us * 1.0e9 - ($realtime - release_time));

    $display("lock_time_us = %.4f", lock_time < 0.0 ? -1.0 : (lock_time - release_time) / 1.0e9);
    $display("locked = %0d", lock);
    $display("state = %0d", dut.state);
    $display("coarse = %0d", coarse);
    $display("fine = %.3f", fine_position());
    $display("fail = %0d", fail);
    $display("cal_fail = %0d", dut.cal_fail);
    $display("sat_fail = %0d", dut.sat_fail);
    $display("researches = %0d", dut.researches);
    $display("cal_kp_m = %0d", dut.cal_kp);
    $display("cal_limit = %0d", dut.cal_limit);
    read_register(6'h35, value);
    $display("status_flags = %0d", value);
    $display("ref_lost = %0d", (value >> 3) & 1);
    $display("stop_lock_low_ns = %.3f", stop_lock_low < 0.0 ? -1.0 : (stop_lock_low - env.ref_stop_time) / 1.0e6);
    $display("return_lock_us = %.4f", return_lock < 0.0 ? -1.0 : (return_lock - env.ref_return_time) / 1.0e9);
    $display("gap_code_changes = %0d", gap_code_changes);
    $display("cal_settled_us = %.4f", settled_time < 0.0 ? -1.0 : (settled_time - release_time) / 1.0e9);
    $display("phase_error_ps = %.4f", lock_time < 0.0 ? -1.0 : largest_error);
    $display("lock_losses = %0d", losses);
    $display("relock_us = %.4f", relock_time < 0.0 ? -1.0 : (relock_time - last_loss_time) / 1.0e9);
    $display("band_moves = %0d", band_moves);
    $display("longest_loss_us = %.4f", longest_loss / 1.0e9);
    $display("unlocked_at_end_us = %.4f", (lock || loss_start < 0.0) ? 0.0 : ($realtime - loss_start) / 1.0e9);
    $display("handover_us = %.4f", handover_time < 0.0 ? -1.0 : (handover_time - release_time) / 1.0e9);
    $display("handover_residual_lsb = %.4f", handover_residual);
    $display("searches = %0d", searches);
    $display("search_again = %0d", dut.search_again);
    $display("research_us = %.4f", research_time < 0.0 ? -1.0 : (research_time - release_time) / 1.0e9);
    $display("search_results = %0d", search_results);
    $display("first_search_coarse = %0d", first_search_coarse);
    $display("first_search_integ = %0d", first_search_integ);
    $display("last_search_coarse = %0d", last_search_coarse);
    $display("last_search_integ = %0d", last_search_integ);
    $display("last_search_fail = %0d", last_search_fail);
    if (stats_cycles > 0) begin
      mean = error_sum / stats_cycles;
      $display("mean_error_ps = %.4f", mean);
      $display("rms_error_ps = %.4f", $sqrt(error_square / stats_cycles - mean * mean));
      for (int lag = 1; lag < 16; lag++)
        $display("corr_%0d = %.4f", lag, correlation[lag] / (lag_cycles[lag] > 0 ? lag_cycles[lag] : 1));
    end
    if (trace_file != 0)
      $fclose(trace_file);
    $finish;
  end

endmodule
