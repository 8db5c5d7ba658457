bbpd static phase error in operation, div stepped across ref in one transient
.include sg13g2_stdcell.spice

.param period=6.4n
.param t_first=1n

* supplies and mid-code trim
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* ref and div sources, 156.25 MHz with 30 ps ramps
* the control block moves div by altering its delay between cycles
vref_source ref_source 0 pulse(0 {vdd} {t_first} 30p 30p {period/2-30p} {period})
vdiv_source div_source 0 pulse(0 {vdd} {t_first} 30p 30p {period/2-30p} {period})

* ref through its source resistance, the loop's inverter chain and refrx
rref ref_source ref_pad 100
xref1 ref_b ref_pad vdd 0 sg13g2_inv_2
xref2 ref_in ref_b vdd 0 sg13g2_inv_4
xrefrx ref_in ref vdd 0 refrx

* div through the same chain into refrx, whose output stage is a copy of div8's
rdiv div_source div_pad 100
xdiv1 div_b div_pad vdd 0 sg13g2_inv_2
xdiv2 div_in div_b vdd 0 sg13g2_inv_4
xdivout div_in div_clk vdd 0 refrx

xdut ref div_clk trim0 trim1 trim2 trim3 early vdd 0 bbpd

* logic clock and counter buffers on the detector pins, as in pll
xref_buf ref_clk ref vdd 0 sg13g2_buf_2
xdiv_buf div_count div_clk vdd 0 sg13g2_buf_2

* wire estimates and logic inputs
cw_ref_in ref_in 0 10f
cw_div_in div_in 0 10f
cw_ref ref 0 10f
cw_div_clk div_clk 0 10f
cw_ref_clk ref_clk 0 20f
cw_div_count div_count 0 20f
cl_ref_clk ref_clk 0 5f
cl_div_count div_count 0 5f
cearly early 0 5f

* step pacing
* A 25 GHz sine switched onto a spare capacitor holds the time step near 5 ps from the source edge
* of each cycle to 600 ps after it, where the skew and the decision are made, and lets it grow to
* 300 ps elsewhere. A 5 ps limit over the whole cycle costs three times as much. The sine is
* switched, because a behavioural source on the capacitor sets no step limit, and its frequency
* divides no 300 ps, so that a long step cannot sample it at one phase.
vpace_sine pace_sine 0 sin(0 1 25e9)
vpace_window pace_window 0 pulse(0 1 {t_first-10p} 10p 10p 600p {period})
space pace_sine pace pace_window 0 pace_switch
.model pace_switch sw vt=0.5 vh=0 ron=1 roff=1e12
cpace pace 0 1p

.control
set num_threads=1

* schedule
* Cycle 0 puts div 20 ps early. Every later cycle is a probe of one of two bisections, chosen by
* the decision of the cycle before it: after a 0 it probes the rising threshold, as a sweep of div
* from early to late would meet it, and after a 1 the falling threshold. The decision is read on
* the SR latch 1.5 ns after the edge, so that it can choose the next cycle, and must reach early
* at the next edge. When both brackets are narrower than the resolution, a last cycle puts div
* 20 ps late.
let period = 6.4e-9
let t_first = 1e-9
let t_read = 1.5e-9
let far = 20
let span = 7.5
let resolution = 0.25
let most_probes = 16
let t_stop = t_first + (most_probes + 1) * period + t_read
let supply = @vdd[dc]
let high_time = period / 2 - 30e-12

let failed = 0
let probes = 0
let finishing = 0
let decision_before = 0
let shift_now = 0 - far
let kind_now = -1
let rise_lo = 0
let rise_hi = 0
let rise_lo_cycle = -1
let rise_hi_cycle = -1
let fall_lo = 0
let fall_hi = 0
let fall_lo_cycle = -1
let fall_hi_cycle = -1

let delay = t_first + 1e-12 * shift_now
alter @vdiv_source[pulse] = [ 0 $&supply $&delay 30p 30p $&high_time $&period ]
let t_pause = t_first + t_read
stop when time > $&t_pause
tran 1p $&t_stop 0 300p

let edge = 0
while edge le most_probes + 1
  let points = length(time)
  let t_now = time[points - 1]
  if t_now lt t_pause
    let failed = 1
    break
  end
  let half = v(vdd)[points - 1] / 2
  let latch = v(xdut.q)[points - 1]
  let early_now = v(early)[points - 1]
  if abs(latch - half) lt half / 2
    let failed = 1
  end
  if abs(early_now - half) lt half / 2
    let failed = 1
  end
  let decision = latch gt half

  * early carries the decision of the cycle before
  if edge gt 0
    if (early_now gt half) ne decision_before
      let failed = 1
    end
  end

  * cycle 0, div 20 ps early: the skew at the pins centres both bisections on the pins
  if edge eq 0
    if decision
      let failed = 1
    end
    let t_ref0 = -1
    let t_div0 = -1
    meas tran t_ref0 when v(ref)=$&half rise=1
    meas tran t_div0 when v(div_clk)=$&half rise=1
    if t_ref0 lt 0
      let failed = 1
    end
    if t_div0 lt 0
      let failed = 1
    end
    let center = 1e12 * (t_div0 - t_ref0) + far
    let rise_lo = 0 - span - center
    let rise_hi = span - center
    let fall_lo = rise_lo
    let fall_hi = rise_hi
  end

  if kind_now eq 0
    if decision
      let rise_hi = shift_now
      let rise_hi_cycle = edge
    else
      let rise_lo = shift_now
      let rise_lo_cycle = edge
    end
  end
  if kind_now eq 1
    if decision
      let fall_hi = shift_now
      let fall_hi_cycle = edge
    else
      let fall_lo = shift_now
      let fall_lo_cycle = edge
    end
  end
  echo "cycle $&edge: shift $&shift_now ps, probe $&kind_now, decision $&decision"

  * last cycle, div 20 ps late
  if finishing
    if decision eq 0
      let failed = 1
    end
    break
  end

  * next cycle
  let decision_before = decision
  if (rise_hi - rise_lo le resolution) and (fall_hi - fall_lo le resolution)
    let finishing = 1
  end
  if probes ge most_probes
    let finishing = 1
  end
  if finishing
    let kind_now = -1
    let shift_now = far
  else
    let kind_now = decision
    if decision
      let shift_now = (fall_lo + fall_hi) / 2
    else
      let shift_now = (rise_lo + rise_hi) / 2
    end
    let probes = probes + 1
  end
  let delay = t_first + 1e-12 * shift_now
  alter @vdiv_source[pulse] = [ 0 $&supply $&delay 30p 30p $&high_time $&period ]

  let edge = edge + 1
  let t_pause = t_first + edge * period + t_read
  delete all
  stop when time > $&t_pause
  resume
end

* both ends of each bracket must have been probed
if rise_lo_cycle lt 0
  let failed = 1
end
if rise_hi_cycle lt 0
  let failed = 1
end
if fall_lo_cycle lt 0
  let failed = 1
end
if fall_hi_cycle lt 0
  let failed = 1
end

* skews at the pins of the bracketing probes, each measure starting from a sentinel
let rising = 1000
let falling = 1000
let ref_rise_ps = -1
let div_rise_ps = -1
let widest = 1000
if failed eq 0
  let low = 0.2 * v(vdd)[0]
  let high = 0.8 * v(vdd)[0]
  let half = v(vdd)[0] / 2
  let skews = vector(4)
  let cycles = vector(4)
  let cycles[0] = rise_lo_cycle
  let cycles[1] = rise_hi_cycle
  let cycles[2] = fall_lo_cycle
  let cycles[3] = fall_hi_cycle
  let index = 0
  while index lt 4
    let t_from = t_first + cycles[index] * period - 0.3e-9
    let t_ref = -1
    let t_div = -1
    meas tran t_ref when v(ref)=$&half rise=1 td=$&t_from
    meas tran t_div when v(div_clk)=$&half rise=1 td=$&t_from
    if t_ref lt 0
      let failed = 1
    end
    if t_div lt 0
      let failed = 1
    end
    let skews[index] = 1e12 * (t_div - t_ref)
    let index = index + 1
  end
  let rising = (skews[0] + skews[1]) / 2
  let falling = (skews[2] + skews[3]) / 2
  let widest = max(abs(skews[1] - skews[0]), abs(skews[3] - skews[2]))

  * rise times on cycle 0
  let t_from = t_first - 0.3e-9
  let ref_rise = -1
  let div_rise = -1
  meas tran ref_rise trig v(ref) val=$&low rise=1 td=$&t_from targ v(ref) val=$&high rise=1 td=$&t_from
  meas tran div_rise trig v(div_clk) val=$&low rise=1 td=$&t_from targ v(div_clk) val=$&high rise=1 td=$&t_from
  if ref_rise lt 0
    let failed = 1
  end
  if div_rise lt 0
    let failed = 1
  end
  let ref_rise_ps = 1e12 * ref_rise
  let div_rise_ps = 1e12 * div_rise
end

let offset_signed = (rising + falling) / 2
let offset = abs(offset_signed)
let hysteresis = rising - falling
if failed
  let offset_signed = 1000
  let offset = 1000
  let hysteresis = 1000
end
echo "probes = $&probes"
echo "bracket_ps = $&widest"
echo "rising_ps = $&rising"
echo "falling_ps = $&falling"
echo "hysteresis_ps = $&hysteresis"
echo "ref_rise_ps = $&ref_rise_ps"
echo "div_rise_ps = $&div_rise_ps"
echo "offset_signed_ps = $&offset_signed"
echo "offset_ps = $&offset"
.endc

.end
