bias output currents

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 110n {vdd})
vtrim0 trim0 0 0
vtrim1 trim1 0 0

xdut en trim0 trim1 0 itail ibias_div ibias_c2c ibias_buf ibias_amp vbias vdd 0 bias
rload_amp ibias_amp 0 5k

* each output into a diode nmos like that of the block it feeds
vsense_tail itail tail_diode 0
vsense_div ibias_div div_diode 0
vsense_c2c ibias_c2c c2c_diode 0
vsense_buf ibias_buf buf_diode 0
xload_tail tail_diode tail_diode 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xload_div div_diode div_diode 0 0 sg13_lv_nmos w=5u l=0.13u
xload_c2c c2c_diode c2c_diode 0 0 sg13_lv_nmos w=2u l=0.13u
xload_buf buf_diode buf_diode 0 0 sg13_lv_nmos w=2u l=0.13u

.control
set num_threads=1

* enable from zero to check start-up
tran 1n 2u
let last = length(time) - 1
let itail_ua = 1e6 * i(vsense_tail)[last]
let ibias_div_ua = 1e6 * i(vsense_div)[last]
let ibias_c2c_ua = 1e6 * i(vsense_c2c)[last]
let ibias_buf_ua = 1e6 * i(vsense_buf)[last]
let vbias_v = v(vbias)[last]
let supply_ua = -1e6 * i(vdd)[last]
echo "itail_ua = $&itail_ua"
echo "ibias_div_ua = $&ibias_div_ua"
echo "ibias_c2c_ua = $&ibias_c2c_ua"
echo "ibias_buf_ua = $&ibias_buf_ua"
echo "vbias_v = $&vbias_v"
echo "supply_ua = $&supply_ua"

* itail at the other trim codes, enabled from zero again
let high = v(vdd)[0]
set logic_high = $&high
alter vtrim0 dc = $logic_high
tran 1n 2u
let itail_01_ua = 1e6 * i(vsense_tail)[length(time) - 1]
echo "itail_01_ua = $&itail_01_ua"
alter vtrim0 dc = 0
alter vtrim1 dc = $logic_high
tran 1n 2u
let itail_10_ua = 1e6 * i(vsense_tail)[length(time) - 1]
echo "itail_10_ua = $&itail_10_ua"
alter vtrim0 dc = $logic_high
tran 1n 2u
let itail_11_ua = 1e6 * i(vsense_tail)[length(time) - 1]
echo "itail_11_ua = $&itail_11_ua"
.endc

.end
