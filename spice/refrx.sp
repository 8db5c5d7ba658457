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
xmnpre outb refq vss vss sg13_lv_nmos w=1u l=0.13u
xmppre outb refq vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnout ref outb vss vss sg13_lv_nmos w=4u l=0.13u
xmpout ref outb vdd vdd sg13_lv_pmos w=8u l=0.13u

* wire estimates
cwoutb outb vss 1f
cwout ref vss 2f

.ends refrx
