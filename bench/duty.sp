duty cycle of the output buffer on the tank
.include sg13g2_stdcell.spice
.include $ROOT/spice/tank.sp

* klu factors the extracted bank's matrix about three times faster than the default solver
.option klu

vdd vdd 0 {vdd}

* bias block, enabled, itail trim at its reset code 00
xbias vdd 0 0 0 itail ibias_div ibias_c2c ibias_buf ibias_amp vbias vdd 0 bias
rload_amp ibias_amp 0 5k

* codes through kit buffers: coarse 55, fine 128, near 5.0 ghz at tt and held at every corner
xcoarse0 coarse0 vdd vdd 0 sg13g2_buf_1
xcoarse1 coarse1 vdd vdd 0 sg13g2_buf_1
xcoarse2 coarse2 vdd vdd 0 sg13g2_buf_1
xcoarse3 coarse3 0 vdd 0 sg13g2_buf_1
xcoarse4 coarse4 vdd vdd 0 sg13g2_buf_1
xcoarse5 coarse5 vdd vdd 0 sg13g2_buf_1
xcoarse6 coarse6 0 vdd 0 sg13g2_buf_1
xfine_t0 fine_t0 vdd vdd 0 sg13g2_buf_1
xfine_t1 fine_t1 vdd vdd 0 sg13g2_buf_1
xfine_t2 fine_t2 vdd vdd 0 sg13g2_buf_1
xfine_t3 fine_t3 vdd vdd 0 sg13g2_buf_1
xfine_t4 fine_t4 vdd vdd 0 sg13g2_buf_1
xfine_t5 fine_t5 vdd vdd 0 sg13g2_buf_1
xfine_t6 fine_t6 vdd vdd 0 sg13g2_buf_1
xfine_t7 fine_t7 vdd vdd 0 sg13g2_buf_1
xfine_t8 fine_t8 0 vdd 0 sg13g2_buf_1
xfine_t9 fine_t9 0 vdd 0 sg13g2_buf_1
xfine_t10 fine_t10 0 vdd 0 sg13g2_buf_1
xfine_t11 fine_t11 0 vdd 0 sg13g2_buf_1
xfine_t12 fine_t12 0 vdd 0 sg13g2_buf_1
xfine_t13 fine_t13 0 vdd 0 sg13g2_buf_1
xfine_t14 fine_t14 0 vdd 0 sg13g2_buf_1
xfine_b0 fine_b0 0 vdd 0 sg13g2_buf_1
xfine_b1 fine_b1 0 vdd 0 sg13g2_buf_1
xfine_b2 fine_b2 0 vdd 0 sg13g2_buf_1
xfine_b3 fine_b3 0 vdd 0 sg13g2_buf_1

xtank outp outn itail coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_b0 fine_b1 fine_b2 fine_b3 vdd 0 tank

* the tank loads: cml_div2 and cml_buf
xdiv2 outp outn div2p div2n ibias_div vbias vdd 0 cml_div2
xbuf outp outn clk_p clk_n ibias_buf vdd 0 cml_buf

* the divider can rest at its balanced point in a run without mismatch, so it gets a kick
.ic v(div2n)=0.8

* cml2cmos input, estimate
cdiv2p div2p 0 5f
cdiv2n div2n 0 5f

* serializer clock input and wire, 0.2 ff/um
cload_p clk_p 0 50f
cload_n clk_n 0 50f
cw_clk_p clk_p 0 20f
cw_clk_n clk_n 0 20f
cw_outp outp 0 8f
cw_outn outn 0 8f
cw_div2p div2p 0 4f
cw_div2n div2n 0 4f

* kick in the coil, set in the operating point and removed at t = 0, as in the dco bench
* it flows between the coil's inner nodes, so that the coil's series resistance leaves no offset
* on the ac-coupled gates. the tank grows from under 1% of its swing and is within a few percent
* of it by 5 ns at every corner.
istart xtank.xcoil.nb xtank.xcoil.na pwl(0 0.2m 2p 0)

.control
set num_threads=1

* 5 ps gives about 40 steps a cycle, fewer than the 50 used for frequency, and moves duty_pct by at most 0.02 against 3.5 ps
tran 5p 6.35n 0 5p
let clk_diff = v(clk_p) - v(clk_n)

* five cycles after the start has settled, ending before 6.35 ns at the slowest period
meas tran rise1 when clk_diff=0 rise=1 td=5n
meas tran rise6 when clk_diff=0 rise=6 td=5n
meas tran fall1 when clk_diff=0 fall=1 td=5n
meas tran fall2 when clk_diff=0 fall=2 td=5n
meas tran fall3 when clk_diff=0 fall=3 td=5n
meas tran fall4 when clk_diff=0 fall=4 td=5n
meas tran fall5 when clk_diff=0 fall=5 td=5n
meas tran fall6 when clk_diff=0 fall=6 td=5n
meas tran rise2 when clk_diff=0 rise=2 td=5n
meas tran rise3 when clk_diff=0 rise=3 td=5n
meas tran rise4 when clk_diff=0 rise=4 td=5n
meas tran rise5 when clk_diff=0 rise=5 td=5n
meas tran swing max clk_diff from=5n to=6.35n

let period = (rise6 - rise1) / 5
if fall1 gt rise1
  let high = fall1 + fall2 + fall3 + fall4 + fall5 - rise1 - rise2 - rise3 - rise4 - rise5
else
  let high = fall2 + fall3 + fall4 + fall5 + fall6 - rise1 - rise2 - rise3 - rise4 - rise5
end
let duty = 100 * high / (5 * period)
echo "period $&period s, differential swing $&swing V"

* a stopped oscillator or a buffer with no swing must fail the row, never pass it
if period lt 150p or period gt 260p or swing lt 0.2
  let duty = 0
end
echo "duty_pct = $&duty"
.endc

.end
