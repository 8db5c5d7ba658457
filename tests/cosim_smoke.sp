pll_logic_cosim smoke test in d_cosim

* stimulus, outside the ip
vclk  clk   0 pulse(0 1.2 1.6n 50p 50p 3.15n 6.4n)
vrst  rst   0 pwl(0 0 20.1n 0 20.15n 1.2)
vearly early 0 pwl(0 1.2 150n 1.2 150.05n 0)

* early changes mid-cycle, away from the clk_ref rising edges
aadc [early rst clk] [d_early d_rst d_clk] adc
.model adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* d_cosim maps the first node of each list to the msb of din and dout
alogic [d_early d_rst d_clk]
+ [d_track d_sat d_fb3 d_fb2 d_fb1 d_fb0
+  d_ft14 d_ft13 d_ft12 d_ft11 d_ft10 d_ft9 d_ft8 d_ft7 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0
+  d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["pll_logic_cosim.vvp"] delay=100p

adac [d_track d_sat d_fb3 d_fb2 d_fb1 d_fb0
+  d_ft14 d_ft13 d_ft12 d_ft11 d_ft10 d_ft9 d_ft8 d_ft7 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0
+  d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [track sat fb3 fb2 fb1 fb0
+  ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+  c6 c5 c4 c3 c2 c1 c0] dac
.model dac dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p

* codes as numbers, with logic levels of 0 and 1 V
bfine fine 0 v = (16 * (v(ft0) + v(ft1) + v(ft2) + v(ft3) + v(ft4) + v(ft5) + v(ft6) + v(ft7)
+ + v(ft8) + v(ft9) + v(ft10) + v(ft11) + v(ft12) + v(ft13) + v(ft14))
+ + 8 * v(fb3) + 4 * v(fb2) + 2 * v(fb1) + v(fb0))
bcoarse coarse 0 v = (64 * v(c6) + 32 * v(c5) + 16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0))

.options method=trap

.control
set num_threads=1
tran 50p 1u 0 50p
meas tran fine_reset avg v(fine) from=25n to=32n
meas tran fine_early avg v(fine) from=120n to=150n
meas tran fine_late avg v(fine) from=270n to=300n
meas tran coarse_end find v(coarse) at=990n
meas tran sat_end find v(sat) at=990n
meas tran track_mid find v(track) at=800n
meas tran track_end find v(track) at=990n
echo "fine_reset = $&fine_reset"
echo "fine_early = $&fine_early"
echo "fine_late = $&fine_late"
echo "coarse_end = $&coarse_end"
echo "sat_end = $&sat_end"
echo "track_mid = $&track_mid"
echo "track_end = $&track_end"
.endc
.end
