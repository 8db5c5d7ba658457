amplitude detector under a ramped 5 GHz tank swing

vdd vdd 0 {vdd}
vdd_cell vdd_cell 0 {vdd}

* the detector's en low at the start, high at 5 ns, low at 75 ns to rearm, high again at 90 ns
* the bias block is enabled from the operating point, because it takes about 0.5 us to settle
ven en 0 pwl(0 0 5n 0 5.1n {vdd} 75n {vdd} 75.1n 0 90n 0 90.1n {vdd})

* differential peak amplitude of the tank, in volts
* ramp from 25 to 65 ns, held through the rearm, then zero and a step to 1 v at 110 ns
vamp amp 0 pwl(0 0 25n 0 65n 1.2 85n 1.2 85.01n 0 110n 0 110.01n 1.0)

* tank swing about vdd, through sensing sources for the load
bsrc_p tank_p 0 v = {vdd} + 0.5 * v(amp) * sin(2 * pi * 5e9 * time)
bsrc_n tank_n 0 v = {vdd} - 0.5 * v(amp) * sin(2 * pi * 5e9 * time)
vsense_p tank_p outp 0
vsense_n tank_n outn 0

* bias block at its reset trim, the boost on its start pin
xbias vdd 0 0 start itail ibias_div ibias_c2c ibias_buf ibias_amp vbias vdd 0 bias
xload_tail itail itail 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=5u l=0.13u
xload_c2c ibias_c2c ibias_c2c 0 0 sg13_lv_nmos w=2u l=0.13u
xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.13u
vsense_amp ibias_amp amp_in 0

xdut outp outn en amp_in start vdd_cell 0 amp_det

* quadrature part of the input current, for the load capacitance
bquad_p quad_p 0 v = i(vsense_p) * cos(2 * pi * 5e9 * time)

.control
set num_threads=1
tran 2p 125n 0 2p

let high = v(vdd)[0]
let half = 0.5 * high

* armed until the ramp; the threshold is the ramp's amplitude when start falls, the delay included
meas tran start_armed_min_v min v(start) from=6n to=25n
meas tran start_fall when v(start)=half fall=1 td=25n
let threshold_v = 1.2 * (start_fall - 25n) / 40n
echo "threshold_v = $&threshold_v"
echo "start_armed_min_v = $&start_armed_min_v"

* latched low to the end of the ramp, then rearmed by en alone
let latched_from = start_fall + 1n
meas tran start_latched_max_v max v(start) from=$&latched_from to=75n
meas tran start_rearm_v find v(start) at=84n
meas tran start_idle_min_v min v(start) from=91n to=110n
echo "start_latched_max_v = $&start_latched_max_v"
echo "start_rearm_v = $&start_rearm_v"
echo "start_idle_min_v = $&start_idle_min_v"

* release after a step from zero to 1 v
meas tran start_step_fall when v(start)=half fall=1 td=110n
let release_delay_ns = 1e9 * (start_step_fall - 110.01n)
echo "release_delay_ns = $&release_delay_ns"

* currents of the cell, the unit apart, at rest before the ramp and under the full swing
meas tran supply_rest_a avg i(vdd_cell) from=20n to=25n
meas tran supply_swing_a avg i(vdd_cell) from=70n to=75n
meas tran ibias_a avg i(vsense_amp) from=20n to=25n
let supply_ua = -1e6 * supply_rest_a
let supply_swing_ua = -1e6 * supply_swing_a
let ibias_ua = 1e6 * ibias_a
echo "supply_ua = $&supply_ua"
echo "supply_swing_ua = $&supply_swing_ua"
echo "ibias_ua = $&ibias_ua"

* load on each tank node at 1.2 v differential, from 70 to 75 ns
meas tran quad_p_int integ v(quad_p) from=70n to=75n
let input_cap_ff = 1e15 * 2 * quad_p_int / (5n * 0.6 * 2 * pi * 5e9)
echo "input_cap_ff = $&input_cap_ff"

* largest voltage across two terminals of a mosfet in the cell
* off the coupled swing it is bounded by the spread of those nodes at each time step
let upper = v(vdd_cell)
let lower = 0 * v(vdd_cell)
foreach node en amp_in start xdut.vb xdut.vref xdut.sr xdut.sref xdut.pdiode xdut.ctail xdut.cdiode xdut.cmp xdut.out2 xdut.hit xdut.enb xdut.q xdut.qb xdut.q_mid xdut.qb_mid
  let above = v($node) gt upper
  let upper = above * v($node) + (1 - above) * upper
  let below = v($node) lt lower
  let lower = below * v($node) + (1 - below) * lower
end
let vdev_max_v = vecmax(upper - lower)
* the two followers have their gates on xp and xn
foreach gate xdut.xp xdut.xn
  let vgs = vecmax(abs(v($gate) - v(xdut.sr)))
  let vgd = vecmax(abs(v($gate) - v(vdd_cell)))
  let vgb = vecmax(abs(v($gate)))
  if vgs gt vdev_max_v
    let vdev_max_v = vgs
  end
  if vgd gt vdev_max_v
    let vdev_max_v = vgd
  end
  if vgb gt vdev_max_v
    let vdev_max_v = vgb
  end
end
echo "vdev_max_v = $&vdev_max_v"

* largest voltage across a coupling capacitor
let vcap_p = vecmax(abs(v(outp) - v(xdut.xp)))
let vcap_n = vecmax(abs(v(outn) - v(xdut.xn)))
let vcap_max_v = vcap_p
if vcap_n gt vcap_p
  let vcap_max_v = vcap_n
end
echo "vcap_max_v = $&vcap_max_v"
.endc

.end
