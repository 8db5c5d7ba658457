Loop bench
==========

The loop bench (``bench/loop.py``, bench ``loop`` in the sign-off configuration) closes the PLL around a 100 ps phase step at each corner and compares the behavioural model with it. Every run starts from preset coarse and fine codes that the bench measures on the whole transistor loop at that corner, so that the loop settles phase rather than frequency. At tt the whole loop runs on transistors. At slow and fast, where the whole loop would take more than 30 CPU-minutes, the specification's two runs take its place: a settling run with a behavioural DCO and divider, and ten reference cycles on transistors alone from lock.

Every run feeds the reference through a 100 Ohm source and a kit inverter chain (sg13g2_inv_2, sg13g2_inv_4) with 40 ps edges, uses trap integration with a 3.9 ps maximum step and the KLU solver. The whole loop at tt loads the kit's devices on two threads (``num_threads=2``), every other run on one. The itail trim is at its reset code 00 and the detector's trim at mid-code 1000 in every run. No run that holds transistors holds an XSPICE instance, because at fast a single one brings the time step down to about 0.15 ps (Design failures, Transistor runs at fast).

Coupling to the logic
---------------------

With the logic in reset (open-loop runs, the settling run's open part) the code bits are constant sources at the levels that the logic gives in reset, read from the logic itself. In the closed runs the transistor deck runs in ngspice's shared library (``/usr/local/lib/libngspice.so``), driven from Python through ctypes by ``bbpll/cosim.py`` in a child process of the bench. The code bits are voltage sources declared ``external``, whose value ngspice asks for at every evaluation. Their dc value must be 0, because ngspice adds it to the external value. At each accepted time point the coupling reads ref_clk and early, finds a rising crossing of vdd/2 on ref_clk by linear interpolation between the two points, and reads early at that instant. It then steps the logic by one reference edge and ramps every code bit that changed to its new level, from 20 ps to 50 ps after the edge, with breakpoints at both ends. These are the delay of d_cosim and the 30 ps edge of the dac bridges that the coupling replaced. rst_n is high for every edge later than the release time plus 25 ps (the midpoint of the former 50 ps ramp).

The logic is the project's RTL, run once for the whole transistor run in one Icarus process. ``bench/logic_step_tb.sv`` wraps ``pll_logic_cosim`` with the same parameters, reads one line per reference edge from its standard input (early and rst_n), raises the clock 1 ps later, as the input bridges did, and prints the 28 code bits. A reply that is not exactly 28 bits of 0 and 1 fails the run, and so does a ramp that would start before the last accepted time point or overlap the previous one.

The shared library reads the same ``.spiceinit`` as the ngspice binary (the kit's OSDI models, and the behavioural DCO's for the settling run) from the run folder, and its output is written to the run's log. The error rules of ``bbpll/spice.py`` apply to it: an error line, a singular matrix or a time step too small fails the run, as does a run that ends before its stop time. Each closed run prints its reference cycles with their phase error to the bench's standard error while it runs, and every transistor run prints its number of time points per nanosecond.

On a run of the logic alone (``tests/test_cosim.py``, 40 reference edges with an early sequence that changes mid-cycle) the coupling gives the same coarse and fine code at every edge as the logic in d_cosim behind adc and dac bridges, and the code nodes carry them. On 22 reference cycles of the whole transistor loop at tt the two couplings read the same early bit and gave the same fine code at every edge (CPU time, below).

Runs
----

.. list-table:: Runs of the loop bench
   :header-rows: 1

   * - Run
     - Corners
     - Blocks
     - Content
   * - open-loop
     - all
     - whole loop on transistors, logic held in reset
     - 28 ns at one code, DCO frequency measured from 20 to 28 ns after the bank's bias has settled from the code step at start; divider edges and the delays of the reference chain and of the divider chain
   * - detector sweep
     - all
     - refrx on ref, a second refrx as div8's output stage on div, bbpd, the logic clock and counter buffers and their loads
     - div moved across ref from -8 to +8 ps and back, one decision a reference cycle
   * - whole loop
     - tt
     - every block on transistors, logic through the coupling, kit buffers between logic and bank
     - 58 reference cycles after release from a 100 ps step
   * - settling run
     - slow, fast
     - behavioural DCO (Verilog-A) and divider (counted by the coupling); refrx, div8's output stage, bbpd and the logic as in the whole loop
     - 72 reference cycles after release from a 100 ps step
   * - ten cycles
     - slow, fast
     - whole loop on transistors
     - 10 reference cycles after release from lock, div 40 ps late up to edge 6 and 40 ps early after it
   * - model
     - all
     - behavioural loop of ``model/loop.sp``: Verilog-A DCO, XSPICE divider and detector, the same logic
     - open runs that retune the resonator, then the same step, presets and gears as the run it is compared with

Presets
-------

The logic holds its coarse code and the integer part of its fine preset through reset, so an open-loop run with the logic in reset shows the DCO as the loop will see it. The coarse search starts at code 57, the band of 5.000 GHz at tt, and takes 1/f^2 as linear in the coarse code until 5.000 GHz lies within the fine range. A second run 16 or more codes away on the same band gives the local fine step, and the secant through the two runs gives the fine preset with its fraction. The reference is then placed so that its first edge after release meets div_clk 100 ps early (div late).

Every transistor deck of the bench starts the tank from the dco bench's kick of 0.2 mA in the coil (document "DCO tank", section Start-up). The tank reaches 90% of its amplitude within about 5 ns on the bands in use, long before MEASURE_START (20 ns), which the bank's bias nodes set after the code step, so the kick costs the bench no simulated time. The behavioural resonator of the settling run is fitted to the settled tank and still starts from 56 mA near its amplitude. With the kick, one run of ``signoff sim signoff/pll.toml loop --corner tt`` on this branch before merge (extracted bank, schematics of the rest, machine shared) gave presets of coarse 53 and fine 130.352 (fine step 105.59 kHz), settle_cycle 24, phase_error_ps 7.943, mean_error_ps -2.691, power_mw 23.979 and step_error_pct 9.69, in 27.67 CPU-minutes, against 7.92 ps, -2.17 ps, 23.92 mW and 7.66% from the 56 mA preset in the CI run of commit b98f3c1. The bench was not run at slow or fast with the kick.

Gears
-----

The transistor runs use a short acquire gear and a faster tracking gear than the product's, because the product's tracking gear settles over microseconds. Both are register settings of the product, and the model runs the same gears.

.. list-table:: Gears, gains per decision in fine LSB
   :header-rows: 1

   * - Register
     - Acquire
     - Second gear
   * - Kp
     - 16 (KP_ACQ_M 128, KP_ACQ_E 5)
     - 3 (KP_TRK_M 192, KP_TRK_E 2)
   * - Ki
     - 1/64 (KI_ACQ_M 128, KI_ACQ_E -5)
     - 1/16 (KI_TRK_M 128, KI_TRK_E -3)
   * - Length
     - 10 filter updates (ACQ_UPDATES), 20 reference cycles
     - to the end of the run

Acquire moves the phase by about 4.9 ps a cycle at tt and pulls the 100 ps step in within its 20 cycles, so its integrator moves by half an LSB at most. The second gear keeps the limit cycle within about 5 ps. The logic updates on pairs of decisions, and a decision reaches the DCO three to four reference edges after the edge that it samples.

Two-run substitute
------------------

The settling run keeps on transistors everything that sets the settled phase at the detector: refrx, div8's output stage, the detector and the logic clock and counter buffers on both pins, because a bridge's ideal ramp on the detector's div pin would move the settled phase by about 10 ps. div8's output stage is a second refrx instance, whose output stage and dummy loads copy div8's, driven from the behavioural divider through the same inverter chain as the reference. The DCO is the resonator of ``model/dco.va`` with its fine step and capacitance fitted to the two open-loop runs of the corner, its coil at the corner's coil_l and its amplitude from the open-loop run. The divider is a divide-by-32 kept by the coupling. It counts the tank's rising zero crossings, each interpolated linearly between two accepted time points, and ramps an external source (div_drive) from 0 to vdd in 40 ps, starting a fitted delay after every 32nd crossing and falling 16 crossings later. The delay is fitted so that div_clk follows the tank's crossing by the delay that the transistor divider showed in the open-loop run, or by one DCO cycle more where that would leave less than 10 ps (two time steps, since a crossing is known only at the next accepted point) or where the drive of the output stage alone is slower than the transistor divider (at slow). The divider's edge is therefore not bound to the time grid. Its phase resolution is the error of the interpolated crossing, which the bench prints beside the settling run's figures as the largest shift between the linear crossing and a cubic through the four nearest points. phase_error_ps and mean_error_ps at slow and fast come from this run.

The ten-cycle run starts the whole transistor loop from the presets with the reference aligned to the open-loop divider edges, then offset 40 ps so that div is late up to edge 6 and early after it. It shows the divider's count (32 DCO cycles in each of the ten divider periods after release, count_per_ref) and the sign of the loop's correction: the DCO frequency must rise by more than half of acquire's proportional step (16 LSB) in cycles 7 to 9 and fall by as much in cycles 10 to 12, against its mean over cycles 1 to 6 (correction_up_khz, correction_down_khz, correction_sign_ok). The bench exits with an error when a count or a sign is wrong.

Model comparison
----------------

The model's resonator starts from the same fit, its divider delay from the transistor divider's and its detector offset from the detector sweep of the same run. Open runs of the model with every gain at zero retune the resonator's fixed capacitance until it runs within 20 kHz of 5.000 GHz at the presets, because its limiter pulls it below the LC frequency. The model then runs the same step, presets and gears, released between the same reference edges. step_error_pct is the largest difference of the two phase-error trajectories, each averaged over one filter update (two reference cycles), as a share of the step. It compares the model with the whole transistor loop at tt and with the settling run at slow and fast.

Detector sweep
--------------

The sweep moves div across ref in the loop's drive and reads one decision each reference cycle, so the detector works as it does in the loop, with every node in its periodic state. It prints the offset at which the decisions turn (sweep_offset_ps, positive when the loop settles with div late) and the difference between the rising and the falling sweep (sweep_hysteresis_ps), which shows memory from one decision to the next. The model takes its detector offset from it.

Results
-------

.. list-table:: Figures of the loop bench, extracted bank, no mismatch samples (model where marked)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - preset_coarse, preset_fine
     - 53, 130.45
     - 18, 110.92
     - 96, 124.35
     - open-loop
   * - fine_step_khz_loop
     - 105.75
     - 126.85
     - 85.22
     - open-loop
   * - time points a ns
     - 259 to 260
     - 259 to 261
     - 260 to 284
     - every transistor run
   * - sweep_offset_ps (sweep_hysteresis_ps)
     - -2.41 (1.00)
     - -2.22 (1.00)
     - -1.84 (0.99)
     - detector sweep
   * - settle_cycle
     - 24
     - 22
     - 43
     - whole loop at tt, settling run at slow and fast
   * - phase_error_ps (lock_typical, lock_corners, at most 15 ps)
     - 7.89
     - 8.26
     - **17.24**
     - whole loop at tt, settling run at slow and fast
   * - mean_error_ps
     - -2.16
     - -2.06
     - +3.69
     - whole loop at tt, settling run at slow and fast
   * - phase resolution of the settling run's divider
     -
     - 0.008 ps
     - 0.008 ps
     - settling run
   * - power_mw (at most 50 mW)
     - 23.83
     -
     -
     - whole loop
   * - count_per_ref
     -
     - 32
     - 32
     - ten cycles
   * - correction_up_khz, correction_down_khz
     -
     - +4255, -3891
     - +3317, -2951
     - ten cycles
   * - correction_sign_ok
     -
     - 1
     - 1
     - ten cycles
   * - step_error_pct (model_agreement, at most 20%)
     - 8.49
     - 2.15
     - 4.20
     - model against the whole loop at tt and the settling run at slow and fast (model)
   * - cpu_min
     - 49.25
     - 28.98
     - 34.88
     - every run of the bench at the corner

The figures come from ``signoff sim signoff/pll.toml loop`` at each corner on this branch before merge (commit 51a3e2f), with the drawn bank's extraction and every other block as its schematic, on a machine shared with other runs. At tt the whole loop pulls the 100 ps step in through acquire, settles at cycle 24 and then holds a limit cycle from -7.89 to +7.05 ps.

The settling run's divider edge is the tank's zero crossing interpolated between accepted points, so its phase is no longer read in steps of one time step. Its resolution, the largest shift of any crossing against a cubic through the four nearest points, was 0.0084 ps at slow and 0.0075 ps at fast. At slow the settling run settles at cycle 22 and holds a limit cycle from -8.26 to +2.54 ps with a period of about 24 cycles, where the XSPICE divider had given 10.42 ps in steps of 3.9 ps (CI run of commit f691f26).

With 72 cycles after release the settling run at fast missed lock_corners. The fine step there is 85 kHz, against 106 kHz at tt and 127 kHz at slow, so acquire's 16 LSB move the phase by about 3.5 ps a cycle and leave 28 ps of the 100 ps step to the second gear, which takes it up at about 1 ps a cycle. The phase first crosses zero at cycle 59, and the largest error of the last 32 cycles (17.24 ps) is still part of the pull-in, while the 13 cycles after it lie between -6.39 and -0.31 ps. The same settling run lengthened to 104 cycles (a hand run outside the bench with the same presets) settled at cycle 56 and gave 6.48 ps over its last 32 cycles, from -6.48 to +0.96 ps with a mean of -2.84 ps, against the bbpd bench's nominal offset of -0.21 ps at fast. The settling run now runs 104 cycles after release at every corner, and the bench also runs the detector sweep with the model's tuning, and at slow and fast the ten transistor cycles, beside its longest run, each in a folder of its own.

In the CI run of commit b98f3c1 (extracted bank, no mismatch) the bench gave lock_typical 7.92 ps at tt (settled at cycle 24, mean -2.17 ps, power 23.92 mW, model_agreement 7.66%, 102275 time points in the whole loop), lock_corners 8.52 ps at slow (settling run, settled at cycle 22, mean -4.16 ps, model_agreement 8.45%) and 5.53 ps at fast (settled at cycle 38, mean -2.06 ps, model_agreement 7.34%). The settling run's phase resolution was 0.008 ps at slow and 0.0075 ps at fast, and every transistor run kept 259 to 291 time points a nanosecond. The ten transistor cycles at fast counted 32 in every period and moved the DCO by +3466 and -3086 kHz. At slow they moved it by +4117 and -3970 kHz, but the bench stopped on a count of 33: the divider's delay there is two DCO periods, so each divider edge fell on a DCO edge, and the count now places each divider edge among the DCO edges with its fraction, which gives 32 in every period on that run's waveforms (Design failures, Ten-cycle count on a DCO edge). The bench took 47.6 CPU-minutes at tt, 29.6 at slow and 37.0 at fast with the machine full.

Settled mean error
------------------

The loop settles where the detector's decisions turn, so its settled mean error must agree with the detector's offset within the limit cycle. The table compares the loop with the detector bench's nominal offset (bbpd bench, one decision from the operating point, div through div8) and with the detector sweep of the loop bench (one decision a reference cycle, every node in its periodic state).

With the drawn bank (its extraction, fingers joined) the whole loop at tt still locks. One run of ``signoff sim signoff/pll.toml loop --corner tt`` on the revision that drew the bank gave presets of coarse 53 and fine 130.04, a fine step of 105.92 kHz in the loop, settle_cycle 24, phase_error_ps 8.18, mean_error_ps -2.80, power 23.82 mW and step_error_pct 8.92, in 35.8 CPU-minutes with other runs sharing the machine. The drawn bank's wiring capacitance, with its fixed cap cut by 31 fF, moved the band for 5 GHz from coarse 57 to 53.

.. list-table:: Detector offset and settled mean error, ps, positive when the loop settles with div late (schematic)
   :header-rows: 1

   * - Run
     - tt
     - slow
   * - bbpd bench, nominal, div through div8
     - -0.71
     - +0.68
   * - detector sweep, div through div8 itself
     - -2.01
     - -3.01
   * - detector sweep, div through refrx's copy of div8's output stage
     - -2.41
     - -2.22
   * - loop mean error over the last 32 cycles
     - -3.24
     - -3.43
   * - range of the settled limit cycle
     - -8.73 to +1.99
     - -9.73 to +1.99

At both corners the bench's nominal offset lies inside the settled limit cycle, and the mean error differs from it by less than half of the limit cycle's peak-to-peak swing. The detector in operation sits 1.3 ps (tt) and 3.7 ps (slow) below its single-decision figure, with div through div8 in both. Of that, a hysteresis of 1.0 ps between the rising and the falling sweep is memory from one decision to the next, and the rest was not traced to a node. The copy of div8's output stage moves the sweep by 0.4 ps at tt and 0.8 ps at slow against div8 itself. The loop's mean then differs from the sweep by the limit cycle's asymmetry: its mean over 32 cycles of a triangle of about 24 cycles is not its centre. The sweeps through div8 itself were run by hand with the loop bench's drive (schematic), outside the bench.

With the coupling (loop bench on commit 51a3e2f, extracted bank) the mean error over the last 32 cycles was -2.16 ps at tt (limit cycle -7.89 to +7.05 ps) and -2.06 ps at slow (-8.26 to +2.54 ps), against the bbpd bench's nominal -0.71 and +0.68 ps, which agree under the rule above. At fast the 72-cycle settling run gave +3.69 ps with the pull-in still in its window. The 104-cycle hand run gave -2.84 ps (-6.48 to +0.96 ps) against the bbpd bench's nominal -0.21 ps at fast, inside the limit cycle and 2.6 ps from it, within half its swing (3.7 ps).

CPU time
--------

The architecture's budgets for this bench are 30 CPU-minutes at tt and 15 at slow and fast. On commit 51a3e2f, with the machine loaded by other runs (a load of about 8 on 8 cores), the bench took 49.25 CPU-minutes at tt, 28.98 at slow and 34.88 at fast, so it missed at tt by 19.3 minutes, at slow by 14.0 and at fast by 19.9 minutes. Every transistor run kept 259 to 287 time points a nanosecond: the presets took three open-loop runs at tt and slow and four at fast, of 7255 to 7962 points each, the whole loop at tt 102311 points and the ten-cycle runs 22911 (slow) and 25469 (fast). At tt the coupling takes about as long as d_cosim did: on the same 22 reference cycles (coarse 53, fine 130.04, logic released after 2.5 cycles) the run with d_cosim took 36994 points and 20.8 CPU-minutes, and the coupled run 36686 points in the same wall time (its CPU time was not recorded), with the same early bit and fine code at every edge (hand runs outside the bench, this branch before merge). Their phase errors differ by a constant 15 ps from the first edge on, which follows from the start: the d_cosim run held its codes at zero for its first 20 ps.

Every transistor run now solves the extracted bank's matrix with KLU. On the open-loop run at coarse 57 and fine 128 at tt (7255 time points, hand runs with signoff's header, machine loaded) the default solver took 120 CPU-seconds and KLU 90, with the same frequency to seven digits and divider edges within 0.002 ps. On KLU, two threads took 48 s of wall time against 90 s on one for about the same CPU time, and two runs gave the same frequency and edges to every printed digit. Three and four threads took no less wall time on that machine. In the CI run of commit d79e170 (extracted bank) the bench then took 29.2 CPU-minutes at tt, the whole loop on two threads in 14 minutes of wall time, 13.8 at slow and 16.5 at fast, and gave lock_typical 7.91 ps, lock_corners 8.49 and 6.21 ps at slow and fast, and model_agreement 8.09, 8.42 and 6.47%. tt and slow are within 0.03 ps and 0.45 points of the CI run of commit b98f3c1 on the default solver. At fast the lock figure moved from 5.53 to 6.21 ps and the mean error from -2.06 to -2.61 ps, so that corner's settling run follows the solver's rounding at the level of the detector's hysteresis. The model bench, the flow and the loop bench at slow and fast lower their priority while they run beside the whole loop at tt (Design failures, Two-thread loop stalled under full load).
