* coil: pi model of the centre-tapped differential coil, 0.6 nH, Q 10 at 5 GHz and 27 C

.subckt coil la lb ct sub

* the kit has no inductor model, so coil_l and coil_r come from the corner header
* 2 x 0.9425 ohm gives Q 10 at 5 GHz with 0.6 nH in all
* halves uncoupled, so the differential inductance is exact and the common-mode one is high

* each half's 0.9425 ohm is split into its DC part and the part that the skin effect adds,
* 0.7606 and 0.2394 of it at 5 GHz and 27 C (bbpll/coil.py, DCO tank, Striped coil)
* the DC part follows TopMetal2's sheet resistance, TC1 3800 ppm/K
* (SG13G2 Process Specification, Sec. 2.13)
* the skin part follows the square root of the resistivity, taken to second order
rdca la ma {0.7168 * coil_r} tc1=3.8e-3
rskina ma na {0.2257 * coil_r} tc1=1.9e-3 tc2=-1.805e-6
lhalfa na ct {0.3n * coil_l}
rdcb lb mb {0.7168 * coil_r} tc1=3.8e-3
rskinb mb nb {0.2257 * coil_r} tc1=1.9e-3 tc2=-1.805e-6
lhalfb nb ct {0.3n * coil_l}

* oxide capacitance to substrate at each end
csuba la sub 25f
csubb lb sub 25f

.ends coil
