bbpd decision sign, div 20 ps late and then 20 ps early at the pins
.include sg13g2_stdcell.spice

.param period=6.4n
.param t_first=1n

* supplies and mid-code trim
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* ref at 156.25 MHz, div 20 ps late on cycle 0 and 20 ps early on cycles 1 and 2
vref_source ref_source 0 pulse(0 {vdd} {t_first} 30p 30p {period/2-30p} {period})
vdiv_source div_source 0 pwl(
+ 0 0 {t_first+20p} 0 {t_first+50p} {vdd} {t_first+period/2+20p} {vdd} {t_first+period/2+50p} 0
+ {t_first+period-20p} 0 {t_first+period+10p} {vdd} {t_first+3*period/2-20p} {vdd} {t_first+3*period/2+10p} 0
+ {t_first+2*period-20p} 0 {t_first+2*period+10p} {vdd} {t_first+5*period/2-20p} {vdd} {t_first+5*period/2+10p} 0)

* both through the loop's inverter chain and refrx, as in bench/bbpd_step.sp
rref ref_source ref_pad 100
xref1 ref_b ref_pad vdd 0 sg13g2_inv_2
xref2 ref_in ref_b vdd 0 sg13g2_inv_4
xrefrx ref_in ref vdd 0 refrx
rdiv div_source div_pad 100
xdiv1 div_b div_pad vdd 0 sg13g2_inv_2
xdiv2 div_in div_b vdd 0 sg13g2_inv_4
xdivout div_in div_clk vdd 0 refrx

xdut ref div_clk trim0 trim1 trim2 trim3 early vdd 0 bbpd

xref_buf ref_clk ref vdd 0 sg13g2_buf_2
xdiv_buf div_count div_clk vdd 0 sg13g2_buf_2
cw_ref_in ref_in 0 10f
cw_div_in div_in 0 10f
cw_ref ref 0 10f
cw_div_clk div_clk 0 10f
cw_ref_clk ref_clk 0 20f
cw_div_count div_count 0 20f
cl_ref_clk ref_clk 0 5f
cl_div_count div_count 0 5f
cearly early 0 5f

.control
set num_threads=1
let period = 6.4e-9
let t_first = 1e-9
let t_stop = t_first + 2 * period + 1.5e-9

* a 10 ps step is coarse for the offset but ample for a 20 ps skew
tran 5p $&t_stop 0 10p
let points = length(time)
let failed = 0
if time[points - 1] lt t_stop - 1e-12
  let failed = 1
end
let half = v(vdd)[0] / 2

* skews at the pins of cycles 0 and 1, each measure starting from a sentinel
let skew = vector(2)
let index = 0
while index lt 2
  let t_from = t_first + index * period - 0.3e-9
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
  let skew[index] = 1e12 * (t_div - t_ref)
  let index = index + 1
end
if skew[0] lt 15
  let failed = 1
end
if skew[1] gt -15
  let failed = 1
end

* each decision is retimed by the next edge of ref and read 1.5 ns after it
* div late must give early 1 and div early 0, and an undecided early counts as wrong
let errors = 0
let index = 0
while index lt 2
  let t_read = t_first + (index + 1) * period + 1.5e-9
  let level = -1
  meas tran level find v(early) at=$&t_read
  if level lt -0.5
    let failed = 1
  end
  if abs(level - half) lt half / 2
    let errors = errors + 1
  else
    if index eq 0
      let errors = errors + (level lt half)
    else
      let errors = errors + (level gt half)
    end
  end
  let index = index + 1
end

if failed
  let errors = 1000
end
let late_skew = skew[0]
let early_skew = skew[1]
echo "late_skew_ps = $&late_skew"
echo "early_skew_ps = $&early_skew"
echo "sign_errors = $&errors"
.endc

.end
