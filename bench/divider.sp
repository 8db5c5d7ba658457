divider chain, cml_div2 to div8, from a tank-like differential source

.include sg13g2_stdcell.spice

* input level and frequency follow the corner's supply
* slow (1.14 V) gets the weakest tank swing at the top of the coarse range, fast (1.26 V) the largest at the bottom
.param vin_diff = {vdd < 1.17 ? 0.4 : vdd > 1.23 ? 1.24 : 1.06}
.param f_in = {vdd < 1.17 ? 5.45e9 : vdd > 1.23 ? 4.9e9 : 5e9}
.param t_rst = 2n
.param t_out = {32 / f_in}
.param t_stop = {t_rst + 8 * t_out}
.param t_div4 = {4 / f_in}
.param t_delays = {t_rst + 2 * t_out}

* supplies
vdd vdd 0 {vdd}
vddbias vddbias 0 {vdd}

* stand-ins for the bias block
ibdiv vddbias ibias_div 0.25m
ibc2c vddbias ibias_c2c 0.1m
vvbias vbias 0 0.8

* tank stand-in
* 75 ohm a side is half the tank's parallel resistance at tt, and the outputs sit at vdd like the coil's centre tap
vsrcp srcp 0 sin({vdd} {vin_diff / 2} {f_in})
vsrcn srcn 0 sin({vdd} {-vin_diff / 2} {f_in})
rsrcp srcp inp 75
rsrcn srcn inn 75

* start the cml latches off balance, since a noiseless symmetric divider can rest at its midpoint
.ic v(div2n)=0.8

* reset from the logic, released after the first few nanoseconds
vrst rst 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + 50p} 0)

* chain
xdiv2 inp inn div2p div2n ibias_div vbias vdd 0 cml_div2
xc2c div2p div2n div2_cmos ibias_c2c vdd 0 cml2cmos
xtspc div2_cmos div4 vdd 0 tspc_div2
xdiv8 div4 rst div_clk st0 st1 st2 st3 vdd 0 div8

* the frequency counter's tspc tap, as in pll
xtap1 tap1 div4 vdd 0 sg13g2_buf_1
xtap2 tap2 tap1 vdd 0 sg13g2_buf_1
xtap3 tap3 tap2 vdd 0 sg13g2_buf_1
xtap4 tap4 tap3 vdd 0 sg13g2_buf_1
xtap5 tspc_count tap4 vdd 0 sg13g2_buf_1

* wire estimates between blocks, 0.2 fF/um
cw_inp inp 0 8f
cw_inn inn 0 8f
cw_div2p div2p 0 4f
cw_div2n div2n 0 4f
cw_div2_cmos div2_cmos 0 3f
cw_div4 div4 0 3f
cw_div_clk div_clk 0 10f

* loads
* the detector's replica input stage and the counter's synchronizer inputs
cl_div_clk div_clk 0 10f
cl_st0 st0 0 2f
cl_st1 st1 0 2f
cl_st2 st2 0 2f
cl_st3 st3 0 2f
cl_tspc_count tspc_count 0 2f

.options method=trap
.tran {1 / (50 * f_in)} {t_stop} 0 {1 / (50 * f_in)}

* the first output cycle after reset is skipped, the next four are measured
.meas tran t_first when v(div_clk)={vdd / 2} rise=2
.meas tran t_last when v(div_clk)={vdd / 2} rise=6
.meas tran t_fall when v(div_clk)={vdd / 2} fall=2
.meas tran div_ratio param='(t_last - t_first) / 4 * f_in'
.meas tran duty_pct param='100 * (t_fall - t_first) / ((t_last - t_first) / 4)'
.meas tran i_chain avg i(vdd) from={t_rst + 2 * t_out} to={t_rst + 6 * t_out}
.meas tran power_mw param='-1000 * i_chain * vdd'

* delays from a div4 edge to the counter's inputs, over the third output cycle
* a delay is taken modulo the div4 period, so that the edge that caused it need not be found
.meas tran t_div4_rise when v(div4)={vdd / 2} rise=1 td={t_delays}
.meas tran t_div4_fall when v(div4)={vdd / 2} fall=1 td={t_delays}
.meas tran t_tap_rise when v(tspc_count)={vdd / 2} rise=1 td={t_delays}
.meas tran tap_rise_ps param='1e12 * (t_tap_rise - t_div4_rise - t_div4 * floor((t_tap_rise - t_div4_rise) / t_div4))'
.meas tran t_tap_fall when v(tspc_count)={vdd / 2} fall=1 td={t_delays}
.meas tran tap_fall_ps param='1e12 * (t_tap_fall - t_div4_fall - t_div4 * floor((t_tap_fall - t_div4_fall) / t_div4))'
.meas tran t_st0_rise when v(st0)={vdd / 2} rise=1 td={t_delays}
.meas tran st0_rise_ps param='1e12 * (t_st0_rise - t_div4_rise - t_div4 * floor((t_st0_rise - t_div4_rise) / t_div4))'
.meas tran t_st1_rise when v(st1)={vdd / 2} rise=1 td={t_delays}
.meas tran st1_rise_ps param='1e12 * (t_st1_rise - t_div4_rise - t_div4 * floor((t_st1_rise - t_div4_rise) / t_div4))'
.meas tran t_st2_rise when v(st2)={vdd / 2} rise=1 td={t_delays}
.meas tran st2_rise_ps param='1e12 * (t_st2_rise - t_div4_rise - t_div4 * floor((t_st2_rise - t_div4_rise) / t_div4))'
.meas tran t_st3_rise when v(st3)={vdd / 2} rise=1 td={t_delays}
.meas tran st3_rise_ps param='1e12 * (t_st3_rise - t_div4_rise - t_div4 * floor((t_st3_rise - t_div4_rise) / t_div4))'
.meas tran t_st0_fall when v(st0)={vdd / 2} fall=1 td={t_delays}
.meas tran st0_fall_ps param='1e12 * (t_st0_fall - t_div4_rise - t_div4 * floor((t_st0_fall - t_div4_rise) / t_div4))'
.meas tran t_st1_fall when v(st1)={vdd / 2} fall=1 td={t_delays}
.meas tran st1_fall_ps param='1e12 * (t_st1_fall - t_div4_rise - t_div4 * floor((t_st1_fall - t_div4_rise) / t_div4))'
.meas tran t_st2_fall when v(st2)={vdd / 2} fall=1 td={t_delays}
.meas tran st2_fall_ps param='1e12 * (t_st2_fall - t_div4_rise - t_div4 * floor((t_st2_fall - t_div4_rise) / t_div4))'
.meas tran t_st3_fall when v(st3)={vdd / 2} fall=1 td={t_delays}
.meas tran st3_fall_ps param='1e12 * (t_st3_fall - t_div4_rise - t_div4 * floor((t_st3_fall - t_div4_rise) / t_div4))'
* every div4 rise changes one state pin, and the tap's rise must meet it
.meas tran st_mean_ps param='(st0_rise_ps + st1_rise_ps + st2_rise_ps + st3_rise_ps + st0_fall_ps + st1_fall_ps + st2_fall_ps + st3_fall_ps) / 8'
.meas tran tap_skew_ps param='tap_rise_ps - st_mean_ps'

.control
set num_threads=1
.endc

.end
