* coil: pi model of the centre-tapped differential coil, 0.6 nH, Q 10 at 5 GHz and 27 C

.subckt coil la lb ct sub

* the kit has no inductor model, so coil_l and coil_r come from the corner header
* series resistance follows TopMetal2 sheet resistance, TC1 3800 ppm/K
* (SG13G2 Process Specification, Sec. 2.13)
* 2 x 0.9425 ohm gives Q 10 at 5 GHz with 0.6 nH in all
* halves uncoupled, so the differential inductance is exact and the common-mode one is high
rhalfa la na {0.9425 * coil_r} tc1=3.8e-3
lhalfa na ct {0.3n * coil_l}
rhalfb lb nb {0.9425 * coil_r} tc1=3.8e-3
lhalfb nb ct {0.3n * coil_l}

* oxide capacitance to substrate at each end
csuba la sub 25f
csubb lb sub 25f

.ends coil
