Loop logic
==========

The loop logic turns the bang-bang detector's decisions into the DCO's coarse and fine codes, finds the band at start-up, holds the loop gain and reports lock. The top module is ``pll_top`` in ``rtl/``. Every flip-flop but the frequency counter's Gray counters runs on clk_ref at 156.25 MHz, and the Gray counters run on div_count, the frequency counter's buffered copy of div_clk. One asynchronous active-low reset, ``rst_n``, is released through a two-flop synchronizer on clk_ref, and every output is a flip-flop or a function of flip-flops that is defined while reset is held, with or without a clock.

========================  ==================================================================
Module                    Function
========================  ==================================================================
``pll_top``               top: register block, sequencer, counter, search, lock, calibration
``pll_regs``              8-bit register port, reset values, status
``pll_sequencer``         start-up states, div8 reset, re-search, status bits
``pll_freq_counter``      Gray counters on div_count, synchronizers, window count
``pll_band_search``       count-and-compute band search and fine preset
``pll_lock_detect``       run-length lock, loss of lock, alternation and settled windows
``pll_gain_cal``          sign-sign LMS on the tracking Kp mantissa
``pll_logic``             loop core: PI filter, gears, ΣΔ, held at presets on restart
``pll_gear``              pull-in, acquire with its gain ramp, tracking
``pll_pi_filter``         PI filter on decision pairs
``pll_sigma_delta``       first-order ΣΔ with LFSR dither, thermometer and binary outputs
``pll_lfsr``              dither source
``pll_reset_sync``        reset synchronizer
``pll_logic_cosim``       loop core wrapper for d_cosim and the transistor loop's coupling
========================  ==================================================================

Sequencer
---------

=============  =====  ===========================================================================
State          Code   Action and exit
=============  =====  ===========================================================================
RESET          0      clears the status bits; next cycle BIAS_WAIT
BIAS_WAIT      1      ``bias_en`` high, div8 held in reset, waits ``bias_wait`` cycles; then
                      ACQUIRE with the preset codes if ``skip_search`` is set, else BAND_SEARCH
BAND_SEARCH    2      div8 running, the search drives the coarse code with the fine code at 128;
                      ACQUIRE with its codes, or FAIL with ``cal_fail``
ACQUIRE        3      div8 restarted, then pull-in and acquire gears; TRACK when the gear
                      reaches tracking; re-search or FAIL with ``sat_fail`` on saturation
TRACK          4      tracking gear and calibration; ACQUIRE on loss of lock
FAIL           5      codes held; left only through reset or ``enable`` low
=============  =====  ===========================================================================

``enable`` low returns every state to RESET. Outside ACQUIRE and TRACK, and for the first 8 cycles of every entry to ACQUIRE from BIAS_WAIT, BAND_SEARCH or a re-search, the loop core is held on restart: its integrator, code and coarse code follow the sequencer's presets, its ΣΔ is cleared and its gear is back at the start.

div8's reset ``div_rst`` is high in RESET and BIAS_WAIT and for the first 4 cycles of such an entry to ACQUIRE. It comes from a flip-flop on the falling edge of clk_ref, so div8 restarts half a reference period before the next rising edge and its first output edge follows four tspc edges later, within one tspc period of that rising edge. The starting phase error is therefore bounded by one tspc period (0.8 ns) plus the divider's delays. The filter starts 4 cycles after the release, so that its first decisions come from the restarted divider. A loss of lock restarts the gears without a restart of div8 or a new preset.

In ACQUIRE, 64 consecutive updates with ``fine_sat`` move the coarse code one band towards the rail that the fine code holds and restart ACQUIRE with the integrator at ``255 - band_lsb`` or ``band_lsb``, where the frequency of the rail was. A third saturation, or one at coarse 0 or 127, ends in FAIL with ``sat_fail``. Note that a DCO far beyond the fine range slips cycles, so its decisions alternate in runs shorter than 64 updates and this rule does not see it (Design failures, section Logic, and the open list).

Frequency counter
-----------------

A 12-bit Gray counter counts rising edges of div_count, and a copy takes its value on every falling edge. Both copies, the div8 state pins st0 to st3 and the tspc output pass two-flop synchronizers into clk_ref. The sampled Johnson state gives the place in the div_clk cycle, and the copy is picked by it:

=================  ==========================  =====================================
Johnson index      Copy                        Last update of that copy
=================  ==========================  =====================================
2, 3               falling-edge copy           at index 7 to 0, two or more back
4, 5               falling-edge copy plus 1    at index 7 to 0, four or more back
6, 7, 0, 1         rising-edge copy            at index 3 to 4, two or more back
=================  ==========================  =====================================

div_clk rises between index 3 and 4 and falls between 7 and 0, so a copy that the reference edge catches in its update is never read, and the Gray code and the Johnson state each change one bit at a time. The snapshot in DCO/2 periods is ``{copy, index + 4, not tspc}``. A window count is the difference of two snapshots ``window`` cycles apart, and a window of 104 cycles (0.666 µs) counts 1664 DCO/2 periods at 5.0 GHz, so one count is 3.0 MHz of DCO frequency.

The tspc level and the Johnson state are read at the same edge. The state follows a rising tspc edge by div8's delay from its clock to st0 to st3 (246 to 301 ps at tt on transistors), and the tspc output reaches the counter as tspc_count, through a tap of five kit buffers in ``pll`` with about the same delay (279 ps at tt, document "Feedback divider", section Counter tap). A reference edge between the tap's edge and the state pin's edge reads the level and the state of two different moments, which is two DCO/2 periods off. A window count is therefore within one count of the periods counted by the environment, and within two when one of its snapshots falls in that gap. The four state pins differ among themselves (by 54 ps at tt and 76 ps at slow), so no single tap meets all of them, and the bench's case johnson_wrap, run with each corner's measured delays, still reads two counts off in 4, 30 and 2 of 400 windows at tt, slow and fast. The case's reference walks about 15 ps a window, so every gap wider than that adds its crossings in full, which is why slow, with the widest spread, gives the most. With the same state delays and 20 ps on the tspc pin, as without the tap, the tt case gave 39.

Band search
-----------

1/f² is linear in both codes, so the search counts two bands and computes the third:

1. Coarse 0 and coarse 127, fine 128, one window each (count_top, count_bottom).
2. With counts for frequencies, the band for the target count N0 is ``127 (top² - N0²) bottom² / ((top² - bottom²) N0²)``, computed with one shared multiplier and a restoring divider to half a band and rounded.
3. The computed band is counted on a double window (1.5 MHz a count), and the fine preset is ``128 + (2 N0 - count) fine_per_count / 8`` LSB.
4. A preset more than half of ``band_lsb`` from 128 moves the band by one and the preset by ``band_lsb``, so the band is the nearest to 5.0 GHz within the counts' error and the fine code starts within a few LSB of it.
5. A count of zero (dead oscillator), a range whose top count is not above its bottom count, or a band at coarse 0 or 127 whose double-window count misses the target by more than ``rail_tolerance`` counts, ends the search with ``cal_fail``.

Each code step is followed by ``settle`` cycles before its window. The search takes 2 × (8 + 104) + (8 + 208) cycles and about 20 more for the pipeline and the division, 3.0 µs.

Gears
-----

======================  ======================  ==========================  =============================
Gear                    Kp (LSB a decision)     Ki (LSB a decision)         Length
======================  ======================  ==========================  =============================
pull-in                 16                      1/16                        ``pull_updates`` (32)
acquire, start          16                      1/2                         ``acq_step`` (12) updates a
                                                                            stage, ``acq_halvings`` (9)
                                                                            stages
acquire, end            1/32                    1/1024
tracking                calibrated (34, -2:     mantissa follows Kp, -8:    until loss of lock
                        0.033)                  5.2e-4
======================  ======================  ==========================  =============================

The pull-in gear pulls the phase in from the divider restart with a large Kp and little integral gain, so the integrator does not wind up while the phase error is large. The acquire gear then halves both exponents every ``acq_step`` updates, but only after a window of the lock detector has been settled (no run over ``settle_run``), so a loop that has lost the phase keeps its gains until it returns. When the last halving is done and the lock detector has seen alternation, the gear shifts to tracking. The integrator keeps its value across every shift. With ``acq_step`` at 0 the acquire gear keeps its gains and lasts ``acq_updates`` updates or until the first alternation, which is how the transistor loop's short gears are set.

Loop-gain calibration
---------------------

In TRACK, unless ``cal_freeze`` is set, the calibration compares each decision with the one ``cal_lag_a`` decisions before it and with the one ``cal_lag_b`` decisions before it. Each comparison counts +1 when the two decisions are equal and -1 when not, and the calibration sums the first count less the second over a block of 2^``cal_block`` decisions. With ``cal_lag_b`` at 0 the second count is left out, and the sum is the correlation at ``cal_lag_a`` alone. A sum above ``cal_target``/128 of the block means the loop is too slow and raises the tracking Kp mantissa by a sixteenth, otherwise it is lowered by a sixteenth (at least a sixteenth of a mantissa LSB). The mantissa stays within ``cal_kp_min`` and ``cal_kp_max``, and a step clamped at either end sets ``cal_limit`` until the next restart. The mantissa starts at ``kp_trk_m`` on every restart of the loop core and keeps its value across a loss of lock. The tracking Ki mantissa follows it when ``ki_follow`` is set, so Kp/Ki stays at 64 with the default exponents.

The second lag is there for the DCO's flicker noise. Its slow wander lifts the correlation of every short lag by about the same amount, so a single-lag target moves the calibrated gain with the flicker, which differs by corner. The difference of a lag beyond the loop's latency and a short lag removes that common part, and it still falls with Kp because the long lag falls faster. The model bench runs lags 6 and 2 with a target of -7/128 and blocks of 2^14 (document "Loop model", section "Phase-domain loop"). ``tests/rtl/pll_gain_cal_tb.sv`` runs ``pll_gain_cal`` on a recorded decision sequence, and pytest compares its gain after every decision with the model's calibration for four settings, among them a single lag and the ends of the fields.

The reset values keep a single lag (``cal_lag_b`` at 0). Its lag and target were found with the phase-domain environment (``pll_phase_tb``, preset mode, calibration frozen, 150 µs, statistics from 10 µs) at each corner's fitted tuning, with the tracking Kp set to 8 kHz a decision pair (mantissa 33.8 at tt, 26.2 at slow and 40.3 at fast with exponent -2) and scaled around it. At scales 0.71 to 1.41 the detector saw 74 to 91 fs rms of phase error and 100 fs rms of decision noise. Up to lag 4 the correlation is not monotonic in Kp and rises again at the highest gain, because the loop's latency (retiming, pair, fine register) is about 4 cycles. From lag 5 on it falls steadily with Kp, and at lag 8 it is the same at every corner for the same Kp · f_step:

============  ==============  ==============  ==============
Kp scale      tt, lag 8       slow, lag 8     fast, lag 8
============  ==============  ==============  ==============
0.25          0.137
0.5           0.124
0.71          0.096           0.091           0.093
1             0.048           0.059           0.046
1.41          -0.013          -0.006          -0.014
2             -0.062
4             -0.226
============  ==============  ==============  ==============

The lag is therefore 8 and the target 5/128 (0.039), a little below the mean at scale 1, because the sign-sign loop settles where half of its blocks lie above the target, and blocks of 256 decisions (1.64 µs). With these settings, 100 µs runs of this revision from the nominal mantissa with seeds 1 to 4 ended at 28 to 41 at tt (nominal 33.8), 22 to 28 at slow (26.2) and 30 to 50 at fast (40.3), 0.94 to 1.02 of nominal on average. A single run's mantissa wanders by about a fifth about its mean, because the correlation of one block of 256 decisions carries a noise near 0.07, against a slope of about 0.1 for a doubling of Kp.

These reset values are not the model's. The detector and divider noise that the model bench measures is 353 to 850 fs rms, several times the 100 fs above, and with it the Python loop gives 0.63 to 0.95 MHz on the reset values. The model's settings cannot become the reset values while the calibration cases below run at the environment's default noise and hold the mantissa to 8 kHz a decision pair. At that noise the phase error of about 80 fs is set by the fine step and the sigma-delta, and the correlation at lag 2 is near 0.2 from the pair update (0.199 at mantissa 34, frozen, tt). The model's settings then took a tt run from the mantissa 34 down to 9 in 3.5 ms, a quarter of the cases' nominal 33.8, and one block of 2^14 decisions (105 µs) already outlasts the cases' 100 µs runs. With the model bench's fitted figures at tt (tuning, 553 fs of decision noise, 3.78 fs of DCO jitter, 402.6 fs of reference jitter) the same settings took the RTL in the environment from 80 to 148 in 3.5 ms, against 149 to 168 for the Python loop, which also has the DCO's flicker. Each of these runs is one ``pll_phase_tb`` run in preset mode with seed 1 (model).

Lock detector
-------------

The detector counts the run of equal decisions and looks at windows of 32 decisions (16 updates). A window is settled when no run in it exceeded ``settle_run`` (12), and the first settled window after the pull-in gear sets ``alternation``. In the tracking gear, three windows in a row with no run over ``lock_run`` (24) set ``lock``, which takes at least 96 decisions (0.61 µs). A run over ``unlock_run`` (128) while locked clears ``lock`` and returns the sequencer from TRACK to ACQUIRE, where the gears restart from the present integrator. The detector is cleared while the loop core is held and during the pull-in gear, so lock is never flagged while the large acquire gains swing the phase.

The tracking gear without lock is left in the same way on one run of 1023 decisions (6.5 µs), or on a second run of 255 decisions after an earlier run of at least 255. The run counter has 10 bits and stops at 1023. Both limits are fixed in ``pll_lock_detect``.

The first limit must outlast the one long run that a converging tracking gear makes. The acquire ramp hands over on a settled window, and with the decision noise of the model (553 fs at tt, 850 fs at slow) a window of 32 decisions can pass as settled while the phase drifts by about 1 ps across it. That is a drift of 0.03 ps a cycle, or about 23 kHz (0.22 LSB at tt). With every decision equal, the tracking integrator moves by Ki = 34 · 2^-16 = 5.2e-4 LSB a decision, so it takes about 420 decisions to stop such a drift and about as many to bring the phase back to the flip point, 850 in all. A limit of 255 cut short a loop that was converging. In the model bench's lock sweep at tt, the run with the tuning moved by -1.5 MHz and the reference at 2400 ps shifted to tracking at 5.55 µs with the phase at -1.3 ps, and then made 274 equal decisions while its error turned at -2.8 ps (a residual near 0.12 LSB). The earlier limit of 255 sent it back to ACQUIRE at 7.52 µs, and it locked at 10.58 µs after a second acquire ramp. With the present limits and three lock windows it locks at 8.28 µs (model).

The second limit keeps a slipping loop from staying in TRACK. A DCO Δf away from 5.0 GHz moves the divider's phase by Δf/f · 6.4 ns a reference cycle, so its decisions change sign every half period of div_clk (3.2 ns), in runs of about 2.5e9/Δf decisions (Δf in Hz). Runs of 255 decisions or more come from offsets below 9.8 MHz. Offsets from 2.4 to 9.8 MHz are therefore caught on their second run, and lower ones on the run of 1023. A loop more than 9.8 MHz off makes shorter runs and is not caught (research_far_beyond in the open list covers the same blind spot in ACQUIRE). In the phase-domain environment the runs were 374 to 442 decisions at 6.0 MHz, which left TRACK, and 226 to 240 at 11.0 MHz, which neither left TRACK nor locked within 40 µs.

Registers
---------

The port is synchronous to clk_ref: ``reg_we`` writes ``reg_wdata`` to ``reg_addr`` on a rising edge, and ``reg_rdata`` shows the register at ``reg_addr`` one cycle later. Addresses 0x00 to 0x24 are read and write, 0x30 to 0x34 are read-only status, and every other address reads 0. Exponents are two's complement in bits 3 to 0. The reset values are the product's defaults.

=======  ===================  =======  ===============================================================
Address  Name                 Reset    Function
=======  ===================  =======  ===============================================================
0x00     control              0x39     bit 0 enable, 1 skip_search, 2 cal_freeze, 3 dither_en,
                                       4 alt_shift_en, 5 ki_follow
0x01     preset_coarse        64       coarse code when the search is skipped
0x02     preset_fine          128      integer part of the fine preset
0x03     preset_fraction      0        fraction of the fine preset, 1/256 LSB
0x04     pull_updates         32       pull-in gear length, updates
0x05     acq_updates          255      acquire length when acq_step is 0
0x06     acq_step             12       updates a stage of the acquire ramp, 0 without ramp
0x07     acq_halvings         9        stages of the acquire ramp
0x08     kp_pull_m            128      pull-in Kp mantissa
0x09     kp_pull_e            5        pull-in Kp exponent (16 LSB)
0x0A     ki_pull_m            128      pull-in Ki mantissa
0x0B     ki_pull_e            -4       pull-in Ki exponent (1/16 LSB)
0x0C     kp_acq_m             128      acquire Kp mantissa
0x0D     kp_acq_e             5        acquire Kp exponent at the start of the ramp (16 LSB)
0x0E     ki_acq_m             64       acquire Ki mantissa
0x0F     ki_acq_e             1        acquire Ki exponent at the start of the ramp (1/2 LSB)
0x10     kp_trk_m             34       tracking Kp mantissa, the calibration's start
0x11     kp_trk_e             -2       tracking Kp exponent (0.033 LSB)
0x12     ki_trk_m             34       tracking Ki mantissa when ki_follow is clear
0x13     ki_trk_e             -8       tracking Ki exponent
0x14     bias_wait            78       BIAS_WAIT length, cycles (0.5 µs)
0x15     window               104      search window, cycles (0.666 µs, 3.0 MHz a count)
0x16     target_low           0x80     target count for one window at 5.0 GHz (1664)
0x17     target_high          0x06
0x18     rail_tolerance       10       double-window counts allowed at coarse 0 or 127
0x19     fine_per_count       99       fine LSB per window count, quarter LSB (24.75)
0x1A     band_lsb             55       coarse step in fine LSB
0x1B     settle               8        cycles after a code step before a window
0x1C     settle_run           12       longest run in a settled window of the acquire gear, decisions
0x1D     lock_run             24       longest run in a window that counts towards lock, decisions
0x1E     unlock_run           128      run that loses lock, decisions
0x1F     cal_lag              8        bits 3 to 0 cal_lag_a, 7 to 4 cal_lag_b (0 for a single lag),
                                       calibration lags, decisions; cal_lag_b must be shorter than
                                       cal_lag_a, and a cal_lag_a of 0 acts as 16
0x20     cal_target           5        calibration target, 1/128, two's complement
0x21     cal_block            8        calibration block, 2^n decisions
0x22     cal_kp_min           4        lowest calibrated mantissa
0x23     cal_kp_max           255      highest calibrated mantissa
0x24     trim                 0x80     bits 1 to 0 itail_trim, bits 7 to 4 pd_trim (mid-code 8)
0x30     status               read     bits 2 to 0 state, 3 lock, 4 cal_fail, 5 sat_fail,
                                       6 fine_sat, 7 cal_limit
0x31     coarse               read     coarse code
0x32     cal_kp               read     calibrated tracking Kp mantissa
0x33     fine                 read     fine code
0x34     progress             read     bits 1 to 0 re-searches, 2 track, 3 pull
=======  ===================  =======  ===============================================================

The trims are products of the register block only: ``itail_trim`` resets to 00, which the bias block must accept at every corner, and ``pd_trim`` to mid-code.

Ports
-----

=================  =========  ======  ==========================================================
Port               Direction  Bits    Function
=================  =========  ======  ==========================================================
``clk_ref``        in         1       reference clock, 156.25 MHz
``rst_n``          in         1       asynchronous reset, active low
``early``          in         1       retimed decision, high when the divided clock is late
``div_count``      in         1       div_clk through the counter's buffer
``st``             in         4       div8 state q0 to q3 (st[0] is q0)
``tspc``           in         1       tspc_div2 output, 1.25 GHz
``reg_addr``       in         6       register address
``reg_wdata``      in         8       write data
``reg_we``         in         1       write enable
``reg_rdata``      out        8       read data, registered
``coarse``         out        7       coarse bank code
``fine_t``         out        15      fine bank unary units
``fine_b``         out        4       fine bank binary units
``div_rst``        out        1       div8 reset, released on a falling clk_ref edge
``bias_en``        out        1       bias block enable
``itail_trim``     out        2       tail current trim
``pd_trim``        out        4       detector offset trim
``lock``           out        1       lock flag
``fail``           out        1       cal_fail or sat_fail
=================  =========  ======  ==========================================================

Loop core
---------

``pll_logic`` holds the filter, the ΣΔ and the gears. ``restart`` high loads ``preset_coarse`` and ``preset_integ`` on every edge, clears the pair phase and the ΣΔ, and puts the gear back at its start. ``regear`` restarts the gears alone. The sequencer drives both.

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

``rtl/pll_logic_cosim.sv`` wraps the loop core ``pll_logic`` for ngspice's d_cosim with Icarus Verilog. It holds no sequencer, so its presets skip the band search, and it ties the core's sequencer inputs to rest (no restart, no pull-in gear, no ramp, no shift on alternation), which keeps its two gears cycle for cycle as they were before the sequencer was added. The behavioural loop runs it in d_cosim. The transistor loop bench runs it inside the stepping testbench ``bench/logic_step_tb.sv``, one reference edge a line on its standard input (Loop bench, Coupling to the logic), compiled from the seven files of the loop core, the wrapper and the testbench alone. ``pll_top`` with ``skip_search``, ``pull_updates`` and ``acq_step`` at 0, ``alt_shift_en`` and ``ki_follow`` clear, ``cal_freeze`` set and the wrapper's gains in its registers gives the wrapper's codes cycle for cycle from the first cycle out of the restart. The comparison needs the dither off in both, because the product's LFSR has run since reset, and a preset with no bits below the register's 1/256 LSB. It has one input vector and one output vector, and takes the presets, gains, gear length and dither enable as parameters. Overrides are given to iverilog as ``-Ppll_logic_cosim.NAME=value``, for example through ``make logic LOGIC_PARAMS="-Ppll_logic_cosim.ACQ_UPDATES=96"``. The image is written to ``build/logic/pll_logic_cosim.vvp``.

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

Phase-domain environment
------------------------

``model/pll_env.sv`` (module ``pll_env``) closes the loop around the product RTL in Icarus Verilog, event-driven on a 1 fs time step, and ``model/pll_phase_tb.sv`` (top ``pll_phase_tb``) joins it to ``pll_top``. They are compiled with ``iverilog -g2012 -s pll_phase_tb model/pll_env.sv model/pll_phase_tb.sv rtl/*.sv``. The DCO period follows 1/f² = base + coarse · code_coarse + fine · code_fine from the codes at each tspc edge, with white period jitter, and the tspc output toggles every second DCO cycle. div8 is the self-correcting Johnson counter with its synchronous reset. The detector compares the div_clk edge nearest each reference edge with it, adds its offset and Gaussian decision noise, decides at random within its metastable spread, and shows the decision on ``early`` one reference cycle later. A divider edge further than a quarter period away is judged by the div_clk level, as the latch does. The DCO has no flicker noise and its bank settles at once.

===========================  ==========================  =====================================================
Plusarg                      Default (tt)                Meaning
===========================  ==========================  =====================================================
``+inv_f2_base=``            3.40750e-20 s²              1/f² at both codes 0
``+inv_f2_coarse=``          1.09870e-22 s²              1/f² a coarse step (frequency down)
``+inv_f2_fine=``            -1.9376e-24 s²              1/f² a fine LSB (frequency up)
``+dco_jitter_fs=``          3                           rms white period jitter a DCO cycle
``+dco_start_ns=``           300                         DCO start after ``bias_en``
``+dco_dead=``               0                           1 for an oscillator that never starts
``+pd_offset_ps=``           0                           detector offset, positive settles div early
``+pd_sigma_ps=``            0.1                         rms decision noise at the detector
``+pd_meta_fs=``             5                           spread of random decisions
``+div_delay_ps=``           100                         tspc rising edge to div_clk
``+st_delay_ps=``            60                          tspc rising edge to st0..st3
``+st_rise_ps=``             st_delay_ps                 tspc rising edge to the rise of st0, st1, st2, st3,
                                                         four values separated by commas
``+st_fall_ps=``             st_delay_ps                 the same, to their fall
``+count_delay_ps=``         150                         div_clk to div_count (buffer and counter clock)
``+tspc_delay_ps=``          20                          tspc output through its tap to the counter's pin
``+ref_phase_ps=``           0                           reference phase against the DCO's start
``+ref_jitter_fs=``          20                          rms reference edge jitter
``+ref_mod_ps=``, ``_hz=``   0, 1e6                      sinusoidal reference phase modulation
``+ref_step_ps=``, ``_us=``  0, off                      reference phase step at a time
``+seed=``                   1                           integer seed
``+run_us=``                 12                          run length from reset release
``+mode=``                   reset                       ``reset``, or ``preset`` (search skipped, codes of
                                                         the tuning for 5.0 GHz)
``+preset_offset_lsb=``      0                           preset mode: fine preset offset
``+preset_band_offset=``     0                           preset mode: coarse preset offset
``+reg_NAME=``                                           register override (decimal), written in BIAS_WAIT
``+stats_from_us=``          off                         mean and rms phase error, decision correlations
``+trace=PATH``                                          one line a reference cycle
===========================  ==========================  =====================================================

The state and tspc delays' defaults are estimates that predate the counter tap. Only johnson_wrap sets the measured ones, and every other case, the model bench's lock sweep among them, runs with the defaults.

A trace line holds the time (ns), the phase error at the detector (ps, ±3200 when no divider edge is near), the coarse code, the fine code with its fraction, the state, the lock flag and the decision. The run prints ``lock_time_us`` (reset release to the first lock flag, -1 if never), ``locked``, ``state``, ``coarse``, ``fine``, ``fail``, ``cal_fail``, ``sat_fail``, ``researches``, ``cal_kp_m``, ``cal_limit``, ``phase_error_ps`` (largest absolute error from the first lock flag to the end, -1 without lock), ``lock_losses`` and ``relock_us``, and with ``+stats_from_us`` also ``mean_error_ps``, ``rms_error_ps`` and ``corr_1`` to ``corr_15``.

In reset mode, a sweep of six seeds and reference phases a corner (pll_phase_tb, model, the defaults of an earlier revision with four lock windows) locked in 7.05 to 8.08 µs at tt, 6.64 to 7.25 µs at slow and 6.23 to 6.64 µs at fast, with at most 0.30 ps of error after the flag. The search ends at about 3.6 µs, so the gears and the lock detector take 2.6 to 4.5 µs. Sixteen reference phases 400 ps apart with seeds 20 to 35 gave at worst 8.08 µs at tt, 7.46 µs at slow and 7.25 µs at fast, with at most 0.4 ps of error after the flag.

The lock time depends on the DCO's own jitter, which the environment takes as 3 fs a cycle by default. Runs at tt with seeds 1 to 8 and reference phases 800 ps apart gave:

=========================  ==========================  ===============================
DCO jitter, fs a cycle     lock_time_us                phase_error_ps after the flag
=========================  ==========================  ===============================
3                          6.43 to 7.87                0.31 or less
5                          6.43 to 9.30                0.39 or less
7                          6.64 to 10.12               0.73 or less
10                         8.07 to 10.33               1.17 or less
=========================  ==========================  ===============================

These are runs of this revision (``pll_phase_tb``, model, no loss of lock). With four lock windows and the earlier end of tracking without lock, the same runs gave 6.64 to 8.08, 6.64 to 9.51, 6.84 to 10.33 and 8.28 to 12.17 µs.

With more jitter the phase wanders further within the 2 MHz tracking loop, and the lock detector's windows see longer runs, in the acquire ramp, which waits for settled windows, and in tracking, where lock needs three. The ramp judges its windows by ``settle_run`` (12) and lock by the longer ``lock_run`` (24): with one threshold of 12 for both, the same runs at 5 fs gave 8.48 to 13.60 µs. With ``unlock_run`` at 48, one run at 5 fs lost lock on a run of 49 decisions and swung 23.7 ps in the new acquisition, so a loss now needs a run over 128 decisions, which a reference step of 1 ns still gives at once. The DCO's jitter from its fitted phase noise decides which row applies, and the model bench's lock_time at each corner will show it.

Verification
------------

The logic bench (``bench/logic.py``, ``signoff sim signoff/pll.toml logic --corner tt`` or ``make logic-bench``) builds its images from source, runs its cases one after another and prints ``failures`` and ``cases``. A case that fails is printed with its name and counted. The loop cases run ``pll_phase_tb`` with each corner's fitted DCO, taken from the dco bench's results in the case table ``tests/cases/logic/dco_fit.txt``. A lock case passes with the lock flag within 10 µs, at most 15 ps of phase error from the flag to the end, TRACK, no failure bit and the band next to the ideal one.

Results of ``signoff sim signoff/pll.toml logic --corner tt`` on this revision (model, failures = 0, cases = 20):

===============================  ========================================================  ====================================
Case                             Checks                                                    Result
===============================  ========================================================  ====================================
lock_tt, lock_slow, lock_fast    lock from reset on the fitted DCO                         7.66, 7.05, 6.02 µs, 0.25, 0.26,
                                                                                           0.22 ps, bands 56, 24, 99
count_within_one                 band 60 half a count above the target at mid-scale        7.05 µs, band 60
band_edge                        5.0 GHz midway between bands 59 and 60                    7.66 µs, band 59, fine 99.6
fine_saturation_research         preset three bands low with fine 255, one re-search       1 re-search, 4.79 µs, band 58
                                 and lock
fine_saturation_fail             coarse step a fifth of the fit, 14 bands off: FAIL        FAIL, sat_fail, 2 re-searches
                                 with sat_fail after two re-searches
range_below_target               DCO top at 4.9 GHz: FAIL with cal_fail                    FAIL, cal_fail, band 0
dead_oscillator                  no DCO edge: FAIL with cal_fail                           FAIL, cal_fail
calibration_from_high            tracking Kp mantissa 135: within 0.7 to 1.4 of 33.8       32 (0.95)
calibration_from_low             tracking Kp mantissa 8: within 0.7 to 1.4 of 33.8         37 (1.09)
calibration_frozen               mantissa 135 with cal_freeze                              135
calibration_cannot_converge      target -100/128: mantissa at 255 and cal_limit            255, cal_limit 1
loss_and_relock                  1 ns reference step at 12 µs: loss, relock within 10 µs   1 loss, relock 4.51 µs
johnson_wrap                     400 windows of 8 cycles as the reference walks through    0 beyond two counts at each corner,
                                 every Johnson state, with each corner's tap and state     at two 4, 30 and 2 (tt, slow,
                                 delays from ``tests/cases/logic/counter_delays.txt``      fast)
registers                        reset values, two patterns, read-only status, unused      138 checks, 0 failed
                                 addresses, trims and enable
reset_unknowns                   no x or z on any output from reset without a clock,       3169 checks, 0 failed
                                 through 3000 cycles, and after a reset between edges
cosim_sequence                   wrapper codes for a fixed decision sequence against       1200 cycles, 0 differ
                                 ``tests/cases/logic/cosim_sequence.txt``
top_skip_matches_wrapper         ``pll_top`` with the search skipped and the wrapper's     1500 cycles, 0 differ
                                 presets, gains and gear set through its registers,
                                 against the wrapper, dither off in both
synthesis                        Yosys ``read_slang``, ``synth -top pll_top``, no latch    13552 generic cells, no latch
===============================  ========================================================  ====================================

The bench's fault, ``tests/faults/counter_pick_inverted.patch``, makes the counter read the copy nearest its update. On a patched copy the bench printed ``johnson_wrap`` as failed (15 windows off by 16 counts) and ``failures = 1``. With the measured delays of each corner, the counter's testbench on a patched copy read 12, 13 and 13 windows 16 counts off at tt, slow and fast (this branch before merge, run by hand).

pytest runs ``tests/test_rtl.py`` (the loop core's filter and reset testbenches, its synthesis, the d_cosim smoke run and ``pll_gain_cal`` against the model's calibration) and ``tests/test_logic.py`` (the bench's helpers, lock at tt in the environment, the wrapper's recorded sequence, the product against the wrapper with the search skipped, and the fault patch's header).

Place and route
---------------

The logic is placed and routed by the PDK's stock OpenROAD flow (ORFS, platform ihp-sg13g2) from ``flow/run.sh``, with its settings in ``flow/config.mk`` and its constraints in ``flow/pll_top.sdc``. ORFS reads ``rtl/*.sv`` through Yosys' ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``) and leaves out the cosimulation wrapper. The arithmetic is mapped by Yosys' Booth pass with ripple-carry adders, because ABC did not finish on the stock prefix adders (Design failures, Logic flow).

Floorplan
   The die is 743.3 µm square at 35% core utilisation, with the platform's 17.5 µm core margin for the power rings, and global placement aims at a density of 0.50. Pins are placed by the flow's pin placer on Metal2 and Metal3. Routing tracks are made at the cell site's pitches (0.48 µm in x, 0.42 µm in y) on Metal1 to Metal5, and global routing takes 30% off every layer's capacity. Fill uses filler cells only.

Clock tree
   Leaves are clustered by 8 at most, because the library's fanout limit of 8 holds on the clock nets too, and buffers are spaced 100 µm apart from the root. Timing repair after the tree runs in ``flow/post_cts.tcl``, which reads the SDC again with the tree built so that the port budgets count from it, repairs setup within 200 passes and hold with a 50 ps margin, and legalises the placement again.

The constraints are:

=======================================  ===========================================================================
Constraint                               Value and reason
=======================================  ===========================================================================
clk_ref                                  6.4 ns (156.25 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold
div_clk on ``div_count``                 6.4 ns, at no fixed phase to clk_ref; both edges clock the Gray counters
Derate                                   0.95 early and 1.05 late on cells and nets, data and clock paths
div_clk to the Gray synchronizers        at most 1.0 ns, clock latency aside, no hold check. The counter reads the
                                         copy that last changed two Johnson states (1.6 ns) before the state it
                                         samples, and the rest is left to the div_count tree.
clk_ref to div_clk                       at most 6.4 ns, no hold check. Only the synchronized reset crosses, and the
                                         first count after its release changes bit 0 alone.
``st[3:0]``, ``tspc``                    at most 1.0 ns to their synchronizers, no hold check, as for the Gray bits
``rst_n``                                at most 6.4 ns to the reset synchronizer, no hold check
``early``                                input delay 1.0 ns late, 0.1 ns early, from the detector's retiming flop
``reg_addr``, ``reg_wdata``, ``reg_we``  input delay 2.0 ns late, 0.1 ns early, a third of the cycle for the
                                         register port's controller
Codes, ``div_rst``, trims, ``bias_en``   output delay 1.0 ns late, 0 early, for the kit buffers in front of the
                                         bank, the trims and div8
``reg_rdata``, ``lock``, ``fail``        output delay 2.0 ns late, 0 early
Ports                                    driven by sg13g2_buf_4, outputs loaded with 10 fF, fanout at most 8
=======================================  ===========================================================================

Clock groups are not used, because OpenSTA lets them override the bounds on the crossings. Port delays count from the mean clock arrival at the registers once the tree is built.

The flow repairs timing at the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners together (``CORNERS = slow fast``). The bench ``bench/flow.py`` then times the routed design once for each corner, with that corner's Liberty alone, the SDC and the flow's extracted SPEF, and reads the derate back as the ratio of a register endpoint's arrival with and without the SDC's derates. Power is taken at the typical Liberty (1.2 V, 25 °C) on the routed netlist and SPEF, with an activity of 0.1 toggles a clock period on every data input and both clocks at 156.25 MHz. ``make flow`` runs the bench in ``build/flow/bench``.

Results of the flow bench in the whole CI run of commit f691f26, from the routed logic (the first column), and of ``signoff sim signoff/pll.toml flow`` on commit 7e4563e, before the lock detector and calibration changes:

=============================  ============  ============  =============
Figure                         f691f26 (CI)  7e4563e       Specification
=============================  ============  ============  =============
Worst setup slack              -9.36 ns      -10.58 ns     at least 0
Setup slack at fast            -0.28 ns      -0.71 ns
Worst hold slack               0.056 ns      0.056 ns      at least 0
Route and antenna violations   0             0             0
Derate                         5.00%         5.00%         at least 5%
Cells                          18877         19373
Area                           214288 µm²    219034 µm²
Power at typical               32.4 mW       37.2 mW
Flow CPU time                  73.3 min      61.7 min
=============================  ============  ============  =============

On commit 7e4563e the worst setup slack was -10.58 ns at slow and -0.71 ns at fast, at the band search's ``numerator`` register and the PI filter's ``code``, whose arithmetic takes about 17 ns at slow in one clk_ref cycle. No repair in the flow closes them (Design failures, Logic flow), and the RTL must spread them over more cycles. Hold was 0.203 ns at slow and 0.056 ns at fast. Detailed routing ended with no violation after 5 iterations, and check_antennas found no net or pin violation. The flow took 61.7 CPU-minutes (34 minutes on 2 threads), of which detailed routing took 47, and 73.3 CPU-minutes (39.8 minutes) in the CI run with the machine full, against the 8 CPU-minutes in the architecture's CI budget. The power at typical was 37.2 mW (32.4 mW in the CI run) against the 2 mW that the architecture's budget gives the logic. Of it, 19.5 mW is in the combinational logic, 9.3 mW in the flip-flops and 8.3 mW in the clock tree. The RTL has about 1000 flip-flops, every one clocked on every cycle with no clock gate.

The flow now runs on four threads at 35% core utilisation and a placement density of 0.50, because it starts late in CI beside the transistor loop and its detailed routing set its time. Flow runs by hand on the same RTL (ORFS's own make, machine loaded) took 17.4 minutes at 50%, of which detailed routing took 12.9 minutes (45 CPU-minutes) from 4427 violations, and 15.1 minutes at 35%, of which detailed routing took 9.0 minutes (33 CPU-minutes) from 4080. ``signoff sim signoff/pll.toml flow`` on this revision before commit then gave a worst setup slack of -9.12 ns at slow and -0.19 ns at fast, hold 0.222 and 0.063 ns, no routing or antenna violation, 19001 cells and 32.8 mW, in 15.3 minutes and 45.7 CPU-minutes.

Not run
-------

The transistor loop was not run with this revision, and the wrapper it compiles is checked here only against its recorded code sequence. The lock time over starting phases across a whole reference period at every corner belongs to the model bench.
