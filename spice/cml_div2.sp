* cml_div2: master-slave cml divide-by-2, 5 GHz in, 2.5 GHz out
* sized by hand from the gm/ID tables in tables/ (sg13_lv, 27 C)

.subckt cml_div2 inp inn outp outn ibias vbias vdd vss

* input coupling
* 148 fF a side keeps about two thirds of the tank swing at the clock gates
xcinp inp clkp cap_cmim w=9.9u l=9.9u
xcinn inn clkn cap_cmim w=9.9u l=9.9u
* 13 kohm against 148 fF puts the high-pass corner near 80 MHz
xrbp vbias clkp vss rhigh w=0.5u l=4u
xrbn vbias clkn vss rhigh w=0.5u l=4u

* tail mirror, 1:6 for each latch
* the tails run near 0.2 V against the diode's 0.5 V and lose a sixth of their current, so the ratio is 6 rather than 5
* gm/ID near 10 at L 0.26 keeps them close to saturation
xmref ibias ibias vss vss sg13_lv_nmos w=16u l=0.26u ng=4
xmtailm tailm ibias vss vss sg13_lv_nmos w=96u l=0.26u ng=24
xmtails tails ibias vss vss sg13_lv_nmos w=96u l=0.26u ng=24

* master latch, tracks while clkp is high
* clock pair at gm/ID 10 when balanced, so that 0.3 V differential steers it fully
xmckm trackm clkp tailm vss sg13_lv_nmos w=24u l=0.13u ng=8
xmhckm holdm clkn tailm vss sg13_lv_nmos w=24u l=0.13u ng=8
* input pair crossed from the slave output, which closes the divide-by-2 loop
xmdmp mn outn trackm vss sg13_lv_nmos w=12u l=0.13u ng=4
xmdmn mp outp trackm vss sg13_lv_nmos w=12u l=0.13u ng=4
* regenerative pair, loop gain near 2 at 0.62 mA a side
xmlmp mn mp holdm vss sg13_lv_nmos w=16u l=0.13u ng=4
xmlmn mp mn holdm vss sg13_lv_nmos w=16u l=0.13u ng=4
* 450 ohm, 0.55 V swing at 1.25 mA
xrmp vdd mp vss rppd w=1u l=1.5u
xrmn vdd mn vss rppd w=1u l=1.5u

* slave latch, tracks while clkn is high
xmcks tracks clkn tails vss sg13_lv_nmos w=24u l=0.13u ng=8
xmhcks holds clkp tails vss sg13_lv_nmos w=24u l=0.13u ng=8
xmdsp outn mp tracks vss sg13_lv_nmos w=12u l=0.13u ng=4
xmdsn outp mn tracks vss sg13_lv_nmos w=12u l=0.13u ng=4
xmlsp outn outp holds vss sg13_lv_nmos w=16u l=0.13u ng=4
xmlsn outp outn holds vss sg13_lv_nmos w=16u l=0.13u ng=4
xrsp vdd outp vss rppd w=1u l=1.5u
xrsn vdd outn vss rppd w=1u l=1.5u

* wire estimates, 0.2 fF/um
cwclkp clkp vss 6f
cwclkn clkn vss 6f
cwmp mp vss 5f
cwmn mn vss 5f
cwoutp outp vss 5f
cwoutn outn vss 5f
cwtailm tailm vss 4f
cwtails tails vss 4f

.ends cml_div2
