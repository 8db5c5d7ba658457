div8 started from each of its 16 flip-flop states

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* 1.25 GHz clock with real edges, one net for every copy
vclk clk_src 0 pulse(0 {vdd} 0.4n 20p 20p 380p 800p)
rclk clk_src clk_a 200
xclk1 clk_b clk_a vdd 0 sg13g2_inv_2
xclk2 clk clk_b vdd 0 sg13g2_inv_8
cw_clk clk 0 40f

* copy k starts with q0..q3 equal to the bits of k, and rst low
* a node is set low rather than high so that the .ic does not depend on the corner's supply
xstart0 clk 0 out0 st0_0 st1_0 st2_0 st3_0 vdd 0 div8
xstart1 clk 0 out1 st0_1 st1_1 st2_1 st3_1 vdd 0 div8
xstart2 clk 0 out2 st0_2 st1_2 st2_2 st3_2 vdd 0 div8
xstart3 clk 0 out3 st0_3 st1_3 st2_3 st3_3 vdd 0 div8
xstart4 clk 0 out4 st0_4 st1_4 st2_4 st3_4 vdd 0 div8
xstart5 clk 0 out5 st0_5 st1_5 st2_5 st3_5 vdd 0 div8
xstart6 clk 0 out6 st0_6 st1_6 st2_6 st3_6 vdd 0 div8
xstart7 clk 0 out7 st0_7 st1_7 st2_7 st3_7 vdd 0 div8
xstart8 clk 0 out8 st0_8 st1_8 st2_8 st3_8 vdd 0 div8
xstart9 clk 0 out9 st0_9 st1_9 st2_9 st3_9 vdd 0 div8
xstart10 clk 0 out10 st0_10 st1_10 st2_10 st3_10 vdd 0 div8
xstart11 clk 0 out11 st0_11 st1_11 st2_11 st3_11 vdd 0 div8
xstart12 clk 0 out12 st0_12 st1_12 st2_12 st3_12 vdd 0 div8
xstart13 clk 0 out13 st0_13 st1_13 st2_13 st3_13 vdd 0 div8
xstart14 clk 0 out14 st0_14 st1_14 st2_14 st3_14 vdd 0 div8
xstart15 clk 0 out15 st0_15 st1_15 st2_15 st3_15 vdd 0 div8
.ic v(xstart0.q0)=0 v(xstart0.q1)=0 v(xstart0.q2)=0 v(xstart0.q3)=0
.ic v(xstart1.xff0.s)=0 v(xstart1.q1)=0 v(xstart1.q2)=0 v(xstart1.q3)=0
.ic v(xstart2.q0)=0 v(xstart2.xff1.s)=0 v(xstart2.q2)=0 v(xstart2.q3)=0
.ic v(xstart3.xff0.s)=0 v(xstart3.xff1.s)=0 v(xstart3.q2)=0 v(xstart3.q3)=0
.ic v(xstart4.q0)=0 v(xstart4.q1)=0 v(xstart4.xff2.s)=0 v(xstart4.q3)=0
.ic v(xstart5.xff0.s)=0 v(xstart5.q1)=0 v(xstart5.xff2.s)=0 v(xstart5.q3)=0
.ic v(xstart6.q0)=0 v(xstart6.xff1.s)=0 v(xstart6.xff2.s)=0 v(xstart6.q3)=0
.ic v(xstart7.xff0.s)=0 v(xstart7.xff1.s)=0 v(xstart7.xff2.s)=0 v(xstart7.q3)=0
.ic v(xstart8.q0)=0 v(xstart8.q1)=0 v(xstart8.q2)=0 v(xstart8.xff3.s)=0
.ic v(xstart9.xff0.s)=0 v(xstart9.q1)=0 v(xstart9.q2)=0 v(xstart9.xff3.s)=0
.ic v(xstart10.q0)=0 v(xstart10.xff1.s)=0 v(xstart10.q2)=0 v(xstart10.xff3.s)=0
.ic v(xstart11.xff0.s)=0 v(xstart11.xff1.s)=0 v(xstart11.q2)=0 v(xstart11.xff3.s)=0
.ic v(xstart12.q0)=0 v(xstart12.q1)=0 v(xstart12.xff2.s)=0 v(xstart12.xff3.s)=0
.ic v(xstart13.xff0.s)=0 v(xstart13.q1)=0 v(xstart13.xff2.s)=0 v(xstart13.xff3.s)=0
.ic v(xstart14.q0)=0 v(xstart14.xff1.s)=0 v(xstart14.xff2.s)=0 v(xstart14.xff3.s)=0
.ic v(xstart15.xff0.s)=0 v(xstart15.xff1.s)=0 v(xstart15.xff2.s)=0 v(xstart15.xff3.s)=0

* loads as in the divider bench
cl_out0 out0 0 20f
cl_st0_0 st0_0 0 2f
cl_st1_0 st1_0 0 2f
cl_st2_0 st2_0 0 2f
cl_st3_0 st3_0 0 2f
cl_out1 out1 0 20f
cl_st0_1 st0_1 0 2f
cl_st1_1 st1_1 0 2f
cl_st2_1 st2_1 0 2f
cl_st3_1 st3_1 0 2f
cl_out2 out2 0 20f
cl_st0_2 st0_2 0 2f
cl_st1_2 st1_2 0 2f
cl_st2_2 st2_2 0 2f
cl_st3_2 st3_2 0 2f
cl_out3 out3 0 20f
cl_st0_3 st0_3 0 2f
cl_st1_3 st1_3 0 2f
cl_st2_3 st2_3 0 2f
cl_st3_3 st3_3 0 2f
cl_out4 out4 0 20f
cl_st0_4 st0_4 0 2f
cl_st1_4 st1_4 0 2f
cl_st2_4 st2_4 0 2f
cl_st3_4 st3_4 0 2f
cl_out5 out5 0 20f
cl_st0_5 st0_5 0 2f
cl_st1_5 st1_5 0 2f
cl_st2_5 st2_5 0 2f
cl_st3_5 st3_5 0 2f
cl_out6 out6 0 20f
cl_st0_6 st0_6 0 2f
cl_st1_6 st1_6 0 2f
cl_st2_6 st2_6 0 2f
cl_st3_6 st3_6 0 2f
cl_out7 out7 0 20f
cl_st0_7 st0_7 0 2f
cl_st1_7 st1_7 0 2f
cl_st2_7 st2_7 0 2f
cl_st3_7 st3_7 0 2f
cl_out8 out8 0 20f
cl_st0_8 st0_8 0 2f
cl_st1_8 st1_8 0 2f
cl_st2_8 st2_8 0 2f
cl_st3_8 st3_8 0 2f
cl_out9 out9 0 20f
cl_st0_9 st0_9 0 2f
cl_st1_9 st1_9 0 2f
cl_st2_9 st2_9 0 2f
cl_st3_9 st3_9 0 2f
cl_out10 out10 0 20f
cl_st0_10 st0_10 0 2f
cl_st1_10 st1_10 0 2f
cl_st2_10 st2_10 0 2f
cl_st3_10 st3_10 0 2f
cl_out11 out11 0 20f
cl_st0_11 st0_11 0 2f
cl_st1_11 st1_11 0 2f
cl_st2_11 st2_11 0 2f
cl_st3_11 st3_11 0 2f
cl_out12 out12 0 20f
cl_st0_12 st0_12 0 2f
cl_st1_12 st1_12 0 2f
cl_st2_12 st2_12 0 2f
cl_st3_12 st3_12 0 2f
cl_out13 out13 0 20f
cl_st0_13 st0_13 0 2f
cl_st1_13 st1_13 0 2f
cl_st2_13 st2_13 0 2f
cl_st3_13 st3_13 0 2f
cl_out14 out14 0 20f
cl_st0_14 st0_14 0 2f
cl_st1_14 st1_14 0 2f
cl_st2_14 st2_14 0 2f
cl_st3_14 st3_14 0 2f
cl_out15 out15 0 20f
cl_st0_15 st0_15 0 2f
cl_st1_15 st1_15 0 2f
cl_st2_15 st2_15 0 2f
cl_st3_15 st3_15 0 2f

.options method=trap

.control
set num_threads=1
tran 20p 34n 0 20p

* after 24 clocks every copy must show one high and one low run of four clocks each
let illegal = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran rise_first when v(out$k)=0.6 rise=1 td=19.6n
  meas tran rise_next when v(out$k)=0.6 rise=2 td=19.6n
  meas tran fall_first when v(out$k)=0.6 fall=1 td=$&rise_first
  let period = rise_next - rise_first
  let high = fall_first - rise_first
  if abs(period - 6.4n) > 80p | abs(high - 3.2n) > 200p
    let illegal = illegal + 1
  end
end
echo "illegal_starts = $&illegal"
.endc

.end
