DCO tank
========

The oscillator is an LC tank with an NMOS cross-coupled pair. The tank netlist
(``spice/tank.sp``) joins three leaf cells, ``coil``, ``dco_core`` and ``bank``, and
adds the explicit gate and well resistors of the fine bank and the bias divider of the
bank. The coil's centre tap is at vdd, so both outputs sit at vdd and swing about it.
A 7-bit coarse bank of cap_cmim pairs sets the band and a fine bank of two-state MOS
varactors, 15 unary units of 16 LSB and 4 binary units, tunes within it.

Ports
-----

The tank keeps the ports of the architecture. The bank has two bias pins after vss,
which ``tank.sp`` drives.

=================  =========  ====================================================
Pin                Direction  Function
=================  =========  ====================================================
outp, outn         inout      tank nodes, DC level vdd
tail_ref           in         itail from the bias block, mirrored 1:20
coarse0..6         in         1 switches the bit's capacitor in (frequency down)
fine_t0..14        in         thermometer, 1 puts the unit in its low state (up)
fine_b0..3         in         binary units of 1, 2, 4 and 8 LSB, 1 is up
vdd, vss           supply
fbias (bank)       in         fine varactor gate bias, 0.7 vdd
cbias (bank)       in         off-state bias of the coarse switches, 0.25 vdd
=================  =========  ====================================================

Coil
----

The kit has no inductor, so the coil is a pi model: two uncoupled halves of 0.3 nH,
each with 0.94 Ω in series, and 25 fF from each end to the substrate. This gives
0.6 nH and Q = 10 at 5 GHz and 27 °C. The inductance follows coil_l, and the series
resistance follows the corner parameter coil_r and the temperature.

Each half's series resistance is two resistors: the DC part, 0.7168 Ω, and the part that
the skin effect adds at 5 GHz, 0.2257 Ω. The split is the plain outline's DC share at
5 GHz and 27 °C, 0.7606, from the working under Striped coil. The DC part follows the
TopMetal2 sheet resistance coefficient of 3800 ppm/K from the SG13G2 Process
Specification, Sec. 2.13. The skin part goes as ρ/δ, the square root of the resistivity,
which the resistor takes to second order (tc1 1900 ppm/K, tc2 -1.805 ppm/K²).

=============================================  ========  ========  ========
Coil series resistance at 5 GHz (Ω, coil_r 1)  -40 °C    27 °C     105 °C
=============================================  ========  ========  ========
coil, DC and skin parts                        1.459     1.885     2.372
TC1 on the whole resistance (earlier model)    1.405     1.885     2.444
full skin-effect working (Striped coil)        1.491     1.885     2.336
=============================================  ========  ========  ========

The square-root rule assumes a skin thin against the metal, while at 5 GHz the 3 µm
TopMetal2 is only 2.0 to 2.7 skin depths thick, so the model still lies 2.1% below the
full working at -40 °C and 1.5% above it at 105 °C. The earlier model was 5.8% below
and 4.6% above. ``tests/test_coil.py`` holds the netlist's values to the working. A
second model with a striped conductor is described under Striped coil.

Core
----

The pair (512 µm, L = 0.13 µm) runs at gm/ID near 12.5, which gives start-up at the
slow corner at the bottom of the range, where the coil Q is near 6. Its gates are
AC-coupled through 1.06 pF and biased at 0.8 vdd through 5 kΩ, so that about half of
the tank swing reaches them. With DC-coupled gates the gate would reach vdd plus the swing
(1.9 V at fast) against the bulk. The chosen bias splits the stress about evenly
between gate-bulk, gate-drain and drain-source. The tail is a 1:20 mirror at
L = 0.26 µm that holds its current down to 0.3 V on its drain.

Tail current
------------

The tail mirrors itail of the bias block, a constant-gm reference on an rppd resistor.
Its trim (tail_trim1, tail_trim0) is a register of the product, and its reset code 00
serves every corner, because the frequency counter cannot tell the process corner and
nothing sets the trim before the band search. A unit is 55 µA at tt, and each trim step
is half a unit.

=====  =====  ========  ========  ========
Code   Units  tt (µA)   slow      fast
=====  =====  ========  ========  ========
00     7.75   428       490       385
01     8.25   455       520       409
10     8.75   482       550       434
11     9.25   509       580       458
=====  =====  ========  ========  ========

The reference rises by about 0.4% per kelvin, but the resistor corner pairs with the
temperature against it. At fast the rppd corner (bcs, 10% low) lifts the current by about
a quarter and the cold coil raises the tank's parallel resistance, while at slow the wcs
resistor cuts it. The reset code is therefore set by the fast corner, where the
drain-source voltage of the pair on the top band limits it (1.409 V against the kit's
1.5 V), and the slow corner runs at 0.71 V differential at 5 GHz.

============================  ========  ========  ========
Output at reset               tt        slow      fast
============================  ========  ========  ========
ibias_div (µA)                251       289       225
ibias_c2c (µA)                100       115       90
ibias_buf (µA)                297       308       268
vbias (V)                     0.802     0.921     0.693
============================  ========  ========  ========

Both tables are from the bias bench (``bench/bias.sp``, each output into a diode like the
input of the block it feeds, schematic), run by ``signoff sim mk/crossings.toml bias
--corner tt,slow,fast``.

Coarse bank
-----------

Each bit is a pair of cap_cmim (11.2 fF × 2\ :sup:`i` a side) to a differential
NMOS switch, with both switch nodes tied to cbias through rhigh. Each resistor is
about 4 ns over its node's capacitance, 4.8 kΩ on bit 6 and 76 kΩ on bit 2, and bits
0 and 1 keep 110 kΩ. When a bit is on, the switch sees Vgs = 0.9 V. When it is off, its nodes swing about 0.25 vdd,
which keeps the gate below threshold and the junctions reversed. The low bits are up
to 14% larger than binary because the switch junctions weigh more there. The
bench measures each bit under the tank swing, and each bit doubles the one below it
to 0.3%.

Fine bank and varactor sizing
-----------------------------

Every fine unit is a pair of sg13_lv_nmos with rfmode=1, gate to the tank through a
series cap_cmim and source and drain on the unit's control line. The gate is biased
at fbias through rhigh. With control low the channel inverts (high capacitance), and
with control high the device is depleted (low capacitance).

The finger follows the series-resistance minimum of the high-Q varactor analysis in
"A Study of Low-Phase Noise Voltage-Controlled Oscillators beyond Quasi-millimeter
Wave", Sec. 4(2), equations 8 to 10, and "A Study of LC Resonators for
Low-Phase-Noise Voltage-Controlled Oscillators in Quasi-Millimeter and Millimeter
Wave", Ch. 2-1. The gate and back-gate resistances depend on W/L in opposite ways,
so their sum has a minimum at

.. math:: W_v / L_v = \sqrt{\rho_b / (4 \rho_g)}

With ρ\ :sub:`g` = 3 Ω/sq (the kit's rshg) and ρ\ :sub:`b` = 4.1 kΩ/sq (the
inverted channel at Vgs = 0.85 V, from a DC run of the kit model), the optimum is
18.5, so the finger is 2.4 µm by 0.13 µm.

One LSB is 4 such fingers behind 2.36 fF. The series cap scales the change of the 4
fingers, several femtofarads, down to 77 aF differential. It also keeps the gate near
fbias, because only about a fifth of the swing reaches the gate. Every unit uses the
same finger, weighted by finger count (ng = 4 to 64), and its series cap and bias
resistor scale with the weight. No unit has fewer than 4 fingers because the kit model
adds a length offset below ng = 3. The binary units' caps are 0.5 to 6% larger,
because the bias resistor's edge capacitance does not scale with its width. The bank
holds 150 kit devices.

Layout
------

The bank is the one drawn block. ``layout/bank.py`` draws it from the sizes in
``spice/bank.sp`` with the kit's own pcells (nmos, cmim, rhigh, ptap1), read through the
klayout module, and places and wires them with gdstk (``make layout``, which writes
``build/gds/bank.gds``). The differential axis runs along the block, and every device on
the outp/finep side has its mirror image on the outn/finen side.

* Fine row. The 19 units stand in one row on each side of the axis, 7 unary units, the
  four binary units and 8 more unary units, with a 4-finger dummy at both ends whose gate,
  source and drain are tied to vss. Every unit is the same 2.4 µm finger at the kit's
  0.51 µm pitch, and neighbouring units sit 0.21 µm apart, so every unit boundary is
  the same. A substrate tap runs along the axis between the two rows.
* Each unit has its source-drain bar toward the axis and its gate bar, contacted over every
  finger, away from it. Above the gate bar stand the unit's bias resistor and its series
  cap, whose bottom plate reaches the gate bar through a via stack. finep and finen are
  TopMetal1 strips over the top plates of the caps. Where the caps crowd beside each
  other, their Metal5 bottom plates stand 0.24 µm apart, the kit's space beside a line
  wider than 0.39 µm (Mn.e).
* Coarse section. The fixed cap sits across the axis at the left end. Each coarse bit is
  a column with its switch on the axis, gated from both ends, its two caps above and
  below, and a bias resistor beside the switch on each side. outp and outn are TopMetal1
  strips over the caps.

=============================  =====================================================
Port                           Metal and place
=============================  =====================================================
outp, outn                     TopMetal1, right end of the coarse section
finep, finen                   TopMetal1, middle of the fine row
fine_t0..14, fine_b0..3        Metal2, on the axis over each unit
coarse0..6                     Metal1, beside each switch, 1.2 µm above the axis
vss                            Metal1, substrate tap at the left end of the fine row
fbias                          Metal2, right end, on the axis
cbias                          Metal2, left end, on the axis
=============================  =====================================================

The control and bias pins lie on the axis inside the block, so that the logic's buffers
reach them from above (the coarse pins from Metal2, since a Metal3 vss line joins the
coarse taps along the axis).

The bank measures 668.6 µm by 73.0 µm (48 809 µm², signoff's bank.area_um2). In one
``signoff run signoff/bank.toml`` on this machine, KLayout's DRC with the kit's deck found
no violation in 12 s, Magic and netgen matched its 150 devices and 33 ports in 6 s, and
the extraction took 6 s (wall-clock times). The deck's Mn.e check reports a narrow line
beside a wide one but not two wide lines side by side, so ``tests/test_bank_layout.py``
checks that space on Metal1 to Metal5 of the drawn bank, and a planted patch with the
plates at 0.21 µm shows that it finds them (open list, bank_wide_space).

.. figure:: img/bank_layout.png

   The drawn bank (coarse section at the left, fine row to the right).

Extraction
~~~~~~~~~~

Magic writes one MOSFET for each gate finger, 2183 in all. With rfmode=1 the kit model
gives a single finger the length offset of devices under three fingers, which the drawn
64-finger varactor does not have, and two thousand PSP devices slow every tank run
about fortyfold. On the first drawing (fixed cap 18.82 µm) the dco bench's transient at
coarse 127 and fine 0 at tt ran for 29 minutes finger by finger and gave 4.506 GHz, and
under a minute with the fingers joined, 4.525 GHz (0.4% apart, the single fingers
carrying about 15 fF more). ``layout/merge_fingers.py`` therefore joins the
fingers of each device again, with their junction areas and perimeters summed, and keeps
every element and wiring capacitor of Magic's netlist as it is (``make extract``). Every
bench simulates that netlist through its ``extracted`` key in ``signoff/pll.toml`` and
``signoff/bank.toml``. signoff checks that it matches the schematic and that it holds at
least half of Magic's capacitance, and it holds all of it.

========================================  ===========
Wiring capacitance, extracted (total)     fF
========================================  ===========
outp, outn                                22, 25
finep, finen                              63 each
gate node of a unary unit (gt0p)          17.5
gate nodes of the binary units            2.5 to 9.2
switch nodes of coarse bit 6 (cp6, cn6)   59
========================================  ===========

The bank's schematic never carried wire estimates, so the extraction adds to nothing. The
10 fF on each of outp and outn in ``dco_core.sp`` stand for the core's own routes and stay.

The table sums the wiring capacitors of the extracted netlist that ``make extract`` writes
on the revision that drew the bank (extracted, no simulation). Of the 17.5 fF on a unary
gate node, 10 fF go to vss (mostly the cap's bottom plate and
the via stack), 5.7 fF to the unit's own control line and 1.4 fF to finep.

Explicit resistors
------------------

``tank.sp`` places 0.75 Ω between each tank node and finep or finen, and 0.7 Ω between
each fine control pin and its driver. LVS of the drawn bank refuses ideal elements,
so these sit above the bank, and the extraction carries capacitance only. rfmode=1
already models the distributed poly gate (rshg, rgo) and the bulk network (rbulko,
rwello), so the resistors carry the drawn routes alone. They are worked out from the
sheet and via resistances of the kit's Magic technology (typical: Metal1 110 mΩ/sq,
Metal2 to Metal5 88 mΩ/sq, TopMetal1 18 mΩ/sq, 9 Ω a via from Via1 to Via4, 15 Ω a
poly contact).

================================================  ========  =================================
Route                                             Ω         Working
================================================  ========  =================================
finep strip, TopMetal1, 529.7 µm by 1.76 µm       5.42      fed at its middle: R/12 = 0.45
gate via stack of a unary unit, Via1 to Via4      3.6       10 vias a level, 4 levels
gate strap, Metal1 0.26 µm, fed 9.2 µm from one   0.9       R/3 of each side, in parallel
end of 32.7 µm
poly contacts, 64 in parallel                     0.23
unary unit's gate route                           4.8       16 unary-equivalents: 0.30
rgatep, rgaten                                    0.75      0.45 + 0.30
source-drain bar, Metal1 and Metal2 0.28 µm,      5.7       fed at its middle: R/12 = 0.48
32.8 µm
connector on the axis, Metal2 0.6 µm by 1.3 µm    0.19
contacts and fingers of the source and drain      0.05
rwell                                             0.7       0.48 + 0.19 + 0.05
================================================  ========  =================================

The two halves of a unit draw opposite currents at the oscillation frequency, so the
differential current meets at the connector and never reaches the control pin. rwell
therefore carries only the even-order current, and the 0.7 Ω of each half's own route
is not simulated. It would add about a fifth to the series resistance of a unit's
inverted channel (about 3.5 Ω), against a fine branch whose Q is already near 250. The
coarse switches' routes are not represented either, since each switch node reaches its
cap through a via stack over the whole width of its switch.

Bank bias
---------

A string of three rppd resistors in ``tank.sp`` sets fbias at 0.7 vdd and cbias at
0.25 vdd from 0.5 mA, and each node has 1 pF of cap_cmim to vss. The string is
stiff on purpose. Behind fbias hang the gate nodes of every fine unit, about 10 pF in
all through their own bias resistors, and behind cbias the coarse switch nodes, about
3 pF. Each code step couples charge from the control lines and switch gates into these
nodes, and that charge leaves through the string, so the nodes settle with the
string's Thevenin resistance (500 Ω at fbias, 450 Ω at cbias) in about 5 ns. The
coarse switch nodes settle through their own resistors in about 4 ns.

Start-up
--------

Every tank run starts from its operating point with 0.2 mA flowing through the coil from a
bench source between the coil's inner nodes, which is removed at t = 0. This kick leaves
the tank at 3 to 5 mV differential, 0.4 to 0.8% of its settled amplitude, and the pair
then grows the oscillation by itself. On the bands in use the envelope reaches 90% of its
settled value 1.9 to 2.5 ns after the kick with the start boost, and 3.4 to 4.6 ns at the
reset trim alone. The source sits between the inner nodes so that its current does not
cross the coil's series resistance in the operating point, which would leave an offset on
the AC-coupled gates. Preset node voltages
(.ic) cannot start the tank either: without uic the coil shorts outp to outn in the
operating point, and a preset on the AC-coupled gates latches the pair and decays over tens
of nanoseconds.

Every bench above the tank takes the same line from ``bench.dco.start_lines``, with the
tank's instance path as its argument (``xpll.xtank`` in the loop bench), and the duty bench,
a plain deck, has the same 0.2 mA source between the same nodes. No bench keeps a shorter
start. The loop bench measures from 20 ns, which the bank's bias nodes set, so the kick
costs it no simulated time (document "Loop bench", section Presets). The duty bench reads
2 ns later than from its earlier 7 mA start and takes about half as long again (document
"Reference receiver, detector, bias and output buffer", section Benches). The kick is the
peak of the first half cycle, and a tank run whose kick exceeds 1% of its settled
amplitude stops the bench. 0.4 mA gave 1.6% on the lowest band at slow.

The start time is the time from the kick to the first point at which the envelope (the
peak of each half cycle of outp minus outn) reaches 90% of the settled amplitude,
interpolated on the envelope's logarithm between the two peaks either side. The dco bench
measures it on the bands for 4.9 and 5.1 GHz at fine code 128 (start_4p9_ns, start_5p1_ns,
and start_ns, the larger), in two tank runs of their own with the bias block's start pin as
in the product, driven by the amplitude detector (amp_det) from the tank's swing. The bias
block is enabled from the operating point, and the detector's en rises from 0 to vdd
between 50 and 80 ps, so that its latch is armed and the boost is on in the operating
point, where the bias settles. The boost then holds until the swing passes the detector's
target and start falls. vdev_start_v is the largest device voltage of the two start runs
ahead of the measured window, which holds the boosted swing, and vdev_max_v is the larger
of it and the settled figure. The start runs do not enter the fit.

=====================  =========  =========  =========  =========  =========
Figure                 tt         slow       fast       slow_cold  fast_hot
=====================  =========  =========  =========  =========  =========
start_4p9_ns           1.982      1.882      2.206      2.205      1.891
start_5p1_ns           1.797      1.678      2.018      2.010      1.674
start_band_ns          1.667      1.740      1.695      1.632      1.682
kick_pct               0.498      0.814      0.387      0.525      0.714
vdev_start_v           1.2800     1.2168     1.4187     1.4096     1.2109
vdev_max_v             1.2800     1.2168     1.4187     1.4096     1.2109
cpu_s                  417.7      405.5      439.5      256.0      246.3
=====================  =========  =========  =========  =========  =========

The columns tt, slow and fast are the dco bench in the CI run of commit 5871ae9 (extracted
bank, schematics of the rest), and slow_cold and fast_hot runs of ``signoff sim
mk/crossings.toml dco --corner CORNER`` by hand on commit 9089bc6 (schematic bank), each with
the three start runs (the bands for 4.9 and 5.1 GHz and the start band). kick_pct is the
largest kick of the bench's runs as a share of that run's settled amplitude. The largest
device voltage through the start is the pair's at fast and slow_cold, on the start band.

The boost halves the start. With the start pin tied low, the slower start, the same calls
on the earlier detector gave the figures below.

=====================  =========  =========  =========  =========  =========
Start pin tied low     tt         slow       fast       slow_cold  fast_hot
=====================  =========  =========  =========  =========  =========
start_4p9_ns           4.083      4.010      4.446      4.640      4.097
start_5p1_ns           3.622      3.412      3.993      4.145      3.454
kick_pct               0.498      0.814      0.366      0.493      0.714
vdev_start_v           1.2301     1.1621     1.2917     1.1689     1.1577
vdev_max_v             1.2301     1.1628     1.3869     1.3070     1.1628
cpu_s                  269.7      229.4      253.8      186.3      192.8
=====================  =========  =========  =========  =========  =========

With the detector the start runs settle 8% below the same bands with the pin tied low over
their window from 12 to 20 ns (0.740 against 0.806 V at tt on coarse 70, 0.633 against
0.689 V at slow on coarse 33, 0.927 against 1.008 V at fast on coarse 116), and their
frequency lies 0.03 to 0.08% lower, of which the detector's input capacitance takes a part.
The lower amplitude points to itail running low after the boost switches off, while the
bias block's mirror gate recovers from the step, and the window ends before that recovery.
Their start time is therefore taken against the lower amplitude. The fit's runs hold no
detector and are unaffected.

The slowest start of any run is on the lowest band at slow, 9.6 ns to 90% of its 0.43 V
(8.7 ns at fast_hot), and its envelope is within 0.1% of the settled value by 12 ns. Every
tank run therefore measures from 12 to 20 ns, 8 ns later than from the 56 mA preset that
the benches used before, which started the tank at about 1 V and settled it within 3 ns.
The bias nodes still drift slowly with either start, and in runs to 28 ns the frequency
from 12 to 20 ns lay 10 to 25 ppm below that from 20 to 28 ns at slow and fast_hot, the
lowest band included. The dco_noise bench moves its probe, kicks and pushing runs by the
same 8 ns.

At tt the kick start moved f_min_ghz by +0.05 MHz, f_max_ghz by +0.32 MHz, fine_step_khz by
+0.05 kHz, amplitude_v by -0.3 mV and vdev_max_v by -0.8 mV against the preset, and at slow
and fast the figures agree with the preset's runs under Coil skin effect against
temperature to the digits printed there. The dco bench took 224 CPU-seconds at tt with the
detector and 270 with the start pin tied low, against 124 with the preset (``signoff sim
signoff/pll.toml dco --corner tt`` on this branch before and after the change, machine
shared), because it runs six transients of 20 ns instead of four of 12 ns. It took up to
255 CPU-seconds at the other corners, against the architecture's 4 CPU-minutes.

The dco_noise bench took 5.9, 5.2 and 5.3 CPU-minutes at tt, slow and fast (``signoff sim
signoff/pll.toml dco_noise --corner CORNER``, same branch, machine shared), and its figures
moved against the preset's runs under Coil skin effect against temperature. At tt
pn_1mhz_dbc read -114.50 against -114.31 dBc/Hz (bias group -118.39 against -117.95), and at
slow -112.51 against -112.39 dBc/Hz. At
fast it read -115.23 against -114.10 dBc/Hz, because the pushing by the tail current, now
taken from 13 to 18 ns instead of 5 to 10 ns, fell from -3.62 to -3.18 MHz/mA and the tail
path's 1/f noise with it (tail group -119.54 against -118.61, flicker corner 2526 against
3616 kHz). The coil group and Leeson's estimate moved by 0.12 dB or less at every corner.

Start-up ratio
--------------

The DCO must start from noise, so the core's small-signal negative differential
conductance must be at least twice the loss conductance of the rest of the tank at every
corner (row startup_ratio). The product starts the DCO on the reset trim with the bias
block's start boost. While start is high, xm_tail_s adds 5 units to itail through
xm_sw_s, 12.75 units in all and 65% above the reset trim alone. The amplitude detector
lowers start once the oscillation is established, so the boost never holds the pair at
its settled amplitude.

The boost is sized at the slow corner, where the ratio is lowest. The pair's gm grows
more slowly than its current, and each added unit also lowers the tail node of dco_core
towards the saturation voltage of the tail mirror. At slow the tail node sits at
0.334 V against a saturation voltage of 0.309 V with 5 units and at 0.328 V against
0.318 V with 6 units. The switch xm_sw_s has eight 5 µm fingers, because a single wide
finger of the kit's PMOS drops more as it widens. With 5 units at slow a single finger
dropped 0.16 V at 16 µm, 0.17 V at 20 µm and 0.20 V at 30 µm, where xm_tail_s left
saturation, while eight fingers of 5 µm drop 0.07 V.

=============  ==========  ============  =========  ===================  ===================
Boost (units)  Switch      Ratio, slow   Band       Tail at slow (mA)    Tail node, vdsat (V)
=============  ==========  ============  =========  ===================  ===================
3.5            14 µm       2.055         27         12.49                0.343, 0.296
4.5            36 µm / 8   2.163         27         13.49                0.337, 0.305
5              40 µm / 8   2.220         26         13.97                0.334, 0.309
5.5            44 µm / 8   2.270         26         14.45                0.331, 0.314
6              48 µm / 8   2.319         26         14.91                0.328, 0.318
=============  ==========  ============  =========  ===================  ===================

The table is from the startup bench at slow with the extracted bank, one run a size. The
saturation voltage of the tail mirror's output device was read from a hand run of the
bench's core deck.

Startup bench
~~~~~~~~~~~~~

``bench/startup.py`` runs AC analyses about the operating point from 3.5 to 7.5 GHz in
10 MHz steps, each with a 1 V differential drive from two sources that hold outp and
outn at vdd. The differential admittance of each part is half the difference of the two
source currents.

The core run holds dco_core on the bias block, enabled at trim 00 with start high, and
then repeats the sweep with start low. The rest of the tank is the tank netlist without
its core. It holds the coil, the bank at one coarse code and fine 128 behind its code
buffers, and the next stages biased by the bias block, whose itail goes into 1 kΩ. The
band for 4.9 GHz is the coarse code whose resonance, where the imaginary part of the
sum of both admittances crosses zero, lies nearest 4.9 GHz. It is found by bisection
over codes 0 to 127, which takes 7 to 9 runs of the rest of the tank. The conductances
are read at 4.9 GHz.

================  ===================================================================
Figure            Meaning
================  ===================================================================
startup_ratio     -G_core / G_loss on the band for 4.9 GHz, start high
coarse_4g9        the band for 4.9 GHz at fine 128, start high
g_core_ms         real part of the core's differential admittance at 4.9 GHz
g_loss_ms         real part of the rest of the tank's admittance at 4.9 GHz
c_core_ff         differential capacitance of the core at 4.9 GHz
start_band        the coarse code that the sequencer starts on (``START_COARSE`` of the RTL)
start_band_ratio  the ratio on the start band at its own resonance
start_band_ghz    the resonance on the start band
reset_ratio       the ratio with start low, on the band for 4.9 GHz found with start low
tail_v, tail_ma   tail node and tail current of dco_core with start high
mirror_ratio      tail current over itail with start high (20 by finger count)
================  ===================================================================

Results
~~~~~~~

Schematics with the extracted bank. Each column is one run of
``signoff sim signoff/pll.toml startup --corner CORNER`` on the revision that sized the
boost to 5 units, with the start band at coarse 16.

==================  ========  ========  ========  ==============
Figure              tt        slow      fast      specification
==================  ========  ========  ========  ==============
startup_ratio       2.574     2.220     3.043     2 or more
coarse_4g9          61        26        106
g_core_ms           -17.17    -18.22    -15.91
g_loss_ms           6.670     8.208     5.229
c_core_ff           465.4     468.5     461.9
start_band          16        16        16
start_band_ratio    2.988     2.317     3.856
start_band_ghz      5.206     4.977     5.450
reset_ratio         1.889     1.655     2.211
tail_ma             12.92     13.97     12.12
tail_v              0.394     0.334     0.455
mirror_ratio        18.39     17.30     19.23
cpu_s               10.6      8.1       9.5
==================  ========  ========  ========  ==============

With start low the core gives -12.64, -13.63 and -11.58 mS at tt, slow and fast. On
the schematic bank (``--schematic``) and on coarse 69, 34 and 113, a hand run of the
bench's functions gives a ratio of 1.869, 1.630 and 2.197 with start low, with 6.76,
8.36 and 5.27 mS of loss, which are the figures of the document "Design review",
row T1, to their rounding. The small-signal resonance lies at 4.93, 4.94 and 4.92 GHz
on those codes, so the bench's own bands on the schematic bank are 73, 39 and 116.
The extracted bank moves every band down by about 10 codes.

On the extracted bank coarse 32 resonates at 4.860 GHz at slow, below 4.9 GHz, and the
highest code at or above 4.9 GHz there is coarse 26 (4.903 GHz). The product therefore
starts on coarse 16, 77 MHz above 4.9 GHz at slow.

Amplitude detector
------------------

While the bias block's start pin is high, 5 tail units add to itail, so that the tank
starts with a margin that the reset trim alone does not give at slow. Held on, the boost
would put the pair over its 1.5 V rating at fast. The amplitude detector
(``spice/amp_det.sp``) holds start high from the time en rises until the differential peak
amplitude of the tank passes its threshold (0.37 to 0.42 V from slow to fast), and then latches
start low until en falls. A 40 fF capacitor from start to itail in the bias block moves the
tail mirror to its reset level as start falls, so the boost ends at once.

Each tank node drives a 14 fF cap_cmim onto the gate of an NMOS source follower, biased
at 0.52 vdd through 50 kΩ of rhigh. About 0.78 of the swing reaches the gates. A gate
on the tank itself would see vdd + 0.9 V against the bulk at fast, and a PMOS rectifier
on the tank, with its source at vdd, conducts about 4 nA per micrometre of width at the
peak of the target amplitude (a DC sweep at tt). The two followers share one source
node (sr) with a 4 µA sink and 5 fF, so sr rides on the peaks of the coupled swing and
keeps up with an envelope that grows by e in 0.25 ns at fast. A replica of the same pair,
at the same current and with the same capacitance, sits on a tap of the same resistor
string 0.06 vdd higher and gives sref. At 2 µA each the followers are in weak inversion,
where the replica cancels their threshold voltage, and the threshold moves from 0.37 V at
slow to 0.42 V at fast with the comparator's offset.

A PMOS pair at 48 µA on short loads compares sr with sref and drives an NMOS gain stage
with a 12 µA load and an inverter (hit). A NOR latch, cleared while en is low, sets on hit,
drives start through an inverter and turns the comparator off, so the cell draws about
21 µA once released. The boost must be gone within about 0.5 ns of the tank passing the
threshold at fast, which sets these currents. Every current is mirrored from ibias_amp, the bias block's 50 µA unit, through
an NMOS diode, and the resistor string draws 10 µA from vdd.

While en is low the bias block is off. Three switches then pull sr low, cmp low and
out2 high. Without the first, the peak held on sr from the last run sets the latch as soon
as en rises again. The other two make the floating comparator read as no hit while
ibias_amp comes up, which takes about 0.5 µs after en rises.

::

   outp -||- xp -> follower --+
   outn -||- xn -> follower --+-> sr ---+
   vref ---------> 2 followers -> sref -+-> comparator -> gain stage -> hit -> latch -> start
                                                                               ^
   en, low clears -------------------------------------------------------------+

===========  =========  ==================================================================
Pin          Direction  Function
===========  =========  ==================================================================
outp, outn   in         tank nodes, AC-coupled, 4.6 fF of load each
en           in         the bias block's enable, low clears the latch and sets start
ibias        in         50 µA unit from the bias block (ibias_amp), sourced from vdd
start        out        high until the amplitude passes the threshold, to the bias block
vdd, vss     supply
===========  =========  ==================================================================

Threshold
~~~~~~~~~

The threshold lies below the settled amplitude at the reset trim on the logic's reset
band (coarse 64) at every corner, and the release comes once the oscillation is well
established. These amplitudes come from hand runs of the dco bench's tank deck
(``bench.dco.tank_deck``, coarse 64, fine 128, schematic tank with the extracted bank) with
the bias block's start tied low and the bench's start current, over 4 to 12 ns.

==========================================  ========  ========  ========
Differential peak amplitude (V)             tt        slow      fast
==========================================  ========  ========  ========
settled, reset trim, coarse 64              0.825     0.590     1.145
detector threshold (cell bench)              0.396     0.373     0.423
threshold as a share of settled              48%       63%       37%
==========================================  ========  ========  ========

Bench
~~~~~

``bench/amp_det.sp`` runs one transient of the cell with the bias block enabled from
the operating point, because the bias block takes about 0.5 µs to settle. The tank nodes
carry a 5 GHz sine about vdd, whose differential peak amplitude ramps from 0 to 1.2 V
between 25 and 65 ns. The detector's en rises at 5 ns, falls at 75 ns with the swing
still at 1.2 V, and rises again at 90 ns with no swing, and at 110 ns the swing steps
from 0 to 1.0 V. threshold_v is the ramp's amplitude when start falls, which includes the
detector's delay at 30 mV/ns. release_delay_ns is the time from the step to the fall of
start. start_rearm_v is start with en low and the swing at 1.2 V, and
start_idle_min_v the lowest start from 91 to 110 ns. supply_ua is the cell's current from
vdd without the unit, input_cap_ff the load on each tank node from the quadrature part of
its current at 1.2 V, and vdev_max_v the largest voltage across two terminals of a MOSFET
of the cell, taken as the spread of the cell's nodes at each time step and, for the two
followers, from their own gate voltages. No row reads the bench.

Each column is one run of ``signoff sim signoff/pll.toml amp_det --corner CORNER`` by hand
on the revision that made the release faster, schematic, without mismatch.

=====================  ========  ========  ========
Figure                 tt        slow      fast
=====================  ========  ========  ========
threshold_v            0.396     0.373     0.423
release_delay_ns       0.70      0.77      0.64
start_armed_min_v      1.20      1.14      1.26
start_rearm_v          1.20      1.14      1.26
start_idle_min_v       1.20      1.14      1.26
supply_ua              63.2      65.9      63.2
ibias_ua               50.8      58.7      45.6
input_cap_ff           4.58      4.65      4.48
vdev_max_v             1.31      1.25      1.36
vcap_max_v             0.81      0.75      0.86
=====================  ========  ========  ========

supply_ua is the armed figure, and the comparator draws none once the latch is set.

Two hand runs of the bench's deck at tt and fast on the earlier detector (commit fc94460), with the bias block's en tied to the
detector's en and stepped at 5 ns, the swing held at zero for 600 ns and then ramped
as above, kept start high throughout the bias block's start-up, with sref at least
30 mV above sr, and released at 0.416 and 0.421 V.

Start of the tank with the boost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same tank deck, with the bias block enabled and its start pin on the detector, the
detector's en stepped from 0 to vdd at 50 ps and the coil preset to 0.5 mA in place of
the bench's start current, was run by hand for 30 ns at each corner (coarse 64, fine 128),
on the earlier detector and a boost of 3.5 units. The dco bench's start runs on the start band
and the bands for 4.9 and 5.1 GHz hold the product's detector and boost (Start-up).

==============================================  ========  ========  ========
Tank start with the detector                    tt        slow      fast
==============================================  ========  ========  ========
start falls (ns)                                2.81      3.56      2.41
largest amplitude, boost on (V)                 1.112     0.873     1.346
largest tank device voltage, whole run (V)      1.244     1.172     1.383
amplitude, 25 to 30 ns (V)                      0.761     0.541     1.072
==============================================  ========  ========  ========

The tank grows from the preset to 0.75 V at tt within 2 ns, and the detector releases
about 1.5 ns after the swing passes its threshold, so the boost is on for about 3 ns.
The amplitude 25 to 30 ns after start lies 6 to 8% below
the runs with start tied low, because switching the boost off moves the bias block's
pgate by 11 mV at tt, and in a 150 ns run at tt the reference had not recovered by the
end. itail is 0.397 mA at 28 ns against 0.429 mA with start tied low.

In the loop the detector shares en with the bias block, which comes up over about
0.5 µs, so the tank starts on the boost while the reference is still low and the detector
releases it early. Hand runs of ``spice/pll.sp`` for 500 ns (en stepped at 50 ps, codes
held at coarse 64 and fine 128, reference input held low, coil preset to 0.5 mA,
schematic) show this at both corners run.

==============================================  ========  ========
Loop netlist, en stepped at 50 ps               tt        slow
==============================================  ========  ========
start falls (ns)                                50.9      212.7
amplitude before the fall (V)                   0.43      0.40
least amplitude after the fall (V)              0.21      0.066
amplitude at 480 ns (V)                         0.76      0.48
==============================================  ========  ========

At slow the tank came within 66 mV of stopping after the release and recovered only
as the reference rose, so the boost gives no start-up margin while the bias block is
still settling. A faster bias start-up, or an en for the detector that follows the bias
block's settling, would keep the boost on until the tail current is at its reset level.
Benches that hold en high from the operating point find the latch released (start low)
at tt, slow and fast. ``.ic v(xamp.q)=0 v(xamp.qb)=vdd`` arms it, which in a hand run at tt
gave the same release at 2.82 ns as a stepped en.

Start drift
-----------

The drift bench (``bench/drift.py``, ``make drift``) runs the DCO open loop for 400 ns
at tt, coarse 63 and fine 128, with itail, ibias_div, ibias_c2c, ibias_buf and vbias
from the bias block (enabled, reset trim 00), and with cml_div2, cml2cmos, tspc_div2,
div8 and cml_buf as in the loop. Its codes start at 0 in the operating point and step
to their levels 20 ps after start, as the logic's outputs do in the loop bench. It
prints the frequency, amplitude and bias node means in 20 ns windows, and the drift is
the spread of the window frequencies from 60 ns to the end. One fine LSB is taken as
120 kHz.

====================================  ==============  ==============  ==============
Figure (drift bench, tt, schematic)   earlier bias    10 units        reset trim
====================================  ==============  ==============  ==============
20 to 40 ns, from the last window     986 kHz         -0.3 kHz        -70.3 kHz
drift after 60 ns                     1148 kHz        17.6 kHz        9.6 kHz
drift after 60 ns (fine LSB)          9.6             0.15            0.08
amplitude, 20 to 40 ns                1.018 V         1.071 V         0.835 V
amplitude, 380 to 400 ns              1.068 V         1.072 V         0.836 V
====================================  ==============  ==============  ==============

The earlier bias is the first bank bias, a 91 kΩ rhigh string (13 µA) and 100 kΩ on
every coarse switch node, run once by hand with a header written like signoff's.
In that run the code step lifted fbias to 1.18 V and cbias to 0.40 V within the first
40 ns, and they decayed with a time constant near 200 ns, because about 10 pF of
varactor gate nodes discharged through the string's 21 kΩ. At 400 ns fbias was still
at 0.90 V and the frequency still falling, so 1148 kHz understates the drift. This is
the drift that the whole loop showed.

The last two columns have the present bank bias. The first of them ran with itail at
10 units (the trim's earlier code 00), where the largest window offset from 20 ns on was
-44.7 kHz (0.4 LSB, 40 to 60 ns) and the run took 25 CPU-minutes. At the reset trim
(7.75 units) the largest offset from 20 ns on is -70.3 kHz (0.6 LSB, 20 to 40 ns), fbias
and cbias are within 0.3 mV of their final values from 40 ns, and the run took 20
CPU-minutes (``signoff sim signoff/pll.toml drift --corner tt``).

From the kick of section Start-up the same call on this branch before merge gave a largest
window offset of -111.4 kHz from 20 to 40 ns, a drift after 60 ns of 10.9 kHz (0.09 LSB) and
an amplitude of 0.823 V from 20 ns to the end, in 15.6 CPU-minutes. The first window holds
the tank's start, and the bench reads nothing from it. The reset trim column was run on an
earlier revision of the coil and the bias block, so the kick's share of the larger offset
at 20 to 40 ns is not known.

Three hand runs with the earlier bias found the slow node. Each ran 200 ns at tt,
coarse 63 and fine 128, with the codes at their levels in the operating point: the
dco bench's deck with its stand-in bias, the same with itail from the bias block, and
the bias block for every output with the divider chain behind cml_div2. All three
settled within 60 ns to 15 kHz, and pgate and itail of the bias block, the gate bias of
dco_core, vbias and the AC-coupled inputs of cml_div2 and cml_buf moved by 1 mV or
less after 20 ns. The dco bench's deck with the codes stepped from 0, as above, drifted
like the whole loop, so the code step alone moves fbias, cbias and the coarse switch
nodes.

dco bench
---------

``bench/dco.py`` runs six transients of the tank with its code buffers (sg13g2_buf_2)
and the bias block, enabled at its reset trim, which drives tail_ref and biases the
next stages. The tank drives the schematics of cml_div2 and cml_buf, and cml_div2
drives cml2cmos, so that ibias_div, ibias_c2c, ibias_buf and vbias all carry their
loads. cml2cmos's output carries 6 fF for tspc_div2 and its wire, and the buffer
output 50 fF a side for the serializer, both estimates.
Every run uses trap integration, the same TMAX of 3.3 ps (53 steps a cycle at 5.7 GHz)
and the same kick (Start-up), and measures from 12 to 20 ns.

The runs give f_min_ghz (coarse 127, fine 0), f_max_ghz (coarse 0, fine 255) and a
run near 5 GHz. A second run of the bank alone then measures the capacitance that each
coarse bit adds, under a sine of the tank's swing, and that each fine unit removes, in
a small-signal run. The fine units see only a fifth of the swing, and a small-signal
run resolves an LSB exactly. 1/(2πf)\ :sup:`2` is fitted as a quadratic in the bank
capacitance through the three transients. A fourth transient at the band that the fit
picks for 5.000 GHz checks the fit (model_error_khz). The last two transients, on the
bands for 4.9 and 5.1 GHz, measure the start and do not enter the fit.

From the fit the bench takes overlap_pct, the least overlap of adjacent coarse bands
as a share of the lower band, over every band that reaches 4.9 to 5.1 GHz, and
fine_step_khz, the largest step between adjacent fine codes, every unit boundary
included, on the same bands. amplitude_v is the differential peak of the run at
5 GHz. vdev_max_v is the largest absolute Vgs, Vgd, Vds or Vgb of any MOSFET in the
tank over the measured window of every run and over the start of the two start runs.

Results
-------

Coil and dco_core schematics with the extracted bank (fingers joined), and the bias
block at its reset trim. Each column is one run of ``signoff sim signoff/pll.toml dco
--corner CORNER`` on the revision that drew the bank. The schematic bank's figures
before the drawing follow in brackets.

======================  =================  =================  =================  =================
Figure                  tt                 slow               fast               specification
======================  =================  =================  =================  =================
f_min_ghz               4.561 (4.560)      4.303 (4.294)      4.832 (4.837)      4.9 or less
f_max_ghz               5.420 (5.486)      5.179 (5.235)      5.629 (5.710)      5.1 or more
overlap_pct             74.8 (75.3)        74.4 (76.0)        74.8 (74.2)        30 or more
fine_step_khz           120.5 (126.1)      145.6 (159.0)      100.4 (101.2)      200 or less
amplitude_v             0.855 (0.851)      0.718 (0.706)      1.088 (1.087)
vdev_max_v              1.231 (1.241)      1.162 (1.161)      1.415 (1.409)      1.5 (kit rating)
model_error_khz         -3.9 (-0.1)        154.7 (55.6)       -533.4 (26.8)
cpu_s                   187 (131)          170 (147)          213 (133)          240 (budget)
======================  =================  =================  =================  =================

These runs applied TC1 to the coil's whole resistance and started every tank from the
56 mA preset. The figures with its present split are under Coil skin effect against
temperature, and the figures and run time with the kick start under Start-up.

The extraction lowered the top of the range by about 1.5% and the fixed cap was cut by
31 fF to bring it back (document "Design failures", section "Bank layout"). The fine step
fell by 1 to 8%, because the wiring capacitance on each gate node takes a share of the
swing that reaches the varactor. model_error_khz, the fit's miss at its 5 GHz band, grew
to half a megahertz at fast. That is the fit's absolute miss at one band, 0.01% of the
frequency, while the fine step and the overlap follow from the fit's slope, which such
an offset hardly moves.

On the schematic bank the largest device voltage at fast was the drain-source voltage of
the pair on the highest band (coarse 0, fine 255, 1.38 V amplitude). At 5 GHz it is 1.285 V, the gate
to bulk of the coarse MSB switch. The smallest amplitude, 0.40 V at slow on the lowest
band (coarse 127), lies outside the bands that reach 4.9 to 5.1 GHz. The runs at the
crossings of the ranges are kept in the document "Crossings of the ranges".

.. figure:: img/tuning_corners.png

   Bands of the fit and the four tank transients at tt, slow and fast, dco bench, extracted
   bank, CI run of commit 5871ae9 (``make plots``).

Bank bench
----------

``bench/bank.py`` measures the bank alone for the row bank_fine_step of
``signoff/bank.toml``, which limits the largest differential capacitance step between
adjacent fine codes to 131 aF on the extracted bank. The bank is held at the tank's bias:
outp, outn, finep and finen at vdd, fbias at 0.7 vdd, cbias at 0.25 vdd and the coarse
code at 64. The control pins sit at 0 or vdd as the logic drives them, so fine code k
turns on the first ⌊k / 16⌋ units of fine_t and sets fine_b to k mod 16.

One ngspice run steps through every fine code from 0 to 255. For each code the control
block alters the fine pins and runs an AC analysis at 5 GHz about the code's own operating
point. finep and outp carry 0.5 V and finen and outn the same in antiphase, as the 1 Ω
feed gives them in the tank. The capacitance is the imaginary part of the differential
current, half of i(finep) − i(finen), over ω and the 1 V differential drive, and each
code's value is printed to the log as cap_NNN. A code that is missing, printed twice or
unreadable, and a capacitance that is not finite or not positive, fail the bench.
fine_step_af is the largest \|C(k+1) − C(k)\|, fine_step_code the lower code of that
pair, fine_range_ff is C(0) − C(255), and fine_reversals counts the codes after which the
capacitance does not fall (the bench lists them in a comment). Every code's capacitance
is written to bank_caps.csv in the run's folder. The bench probes the bank's ports only,
so the flat extracted netlist runs unchanged.

Small signal and the tank's swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tank swings finep and finen by 0.72 to 1.09 V differential, but the series caps pass
only part of it to the varactor gates. In an AC run at tt (extracted bank, coarse 64, run
by hand with signoff's header), the gate node of the first unary unit carried 18% of
finep's voltage with its control pin low (channel inverted) and 24% with it high
(depleted), so no gate moves by more than about 130 mV peak at fast.

Until this revision the bench ran one transient for each code under a 5 GHz sine of the
dco bench's amplitude_v (0.855, 0.718 and 1.088 V differential peak at tt, slow and fast),
four cycles at a largest step of 1.1 ps, and took the cosine part of the differential
current over the last two cycles. Both benches were run on the same extracted netlist at
every corner: the transient bench on this branch before the change (commit 0c5755a), the
AC bench on this branch before merge, each with ``signoff sim signoff/bank.toml bank
--corner CORNER``.

==========================================  ===============  ===============  ===============
Figure, extracted bank                      tt               slow             fast
==========================================  ===============  ===============  ===============
fine_step_af, transient (code)              75.80 (254)      81.81 (142)      68.81 (222)
fine_step_af, AC (code)                     75.80 (142)      81.89 (158)      68.75 (206)
AC less transient, every step (aF)          -0.02 to 0.07    -0.01 to 0.11    -0.12 to 0.20
mean step, transient and AC (aF)            72.08, 72.11     79.42, 79.48     63.83, 63.85
fine_range_ff, transient and AC             18.379, 18.388   20.251, 20.268   16.278, 16.281
C at fine 0, transient and AC (fF)          278.11, 278.09   294.51, 294.50   260.34, 260.32
swing's share of each code's C (aF)         14 to 22         7 to 25          17 to 20
cpu_s, transient and AC                     1600, 14.6       1569, 17.3       1268, 28.0
==========================================  ===============  ===============  ===============

The swing adds 7 to 25 aF to the capacitance of every code (under 0.01%), and nearly the
same to neighbouring codes, so it drops out of the steps. At tt and slow the difference
between the benches follows a step's place in the binary count, the same in every block
of 16 codes within 0.05 aF: the AC steps are up to 0.11 aF (0.14%) larger inside the count
and 0.005 to 0.02 aF smaller at a unit boundary. At fast the difference scatters with no
such pattern, and the transient's own repeated steps scatter as much (its tied largest
steps spread over 0.2 aF at fast and 0.05 aF at tt, the AC bench's over 0.001 aF), so
most of it is the transient's time-step error. Every step of the AC bench lies within
0.20 aF (0.3%) of the transient's, and the largest step within 0.08 aF, above it at slow
and below it at fast. The AC bench therefore stands in for the bank under the tank's
swing, with more than 49 aF of margin to the limit at every corner.

Both benches find the same largest steps, fine_b0 turning on beside fine_b1 and fine_b2
at every code k from 118 on with k mod 8 = 6, so fine_step_code names one of them and can
move from one run to the next. With the machine shared, the transient bench took 21 to 27
CPU-minutes a corner here (666 to 681 s in the CI run of commit f691f26), the AC bench 15
to 28 CPU-seconds, and each whole ``signoff sim`` of the AC bench 24 to 42 CPU-seconds.

Results
~~~~~~~

Each column is the AC bench's run above (extracted bank, fingers joined), and the
schematic bank's figures follow in brackets (``signoff sim signoff/bank.toml bank
--corner CORNER --schematic``, this branch before merge).

======================  ===============  ===============  ===============  =================
Figure                  tt               slow             fast             specification
======================  ===============  ===============  ===============  =================
fine_step_af            75.80 (79.11)    81.89 (92.97)    68.75 (66.73)    131 or less
fine_step_code          142 (31)         158 (31)         206 (0)
fine_range_ff           18.388 (19.642)  20.268 (22.353)  16.281 (16.825)
C at fine 0 (fF)        278.09 (262.95)  294.50 (282.13)  260.32 (242.52)
fine_reversals          0 (0)            0 (0)            0 (0)
cpu_s                   14.6 (16.7)      17.3 (17.8)      28.0 (13.4)
======================  ===============  ===============  ===============  =================

One whole ``signoff run signoff/bank.toml`` on this branch before merge passed DRC, LVS,
the extraction check and the row at every corner with the same figures (23.9, 26.5 and
23.3 CPU-seconds of the AC bench), and caught the layout fault, in 1.6 minutes of wall
time.

The extraction adds about 15 fF of wiring between finep and finen and takes 3 to 9% off
the fine range, because each gate node's wiring capacitance to vss and to its control
line shares the swing with the varactor. It also moves the unit boundaries: every
boundary step is about 0.8 of the mean step (56.9 to 58.9 aF at tt against 72.1 aF,
44.1 to 46.1 against 63.9 at fast), and the largest steps fall inside the binary count.
The binary units therefore weigh more against the unary ones than on the schematic, and
the loop sees a differential nonlinearity of -0.2 LSB at each boundary.

On the schematic bank, at tt and slow the largest step falls on a unit boundary (codes
15 to 16, 31 to 32 and so on), and the fifteen boundaries agree within 0.01 aF, so
fine_step_code names one of them. At fast the boundaries give the smallest steps
(64.2 aF), and the largest is fine_b0 turning on from an even code, which the 128 even
codes repeat within 0.01 aF.

A step ΔC moves the tank by f ΔC / 2C, which grows as f\ :sup:`3` with a given coil.
At slow, 92.97 aF (schematic) in the 1.64 pF tank is 142 kHz at 5 GHz, and the dco
bench's 159.0 kHz on the schematic bank falls on the highest band in use, near 5.2 GHz.
The same reading puts the dco bench's step at about 5.12 GHz at tt and 5.09 GHz at fast.

Leeson budget
-------------

The pair switches fully, so the amplitude is (2/π) · I · Rp, and Rp follows from the
measured amplitude at 5 GHz. The estimate uses F = 3 and the signal power A²/2Rp.
It is an estimate, and the phase noise row is judged on the dco_noise bench.

==========================  ========  ========  ========
At 5 GHz, 1 MHz offset      tt        slow      fast
==========================  ========  ========  ========
Tail current (mA)           8.58      9.88      7.69
Amplitude (V)               0.858     0.714     1.102
Rp (Ω)                      157       113       225
Tank Q                      8.35      5.86      12.22
Leeson estimate (dBc/Hz)    -120.22   -115.97   -125.17
==========================  ========  ========  ========

The table is from the dco_noise bench (coarse 55, 21 and 91 at fine 128, extracted bank) in
the release run of commit 23acd18 (``signoff run signoff/pll.toml --release``).

The tail current is twenty times itail from the bias bench. The coil takes most of the
loss. At tt the coil alone has Q = 10 and the tank 8.35, so the bank, the pair and the
next stages together hold Q near 50.

Phase noise
-----------

The dco_noise bench (``bench/dco_noise.py``) estimates the phase noise of the tank from its
impulse sensitivity function (ISF) and the noise of its devices, after "A General Theory of
Phase Noise in Electrical Oscillators" (Hajimiri and Lee). ngspice has no periodic noise
analysis and its devices are silent in transient, so every figure in this section is an
estimate from simulated sensitivities and device noise.

The tank runs as on the dco bench, with the bias block at its reset trim, the next stages
and the code buffers. A first run at coarse 63 and fine 128 gives the frequency, and the
coarse code for 5.0 GHz follows from 0.29% of 1/f\ :sup:`2` a code. All further runs use
that code and fine 128.

ISF
~~~

One transient at the 5 GHz code runs on a 0.997 ps step (200 steps a cycle). From the
opening of the dco bench's window (12 ns after the start kick, section Start-up),
24 charge kicks of 10 fC and then 4 of 20 fC are injected into outp and drawn from outn,
each a triangle 4 ps wide, 3.382 periods apart, so that their phases walk evenly over the
cycle. A kick at the voltage peak moves the amplitude, which recovers in about 0.7 ns, and
the phase keeps moving for about 3 ns (AM to PM), longer than the kick spacing. The zero
crossings of outp - outn from 1 ns before the first kick are therefore fitted at once with
a period, a slow drift and, for each kick, a step and a late part that grows with the
recovery time, which the fit also finds. The whole shift over the charge is the ISF at the
kick's phase, with phase 0 at the rising crossing of outp - outn. A sixth-order Fourier
series is fitted to the 10 fC kicks, and the 20 fC kicks check linearity against it.

Runs with three kicks 4 ns apart, each read against an unkicked run of the same tank, gave
the same late part within 2% of the ISF's cosine term at tt and at fast.

Noise at the bias points
~~~~~~~~~~~~~~~~~~~~~~~~

Sixteen instants of the last settled cycle before the first kick are frozen. outp, outn
and the pair's two gates are held at their instant voltages through 1 H, which sets the
operating point and is open at every noise frequency. At each point .noise runs with the
default sparse solver at the oscillation frequency and at 1 MHz, with a 1 A test current
into outp and out of outn as its input, so that each device's output noise over the gain
is its noise current across the tank. The white density of a device is taken at the
oscillation frequency, its 1/f part at 1 MHz as its total less its thermal parts. The
1/f density falls with a slope of 1.00 from 100 kHz to 1 MHz at every corner.

A device's 1/f noise counts with its sign over the cycle. An AC test current at each device
of dco_core (pair, tail, gate bias resistors) gives the sign of its transfer at every
point, and a resistor's noise also takes the direction of its current.
Devices with negligible 1/f noise (bank, next stages) are bounded with the magnitude of the
ISF.

The tail current reaches the phase through the tail node as well as through the tank, so
a differential kick does not see all of its effect. The 1/f noise of the tail path (tail
device, mirror reference and bias block) is therefore referred to the tail current, at the
points where the pair is switched over, and weighed with the pushing of two more tank runs
with 2% of the tail current drawn from or fed into the tail node.

Estimate
~~~~~~~~

With h the ISF, S the white density and a the signed 1/f amplitude at 1 MHz of a device,
and K the pushing for the tail path,

.. math:: L(f) = \sum \frac{\overline{h^2 S}}{2 (2 \pi f)^2}
   + \sum \frac{\overline{h a}^{\,2}}{2 (2 \pi f)^2} \frac{1\ \mathrm{MHz}}{f}
   + \sum_{\mathrm{tail\ path}} \frac{K^2 a_t^2}{2 (2 \pi f)^2} \frac{1\ \mathrm{MHz}}{f}

where the bar is the mean over the cycle and a\ :sub:`t` the device's 1/f amplitude in the
tail current. Devices add in power within a group:

==========  ==========================================================================
Group       Devices
==========  ==========================================================================
tail        tail device and mirror reference of dco_core
pair        cross-coupled pair
coil        series resistance of the coil
bank        coarse switches and their bias resistors, gate and well resistors, code buffers
varactor    fine units
bias        bias block, gate bias of dco_core, bank bias string
load        cml_div2, cml2cmos and cml_buf
==========  ==========================================================================

Leeson's estimate is printed beside the total, with F = 3, the measured amplitude, Rp =
πA/(2I) and I twenty times the itail current measured at the bias block's output.

The nodes behind series capacitors (varactor gates, coarse switch nodes) and the next
stages' inputs stay at their DC bias in the noise runs. The white density at the
oscillation frequency stands for every harmonic that folds.

``bench.dco_noise.measure(corner, workdir)`` runs the bench at one corner and returns its
result, whose ``noise`` gives L(f) (``noise.dbc(offsets)``) and the coefficients of the
1/f\ :sup:`2` and 1/f\ :sup:`3` parts (``noise.coefficients()``).
``bench.dco_noise.phase_noise(corner, workdir, offsets)`` returns L(f) over offsets from
10 kHz to 80 MHz with the same coefficients.

Results
~~~~~~~

Extracted bank (fingers joined). Each column is one run of
``signoff sim signoff/pll.toml dco_noise --corner CORNER`` on the revision that drew
the bank, at 1 MHz offset.

======================================  ========  ========  ========  =================
Figure                                  tt        slow      fast      specification
======================================  ========  ========  ========  =================
coarse code (fine 128)                  55        21        91
frequency (GHz)                         4.998     4.990     5.038
amplitude (V, differential)             0.858     0.714     1.102
tail current (mA)                       8.58      9.88      7.69
ISF cosine term (rad/pC)                0.731     0.924     0.533
ISF sine term, AM to PM (rad/pC)        0.105     0.138     -0.089
pushing by the tail (MHz/mA)            2.65      3.23      -5.33
pn_tail_dbc                             -119.55   -117.61   -115.63
pn_pair_dbc                             -122.08   -118.33   -126.85
pn_coil_dbc                             -125.20   -120.89   -130.51
pn_bank_dbc                             -133.09   -130.73   -137.02
pn_varactor_dbc                         -139.14   -135.63   -143.43
pn_bias_dbc                             -117.96   -116.62   -113.60
pn_load_dbc                             -140.47   -138.20   -144.01
pn_1mhz_dbc                             -114.32   -111.99   -111.30   -106 or less
flicker_corner_khz                      1068      823       8166
leeson_1mhz_dbc                         -120.22   -115.97   -125.17
cpu_min                                 6.98      5.68      6.07      5 (budget)
======================================  ========  ========  ========  =================

These runs applied TC1 to the coil's whole resistance (see Coil skin effect against
temperature for the present coil). On the schematic bank the same bench gave -114.02,
-111.83 and -112.69 dBc/Hz (CI run of
the revision before the drawing). The extraction moves the total by 0.3, 0.2 and
-1.4 dB. At fast the band for 5 GHz moved from coarse 96 to 91, the amplitude rose
slightly, and the tail path's 1/f noise, which sets the total there, rose with the
pushing (-5.33 against -4.43 MHz/mA).

.. figure:: img/phase_noise_tt.png

   Phase noise by group against offset, dco_noise bench at tt, extracted bank, CI run of
   commit 5871ae9 (``make plots``).

The ISF's fit residual was 0.7 to 2.0% of its rms, and the 20 fC kicks lay within 0.6
to 3.8% of the fit. The row is met at every corner. The bench takes about 5 CPU-minutes a
corner, and the same runs have varied by 10% with the machine's load.

The estimate lies 6 to 13 dB above Leeson's. The passive groups alone (coil, bank,
varactor, load) fall within about 1 dB of Leeson with F = 1, which checks the ISF and the
referral of the tank's own noise. The rest is 1/f noise of the tail path, which Leeson's
formula leaves out. The bias block's constant-gm core reaches the tail through itail's
mirror (8.5 times by width) and the 1:20 tail mirror, about 170 times in current, and the
tail current pushes the frequency. The flicker corner lies near 1 MHz at tt and slow and
at 8.2 MHz at fast, where the amplitude is 1.1 V and the sign of the AM-to-PM term turns.

With the bias block's core and mirrors at 1 µm length the bench gave -110.33, -108.14 and
-104.40 dBc/Hz at tt, slow and fast, with the bias group at -111.5, -109.7 and -105.0, and
the row missed at fast. Every device on pgate and ngate now has twice the length and twice
the width (four times the area, the same W/L), which lowers the core's 1/f noise in the
tail current. The reset itail moved by -0.1% at tt, +3.7% at slow and -4.3% at fast
(bias bench). The table above is from the longer devices.

Coil skin effect against temperature
------------------------------------

With the coil's temperature coefficient on its DC part alone (section Coil), the coil
loses about 3% less at 105 °C and 4% more at -40 °C than with TC1 on its whole
resistance. Each column below is one run of ``signoff sim signoff/pll.toml dco --corner
CORNER`` and one of ``signoff sim signoff/pll.toml dco_noise --corner CORNER`` on this
branch before merge (coil and dco_core schematics, extracted bank, bias block at its
reset trim). The CI figures in brackets are those of the tables above, with TC1 on the
whole resistance.

=====================  ===============  ===============  ===============  ===========
Figure                 tt               slow             fast             limit
=====================  ===============  ===============  ===============  ===========
pn_1mhz_dbc            -114.31          -112.39          -114.10          -106
(CI)                   (-114.32)        (-111.99)        (-111.30)
leeson_1mhz_dbc        -120.22          -116.40          -124.80
pn_tail_dbc            -119.55          -117.96          -118.61
pn_bias_dbc            -117.95          -117.00          -116.65
pn_coil_dbc            -125.20          -121.35          -130.15
pushing (MHz/mA)       2.65             3.07             -3.62
flicker_corner_khz     1068             809              3616
f_min_ghz              4.561            4.307            4.831            4.9
(CI)                   (4.561)          (4.303)          (4.832)
f_max_ghz              5.420            5.183            5.633            5.1
(CI)                   (5.420)          (5.179)          (5.628)
fine_step_khz          120.5            144.7            101.1            200
(CI)                   (120.5)          (145.6)          (100.4)
amplitude_v            0.855            0.739            1.056
vdev_max_v             1.231            1.163            1.387            1.5
(CI)                   (1.231)          (1.162)          (1.415)
cpu_min, dco           5.0              5.6              4.7
cpu_min, dco_noise     14.64            10.78            10.24
=====================  ===============  ===============  ===============  ===========

At tt the coil is unchanged, and the runs repeat the CI figures within 0.01 dB. At slow
(105 °C) the coil's lower loss lifts the amplitude by 3% and the phase noise improves by
0.4 dB. At fast (-40 °C) the higher loss lowers the amplitude from 1.088 to 1.056 V, which
takes 28 mV off the largest device voltage and brings the pushing by the tail current from
-5.33 to -3.62 MHz/mA. The tail path's 1/f noise, which sets the total there, falls with
it, and the phase noise improves by 2.8 dB, with the flicker corner at 3.6 MHz instead of
8.2 MHz. Every row that the two benches feed is still met. The ISF's fit residual was
0.6 to 2.0% of its rms, and the 20 fC kicks lay 1.2 to 3.8% off the fit. The CPU times
were taken with the machine shared by other runs.

The model bench fits its DCO to the dco bench at each corner. Its figures and the loop's
elsewhere in these documents were made with TC1 on the whole resistance and were not
run again.

Striped coil
------------

``spice/coil_striped.sp`` holds a second model of the coil, subcircuit coil_striped, with
the ports, inductance and corner parameters of ``coil``. Its TopMetal2 trace is split
lengthwise into two stripes with a gap between them, so that at 5 GHz the current flows
along four side faces instead of two. The model follows the striped inductor of "A Study
of LC Resonators for Low-Phase-Noise Voltage-Controlled Oscillators in Quasi-Millimeter
and Millimeter Wave", Ch. 4-2 and 4-3 (equations 4-2 to 4-17) and Ch. 4-4, and of "A Study of
Low-Phase Noise Voltage-Controlled Oscillators beyond Quasi-millimeter Wave", Sec. 4(2)
(skin effect, equations 5 to 7, and striped inductor, equations 11 to 17). By Ch. 1.3 of
the thesis the coil sets the tank Q wherever the capacitors' Q is much higher, which is
the case here (coil 10, the rest of the tank about 48 at tt). ``bbpll/coil.py`` does the
working below, and ``tests/test_coil.py`` checks it.

Model
~~~~~

The product model gives no geometry, so the plain outline is taken as the one circular
turn of TopMetal2 that has both of its figures, 0.6 nH and 1.885 Ω at 5 GHz and 27 °C.
The inductance is that of a loop with the trace's geometric mean radius,
0.2235 (W + T), and the resistance is the skin-effect form of equation 4-8 (first line)
with the effective thickness and width of equations 4-6 and 4-7.

==========================================  ==========================================
Kit figure                                  Source
==========================================  ==========================================
TopMetal2 thickness 3.0 µm                  ``libs.tech/parasitics/itf/sg13g2_typ.itf``,
                                            and the 3.0 µm height in
                                            ``libs.tech/klayout/tech/d25/sg13g2_beol.lyd25``
sheet resistance 11 mΩ/sq                   ``sg13g2_typ.itf`` (Magic's
                                            ``ihp-sg13g2-extract.tech`` gives 11, with 7
                                            and 14.5 at its corners)
ρ = 3.3 µΩ·cm at 27 °C                      sheet resistance times thickness
TC1 3800 ppm/K                              SG13G2 Process Specification, Sec. 2.13
minimum width and space 2.0 µm              ``sg13g2_typ.itf``
to substrate 3.233 aF/µm² and 31.175 aF/µm  ``libs.tech/magic/ihp-sg13g2-extract.tech``
==========================================  ==========================================

The plain outline is a trace 5.51 µm wide on a loop of 114.3 µm radius (718 µm long),
with 1.434 Ω at DC. At 5 GHz the skin depth is 1.29 µm, so the 3.0 µm metal is 2.3 skin
depths thick and the trace 4.3 wide. Both faces' skins already reach most of the
thickness, and the skin effect adds only 31% to the DC resistance.

TopMetal2's minimum width allows two stripes of 2.76 µm (three would be 1.84 µm). They
keep the plain trace's metal width, as in the thesis's inductor, and the 2.0 µm gap widens
the trace to 7.51 µm. A wider trace on the same loop has 0.570 nH, so the loop's radius is
grown by 4.2% to 119.2 µm to restore 0.6 nH. The resistance of the two stripes is taken
stripe by stripe with equations 4-6 to 4-8. Equation 4-12 prints the thickness term's
exponent as T/2n, and T/2 is used here because each stripe keeps the full thickness.

==========================================  ========  ========  ========
At 5 GHz                                    -40 °C    27 °C     105 °C
==========================================  ========  ========  ========
skin depth (µm)                             1.116     1.293     1.472
plain trace, DC (Ω)                         1.069     1.434     1.859
plain trace, 5 GHz (Ω)                      1.491     1.885     2.336
two stripes, 5 GHz, loop grown (Ω)          1.378     1.773     2.229
striped against plain                       0.924     0.941     0.954
the same, on the plain loop's length        0.887     0.902     0.915
==========================================  ========  ========  ========

The thin-skin ratio of equations 4-15 and 14, (W + T) / (W + nT), gives 0.739 for this
trace. It holds only where the metal is many skin depths thick and wide, which it is not
at 5 GHz, so the full forms are used. Striping takes 6% off the coil's resistance here,
against 1.61 times in Q that the thesis calculates, and about measures, for three stripes
of copper 3.3 µm thick near 25 GHz. Note that the thesis expects proximity effect to take
some of the gain away, and that the model counts the coil's whole 1.885 Ω as conductor
loss. Any substrate or via loss in it does not scale, and leaves less to gain.

coil_striped therefore has 2 × 0.8865 Ω in series (the plain 0.9425 Ω times 0.9406), Q
10.6 at 5 GHz and 27 °C. The resistors keep TC1 on their whole resistance, as ``coil``
had it when the runs below were made, and coil_r, and the inductors coil_l, so that the
two models differed in the ratio alone. At the corner
temperatures the ratio of the two models is therefore 1.8% above the equations' at
-40 °C and 1.4% below it at 105 °C. Across the tuning range the ratio moves from 0.949 at 4.3 GHz
to 0.934 at 5.6 GHz, and the resistor keeps its 5 GHz value, as in ``coil``.

The loop of the plain outline has 57.6 fF to the substrate (area and fringe), against the
model's 2 × 25 fF. The striped trace adds 7.3 fF, with the gap counted as plate because
2 µm is small against TopMetal2's 11.2 µm over the substrate. Counting the fringe of the
inner edges in full would add 49 fF and is not used. Each end of coil_striped therefore
carries 28.6 fF.

Tank budget
~~~~~~~~~~~

Leeson's estimate is the one that the dco_noise bench prints: F = 3, the amplitude A and
tail current I of the bench's run at 5 GHz, Rp = πA/(2I), Q = Rp/(2πfL) with L the
corner's coil inductance, and the signal power A²/2Rp. The expected striped figures put
the striped coil's loss in place of the plain one's, in parallel with the rest of the
tank (bank, pair and next stages) as the plain run leaves it, at the same tail current.

======================================  ========  ========  ========
At 5 GHz, 1 MHz offset                  tt        slow      fast
======================================  ========  ========  ========
Coil Q, plain                           10.00     7.21      14.57
Coil Q, striped                         10.63     7.66      15.49
Q of the rest of the tank               47.8      28.9      73.9
Tail current (mA)                       8.58      9.88      7.69
Plain: amplitude (V)                    0.858     0.714     1.102
Plain: Rp (Ω)                           157       113       225
Plain: tank Q                           8.34      5.86      12.22
Plain: Leeson (dBc/Hz)                  -120.22   -115.97   -125.17
Striped, expected: amplitude (V)        0.901     0.748     1.159
Striped, expected: tank Q               8.76      6.14      12.85
Striped, expected: Leeson (dBc/Hz)      -120.85   -116.58   -125.82
Striped: amplitude (V)                  0.910     0.760     1.155
Striped: Rp (Ω)                         167       121       236
Striped: tank Q                         8.85      6.24      12.79
Striped: Leeson (dBc/Hz)                -120.97   -116.80   -125.77
======================================  ========  ========  ========

The plain and striped rows are the dco_noise bench's own figures (coil and dco_core
schematics with the extracted bank) from the runs under Results below. The rest of the
tank follows from the plain run, and the expected rows from it and the coil models, with
no further simulation. The striped coil lifts the tank Q by 5 to 7% and the amplitude by
5 to 6% at the same tail current, and Leeson's estimate improves by 0.6 to 0.8 dB. The
simulated runs agree with the expected rows within 0.2 dB.

Results
~~~~~~~

Coil and dco_core schematics with the extracted bank (fingers joined), bias block at its
reset trim. The striped columns are one run of ``make striped_coil``, which is
``signoff sim mk/striped.toml dco dco_noise --corner tt,slow,fast`` with the cell coil
read from spice/coil_striped.sp. The plain columns are one run of ``signoff sim
signoff/pll.toml dco dco_noise --corner tt,slow,fast`` on the same revision, which gave
the figures of the CI run with the drawn bank (dco bench under Results, dco_noise bench
under Phase noise) to the last digit.

=====================  ===============  ===============  ===============  ===========
Figure                 tt               slow             fast             limit
=====================  ===============  ===============  ===============  ===========
pn_1mhz_dbc            -116.21          -112.77          -107.97          -106
(plain)                (-114.32)        (-111.99)        (-111.30)
leeson_1mhz_dbc        -120.97          -116.80          -125.77
(plain)                (-120.22)        (-115.97)        (-125.17)
pn_tail_dbc            -121.80          -118.34          -112.21
(plain)                (-119.55)        (-117.61)        (-115.63)
pn_bias_dbc            -120.45          -117.41          -110.15
(plain)                (-117.96)        (-116.62)        (-113.60)
pn_coil_dbc            -126.02          -121.74          -131.03
(plain)                (-125.20)        (-120.89)        (-130.51)
pushing (MHz/mA)       1.74             2.89             -8.07
(plain)                (2.65)           (3.23)           (-5.33)
flicker_corner_khz     524              766              19527
(plain)                (1068)           (823)            (8166)
amplitude_v            0.908            0.765            1.139
(plain)                (0.855)          (0.718)          (1.088)
vdev_max_v             1.245            1.164            1.461            1.5
(plain)                (1.231)          (1.162)          (1.415)
f_min_ghz              4.565            4.310            4.831            4.9
(plain)                (4.561)          (4.303)          (4.832)
f_max_ghz              5.415            5.183            5.617            5.1
(plain)                (5.420)          (5.179)          (5.628)
fine_step_khz          118.8            144.1            99.5             200
(plain)                (120.5)          (145.6)          (100.4)
=====================  ===============  ===============  ===============  ===========

pn_1mhz_dbc, the pn groups, the pushing and the flicker corner come from the dco_noise
bench, and the rest from the dco bench. Every row that the two benches feed (tuning, band
overlap, fine step, phase noise and device voltage) is still met with the striped coil,
and the band overlap stays at 74.4 to 74.8%.

The white groups follow the tank Q. The coil group falls by 0.5 to 0.9 dB, about as the
Leeson estimate does. The totals move by more, and in both directions, because the
tail path's 1/f noise sets them and reaches the phase through the pushing by the tail
current. With either coil the pushing changes sign between slow and fast as the
amplitude grows (the striped runs' AM-to-PM term of the ISF turns from 0.083 rad/pC at tt
to -0.144 at fast). The larger swing of the striped coil brings the pushing closer to
zero at tt and slow, which takes 1.9 and 0.8 dB off the total, and further from it at fast (-8.07 against -5.33 MHz/mA), which adds 3.3 dB. At
fast the striped coil leaves 2.0 dB to the -106 dBc/Hz limit, against 5.3 dB with the
plain coil. At tt the ISF's fit residual was 3.1% of its rms and the 20 fC kicks lay 5.6%
off the fit, against 0.7 to 2.0% and up to 3.8% in the plain runs.

The ends of the range move by -11 to +7 MHz (0.2% or less), with the added 3.6 fF at
each end and the larger swing on the bank's junctions, and the fine step falls by 1%.

Decision
~~~~~~~~

``coil`` stays the product coil. At 5 GHz the TopMetal2 trace is only 2.3 skin depths
thick, so two stripes take 6% off its resistance and 0.6 to 0.8 dB off Leeson's estimate.
The simulated phase noise is 1.9 and 0.8 dB lower at tt and slow but 3.3 dB higher at
fast, so the striped coil is not better at every corner.

Swapping the coil would take the following:

* Amplitude and device voltage at fast. The dco bench gives 1.139 V and 1.461 V, 39 mV
  below the 1.5 V rating against 85 mV with ``coil``.
* Tail trim. The reset code 00 is already the lowest tail, and it serves every corner
  because the counter cannot tell the corner. Bringing the fast amplitude back to
  1.09 V needs a tail about 5% lower at every corner, which gives back most of the gain
  at tt and slow (with the amplitude unchanged, Leeson's gain is about 0.2 dB). The phase
  noise at fast also needs the pushing by the tail current, or the tail path's 1/f noise,
  brought down.
* Tuning range. f_min and f_max keep at least 69 MHz to their rows (f_min at fast).
* Fine step. 99.5 to 144.1 kHz against the 200 kHz row, 1% below the plain coil's.
* The model bench fits its DCO (amplitude, fine step, tuning) to the tank at each corner,
  and the loop rows would need that run again.
