bbpd bench trial
vdd vdd 0 {vdd}
r1 vdd a 1k
r2 a 0 1k
.control
set num_threads=1
op
print v(a)
echo "offset_ps = 1000"
.endc
.end
