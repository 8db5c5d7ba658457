* pll: every analog block of the transmit clock, below the logic

.subckt pll ref_in ref_clk early div_clk div_count div_rst st0 st1 st2 st3 tspc_count
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7
+ fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 en tail_trim0 tail_trim1
+ clk_p clk_n vdd vss

* bias
xbias en tail_trim0 tail_trim1 start itail ibias_div ibias_c2c ibias_buf ibias_amp vbias vdd vss bias

* amplitude detector, start boost until the tank swings
xamp outp outn en ibias_amp start vdd vss amp_det

* oscillator
xtank outp outn itail
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7
+ fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3 vdd vss tank

* output buffer
xbuf outp outn clk_p clk_n ibias_buf vdd vss cml_buf

* feedback divider, 5 GHz to 156.25 MHz
xdiv2 outp outn div2p div2n ibias_div vbias vdd vss cml_div2
xc2c div2p div2n div2_cmos ibias_c2c vdd vss cml2cmos
xtspc div2_cmos div4 vdd vss tspc_div2
xdiv8 div4 div_rst div_clk st0 st1 st2 st3 vdd vss div8

* reference receiver
xrefrx ref_in ref vdd vss refrx

* detector
xpd ref div_clk pd_trim0 pd_trim1 pd_trim2 pd_trim3 early vdd vss bbpd

* logic clock and frequency counter buffers
* one cell on each detector pin, so that ref and div_clk carry equal loads
xref_buf ref_clk ref vdd vss sg13g2_buf_2
xdiv_buf div_count div_clk vdd vss sg13g2_buf_2

* frequency counter's tspc tap
* five buffers bring the tspc edge to the counter with about div8's delay from in to st0..st3,
* so that the counter reads the tspc level and the johnson state of one moment
xtap1 tap1 div4 vdd vss sg13g2_buf_1
xtap2 tap2 tap1 vdd vss sg13g2_buf_1
xtap3 tap3 tap2 vdd vss sg13g2_buf_1
xtap4 tap4 tap3 vdd vss sg13g2_buf_1
xtap5 tspc_count tap4 vdd vss sg13g2_buf_1

* wire estimates between blocks, 0.2 fF/um
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_div2p div2p vss 4f
cw_div2n div2n vss 4f
cw_div2_cmos div2_cmos vss 3f
cw_div4 div4 vss 3f
cw_ref_in ref_in vss 10f
cw_ref ref vss 10f
cw_div_clk div_clk vss 10f
cw_ref_clk ref_clk vss 20f
cw_div_count div_count vss 20f
.ends pll
