* cml2cmos: 2.5 GHz differential cml to a rail-to-rail cmos clock
* sized by hand from the gm/ID tables in tables/ (sg13_lv, 27 C)

.subckt cml2cmos inp inn out ibias vdd vss

* tail mirror, 1:5
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmtail tail ibias vss vss sg13_lv_nmos w=10u l=0.26u ng=4

* input pair with mirror load
* gm/ID near 10 at 0.25 mA a side with the cml common mode near 1.0 V
xminp mir inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xminn amp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmpm mir mir vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmpo amp mir vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* restoring inverters
* the first stage is skewed to the amplifier's own mid level to keep the duty near 50%
xmn1 ampb amp vss vss sg13_lv_nmos w=1u l=0.13u
xmp1 ampb amp vdd vdd sg13_lv_pmos w=3u l=0.13u
xmn2 out ampb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp2 out ampb vdd vdd sg13_lv_pmos w=3u l=0.13u

* wire estimates
cwamp amp vss 2f
cwampb ampb vss 2f
cwout out vss 3f

.ends cml2cmos
