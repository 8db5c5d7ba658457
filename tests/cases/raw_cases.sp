raw reader cases
* div lags ref by 60 ps, refn is the complement of ref and out is ref through 100 ps of rc
vref ref 0 dc 0 ac 1 pulse(0 1.2 0.1n 50p 50p 0.55n 2n)
vdiv div 0 pulse(0 1.2 0.16n 50p 50p 0.55n 2n)
vrefn refn 0 pulse(1.2 0 0.1n 50p 50p 0.55n 2n)
r1 ref out 1k
c1 out 0 100f
.option method=trap
.control
set num_threads=1
tran 50p 8n 0 50p
set filetype=binary
write rc_tran_binary.raw v(ref) v(refn) v(div) v(out)
set filetype=ascii
write rc_tran_ascii.raw v(ref) v(refn) v(div) v(out)
ac dec 4 1meg 10g
set filetype=binary
write rc_ac_binary.raw
set filetype=ascii
write rc_ac_ascii.raw
.endc
.end
