* refrx: reference receiver, 156.25 MHz cmos in, detector and logic clock out
* its output stage is a copy of div8's, so that both detector pins see the same edge

.subckt refrx ref_in ref vdd vss

* input stage
xmnin ref_b ref_in vss vss sg13_lv_nmos w=1u l=0.13u
xmpin ref_b ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u

* copy of div8's q3 driver, the slave inverter of its last flip-flop
xmnq refq ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq refq ref_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* dummy gates for the loads on q3 in div8
* slave keeper 0.3/0.3, qn3 inverter 0.5/1, d0 gate 0.5/1.5
xmdn vss refq vss vss sg13_lv_nmos w=1.3u l=0.13u
xmdp vdd refq vdd vdd sg13_lv_pmos w=2.8u l=0.13u

* output stage, as in div8
xmno1 out1 refq vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpo1 out1 refq vdd vdd sg13_lv_pmos w=1u l=0.13u
xmno2 out2 out1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmpo2 out2 out1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xmno3 out3 out2 vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpo3 out3 out2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xmnout ref out3 vss vss sg13_lv_nmos w=8u l=0.13u
xmpout ref out3 vdd vdd sg13_lv_pmos w=16u l=0.13u

* wire estimates
cwout1 out1 vss 1f
cwout2 out2 vss 1f
cwout3 out3 vss 1f
cwout ref vss 2f

.ends refrx
