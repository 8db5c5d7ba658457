bbpd static phase error, driven through refrx and div8 as in the loop
.include sg13g2_stdcell.spice

.param shift=0
.param period=6.4n
.param t_clock=0.2n
.param t_release=0.6n
.param t_ref=3.53n

* supplies and mid-code trim
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* reference through its source resistance and the loop's inverter chain
vref_source ref_source 0 pulse(0 {vdd} {t_ref} 30p 30p {period/2-30p} {period})
rref ref_source ref_pad 100
xref1 ref_b ref_pad vdd 0 sg13g2_inv_2
xref2 ref_in ref_b vdd 0 sg13g2_inv_4
xrefrx ref_in ref vdd 0 refrx

* 1.25 GHz clock in place of the tspc output, shifted by the search
vclock_source clock_source 0 pulse(0 {vdd} {t_clock+shift} 30p 30p {period/16-30p} {period/8})
rclock clock_source clock_pad 100
xclock1 clock_b clock_pad vdd 0 sg13g2_inv_1
xclock2 div4 clock_b vdd 0 sg13g2_inv_2

* div8 reset, released between two clock edges so that div_clk rises on the fourth edge after it
vrst_source rst_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+50p} 0)
xrst rst rst_source vdd 0 sg13g2_buf_1
xdiv8 div4 rst div_clk st0 st1 st2 st3 vdd 0 div8

xdut ref div_clk trim0 trim1 trim2 trim3 early vdd 0 bbpd

* logic clock and counter buffers on the detector pins, as in pll
xref_buf ref_clk ref vdd 0 sg13g2_buf_2
xdiv_buf div_count div_clk vdd 0 sg13g2_buf_2

* wire estimates and logic inputs
cw_ref_in ref_in 0 10f
cw_ref ref 0 10f
cw_div_clk div_clk 0 10f
cw_ref_clk ref_clk 0 20f
cw_div_count div_count 0 20f
cw_div4 div4 0 3f
cw_rst rst 0 3f
cl_ref_clk ref_clk 0 5f
cl_div_count div_count 0 5f
cl_st0 st0 0 2f
cl_st1 st1 0 2f
cl_st2 st2 0 2f
cl_st3 st3 0 2f
cearly early 0 5f

.control
set num_threads=1
set failed = 0

* run 0 finds the skew at the pins with no shift and decides there. Probes at 10 ps either side
* at the pins then close the bracket, and a probe that decides like the side it should bracket
* doubles the reach up to 40 ps. A probe 10 ps inside a bracket wider than 20 ps tightens it.
* The rest bisect the shift until the bracket is 0.16 ps wide, and the offset is read at the
* pins of the two runs that bracket the flip.
set step = 0
set runs = 0
set searching = 1
set shift = 0
set skew0 = 0
set reach = 10e-12
set target_skew = 0
set bisect = 0
set lo_found = 0
set hi_found = 0
set lo = 0
set hi = 0
set skew_lo = 0
set skew_hi = 0
set ref_rise_ps = -1
set div_rise_ps = -1
while $searching
  * next probe, at the pins unless it bisects
  set bisect = 0
  if $step gt 0
    let target = 0
    if $hi_found = 0
      let target = $reach
    else
      if $lo_found = 0
        let target = -$reach
      else
        let far_hi = ($skew_hi gt 10.5e-12) * ($skew_lo lt 9.5e-12)
        let far_lo = ($skew_lo lt -10.5e-12) * ($skew_hi gt -9.5e-12)
        if far_hi
          let target = 10e-12
        else
          if far_lo
            let target = -10e-12
          else
            set bisect = 1
          end
        end
      end
    end
    if $bisect
      let next_shift = ($lo + $hi) / 2
    else
      let next_shift = target - $skew0
    end
    set shift = $&next_shift
    set target_skew = $&target
  end
  alterparam shift = $shift
  reset

  * every transient starts with no plot left, so a failed one can't leave a stale decision behind
  destroy all

  * ref and div_clk rise near 3.8 ns, and the SR latch holds the decision from 0.3 to 0.8 ns later,
  * or longer near the flip, so it is read 2.5 ns after the pins and before ref falls; early carries
  * the decision only after the next ref edge, which bench bbpd_sign checks
  tran 1p 6.4n 0 300p
  let runs_next = $runs + 1
  set runs = $&runs_next
  let last = length(time) - 1
  if time[last] lt 6.399e-9
    set failed = 1
  end
  let half = v(vdd)[0] / 2
  let low = 0.2 * v(vdd)[0]
  let high = 0.8 * v(vdd)[0]

  * edges at the pins, each measure starting from a sentinel
  let t_ref = -1
  let t_div = -1
  meas tran t_ref when v(ref)=$&half rise=1 td=2n
  meas tran t_div when v(div_clk)=$&half rise=1 td=2n
  if t_ref lt 0
    set failed = 1
  end
  if t_div lt 0
    set failed = 1
  end
  let skew = t_div - t_ref

  * the SR latch output q is high for div late, as early will be
  let decision = v(xdut.q)[last] gt v(vdd)[last] / 2
  let undecided = abs(v(xdut.q)[last] - v(vdd)[last] / 2) lt v(vdd)[last] / 4
  if undecided
    set failed = 1
  end

  if $step = 0
    set skew0 = $&skew
    let ref_rise = -1
    let div_rise = -1
    meas tran ref_rise trig v(ref) val=$&low rise=1 td=2n targ v(ref) val=$&high rise=1 td=2n
    meas tran div_rise trig v(div_clk) val=$&low rise=1 td=2n targ v(div_clk) val=$&high rise=1 td=2n
    if ref_rise lt 0
      set failed = 1
    end
    if div_rise lt 0
      set failed = 1
    end
    let ref_rise_ps = 1e12 * ref_rise
    let div_rise_ps = 1e12 * div_rise
    set ref_rise_ps = $&ref_rise_ps
    set div_rise_ps = $&div_rise_ps
  end

  * a probe must land within 1 ps of its skew at the pins
  if $step gt 0
    if $bisect = 0
      if abs(skew - $target_skew) gt 1e-12
        set failed = 1
      end
    end
  end

  * div late must decide high and div early low, so a decision beyond the other side's is a fault
  if decision
    if $lo_found
      let behind = $shift le $lo
      if behind
        set failed = 1
      end
    end
    let nearer = 1
    if $hi_found
      let nearer = $shift lt $hi
    end
    if nearer
      set hi = $shift
      set skew_hi = $&skew
      set hi_found = 1
    end
  else
    if $hi_found
      let beyond = $shift ge $hi
      if beyond
        set failed = 1
      end
    end
    let nearer = 1
    if $lo_found
      let nearer = $shift gt $lo
    end
    if nearer
      set lo = $shift
      set skew_lo = $&skew
      set lo_found = 1
    end
  end
  echo "search step $step: shift $shift s, ref at $&t_ref s, div at $&t_div s, skew at pins $&skew s, decision $&decision"

  * a probe that left its side missing doubles the reach
  if $step gt 0
    if $bisect = 0
      let missing = ($lo_found = 0) + ($hi_found = 0)
      if missing
        let wider = 2 * $reach
        set reach = $&wider
        let too_far = $reach gt 41e-12
        if too_far
          set failed = 1
        end
      end
    end
  end

  * the search ends on the bracket's width in the source's shift, which the time grid does not
  * blur as it does the skew at the pins, or on the count
  let next = $step + 1
  set step = $&next
  if $lo_found
    if $hi_found
      let width = abs($hi - $lo)
      if width le 0.16e-12
        set searching = 0
      end
    end
  end
  if $step gt 13
    set searching = 0
  end
  if $failed
    set searching = 0
  end
end

let width = abs($hi - $lo)
if width gt 0.16e-12
  set failed = 1
end
let offset_signed = 1e12 * ($skew_lo + $skew_hi) / 2
let offset = abs(offset_signed)
if $failed
  let offset_signed = 1000
  let offset = 1000
end
echo "search_runs = $runs"
echo "ref_rise_ps = $ref_rise_ps"
echo "div_rise_ps = $div_rise_ps"
echo "offset_signed_ps = $&offset_signed"
echo "offset_ps = $&offset"
.endc

* step pacing
* A 25 GHz sine gated as a current into a spare capacitor holds the time step near 5 ps from 3.2 to
* 4.4 ns, where the clock and ref edges reach the pins and the latch races. Elsewhere the step grows
* up to 300 ps and div8's 1.25 GHz edges are left to the truncation-error control. The window is the same in
* every run of the search, so it must reach well past the largest shift.
* The pacing sits after the control block, so that the model bench, which takes the circuit
* above it and runs its own fixed 5 ps step, leaves it out.
.param t_window=3.2n
.param window=1.2n
vpace_sine pace_sine 0 sin(0 1 25e9)
vpace_window pace_window 0 pulse(0 1 {t_window} 10p 10p {window} {period})
bpace 0 pace i = v(pace_sine) * v(pace_window)
rpace pace 0 1
cpace pace 0 1p

.end
