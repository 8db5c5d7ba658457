* amp_det: tank amplitude detector, holds start high until the swing passes its target

.subckt amp_det outp outn en ibias start vdd vss

* coupling onto the rectifier gates
* a gate on the tank would see vdd + 0.9 V against the bulk, so the swing is ac-coupled
xccp outp xp cap_cmim w=3u l=3u   ; about 14 fF against 4 fF on xp passes 0.78 of the swing, 3.1 fF of tank load
xccn outn xn cap_cmim w=3u l=3u
xrbp vb xp vss rhigh w=0.5u l=15.5u   ; 50 kohm, high-pass corner near 180 MHz
xrbn vb xn vss rhigh w=0.5u l=15.5u

* gate bias and reference taps, 10 ua from vdd
* the follower gates sit at 0.52 vdd and the replica 0.061 vdd above them
xrtop vdd vref vss rhigh w=0.5u l=16.05u
xrmid vref vb vss rhigh w=0.5u l=2.36u   ; sets the threshold, 0.37 to 0.42 V differential from slow to fast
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
* 2 ua each keeps them in weak inversion, where the replica cancels their threshold at every corner,
* and 4 um charges sr within a tank cycle as the swing grows
xm_rp vdd xp sr vss sg13_lv_nmos w=4u l=0.13u
xm_rn vdd xn sr vss sg13_lv_nmos w=4u l=0.13u
xcsr sr vss cap_cmim w=1.8u l=1.8u   ; 5 fF, so that sr keeps up with a swing that grows by e in 0.25 ns at fast
* the held peak would outlast en and set the latch as soon as en rises again, so en low clears it
xm_sr_clear sr enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* replica at the reference tap
* the same pair, current and capacitance, so that sr and sref fall together while ibias rises
xm_refa vdd vref sref vss sg13_lv_nmos w=4u l=0.13u
xm_refb vdd vref sref vss sg13_lv_nmos w=4u l=0.13u
xcsref sref vss cap_cmim w=1.8u l=1.8u

* comparator, pmos pair into an nmos mirror
* the boost must be gone within about 0.5 ns of the threshold at fast, so the stages run at 48 and 12 ua
* on short devices, and the latch turns them off once it is set
xm_tail ctail pdiode vdd vdd sg13_lv_pmos w=48u l=1u ng=12   ; 48 ua
xm_cr cdiode sr ctail vdd sg13_lv_pmos w=2u l=0.26u   ; small, since a wider pair kicks sref up as ctail moves
xm_cf cmp sref ctail vdd sg13_lv_pmos w=2u l=0.26u
xm_ld cdiode cdiode vss vss sg13_lv_nmos w=1u l=0.13u   ; 24 ua, short to keep cmp light
xm_lm cmp cdiode vss vss sg13_lv_nmos w=1u l=0.13u

* second stage
xm_gain out2 cmp vss vss sg13_lv_nmos w=2u l=0.13u   ; twice the mirror's w/l, so out2 falls while cmp is still rising
xm_gain_ld out2 pdiode vdd vdd sg13_lv_pmos w=12u l=1u ng=2   ; 12 ua, a light out2
* while en is low the bias is off and both stages would float, so cmp is held low and out2 high,
* which reads as no hit until the stages take over as ibias rises
xm_cmp_clear cmp enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_out2_set out2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* hit buffer
xm_hit_p hit out2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_hit_n hit out2 vss vss sg13_lv_nmos w=1u l=0.13u

* latch, cleared while en is low
xm_en_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_en_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
* q = nor(enb, qb)
xm_q_p1 q_mid enb vdd vdd sg13_lv_pmos w=4u l=0.13u   ; q drives 4 um of start inverter
xm_q_p2 q qb q_mid vdd sg13_lv_pmos w=4u l=0.13u
xm_q_n1 q enb vss vss sg13_lv_nmos w=1u l=0.13u
xm_q_n2 q qb vss vss sg13_lv_nmos w=1u l=0.13u
* qb = nor(hit, q)
xm_qb_p1 qb_mid hit vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_qb_p2 qb q qb_mid vdd sg13_lv_pmos w=1u l=0.13u
xm_qb_n1 qb hit vss vss sg13_lv_nmos w=1u l=0.13u
xm_qb_n2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

* comparator off once set
* pdiode pulled to vdd stops the tail and the second stage, so the running detector draws only its
* rectifier and reference currents, and en low clears the latch and brings them back
xm_cmp_off pdiode qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output to the bias block's start inverter
* start also drives the gate of the boost's dump switch, about 60 fF
xm_st_p start q vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_st_n start q vss vss sg13_lv_nmos w=2u l=0.13u

* wire estimates
cwxp xp vss 1f
cwxn xn vss 1f
cwsr sr vss 2f
cwsref sref vss 2f
cwq q vss 1f
cwqb qb vss 1f
cwstart start vss 5f

.ends amp_det
