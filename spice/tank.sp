* tank: coil, dco_core and bank, with the fine bank's explicit gate and well resistors

.subckt tank outp outn tail_ref coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3 vdd vss

xcoil outp outn vdd vss coil
xcore outp outn tail_ref vdd vss dco_core
xbank outp outn finep finen coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0_w fine_t1_w fine_t2_w fine_t3_w fine_t4_w fine_t5_w fine_t6_w fine_t7_w fine_t8_w fine_t9_w fine_t10_w fine_t11_w fine_t12_w fine_t13_w fine_t14_w
+ fine_b0_w fine_b1_w fine_b2_w fine_b3_w vss fbias cbias bank

* bank bias: fine gates at 0.7 vdd, coarse off state at 0.25 vdd
* 0.5 ma, so that fbias (500 ohm) and cbias (450 ohm) settle in about 5 ns against the 10 pF of
* varactor gates and 3 pF of coarse switch nodes behind them. Every code step pushes charge from
* the control lines and switch gates onto both nodes.
xrbias1 vdd fbias vss rppd w=3u l=8.07u
xrbias2 fbias cbias vss rppd w=3u l=12.24u
xrbias3 cbias vss vss rppd w=3u l=6.68u
xcfbias fbias vss cap_cmim w=25.8u l=25.8u
xccbias cbias vss cap_cmim w=25.8u l=25.8u

* explicit gate and well resistance of the drawn fine bank
* plain resistors, because LVS of the drawn bank refuses them inside it. rfmode=1 already models
* the poly gate (rshg 3 ohm/sq, rgo) and the bulk network (rbulko, rwello), so these carry only
* the drawn routes, worked out from the layout's sheet and via resistances (DCO tank, Explicit resistors):
* 0.45 ohm of the centre-fed topmetal1 feed plus 0.3 ohm of the units' gate via stacks and straps,
* and 0.7 ohm from each control pin through its connector and source-drain bar.
rgatep outp finep 0.75
rgaten outn finen 0.75
rwell_fine_t0 fine_t0 fine_t0_w 0.7
rwell_fine_t1 fine_t1 fine_t1_w 0.7
rwell_fine_t2 fine_t2 fine_t2_w 0.7
rwell_fine_t3 fine_t3 fine_t3_w 0.7
rwell_fine_t4 fine_t4 fine_t4_w 0.7
rwell_fine_t5 fine_t5 fine_t5_w 0.7
rwell_fine_t6 fine_t6 fine_t6_w 0.7
rwell_fine_t7 fine_t7 fine_t7_w 0.7
rwell_fine_t8 fine_t8 fine_t8_w 0.7
rwell_fine_t9 fine_t9 fine_t9_w 0.7
rwell_fine_t10 fine_t10 fine_t10_w 0.7
rwell_fine_t11 fine_t11 fine_t11_w 0.7
rwell_fine_t12 fine_t12 fine_t12_w 0.7
rwell_fine_t13 fine_t13 fine_t13_w 0.7
rwell_fine_t14 fine_t14 fine_t14_w 0.7
rwell_fine_b0 fine_b0 fine_b0_w 0.7
rwell_fine_b1 fine_b1 fine_b1_w 0.7
rwell_fine_b2 fine_b2 fine_b2_w 0.7
rwell_fine_b3 fine_b3 fine_b3_w 0.7

.ends tank
