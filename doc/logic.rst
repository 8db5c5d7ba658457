Loop logic
==========

The loop logic turns the bang-bang detector's decisions into the DCO's coarse and fine codes, finds the band at start-up, holds the loop gain and reports lock. The top module is ``pll_top`` in ``rtl/``. Every flip-flop but the frequency counter's Gray counters and the reference watchdog's div_clk side runs on clk_ref at 156.25 MHz, and those run on div_count, the frequency counter's buffered copy of div_clk. One asynchronous active-low reset, ``rst_n``, is released through a two-flop synchronizer on clk_ref, and every output is a flip-flop or a function of flip-flops that is defined while reset is held, with or without a clock.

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
``pll_ref_watchdog``      loss of the reference, seen from div_count
``pll_clock_gate``        latch-based clock gate, the kit's sg13g2_lgcp_1 in synthesis
``pll_logic_cosim``       loop core wrapper for d_cosim and the transistor loop's coupling
========================  ==================================================================

Sequencer
---------

=============  =====  ===========================================================================
State          Code   Action and exit
=============  =====  ===========================================================================
RESET          0      ``bias_en`` low, clears the status bits; next cycle BIAS_WAIT
BIAS_WAIT      1      ``bias_en`` high on the start band, div8 held in reset, waits ``bias_wait`` cycles; then
                      ACQUIRE with the preset codes if ``skip_search`` is set, else BAND_SEARCH
BAND_SEARCH    2      div8 running, the search drives the coarse code with the fine code at 128;
                      ACQUIRE with its codes, or FAIL with ``cal_fail``
ACQUIRE        3      div8 restarted, then pull-in and acquire gears; TRACK when the gear
                      reaches tracking; re-search or FAIL with ``sat_fail`` on saturation;
                      BAND_SEARCH with ``search_again`` on two counts far off
TRACK          4      tracking gear and calibration; ACQUIRE on loss of lock; BAND_SEARCH
                      with ``search_again`` on two counts far off
FAIL           5      codes held; left only through reset or ``enable`` low
=============  =====  ===========================================================================

``enable`` low returns every state to RESET. The bias block and the DCO are off while reset is held and in RESET, so a part held in reset or without a reference draws no tail current. ``bias_en`` comes from a flip-flop that is set on entering BIAS_WAIT and cleared only by reset or ``enable`` low, because a fall re-arms the DCO's start boost. On entering BIAS_WAIT the codes are coarse 16 at fine 128, a band at or above 4.9 GHz at every corner, where the DCO's start-up ratio holds (document "DCO tank", section "Start-up"). The bias block takes 0.65 to 0.93 µs from its enable to bring the tail current within 1% of its final value (hand runs of the model bench's bias run), longer than the 0.5 µs of ``bias_wait`` at its reset value, so the band search's first window starts on a bias still settling. The model bench adds the excess to the lock time.

Outside ACQUIRE and TRACK, and for the first 8 cycles of every entry to ACQUIRE from BIAS_WAIT, BAND_SEARCH or a re-search, the loop core is held on restart: its integrator, code and coarse code follow the sequencer's presets, its ΣΔ is cleared and its gear is back at the start.

div8's reset ``div_rst`` is high in RESET and BIAS_WAIT and for the first 4 cycles of such an entry to ACQUIRE. It comes from a flip-flop on the falling edge of clk_ref, so div8 restarts half a reference period before the next rising edge and its first output edge follows four tspc edges later, within one tspc period of that rising edge. The starting phase error is therefore bounded by one tspc period (0.8 ns) plus the divider's delays. The filter starts 4 cycles after the release, so that its first decisions come from the restarted divider. A loss of lock restarts the gears without a restart of div8 or a new preset.

In ACQUIRE, 64 consecutive updates with ``fine_sat`` move the coarse code one band towards the rail that the fine code holds and restart ACQUIRE with the integrator at ``255 - band_lsb`` or ``band_lsb``, where the frequency of the rail was. A third band move with no lock since the one before it, or a move beyond coarse 0 or 127, ends in FAIL with ``sat_fail``. The count of band moves (``researches``) starts again at one on the first move after a lock, so that a DCO which drifts through several bands while the part runs is followed band by band. The sequencer's clock gate opens for one edge when lock is first set in TRACK, so that the sequencer notes the lock. A DCO more than about two bands beyond the fine range slips cycles, so its decisions alternate in runs shorter than 64 updates and this rule does not see it. The lock detector's count does. Two full counts in a row more than two bands from the target, in ACQUIRE or in TRACK, start a new band search and set ``search_again`` (bit 2 of 0x35), which is cleared only in RESET. The new search also clears the count of band moves.

Temperature after lock
~~~~~~~~~~~~~~~~~~~~~~

At held codes the DCO's frequency falls as the die warms, by 0.45 to 0.65% from 27 to 105 °C and by 0.69 to 0.98% from -40 to 105 °C (34.8 MHz at tt and 49.0 MHz at fast), while the fine range spans about 27 MHz and one band about 55 fine LSB (temperature bench, ``make temperature`` on commit 7bdd3af, transistors with the extracted bank, codes for 5.0 GHz at 27 °C). A part that locks at one temperature therefore changes band as the die warms or cools. The tracking gear follows the drift on the fine code until the code reaches its rail. Lock then falls on a run over ``unlock_run``, and in ACQUIRE the saturation moves the coarse code one band with the integrator at ``255 - band_lsb`` (or ``band_lsb`` when cooling), restarts div8 and acquires again. Each move therefore leaves ``lock`` low for about 4 µs, and the output's phase is not kept across it. The gain calibration starts again from ``kp_trk_m`` at each move, and ``cal_settled`` is set again once its descent ends.

==========================  ============  ============  ============
Move after lock             tt            slow          fast
==========================  ============  ============  ============
27 to 105 °C                1 band        1 band        4 bands
-40 to 105 °C               3 bands       2 bands       7 bands
105 to -40 °C               4 bands
Longest loss of ``lock``    4.15 µs       3.95 µs       4.15 µs
==========================  ============  ============  ============

The figures are from the temperature lock bench in the whole CI run of commit edaf203 (model, the drift of the temperature bench at 0.35% a millisecond), and a run by hand on the revision before the gate's wake term moved into the sequencer gave the same. The number of moves depends on where in the fine range the loop locked, and each band gives about 55 LSB of room after the first move, because the integrator starts where the rail left the frequency.

The loop follows a drift as fast as a die can heat. A drift faster than the tracking gear can follow is not recovered in every case. With a drift of -0.5% at 2% a millisecond at tt (run by hand on the logic of commit 8f2d7a9, whose count of band moves does not enter this case, model), the loop lost lock during the drift and was still in ACQUIRE's last gear about 240 µs after the drift had stopped, slipping with its fine code near 178, about 40 LSB (4 MHz) from the code the drift called for (estimated from the fit). That is too little for the far count and too much for the gear to pull in, and the fine code never saturated. ACQUIRE has no time limit that would restart it.

Loss of the reference
~~~~~~~~~~~~~~~~~~~~~

Every register but the Gray counters and the watchdog's div_clk side runs on clk_ref, so the logic stops with the reference. ``pll_ref_watchdog`` watches a flip-flop that toggles on every reference edge through a two-flop synchronizer on div_count. On the eighth div_clk period in a row with no change (about 50 ns) it sets its flag ``lost``, which clears ``lock`` through one gate with no reference edge. The codes hold, so the DCO runs on in holdover at the held coarse and fine codes. A running reference changes the bit at least every third sample over the DCO's whole range, so jitter, a 1 ns phase step and an offset of 1000 ppm never set the flag. In RESET, BIAS_WAIT and the first 4 cycles of an entry to ACQUIRE, div_clk is held and the watchdog cannot fire.

When the reference returns, the flag reaches clk_ref through a two-flop synchronizer and sets ``ref_lost`` (bit 3 of 0x35), which stays set until 0x35 is written. Its rising edge is one cycle that the sequencer acts on:

=============  ==============================================================================
State at loss  Action when the reference returns
=============  ==============================================================================
ACQUIRE        ACQUIRE again from the held coarse and fine codes, div8 restarted, calibrated
TRACK          gain kept, no band search
BAND_SEARCH    the search starts again from its first trial, because the held code may be a
               trial at a rail and the gap spoils the open window's count
=============  ==============================================================================

The flag clears only after clk_ref has acknowledged it with the lock detector's own flag low, through a four-phase handshake, so ``lock`` cannot pulse high on release. The sequencer acts on the edge of the synchronised flag, not its level, because holding ACQUIRE's restart for as long as the flag stands would hold div8 in reset and div_clk with it, and the watchdog could then never release.

While the reference runs, the count of quiet periods stays at 0 and the flag and the acknowledge's synchronizer hold 0, so their flip-flops are clocked through two gates on div_count only while the toggle has stopped, the count is nonzero or a loss is being acknowledged. Only the toggle's synchronizer and its last value run on every div_count edge.

Frequency counter
-----------------

A 10-bit Gray counter counts rising edges of div_count, and a copy takes its value on every falling edge. Both copies, the div8 state pins st0 to st3 and the tspc output pass two-flop synchronizers into clk_ref. The sampled Johnson state gives the place in the div_clk cycle, and the copy is picked by it:

=================  ==========================  =====================================
Johnson index      Copy                        Last update of that copy
=================  ==========================  =====================================
2, 3               falling-edge copy           at index 7 to 0, two or more back
4, 5               falling-edge copy plus 1    at index 7 to 0, four or more back
6, 7, 0, 1         rising-edge copy            at index 3 to 4, two or more back
=================  ==========================  =====================================

div_clk rises between index 3 and 4 and falls between 7 and 0, so a copy that the reference edge catches in its update is never read, and the Gray code and the Johnson state each change one bit at a time. The snapshot in DCO/2 periods is ``{copy, index + 4, not tspc}``. A window count is the difference of two snapshots ``window`` cycles apart, and a window of 104 cycles (0.666 µs) counts 1664 DCO/2 periods at 5.0 GHz, so one count is 3.0 MHz of DCO frequency.

The tspc level and the Johnson state are read at the same edge. The state follows a rising tspc edge by div8's delay from its clock to st0 to st3 (246 to 301 ps at tt on transistors), and the tspc output reaches the counter as tspc_count, through a tap of five kit buffers in ``pll`` with about the same delay (279 ps at tt, document "Feedback divider", section Counter tap). A reference edge between the tap's edge and the state pin's edge reads the level and the state of two different moments, which is two DCO/2 periods off. A window count is therefore within one count of the periods counted by the environment, and within two when one of its snapshots falls in that gap. The four state pins differ among themselves (by 54 ps at tt and 76 ps at slow), so no single tap meets all of them, and the bench's case johnson_wrap, run with each corner's measured delays, still reads two counts off in 4, 30 and 2 of 400 windows at tt, slow and fast. The case's reference walks about 15 ps a window, so every gap wider than that adds its crossings in full, which is why slow, with the widest spread, gives the most. With the same state delays and 20 ps on the tspc pin, as without the tap, the tt case gave 39.

The counter serves the band search in BAND_SEARCH and the lock detector in ACQUIRE and TRACK. A start from either takes a new snapshot and restarts the window. The Gray counters run on every edge of div_count and are never held by an enable or a clock gate, in any state, because a snapshot taken across a hold reads the periods of the whole hold as one window, and a count of 6656 for 1664 would send a locked loop to BAND_SEARCH. The synchronizers, the window flags and the start and count registers are clocked only while no window is open, through a pending start and over the last four cycles of a window, so every snapshot follows at least three synchronizer edges and none reads a stale copy. A start that cuts an open window short waits for those three edges before its snapshot, so its count ends up to three cycles later, while back-to-back windows in TRACK and starts from an idle counter keep their timing. The Gray counters wrap at 16 384 DCO/2 periods, which a window of up to 511 cycles reaches only above 10 GHz.

Band search
-----------

1/f² is linear in both codes, so the search counts two bands and computes the third:

1. Coarse 0 and coarse 127, fine 128, one window each (count_top, count_bottom).
2. With counts for frequencies, the band for the target count N0 is ``127 (top² - N0²) bottom² / ((top² - bottom²) N0²)``, computed to half a band and rounded.
3. The computed band is counted on a double window (1.5 MHz a count), and the fine preset is ``128 + (2 N0 - count) fine_per_count / 8`` LSB.
4. A preset more than half of ``band_lsb`` from 128 moves the band by one and the preset by ``band_lsb``, so the band is the nearest to 5.0 GHz within the counts' error and the fine code starts within a few LSB of it.
5. A count of zero (dead oscillator), a range whose top count is not above its bottom count, or a band at coarse 0 or 127 whose double-window count misses the target by more than ``rail_tolerance`` counts in either direction (a signed comparison of ``2 N0 - count``), ends the search with ``cal_fail``.

Each code step is followed by ``settle`` cycles before its window. The search returns to IDLE in any sequencer state but BAND_SEARCH, and a ``start`` while it runs begins again at the first trial. A window that ends in the first cycle of the search's own window is left over from a restart or from the lock detector, and its count is not taken. With the reset values the search takes 494 cycles from ``start`` to ``done`` (3.16 µs), 2 × (8 + 104) + (8 + 208) of them in settling and windows.

Every product of the search runs on one serial unit, one multiplier bit a cycle, so that no path between two registers holds more than one carry chain of about 18 bits in a clk_ref cycle and none is a multicycle path. A squarer forms the square of a 13-bit operand one bit a cycle, least significant bit first. While the bottom window is counted it forms N0² and top², and serial subtractors form ``254 (top² - N0²)`` from their bits, in 86 cycles. After the bottom count the bits of bottom² are taken, one cycle late, by two shift-and-add rows at once. The numerator row adds ``254 (top² - N0²)`` for each bit of bottom², and the denominator row adds N0² for each bit of ``top² - bottom²``, which a serial subtractor forms from the same bits and top². The same pass finds an empty range. Each row adds in two halves, the upper half formed for both incoming carries.

==================  ====  =============================================================================
Register            Bits  Contents
==================  ====  =============================================================================
``target_squared``  26    N0², then ``2 N0 - count`` for the preset
``scaled``          34    ``254 (top² - N0²)``
``numerator``       61    the top count, then ``254 (top² - N0²) bottom²``, then remainder and quotient
``denominator``     52    top², then ``(top² - bottom²) N0²``, then the preset
``square_partial``  13    the squarer's partial sum
==================  ====  =============================================================================

A restoring divider then gives one quotient bit a cycle for nine cycles, with the remainder compared and subtracted in 9-bit sections whose carries are selected. The first bit only marks a quotient of 256 or more, which gives band 127. The preset's product ``(2 N0 - count) fine_per_count`` runs on the denominator row for eight cycles after the final count, starting from 1024. It is formed modulo 2^19 as the upper 19 bits of the 32-bit preset, which wrap as the 32-bit value does. The serial products take 29 cycles more per search than the previous revision's single-cycle products (0.19 µs). A bottom window shorter than the work on the top count (``window`` under about 86 cycles) makes the search wait for it. The search takes ``target_count``, ``fine_per_count``, ``band_lsb`` and ``rail_tolerance`` when it starts, so a write to them during a search acts from the next search.

``tests/rtl/pll_band_search_match_tb.sv`` runs the search beside its previous revision (``tests/cases/rtl_reference``) on random counts and settings, each with a counter of the product's timing, and compares the band and window of every count, the final band, the fine preset and ``cal_fail``. One search in eight is first started alone and started again, with the previous revision, up to three windows later. At a rail the previous revision compared through unsigned casts, so there ``cal_fail`` is checked against the signed rule instead. A search that did not wait for its bottom window may take at most 29 cycles more than the previous revision.

Gears
-----

======================  ======================  ==========================  =============================
Gear                    Kp (LSB a decision)     Ki (LSB a decision)         Length
======================  ======================  ==========================  =============================
pull-in                 16                      1/16                        ``pull_updates`` (32)
acquire, start          16                      1/2                         ``acq_step`` (12) updates and
                                                                            a settled window a stage
acquire, end            1/8                     1/256                       8 stages at the reset values
tracking                calibrated (40, 0:      mantissa follows Kp, -6:    until loss of lock
                        0.156)                  2.4e-3
======================  ======================  ==========================  =============================

The pull-in gear pulls the phase in from the divider restart with a large Kp and little integral gain, so the integrator does not wind up while the phase error is large. The acquire gear then halves both exponents after every stage of ``acq_step`` updates, but only once a window of the lock detector has been settled (no run over ``settle_run``), so a loop that has lost the phase keeps its gains until it returns. The integrator keeps its value across every shift.

The ramp stops at the first stage whose Kp is no larger than the calibrated tracking Kp (``cal_kp`` at ``kp_trk_e``), and after ``acq_halvings`` halvings at the latest. Smaller acquire gains would only cost time, because the tracking gear takes over at the higher gain. ``pll_top`` compares the two gains from the exponents and the places of the mantissas' leading ones, and registers the number of halvings. With the reset values and the start of 40 the ramp stops after 7 halvings, at Kp 1/8 and Ki 1/256 LSB. The last stage also runs its ``acq_step`` updates and ends on a settled window before the gear shifts to tracking, so the hand-over comes from a loop that has held the phase at the final acquire gains. This bounds the integrator's residual at the hand-over (section Lock detector). With ``acq_step`` at 0 the acquire gear keeps its gains and lasts ``acq_updates`` updates or until the first alternation, which is how the transistor loop's short gears are set.

Loop-gain calibration
---------------------

In TRACK, unless ``cal_freeze`` is set, the calibration compares each decision with the one ``cal_lag_a`` decisions before it and with the one ``cal_lag_b`` decisions before it. Each comparison counts +1 when the two decisions are equal and -1 when not, and the calibration sums the first count less the second over a block of 2^``cal_block`` decisions. With ``cal_lag_b`` at 0 the second count is left out, and the sum is the correlation at ``cal_lag_a`` alone. A sum above ``cal_target``/128 of the block means the loop is too slow and raises the tracking Kp mantissa by a sixteenth, otherwise it is lowered by a sixteenth (at least a sixteenth of a mantissa LSB). From the fourth reversal of the steps' direction the step halves in stages down to a 256th of the gain on blocks of 2^14 or longer, with the same least step, and ``cal_settled`` is set when it gets there (section Settled flag). The mantissa starts at ``kp_trk_m`` on every restart of the loop core and keeps its value across a loss of lock. The tracking Ki mantissa follows it when ``ki_follow`` is set, so Kp/Ki stays at 64 with the reset exponents of 0 and -6.

The mantissa stays within ``cal_kp_min`` and ``cal_kp_max``. ``cal_limit`` is set by a block whose step would have passed a bound and was held at it, and cleared by the next block whose step ends within the bounds and by a restart. A step that lands exactly on a bound does not set it.

The second lag is there for the DCO's flicker noise. Its slow wander lifts the correlation of every short lag by about the same amount, so a single-lag target moves the calibrated gain with the flicker, which differs by corner. The difference of a lag beyond the loop's latency and a short lag removes that common part, and it still falls with Kp because the long lag falls faster. ``cal_lag_a`` must lie beyond the loop's latency of about four decisions (5 or more), because up to lag 4 the correlation does not fall steadily with Kp. The guard below does not check this.

Reset values
~~~~~~~~~~~~

The reset values are the settings that the model bench runs at every corner: lags 6 and 2 (``cal_lag`` 0x26), a target of -7/128, blocks of 2^14 decisions (105 µs), mantissas 4 to 255, and a tracking Kp of 40 at exponent 0 with Ki following it at exponent -6. The model bench reads them from the ``reset_value`` function of ``pll_regs`` (document "Loop model", section "Phase-domain loop"), so its loop_bandwidth is that of a part that leaves reset with no register written. The start of 40 at exponent 0 is the same gain as 160 at exponent -2. At exponent -2 the 8-bit mantissa could not hold four times the calibrated gain of about 180, while at exponent 0 both four times the nominal (179) and a quarter of it (11) can be written.

Earlier reset values kept lag 8 alone, a target of 5/128 and blocks of 2^8, found in the phase-domain environment at its default decision noise of 100 fs. With the 353 to 850 fs that the model bench measures, the Python loop calibrated them to 0.63 to 0.95 MHz, below the bandwidth row, so the model's settings replaced them (Design failures, section "Loop logic").

Settled flag
~~~~~~~~~~~~

``cal_settled`` (bit 0 of 0x35) is set when the calibration's step has come down to its finest size, and a restart clears it. Far from its steady gain the calibration steps the same way in every block, so the first reversal of the steps' direction marks the crossing of the steady gain and the later ones come from the noise of each block about it. From the fourth reversal the step is a 32nd of the gain, a 64th after 8 blocks, a 128th after 16 more and a 256th after 32 more. The flag is set at the block end that brings the step to a 256th, 56 blocks (5.9 ms) after the fourth reversal on blocks of 2^14. A calibration that keeps pushing against a bound does not reverse and never settles.

On a shorter block the finest step is one bit coarser for each bit the block is shorter, and the flag is set when the halvings reach it:

=================  ============  =========================================
Block              Finest step   ``cal_settled`` after the fourth reversal
=================  ============  =========================================
2^14 and longer    1/256         56 blocks
2^13               1/128         24 blocks
2^12               1/64          8 blocks
2^11               1/32          at the reversal
2^10 and shorter   1/16          at the reversal
=================  ============  =========================================

Sixteen steps in one direction take the step back up by one halving, and the halvings go on from the start of that stage, so that a 256th returns to a 128th for 32 blocks. From a 32nd the step is a sixteenth until the next reversal. The flag stays set. In runs of ``budget.PhaseLoop`` on the tt figures of the model bench (8 seeds of 8 million cycles, 51 ms, model) no walk made such a run after its fourth reversal.

A single block of 2^14 decisions tells on which side of the steady gain the gain lies only weakly. In runs of the same loop with the mantissa held (4 seeds of 1.2 million cycles each, model) the blocks raised the gain in 66% of cases at a mantissa of 38, 50% at 42 and 29% at 46. With sixteenths throughout, the settled mantissa wandered by about ±20% about its mean at tt (33 to 51 over 8 seeds), and a slow-like part frozen at its low tail gave 1.35 MHz. A fixed step of a 128th from the fourth reversal held 8 seeds within 10.1% of their mean at tt in the CI run of commit 32d853c, because the gain at the fourth reversal still carries the walk of sixteenths (-16% to +29% of the mean in 32 seeds) and a 128th brings it back by at most 0.8% a block. Steps that halve after stages twice as long as the one before make the walk close to a running mean of the block outcomes, and the flag waits until that mean spans about 60 blocks.

In the model bench (``signoff sim signoff/pll.toml model --corner C``, 8 seeds of 1.8 million cycles, every block end from the flag, model) the settled mantissa stayed within 5.1% of its mean of 41.64 at tt (39.75 to 43.75), 4.6% of 48.38 at slow (46.44 to 50.62) and 6.5% of 38.24 at fast (35.75 to 39.56). The four seeds of its tracking loop set the flag after 62 to 71 blocks at tt (6.5 to 7.4 ms), so the flag follows lock by about 7 ms. In runs of ``budget.PhaseLoop`` on the tt figures (64 seeds of 1.8 million cycles, model) every group of 8 seeds stayed within 4.8 to 7.9% of its mean, the gain at the flag lay within -6.4% and +6.8% of the mean of all 64, and the flag came after 61 to 76 blocks. A 256th on blocks of 2^14 lets the gain follow its steady value by 0.39% a block, or 37% of the gain a second, and with the outcomes' slope above a drift of 1% of the gain a second leaves it about 0.01% behind.

The coarser step on short blocks is there because a short block decides far less surely. On blocks of 2^10 the flag was set at 0.29 of the nominal gain in the case calibration_from_low, where about 70% of the blocks step upward, and with a 128th the mantissa stayed at 13 of 44.75 after 400 µs.

Guards
~~~~~~

A calibration register that holds a value the calibration cannot use reads back as written, but the calibration runs on a usable value in its place and ``cal_guard`` (bit 1 of 0x35) is high for as long as the value is held:

===========================================================  ==============================
Value written                                                Value used
===========================================================  ==============================
``cal_lag_a`` of 0                                           lags 6 and 2, the reset pair
``cal_lag_b`` nonzero and equal to or above ``cal_lag_a``    lags 6 and 2, the reset pair
``cal_kp_min`` of 0                                          floor of 1
``cal_kp_max`` of 0                                          ceiling of 1
``cal_kp_min`` above ``cal_kp_max``                          floor equal to the ceiling
``kp_trk_m`` below the floor or above the ceiling            start at that bound
``cal_block`` of 0                                           blocks of 2 decisions
===========================================================  ==============================

A lag pair out of order or equal falls back to the reset pair, because neither a single lag nor the pair as written holds the reset target. A start outside the bounds is only pulled in on the next restart, and a mantissa left beyond a bound written in TRACK is pulled in at the next block's end. A write to ``cal_block`` that makes the block shorter than the decisions already counted ends the block at once, so the block counter never runs on to its 15-bit wrap.

The usable settings, the block's length and its thresholds are registered, so a write takes effect one cycle later. These registers are clocked only on an edge where a usable value differs from the one in use. The target is held as the largest sum that is not above ``cal_target``/128 of the block, which needs 17 bits at blocks of 2^15, and the block's end compares the sum so far with that threshold less each of the five products a decision can add (-2 to 2), so the decision's product picks one of five compares. Both outcomes of the step, raised and lowered and each clamped to the bounds, are registered on the edge after the gain, its step or the settings change, and the block's end only picks one. A block of one decision would end before those outcomes follow the last step, which is why a ``cal_block`` of 0 runs as 1. With the guards and clamps in one cycle, the gain's path missed setup at slow by 3.4 ns after placement (Design failures, Loop logic).

A block whose end falls on the edge after a settings change waits one edge, and the decision of that edge is not counted. Its compare and its clamps then come from the same settings, where otherwise the new thresholds would meet outcomes clamped to the old bounds. A block's end takes the count of reversals, the halvings and ``cal_settled`` on with the block size that the block ran with, and only the next block's step follows a write on the same edge, which keeps the settings compare off the path into the flag. Without a write the block ends are those of the model, cycle for cycle.

``tests/rtl/pll_gain_cal_tb.sv`` runs ``pll_gain_cal`` on a recorded decision sequence with a hold and a restart in mid-block, and pytest compares its gain, ``cal_limit``, ``cal_settled`` and ``cal_guard`` after every decision with the model's calibration for fourteen settings, among them a single lag, the ends of the fields and each guarded case. Two of them set the testbench's ``FULL_BLOCK`` to their own short block, so that the random sequence runs the halvings down to a 256th and to a 64th, with runs that take the step back. Further tests check a landing on the ceiling without ``cal_limit``, the flag at the fourth reversal on blocks of 2^3, the first halvings on blocks of 2^14, and a scripted sequence of block outcomes on blocks of 2^8 taken as full, through the whole descent, 31 raises in a row and the descent again, with the size of every step.

Logic bench cases
~~~~~~~~~~~~~~~~~

The calibration cases run ``pll_phase_tb`` in preset mode with the tuning, the DCO jitter, the decision noise, the detector's flip point, the reference jitter and the divider delay that the model bench fitted at tt (case table ``tests/cases/logic/model_noise.txt``). The nominal mantissa is the model bench's calibrated Kp at tt, 179 at exponent -2 or 44.75 at the reset exponent of 0. The direction cases shorten the block to 2^10 decisions (6.6 µs) through ``cal_block`` and run 400 µs. They pass when the mantissa has moved towards the nominal, ends within 0.5 to 1.5 of it without ``cal_limit``, and ``cal_settled`` is set. The band is wider than the bandwidth row for two reasons. One run on blocks of 2^10 wanders by about ±30% about its mean, and the wander pulls the mean below that of blocks of 2^14, because the correlation falls faster above the steady gain than below it. Runs of ``budget.PhaseLoop`` on the tt row of the table (16 seeds, no flicker, model) ended at 27 to 58 after 400 µs from 11, and at 33 to 62 from 180. The guard cases write each value at 10 µs, after lock, on blocks of 2^10 and end at 40 µs. They pass when lock is held with no loss and ``cal_guard`` reads back as 1.

==================================  ===========================================  ========================================
Case                                Setting                                      Result (model)
==================================  ===========================================  ========================================
calibration_from_high               start 179                                    58 (1.30 of nominal), settled at 193 µs
calibration_from_low                start 11                                     37 (0.83 of nominal), settled at 82 µs
calibration_frozen                  ``cal_freeze``, start 179, 30 µs             179, not settled
calibration_cannot_converge         target -100/128, blocks of 2^6, 30 µs        255 with ``cal_limit``, not settled
calibration_guard_lag_order         ``cal_lag`` 0x62                             locked, no loss, flag set
calibration_guard_lag_equal         ``cal_lag`` 0x66                             locked, no loss, flag set
calibration_guard_lag_a_zero        ``cal_lag`` 0x20                             locked, no loss, flag set
calibration_guard_kp_min_zero       ``cal_kp_min`` 0                             locked, no loss, flag set
calibration_guard_start_above_max   ``cal_kp_max`` 20                            locked at mantissa 19, flag set
calibration_guard_min_above_max     ``cal_kp_min`` 60, ``cal_kp_max`` 50         locked at mantissa 50, flag set
calibration_guard_start_below_min   ``kp_trk_m`` 0                               locked, no loss, flag set
==================================  ===========================================  ========================================

The results are those of one run of the logic bench (``SIGNOFF_DIR=<folder> python3 -m bench.logic``) on the RTL of this section, seed 1, which took 115 CPU-seconds in all. The direction cases take about 28 CPU-seconds each and the other calibration cases about 3 each.

Lock detector
-------------

The detector counts the run of equal decisions and looks at windows of 32 decisions (16 updates). A window is settled when no run in it exceeded ``settle_run`` (12), and the first settled window after the pull-in gear sets ``alternation``. In the tracking gear, four windows in a row with no run over ``lock_run`` (24) set ``lock`` if the last full count of the frequency counter lies within ±4 counts of the target. This takes at least 128 decisions (0.82 µs). While locked, a run over ``unlock_run`` (128) or a full count outside ±4 counts clears ``lock`` and returns the sequencer from TRACK to ACQUIRE, where the gears restart from the present integrator. The detector is cleared while the loop core is held and during the pull-in gear, so lock is never flagged while the large acquire gains swing the phase.

Counts
~~~~~~

Once the pull-in gear has ended, the detector runs the frequency counter on back-to-back windows of ``window`` cycles (104, one count for 3.0 MHz), with two cycles between windows, in ACQUIRE and TRACK alike. No window therefore spans div8's restart or the pull-in gear, and a loss of lock, which restarts the pull-in gear, also restarts the windows. Each count is judged against the target and against two bands:

======================  ==========================================  ==================================
Test                    Rule                                        With the reset values
======================  ==========================================  ==================================
lock band               ``|count - target|`` ≤ 4                    1660 to 1668
far off                 ``|count - target| · fine_per_count``       5 counts or more (15 MHz)
                        above ``8 · band_lsb`` (two bands)
======================  ==========================================  ==================================

The far test multiplies by shift and add over eight cycles. A far count twice in a row starts a new band search with ``search_again`` set. A single far count is not enough, because a reference phase step or the start of ACQUIRE can give one count well off. The lock band leaves room for the counter's own race of two counts, and after a 1 ns reference step at tt the counts read +2, -3 and +2 (model). A loop that slips fast enough to make only short runs, and so passes the run-length test, is more than 30 counts off. ``window`` and ``target_count`` are copied while the loop core is held, that is on every entry to ACQUIRE from BIAS_WAIT, BAND_SEARCH or a re-search, and the counts are judged against the copies. A write of either register while the loop runs, which passes through mixed values byte by byte, therefore takes effect at the next entry.

Limits in TRACK
~~~~~~~~~~~~~~~

The tracking gear without lock also returns to ACQUIRE, on one run of 1023 decisions (6.5 µs), or on a second run of 128 decisions after an earlier run of at least 128. The run counter has 10 bits and stops at 1023. Both limits are fixed in ``pll_lock_detect``.

The first limit must outlast the one long run that a converging tracking gear makes. A residual r at the hand-over larger than the tracking Kp drifts the phase until the integrator, moving by Ki = 40 · 2^-14 = 2.4e-3 LSB a decision when every decision is equal, has taken r down to Kp. The phase then returns, so the run lasts about twice (r - Kp)/Ki, 120 decisions for 0.3 LSB.

The second limit keeps a slipping loop from staying in TRACK. A DCO Δf away from 5.0 GHz moves the divider's phase by Δf/f · 6.4 ns a reference cycle, so its decisions change sign every half period of div_clk (3.2 ns), in runs of about 2.5e9/Δf decisions (Δf in Hz). Runs of 128 or more come from offsets below 19.5 MHz. Offsets from about 2.4 to 19.5 MHz are therefore caught on their second run, lower ones on the run of 1023, and from 15 MHz on the counts send the loop back to BAND_SEARCH. With a second run of 255, a hand-over forced 100 LSB (12.1 MHz) off at the bench's tt fit made runs of about 200 decisions and counts of 4, and stayed in TRACK without lock for 30 µs. With 128 it left TRACK and locked at 14.2 µs (case handover_far).

Hand-over and lock time
~~~~~~~~~~~~~~~~~~~~~~~

The model bench's lock sweep (``bench.model.lock_sweep``, 32 runs a corner from reset, tuning moved by ±1.5 MHz, 16 reference phases, 14 µs each) was rerun on this RTL from the tuning, detector, divider and noise figures that the model bench fitted on commit 148c326. The residual is the integrator's distance from the fine code of 5.000 GHz when TRACK is entered.

======  ===============  ==================  ==========================  ===================
Corner  lock_time_us     Worst run           Residual at the hand-over   Before this change
======  ===============  ==================  ==========================  ===================
tt      7.46             +1.5 MHz, 6000 ps   +0.02 to +0.16 LSB          8.07
slow    7.46             -1.5 MHz, 2400 ps   -0.02 to +0.29 LSB          7.87
fast    7.87             +1.5 MHz, 3600 ps   -0.10 to +0.10 LSB          7.46
======  ===============  ==================  ==========================  ===================

The last column is the model bench's own figure on commit 148c326, with three lock windows, no count and a ramp of 9 halvings that handed over right after its last halving. Every run of the sweep locked with its error within 2.9 ps after the flag, none lost lock and none searched again (model). The sweep ran on the whole RTL of this revision, whose band search was also reworked, so the change from the last column is not the lock detector's alone. The fourth window and the count add about 0.2 µs, and the ramp's last halvings, which fell below the tracking gain, took about as much before (Design failures, section Loop logic).

Residuals forced at the hand-over (``+handover_offset_lsb``) with the slow fit's figures, 8 seeds and reference phases each, show what the tracking gear tolerates:

=============  ===================================  ==============================
Residual       Lock after the hand-over             Largest error after the flag
=============  ===================================  ==============================
+0.3 LSB       0.80 to 2.08 µs                      2.55 ps
-0.3 LSB       0.65 to 0.85 µs                      2.41 ps
+0.6 LSB       2.85 to 3.72 µs                      2.57 ps
-0.6 LSB       1.67 to 2.23 µs                      2.41 ps
+1.0 LSB       6.13 to 8.92 µs                      2.17 ps
-1.0 LSB       3.51 to 4.90 µs                      2.38 ps
=============  ===================================  ==============================

No run lost lock after the flag (model, ``pll_phase_tb`` on this RTL, 20 µs each). The sweep's hand-overs came 5.48 to 7.23 µs after reset release with residuals within 0.3 LSB, so a hand-over at that bound still locks by about 9.3 µs.

With the environment's own tt figures and 3, 5, 7 and 10 fs of white DCO jitter a cycle (seeds 1 to 8, reference phases 800 ps apart, 14 µs each), lock came within 6.64 to 7.05, 6.64 to 7.05, 6.64 to 7.05 and 6.64 to 7.25 µs with no loss, against 6.43 to 7.87, 6.43 to 8.08, 6.64 to 9.51 and 6.64 to 9.92 µs on the RTL of commit 148c326 (model).

Logic bench cases
~~~~~~~~~~~~~~~~~

====================================  ==========================================================  =================================
Case                                  Setting                                                     Result (model)
====================================  ==========================================================  =================================
loss_and_relock                       reference phase step of 1 ns at 12 µs                       1 loss, relock 4.51 µs, no search
preset_far_below                      preset 30 bands low (200 MHz)                               search again at 2.42 µs, lock 9.15 µs
preset_far_below_short_gear           as above, ``acq_step`` 0 (tracking at the first             search again at 2.42 µs, no lock
                                      alternation)
preset_far_below_short_runs           preset 38 bands low, ``acq_step`` 0, ``window`` 208,       search again at 3.75 µs, no lock
                                      ``target_count`` 3328, ``fine_per_count`` 50
handover_high_0.15 to _low_0.30       residual of ±0.15 and ±0.3 LSB forced at the hand-over,     lock 0.65 to 0.70 µs after the
                                      0.85 ps of decision noise, 5 fs of DCO jitter               hand-over, no loss
handover_far                          residual of 100 LSB (12.1 MHz) forced at the hand-over      lock 14.68 µs
dco_step_far                          DCO moved 5 bands (about 33 MHz) down at 12 µs              search again at 14.19 µs, relock
                                                                                                  8.39 µs after the loss
rewrite_while_locked                  ``window`` 208 and ``target_count`` 3328 written byte by    no loss
                                      byte at 10 µs
====================================  ==========================================================  =================================

The results are from one run of the logic bench (``SIGNOFF_DIR=<folder> python3 -m bench.logic``) by hand on the revision that added preset_far_below_short_runs. The preset 30 bands low slips in runs of 12 to 13 decisions, which the run-length test alone takes for lock. With the product's gears the count sends it back to the search before the acquire ramp ends. ``tests/faults/lock_ignores_count.patch`` drops the count from the lock condition. Until the start band moved to coarse 16 the short gear's runs were 11 to 12 decisions, within ``settle_run`` (12), so its tracking gear reached its four windows at 2.01 µs, before the count at 2.42 µs, and the fault failed preset_far_below_short_gear. On the start band the runs are one decision longer, the gear never ends on an alternation before the count, and the fault passed every case (CI run of commit d5c97e5). preset_far_below_short_runs guards the count on its own: 38 bands low the runs are shorter than ``settle_run``, and with a count window twice as long the tracking gear's four clean windows come 1.7 µs before the first count. With the fault the loop flags lock at 2.01 µs, loses it four times by 8 µs and never searches again, and the bench fails that case (run by hand).

Registers
---------

The port is synchronous to clk_ref: ``reg_we`` writes ``reg_wdata`` to ``reg_addr`` on a rising edge, and ``reg_rdata`` shows the register at ``reg_addr`` one cycle later. Addresses 0x00 to 0x24 are read and write, 0x30 to 0x35 are read-only status, and every other address reads 0. Each register stores only the bits of its field, and the other bits read as 0. A write to 0x35 clears ``ref_lost``. Exponents are two's complement in bits 3 to 0. The reset values are the product's defaults, and the model bench reads the tracking gains and the calibration settings from them.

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
0x07     acq_halvings         9        most halvings of the acquire ramp, which stops earlier at the
                                       calibrated tracking Kp
0x08     kp_pull_m            128      pull-in Kp mantissa
0x09     kp_pull_e            5        pull-in Kp exponent (16 LSB)
0x0A     ki_pull_m            128      pull-in Ki mantissa
0x0B     ki_pull_e            -4       pull-in Ki exponent (1/16 LSB)
0x0C     kp_acq_m             128      acquire Kp mantissa
0x0D     kp_acq_e             5        acquire Kp exponent at the start of the ramp (16 LSB)
0x0E     ki_acq_m             64       acquire Ki mantissa
0x0F     ki_acq_e             1        acquire Ki exponent at the start of the ramp (1/2 LSB)
0x10     kp_trk_m             40       tracking Kp mantissa, the calibration's start
0x11     kp_trk_e             0        tracking Kp exponent (0.156 LSB)
0x12     ki_trk_m             40       tracking Ki mantissa when ki_follow is clear
0x13     ki_trk_e             -6       tracking Ki exponent
0x14     bias_wait            78       BIAS_WAIT length, cycles (0.5 µs)
0x15     window               104      count window of the search and the lock detector, cycles
                                       (0.666 µs, 3.0 MHz a count)
0x16     target_low           0x80     target count for one window at 5.0 GHz (1664)
0x17     target_high          0x06
0x18     rail_tolerance       10       double-window counts allowed at coarse 0 or 127
0x19     fine_per_count       99       fine LSB per window count, quarter LSB (24.75)
0x1A     band_lsb             55       coarse step in fine LSB
0x1B     settle               8        cycles after a code step before a window
0x1C     settle_run           12       longest run in a settled window of the acquire gear, decisions
0x1D     lock_run             24       longest run in a window that counts towards lock, decisions
0x1E     unlock_run           128      run that loses lock, decisions
0x1F     cal_lag              0x26     bits 3 to 0 cal_lag_a, 7 to 4 cal_lag_b (0 for a single lag),
                                       calibration lags in decisions, cal_lag_b shorter than cal_lag_a
0x20     cal_target           0xF9     calibration target, 1/128, two's complement (-7)
0x21     cal_block            14       calibration block, 2^n decisions
0x22     cal_kp_min           4        lowest calibrated mantissa
0x23     cal_kp_max           255      highest calibrated mantissa
0x24     trim                 0x80     bits 1 to 0 itail_trim, bits 7 to 4 pd_trim (mid-code 8)
0x30     status               read     bits 2 to 0 state, 3 lock, 4 cal_fail, 5 sat_fail,
                                       6 fine_sat, 7 cal_limit
0x31     coarse               read     coarse code
0x32     cal_kp               read     calibrated tracking Kp mantissa
0x33     fine                 read     fine code
0x34     progress             read     bits 1 to 0 band moves since the last lock, 2 track, 3 pull
0x35     flags                read     bit 0 cal_settled, 1 cal_guard, 2 search_again, 3 ref_lost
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
``bias_en``        out        1       bias block enable, low in reset and RESET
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

The update is spread over the pair's two cycles. In the first cycle the filter forms the integrator plus and minus its Ki step, and in the second it clamps both and forms the code from each of them plus or minus its Kp step, clamped. The two decisions only select among the results at the last multiplexer, so neither passes through an add. A code formed from an outcome beyond its clamp clamps to the same rail, and it counts as saturated only with a nonzero Kp step, as when the outcome is clamped first. Each add is split into sections of 7, 7, 6 and 6 bits, with every section above the first formed for both incoming carries. Both gains of a pair are taken in its first cycle, so a gain that changes on the pair's middle edge (a register write, a calibration step or a ``regear`` asserted in the first cycle) acts from the next pair, one reference cycle later than in the previous revision. The gear itself moves only on a pair's last edge, so its shifts and halvings act as before. ``pll_logic`` forms the steps ``m * 2^(e + 9)`` from the selected mantissa and exponent and hands them to the filter with the mantissas and exponents themselves. The step registers' gate opens only on a pair's middle edge where those 24 bits differ from the copy held beside the steps, so the step's shift is not on the gate's enable.

``tests/rtl/pll_filter_match_tb.sv`` runs the filter beside its previous revision (``tests/cases/rtl_reference``). With gains changed in a pair's first cycle the two agree bit for bit, and with gains changed on any edge they agree when the previous filter is given every gain one cycle later. ``tests/rtl/pll_logic_match_tb.sv`` runs the loop core beside its previous revision with random decisions, gains, gear settings, restarts on any edge and regears on a pair's last edge, and compares the codes, the gear and the filter's registers every cycle.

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

Each clk_ref cycle the ΣΔ adds the 16-bit fraction of the code and a dither word to its accumulator, and the carry is added to the integer part. The dither is the low 10 bits of a 16-bit Galois LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1), at most 1/64 LSB, and ``dither_en`` low sets it to zero. The LFSR's register moves four states on every fourth edge, behind a gate, and the three states between are formed from it and picked by a 2-bit phase, so the words are those of a register stepped on every edge while its 16 flip-flops are clocked a quarter as often. The dither raises the mean code by 0.008 LSB, which the integrator removes in closed loop. Near the top of the range the dither can carry 2, so the sum is limited to 255. The thermometer and binary outputs are registered from the next fine code, so they change together on the clock edge.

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
``+dco_drift_pct=``          0                           DCO frequency change at held codes, in percent
``+dco_drift_us=``           off                         start of that change, a ramp from this time
``+dco_drift_pct_per_ms=``   1                           rate of the ramp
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

A trace line holds the time (ns), the phase error at the detector (ps, ±3200 when no divider edge is near), the coarse code, the fine code with its fraction, the state, the lock flag and the decision. The run prints ``lock_time_us`` (reset release to the first lock flag, -1 if never), ``locked``, ``state``, ``coarse``, ``fine``, ``fail``, ``cal_fail``, ``sat_fail``, ``researches``, ``cal_kp_m``, ``cal_limit``, ``phase_error_ps`` (largest absolute error from the first lock flag to the end, -1 without lock), ``lock_losses``, ``relock_us``, ``band_moves`` (coarse changes after the first lock outside a band search), ``longest_loss_us`` (the longest time ``lock`` was low before it was set again) and ``unlocked_at_end_us``, and with ``+stats_from_us`` also ``mean_error_ps``, ``rms_error_ps`` and ``corr_1`` to ``corr_15``.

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

Results of the logic bench in the whole CI run of commit 32d853c (model, failures = 0, listed misses = 0, cases = 44). The calibration cases are described under Loop-gain calibration and the lock cases under Lock detector.

===============================  ========================================================  ====================================
Case                             Checks                                                    Result
===============================  ========================================================  ====================================
lock_tt, lock_slow, lock_fast    lock from reset on the fitted DCO                         7.64, 7.03, 7.44 µs, 0.40, 0.50,
                                                                                           0.36 ps, bands 56, 24, 99
count_within_one                 band 60 half a count above the target at mid-scale        6.82 µs, band 60
band_edge                        5.0 GHz midway between bands 59 and 60                    6.62 µs, band 60, fine 156.3
fine_saturation_research         preset three bands low with fine 255, one re-search       1 re-search, 4.79 µs, band 58
                                 and lock
fine_saturation_fail             coarse step a fifth of the fit, 14 bands off: FAIL        FAIL, sat_fail, 2 re-searches
                                 with sat_fail after two re-searches
range_below_target               DCO top at 4.9 GHz: FAIL with cal_fail                    FAIL, cal_fail, band 0
dead_oscillator                  no DCO edge: FAIL with cal_fail                           FAIL, cal_fail
rail_band_tolerance              target at band 127 within rail_tolerance locks, beyond    6.42 µs at band 127; FAIL,
                                 it fails with cal_fail                                    cal_fail
calibration_from_high,           tracking Kp from 179 and from 11 at the model bench's     58 (1.30) and 37 (0.83) of 44.75,
calibration_from_low             tt noise, blocks of 2^10: within 0.5 to 1.5 of 44.75      settled at 193 and 82 µs
calibration_frozen               mantissa 179 with cal_freeze                              179
calibration_cannot_converge      target -100/128: mantissa at 255 and cal_limit            255, cal_limit 1
calibration_guard_* (7 cases)    a setting the calibration cannot use, written at 10 µs    lock held, no loss, cal_guard read
                                                                                           back in each
loss_and_relock                  1 ns reference step at 12 µs: loss, relock within 10 µs   1 loss, relock 4.31 µs, no new
                                 without a new search                                      search
preset_far_below,                preset 30 bands low: back to BAND_SEARCH, then lock;      search again at 2.42 µs, lock
preset_far_below_short_gear      with acq_step at 0, no lock flag before the search        9.76 µs; no lock before it
preset_far_below_short_runs      38 bands low, acq_step 0, count window twice as long: no  search again at 3.75 µs, no lock
                                 lock flag before the search                               before it
handover_high, handover_low      hand-over forced 0.15 and 0.30 LSB off, each sign         lock 0.80 to 1.82 µs after it, no
                                                                                           loss
handover_far                     hand-over 100 LSB off                                     lock 14.84 µs
dco_step_far                     DCO stepped five bands at 12 µs after lock                search again at 14.19 µs, relock
                                                                                           8.19 µs after the loss
rewrite_while_locked             window and target rewritten byte by byte while locked     no loss
reference_stop_locked            reference stopped 1 µs at 10 µs while locked: lock low    lock low 64.2 ns after the last
                                 within 0.1 µs, codes held, lock again within 10 µs of     edge, codes held, lock 2.73 µs
                                 the return without a search                               after the return, ``ref_lost``
reference_stop_search_0.3us,     reference stopped 0.3 and 1 µs at 1.0 µs, in the top      band 56 as the clean search, lock
reference_stop_search_1us        count: the clean search's band, one search                6.74 and 7.35 µs after the return
reference_jitter                 20 ps rms with 100 ps at 50 kHz: no ``ref_lost``          no ``ref_lost``, no loss
reference_1000ppm                reference 1000 ppm fast: no ``ref_lost``                  no ``ref_lost``, no loss
search_cut_short                 disable 1 µs after release, ``skip_search`` into ACQUIRE  band 55, integ 0x800000 as the
                                 at the presets, then at 5 µs a disable and enable         clean search
                                 without it: the new search gives the clean search's
                                 result on a tuning of whole counts (1804, 1522, 3328)
johnson_wrap                     400 windows of 8 cycles as the reference walks through    0 beyond two counts at each corner,
                                 every Johnson state, with each corner's tap and state     at two 4, 30 and 2 (tt, slow,
                                 delays from ``tests/cases/logic/counter_delays.txt``      fast)
registers                        reset values, two patterns, read-only status and flags,   207 checks, 0 failed
                                 unused addresses, trims and enable
reset_unknowns                   no x or z on any output from reset without a clock,       3268 checks, 0 failed
                                 through 3000 cycles, and after a reset between edges
search_matches_previous          600 random searches against the previous revision,        601 searches, 74 restarted,
                                 equal results and at most 29 cycles longer                0 failures
cosim_sequence                   wrapper codes for a fixed decision sequence against       1200 cycles, 0 differ
                                 ``tests/cases/logic/cosim_sequence.txt``
top_skip_matches_wrapper         ``pll_top`` with the search skipped and the wrapper's     1500 cycles, 0 differ
                                 presets, gains and gear set through its registers,
                                 against the wrapper, dither off in both
synthesis                        Yosys ``read_slang``, ``synth -top pll_top``, no latch    10031 generic cells, no latch
===============================  ========================================================  ====================================

The bench's fault, ``tests/faults/counter_pick_inverted.patch``, makes the counter read the copy nearest its update. On a patched copy the bench printed ``johnson_wrap`` as failed (15 windows off by 16 counts) and ``failures = 1``. With the measured delays of each corner, the counter's testbench on a patched copy read 12, 13 and 13 windows 16 counts off at tt, slow and fast (this branch before merge, run by hand).

The temperature lock bench (``bench/temperature_lock.py``, ``signoff sim signoff/pll.toml temperature_lock --corner tt`` or ``make temperature-lock``) runs ``pll_phase_tb`` from reset on each corner's fitted DCO and, from 12 µs, moves the DCO's frequency at held codes by the change that the temperature bench measured at that corner (``tests/cases/logic/dco_temperature.txt``): from 27 and from -40 to 105 °C at tt, slow and fast, and from 105 to -40 °C at tt. The drift runs at 0.35% a millisecond, far faster than a die heats but slow enough for the tracking gear to follow it up to the fine code's rail. At 0.5% a millisecond the fast fit lost lock on the ramp 3.4 LSB short of the rail and stayed unlocked for 14.3 µs (run by hand on commit 9192fe4's logic, model). A case fails on FAIL, on no lock at the end and on a loss of lock longer than 10 µs, and its own row is ``temperature_drift_lock``. The seven cases run three at a time.

pytest runs ``tests/test_rtl.py`` (the loop core's filter and reset testbenches, its synthesis, the d_cosim smoke run, ``pll_gain_cal`` against the model's calibration, and the filter, the loop core and the band search against their previous revision in ``tests/cases/rtl_reference``) and ``tests/test_logic.py`` (the bench's helpers, lock at tt in the environment, the wrapper's recorded sequence, the product against the wrapper with the search skipped, and the fault patch's header).

Place and route
---------------

The logic is placed and routed by the PDK's stock OpenROAD flow (ORFS, platform ihp-sg13g2) from ``flow/run.sh``, with its settings in ``flow/config.mk`` and its constraints in ``flow/pll_top.sdc``. ORFS reads ``rtl/*.sv`` through Yosys' ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``) and leaves out the cosimulation wrapper. The arithmetic is mapped by Yosys' Booth pass with ripple-carry adders, because ABC did not finish on the stock prefix adders (Design failures, Logic flow).

Floorplan
   The die is 887.9 µm square at 35% core utilisation (743.3 µm before the band search's and the calibration's registers were added), with the platform's 17.5 µm core margin for the power rings, and global placement aims at a density of 0.50. Pins are placed by the flow's pin placer on Metal2 and Metal3. Routing tracks are made at the cell site's pitches (0.48 µm in x, 0.42 µm in y) on Metal1 to Metal5, and global routing takes 30% off every layer's capacity. Fill uses filler cells only.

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

In the whole CI run of commit cd36f6c the routed logic missed setup at slow by 0.138 ns, on a path from the acquire Ki exponent's register through the lowered exponent and the step shift into the filter's integrator add, with 20 794 cells on a die of 887.9 µm. The filter now takes both steps into registers of its own on the pair's middle edge, the band search has no multicycle path left, and the logic has 11 514 cells, 1204 flip-flops and 150 140 µm² of cells on a die of 684.8 µm. A flow bench run by hand on this RTL (``signoff sim signoff/pll.toml flow``) gave a worst setup slack of +0.144 ns at slow and +0.745 ns at fast, hold 0.152 and 0.028 ns, no routing or antenna violation, in 9.7 minutes of wall time and 30.1 CPU-minutes on four threads, and the CI run of commit 32d853c gave the same slacks to the last digit in 17.0 minutes of wall time beside the rest of CI. The worst path at slow runs from the detector's input ``early`` through the calibration's product into the high part of its block sum. The cell area misses the architecture's budget of 0.12 mm², and the open list carries it (logic_area).

The later power work and the calibration's descent brought the worst setup path back below zero in four flow benches run by hand, each time on another path: the step gate's enable behind the step's shift and a 48-bit compare, the calibration's clamp behind the lowered gain's subtraction, and the dither multiplexer in front of the ΣΔ's carry (Design failures). The step gate now compares the gains' mantissas and exponents, the clamps compare the step with the room to each bound, and the dither is added to the fraction's low 10 bits alone. In the CI run of commit f27b366 the worst setup slack is +0.011 ns at slow and +0.756 ns at fast, and hold 0.236 and 0.063 ns, with 11 877 cells, 1239 flip-flops and 156 100 µm² of cells on a die of 694.0 µm.

Power
-----

Registers that keep their value in TRACK run on clock gates. ``pll_clock_gate`` is a latch that is transparent while the clock is low, followed by an AND, and under ``SYNTHESIS`` it is the kit's integrated gate sg13g2_lgcp_1. ORFS defines ``SYNTHESIS`` for ``read_slang``. The logic bench's synthesis case and ``make logic-synth`` define it too and read the kit's typical Liberty as black boxes, so that they still find no latch in the logic. Clock tree synthesis builds a tree of its own behind each gate.

=============================================================  ==========  ========================================================================================
Gate                                                           Flip-flops  Clock enabled
=============================================================  ==========  ========================================================================================
``search_gate``                                                229         in RESET, BIAS_WAIT and BAND_SEARCH, and while the search runs
``search.held_gate``                                           40          on a start of the search, for the settings it holds
``sequencer_gate``                                             53          outside TRACK, on ``lost``, ``far`` or a return of the reference, or with ``enable`` low
``regs.write_any_gate``                                        37 gates    on ``reg_we``, in front of the register gates
``regs.registers[k].write_gate``                               259         37 gates, each on a write to its own address
``loop.filter.pair_gate``                                      47          on a restart and on a pair's second cycle
``loop.filter.step_gate``                                      70          on a pair's middle edge when a mantissa or exponent differs from the one held
``loop.gear_gate``                                             29          on a restart, a regear or an update outside tracking (gear and coarse code)
``loop.sigma_delta.high_gate``                                 15          when the thermometer code changes
``loop.lfsr.held_gate``                                        16          on every fourth edge, for the dither LFSR's register
``watchdog.quiet_gate``, ``watchdog.loss_gate`` (div_count)    6           while the toggle has stopped, the quiet count is nonzero or a loss is held
``ramp_gate``                                                  4           when the acquire ramp's length changes
``counter.sync_gate``                                          55          while no window is open, through a pending start and over a window's last four cycles
``counter.ends_gate``                                          28          on a window's start and its last cycle
``counter.low_gate``, ``middle_gate``, ``high_gate``           9           the window countdown's three stages, on a borrow into each
``lock_detect.copy_gate``                                      24          on ``load``
``lock_detect.judge_gate``                                     40          on ``clear`` and from a count to the end of its judgement
``lock_detect.run_gate``, ``position_gate``, ``results_gate``  20          when the run length's upper bits, the window position or the results change
``gain_cal.settings_gate``                                     117         on an edge where a usable setting differs from the one held
``gain_cal.outcome_gate``                                      26          on the edge after a restart, a block's end or a settings change
``gain_cal.step_gate``                                         29          on a restart and at a block's end
``gain_cal.shift_gate``                                        4           on a restart, at a block's end and on a settings change
``gain_cal.sum_gate``                                          12          on a carry or borrow out of the sum's low 5 bits, and on a clear
``gain_cal.position_gate``                                     11          on a carry out of the position's low 4 bits, and on a clear
``gain_cal.history_gate``                                      9           while ``cal_lag_a`` in use is above 6
=============================================================  ==========  ========================================================================================

The search returns to IDLE in every sequencer state but BAND_SEARCH, and its gate stays open until it is idle, so a search cut short by a disable is never left frozen behind its gate to run on at the next BAND_SEARCH. In TRACK the sequencer only waits for a loss of lock, a count far off or a disable. Each configuration register takes a clock only on a write to its own address, through a gate behind one gate on ``reg_we``, while ``reg_rdata`` stays on the free clock. The counter's ``start`` is clocked on a window's start and its ``count`` on the window's last cycle. In TRACK the calibration clocks 16 flip-flops on every edge: the first 6 places of the decision history, the low parts of its block sum and position, and the flag that refreshes its outcomes. The history's places 7 to 15 are read only by lags above 6, so after a write that raises the longer lag above 6 the first products of the new lag read places that stopped shifting, up to 15 decisions of one block. The lock detector's window and target copies are clocked when the loop core is restarted, and the datapath of its count judgement (error, step counter, shift-and-add product) from a count's done pulse to the end of the judgement, 11 cycles in each window of 104. Apart from that case and the calibration's history, every gated register's next value equals its present value whenever its gate is closed, so the gates change no result. The calibration was run against its previous revision (with its settled step set to a sixteenth) for 400 000 cycles of random decisions, holds and restarts at lags 6 and 2 and at lags 11 and 3, with no difference in the gain or any output, and with random writes every 200 cycles the first difference came on each of three seeds at a block end that waited for its outcomes. The changed blocks were run against their ungated versions for 400 000 cycles of random inputs, in a testbench run by hand that the project does not keep, with no difference in any output or register value.

The frequency counter's Gray counters and the reference watchdog's toggle and its synchronizers are never gated. The lock detector runs its windows back to back in ACQUIRE and TRACK, so the low bits of its window counter run on every edge. The flip-flop counts are from the flow's synthesised netlist.

Clock tree synthesis builds every tree from sg13g2_buf_2 alone (``CTS_BUF_LIST``), in clusters of at most 8 sinks within 100 µm, with 200 µm between buffers and no dummy loads, which drew 0.09 mW less after the tree than 100 µm with dummy loads on the same placement. The free clk_ref flip-flops lie scattered among the gated ones, and clusters of 50 µm held about 5 sinks each. After the clock tree with placement parasitics, trees of sg13g2_buf_2 drew 1.02 mW in TRACK against 2.42 mW from sg13g2_buf_8 in clusters of 50 µm, with the same hold slack at fast (Design failures, Logic flow).

The logic's power in TRACK comes from simulated activity. The flow bench copies ``rtl/`` into its folder, and the flow synthesises that copy. The synthesised netlist (``1_2_yosys.v``) is then run in Icarus Verilog with the kit's cell models (``sg13g2_stdcell.v``, ``sg13g2_udp.v``) inside the phase-domain environment, with the tt tuning of the case lock_tt, from the testbench ``flow/activity_tb.sv`` (top ``pll_activity_tb``). The register port stays on the status byte at 0x30 with no write, and the testbench reads the state from it. From the first falling clk_ref edge that shows TRACK, it dumps every net and cell pin of ``dut`` for 20 µs into a VCD with a 1 fs time scale. ``rst_n`` is high at time zero and falls at 1 ns, so that the netlist's flip-flops and the RTL's asynchronous resets leave time zero in the same state.

The same testbench is run on the RTL copy, and the bench fails unless both runs print the same TRACK entry, lock time, codes and flags. The netlist runs with zero delays and no clock tree, so a race at a clock gate would otherwise go unnoticed. The bench also fails on a VCD that is missing, holds no value change after its header, or does not span the TRACK part of the run.

OpenSTA reads the VCD onto the routed design (``6_final.odb`` with its SPEF) with ``read_vcd -scope pll_activity_tb/dut`` and reports power at the typical Liberty (1.2 V, 25 °C). Register and gate names survive placement and routing, so every register output of the routed design must be annotated, and the bench fails otherwise, or on read_vcd's warning that the VCD's clock period is wrong. Cells that the flow added (the clock trees and buffers) take the activity that OpenSTA propagates from the annotated pins and the clocks. The same report gives ``power_mw`` with the default activity of 0.1 toggles a clock period on every input. The slow report also counts the cells of the clock trees by master.

The figures below come from the flow bench in the CI run of commit f27b366, from the routed logic with the activity of its synthesised netlist:

================================  ================  =======================
Figure                            Value             Specification
================================  ================  =======================
``logic_power_mw``                2.91 mW           at most 3 mW
``power_mw``, default activity    14.92 mW
Cells                             11 877
Flip-flops                        1239
Cell area                         156 100 µm²       0.12 mm² (architecture)
Die                               694.0 µm square
TRACK from reset                  6.591 µs
Lock flag from reset              7.228 µs
Register outputs annotated        1239 of 1239
================================  ================  =======================

==============================================  ==========  ===========================
Block, routed, activity in TRACK                Power       Budget (architecture)
==============================================  ==========  ===========================
Other cells (logic, flow buffers)               0.93 mW
Loop core ``loop``                              0.65 mW     0.9 mW
Clock trees                                     0.49 mW     0.3 mW with the other cells
Frequency counter                               0.30 mW     0.3 mW
Calibration ``gain_cal``                        0.21 mW     0.3 mW
Lock detector                                   0.14 mW     0.2 mW
Reference watchdog                              0.10 mW
Register block ``regs``                         0.08 mW
Reset synchronizer, search, sequencer, gates    0.03 mW
==============================================  ==========  ===========================

The row is met with 0.09 mW to spare, while the architecture's 2 mW is not reached. Of the other cells, 57 delay buffers that clock tree synthesis puts on the free clk_ref root to balance the gated trees' latency draw 0.33 mW, and the buffers and resized cells of timing repair 0.16 mW. Built without the balancing, in a flow bench run by hand, the logic drew 0.30 mW less, but every gate's enable then missed setup against a clock pin at the root (Design failures, Clock trees without latency balancing). In the loop core the ΣΔ accumulator switches on every edge, the dither LFSR's phase with it, and the counter's two Gray counters (0.20 mW) must never stop. The power moves by a few hundredths of a milliwatt with the delay buffers that each placement needs, between 47 and 59 in the flow benches run by hand on this work, so the 0.09 mW is the margin to hold (Design failures, Logic power over its row).

Not run
-------

The transistor loop was not run with this revision, and the wrapper it compiles is checked here only against its recorded code sequence. The lock time over starting phases across a whole reference period at every corner belongs to the model bench.
