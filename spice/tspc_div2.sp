* tspc_div2: true single-phase clock toggle flip-flop, 2.5 GHz in, 1.25 GHz out
* sized by hand, near 2:1 pmos to nmos for the kit's lv devices

.subckt tspc_div2 in out vdd vss

* first stage, transparent while in is low
xmp1 x qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp2 a in x vdd sg13_lv_pmos w=1.5u l=0.13u
xmn1 a qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* precharged second stage
xmp3 b in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn2 b a y vss sg13_lv_nmos w=1u l=0.13u
xmn3 y in vss vss sg13_lv_nmos w=1u l=0.13u

* output stage, qb toggles on the rising edge of in
xmp4 qb b vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn4 qb in z vss sg13_lv_nmos w=1u l=0.13u
xmn5 z b vss vss sg13_lv_nmos w=1u l=0.13u

* output buffer
xmnb out qb vss vss sg13_lv_nmos w=1u l=0.13u
xmpb out qb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire estimates
cwqb qb vss 1f
cwout out vss 2f

.ends tspc_div2
