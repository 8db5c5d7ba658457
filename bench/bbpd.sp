bbpd static phase error
.include sg13g2_stdcell.spice

.param shift=0
.param period=6.4n

* supplies and mid-code trim
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* ref and div, each through two kit inverters
vref_source ref_source 0 pulse(0 {vdd} 0.3n 30p 30p {period/2-30p} {period})
vdiv_source div_source 0 pulse(0 {vdd} {0.3n+shift} 30p 30p {period/2-30p} {period})
xref1 ref_mid ref_source vdd 0 sg13g2_inv_8
xref2 ref ref_mid vdd 0 sg13g2_inv_16
xdiv1 div_mid div_source vdd 0 sg13g2_inv_8
xdiv2 div div_mid vdd 0 sg13g2_inv_16

xdut ref div trim0 trim1 trim2 trim3 early vdd 0 bbpd

* logic input and wire estimates
cw_ref ref 0 10f
cw_div div 0 10f
cearly early 0 5f

.control
set num_threads=1
set lo = -20e-12
set hi = 20e-12
set shift = 0
set step = 0
set failed = 0

* steps 0 and 1 check polarity at div 20 ps late and 20 ps early, the rest bisect
while $step lt 10
  if $step = 0
    set shift = $hi
  end
  if $step = 1
    set shift = $lo
  end
  if $step gt 1
    let middle = ($lo + $hi) / 2
    set shift = $&middle
  end
  alterparam shift = $shift
  reset

  * every transient starts with no plot left, so a failed one can't leave a stale early behind
  destroy all

  * ref samples at 0.3 ns and retimes at 6.7 ns, and early is read 0.9 ns later
  * a step above 10 ps moves the answer by more than 1 ps
  tran 10p 7.6n
  let last = length(time) - 1
  if time[last] lt 7.599e-9
    set failed = 1
  end
  let decision = v(early)[last] gt v(vdd)[last] / 2
  let undecided = abs(v(early)[last] - v(vdd)[last] / 2) lt v(vdd)[last] / 4
  if undecided
    set failed = 1
  end
  if $step = 0
    if decision = 0
      set failed = 1
    end
  end
  if $step = 1
    if decision = 1
      set failed = 1
    end
  end
  if $step gt 1
    if decision
      set hi = $shift
    else
      set lo = $shift
    end
  end
  echo "search step $step: shift $shift s, early $&decision"
  let next = $step + 1
  set step = $&next
end

let offset = 1e12 * abs(($lo + $hi) / 2)
if $failed
  let offset = 1000
end
echo "offset_ps = $&offset"
.endc

.end
