Datasheet
=========

The IP generates the 5.0 GHz transmit clock of a 10 Gb/s half-rate serializer on IHP
SG13G2 at 1.2 V. It is a bang-bang digital PLL: a StrongARM detector compares the
156.25 MHz reference with the DCO divided by 32, and a digital proportional-integral filter
steers an LC digitally controlled oscillator through a 7-bit coarse bank of cap_cmim pairs
and an 8-bit fine bank of two-state MOS varactors. The loop finds its band from reset,
shifts its gears, calibrates its own tracking gain and flags lock. A two-stage CML buffer
drives the serializer's differential clock input.

Every analog block is a hand-written netlist of kit devices, the switched bank is drawn,
and the logic is synthesisable SystemVerilog (``rtl/``, top ``pll_top``). The analog blocks
are in ``spice/pll.sp`` (subcircuit ``pll``), and the logic connects to it as in the
transistor loop bench (doc/loop.rst).

Summary
-------

Figures at tt (typical devices, 1.2 V, 27 °C), from the run named under Results.

===================================  ==================  ============================
Parameter                            Value               Source
===================================  ==================  ============================
Output frequency                     5.000 GHz           N = 32, 156.25 MHz reference
Tuning range                         4.562 to 5.420 GHz  transistors, extracted bank
Fine step                            120.7 kHz           transistors, extracted bank
Phase noise at 1 MHz                 -114.52 dBc/Hz      estimate, extracted bank
Integrated jitter, 10 kHz to 78 MHz  0.200 ps rms        model, from device noise
Loop bandwidth, tracking gear        1.90 MHz            model, reset values
Lock from reset                      7.91 µs             model, worst of 32 runs
Power, closed loop                   27.3 mW             transistors and routed logic
Bank area                            668.6 µm × 73.0 µm  drawn
===================================  ==================  ============================

Pins
----

==============  =========  ================================================================
Pin             Direction  Function
==============  =========  ================================================================
ref_in          in         reference, 156.25 MHz, CMOS levels, into the reference receiver
clk_p, clk_n    out        5.0 GHz differential clock, CML, 50 fF a side
rst_n           in         asynchronous reset, active low, released synchronously
reg_addr[5:0]   in         register address
reg_wdata[7:0]  in         register write data
reg_we          in         register write enable, sampled on the reference clock's rising edge
reg_rdata[7:0]  out        register read data, one reference cycle after the address
lock            out        lock flag, cleared without a reference edge when the reference stops
fail            out        band search or saturation failure (cal_fail or sat_fail)
vdd, vss        supply     1.2 V core supply and ground
==============  =========  ================================================================

The register port is synchronous to ref_clk, the reference after the receiver and one
buffer. Between the logic and the analog blocks run the codes (coarse, fine_t, fine_b), the
trims (tail_trim, pd_trim), the bias enable, div8's reset, the detector's decision (early),
the divided clock for the counter (div_count), div8's state (st0 to st3) and the tspc
output through its tap (tspc_count). Their ports are listed in doc/logic.rst and doc/dco.rst.

Registers
---------

The register map, with every field and its reset value, is in doc/logic.rst (Registers).
The reset values are the product's defaults, and the loop locks from reset with them: the
lock rows below are run with them. The fields a user sets are these.

========================  ==========================================================
Group                     Registers
========================  ==========================================================
control                   enable, skip_search, cal_freeze, dither_en, ki_follow
presets                   preset_coarse, preset_fine, preset_fraction (with skip_search)
gears                     pull-in, acquire and tracking Kp and Ki, acquire ramp
band search               window, target count, fine_per_count, band_lsb, settle
lock detector             settle_run, lock_run, unlock_run
calibration               cal_lag, cal_target, cal_block, cal_kp_min, cal_kp_max
trims                     itail_trim, pd_trim
status (read)             state, lock, cal_fail, sat_fail, fine_sat, cal_limit, codes,
                          cal_settled, cal_guard, search_again, ref_lost
========================  ==========================================================

Operating conditions
--------------------

===========================  ==============================================================
Condition                    Range
===========================  ==============================================================
Supply                       1.2 V ±5% (1.14 to 1.26 V)
Temperature                  -40 to 105 °C
Reference                    156.25 MHz, phase noise floor -150 dBc/Hz (assumed in the jitter)
Load                         the serializer's clock input, 50 fF a side
===========================  ==============================================================

Every figure is simulated at three corners. The kit does not model the coil, so its
inductance and series resistance are scaled at the corners.

======  ========  =======  ======  ==================  ============================
Corner  Devices   Supply   Temp.   Passives            Coil
======  ========  =======  ======  ==================  ============================
tt      typical   1.20 V   27 °C   typical             nominal
slow    ss        1.14 V   105 °C  wcs                 L + 3%, R + 10%
fast    ff        1.26 V   -40 °C  bcs                 L - 3%, R - 10%
======  ========  =======  ======  ==================  ============================

Operation
---------

The bias block and the DCO are off while ``rst_n`` is low. After its release, the sequencer enables
the bias block with the DCO on coarse 16, where it starts with a boost of its tail current that
the amplitude detector removes, and waits 0.5 µs. It then
counts the DCO at coarse 0 and 127, computes the band for 5.0 GHz, counts it on a double
window and presets the fine code (about 3 µs). It then restarts the divider, runs the
pull-in and acquire gears, shifts to the tracking gear and calibrates the tracking gain.
``lock`` is set after four windows of 16 updates in which no run of equal decisions exceeds
``lock_run``, if the last full 104-cycle count of the frequency counter lies within ±4 counts
of the target. It is cleared on a run over ``unlock_run`` or a count outside that band, which
returns the loop to the acquire gear. Two full counts in a row more than two bands off return
it to the band search and set ``search_again``. A range that cannot reach 5.0 GHz, or three
band moves on saturation of the fine code with no lock between them, ends in FAIL with ``fail``
set (doc/logic.rst, Sequencer). The
calibration sets ``cal_settled`` about 7 ms after lock, and ``cal_guard`` flags a
calibration setting it cannot use and replaces.

At held codes the DCO falls by 0.69 to 0.98% from -40 to 105 °C (temperature bench on commit
7bdd3af, transistors, extracted bank), more than the fine range of about 27 MHz, so a part that warms or cools after lock changes coarse band. When the fine code
reaches its end, ``lock`` falls, the coarse code moves one band, the divider restarts and the
loop acquires again. ``lock`` is low for about 4 µs at each move, and the clock's phase is not
kept across it. From 27 to 105 °C a part makes 1 move at tt and slow and 4 at fast, and from
-40 to 105 °C 3, 2 and 7 moves, and every move ends in lock with no reset (temperature lock
bench in the CI run of commit 0724f6c, model, with the drift that the transistors give at
held codes, doc/logic.rst, Temperature after lock). Each move also starts the gain calibration again.

If the reference stops for 8 div_clk periods (about 50 ns), ``lock`` is cleared at once and
the DCO holds its codes. When the reference returns, ``ref_lost`` is set until the flags
register is written, and the loop acquires again from the held codes, or repeats the band
search if the loss came during it. A running reference with jitter, a 1 ns phase step or an
offset of 1000 ppm never sets ``ref_lost``.

.. figure:: img/lock_reset_tt.png

   Lock from reset at tt, the slowest of the 32 runs of the model bench's lock sweep
   (the logic's RTL in its phase-domain environment, model), the CI run of commit 5871ae9.
   The flag at 7.64 µs is that of the RTL run, and the row adds the 0.26 µs by which the
   bias block's start exceeds BIAS_WAIT.

Results
-------

The figures below come from one whole sign-off run, named here, in which every bench ran at
its corner and judged its rows. The bank is drawn, and every bench that holds it simulates
its extraction (Magic's capacitance, fingers joined). Every other analog block is its
schematic, with junction areas and estimated wire loads. Model figures come from the model
bench, whose block runs, fit and noise sources are made at the same corner in the same run.
Limits are the specification's, and a miss is marked.

Run: the whole CI run of commit 0724f6c (``bash .ci/run`` on a fresh clone, ``signoff run signoff/pll.toml`` and ``signoff run signoff/bank.toml``). A figure marked * misses or was not run.

======================================  ===============  ==========  ==========  ==========  ===================
Row                                     Limit            tt          slow        fast        Source
======================================  ===============  ==========  ==========  ==========  ===================
Lowest frequency (GHz)                  at most 4.9      4.562       4.307       4.831       transistors, extracted bank
Highest frequency (GHz)                 at least 5.1     5.420       5.183       5.633       transistors, extracted bank
Least band overlap (%)                  at least 30      74.8        74.4        74.8        transistors, extracted bank
Largest fine step (kHz)                 at most 200      120.7       144.3       101.3       transistors, extracted bank
Largest bank capacitance step (aF)      at most 131      75.8        81.9        68.7        extracted, bank alone
Start-up ratio at 4.9 GHz (own row)     at least 2       2.574       2.220       3.043       transistors, AC runs
Largest tank device voltage (V)         at most 1.5      1.280       1.217       1.419       transistors, through the start
Differential amplitude (V)                               0.855       0.739       1.056       transistors, extracted bank
Phase noise at 1 MHz (dBc/Hz)           at most -106     -114.52     -112.53     -115.49     estimate, extracted bank
Detector static phase error (ps)        at most 6        3.16        5.01        2.44        schematic, 20 samples
Output duty cycle (%)                   47 to 53         49.5-50.5   49.4-50.6   49.6-50.4   schematic, 20 samples
Divider ratio                           32               32          32          32          schematic
Loop bandwidth, tracking (MHz)          1.4 to 2.6       1.90        1.91        1.87        model
Integrated jitter (ps rms)              at most 2.0      0.200       0.267       0.165       model
Jitter, measured decision noise (ps)    at most 2.0      0.370       0.385       0.385       model, own row
Lock from reset (µs)                    at most 10       7.91        8.23        7.14        model, worst of 32
Closed-loop phase error (ps)            at most 15       7.38        6.80        6.75        transistors (slow, fast: settling run)
Model against transistors (%)           at most 20       8.72        4.65        6.78        model against transistors
Power, closed loop (mW)                 at most 50       24.36                               transistors, whole loop
Logic setup slack (ns)                  at least 0       0.192                               routed logic, worse of slow and fast
Logic hold slack (ns)                   at least 0       0.061                               routed logic, worse of slow and fast
Routing and antenna violations          0                0                                   routed logic
Timing derate (%)                       at least 5       5.0                                 routed logic, read back
Logic power in TRACK (mW, own row)      at most 3        2.91                                routed logic, gate-level activity
Temperature after lock, failed cases    0                0 of 7                              model, own row
======================================  ===============  ==========  ==========  ==========  ===================

The jitter row has a stretch goal of 1.6 ps. The detector and duty rows are the worst of 20
mismatch samples a corner, before trim. The closed-loop phase error is the largest error over
the last 32 reference cycles: at tt of the whole transistor loop, at slow and fast of the
settling run with the behavioural DCO and divider (the specification's two runs). The lock
time is the logic's RTL from reset on its reset values, worst of 32 starting phases and
tunings, with no run leaving ±15 ps after its flag. The flow rows are one run of the kit's
stock OpenROAD flow on the logic, timed at the slow and fast Liberty corners, and the logic
power is that of the routed logic with the activity of a gate-level run in TRACK.

Phase noise
-----------

The phase noise is an estimate from the impulse sensitivity function and the devices'
.noise densities (dco_noise bench), because ngspice has no periodic noise analysis and its
devices are silent in transient. The Leeson budget (F = 3, tank Q from the measured amplitude
and tail current) stands beside it. Both come from the dco_noise bench at every corner in the
CI run of commit d79e170, which gave the figures of commit b98f3c1 (extracted bank).

================================  ==========  ==========  ==========
At 1 MHz offset (dBc/Hz)          tt          slow        fast
================================  ==========  ==========  ==========
Simulated, every source           -114.31     -112.39     -114.10
Leeson, F = 3                     -120.22     -116.40     -124.80
Tank Q, Rp (Ω)                    8.35, 157   6.06, 117   11.88, 219
Tail group                        -119.55     -117.96     -118.61
Bias block                        -117.95     -117.00     -116.65
Cross-coupled pair                -122.08     -118.77     -126.49
Coil                              -125.20     -121.35     -130.15
Bank (switches, caps)             -133.09     -131.06     -136.81
Varactors                         -139.14     -135.96     -143.22
Next stages (load)                -140.47     -138.51     -143.82
Flicker corner (kHz)              1068        809         3616
================================  ==========  ==========  ==========

The specification's limit is -106 dBc/Hz at slow and hot, and every corner meets it. The
simulated figure lies 4 to 11 dB above Leeson's, because the 1/f noise of the tail path (the
bias block's core, the itail mirror and the tail) reaches the frequency through the pushing
by the tail current, which Leeson's formula leaves out. The passive groups alone fall near
Leeson's figure with F = 1 (doc/dco.rst, Phase noise).

With the striped-conductor coil in place of the product coil, the same bench gives -116.21,
-112.77 and -107.97 dBc/Hz at tt, slow and fast (one run of ``make striped_coil`` on commit 555feef, coil and core
schematics with the extracted bank), better
at tt and slow and worse at fast, so the product keeps its coil (doc/dco.rst, Striped coil).

.. figure:: img/phase_noise_tt.png

   Phase noise by source group against offset at tt, dco_noise bench, extracted bank, the CI run of commit 5871ae9.

Power
-----

=======================================  ==========  ===========================================
At tt, 1.2 V                             mW          Source
=======================================  ==========  ===========================================
Analog blocks and kit buffers, closed    24.36       loop bench, whole transistor loop, supply
loop                                                 current over the last 32 reference cycles
Logic, routed, in TRACK                  2.91        flow bench, OpenSTA at the typical Liberty
                                                     with the VCD of a gate-level run of the
                                                     synthesised netlist, 20 µs of TRACK
Total                                    27.27       against 50 in the architecture's budget
=======================================  ==========  ===========================================

The specification's power row (50 mW or less at typical, transistors, closed loop) is judged on
the transistor loop alone and is met, and the total with the routed logic is within the
architecture's 50 mW. The logic meets the project's own row of 3 mW, above the architecture's
budget of 2 mW. By block, the other cells and flow buffers, the loop core and the clock trees
draw most of it (doc/logic.rst, Power). By OpenSTA's default activity (0.10 toggles a clock
period on every input, propagated) the same logic gives 12.85 mW, which the activity run
replaces.

The DCO's tail draws 8.6 mA at tt on the reset trim (428 µA of itail mirrored 1:20, doc/dco.rst,
Tail current), about 10 mW of the analog power. The start boost adds 65% to it only until the
amplitude detector releases it at the end of the DCO's start.

Tuning
------

.. figure:: img/tuning_corners.png

   Bands of the fit and the tank transients at tt, slow and fast, dco bench, extracted bank,
   the CI run of commit 5871ae9.

Closed loop on transistors
--------------------------

.. figure:: img/lock_tt.png

   The whole transistor loop at tt from a 100 ps phase step, with the model on the same
   step (loop bench, extracted bank), the CI run of commit 5871ae9.

Layout
------

The switched bank is the one drawn block (doc/dco.rst, Layout). It is clean in the kit's
KLayout DRC and matches its schematic in netgen (150 devices, 33 ports), and every bench
that holds it simulates Magic's extraction. The deck does not check the space between two
wide lines side by side (Mn.e), and a pytest test checks it on Metal1 to Metal5 in its place.

.. figure:: img/bank_layout.png

   The drawn bank, 668.6 µm by 73.0 µm.

Open items
----------

The specification is not met in full. Every row and part that misses stands in
``signoff/pending`` with its reason and attempts, and a release waits for them.
No row of the specification or of the project's own misses in the CI run of commit 0724f6c.
The open items are the logic's cell area (0.156 mm² against the architecture's 0.12 mm²), the
loop's settled mean error against the detector's first-decision offset, the detector's offset
at slow devices and cold (9.58 ps, outside the specification's corners), the bias block's
start from its enable (0.60 to 0.88 µs) against BIAS_WAIT's 0.5 µs, the drawn DCO core,
the CI time (doc/design_review.rst), and the tool row on the bank's wide-line space
(Layout, above).
