* bank: coarse cap_cmim bank and fine two-state mos varactor bank

.subckt bank outp outn finep finen coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3 vss fbias cbias

* fixed part of the tank capacitance, sets the top of the range; 31 fF smaller than
* before the drawing, to return the wiring capacitance that the extraction adds
xcfix outp outn cap_cmim w=18.26u l=18.26u

* coarse, binary cap_cmim pairs across a differential switch
* squares of 11.2 fF x 2^i a side for a 7.1 MHz band step at 5 GHz. The low bits are 0.1 to 14%
* larger, because the switch's own junctions weigh more there, so that each bit doubles the one
* below it under the tank swing.
* switch 4 um a finger at Vgs 0.9 V, 1.9 ohm and Q 45 with the 0.37 pF of the top bit
* cbias (0.25 vdd) keeps the off switch off and its junctions reversed over the swing
* bias rhigh of about 4 ns over the switch node's capacitance, 4.8 kohm on bit 6 to 76 kohm on bit 2,
* 110 kohm on bits 0 and 1. Every switching bit kicks its nodes, and bit 6's off junction moves the
* frequency by about 17 MHz/V, so the nodes must settle within a few ns. Bit 6 off costs about 1%
* of tank Q in its resistors.
xccp0 outp cp0 cap_cmim w=2.91u l=2.91u
xccn0 outn cn0 cap_cmim w=2.91u l=2.91u
xmsw0 cp0 coarse0 cn0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xrcp0 cbias cp0 vss rhigh w=0.5u l=34u
xrcn0 cbias cn0 vss rhigh w=0.5u l=34u

xccp1 outp cp1 cap_cmim w=3.99u l=3.99u
xccn1 outn cn1 cap_cmim w=3.99u l=3.99u
xmsw1 cp1 coarse1 cn1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xrcp1 cbias cp1 vss rhigh w=0.5u l=34u
xrcn1 cbias cn1 vss rhigh w=0.5u l=34u

xccp2 outp cp2 cap_cmim w=5.55u l=5.55u
xccn2 outn cn2 cap_cmim w=5.55u l=5.55u
xmsw2 cp2 coarse2 cn2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xrcp2 cbias cp2 vss rhigh w=0.5u l=23.4u
xrcn2 cbias cn2 vss rhigh w=0.5u l=23.4u

xccp3 outp cp3 cap_cmim w=7.78u l=7.78u
xccn3 outn cn3 cap_cmim w=7.78u l=7.78u
xmsw3 cp3 coarse3 cn3 vss sg13_lv_nmos w=32u l=0.13u ng=8
xrcp3 cbias cp3 vss rhigh w=0.5u l=11.6u
xrcn3 cbias cn3 vss rhigh w=0.5u l=11.6u

xccp4 outp cp4 cap_cmim w=10.95u l=10.95u
xccn4 outn cn4 cap_cmim w=10.95u l=10.95u
xmsw4 cp4 coarse4 cn4 vss sg13_lv_nmos w=64u l=0.13u ng=16
xrcp4 cbias cp4 vss rhigh w=0.5u l=5.77u
xrcn4 cbias cn4 vss rhigh w=0.5u l=5.77u

xccp5 outp cp5 cap_cmim w=15.47u l=15.47u
xccn5 outn cn5 cap_cmim w=15.47u l=15.47u
xmsw5 cp5 coarse5 cn5 vss sg13_lv_nmos w=128u l=0.13u ng=32
xrcp5 cbias cp5 vss rhigh w=0.5u l=2.83u
xrcn5 cbias cn5 vss rhigh w=0.5u l=2.83u

xccp6 outp cp6 cap_cmim w=21.87u l=21.87u
xccn6 outn cn6 cap_cmim w=21.87u l=21.87u
xmsw6 cp6 coarse6 cn6 vss sg13_lv_nmos w=256u l=0.13u ng=64
xrcp6 cbias cp6 vss rhigh w=0.5u l=1.38u
xrcn6 cbias cn6 vss rhigh w=0.5u l=1.38u

* fine, two-state varactors behind series cap_cmim
* finger 2.4/0.13 um, at the Wv/Lv optimum sqrt(rho_b / 4 rho_g) = 18.5 with rshg 3 ohm/sq
* and 4.1 kohm/sq of channel at Vgs 0.85 V (fbias, 0.7 vdd)
* one lsb is 4 fingers, so that no unit falls under the model's ng < 3 length offset
* series cap 2.36 fF an lsb, widths solved so that area plus perimeter scale with weight
* and rounded to the 5 nm drawing grid.
* The binary units' caps are 0.5 to 6% larger, because the bias resistor's edge capacitance does
* not scale with its width.
* bias rhigh 59 kohm an lsb, scaled by width with the weight
xcft0p finep gt0p cap_cmim w=21.045u l=1.14u
xvft0p fine_t0 gt0p fine_t0 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft0p fbias gt0p vss rhigh w=8u l=20u
xcft0n finen gt0n cap_cmim w=21.045u l=1.14u
xvft0n fine_t0 gt0n fine_t0 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft0n fbias gt0n vss rhigh w=8u l=20u

xcft1p finep gt1p cap_cmim w=21.045u l=1.14u
xvft1p fine_t1 gt1p fine_t1 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft1p fbias gt1p vss rhigh w=8u l=20u
xcft1n finen gt1n cap_cmim w=21.045u l=1.14u
xvft1n fine_t1 gt1n fine_t1 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft1n fbias gt1n vss rhigh w=8u l=20u

xcft2p finep gt2p cap_cmim w=21.045u l=1.14u
xvft2p fine_t2 gt2p fine_t2 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft2p fbias gt2p vss rhigh w=8u l=20u
xcft2n finen gt2n cap_cmim w=21.045u l=1.14u
xvft2n fine_t2 gt2n fine_t2 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft2n fbias gt2n vss rhigh w=8u l=20u

xcft3p finep gt3p cap_cmim w=21.045u l=1.14u
xvft3p fine_t3 gt3p fine_t3 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft3p fbias gt3p vss rhigh w=8u l=20u
xcft3n finen gt3n cap_cmim w=21.045u l=1.14u
xvft3n fine_t3 gt3n fine_t3 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft3n fbias gt3n vss rhigh w=8u l=20u

xcft4p finep gt4p cap_cmim w=21.045u l=1.14u
xvft4p fine_t4 gt4p fine_t4 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft4p fbias gt4p vss rhigh w=8u l=20u
xcft4n finen gt4n cap_cmim w=21.045u l=1.14u
xvft4n fine_t4 gt4n fine_t4 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft4n fbias gt4n vss rhigh w=8u l=20u

xcft5p finep gt5p cap_cmim w=21.045u l=1.14u
xvft5p fine_t5 gt5p fine_t5 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft5p fbias gt5p vss rhigh w=8u l=20u
xcft5n finen gt5n cap_cmim w=21.045u l=1.14u
xvft5n fine_t5 gt5n fine_t5 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft5n fbias gt5n vss rhigh w=8u l=20u

xcft6p finep gt6p cap_cmim w=21.045u l=1.14u
xvft6p fine_t6 gt6p fine_t6 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft6p fbias gt6p vss rhigh w=8u l=20u
xcft6n finen gt6n cap_cmim w=21.045u l=1.14u
xvft6n fine_t6 gt6n fine_t6 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft6n fbias gt6n vss rhigh w=8u l=20u

xcft7p finep gt7p cap_cmim w=21.045u l=1.14u
xvft7p fine_t7 gt7p fine_t7 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft7p fbias gt7p vss rhigh w=8u l=20u
xcft7n finen gt7n cap_cmim w=21.045u l=1.14u
xvft7n fine_t7 gt7n fine_t7 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft7n fbias gt7n vss rhigh w=8u l=20u

xcft8p finep gt8p cap_cmim w=21.045u l=1.14u
xvft8p fine_t8 gt8p fine_t8 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft8p fbias gt8p vss rhigh w=8u l=20u
xcft8n finen gt8n cap_cmim w=21.045u l=1.14u
xvft8n fine_t8 gt8n fine_t8 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft8n fbias gt8n vss rhigh w=8u l=20u

xcft9p finep gt9p cap_cmim w=21.045u l=1.14u
xvft9p fine_t9 gt9p fine_t9 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft9p fbias gt9p vss rhigh w=8u l=20u
xcft9n finen gt9n cap_cmim w=21.045u l=1.14u
xvft9n fine_t9 gt9n fine_t9 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft9n fbias gt9n vss rhigh w=8u l=20u

xcft10p finep gt10p cap_cmim w=21.045u l=1.14u
xvft10p fine_t10 gt10p fine_t10 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft10p fbias gt10p vss rhigh w=8u l=20u
xcft10n finen gt10n cap_cmim w=21.045u l=1.14u
xvft10n fine_t10 gt10n fine_t10 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft10n fbias gt10n vss rhigh w=8u l=20u

xcft11p finep gt11p cap_cmim w=21.045u l=1.14u
xvft11p fine_t11 gt11p fine_t11 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft11p fbias gt11p vss rhigh w=8u l=20u
xcft11n finen gt11n cap_cmim w=21.045u l=1.14u
xvft11n fine_t11 gt11n fine_t11 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft11n fbias gt11n vss rhigh w=8u l=20u

xcft12p finep gt12p cap_cmim w=21.045u l=1.14u
xvft12p fine_t12 gt12p fine_t12 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft12p fbias gt12p vss rhigh w=8u l=20u
xcft12n finen gt12n cap_cmim w=21.045u l=1.14u
xvft12n fine_t12 gt12n fine_t12 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft12n fbias gt12n vss rhigh w=8u l=20u

xcft13p finep gt13p cap_cmim w=21.045u l=1.14u
xvft13p fine_t13 gt13p fine_t13 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft13p fbias gt13p vss rhigh w=8u l=20u
xcft13n finen gt13n cap_cmim w=21.045u l=1.14u
xvft13n fine_t13 gt13n fine_t13 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft13n fbias gt13n vss rhigh w=8u l=20u

xcft14p finep gt14p cap_cmim w=21.045u l=1.14u
xvft14p fine_t14 gt14p fine_t14 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft14p fbias gt14p vss rhigh w=8u l=20u
xcft14n finen gt14n cap_cmim w=21.045u l=1.14u
xvft14n fine_t14 gt14n fine_t14 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 rfmode=1
xrft14n fbias gt14n vss rhigh w=8u l=20u

xcfb0p finep gb0p cap_cmim w=1.345u l=1.14u
xvfb0p fine_b0 gb0p fine_b0 vss sg13_lv_nmos w=9.6u l=0.13u ng=4 rfmode=1
xrfb0p fbias gb0p vss rhigh w=0.5u l=20u
xcfb0n finen gb0n cap_cmim w=1.345u l=1.14u
xvfb0n fine_b0 gb0n fine_b0 vss sg13_lv_nmos w=9.6u l=0.13u ng=4 rfmode=1
xrfb0n fbias gb0n vss rhigh w=0.5u l=20u

xcfb1p finep gb1p cap_cmim w=2.66u l=1.14u
xvfb1p fine_b1 gb1p fine_b1 vss sg13_lv_nmos w=19.2u l=0.13u ng=8 rfmode=1
xrfb1p fbias gb1p vss rhigh w=1u l=20u
xcfb1n finen gb1n cap_cmim w=2.66u l=1.14u
xvfb1n fine_b1 gb1n fine_b1 vss sg13_lv_nmos w=19.2u l=0.13u ng=8 rfmode=1
xrfb1n fbias gb1n vss rhigh w=1u l=20u

xcfb2p finep gb2p cap_cmim w=5.295u l=1.14u
xvfb2p fine_b2 gb2p fine_b2 vss sg13_lv_nmos w=38.4u l=0.13u ng=16 rfmode=1
xrfb2p fbias gb2p vss rhigh w=2u l=20u
xcfb2n finen gb2n cap_cmim w=5.295u l=1.14u
xvfb2n fine_b2 gb2n fine_b2 vss sg13_lv_nmos w=38.4u l=0.13u ng=16 rfmode=1
xrfb2n fbias gb2n vss rhigh w=2u l=20u

xcfb3p finep gb3p cap_cmim w=10.545u l=1.14u
xvfb3p fine_b3 gb3p fine_b3 vss sg13_lv_nmos w=76.8u l=0.13u ng=32 rfmode=1
xrfb3p fbias gb3p vss rhigh w=4u l=20u
xcfb3n finen gb3n cap_cmim w=10.545u l=1.14u
xvfb3n fine_b3 gb3n fine_b3 vss sg13_lv_nmos w=76.8u l=0.13u ng=32 rfmode=1
xrfb3n fbias gb3n vss rhigh w=4u l=20u

.ends bank
