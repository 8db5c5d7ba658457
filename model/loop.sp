behavioural bang-bang pll, typical, 100 ps phase step from preset codes

* run from the repository root after make model-build, which compiles these presets into the logic

* supply and reference
.param vdd=1.2
.param t_ref=6.4e-9
.param t_edge=20e-12
.param ref_delay=2.99681e-9
.param t_reset=1.6e-9

* block delays
.param t_ref_bridge=1e-12
.param t_clk_bridge=10e-12
.param t_div=150e-12
.param t_pd=40e-12
.param pd_offset=0
.param t_logic=100e-12
.param t_code=30e-12

* run length and settling band, counted from the first edge that the logic samples
.param n_ref=700
.param first_edge=4
.param settle_band=5e-12
.csparam t_ref=t_ref
.csparam ref_delay=ref_delay
.csparam n_ref=n_ref
.csparam first_edge=first_edge
.csparam settle_band=settle_band
.csparam vdd=vdd
.csparam t_ref_bridge=t_ref_bridge
.csparam t_dco_to_div=t_clk_bridge+t_div

vdd vdd 0 {vdd}

* reference
vref ref 0 pulse 0 {vdd} {ref_delay - t_edge} {t_edge} {t_edge} {t_ref/2 - t_edge} {t_ref}
vrst rst 0 pwl 0 0 {t_reset} 0 {t_reset + t_edge} {vdd}

* the thresholds sit just below vdd, so that a rising edge is taken exactly at the end of its ramp
aref [ref rst] [ref_d rst_n] ref_bridge
.model ref_bridge adc_bridge in_low={0.999*vdd} in_high={0.999*vdd} rise_delay={t_ref_bridge}
+ fall_delay={t_ref_bridge}

* An adc_bridge fires at the first time point after a crossing, which would add up to one step
* of error to every decision. This source only places a time point where the dco crossing that
* meets the ref edge at the sampling flop must fall, so each decision is exact.
.param t_sample={t_clk_bridge + t_div + pd_offset - t_ref_bridge + 1e-14}
vsample sample_point 0 pulse 0 {vdd} {ref_delay - t_sample - t_edge} {t_edge} {t_edge}
+ {t_ref/2 - t_edge} {t_ref}
rsample sample_point 0 1e6

* dco
ndco outp outn vdd 0
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7
+ fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3 dco_tt
.model dco_tt dco l=0.6e-9 c_fixed=1.3919e-12 c_coarse_step=4.8e-15 c_fine_step=81e-18
+ g_loss=6.62e-3 amplitude=1.06 start_gain=2
.ic v(outp)={vdd + 0.5} v(outn)={vdd - 0.5}

* divide by 32
aclk [%vd(outp outn)] [clk_dco] clk_bridge
.model clk_bridge adc_bridge in_low=0 in_high=0 rise_delay={t_clk_bridge} fall_delay={t_clk_bridge}
adiv clk_dco div div32
.model div32 d_fdiv div_factor=32 high_cycles=16 i_count=17 rise_delay={t_div} fall_delay={t_div}

* detector, offset as extra delay on div
aref_in ref_d ref_pd pd_input
.model pd_input d_buffer rise_delay={t_pd} fall_delay={t_pd}
adiv_in div div_pd pd_input_div
.model pd_input_div d_buffer rise_delay={t_pd + pd_offset} fall_delay={t_pd + pd_offset}
asample div_pd ref_pd null null sample sample_n pd_flop
aretime sample_n ref_d null null early early_n pd_flop
.model pd_flop d_dff clk_delay={t_pd} set_delay={t_pd} reset_delay={t_pd} rise_delay=1e-12 fall_delay=1e-12

* logic, inputs listed from msb to lsb as d_cosim expects
alogic [early rst_n ref_d]
+ [track fine_sat fine_b3_d fine_b2_d fine_b1_d fine_b0_d
+ fine_t14_d fine_t13_d fine_t12_d fine_t11_d fine_t10_d fine_t9_d fine_t8_d fine_t7_d
+ fine_t6_d fine_t5_d fine_t4_d fine_t3_d fine_t2_d fine_t1_d fine_t0_d
+ coarse6_d coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["build/model/logic.vvp"] delay={t_logic}

* code bridges
acode [coarse0_d coarse1_d coarse2_d coarse3_d coarse4_d coarse5_d coarse6_d
+ fine_t0_d fine_t1_d fine_t2_d fine_t3_d fine_t4_d fine_t5_d fine_t6_d fine_t7_d
+ fine_t8_d fine_t9_d fine_t10_d fine_t11_d fine_t12_d fine_t13_d fine_t14_d
+ fine_b0_d fine_b1_d fine_b2_d fine_b3_d track]
+ [coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7
+ fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3 track_a] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={vdd} t_rise={t_code} t_fall={t_code}

* probes at the detector inputs
aprobe [ref_d div] [ref_probe div_probe] probe_bridge
.model probe_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12

.options method=trap
* a time step that divides the dco period would let the oscillator lock to the time grid
.tran 3.9e-12 4.4798e-06 0 3.9e-12 uic

.control
pre_osdi build/model/dco.osdi
set num_threads=1
save outp outn ref_probe div_probe track_a
run
rusage totaltime

* Phase error at every reference edge, positive when div is late. The div edge is taken from
* the interpolated dco crossing that caused it, not from the quantized digital event. The error
* is measured as one trig-targ interval because meas keeps only seven digits of an absolute time.
* A failed meas keeps its old value, so each one starts from -1 s and a failure shows at the end.
let half = vdd / 2
let tank = v(outp) - v(outn)
let n_edges = n_ref - 1
let edge_time = vector(n_edges)
let error = vector(n_edges)
let k = 1
while k <= n_edges
  let ref_edge = -1
  let div_edge = -1
  let lag = -1
  meas tran ref_edge when v(ref_probe)=$&half rise=$&k > /dev/null
  meas tran div_edge when v(div_probe)=$&half rise=$&k > /dev/null
  let search = div_edge - t_dco_to_div - 10e-12
  meas tran lag trig v(ref_probe) val=$&half rise=$&k targ tank val=0 rise=1 td=$&search > /dev/null
  let edge_time[k - 1] = ref_edge
  let error[k - 1] = lag + t_dco_to_div + 0.5e-12
  let k = k + 1
end

* settling, last edge outside the band
let first = first_edge - 1
let settle_cycles = 0
let k = first
while k < n_edges
  if abs(error[k]) > settle_band
    let settle_cycles = k - first + 1
  end
  let k = k + 1
end

let tail = error[n_edges - 32, n_edges - 1]
let phase_error_ps = 1e12 * maximum(abs(tail))
let initial_error_ps = 1e12 * error[first]
let span = edge_time[n_edges - 1] - edge_time[first]
let dco_ghz = 1e-9 * 32 * (n_edges - 1 - first) / (span + error[n_edges - 1] - error[first])
if maximum(abs(error[first, n_edges - 1])) < t_ref / 2
  print initial_error_ps phase_error_ps settle_cycles dco_ghz
else
  echo "error: an edge of ref or div was not found"
end
set nobreak
print edge_time error > build/model/lock_tt.txt
.endc
.end
