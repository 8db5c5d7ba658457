`timescale 1fs/1fs
module pll_env (
  input  logic [6:0]  coarse,
  input  logic [14:0] fine_t,
  input  logic [3:0]  fine_b,
  input  logic        div_rst,
  input  logic        bias_en,
  output logic        ref_clk,
  output logic        early,
  output logic        div_clk,
  output logic        div_count,
  output logic [3:0]  st,
  output logic        tspc
);

  // tuning and noise, tt defaults from the dco bench's fit
  real    inv_f2_base   = 3.40750e-20;
  real    inv_f2_coarse = 1.09870e-22;
  real    inv_f2_fine   = -1.9376e-24;
  real    dco_jitter_fs = 3.0;
  real    dco_start_ns  = 300.0;
  integer dco_dead      = 0;
  real    pd_offset_ps  = 0.0;
  real    pd_sigma_ps   = 0.1;
  real    pd_meta_fs    = 5.0;
  real    div_delay_ps  = 100.0;
  real    st_delay_ps   = 60.0;
  real    count_delay_ps = 150.0;
  real    tspc_delay_ps = 20.0;
  real    st_rise_ps [4];
  real    st_fall_ps [4];
  real    retime_ps     = 50.0;
  real    ref_phase_ps  = 0.0;
  real    ref_jitter_fs = 20.0;
  real    ref_mod_ps    = 0.0;
  real    ref_mod_hz    = 1.0e6;
  real    ref_step_ps   = 0.0;
  real    ref_step_us   = -1.0;
  real    ref_offset_ppm = 0.0;
  real    ref_stop_us   = -1.0;
  real    ref_stop_length_us = 0.0;
  real    dco_step_bands = 0.0;
  real    dco_step_us   = -1.0;
  real    dco_drift_pct = 0.0;
  real    dco_drift_us  = -1.0;
  real    dco_drift_pct_per_ms = 1.0;
  integer seed          = 1;

  // moved by the testbench, in fine LSB
  real    fine_offset   = 0.0;

  localparam real T_REF = 6.4e6;
  localparam real PI    = 3.14159265358979;

  integer seed_dco, seed_ref, seed_pd;
  string  delays_text;

  // st0 to st3 in one plusarg, comma separated
  task automatic read_delays(input string name, input logic rising);
    real value [4];
    if (!$value$plusargs({name, "=%s"}, delays_text))
      return;
    if ($sscanf(delays_text, "%f,%f,%f,%f", value[0], value[1], value[2], value[3]) != 4)
      $fatal(1, "+%s= needs four delays separated by commas, got '%s'", name, delays_text);
    for (int k = 0; k < 4; k++)
      if (rising)
        st_rise_ps[k] = value[k];
      else
        st_fall_ps[k] = value[k];
  endtask

  initial begin
    void'($value$plusargs("inv_f2_base=%f", inv_f2_base));
    void'($value$plusargs("inv_f2_coarse=%f", inv_f2_coarse));
    void'($value$plusargs("inv_f2_fine=%f", inv_f2_fine));
    void'($value$plusargs("dco_jitter_fs=%f", dco_jitter_fs));
    void'($value$plusargs("dco_start_ns=%f", dco_start_ns));
    void'($value$plusargs("dco_dead=%d", dco_dead));
    void'($value$plusargs("pd_offset_ps=%f", pd_offset_ps));
    void'($value$plusargs("pd_sigma_ps=%f", pd_sigma_ps));
    void'($value$plusargs("pd_meta_fs=%f", pd_meta_fs));
    void'($value$plusargs("div_delay_ps=%f", div_delay_ps));
    void'($value$plusargs("st_delay_ps=%f", st_delay_ps));
    void'($value$plusargs("count_delay_ps=%f", count_delay_ps));
    void'($value$plusargs("tspc_delay_ps=%f", tspc_delay_ps));
    for (int k = 0; k < 4; k++) begin
      st_rise_ps[k] = st_delay_ps;
      st_fall_ps[k] = st_delay_ps;
    end
    read_delays("st_rise_ps", 1'b1);
    read_delays("st_fall_ps", 1'b0);
    void'($value$plusargs("ref_phase_ps=%f", ref_phase_ps));
    void'($value$plusargs("ref_jitter_fs=%f", ref_jitter_fs));
    void'($value$plusargs("ref_mod_ps=%f", ref_mod_ps));
    void'($value$plusargs("ref_mod_hz=%f", ref_mod_hz));
    void'($value$plusargs("ref_step_ps=%f", ref_step_ps));
    void'($value$plusargs("ref_step_us=%f", ref_step_us));
    void'($value$plusargs("ref_offset_ppm=%f", ref_offset_ppm));
    void'($value$plusargs("ref_stop_us=%f", ref_stop_us));
    void'($value$plusargs("ref_stop_length_us=%f", ref_stop_length_us));
    void'($value$plusargs("dco_step_bands=%f", dco_step_bands));
    void'($value$plusargs("dco_step_us=%f", dco_step_us));
    void'($value$plusargs("dco_drift_pct=%f", dco_drift_pct));
    void'($value$plusargs("dco_drift_us=%f", dco_drift_us));
    void'($value$plusargs("dco_drift_pct_per_ms=%f", dco_drift_pct_per_ms));
    void'($value$plusargs("seed=%d", seed));
    seed_dco = 3 * seed + 1;
    seed_ref = 5 * seed + 2;
    seed_pd  = 7 * seed + 3;
  end

  function automatic int fine_code();
    int value = fine_b;
    for (int k = 0; k < 15; k++)
      value += fine_t[k] ? 16 : 0;
    return value;
  endfunction

  // relative frequency at held codes, ramped from dco_drift_us towards dco_drift_pct, as a die
  // that warms or cools after lock
  function automatic real drift_scale();
    real moved;
    if (dco_drift_us < 0.0 || $realtime <= dco_drift_us * 1.0e9)
      return 1.0;
    moved = dco_drift_pct_per_ms * ($realtime - dco_drift_us * 1.0e9) / 1.0e12;
    if (moved > (dco_drift_pct < 0.0 ? -dco_drift_pct : dco_drift_pct))
      moved = (dco_drift_pct < 0.0 ? -dco_drift_pct : dco_drift_pct);
    return 1.0 + (dco_drift_pct < 0.0 ? -moved : moved) / 100.0;
  endfunction

  // dco period from the fitted tuning, 1/f^2 linear in both codes
  function automatic real dco_period_fs();
    real inv_f2 = inv_f2_base + inv_f2_coarse * coarse + inv_f2_fine * (fine_code() + fine_offset);
    if (dco_step_us >= 0.0 && $realtime > dco_step_us * 1.0e9)
      inv_f2 += inv_f2_coarse * dco_step_bands;
    return (inv_f2 > 0.0) ? $sqrt(inv_f2) * 1.0e15 / drift_scale() : 1.0e9;
  endfunction

  // the tspc output toggles every second dco cycle
  logic    toggle = 1'b0;
  real     toggle_time = 0.0;
  longint  toggles = 0;

  initial begin
    wait (bias_en === 1'b1);
    #(dco_start_ns * 1.0e6);
    if (dco_dead == 0) begin
      toggle_time = $realtime;
      forever begin
        toggle_time += 2.0 * dco_period_fs() + 1.41421356 * dco_jitter_fs * ($dist_normal(seed_dco, 0, 1000000) / 1.0e6);
        #(toggle_time - $realtime);
        toggle = !toggle;
        toggles++;
      end
    end
  end

  initial tspc = 1'b0;
  always @(toggle) tspc <= #(tspc_delay_ps * 1.0e3) toggle;

  // div8, johnson counter with the self-correcting term and a synchronous reset
  logic [3:0] q = 4'b0000;
  logic [3:0] q_next;

  initial begin
    st        = 4'b0000;
    div_clk   = 1'b0;
    div_count = 1'b0;
  end

  always @(posedge toggle) begin
    if (div_rst !== 1'b0)
      q_next = 4'b0000;
    else
      q_next = {q[2], q[1] & (q[0] | q[3]), q[0], !q[3]};
    q = q_next;
    st[0]   <= #((q_next[0] ? st_rise_ps[0] : st_fall_ps[0]) * 1.0e3) q_next[0];
    st[1]   <= #((q_next[1] ? st_rise_ps[1] : st_fall_ps[1]) * 1.0e3) q_next[1];
    st[2]   <= #((q_next[2] ? st_rise_ps[2] : st_fall_ps[2]) * 1.0e3) q_next[2];
    st[3]   <= #((q_next[3] ? st_rise_ps[3] : st_fall_ps[3]) * 1.0e3) q_next[3];
    div_clk <= #(div_delay_ps * 1.0e3) q_next[3];
  end

  always @(div_clk) div_count <= #(count_delay_ps * 1.0e3) div_clk;

  // reference
  longint ref_cycles = 0;
  real    ref_time;
  real    ref_edge_time;

  // The reference stops at ref_stop_us for ref_stop_length_us and returns on its own grid, so
  // that its phase is that of a clock gated off.
  real    ref_stop_time = -1.0;
  real    ref_return_time = -1.0;
  logic   ref_gap = 1'b0;

  function automatic real next_ref_time();
    real period = T_REF / (1.0 + ref_offset_ppm * 1.0e-6);
    real value;
    value = ref_phase_ps * 1.0e3 + (ref_cycles + 1) * period
            + ref_mod_ps * 1.0e3 * $sin(2.0 * PI * ref_mod_hz * (ref_cycles + 1) * period * 1.0e-15)
            + ref_jitter_fs * ($dist_normal(seed_ref, 0, 1000000) / 1.0e6);
    if (ref_step_us >= 0.0 && value > ref_step_us * 1.0e9)
      value += ref_step_ps * 1.0e3;
    return value;
  endfunction

  initial begin
    ref_clk = 1'b0;
    forever begin
      ref_time = next_ref_time();
      if (ref_stop_us >= 0.0 && ref_stop_time < 0.0 && ref_time >= ref_stop_us * 1.0e9) begin
        ref_stop_time = ref_edge_time;
        if (ref_stop_us * 1.0e9 > $realtime)
          #(ref_stop_us * 1.0e9 - $realtime);
        ref_gap = 1'b1;
        while (ref_time < (ref_stop_us + ref_stop_length_us) * 1.0e9) begin
          ref_cycles++;
          ref_time = next_ref_time();
        end
      end
      if (ref_time < $realtime + 1.0)
        ref_time = $realtime + 1.0;
      #(ref_time - $realtime);
      ref_clk = 1'b1;
      ref_edge_time = $realtime;
      if (ref_gap) begin
        ref_gap = 1'b0;
        ref_return_time = $realtime;
      end
      ref_cycles++;
      #(T_REF / (2.0 * (1.0 + ref_offset_ppm * 1.0e-6)));
      ref_clk = 1'b0;
    end
  end

  // detector: the decision on one reference edge reaches early after the next one
  real    rise_time [3];
  real    sample_time = -1.0;
  logic   sample_level = 1'b0;
  real    phase_error_fs = 0.0;
  logic   phase_valid = 1'b0;
  logic   decision = 1'b1;
  event   decided;

  initial begin
    rise_time[0] = -1.0e12;
    rise_time[1] = -1.0e12;
    rise_time[2] = -1.0e12;
    early = 1'b1;
  end

  always @(posedge div_clk) begin
    rise_time[0] = rise_time[1];
    rise_time[1] = rise_time[2];
    rise_time[2] = $realtime;
  end

  always @(posedge ref_clk) begin
    real nearest, difference, noisy;
    if (sample_time >= 0.0) begin
      nearest = rise_time[0] - sample_time;
      for (int k = 1; k < 3; k++) begin
        difference = rise_time[k] - sample_time;
        if ((difference < 0 ? -difference : difference) < (nearest < 0 ? -nearest : nearest))
          nearest = difference;
      end
      if ((nearest < 0 ? -nearest : nearest) < T_REF / 4.0) begin
        // positive when div is late, so early is asserted
        phase_error_fs = nearest;
        phase_valid    = 1'b1;
        noisy = nearest + pd_offset_ps * 1.0e3 + pd_sigma_ps * 1.0e3 * ($dist_normal(seed_pd, 0, 1000000) / 1.0e6);
        if ((noisy < 0 ? -noisy : noisy) < pd_meta_fs)
          decision = $dist_uniform(seed_pd, 0, 1);
        else
          decision = (noisy > 0.0);
      end else begin
        phase_valid = 1'b0;
        decision    = !sample_level;
      end
      early <= #(retime_ps * 1.0e3) decision;
      -> decided;
    end
    sample_time  = $realtime;
    sample_level = div_clk;
  end

endmodule
