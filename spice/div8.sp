* div8: self-correcting johnson counter, 1.25 GHz in, 156.25 MHz out
* static cmos, sized by hand near 2:1 pmos to nmos with wide timing margin at 1.25 GHz

* static master-slave flip-flop on the rising edge of ck
.subckt div8_dff d q ck ckb vdd vss

* master, transparent while ck is low
xmnm m ckb d vss sg13_lv_nmos w=0.5u l=0.13u
xmpm m ck d vdd sg13_lv_pmos w=0.5u l=0.13u
xmnmi mb m vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpmi mb m vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpmf1 pm mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpmf2 m ckb pm vdd sg13_lv_pmos w=0.3u l=0.13u
xmnmf2 m ck nm vss sg13_lv_nmos w=0.3u l=0.13u
xmnmf1 nm mb vss vss sg13_lv_nmos w=0.3u l=0.13u

* slave, transparent while ck is high
xmns s ck mb vss sg13_lv_nmos w=0.5u l=0.13u
xmps s ckb mb vdd sg13_lv_pmos w=0.5u l=0.13u
xmnsi q s vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpsi q s vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpsf1 ps q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpsf2 s ck ps vdd sg13_lv_pmos w=0.3u l=0.13u
xmnsf2 s ckb ns vss sg13_lv_nmos w=0.3u l=0.13u
xmnsf1 ns q vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends div8_dff

.subckt div8 in rst out st0 st1 st2 st3 vdd vss

* clock buffer
xmnc1 ckb in vss vss sg13_lv_nmos w=1u l=0.13u
xmpc1 ckb in vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnc2 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u
xmpc2 ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u

* flip-flops
xff0 d0 q0 ck ckb vdd vss div8_dff
xff1 d1 q1 ck ckb vdd vss div8_dff
xff2 d2 q2 ck ckb vdd vss div8_dff
xff3 d3 q3 ck ckb vdd vss div8_dff

* complements
xmnq0 qn0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq0 qn0 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq1 qn1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq1 qn1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq2 qn2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq2 qn2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq3 qn3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq3 qn3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* d0 = not (q3 or rst)
xmnd0a d0 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnd0b d0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpd0a pd0 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpd0b d0 q3 pd0 vdd sg13_lv_pmos w=1.5u l=0.13u

* d1 = not (qn0 or rst)
xmnd1a d1 qn0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnd1b d1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpd1a pd1 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpd1b d1 qn0 pd1 vdd sg13_lv_pmos w=1.5u l=0.13u

* d2 = not (qn1 or rst or (qn0 and qn3))
* the (q0 or q3) term returns every state outside the count to it within five clocks
xmnd2a d2 qn1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnd2b d2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnd2c d2 qn0 nd2 vss sg13_lv_nmos w=1u l=0.13u
xmnd2d nd2 qn3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpd2a pd2a qn1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpd2b pd2b rst pd2a vdd sg13_lv_pmos w=2u l=0.13u
xmpd2c d2 qn0 pd2b vdd sg13_lv_pmos w=2u l=0.13u
xmpd2d d2 qn3 pd2b vdd sg13_lv_pmos w=2u l=0.13u

* d3 = not (qn2 or rst)
xmnd3a d3 qn2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnd3b d3 rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpd3a pd3 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpd3b d3 qn2 pd3 vdd sg13_lv_pmos w=1.5u l=0.13u

* state outputs for the frequency counter
xmns0 st0 qn0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmps0 st0 qn0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmns1 st1 qn1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmps1 st1 qn1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmns2 st2 qn2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmps2 st2 qn2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmns3 st3 qn3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmps3 st3 qn3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* output stage for the detector's div pin, copied in refrx
* it taps q3 through a taper of its own, so the counter's gates on qn3 stay off the edge
* a sharp edge at the pin keeps the detector's input thresholds from turning into time
xmno1 out1 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; same load on q3 as the qn3 inverter
xmpo1 out1 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmno2 out2 out1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmpo2 out2 out1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xmno3 out3 out2 vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpo3 out3 out2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xmnout out out3 vss vss sg13_lv_nmos w=8u l=0.13u   ; about 25 ff of pin, buffer and wire
xmpout out out3 vdd vdd sg13_lv_pmos w=16u l=0.13u

* wire estimates
cwck ck vss 4f
cwckb ckb vss 4f
cwrst rst vss 3f
cwout1 out1 vss 1f
cwout2 out2 vss 1f
cwout3 out3 vss 1f
cwout out vss 2f

.ends div8
