* cml_buf: two-stage cml clock buffer
* sized from the gm/ID tables in tables/ (sg13_lv, 27 C) and checked with bench/duty.sp

.subckt cml_buf inp inn outp outn ibias vdd vss

* tail mirror
xm_diode ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u m=3   ; 0.1 ma a unit, gm/ID near 10, vdsat near 0.2 v
xc_ibias ibias vss cap_cmim w=10u l=10u   ; keeps tail current ripple off the mirror

* input bias at 0.8 vdd, 60 ua
* the tank sits at vdd, where the pair would leave saturation on every peak, so the input is ac-coupled
xr_bias_top vdd gate_bias vss rppd w=0.5u l=7.5u
xr_bias_bottom gate_bias vss vss rppd w=0.5u l=31u
xc_gate_bias gate_bias vss cap_cmim w=10u l=10u

* input coupling, 150 ff a side
xc_inp inp gatep cap_cmim w=10u l=10u
xc_inn inn gaten cap_cmim w=10u l=10u
xr_gatep gate_bias gatep vss rppd w=0.5u l=10u   ; about 5 kohm, corner near 200 mhz
xr_gaten gate_bias gaten vss rppd w=0.5u l=10u

* first stage, 2 ma
xm_tail1 tail1 ibias vss vss sg13_lv_nmos w=8u l=0.5u m=22   ; 20 units plus two for the lower vds of the tail
xm_in1p mid_n gatep tail1 vss sg13_lv_nmos w=24u l=0.13u ng=8   ; gm/ID near 8 at 1 ma, switches fully on 0.2 v a side
xm_in1n mid_p gaten tail1 vss sg13_lv_nmos w=24u l=0.13u ng=8
xr_load1p vdd mid_p vss rppd w=4u l=2.8u   ; 200 ohm, 0.4 v swing a side
xr_load1n vdd mid_n vss rppd w=4u l=2.8u

* second stage, 4 ma
xm_tail2 tail2 ibias vss vss sg13_lv_nmos w=8u l=0.5u m=44   ; 40 units plus four
xm_in2p outn mid_p tail2 vss sg13_lv_nmos w=32u l=0.13u ng=8   ; gm/ID near 7 at 2 ma, 0.4 v input swing switches it fully
xm_in2n outp mid_n tail2 vss sg13_lv_nmos w=32u l=0.13u ng=8
xr_load2p vdd outp vss rppd w=8u l=2.8u   ; 100 ohm, 0.4 v swing a side, 7 ps with 70 ff
xr_load2n vdd outn vss rppd w=8u l=2.8u

* wire estimates between the stages
cw_mid_p mid_p vss 5f
cw_mid_n mid_n vss 5f
.ends cml_buf
