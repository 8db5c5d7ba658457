Design review
=============

The plan was reviewed before design by working concrete cases through it: headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run. A second reading of the plan and the specification added four cases (R1 to R4). Each fault below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures name their run and are schematic figures at tt unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 6 coarse bits over 4.65 to 5.35 GHz, cap_cmim at ±10% and the coil at ±3% push f_max to 5.07 GHz at slow and f_min to 4.94 GHz at fast, and the band overlap falls to 19% with a -20% fine spread.
     - high
     - 7 coarse bits over 4.55 to 5.45 GHz at tt, band step near 7 MHz, fine range about 30 MHz.
     - dco bench rows tuning_low, tuning_high and band_overlap at every corner. The crossings of cap_cmim against MOS corners are not run yet and are listed (crossings_check).
   * - 2
     - A varactor finger at the W/L optimum is many times the LSB, so binary units built unlike the unary unit miss at the unit boundaries (336 kHz at code 15 to 16 at fast).
     - high
     - Every fine unit from one identical finger, weighted by finger count, with a series cap_cmim. fine_step_khz is taken over every unit boundary on the bands that hold 4.9 to 5.1 GHz.
     - dco bench row fine_step at every corner on the extracted bank (120.5, 145.6 and 100.4 kHz at tt, slow and fast), and the bank bench row bank_fine_step of ``signoff/bank.toml`` on the bank alone (75.8, 81.8 and 68.8 aF against 131 aF).
   * - 3
     - A third of an LSB is no power of two, so the plan's spreads fill the 1.4 to 2.6 MHz bandwidth window.
     - high
     - Gains are mantissas with 8 fractional bits times a power of two (built in the logic). Bandwidth is defined on the jitter transfer with the loop's own noise, with the loop-gain calibration converged.
     - Logic testbench (gain format) and the model bench row loop_bandwidth at every corner with the calibration converged (model).
   * - 4
     - A 42 ns first search window decides a trial 42 MHz off wrongly, and a binary search ends off target with cal_fail low.
     - high
     - Windows that resolve 3 MHz, nearest band by a half-band offset or count-and-compute, re-search on fine saturation, FAIL with its own status bit.
     - Built in ``pll_band_search`` (doc/logic.rst, Band search). The logic bench's cases count_within_one, band_edge, fine_saturation_research, fine_saturation_fail and the range that cannot reach 5.0 GHz. A DCO more than about two bands beyond the fine range, which the re-search rule does not see, is caught by the lock detector's count: two full windows in a row more than two bands off return the sequencer to BAND_SEARCH (cases preset_far_below and dco_step_far).
   * - 5
     - A reference edge inside the Gray counter's clock-to-output delay after the Johnson wrap reads 8 counts off.
     - high
     - Two Gray counters on opposite div_clk edges, the sampled Johnson state picks the copy farthest from its update.
     - Built in ``pll_freq_counter`` (doc/logic.rst, Frequency counter). The logic bench's case johnson_wrap sweeps the reference phase through the wrap. The tspc output reaches the counter through a tap of five kit buffers whose delay is about that of the state pins, and the case runs with each corner's measured delays. A count two periods off remains in a few windows, from the spread of the state pins' own delays (document "Loop logic", section Frequency counter).
   * - 6
     - An NMOS-only pair gives (2/π)·I·Rp, so 6 mA gave 0.58 V at tt and 0.42 V at slow, with 5 dB less phase-noise margin and too little drive for cml_div2.
     - medium
     - Tail 11 mA at tt from the constant-gm reference, since lowered to 8.6 mA at the reset trim (428 µA of itail mirrored 1:20) so that the pair stays within its rating at fast. Device voltages checked against the 1.5 V rating, with the itail trim at fast.
     - dco bench prints amplitude_v and vdev_max_v at every corner, and the row device_voltage holds vdev_max_v to 1.5 V.
   * - 7
     - cml_div2's clock pair at the tank's 1.2 V common mode is in triode, and the tank gives too little swing at slow to steer it fully.
     - medium
     - Clock pair AC-coupled through cap_cmim and biased near 0.8 V. cml_buf's input is AC-coupled the same way.
     - divider bench at slow with 0.4 V differential at 5.45 GHz, run once and recorded (div_ratio 32, duty 49.6%, 53 s CPU). It is now the row divide_ratio at every corner.
   * - 8
     - Four lock-detector windows of 64 updates take 3.3 µs after settling, so lock time overruns 10 µs.
     - high
     - lock_time_us from reset to the lock flag, held within ±15 ps, windows of 16 updates.
     - Built in ``pll_lock_detect``, with lock on three clean windows of 16 updates (Design failures, Lock time, attempt 5). The model bench row lock_time at every corner, worst of 32 runs from reset.
   * - 9
     - The plan's CI time summed to 242 CPU minutes, the loop's 30 minutes equalled its run limit, a mid-scale fine preset started the loop 5.6 MHz off, and 1% of mean time step moves f by one fine LSB.
     - medium
     - Presets from the loop bench's own DCO measurement at the corner, a run limit by count of reference cycles, a pinned time step for fine steps.
     - The loop bench measures the DCO with the loop's own blocks, loads and time step, sets the presets for 5.000 GHz, and prints its CPU time (README results).
   * - 10
     - The explicit gate and well resistors cannot sit in the drawn bank, because LVS refuses ideal elements.
     - low
     - They sit in the tank netlist above the bank and carry only what rfmode=1 leaves out.
     - spice/tank.sp.
   * - R1
     - div8 powered up in one of the eight states outside the wanted Johnson cycle repeats an illegal cycle with three uneven edges every 32 DCO cycles, and no reset reaches it.
     - high
     - Self-correcting feedback (d2 = q1 and (q0 or q3)) brings each of the 16 states into the cycle within 5 clocks, and div8 has an active-high reset.
     - div8_states bench, 16 copies from every state, row div8_self_correcting at every corner (0 illegal starts; plain Johnson feedback gives 8).
   * - R2
     - Lag-one autocorrelation of the decisions has a minimum in Kp, so sign-sign LMS drives Kp the wrong way on one side of it, and the side moves with the reference's jitter.
     - high
     - The calibration must correlate at a lag beyond the loop latency, where the correlation falls steadily with Kp, with one target and sign at every corner.
     - Built in ``pll_gain_cal``, which correlates at a lag beyond the latency (lag 8 at reset), or on the difference of two lags (6 less 2 in the model, row C1 below). The model bench row loop_bandwidth at every corner.
   * - R3
     - Nothing aligns div_clk to the reference, so acquisition can start 3.1 ns out, wind the fine code to its end and trip the re-search, and one favourable phase can pass the lock-time row.
     - medium
     - div8 has a reset input, which the sequencer must release on a reference edge on entering ACQUIRE. lock_time_us must be the worst over starting phases across a reference period.
     - The sequencer releases div8's reset on a falling clk_ref edge on entering ACQUIRE (doc/logic.rst, Sequencer), and lock_time_us is the worst of 16 starting phases across a reference period at two tunings (model bench).
   * - R4
     - Fine varactor gates at vdd through the coil see vdd plus the swing (1.73 V at tt, 1.88 V at fast) against the 1.5 V rating, and no row limits device voltages.
     - high
     - The fine gates are AC-coupled through cap_cmim and biased at 0.7 vdd through rhigh. The dco bench prints the largest device voltage.
     - Row device_voltage (dco.vdev_max_v at most 1.5 V) at every corner.

Review of the first loop
------------------------

The first transistor loop (every block on transistors) was read again with its netlists, benches, lock transient and open list, and the plan's changes were worked through the landed circuits. The rows below are the faults found, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The loop at tt settled about -25 ps from the 50% crossings at the detector pins while the bbpd bench gave 4.45 ps, because div_clk rose in 61 ps from div8's small output inverter and ref in 18 ps from the bench's kit inverters, and the logic clock and counters also loaded both pins.
     - high
     - The reference receiver refrx, whose output stage copies div8's, and one kit buffer on each pin for the logic clock and the frequency counter. The bbpd bench drives ref through refrx and div through div8 with the loads of the loop, and reads the offset at the pins.
     - Row pd_offset at every corner on that bench (20 samples): 3.21, 4.90 and 2.28 ps worst at tt, slow and fast in the CI run of this revision, after the loop's vref repair. Row lock_typical on the whole loop at tt. The loop bench prints mean_error_ps beside the bench's nominal offset: -3.24 ps against -0.71 ps at tt and -3.43 ps against +0.68 ps at slow (settling run), each inside the settled limit cycle (document "Loop bench"). Not shown at fast, where the loop bench does not run (listed, loop_mean_error).
   * - L2
     - The whole loop drifted down by about 2 MHz over its first 300 ns, so presets measured in short runs were 17 LSB off.
     - high
     - The bank's bias nodes (fbias, cbias and the coarse switch nodes) settle within about 20 ns of the code step at start. The loop bench measures the DCO for its presets from 20 ns to 30 ns.
     - make drift: one 400 ns open-loop run at tt, 17.6 kHz (0.15 LSB) of drift after 60 ns (schematic).
   * - L3
     - The transistor loop took 35 CPU-minutes at tt, 34 at slow and over 60 at fast.
     - high
     - The whole loop stays at tt. At slow and fast the specification's two runs serve (settling run with the behavioural DCO and dividers, ten transistor cycles started in lock).
     - The loop bench runs the whole loop at tt (31.6 CPU-minutes by hand) and the two runs at slow (20.5 CPU-minutes), and prints cpu_min and a comment naming the run before each figure. At fast every transistor run of the loop's netlist falls to steps below 0.2 ps about 7 ns after start, so the bench stops there with an error, listed under lock_corners.
   * - L4
     - The loop bench picked the itail trim by corner, and the dco bench stood an ideal current in for itail.
     - medium
     - One reset code of the trim for every corner, or a tank amplitude detector read in BIAS_WAIT. Every DCO bench takes itail from the bias block.
     - The trim steps by half a unit and its reset code 00 gives 7.75 units (428 µA at tt). The dco bench and the duty bench take itail, ibias_div, ibias_c2c, ibias_buf and vbias from the bias block at that code. Row device_voltage on the dco bench: 1.241, 1.161 and 1.409 V at tt, slow and fast after the bias block's core was lengthened (signoff sim dco at each corner), and 1.157 to 1.319 V at the four crossings before that change (schematic). Row duty_cycle with 20 samples: 49.75 to 50.37% at tt and 49.75 to 50.34% at fast. The loop bench runs at the reset code at every corner.
   * - L5
     - After the band search the DCO can sit 54 LSB from 5.0 GHz, and the clean acquire gear needs 2.6 to 5.1 µs to move its integrator that far.
     - high
     - The search presets the fine integrator from its last count, and a pull-in gear runs ahead of the acquire gear.
     - The search counts the two ends of the coarse range, computes the band (1/f² is linear in the code), checks it on a double window and presets the fine integrator from that count. A pull-in gear and an acquire ramp that halves its gains on settled windows follow. Logic bench cases count_within_one, band_edge and lock from reset at each corner's fitted DCO (document "Loop logic"), and lock_time over 16 starting phases and both signs of the residual on the model bench.
   * - L6
     - At slow and cold the dco bench's operating point warned of a singular matrix at dco_core's gate bias resistor and recovered by gmin stepping.
     - medium
     - An operating point without the warning, or a bench that accepts that recovered case alone.
     - The crossings run (document "Crossings of the ranges"): at slow_cold every deck of the dco bench converged without the warning, and the bench still stops on any singular matrix. The review's case was not reproduced, so its cause is unknown (document "Design failures", section "Tank").
   * - L7
     - bench/dco.py kept its own raw reader and crossing finder beside the tested ones in bbpll, and two lock plot scripts existed.
     - low
     - One reader, one edge finder, one plot script.
     - Every Python bench reads through ``bbpll.raw`` and ``bbpll.edges``, and ``tools/plot_lock.py`` plots both the transistor loop and the model. pytest on bbpll: a tank-like swing with known edges, swapped outputs, a least edge count, and cut or garbled raw files.

Faults found while drawing the bank
-----------------------------------

The plan's layout section was worked through while the bank was drawn, extracted and returned to the benches. The rows below are the faults found, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The plan returns Magic's extraction to every bench. Magic writes one MOSFET a gate finger (2183 in the bank), the kit's rfmode=1 model gives each single finger the length offset of devices under three fingers, and one tank transient at tt took 29 minutes instead of under one, which the loop bench could never afford.
     - high
     - ``layout/merge_fingers.py`` joins each device's fingers again and keeps every element and wiring capacitor of Magic's netlist. The bank's ``extracted`` key names that netlist in ``signoff/pll.toml`` and ``signoff/bank.toml``.
     - signoff matches the joined netlist against the schematic and checks its capacitance against Magic's in every run that simulates the bank. One finger-by-finger transient at tt gave 4.506 GHz against 4.525 GHz joined (document "DCO tank", section "Extraction").
   * - D2
     - The fine series caps were sized to the nanometre (21.044, 1.344 and 2.662 µm), off the kit's 5 nm grid, so the drawing failed DRC.
     - low
     - Widths on the 5 nm grid (21.045, 1.345 and 2.66 µm).
     - DRC of ``signoff/bank.toml`` with the kit's KLayout deck.
   * - D3
     - The tuning range carried no allowance for wiring capacitance, and the extraction brought f_max at slow to 5.117 GHz, 0.3% above the specification.
     - high
     - The fixed cap is 31 fF smaller (18.26 µm a side), which leaves about 1.4% at both ends of the range.
     - dco bench rows tuning_low and tuning_high at every corner on the extracted bank: f_max 5.179 GHz at slow, f_min 4.832 GHz at fast.
   * - D4
     - The plan puts every explicit resistor of the fine bank in series with a control pin, but the two halves of a unit draw opposite currents, which meet at the unit's connector and never reach the pin.
     - low
     - rwell carries the drawn route (0.7 Ω) for the even-order current, and the per-half route, which cannot sit outside the drawn cell, is left out and estimated.
     - Working in the document "DCO tank", section "Explicit resistors".


Review of the two-lag calibration
---------------------------------

The loop-gain calibration was changed from one lag to the difference of two (document "Behavioural model", calibration), which departs from the plan's lag-one autocorrelation. The change was reviewed by working cases through ``pll_gain_cal``, its register fields and the model's mirror: Icarus runs of the RTL, a bit-for-bit comparison with the model, and runs of the Python loop on the fitted tt figures and on slow-like and fast-like noise taken from the model document. The arithmetic held in every case (no overflow or wrap at blocks of 2^15 with targets -128 and +127, the mirror exact over 49 000 to 98 000 decisions a case, the history after a restart holding real decisions). The faults found are these.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The reset values (lag 8 alone, target 5/128, blocks of 2^8) calibrate the Python loop at tt to a Kp mantissa near 63 (44 to 88 over 8 seeds), about 0.7 MHz, below the bandwidth row. The row is met only with the model's settings, and the lock sweep runs the reset values.
     - high
     - The model's settings are the reset values (0x1F = 0x26, target -7/128, blocks of 2^14), with the tracking gains as mantissa 40 at exponent 0, the model's 160 at -2. The model bench reads them from the RTL, and the logic bench's calibration cases run the environment at the noise the model bench fits.
     - Row loop_bandwidth on the reset values in the model bench at every corner, and the logic bench's calibration cases (document "Loop logic", section Loop-gain calibration).
   * - C2
     - From the reset start of 34, the model's settings take about 26 blocks of 2^14 decisions (2.7 ms) to reach the steady gain, while lock is flagged within about 10 µs. No status bit says that the calibration has settled.
     - medium
     - The reset start is the model's steady gain (40 at exponent 0), and ``cal_settled`` (0x35, bit 0) is set after four reversals of the step direction since the last load. The Python loop from reset settled after 6 to 17 blocks (0.63 to 1.78 ms).
     - The model bench's printed block of settling per seed; the logic bench's calibration cases print when the bit is set.
   * - C3
     - The calibrated gain of one part wanders by about ±20% (tt, blocks 16 to 80, 8 seeds: 131 to 203), and a slow-like part frozen at its low tail (146) gives 1.35 MHz. The bench averages four seeds.
     - medium
     - None yet. Smaller steps after the first sign changes, or a frozen mean of the last gains.
     - Listed (calibration_spread).
   * - C4
     - The two-lag statistic also follows the white noise at the detector: with 150 fs of detector noise and 100 fs of reference jitter the loop calibrates to 1.12 MHz. The measured detector noise is 353 fs or more.
     - low
     - The noise range that the target holds for is stated in the model document.
     - Model bench at every corner with the measured noise.
   * - C5
     - Lags written in the wrong nibbles (0x1F = 0x62) or equal lags drive the gain to its ceiling or make every product zero, and nothing rejects them.
     - low
     - Lags in the wrong order or equal run as the reset pair (6 and 2) and set ``cal_guard`` (0x35, bit 1) while they are held. The register reads back as written.
     - Logic bench guard cases, written while locked, and the register testbench.
   * - C6
     - A lag a of 0 reads the history's last bit and acts as lag 16, which the model rejects, so the mirror test cannot cover it.
     - low
     - A lag a of 0 runs as the reset pair and sets ``cal_guard``.
     - Logic bench guard case and the RTL against model test.
   * - C7
     - cal_limit is set by a step that lands exactly on a bound without clamping, a start above cal_kp_max is never pulled to it, and cal_kp_min of 0 allows a tracking Kp of 0.
     - low
     - cal_limit is set only when a step is held at a bound, a start outside the bounds begins at the nearer bound, and a floor or ceiling of 0 runs as 1, each flagged by ``cal_guard``.
     - RTL against model test (exact landing on a bound), logic bench guard cases.
   * - C8
     - The RTL against model test covers blocks 2 to 5 and targets up to 5, and never cal_limit, lag a of 0, lag b at or above lag a, active low or a load in mid-run.
     - low
     - The test runs 11 settings, among them the guard cases, a hold and a restart in mid-block, and compares the limit, settled and guard bits too.
     - pytest, tests/test_rtl.py.

Review of the lock detector's change
------------------------------------

The lock detector was changed from the plan's four clean windows to three, and the tracking gear without lock now ends on one run of 1023 decisions or a second run of 255, where it ended on one run of 255 (Design failures, Lock time, attempts 4 and 5). The change was reviewed by running the RTL in its phase-domain environment in four versions (three or four windows, the old or the new limits): the reset sweep at tt, slow and fast (96 runs, tuning moved by ±1.5 MHz, 16 phases, no fault: lock at 6.02 to 9.10 µs, within 2.52 ps after the flag), and hand-overs forced into the tracking gear at the flip point with a known frequency residual (preset mode, acquire integrator off, 30 µs runs, seeds fixed). The detector and DCO noise of those runs were set near the model bench's figures, not fitted. The faults found are these.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Three windows flag lock while a residual drift still crosses the noise band. A hand-over with -0.2 LSB (24 kHz) at tt, seed 2, flagged lock at 3.45 µs with the phase still moving, lost it on a run of 129 at 4.29 µs, and the pull-in gear then swung the phase to -26.3 and +23.7 ps. Five of 36 hand-overs at 0.15 to 0.2 LSB failed the ±15 ps rule after the flag with three windows, none with four.
     - high
     - Four windows again, and lock needs the last full 104-cycle count within ±4 counts of the target. The acquire ramp stops at the first stage whose Kp is no larger than the tracking Kp and ends on a settled window.
     - Logic bench cases handover_high and handover_low at 0.15 and 0.30 LSB, and the model bench's lock sweep at every corner (no run left ±15 ps after its flag).
   * - K2
     - With a hand-over residual of ±0.3 LSB (36 kHz) the first run in tracking lasts 797 to 876 decisions, and the overshoot that follows either reaches the second-run limit (lock at 12.84 µs) or is flagged at the turnaround and lost (22.8 ps). All 8 such runs failed, while the old limit of 255 locked all 8 at 8.41 to 9.84 µs.
     - medium
     - The last ramp stage runs its own updates and hands over on a settled window, which bounds the residual. Forced residuals of ±0.3 to ±1.0 LSB at slow noise locked within 0.65 to 8.92 µs after the hand-over with no loss after the flag.
     - Logic bench cases handover_high_0.30 and handover_low_0.30, and handover_far (100 LSB).
   * - K3
     - The logic document gave the slipping loop's runs as 1.25e9/Δf decisions and its limits as 4.9 and 1.2 MHz. Runs in the environment were 374 to 442 at 6.0 MHz (left TRACK) and 226 to 240 at 11.0 MHz (never left).
     - low
     - The document now gives 2.5e9/Δf, 9.8 and 2.4 MHz, and the runs.
     - Document "Loop logic", section Lock detector.
   * - K4
     - Run-length lock cannot tell frequency. A coarse preset 30 bands low (about 200 MHz off) locked at 3.04 µs with runs of 11 to 12 decisions and never lost lock. Runs stay under lock_run up to about 100 MHz off. This is the plan's detector, not the change.
     - medium
     - Lock is qualified by the last full 104-cycle count within ±4 counts (about ±12 MHz), and a count outside that band while locked loses lock.
     - Logic bench cases preset_far_below, preset_far_below_short_gear and preset_far_below_short_runs, and the planted fault lock_ignores_count (caught by preset_far_below_short_runs).

Review of the built design
--------------------------

Once every row had a bench, the built design was read again with its netlists, logic, flow reports, open list and CI run, and the loop's open-loop deck at fast was run with and without its XSPICE part. The analog and verification findings are below, each with the run that covers it. The logic's findings (S1 to S5, S9, R1 to R5) follow under Review of the built logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S6
     - At fast any XSPICE instance in a transistor deck of the loop, even one adc_bridge on a grounded node, brings the time step down to about 0.15 ps after 6 ns, so lock_corners, model_agreement and loop_mean_error were never run there.
     - high
     - No transistor run holds an XSPICE instance. Open-loop runs hold the codes with constant sources, and closed runs couple the logic's RTL, run once in Icarus, to ngspice's shared library through external sources stepped at each interpolated reference edge (document "Loop bench", section Coupling to the logic).
     - Loop bench at tt, slow and fast, with its time points a nanosecond printed for every transistor run (CI run of commit b98f3c1: lock_corners 7.92, 8.52 and 5.53 ps and model_agreement 7.66, 8.45 and 7.34% at tt, slow and fast, 259 to 291 points a nanosecond; at slow the ten-cycle count read 33 on a divider edge that fell on a DCO edge, since repaired, Design failures, Ten-cycle count on a DCO edge).
   * - S7
     - CI took 105 of the 120 minutes a run may take.
     - high
     - The bank bench takes each fine code's capacitance from one AC point, the duty bench starts its tank without an offset and reads it after 3 ns, the detector fault sits on a short sign bench of its own (bbpd_decision_sign), the loop bench runs its side runs beside its longest run, the model bench lost repeated work, and the bank's configuration runs beside the loop's. The detector bench keeps its first-decision method, paces its time step near the deciding edges, reads the decision at the SR latch in runs to 6.4 ns and brackets from 10 ps probes, about 30 CPU-seconds a sample against 225. Every transistor run of the loop bench solves on KLU, the whole loop at tt loads its devices on two threads, and the benches beside it lower their priority. The flow runs on four threads at 35% utilisation.
     - CI's table of bench times and its wall time (32 minutes of wall time in the CI run of commit d79e170, with the loop bench starting about 8 minutes in; the flow, model and detector benches stay over their own budgets, listed as ci_time).
   * - S8
     - The detector's nominal offset is 10.21 ps at slow devices, 1.14 V and -40 °C.
     - high
     - None kept. The cause is the latch's sampling delay, which follows its headroom above threshold and grows most at slow and cold, against the fixed delay on the div path that cancels it at the three corners. A latch that races the ref and div edges instead of comparing div with vref took the nominal offset to -0.28 ps at slow and cold, but its mismatch spread reached 7.91 ps there and 7.12 ps at slow (document "Design failures", Offset at slow devices and cold, four attempts).
     - Listed (bbpd_offset_slow_cold), with 9.58 ps from the bbpd bench at slow and cold.
   * - S10
     - The settling run read its phase in steps of one time step (3.8 to 4.0 ps), because the behavioural divider's adc_bridge took the DCO's edge at the first time point after it.
     - medium
     - The coupling counts the divider on the behavioural tank's zero crossings, interpolated between time points, so the divider edge is off the time grid. The settling run prints its phase resolution.
     - Loop bench at slow and fast (0.008 ps of phase resolution at slow and fast in the CI run of commit b98f3c1).

Review of the built logic
-------------------------

The same reading found the logic's faults below (S1 to S5 and S9), and a second reader worked the plan's repair of them through the built logic and benches (R1 to R5). Figures are from the CI run of commit cd36f6c unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The routed logic missed setup by 9.36 ns at slow and 0.28 ns at fast: the band search formed a 26 by 26 bit product and its multiple by 254 in one reference cycle, and the PI filter added and clamped twice in one.
     - high
     - The band search forms the target and top squares bit by bit while the windows are counted, and the products that need the bottom count run on declared three-cycle paths whose operands its state machine holds. The filter forms both outcomes of a pair over its two cycles, and the second decision only drives the final multiplexer. The calibration's settings, thresholds and clamped outcomes are registered (Design failures, Logic flow and Loop logic).
     - Row flow_setup (-0.138 ns at slow and +0.739 ns at fast, from -9.12 and -0.19 ns in the CI run of commit d79e170, missed by one path from a configuration register into the filter and listed). Bit-for-bit runs against the previous revision in pytest (filter, loop core, search), and the logic bench's case search_multicycle_operands.
   * - S2
     - 18 877 cells and 32.4 mW by OpenSTA's default activity, and no figure from real activity.
     - high
     - The flow bench simulates the synthesised netlist with the kit's cell models in the lock_tt environment from reset into TRACK and 20 µs beyond, and reads the VCD of the TRACK part before report_power. The band search, the sequencer, the register array, the counter's start and count registers and the lock detector's copies and judgement are clock gated while idle, and the clock trees are built from sg13g2_buf_2 (document "Loop logic", section Power).
     - Own row logic_power (7.63 mW at typical in TRACK, from 14.95 mW before the register, counter and lock detector gates and the smaller clock buffers, missed and listed, against 67.6 mW by the default activity).
   * - S3
     - The lock flag came up on a DCO 100 MHz off, and with three windows on a drifting hand-over.
     - high
     - Four clean windows and the last full 104-cycle count within ±4 counts of the target, and a bounded hand-over residual.
     - Logic bench cases preset_far_below, preset_far_below_short_gear, preset_far_below_short_runs, handover_high and handover_low at 0.15 and 0.30 LSB, handover_far, and the planted fault lock_ignores_count.
   * - S4
     - A DCO more than about two bands beyond the fine range stayed in ACQUIRE without a status bit, and one more than 9.8 MHz off stayed in TRACK.
     - high
     - Two full windows in a row more than two bands off return the sequencer to BAND_SEARCH and set ``search_again`` (0x35, bit 2).
     - Logic bench cases dco_step_far and preset_far_below.
   * - S5
     - The calibration's reset values gave 0.63 to 0.95 MHz in the Python loop.
     - high
     - The model bench's settings are the reset values, and the model bench reads them from the RTL.
     - Row loop_bandwidth in the model bench at every corner on the reset values (1.89, 1.85 and 2.04 MHz at tt, slow and fast).
   * - S9
     - Lock from reset took 9.92 µs at slow, 0.08 µs inside the limit.
     - medium
     - The reset tracking gain is the calibrated one, the acquire ramp ends at the first stage whose Kp is no larger than it, and its last stage runs its own updates.
     - Row lock_time in the model bench's lock sweep at every corner (7.46, 7.46 and 7.87 µs at tt, slow and fast, no run leaving ±15 ps after its flag).
   * - R1
     - A fourth lock window and sequential products after the bottom count would take the worst slow run past 10 µs.
     - high
     - Only the target and top squares hide in the windows, the bottom-count products take about ten cycles, and the search takes 465 cycles from start to done at the reset settings, as before. The ramp gives back its last halvings.
     - The slow lock sweep on the combined change (7.46 µs at slow).
   * - R2
     - A count band of ±2 counts on short windows would fire on the counter's own race, the ACQUIRE entry, a reference step and the saturation cases.
     - high
     - Counts are judged only on full 104-cycle windows after the pull-in gear, ±4 counts for lock, and two windows in a row before BAND_SEARCH.
     - Logic bench cases fine_saturation_research, fine_saturation_fail and loss_and_relock (1 ns reference step, no new search).
   * - R3
     - A counter held by an enable latches a stale snapshot, and a byte-by-byte rewrite of window or target while locked would send the loop to BAND_SEARCH.
     - high
     - The Gray counters and synchronizers are never held or gated, and the check uses copies of window and target taken while the loop core is held.
     - Logic bench case rewrite_while_locked.
   * - R4
     - With the model's reset gains an 8-bit mantissa could not hold four times the nominal, and one block of 2^14 decisions outlasts the calibration cases.
     - medium
     - The tracking gains reset as mantissa 40 at exponent 0, the same gain as 160 at -2. The direction cases shorten the block to 2^10 through ``cal_block``.
     - Logic bench cases calibration_from_high and calibration_from_low, and the model bench's loop_bandwidth.
   * - R5
     - A two-cycle exception on the filter's integrator would leave the second decision's path through both adds at one cycle.
     - high
     - No exception on the filter. Both outcomes are formed over the pair's two cycles.
     - Row flow_setup and the filter's bit-for-bit runs.

Review of the signed design
---------------------------

A whole CI run of commit 4d19186 on a clean clone, a reading of the netlists, logic, flow reports and open list, and runs that no bench made (the detector with 20 samples at the two crossings, the loop's runs at fast devices, 1.14 V and 105 °C, and an AC run of the DCO core) found the faults below. The logic's rows (T3, T5 to T8, V3 and V5) are repaired here. T1, T2, T4, T9, T10, V1, V2 and V4 concern the DCO's start-up, the detector over temperature and the drawn core, and stay open in the open list under their own keys. Figures are from the CI run of commit 32d853c unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - No run started the DCO from noise, and the start-up ratio at the reset trim was 1.87, 1.63 and 2.20 on the bands for 4.9 GHz.
     - high
     - A start boost of 5 tail units, on from the enable until the amplitude detector (spice/amp_det.sp) sees 0.37 to 0.42 V of swing, and every DCO bench started from a kick of under 1% (document "DCO tank", sections Start-up, Start-up ratio and Amplitude detector).
     - Own row startup_ratio, 2.574, 2.220 and 3.043 at tt, slow and fast (startup bench, schematics with the extracted bank), and the dco bench's start times on the bands for 4.9 and 5.1 GHz and on the start band, 1.67 to 2.21 ns at every corner, in the CI run of commit 5871ae9. At the crossings, 1.63 to 2.21 ns with 1.410 V at slow_cold and 1.211 V at fast_hot through the start (dco bench by hand on commit 9089bc6).
   * - V1
     - ``bias_en`` was the enable bit, so the DCO ran at the reset current while reset was held or the reference missing.
     - high
     - ``bias_en`` from a flip-flop of the sequencer, low in reset and RESET, set on entering BIAS_WAIT with coarse 16 at fine 128.
     - Logic bench case bias_off_in_reset (8 checks). device_voltage through the start, 1.280, 1.217 and 1.419 V at tt, slow and fast, with the detector's release of 0.64 ns at fast and a 40 fF capacitor from start to itail (CI run of commit 5871ae9; 1.632 V at fast with the earlier detector).
   * - V2
     - The trim added at most 18%, and the start band coarse 64 lay at 4.75 GHz at slow.
     - high
     - The boost of 5 units (65% over the reset) and the start band coarse 16, 4.98 GHz at slow on the extracted bank, where coarse 32 gives 4.860 GHz.
     - startup bench: start band ratio 2.99, 2.32 and 3.86 at 5.21, 4.98 and 5.45 GHz. The bias's own start takes 0.60 to 0.88 µs against BIAS_WAIT's 0.5 µs (listed, bias_start_slower_than_bias_wait), and the model bench adds the excess to lock_time (CI run of commit 5871ae9).
   * - T4
     - No circuit fault moved a row of the model.
     - high
     - The decision noise bench runs the model's jitter budget on refrx, div8 and the detector measured at the corner, with the DCO at its limits, and the planted fault bbpd_input_swapped swaps the StrongARM's input gates.
     - Row decision_noise_jitter, 0.370, 0.385 and 0.385 ps at tt, slow and fast, and the fault caught at every corner, in the CI run of commit 5871ae9 (about 9050 ps on the patched copy in runs by hand, document "Loop model", section Decision noise bench).
   * - V4
     - A fault on the model bench would rerun it at every corner, about 10 minutes of wall time.
     - medium
     - The fault's row is on the decision noise bench, 92 to 115 CPU-seconds a corner.
     - signoff's fault check in the CI run of commit 5871ae9: the fault's three decision noise runs took 1.4 to 2.9 minutes each, 4.3 minutes of the faults' wall time.
   * - T10
     - The committed plots named older runs (lock at 9.30 µs, a schematic title on a loop that runs the extracted bank), and the core's header and the datasheet gave an 11 mA tail.
     - low
     - The plots remade by ``make plots`` from the CI run that the README names, the lock plot's title naming the extracted bank, and the tail current of the reset trim (8.6 mA at tt) in the core's header, the datasheet's power section and the model's parameter table.
     - The CI run of commit 5871ae9, from which the README's, the datasheet's tables and the four plots come.
   * - T3
     - When the reference stops, every register of the logic stops with it, so lock stays asserted while the DCO drifts on its held codes.
     - high
     - A watchdog on div_count clears ``lock`` through one gate after 8 div_clk periods without a reference edge and sets ``ref_lost``. The codes hold, and ACQUIRE restarts from them when the reference returns (document "Loop logic", section Loss of the reference).
     - Logic bench cases reference_stop_locked (lock low 64.2 ns after the last edge, codes held, lock again 2.73 µs after the return with no search), reference_jitter, reference_1000ppm and loss_and_relock (no ``ref_lost``). On the RTL before the watchdog, lock stayed high through the gap and fell 1.2 µs after the stop.
   * - V3
     - A reference lost during the band search would restart acquisition on a trial code at a rail, and a short gap spoils the open window's count.
     - high
     - A loss in BAND_SEARCH starts the search again from its first trial, and the search ignores a count that arrives on the first cycle of its own window.
     - Logic bench cases reference_stop_search_0.3us and reference_stop_search_1us (band 56 as in a clean search, one search, lock 6.74 and 7.35 µs after the return).
   * - T5
     - The logic had 20 794 cells, 1487 flip-flops and 0.255 mm² of cells, drew 7.63 mW in TRACK, and its flow set CI at 34 minutes.
     - high
     - The band search's products on one serial unit (36 146 µm² for the search alone, from 150 992), registers as wide as their fields behind a gate each, the loop core's and calibration's held registers on clock gates, the counter's synchronizers clocked only before a snapshot.
     - Flow bench in the CI run of commit f27b366: 11 877 cells, 1239 flip-flops, 156 100 µm² of cells on a die of 694.0 µm, missing the budget of 0.12 mm² (listed, logic_area); logic_power 2.91 mW, met; the whole CI run took 33 minutes, over the aim of 30 (listed, ci_time).
   * - V5
     - The loop core, counter and lock detector alone drew 3.26 mW in TRACK, above the 3 mW row.
     - high
     - Budgets by block. The loop core's steps are held in registers on a gate, its gear and coarse code gated; the counter's synchronizers and window registers run only around a snapshot; the lock detector's wide registers are gated and narrowed.
     - Flow bench's power by block in the CI run of commit f27b366: loop core 0.65 mW (budget 0.9), calibration 0.21 (0.3), counter 0.30 (0.3), lock detector 0.14 (0.2), clock trees 0.49 and other cells 0.93 (0.3 together); the row of 3 mW is met at 2.91 mW and the architecture's 2 mW is not reached.
   * - T6
     - Setup missed by 0.138 ns at slow from the acquire exponent's register through the step shift into the integrator's add.
     - high
     - The filter takes its Kp and Ki steps into registers of their own on the pair's middle edge and forms both adds from registers in the second cycle, bit for bit with its reference copy.
     - Row flow_setup: +0.011 ns at slow and +0.756 ns at fast in the CI run of commit f27b366, met (+0.144 and +0.745 ns in the CI run of commit 32d853c, before the power work and the calibration's descent).
   * - T7
     - A band search cut short by a disable and followed by ``skip_search`` stayed frozen behind its gate and ran on at the next BAND_SEARCH.
     - medium
     - The search returns to IDLE whenever the sequencer leaves BAND_SEARCH, its gate stays open until it is idle, and a start restarts it from its first trial.
     - Logic bench case search_cut_short (same band and preset as a clean search; on the RTL before the repair the search ended at coarse 1 with ``fail``).
   * - T8
     - The calibrated gain wandered about ±20% about its mean once settled, and a slow-like part frozen at its low tail gave 1.35 MHz.
     - medium
     - From the fourth turn the step halves in stages of 8, 16 and 32 blocks down to a 256th of the gain on blocks of 2^14 (one bit coarser for each bit the block is shorter), and ``cal_settled`` is set at the end of that descent.
     - The model bench's spread over 8 seeds in the CI run of commit f27b366 (5.07% at tt, 4.65% at slow and 6.51% at fast at most from the mean over every block end after the flag) and loop_bandwidth at every corner (1.89, 1.90 and 1.82 MHz). The fixed 128th from the fourth turn, the first attempt, gave 10.1% at tt.
   * - T11
     - A locked part warming from -40 to 105 °C needs 2 to 7 band moves, and the third ended in FAIL.
     - high
     - FAIL only after three moves without lock between them.
     - Row temperature_drift_lock, 7 cases, CI run of commit edaf203 (model).
