* coil_striped: the coil with its TopMetal2 trace split into two stripes, 0.6 nH, Q 10.6 at 5 GHz and 27 C

.subckt coil_striped la lb ct sub

* the kit has no inductor model, so coil_l and coil_r come from the corner header
* 2 x 0.8865 ohm is the plain coil's 2 x 0.9425 ohm times 0.9406, the striped against plain
* resistance at 5 GHz and 27 C of bbpll/coil.py (DCO tank, Striped coil)
* the resistors keep the plain coil's TC1 of TopMetal2, 3800 ppm/K
* (SG13G2 Process Specification, Sec. 2.13)
* the internal nodes keep the names na and nb, because the benches start the tank there
rhalfa la na {0.8865 * coil_r} tc1=3.8e-3
lhalfa na ct {0.3n * coil_l}
rhalfb lb nb {0.8865 * coil_r} tc1=3.8e-3
lhalfb nb ct {0.3n * coil_l}

* 3.6 fF more at each end for the trace widened by the gap
csuba la sub 28.6f
csubb lb sub 28.6f

.ends coil_striped
