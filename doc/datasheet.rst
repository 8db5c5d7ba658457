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

==================================  ===================  =========================
Parameter                           Value                Source
==================================  ===================  =========================
Output frequency                    5.000 GHz            N = 32, 156.25 MHz reference
Tuning range                        @TT_FMIN@ to @TT_FMAX@ GHz      transistors, extracted bank
Fine step                           @TT_STEP@ kHz           transistors, extracted bank
Phase noise at 1 MHz                @TT_PN@ dBc/Hz        estimate, extracted bank
Integrated jitter, 10 kHz to 78 MHz  @TT_JIT@ ps rms         model, from device noise
Loop bandwidth, tracking gear        @TT_BW@ MHz             model
Lock from reset                      @TT_LOCK@ µs             model, worst of 32 runs
Power, closed loop                   @TOTAL_MW@ mW              transistors and routed logic
Bank area                           668.6 µm × 73.0 µm   drawn
==================================  ===================  =========================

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
lock            out        lock flag
fail            out        band search or saturation failure (cal_fail or sat_fail)
vdd, vss        supply     1.2 V core supply and ground
==============  =========  ================================================================

The register port is synchronous to ref_clk, the reference after the receiver and one
buffer. Between the logic and the analog blocks run the codes (coarse, fine_t, fine_b), the
trims (tail_trim, pd_trim), the bias enable, div8's reset, the detector's decision (early),
the divided clock for the counter (div_count), div8's state (st0 to st3) and the tspc
output. Their ports are listed in doc/logic.rst and doc/dco.rst.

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
status (read)             state, lock, cal_fail, sat_fail, fine_sat, cal_limit, codes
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

After ``rst_n`` is released, the sequencer enables the bias block and waits 0.5 µs, then
counts the DCO at coarse 0 and 127, computes the band for 5.0 GHz, counts it on a double
window and presets the fine code (about 3 µs). It then restarts the divider, runs the
pull-in and acquire gears, shifts to the tracking gear and calibrates the tracking gain.
``lock`` is set after four windows of 16 updates in which no run of equal decisions exceeds
``lock_run``, and cleared on a run over ``unlock_run``, which returns the loop to the acquire
gear. A range that cannot reach 5.0 GHz, or three saturations of the fine code, ends in FAIL
with ``fail`` set (doc/logic.rst, Sequencer).

.. figure:: img/lock_reset_tt.png

   Lock from reset at tt, the slowest of the 32 runs of the model bench's lock sweep
   (the logic's RTL in its phase-domain environment, model), @RUN@.

Results
-------

@RESULTS@

Phase noise
-----------

The phase noise is an estimate from the impulse sensitivity function and the devices'
.noise densities (dco_noise bench), because ngspice has no periodic noise analysis and its
devices are silent in transient. The Leeson budget (F = 3, tank Q from the measured amplitude
and tail current) stands beside it.

@PHASE_NOISE@

.. figure:: img/phase_noise_tt.png

   Phase noise by source group against offset at tt, dco_noise bench, extracted bank, @RUN@.

Power
-----

@POWER@

Tuning
------

.. figure:: img/tuning_corners.png

   Bands of the fit and the tank transients at tt, slow and fast, dco bench, extracted bank,
   @RUN@.

Closed loop on transistors
--------------------------

.. figure:: img/lock_tt.png

   The whole transistor loop at tt from a 100 ps phase step, with the model on the same
   step (loop bench, extracted bank), @RUN@.

Layout
------

The switched bank is the one drawn block (doc/dco.rst, Layout). It is clean in the kit's
KLayout DRC and matches its schematic in netgen (150 devices, 33 ports), and every bench
that holds it simulates Magic's extraction.

.. figure:: img/bank_layout.png

   The drawn bank, 668.6 µm by 73.0 µm.

Open items
----------

@OPEN@
