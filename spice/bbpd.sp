* bbpd: strongarm bang-bang detector with sr latch and retiming flip-flop
* the latch races the two edges against each other, so its own speed drops out of the offset

.subckt bbpd ref div trim0 trim1 trim2 trim3 early vdd vss

* ref input stage
* every inverter of the timing path is four instances, so that each carries its own length error
xm_c1n0 ref_b ref vss vss sg13_lv_nmos w=1.25u l=0.13u   ; sets the pin load, equal on div
xm_c1n1 ref_b ref vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_c1n2 ref_b ref vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_c1n3 ref_b ref vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_c1p0 ref_b ref vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_c1p1 ref_b ref vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_c1p2 ref_b ref vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_c1p3 ref_b ref vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_c3n0 ref_m ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; two stages more than clk, so the tail is on before the race
xm_c3n1 ref_m ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_c3n2 ref_m ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_c3n3 ref_m ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_c3p0 ref_m ref_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_c3p1 ref_m ref_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_c3p2 ref_m ref_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_c3p3 ref_m ref_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_c4n0 ref_n ref_m vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_c4n1 ref_n ref_m vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_c4n2 ref_n ref_m vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_c4n3 ref_n ref_m vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_c4p0 ref_n ref_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_c4p1 ref_n ref_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_c4p2 ref_n ref_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_c4p3 ref_n ref_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_c5n0 ref_d ref_n vss vss sg13_lv_nmos w=1.875u l=0.13u   ; edge into the latch, as on div_d
xm_c5n1 ref_d ref_n vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c5n2 ref_d ref_n vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c5n3 ref_d ref_n vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c5p0 ref_d ref_n vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_c5p1 ref_d ref_n vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_c5p2 ref_d ref_n vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_c5p3 ref_d ref_n vdd vdd sg13_lv_pmos w=2.75u l=0.13u

* latch clock
xm_c2n0 clk ref_b vss vss sg13_lv_nmos w=1.875u l=0.13u   ; tail, precharge and flip-flop
xm_c2n1 clk ref_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c2n2 clk ref_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c2n3 clk ref_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_c2p0 clk ref_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_c2p1 clk ref_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_c2p2 clk ref_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_c2p3 clk ref_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u

* div input stage, the same as on ref
xm_d1n0 div_b div vss vss sg13_lv_nmos w=1.25u l=0.13u   ; equal to c1, so the race starts level
xm_d1n1 div_b div vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_d1n2 div_b div vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_d1n3 div_b div vss vss sg13_lv_nmos w=1.25u l=0.13u
xm_d1p0 div_b div vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_d1p1 div_b div vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_d1p2 div_b div vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_d1p3 div_b div vdd vdd sg13_lv_pmos w=1.875u l=0.13u
xm_d2n0 div_m div_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; equal to c3
xm_d2n1 div_m div_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_d2n2 div_m div_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_d2n3 div_m div_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_d2p0 div_m div_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_d2p1 div_m div_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_d2p2 div_m div_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_d2p3 div_m div_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_d4n0 div_n div_m vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_d4n1 div_n div_m vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_d4n2 div_n div_m vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_d4n3 div_n div_m vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_d4p0 div_n div_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_d4p1 div_n div_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_d4p2 div_n div_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_d4p3 div_n div_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_d5n0 div_d div_n vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d5n1 div_d div_n vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d5n2 div_d div_n vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d5n3 div_d div_n vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d5p0 div_d div_n vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_d5p1 div_d div_n vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_d5p2 div_d div_n vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_d5p3 div_d div_n vdd vdd sg13_lv_pmos w=2.75u l=0.13u

* replica of the latch clock inverter and its loads, so that div_b switches as ref_b does
xm_d3n0 clock_dummy div_b vss vss sg13_lv_nmos w=1.875u l=0.13u   ; equal to c2
xm_d3n1 clock_dummy div_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d3n2 clock_dummy div_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d3n3 clock_dummy div_b vss vss sg13_lv_nmos w=1.875u l=0.13u
xm_d3p0 clock_dummy div_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_d3p1 clock_dummy div_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_d3p2 clock_dummy div_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_d3p3 clock_dummy div_b vdd vdd sg13_lv_pmos w=2.75u l=0.13u
xm_dummy_n vss clock_dummy vss vss sg13_lv_nmos w=12.8u l=0.13u   ; tail and flip-flop nmos on clk
xm_dummy_p vdd clock_dummy vdd vdd sg13_lv_pmos w=3.8u l=0.13u   ; precharge and flip-flop pmos on clk
xm_dummyb_n vss div_b vss vss sg13_lv_nmos w=0.8u l=0.13u   ; flip-flop nmos on ref_b
xm_dummyb_p vdd div_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u   ; flip-flop pmos on ref_b

* strongarm latch
* div_d and ref_d rise with the same slope, so their difference during the race does not depend on when the
* latch integrates it; the pairs are four instances each, because the kit's length error does not shrink with width
xm_tail tail clk vss vss sg13_lv_nmos w=12u l=0.13u   ; a short integration lowers the weight of the latch offset
xm_in1_0 nodep div_d tail vss sg13_lv_nmos w=2u l=0.13u   ; 8 um in all
xm_in1_1 nodep div_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_in1_2 nodep div_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_in1_3 nodep div_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_in2_0 nodeq ref_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_in2_1 nodeq ref_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_in2_2 nodeq ref_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_in2_3 nodeq ref_d tail vss sg13_lv_nmos w=2u l=0.13u
xm_xn1_0 outn outp nodep vss sg13_lv_nmos w=1u l=0.13u   ; regeneration at slow and cold, where both pairs sit near threshold
xm_xn1_1 outn outp nodep vss sg13_lv_nmos w=1u l=0.13u
xm_xn1_2 outn outp nodep vss sg13_lv_nmos w=1u l=0.13u
xm_xn1_3 outn outp nodep vss sg13_lv_nmos w=1u l=0.13u
xm_xn2_0 outp outn nodeq vss sg13_lv_nmos w=1u l=0.13u
xm_xn2_1 outp outn nodeq vss sg13_lv_nmos w=1u l=0.13u
xm_xn2_2 outp outn nodeq vss sg13_lv_nmos w=1u l=0.13u
xm_xn2_3 outp outn nodeq vss sg13_lv_nmos w=1u l=0.13u
xm_xp1_0 outn outp vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_xp1_1 outn outp vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_xp1_2 outn outp vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_xp1_3 outn outp vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_xp2_0 outp outn vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_xp2_1 outp outn vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_xp2_2 outp outn vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_xp2_3 outp outn vdd vdd sg13_lv_pmos w=0.75u l=0.13u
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
* outp and outn each see one inverter, an equal load before the decision; a nand latch on them would load them
* by its state and move the offset by about 3 ps with the previous decision
xm_setn set outp vss vss sg13_lv_nmos w=0.5u l=0.13u   ; light load on the latch outputs
xm_setp set outp vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_clearn clear outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_clearp clear outn vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xm_q1n q clear vss vss sg13_lv_nmos w=0.5u l=0.13u   ; nor latch, pmos stacks doubled
xm_q2n q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_q1p s1 clear vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_q2p q qb s1 vdd sg13_lv_pmos w=1u l=0.13u
xm_qb1n qb set vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_qb2n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_qb1p s2 set vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_qb2p qb q s2 vdd sg13_lv_pmos w=1u l=0.13u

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
