* bias: constant-gm reference, mirrored out to the blocks
* sized by operating-point runs at tt, slow and fast (bench/bias.sp), not from the gm/ID tables

.subckt bias en trim0 trim1 start itail ibias_div ibias_c2c ibias_buf ibias_amp vbias vdd vss

* enable and trim inverters
xm_en_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_en_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_t0_p trim0b trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_t0_n trim0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_t1_p trim1b trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_t1_n trim1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_st_p startb start vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_st_n startb start vss vss sg13_lv_nmos w=0.3u l=0.13u

* core, 50 ua a branch
* long devices keep the mirror error from channel-length modulation near 1%, and
* 2 um by twice the width keeps their 1/f noise, mirrored 170 times into the tail, off the dco's phase noise
xm_p1 pgate pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8   ; vsg near 0.6 v leaves 0.6 v for the outputs
xm_p2 ngate pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xm_n1 ngate ngate vss vss sg13_lv_nmos w=4u l=2u ng=2   ; 1x side of the beta multiplier
xm_n2 pgate ngate sdeg vss sg13_lv_nmos w=16u l=2u ng=8   ; 4x side, current set by delta vgs over rdeg
xrdeg sdeg vss vss rppd w=2u l=26.5u   ; about 3.5 kohm, 50 ua at tt

* start-up
* a weak long pmos keeps sense high until ngate rises, then the strong nmos pulls it low
xm_s1 sense ngate vss vss sg13_lv_nmos w=2u l=0.13u
xm_s2 sense vss vdd vdd sg13_lv_pmos w=0.3u l=8u   ; a few ua when running
xm_s3 pgate sense kick vss sg13_lv_nmos w=1u l=0.13u
xm_s4 kick en vss vss sg13_lv_nmos w=1u l=0.13u

* disable
xm_d1 pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_d2 ngate enb vss vss sg13_lv_nmos w=1u l=0.13u

* vbias, 25 ua into rppd over a diode
* the diode's vgs rises at cold as the reference current falls, so vbias holds near 0.8 v
xm_vb vbias pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xrvb vbias vb_diode vss rppd w=0.5u l=18u   ; about 9.5 kohm
xm_vb_diode vb_diode vb_diode vss vss sg13_lv_nmos w=1u l=0.5u
xcvb vbias vss cap_cmim w=10u l=10u   ; keeps kickback of the ac-coupled pairs off vbias

* current outputs, 50 ua units
xm_div ibias_div pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8 m=5
xm_c2c ibias_c2c pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8 m=2
xm_buf ibias_buf pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8 m=6
xm_amp ibias_amp pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8   ; one unit for the amplitude detector

* itail, 55 ua units, 7.75 at reset (426 ua, 8.5 ma in the tail), each trim bit adds current
* the reset level holds the pair under 1.5 v on the top band at fast, where rppd at bcs lifts
* this reference by about a quarter while the cold coil raises the tank's parallel resistance
xm_tail itail pgate vdd vdd sg13_lv_pmos w=44u l=2u ng=8 m=7
xm_tail_q itail pgate vdd vdd sg13_lv_pmos w=33u l=2u ng=6   ; three quarters of a unit, same finger
xm_tail_t0 tail_t0 pgate vdd vdd sg13_lv_pmos w=22u l=2u ng=4   ; half a unit, on while trim0 is high
xm_sw_t0 itail trim0b tail_t0 vdd sg13_lv_pmos w=4u l=0.13u
xm_tail_t1 tail_t1 pgate vdd vdd sg13_lv_pmos w=44u l=2u ng=8   ; one unit, on while trim1 is high
xm_sw_t1 itail trim1b tail_t1 vdd sg13_lv_pmos w=4u l=0.13u
* start boost, on while start is high: 5 units over the reset's 7.75 (65%) for a start-up ratio of 2.2 at
* slow on the band for 4.9 GHz, where gm grows more slowly than the current. A larger boost leaves the
* dco_core tail mirror less than 25 mV above its saturation voltage at slow.
xm_tail_s tail_s pgate vdd vdd sg13_lv_pmos w=220u l=2u ng=40   ; five units, same finger
xm_sw_s itail startb tail_s vdd sg13_lv_pmos w=40u l=0.13u ng=8   ; 5 um fingers, a single wide finger drops more
* released, the boost is steered into a diode near itail's level rather than switched off: a switched-off
* source kicked pgate and left every output about 10% low for 30 ns and 3% low for 200 ns
xm_dump_s dump start tail_s vdd sg13_lv_pmos w=40u l=0.13u ng=8
xm_dump_d dump dump vss vss sg13_lv_nmos w=6u l=0.26u ng=2   ; dco_core's mirror reference scaled to 5 of its 12.75 units
* start's fall pulls itail down through this capacitor by about the step from its boosted to its reset level,
* so the tail current drops at once rather than as the mirror's 0.9 pF of gate discharges. The tank
* would otherwise keep growing for 0.4 ns after the release at fast.
xc_release start itail cap_cmim w=5.1u l=5.1u   ; 40 fF, 50 fC from the 1.26 V step

* wire estimates on the long output runs
cw_itail itail vss 20f
cw_div ibias_div vss 20f
cw_c2c ibias_c2c vss 20f
cw_buf ibias_buf vss 20f
.ends bias
