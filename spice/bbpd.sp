* bbpd: strongarm bang-bang detector with sr latch and retiming flip-flop
* sizes set by transient runs of bench/bbpd.sp at tt, with the mismatch run at every corner

.subckt bbpd ref div trim0 trim1 trim2 trim3 early vdd vss

* clock input stage
* every inverter of the timing path is four instances, so that each carries its own length error
xm_c1n0 ref_b ref vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_c1n1 ref_b ref vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_c1n2 ref_b ref vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_c1n3 ref_b ref vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_c1p0 ref_b ref vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_c1p1 ref_b ref vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_c1p2 ref_b ref vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_c1p3 ref_b ref vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_c2n0 clk ref_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c2n1 clk ref_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c2n2 clk ref_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c2n3 clk ref_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c2p0 clk ref_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_c2p1 clk ref_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_c2p2 clk ref_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_c2p3 clk ref_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u

* replica of the clock input stage on div
* the first inverter is weaker than its twin, which holds div back by the regeneration time of the latch
xm_d1n0 div_b div vss vss sg13_lv_nmos w=0.72u l=0.13u   ; sets the offset, about 0.5 ps for each 10 nm at tt
xm_d1n1 div_b div vss vss sg13_lv_nmos w=0.72u l=0.13u
xm_d1n2 div_b div vss vss sg13_lv_nmos w=0.72u l=0.13u
xm_d1n3 div_b div vss vss sg13_lv_nmos w=0.72u l=0.13u
xm_d1p0 div_b div vdd vdd sg13_lv_pmos w=1.08u l=0.13u
xm_d1p1 div_b div vdd vdd sg13_lv_pmos w=1.08u l=0.13u
xm_d1p2 div_b div vdd vdd sg13_lv_pmos w=1.08u l=0.13u
xm_d1p3 div_b div vdd vdd sg13_lv_pmos w=1.08u l=0.13u
xm_d2n0 div_d div_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d2n1 div_d div_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d2n2 div_d div_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d2n3 div_d div_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d2p0 div_d div_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_d2p1 div_d div_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_d2p2 div_d div_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_d2p3 div_d div_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u

* dummy gates, so that div_d and div_b carry the loads of clk and ref_b
xm_dummy_n vss div_d vss vss sg13_lv_nmos w=4.8u l=0.13u   ; tail and flip-flop nmos less the input device
xm_dummy_p vdd div_d vdd vdd sg13_lv_pmos w=3.8u l=0.13u   ; precharge and flip-flop pmos
xm_dummyb_n vss div_b vss vss sg13_lv_nmos w=0.8u l=0.13u   ; flip-flop on ref_b
xm_dummyb_p vdd div_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* threshold for div at 0.75 vdd
* a high threshold keeps the latch fast when div is low
xr_vref_top vdd vref vss rppd w=2u l=20u   ; 110 ua, so kickback decays within the half cycle before sampling
xr_vref_bottom vref vss vss rppd w=2u l=60u
xc_vref vref vss cap_cmim w=10u l=10u   ; 150 ff holds vref against kickback from the latch

* strongarm latch
* the pairs are four instances each as well, because the kit's length error does not shrink with width
xm_tail tail clk vss vss sg13_lv_nmos w=12u l=0.13u   ; a short integration halves the offset per mv of latch offset
xm_in1_0 nodep div_d tail vss sg13_lv_nmos w=2u l=0.13u   ; 8 um in all
xm_in1_1 nodep div_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_in1_2 nodep div_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_in1_3 nodep div_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_in2_0 nodeq vref tail vss sg13_lv_nmos w=2u l=0.13u
xm_in2_1 nodeq vref tail vss sg13_lv_nmos w=2u l=0.13u
xm_in2_2 nodeq vref tail vss sg13_lv_nmos w=2u l=0.13u
xm_in2_3 nodeq vref tail vss sg13_lv_nmos w=2u l=0.13u
xm_xn1_0 outn outp nodep vss sg13_lv_nmos w=0.5u l=0.13u
xm_xn1_1 outn outp nodep vss sg13_lv_nmos w=0.5u l=0.13u
xm_xn1_2 outn outp nodep vss sg13_lv_nmos w=0.5u l=0.13u
xm_xn1_3 outn outp nodep vss sg13_lv_nmos w=0.5u l=0.13u
xm_xn2_0 outp outn nodeq vss sg13_lv_nmos w=0.5u l=0.13u
xm_xn2_1 outp outn nodeq vss sg13_lv_nmos w=0.5u l=0.13u
xm_xn2_2 outp outn nodeq vss sg13_lv_nmos w=0.5u l=0.13u
xm_xn2_3 outp outn nodeq vss sg13_lv_nmos w=0.5u l=0.13u
xm_xp1_0 outn outp vdd vdd sg13_lv_pmos w=0.375u l=0.13u
xm_xp1_1 outn outp vdd vdd sg13_lv_pmos w=0.375u l=0.13u
xm_xp1_2 outn outp vdd vdd sg13_lv_pmos w=0.375u l=0.13u
xm_xp1_3 outn outp vdd vdd sg13_lv_pmos w=0.375u l=0.13u
xm_xp2_0 outp outn vdd vdd sg13_lv_pmos w=0.375u l=0.13u
xm_xp2_1 outp outn vdd vdd sg13_lv_pmos w=0.375u l=0.13u
xm_xp2_2 outp outn vdd vdd sg13_lv_pmos w=0.375u l=0.13u
xm_xp2_3 outp outn vdd vdd sg13_lv_pmos w=0.375u l=0.13u
xm_pre1 outn clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u   ; resets within the low half of ref
xm_pre2 outp clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_pre3 nodep clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_pre4 nodeq clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* offset trim
* mos caps with the gate on the latch node, large while their trim line is low
* those on outn follow the code, those on outp are tied as mid-code 1000
xm_trim0 trim0 outn trim0 vss sg13_lv_nmos w=0.3u l=0.26u   ; about 0.75 ps a step at tt
xm_trim1 trim1 outn trim1 vss sg13_lv_nmos w=0.3u l=0.26u m=2
xm_trim2 trim2 outn trim2 vss sg13_lv_nmos w=0.3u l=0.26u m=4
xm_trim3 trim3 outn trim3 vss sg13_lv_nmos w=0.3u l=0.26u m=8
xm_fix0 vss outp vss vss sg13_lv_nmos w=0.3u l=0.26u
xm_fix1 vss outp vss vss sg13_lv_nmos w=0.3u l=0.26u m=2
xm_fix2 vss outp vss vss sg13_lv_nmos w=0.3u l=0.26u m=4
xm_fix3 vdd outp vdd vss sg13_lv_nmos w=0.3u l=0.26u m=8

* sr latch, set while outp is low
xm_s1n1 q outp s1 vss sg13_lv_nmos w=0.5u l=0.13u   ; light load on the latch outputs
xm_s1n2 s1 qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_s1p1 q outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_s1p2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_s2n1 qb outn s2 vss sg13_lv_nmos w=0.5u l=0.13u
xm_s2n2 s2 q vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_s2p1 qb outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_s2p2 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* master, transparent while ref is low
xm_m1n m1 q vss vss sg13_lv_nmos w=0.5u l=0.13u   ; a full reference cycle to settle, so near minimum
xm_m1p m1 q vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_mtn m1 ref_b m2 vss sg13_lv_nmos w=0.5u l=0.13u
xm_mtp m1 clk m2 vdd sg13_lv_pmos w=0.5u l=0.13u
xm_m2n m3 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_m2p m3 m2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_mfn m2 m3 mf_n vss sg13_lv_nmos w=0.3u l=0.13u
xm_mfn2 mf_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_mfp m2 m3 mf_p vdd sg13_lv_pmos w=0.3u l=0.13u
xm_mfp2 mf_p ref_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* slave, transparent while ref is high
xm_stn m3 clk s3 vss sg13_lv_nmos w=0.5u l=0.13u
xm_stp m3 ref_b s3 vdd sg13_lv_pmos w=0.5u l=0.13u
xm_s3n s4 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_s3p s4 s3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_sfn s3 s4 sf_n vss sg13_lv_nmos w=0.3u l=0.13u
xm_sfn2 sf_n ref_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_sfp s3 s4 sf_p vdd sg13_lv_pmos w=0.3u l=0.13u
xm_sfp2 sf_p clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output buffer, early follows q
xm_on early s4 vss vss sg13_lv_nmos w=1u l=0.13u   ; drives the logic input and its wire
xm_op early s4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
.ends bbpd
