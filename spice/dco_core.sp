* dco_core: nmos cross-coupled pair on an nmos mirror tail, 8.6 mA at tt on the reset trim

.subckt dco_core outp outn tail_ref vdd vss

* tail mirror, 1:20 by finger count
* L 0.26 and gm/ID 7 (tables/gmid_nmos_vds0p3.csv) hold 11 mA down to 0.3 V on the tail node,
* and the start boost's 14 mA at slow leaves 0.33 v there
xmref tail_ref tail_ref vss vss sg13_lv_nmos w=16u l=0.26u ng=4
xmtail tail tail_ref vss vss sg13_lv_nmos w=320u l=0.26u ng=80

* cross-coupled pair, gates ac-coupled
* gm/ID near 12.5 at 5.5 mA a side (tables/gmid_nmos_vds0p6.csv), 70 mS, for start-up at slow and 4.3 GHz
xmpairp outp gaten tail vss sg13_lv_nmos w=512u l=0.13u ng=128
xmpairn outn gatep tail vss sg13_lv_nmos w=512u l=0.13u ng=128

* 1.06 pF against 0.7 to 1 pF of gate puts about half the tank swing on the gates
xccp outp gatep cap_cmim w=26.5u l=26.5u
xccn outn gaten cap_cmim w=26.5u l=26.5u

* gate bias at 0.8 vdd
* this splits the stress evenly between gate-bulk and gate-drain, both near 1.4 V at fast
* 4 and 16 kohm, so that the gate mean settles within about 20 ns after start-up
xrtop vdd gbias vss rhigh w=0.5u l=1.245u
xrbot gbias vss vss rhigh w=0.5u l=5.3u
* 5 kohm is 280 times the gate reactance at 5 GHz
xrgp gbias gatep vss rhigh w=0.5u l=1.583u
xrgn gbias gaten vss rhigh w=0.5u l=1.583u

* wire estimates
cwoutp outp vss 10f
cwoutn outn vss 10f
cwtail tail vss 15f
cwgatep gatep vss 5f
cwgaten gaten vss 5f

.ends dco_core
