Loop logic
==========

The loop logic turns the bang-bang detector's decisions into the DCO's coarse and fine codes. It runs in one clock domain, clk_ref at 156.25 MHz, and every output is a flip-flop, so the bank sees one clean edge a reference cycle. The top module is ``pll_logic`` in ``rtl/``. A proportional-integral filter updates on pairs of decisions at 78.125 MHz, and a first-order ΣΔ modulator at 156.25 MHz turns the fraction of its code into the fine LSB. The sequencer, band search, loop-gain calibration, lock detector and register block are not yet part of it. Their values reach the logic as inputs (presets and gains) and the coarse code is taken from its preset.

Filter
------

The input ``early`` is asserted when the divided clock is late and the DCO must speed up. Each decision counts as d = +1 when ``early`` is high and d = -1 when it is low. It is sampled on the rising edge of clk_ref, and the filter adds two consecutive decisions into s = -2, 0 or +2. On every second edge it computes

.. code-block:: text

   integrator = clamp(integrator + Ki * s)
   code       = clamp(integrator + Kp * s)

where clamp limits the value to the fine range, 0 to 255. The integrator is clamped as well as the code, so it does not wind up against a rail. ``fine_sat`` is asserted for the update period in which the requested code lies outside the range. An integrator at a rail with an alternating pair (s = 0) is not counted as saturated.

Each gain is an unsigned 8-bit mantissa m and a signed 4-bit exponent e:

.. code-block:: text

   gain = m * 2^(e - 8)   fine LSB per decision,   e from -8 to 7

The integrator and the code carry 16 fractional bits, so the product with s is an exact left shift by e + 9 and the smallest gain (m = 1, e = -8) still moves the integrator by two of its LSBs a pair. At 120 kHz per fine LSB, the tracking Kp of 9, 0 gives about 8.4 kHz per decision pair.

Number formats
--------------

======================  ======  ============================================
Quantity                Bits    Format
======================  ======  ============================================
Decision pair s         3       -2, 0, +2
Gain mantissa m         8       unsigned integer, 0 to 255
Gain exponent e         4       two's complement, -8 to 7
Integrator, code        24      unsigned, 8 integer and 16 fractional bits
``preset_integ``        24      as the integrator, clamped to 255.0 on load
Fine code               8       unsigned, 0 to 255
``fine_t``              15      thermometer, ``fine_t[k]`` = 1 when fine[7:4] > k
``fine_b``              4       fine[3:0], binary weights 1, 2, 4 and 8
``coarse``              7       unsigned binary
======================  ======  ============================================

Fine code
---------

Each clk_ref cycle the ΣΔ adds the 16-bit fraction of the code and a dither word to its accumulator, and the carry is added to the integer part. The dither is the low 10 bits of a 16-bit Galois LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1), at most 1/64 LSB, and ``dither_en`` low sets it to zero. The dither raises the mean code by 0.008 LSB, which the integrator removes in closed loop. Near the top of the range the dither can carry 2, so the sum is limited to 255. The thermometer and binary outputs are registered from the next fine code, so they change together on the clock edge.

Gears
-----

After reset the filter uses the acquire gains (``kp_acq_*``, ``ki_acq_*``) for ``acq_updates`` updates, then the tracking gains (``kp_trk_*``, ``ki_trk_*``) and ``track`` is asserted. With ``acq_updates`` at zero the filter starts in tracking. The integrator keeps its value across the shift, and only the gains change. The shift on the lock detector's first alternation is not yet implemented.

Reset and presets
-----------------

``rst_n`` resets every flip-flop asynchronously and is released through a two-flop synchronizer on clk_ref. While reset is held the outputs take the values below, even without a clock. On the third rising edge after ``rst_n`` rises, the integrator and code load ``preset_integ``, ``coarse`` loads ``preset_coarse``, and the pair phase, ΣΔ accumulator and update counter are cleared. The first decision is sampled on the fourth edge, and the first update is made on the fifth. The LFSR restarts from its seed at every reset, so runs repeat exactly.

==============  ============================
Output          Value in reset
==============  ============================
``coarse``      ``RESET_COARSE`` (64)
``fine_t``      from ``RESET_INTEG`` (0x00FF, fine code 128)
``fine_b``      from ``RESET_INTEG`` (0)
``fine_sat``    0
``track``       0
==============  ============================

The reset values are the parameters ``RESET_COARSE`` and ``RESET_INTEG`` (the integer part gives the fine code). The cosimulation wrapper sets them to its presets, so that the DCO runs at the preset codes while the logic is held in reset and the transistor loop bench can measure it there.

Ports
-----

=====================  =========  ======  =================================================
Port                   Direction  Bits    Function
=====================  =========  ======  =================================================
``clk_ref``            in         1       reference clock, 156.25 MHz
``rst_n``              in         1       asynchronous reset, active low
``early``              in         1       decision, high when the divided clock is late
``dither_en``          in         1       enables the ΣΔ dither
``preset_coarse``      in         7       coarse code loaded at reset
``preset_integ``       in         24      integrator loaded at reset
``acq_updates``        in         8       number of updates in the acquire gear
``kp_acq_m``, ``_e``   in         8, 4    acquire proportional gain
``ki_acq_m``, ``_e``   in         8, 4    acquire integral gain
``kp_trk_m``, ``_e``   in         8, 4    tracking proportional gain
``ki_trk_m``, ``_e``   in         8, 4    tracking integral gain
``coarse``             out        7       coarse bank code
``fine_t``             out        15      fine bank unary units, 16 LSB each
``fine_b``             out        4       fine bank binary units
``fine_sat``           out        1       fine code held at a rail
``track``              out        1       tracking gear
=====================  =========  ======  =================================================

The gain and preset inputs are read continuously and must be static, or change only between updates, once the register block drives them.

Timing
------

``early`` must be stable around the rising edge of clk_ref. The detector retimes it to clk_ref, and in cosimulation it must not change at the same instant as the clock edge. A pair's second decision changes the code on the edge that samples it, and the fine outputs follow one clk_ref cycle later. The first decision of a pair therefore reaches the bank after two cycles and the second after one.

==========================================  ======================
Path                                        Delay in clk_ref cycles
==========================================  ======================
second decision of a pair to the code       0 (same edge)
code to ``fine_t`` and ``fine_b``           1
pair's second decision to the bank          1
pair's first decision to the bank           2
update to ``fine_sat``, ``track``           0 (same edge)
==========================================  ======================

Cosimulation
------------

``rtl/pll_logic_cosim.sv`` wraps ``pll_logic`` for ngspice's d_cosim with Icarus Verilog. It has one input vector and one output vector, and takes the presets, gains, gear length and dither enable as parameters. Overrides are given to iverilog as ``-Ppll_logic_cosim.NAME=value``, for example through ``make logic LOGIC_PARAMS="-Ppll_logic_cosim.ACQ_UPDATES=96"``. The image is written to ``build/logic/pll_logic_cosim.vvp``.

================  =========  ===========  ========================================================
Parameter         Default    Gain         Reason
================  =========  ===========  ========================================================
PRESET_COARSE     64                      mid-scale
PRESET_INTEG      128 << 16               mid-scale fine code
KP_ACQ_M, _E      128, 5     16 LSB       a pair moves the DCO by 3.8 MHz, which covers half a band
KI_ACQ_M, _E      128, -1    0.25 LSB     Kp/Ki of 64, as in tracking
KP_TRK_M, _E      9, 0       0.035 LSB    8.4 kHz a pair, near the 2 MHz bandwidth estimate
KI_TRK_M, _E      36, -8     5.5e-4 LSB   Kp/Ki of 64
ACQ_UPDATES       64                      0.82 µs, which slews 3.8 MHz with the acquire Ki
DITHER            1                       dither enabled
================  =========  ===========  ========================================================

d_cosim maps the first node of each list to the most significant bit of the vector. The input list is therefore ``[early rst_n clk_ref]`` (``din[2:0]``), and the output list runs from ``dout[27]`` down to ``dout[0]``:

.. code-block:: text

   [track fine_sat fine_b3 fine_b2 fine_b1 fine_b0
    fine_t14 ... fine_t0 coarse6 ... coarse0]

The model line names the image by a path that is relative to the directory in which ngspice runs, and its ``delay`` stands for the clock-to-output delay of the logic (it defaults to 1 ns):

.. code-block:: text

   .model logic_model d_cosim simulation="ivlng" sim_args=["pll_logic_cosim.vvp"] delay=100p

``tests/cosim_smoke.sp`` is a complete example with bridges on both sides. It is run from ``build/logic`` by ``make logic-cosim-smoke``.

Verification
------------

The tests are in ``tests/test_rtl.py`` and run in pytest. The testbenches in ``tests/rtl`` are self-checking and print ``PASS`` with zero failures.

======================  ====================================================================  ==============================
Test                    Checks                                                                Result
======================  ====================================================================  ==============================
``pll_filter_tb``       integrator, code, ``fine_sat`` and ``track`` against a model          9608 checks, 0 failures
                        after every update, random decisions and gains, both rails
                        without windup, the smallest Ki, a preset above 255, fine
                        outputs within one code of the integer part every cycle, and
                        the ΣΔ mean within 0.0015 LSB over 1024 cycles
``pll_reset_tb``        no x or z on any output from reset assertion (with no clock),         3112 checks, 0 failures
                        through release and 2500 cycles of random decisions, and reset
                        values on an assertion between clock edges
Synthesis               Yosys ``read_slang`` and ``synth -top pll_logic`` with no latch       121 flip-flops, 0 latches
``cosim_smoke.sp``      d_cosim run with default parameters: fine code 128 in reset,          128, 163.5, 95.7, 64, 0, 1
                        above 144 after early = 1, below 112 after early = 0, coarse 64,
                        no saturation and tracking at the end
======================  ====================================================================  ==============================
