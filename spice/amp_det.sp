* amp_det: tank amplitude detector, holds start high until the swing passes its target

.subckt amp_det outp outn en ibias start vdd vss

* coupling onto the rectifier gates
* a gate on the tank would see vdd + 0.9 V against the bulk, so the swing is ac-coupled
xccp outp xp cap_cmim w=2u l=2u   ; 6.3 fF against about 4 fF on xp passes 0.59 of the swing, 2.6 fF of tank load
xccn outn xn cap_cmim w=2u l=2u
xrbp vb xp vss rhigh w=0.5u l=15.5u   ; 50 kohm, high-pass corner near 300 MHz
xrbn vb xn vss rhigh w=0.5u l=15.5u

* gate bias and reference taps, 10 ua from vdd
* the follower gates sit at 0.54 vdd and the replica 0.03 vdd above them
xrtop vdd vref vss rhigh w=0.5u l=16.05u
xrmid vref vb vss rhigh w=0.5u l=1.05u   ; sets the threshold, 0.42 V differential
xrbot vb vss vss rhigh w=0.5u l=20.2u
xcvref vref vss cap_cmim w=10u l=10u
xcvb vb vss cap_cmim w=10u l=10u

* mirrors from the 50 ua unit
xm_in ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=4   ; about 0.3 V, far inside the bias's headroom
xm_rect_sink sr ibias vss vss sg13_lv_nmos w=1.6u l=1u   ; 4 ua
xm_ref_sink sref ibias vss vss sg13_lv_nmos w=1.6u l=1u
xm_pd_sink pdiode ibias vss vss sg13_lv_nmos w=1.6u l=1u   ; 4 ua
xm_pdiode pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=1u

* rectifier, followers on a common source
* 2 ua each keeps them in weak inversion, where the replica cancels their threshold at every corner
xm_rp vdd xp sr vss sg13_lv_nmos w=2u l=0.13u
xm_rn vdd xn sr vss sg13_lv_nmos w=2u l=0.13u
xcsr sr vss cap_cmim w=3.6u l=3.6u   ; 20 fF, 20 mV of ripple at twice the tank frequency
* the held peak would outlast en and set the latch as soon as en rises again, so en low clears it
xm_sr_clear sr enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* replica at the reference tap
* the same pair, current and capacitance, so that sr and sref fall together while ibias rises
xm_refa vdd vref sref vss sg13_lv_nmos w=2u l=0.13u
xm_refb vdd vref sref vss sg13_lv_nmos w=2u l=0.13u
xcsref sref vss cap_cmim w=3.6u l=3.6u

* comparator, pmos pair into an nmos mirror
xm_tail ctail pdiode vdd vdd sg13_lv_pmos w=12u l=1u ng=3   ; 12 ua
xm_cr cdiode sr ctail vdd sg13_lv_pmos w=2u l=0.26u   ; small drains, so that cmp slews within 1 ns
xm_cf cmp sref ctail vdd sg13_lv_pmos w=2u l=0.26u
xm_ld cdiode cdiode vss vss sg13_lv_nmos w=1u l=0.5u   ; w/l of 2 as xm_gain, balanced at 6 ua
xm_lm cmp cdiode vss vss sg13_lv_nmos w=1u l=0.5u

* second stage
xm_gain out2 cmp vss vss sg13_lv_nmos w=0.5u l=0.25u
xm_gain_ld out2 pdiode vdd vdd sg13_lv_pmos w=6u l=1u   ; 6 ua
* while en is low the bias is off and both stages would float, so cmp is held low and out2 high,
* which reads as no hit until the stages take over as ibias rises
xm_cmp_clear cmp enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_out2_set out2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* hit buffer
xm_hit_p hit out2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_hit_n hit out2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* latch, cleared while en is low
xm_en_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_en_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
* q = nor(enb, qb)
xm_q_p1 q_mid enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_q_p2 q qb q_mid vdd sg13_lv_pmos w=1u l=0.13u
xm_q_n1 q enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_q_n2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
* qb = nor(hit, q)
xm_qb_p1 qb_mid hit vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_qb_p2 qb q qb_mid vdd sg13_lv_pmos w=1u l=0.13u
xm_qb_n1 qb hit vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_qb_n2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

* output to the bias block's start inverter
xm_st_p start q vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_st_n start q vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire estimates
cwxp xp vss 1f
cwxn xn vss 1f
cwsr sr vss 2f
cwsref sref vss 2f
cwq q vss 1f
cwqb qb vss 1f
cwstart start vss 5f

.ends amp_det
