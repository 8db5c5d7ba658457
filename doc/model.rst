Loop model
==========

The loop model has two halves. The model bench (``bench/model.py``, bench ``model``) simulates the blocks that set the loop's dynamics and noise at one corner, fits them, and runs the loop in the phase domain: a Python loop (``model/budget.py``) for the tracking figures and the noise budget, and the logic's own phase-domain environment in Icarus Verilog for lock from reset. The behavioural loop in ngspice, described at the end of this chapter, is compared with the transistor loop on a phase step. Every figure of this chapter is a model figure.

Model bench
-----------

The bench runs at the corner that signoff hands it, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with every cell of the IP on its schematic but the drawn bank, which is its extraction. Each figure comes from this run, and nothing is read from another bench or kept between runs. The block runs are:

======================  ===================================================================  ================================
Run                     What it gives                                                        Deck
======================  ===================================================================  ================================
dco_noise               L(f) = white / f² + flicker / f³ from .noise at the cycle's bias     ``measure`` of the dco_noise
                        points and the impulse sensitivity function                          bench, imported
Four tank transients    frequency, amplitude and start from the kick at coarse 64 fine 128,  ``TankRun`` of the dco bench,
                        at a second band (coarse 32 or 96), and at fine 0 and 255 of the     imported
                        band nearest 5.000 GHz
Tank AC                 Rp at the resonance and Q from the -3 dB width, with the tail off    the dco bench's tank deck, itail
                        and the next stages on the tank, for the Leeson estimate             to a dummy load, AC current
                                                                                             across the tank
Detector search         flip point at the pins, sign, regeneration time constant, and the    the circuit of ``bench/bbpd.sp``
                        slew of every timing node at its crossing                            (refrx and div8 driving the
                                                                                             detector), no mismatch
Stage noise, 17 runs    rms noise at the output of each timing inverter with its input       the same circuit, one stage's
                        held where the output crosses its threshold                          input held by a DC source
Divider chain           delay from the tank's rising zero crossing to div_clk                cml_div2 to div8 from a 75 Ω
                                                                                             source at the measured amplitude,
                                                                                             biased by the bias block
======================  ===================================================================  ================================

The detector search runs one transient at the pins' own skew, two at div 8 ps late and 8 ps early, which give the sign (early high with div late), and six bisection steps, so the flip point is resolved to 0.25 ps. The flip point is the skew (div minus ref at the 50% crossings of the pins) at which the decision changes. Each run ends at 5.6 ns, at a fixed 5 ps step, and reads the decision at the SR latch's output q, which early carries only after the next edge of ref. The runs ended at 10.7 ns and read early until this revision. At tt the flip point (-0.885 ps), the sign and the regeneration time (65.9 ps) were unchanged, the decision noise moved from 0.5533 to 0.5534 ps through the slews of the shorter run, and the search took 53 CPU-seconds against 105 (``signoff sim signoff/pll.toml model --corner tt`` before and after the change, machine loaded). The Python loop's calibration then ended one seed elsewhere (bandwidth 1.921 against 1.896 MHz), within the spread described under "Numerical noise of the loops", and the lock sweep gave 9.30 µs in both. A run at slow after the change took 43 CPU-seconds in the search and met the same false lock in the lock sweep (14.0 µs, listed). The bench's run time is described under "Run time" below.

DCO tuning fit
~~~~~~~~~~~~~~

Capacitance is linear in both codes, so 1/f² is taken as linear in them:

.. code-block:: text

   1/f^2 = base + a * coarse + b * fine

b comes from the two ends of the band nearest 5.000 GHz, a from mid-scale to the middle of that band, and base from mid-scale. The second band only serves to find that band, and the fit's error there is printed (5.0 MHz at coarse 32 at tt, where the pair's capacitance has moved with the larger swing). The band and fine code for 5.000 GHz and the fine step at that code follow from the fit.

Noise sources
~~~~~~~~~~~~~

Each source is sized from this run as below.

==================  ==========================================================================================
Source              Sizing
==================  ==========================================================================================
DCO                 the dco_noise bench's L(f) = white / f² + flicker / f³. The white term gives the white period
                    jitter of one DCO cycle, σT = sqrt(white / f0³). The flicker term enters as fractional
                    frequency noise of density 2 · flicker / (f0² f), the sum of ten first-order processes of
                    equal variance with corners from 1 kHz to 30 MHz. Leeson's estimate, L(Δf) = 10 log(2FkT/Ps · (1 + (f0 / 2QΔf)²)) with F = 3,
                    Ps = A²/2Rp, the Q and Rp of the tank AC run and the amplitude A of the band's two transients,
                    is printed for comparison.
Reference           a 156.25 MHz source with a white floor of -150 dBc/Hz, a stated assumption, taken over the
                    detector's Nyquist band: σref = sqrt(2 · 10^(-15) · 78.125 MHz) / (2π · 156.25 MHz) = 402.6 fs
                    an edge.
Detector, divider   the sum over the timing stages of both pin paths of (vn / slew)², where vn is the stage's
                    output noise from .noise (1 MHz to 1 THz) at its crossing and the slew is taken at the same
                    crossing in the detector search. The ref path counts refrx's six inverters and the detector's
                    two clock inverters, the div path div8's clock buffer, its last flip-flop's slave inverter, its
                    four output inverters and the detector's two div inverters. Four timing stages are no inverter
                    (the transmission gate into the slave, the TSPC stage, cml2cmos and cml_div2), and each is
                    counted at the largest figure of the others.
==================  ==========================================================================================

A stage held at its crossing keeps its full small-signal gain over the whole .noise run, while in a transient it passes through that point within its edge, so the detector and divider figure is high. The StrongARM latch's own input noise is not counted.

Run time
~~~~~~~~

The bench prints ``cpu_min``, the CPU time of its own process and of every simulation it started, and before it one line for each stage (``# model cpu, STAGE: ...``, Python and child processes apart) and one line for each ngspice run, whose CPU time the runner takes from the process's own resource usage. Five measures keep the bench short without moving what it measures:

* The divider chain runs on ngspice's KLU solver and gave the same delay to 0.01 ps at tt and fast. The tank transients stay on the sparse solver. On a 6 ns tank at tt KLU took 30% less time and moved the frequency by only 1e-11, but on the dco_noise runs at fast it moved the probe by 31 kHz and the difference of the two pushing runs by 4.7% (-1638 against -1562 kHz), and with it the flicker corner from 8165.5 to 7420.4 kHz and the phase noise at 1 MHz from -111.30 to -111.66 dBc/Hz. On the tuning fit it moved the lock sweep (below). KLU stays off every .noise and .ac run as well, because it breaks .noise.
* In the dco_noise bench's noise deck, ngspice's first plain Newton attempt at each operating point (100 iterations) failed at 144 of the 193 operating points at tt, after which dynamic gmin stepping starts again from zero. The deck sets ``option noopiter`` and goes to gmin stepping at once: 660 iterations a bias point instead of 1872 at tt, with every printed noise density, transfer and bias voltage within 1e-6 of the run without it (1.5e-6 at fast). At fast plain Newton converged at every operating point, and there the option costs about 10% of the deck's time.
* Each stage noise run sweeps its input over the supply in steps of 20 mV and then over 44 mV about the crossing found, on the 2 mV grid of a whole sweep, so that it solves 84 operating points instead of 601. The crossing and the integrated noise of all 17 stages at tt came out equal to the seven digits that ngspice prints. The stage runs keep ngspice's default first Newton attempt, because with ``noopiter`` the operating point at the detector's clock inverter (``xdut.clk``) settled with the latch in its other state and gave 1.4% less noise.
* The Python loop runs a batch of up to eight copies, such as the calibration's four seeds, on Python numbers copy by copy, with the operations of the array loop in the same order, and numpy arrays only for the 56 copies of the transfer runs. The results are the same to the last bit (pytest compares the two on a run with flicker and calibration). On the tt figures ``Tracking`` took 37.7 s instead of 63.0 s with identical output (both on the same full machine).
* Icarus compiles the phase-domain environment once (0.05 s), and vvp runs the 32 lock runs from that image.

Numerical noise of the loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both loops amplify a difference in their last digits. The Python loop's decisions depend on its inputs to the last bit, so inputs that differ in their last digits give another trajectory, and its figures move within their own statistical spread. The lock sweep takes its inputs as printed plusargs (the tuning to seven digits, the DCO jitter to 0.1 as, the detector figures to 0.1 fs and the divider delay to 0.01 ps), and a change in those digits moves single runs by a lock window or more. A first shortened run with the fit's tanks on KLU as well moved ``inv_f2_fine`` from -1.691370e-24 to -1.691372e-24, and the run with the tuning moved by -1.5 MHz from 2400 ps then flagged lock at 6.03 µs, left ±15 ps (21.2 ps) and locked again 2.46 µs later, so ``lock_time_us`` read 14 µs (model bench at tt, this branch before merge, model). That was the lock detector's false lock on three clean windows, since repaired by a fourth window and the count qualifier (document "Loop logic", section Lock detector). The fit's tanks therefore run on the sparse solver as before, and the tuning is the same to the last digit.

Phase-domain loop
-----------------

``model/budget.py`` runs the tracking loop once a reference cycle, with the logic's quantization, latency, pair update, gains, sigma-delta and calibration. x is the time error of the DCO's 32n-th edge against the ideal 5.000 GHz clock, r the reference's time error, and w a seeded unit normal draw. At reference edge n:

.. code-block:: text

   e(n)     = x(n) - r(n) + σpd · w                       phase error at the detector, div late positive
   d(n)     = e(n) - t_flip > 0                           decision (early), inverted if the detector's sign is
   u(n)     = d(n - 2)                                    retimed at n + 1, used by the filter at n + 2
   on every second edge, with s = [u(n-1) and u(n)] - [not u(n-1) and not u(n)]
     I      = clamp(I + Ki · s),  C = clamp(I + Kp · s)  in 2^-16 LSB, Kp = m · 2^(e+9), clamp to 0 .. 255.0
   ΣΔ       : q = a + frac(C) + dither(n),  a = q mod 2^16
   fine(n)  = min(int(C) + q div 2^16, 255)                on the code before this edge's update
   x(n + 1) = x(n) + 32 / f(coarse, fine(n)) - T_ref + sqrt(32) · σT · w - T_ref · y(n)

where y is the DCO's flicker frequency noise.

The dither is the low 10 bits of the logic's LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1). A decision taken at edge n first moves the DCO over cycle n + 3, the fourth edge after it. The Kp mantissa comes from the calibration, Ki follows it with an exponent six lower (Kp/Ki = 64, the logic's ``ki_follow``), and the tracking exponents are 0 and -6, the RTL's reset values.

The calibration is the logic's ``pll_gain_cal``. Over each block of 2^b decisions it counts +1 for a decision equal to the one ``lag_a`` edges before it and -1 otherwise, less the same count at ``lag_b``. If the mean exceeds target/128, the gain (8.4 bits) rises by a sixteenth, otherwise it falls by a sixteenth, between the mantissas 4 and 255. From the fourth reversal of the steps' direction the step halves in stages down to a 256th, and the settled flag is set there (document "Loop logic", section "Settled flag"). Settings that the logic cannot use are clamped as the logic clamps them, and the step, the settled flag and ``cal_limit`` follow the logic's rules (document "Loop logic", section "Loop-gain calibration"). ``Calibration.block_end`` takes one copy through a block's end, and the scalar and the array loop both call it. The correlation falls with Kp at lags beyond the loop's latency of four edges, and the DCO's flicker lifts every short lag by about the same amount, so the difference of a long and a short lag follows the loop gain and not the flicker. ``Calibration`` in ``model/budget.py`` holds the register fields, and the model's step, limit, settled flag and guard are checked against the RTL's after every decision of a recorded sequence (pytest, ``tests/test_rtl.py``). The model runs with these settings, which are the RTL's reset values:

=================  =======  ===============================================================
Setting            Value    Reason
=================  =======  ===============================================================
``cal_lag_a``      6        beyond the latency, where the correlation falls with Kp
``cal_lag_b``      2        a short lag, lifted by the flicker as lag 6 is
``cal_target``     -7       the difference near 2 MHz at tt and fast (sweeps below)
``cal_block``      14       16384 decisions; with 128 the frozen mantissas of six seeds spread
                            from 90 to 209
``kp_trk``         40, 0    start of the calibration, the same gain as 160 at -2
=================  =======  ===============================================================

The target comes from open-loop runs of the Python loop on the fitted figures of the model bench at tt and fast (extracted bank, single-lag revision), with the tracking Kp mantissa held (``tools/calibration_sweep.py`` on the bench's log, option ``--held``). The lag columns hold the decision correlations:

==========================  ====  ==============  ==========  ==========  ==========
Corner, DCO flicker corner  Kp    Bandwidth, MHz  Lag 6       Lag 2       Difference
==========================  ====  ==============  ==========  ==========  ==========
tt, 1.07 MHz                150   1.64            -0.0007     +0.0473     -0.0480
tt                          180   1.99            -0.0096     +0.0489     -0.0585
tt                          210   2.50            -0.0175     +0.0542     -0.0717
tt                          250   3.08            -0.0260     +0.0590     -0.0850
fast, 8.17 MHz              120   1.36            +0.0584     +0.0985     -0.0401
fast                        150   1.77            +0.0300     +0.0831     -0.0531
fast                        180   2.23            +0.0119     +0.0779     -0.0660
fast                        216   2.88            -0.0029     +0.0763     -0.0792
tt, flicker times 8         180   1.92            +0.0410     +0.0983     -0.0573
tt, flicker times 8         250   3.06            +0.0042     +0.0868     -0.0826
==========================  ====  ==============  ==========  ==========  ==========

At 2 MHz the lag-6 correlation is -0.010 at tt and about +0.021 at fast, which is why the single lag with a target of 0 gave 2.91 MHz at fast. The difference is -0.059 and -0.060 there, and a flicker eight times the tt figure moves it by less than 0.002. With the calibration running (option ``--calibration``), the Python loop alone on the same figures gave 1.90 MHz at tt and 1.96 MHz at fast with a target of -7/128, and 2.13 and 2.46 MHz with -8/128. Each figure of this paragraph and the table is a run of 4 seeds with 131 072 cycles a sweep frequency, and the held runs take their correlations from the last 100 000 of 200 000 cycles.

Earlier sweeps, with the bias block's earlier core (flicker corner 3.96 MHz at tt), showed the same. A target of -8/128 on the difference held 1.96 MHz with no flicker, 2.02 MHz with a flicker coefficient three times the tt figure and 2.02 MHz with the detector noise cut from 553 to 300 fs, while the correlation at lag 6 alone near 2 MHz was about -0.025 with no flicker and +0.001 with the tt flicker.

The difference still follows the white noise at the detector. With the tt tuning and flicker, 150 fs of detector noise and 100 fs of reference jitter, the Python loop (model, runs of the calibration's review on the fitted tt figures of an earlier model bench run with the extracted bank, whose commit was not recorded) calibrated to 1.12 MHz, and with 250 fs and 127 fs to 1.67 MHz. The target of -7/128 therefore holds the row for detector noise of about 250 fs and more, and the model bench measures 353 to 850 fs at the three corners (design review, row C4).

The settings and the tracking gains are read from the ``reset_value`` function of ``pll_regs`` when ``model/budget.py`` is imported, and an entry that cannot be read stops the import with the address and the line. ``KP_START`` and ``KI_TRACK`` of the bench and the defaults of ``Calibration`` come from there, so the bench's loop_bandwidth at every corner is that of the part as it leaves reset. The printed calibration line names the file, and ``cal_kp_m`` is printed at the reset exponent of 0. The sweeps above ran at exponent -2, where the same gains read four times larger. The logic bench's calibration cases run the phase-domain environment at this bench's fitted tt figures (document "Loop logic", section "Loop-gain calibration").

Figures
~~~~~~~

Four seeds first run 1 800 000 cycles (11.5 ms) with the calibration active, starting from ``kp_trk``, and then freeze it. The run is that long because ``cal_settled`` comes about 7 ms after the start. Each seed's loop is copied fourteen times: one copy runs on without modulation and the others with a sinusoidal phase modulation of the reference at 13 frequencies from 0.2 to 10 MHz, all with the same noise draws, for 4000 cycles to settle and 131 072 cycles to measure. The modulation's amplitude is a tenth of the rms phase error at the detector before it. The transfer at each frequency is the tone of the difference between the modulated and plain copies' DCO time error, over the reference's own tone, averaged over the seeds. ``bandwidth_mhz`` is the first -3 dB crossing, interpolated in log frequency and dB.

``jitter_ps`` is the rms DCO time error of the plain copies from 10 kHz to 78 MHz, from Welch spectra (Hann windows of 32768 cycles, half overlap) averaged over the seeds. It holds the limit cycle and the sigma-delta's quantization with the device noise. The bench also prints the reference's and the DCO's parts through the measured transfer, as a guide.

``lock_time_us`` comes from the logic's phase-domain environment (``model/pll_env.sv``, ``model/pll_phase_tb.sv``, top ``pll_phase_tb``) with the product's RTL, compiled by Icarus Verilog and run by vvp one run at a time. Each run starts from reset with the product's register defaults and the fitted tuning, detector, divider and noise figures of this corner as plusargs, and lasts 14 µs. The starting phase of the reference steps across a reference period in 16 steps, and the DCO's tuning is moved by -1.5 MHz and +1.5 MHz, so that the band search ends on both sides of 5.000 GHz. The figure is the worst run's time from reset release to the lock flag. A run whose phase error leaves ±15 ps after the flag, or that never locks, counts as 14 µs. The environment's detector takes ``pd_offset_ps`` as minus the flip point, so that its decision flips at the measured skew, and it has no input for the detector's sign.

The environment's DCO runs at its full amplitude from the start, while the product's tank starts from noise once the sequencer enables the bias in BIAS_WAIT. ``start_ns`` is the sum of two parts. ``bias_settle_ns`` is the time from the bias block's enable until the supply current of the bias block and dco_core (drains at vdd, boost off) stays within 1% of its final value, from a 2.5 µs transient at the corner (``bench.dco.bias_settling``). ``tank_start_ns`` is the longest start of the fit's four tank transients, from the dco bench's kick to 90% of the settled amplitude with the start boost off (document "DCO tank", section Start-up). BIAS_WAIT lasts ``bias_wait`` reference cycles, read as the register's reset value (78 cycles, 499.2 ns) from the RTL's ``reset_value`` function like the calibration's settings, and ``lock_time_us`` adds whatever the start takes beyond it. The bias takes 0.82, 0.93 and 0.65 µs at tt, slow and fast (hand runs of the function on the cell netlists of the startup bench, schematic), so the start is longer than BIAS_WAIT at every corner and ``lock_time_us`` adds the excess (0.27 µs at tt in a model bench run at tt on this branch, lock_time 7.33 µs with BIAS_WAIT of 1.0 µs before it went back to 0.5 µs).

The fit's tanks started from the 56 mA preset and were measured from 4 ns until the kick start moved their window to 12 ns. One run of ``signoff sim signoff/pll.toml model --corner CORNER`` at each corner on this branch before merge (model, schematics and the extracted bank, machine shared) gave the figures below against the CI run of commit f27b366 in brackets. Every lock run locked and stayed within ±2.6 ps of zero at every corner, so no run of the sweep turned into a false lock. The lock sweep moves with the fit's seventh digit (Numerical noise of the loops), and the worst run moved by +0.61 µs at tt and by -0.20 and -0.41 µs at slow and fast.

=================================  ===============  ===============  ===============
Figure, kick start (CI)            tt               slow             fast
=================================  ===============  ===============  ===============
lock_time_us                       7.85 (7.24)      7.85 (8.05)      7.24 (7.64)
bandwidth_mhz                      1.913 (1.89)     1.861 (1.90)     1.916 (1.82)
jitter_ps                          0.2005 (0.202)   0.2661 (0.268)   0.1663 (0.175)
start_ns                           3.99             5.06             4.23
cpu_min                            11.42            10.98            11.28
=================================  ===============  ===============  ===============


Results
-------

Each column is one corner of the model bench in the whole CI run of commit 4211167, with the single-lag calibration and every block on its schematic but the bank, which is its extraction (fingers joined). Every figure is a model figure, and the noise figures are estimates from simulated sensitivities and device noise. The schematic bank's figures from the CI run before the drawing follow in brackets.

==================================================================  ===============  ===============  ===============
Figure                                                              tt               slow             fast
==================================================================  ===============  ===============  ===============
Loop bandwidth (MHz), row 1.4 to 2.6                                1.61 (1.66)      1.51 (1.45)      2.91 (2.21)
Integrated jitter 10 kHz to 78 MHz (ps), row 2.0, stretch 1.6       0.200 (0.204)    0.265 (0.268)    0.204 (0.190)
Lock from reset, worst of 32 runs (µs), row 10                      10.58 (8.69)     11.39 (10.80)    9.10 (8.89)
Calibrated Kp mantissa, median of 4 seeds                           149 (140)        158 (149)        216 (168)
Fine step at the 5.000 GHz code (kHz)                               105.7 (114.9)    125.4 (138.2)    91.5 (93.7)
Tank Q, tail off                                                    8.11 (7.99)      6.27 (6.14)      10.95 (10.83)
Tank amplitude (V)                                                  0.855 (0.851)    0.718 (0.706)    1.088 (1.087)
DCO phase noise at 1 MHz, dco_noise (dBc/Hz)                        -114.3 (-114.0)  -112.0 (-111.8)  -111.3 (-112.7)
Leeson estimate at 1 MHz (dBc/Hz)                                   -120.0 (-119.9)  -116.2 (-116.0)  -124.7 (-124.6)
DCO white period jitter (fs a cycle)                                3.78 (3.73)      5.27 (5.25)      2.55 (2.53)
Detector and divider decision noise (fs)                            553 (553)        850 (850)        353 (353)
Detector flip point, div minus ref (ps)                             -0.89 (-0.89)    0.60 (0.60)      -0.10 (-0.10)
Divider chain delay (ps)                                            757 (757)        993 (992)        596 (596)
CPU (minutes)                                                       12.5 (11.5)      11.4 (11.0)      12.1 (11.1)
==================================================================  ===============  ===============  ===============

With the extracted bank and the single lag the bandwidth missed at fast, where the calibration settled at a Kp mantissa of 216 and the DCO's flicker corner rose from 5.7 to 8.2 MHz with the extraction. The two-lag calibration of this revision brings every corner inside the row. Its figures come from the model bench run alone at each corner (``signoff sim signoff/pll.toml model --corner C``, extracted bank, model). The block runs and fitted figures are those of the table above to the printed digit, so only the loop's rows are given:

==================================================================  ===============  ===============  ===============
Figure                                                              tt               slow             fast
==================================================================  ===============  ===============  ===============
Loop bandwidth (MHz), row 1.4 to 2.6                                1.956            1.739            1.866
Integrated jitter 10 kHz to 78 MHz (ps), row 2.0, stretch 1.6       0.203            0.270            0.210
Lock from reset, worst of 32 runs (µs), row 10                      10.58            11.39            9.10
Calibrated Kp mantissa, median of 4 seeds                           168              191              158
Calibrated difference of lags 6 and 2, after calibration            -0.054           -0.054           -0.054
Correlation at lag 6, after calibration                             -0.008           -0.009           +0.024
CPU (minutes)                                                       11.2             10.5             11.8
==================================================================  ===============  ===============  ===============

The lock time in this table is that of the logic before its lock detector was changed for the lock-time row. Its worst runs were single runs (one of 32 at tt at 10.58 µs, two at slow at 10.12 and 11.39 µs), and the runs at 10.58 and 11.39 µs had gone back from TRACK to ACQUIRE on a run of 255 equal decisions while their tracking gear was still converging. The lock detector now leaves the tracking gear without lock on a run of 1023 decisions or a second run of 255, and flags lock after three clean windows instead of four (document "Loop logic", section "Lock detector"). The same bench run alone at each corner on that logic gives 8.90 µs at tt, 9.92 µs at slow and 8.90 µs at fast, with at most 3.23 ps of error after the flag and every run in TRACK (model, extracted bank). The other figures of that run are those of the table above. The worst run at slow, with the tuning moved by -1.5 MHz from 5600 ps, spends 3.5 µs in ACQUIRE after starting about 700 ps from the reference and leaves 0.08 µs of margin.

With the calibration's settings and the tracking gains read from the RTL's reset values (start 40 at exponent 0, Ki following at -6), the bench was run alone at each corner (``signoff sim signoff/pll.toml model --corner C --out <folder>``, extracted bank, model). The working tree then also held changes of the band search, the PI filter and the lock detector in progress, which the lock sweep runs. The fitted figures are those of the runs of commit 148c326 to the printed digit. Those runs had started the Python loop at 160 with exponent -2 and gave 1.921, 1.888 and 1.949 MHz and 0.204, 0.270 and 0.177 ps at tt, slow and fast.

==================================================================  ===============  ===============  ===============
Figure                                                              tt               slow             fast
==================================================================  ===============  ===============  ===============
Loop bandwidth (MHz), row 1.4 to 2.6                                1.889            1.850            2.040
Integrated jitter 10 kHz to 78 MHz (ps), row 2.0, stretch 1.6       0.202            0.268            0.177
Lock from reset, worst of 32 runs (µs), row 10                      7.46             7.46             7.87
Calibrated Kp mantissas of the 4 seeds, exponent 0                  42 42 42 42      47 47 47 53      37 42 42 42
Blocks of 2^14 decisions to ``cal_settled``, 4 seeds                15 9 7 6         15 9 6 6         17 11 9 6
CPU (minutes)                                                       7.57             7.43             8.05
==================================================================  ===============  ===============  ===============

The band search's residual, the fine code on entering ACQUIRE less the code of 5.000 GHz in that band, ranged from -10.65 to +17.73 at tt, from +5.09 to +29.01 at slow and from -26.53 to +33.15 at fast (fine LSB). At slow both tunings therefore ended on the same side of 5.000 GHz, and the negative sign was not run there. On the schematic bank the residual ranged from -2.5 to +23.6 at tt, from -17.4 to +4.3 at slow and from -0.9 to +29.1 at fast. Through the measured transfer the reference gives 69.8 fs, the DCO's white noise 31.4 fs and its flicker 15.4 fs at tt. These account for less than half of the loop's own figure. The rest is the detector's and divider's noise, which the loop passes as it passes the reference's, and the bang-bang loop's own dither with the sigma-delta's quantization.

A detector whose output buffer is driven from the wrong latch node (``tests/faults/bbpd_early_inverted.patch``, a deliberate test bug applied to a copy) gave a detector sign of -1 in the search while the search read ``early``, and the Python loop then ran away: the same bench at tt on the patched copy printed ``jitter_ps`` of 5613 and no ``bandwidth_mhz``, with the Kp mantissa at 255. The search now reads q, ahead of the output buffer, so it no longer sees that fault, which the bbpd_decision_sign row catches. On the patched copy the decision noise bench, whose search is this bench's, found a sign of +1 and gave 0.3668 ps at tt (``signoff sim signoff/pll.toml decision_noise --corner tt``, schematic, model).

Before the dco_noise bench was merged, the same bench with the DCO's noise from the Leeson estimate gave 1.83, 2.15 and 2.04 MHz, 0.174, 0.255 and 0.143 ps, and 9.10, 8.90 and 9.10 µs at tt, slow and fast, with the calibration target at -3/128 (see the failure notes for the change of target).

Figures before and after the run-time measures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench was run alone at each corner (``signoff sim signoff/pll.toml model --corner C``, extracted bank, model) while other benches filled the machine (load average 8 to 10 on 8 cores), which makes every CPU time larger than on an idle machine and varies it by a fifth or more from run to run (the unchanged detector search took 296 s and 186 s at tt, and 109 s and 154 s at fast). The before runs are on the commit before the run-time measures (0c5755a). The slow corner was not run there, and its column holds the loop's figures of the CI run of commit f691f26, whose model bench code is that of 0c5755a. The runs marked KLU are commit abca72d, which also ran the dco_noise transients on KLU and the Python loop on arrays. Only the fast corner was run again on this branch's last revision.

=====================================================  =========  =========  =========  =========  =========  =========  =========
Figure                                                 tt         tt, KLU    slow, CI   slow, KLU  fast       fast, KLU  fast
                                                       before                                      before                after
=====================================================  =========  =========  =========  =========  =========  =========  =========
Loop bandwidth (MHz), row 1.4 to 2.6                   1.933      1.892      1.74       1.800      1.875      2.177      1.978
Integrated jitter (ps), row 2.0, stretch 1.6           0.2035     0.2026     0.270      0.2725     0.2096     0.2005     0.2076
Lock from reset, worst of 32 runs (µs), row 10         8.896      8.896      9.92       9.915      8.896      8.896      8.896
Calibrated Kp mantissas of the 4 seeds                 169 149    168 168    -          169 168    149 168    169 168    149 168
                                                       191 168    169 169               216 216    149 169    191 169    168 169
DCO phase noise at 1 MHz (dBc/Hz)                      -114.32    -114.31    -          -111.99    -111.30    -111.66    -111.30
DCO flicker corner (kHz)                               1068.0     1068.4     -          822.6      8165.5     7420.4     8165.5
DCO white period jitter (fs a cycle)                   3.784      3.784      -          5.268      2.545      2.545      2.545
Decision noise (fs)                                    553.3      553.3      -          849.5      353.4      353.4      353.4
Detector flip point (ps)                               -0.885     -0.885     -          0.604      -0.100     -0.100     -0.100
Divider chain delay (ps)                               757.24     757.24     -          992.50     595.57     595.57     595.57
Tuning fit, ``inv_f2_fine`` (1e-24 s²)                 -1.691370  -1.691370  -          -2.006161  -1.464304  -1.464304  -1.464304
CPU (minutes), ``cpu_min``                             27.59      18.44      14 to 15   17.54      15.43      17.70      19.67
=====================================================  =========  =========  =========  =========  =========  =========  =========

At tt the time went as follows. The before run printed no breakdown, so its column is each stage's wall time from the times of its files, and that run's wall time equalled its CPU time within a few seconds. The after column is the CPU time that the bench printed.

=========================================  ================  ============
Stage                                      Before, wall (s)  After (s)
=========================================  ================  ============
Tuning fit, four tank transients           244               222
Tank AC                                    4                 6
dco_noise probe                            28                24
dco_noise kicked transient                 429               250
dco_noise pushing, two transients          129               56
dco_noise noise deck                       275               95
Detector search, nine transients           296               186
Divider chain                              37                31
Stage noise, 17 runs, two at a time        54 (wall)         79
Python loop                                67                61
Icarus compile and 32 lock runs            80                92
Whole bench, ``cpu_min``                   1655              1106
=========================================  ================  ============

The tuning fit, the detector and divider figures, the decision noise and the lock time are the same in every run of a corner, because the tanks and the detector run as before, the stage runs give the same printed digits and the divider's delay keeps its 0.01 ps. With the dco_noise transients on KLU the DCO's noise moved by 0.04% in its flicker corner at tt but by 9% at fast, and the fast corner's Kp mantissas moved from 149 168 149 169 to 169 168 191 169 and its bandwidth from 1.875 to 2.177 MHz. The last revision therefore runs those transients on the sparse solver, and the noise deck's ``noopiter`` leaves every printed density within 1.5e-6 at fast, where plain Newton converged at every operating point and the option costs about 10% of the deck's time. The last revision's fast run gave the DCO noise of the before run to the printed digit and the same 32 lock runs, with one seed's Kp mantissa a sixteenth higher (168 against 149) and the bandwidth at 1.978 MHz (+5.5%). Apart from that, the bandwidth and jitter move with the Python loop's trajectory (see "Numerical noise of the loops"): its bandwidth follows where each seed's calibration froze, and one seed's calibrated gain wandered by about ±20% about its mean with the steps of a sixteenth. With the settled step of a 128th (document "Loop logic", section Settled flag) the bench runs four more seeds of the calibration alone, as long as the tracking loop's, and prints the settled mantissa over the 8 seeds at every block end from ``cal_settled`` (``cal_settled_kp_mean``, ``cal_settled_kp_min``, ``cal_settled_kp_max`` and ``cal_settled_deviation_pct``, no row). In the CI run of commit 32d853c it gave 40.80, 36.69 to 44.81 and 10.09% at tt, 45.50, 39.50 to 48.81 and 13.19% at slow, and 37.66, 32.69 to 40.44 and 13.21% at fast (model), in 11.3 CPU-seconds at tt in a run by hand (listed, calibration_spread). The same code and fitted figures gave 1.956 MHz at tt in the CI run of commit f691f26 and 1.933 MHz in the before run here, and the first shortened run, whose fit differed by 1.2e-6, gave 1.837 MHz and 0.2014 ps.

With the halving steps of the calibration (document "Loop logic", section "Settled flag") the tracking loop and the four further seeds run 1 800 000 cycles each, and a seed that never sets ``cal_settled`` leaves the four spread figures out with a comment line naming it. Run alone at each corner on that revision (``signoff sim signoff/pll.toml model --corner C --out <folder>``, extracted bank, model), the bench gave:

==================================================================  ===============  ===============  ===============
Figure                                                              tt               slow             fast
==================================================================  ===============  ===============  ===============
Settled mantissa, 8 seeds, every block end from the flag            39.75 to 43.75   46.44 to 50.62   35.75 to 39.56
Largest deviation from the mean (41.64, 48.38 and 38.24)            5.07%            4.65%            6.51%
Blocks of 2^14 decisions to ``cal_settled``, tracking loop's seeds  71 65 63 62      71 65 62 62      73 67 65 62
Calibrated Kp mantissas of the 4 seeds, exponent 0                  42 42 41 42      48 48 47 50      38 38 38 37
Loop bandwidth (MHz), row 1.4 to 2.6                                1.885            1.896            1.816
Integrated jitter 10 kHz to 78 MHz (ps), row 2.0                    0.2019           0.2676           0.1752
Lock from reset, worst of 32 runs (µs), row 10                      7.237            8.054            7.642
Python loop and calibration spread, CPU (s)                         37.6 and 35.3    38.6 and 39.4    38.6 and 38.2
Whole bench, ``cpu_min``                                            8.71             8.20             8.83
==================================================================  ===============  ===============  ===============

The CI run of commit f27b366 gave every figure of the table but the CPU times to the printed digit (whole bench 11.1, 10.7 and 11.5 CPU-minutes beside the rest of CI). The lock sweep does not reach a block end, and its figures are those of the CI run of commit 32d853c (7.24, 8.05 and 7.64 µs). The spread stage took 35.3 CPU-seconds at tt against 11.3 s with 600 000 cycles, and the whole bench 8.71 CPU-minutes against 8.29. With the fixed 128th from the fourth reversal, 32 seeds of the Python loop on the tt figures had spread by 12 to 28% in their groups of 8, so the 10.09% of the CI run of commit 32d853c was a favourable draw.

In the last revision the dco_noise transients take their earlier time again (at tt 429, 129 and 28 s in the before run against 250, 56 and 24 s on KLU), and the Python loop's change takes about 25 s off, so the bench would take about 22 CPU-minutes at tt on the same full machine, a fifth less than before. The whole-bench figures do not show that at fast: the last revision's run took 19.67 CPU-minutes against 15.43 before, with every stage slower under a heavier load (the unchanged detector search 190 s against 109 s), so only the stage-by-stage comparisons above measure the saving there.

Not run
~~~~~~~

* The bench still takes about 22 CPU-minutes at tt on a full machine (estimated from the runs above), a fifth less than before and so about 12 minutes in CI, against the architecture's 8. The dco_noise runs take about half of it (the kicked transient alone about a third), the tuning fit's tanks and the detector search about a sixth each.
* The Python loop has no metastability, and the StrongARM latch's own input noise is not counted in the decision noise. The bench prints the latch's regeneration time constant but passes it to neither loop.
* The logic's phase-domain environment has no input for the DCO's flicker or for the detector's sign, so the lock sweep runs with white DCO noise and a detector of the right sign whatever the detector runs give.
* Convergence from far off is not run here. The Python loop starts the calibration from the product's reset value, near its steady gain, and the logic bench runs the RTL from four times the nominal and a quarter of it.
* The behavioural ngspice loop below is not fitted to the corner by this bench and is not run by it.

Decision noise bench
--------------------

The decision noise bench (``bench/decision_noise.py``, bench ``decision_noise``) is the model's budget on the timing paths alone, short enough for a planted fault, which signoff runs at every corner. It runs the detector search and the 17 stage noise runs of the model bench at the corner, on the schematics of refrx, div8 and the detector, adds the stages up as that bench does, and runs the same Python loop with its calibration. Its row, decision_noise_jitter, holds ``jitter_ps`` to the specification's jitter limit of 2.0 ps. The inputs are:

==================  ================================================================================
Input               Source
==================  ================================================================================
Detector            flip point, sign and the slew of every timing node, from the detector search of
                    this run
Decision noise      the 17 stage noise runs of this run, with the four stages that are no inverter
                    counted at the largest
DCO tuning          the fine_step limit of 200 kHz, with 5.000 GHz at coarse 64 and fine 128
DCO noise           the phase_noise limit of -106 dBc/Hz at 1 MHz, taken as white: 14.18 fs a cycle
Reference           the model bench's assumed floor of -150 dBc/Hz, 402.6 fs an edge
Loop                the RTL's reset values and the model bench's 4 seeds and 1 800 000 cycles of
                    calibration
==================  ================================================================================

The DCO's tuning and noise come from the tuning fit and the dco_noise bench, which take most of the model bench's time, so the bench reads the specification's two limits from its limits file instead. White noise is the worse split of the phase-noise limit, because the loop suppresses the DCO's noise below its bandwidth, where flicker would put more of it. On the tt decision noise the bench gives 0.370 ps with the limit as white noise, and the same Python loop gave 0.345 ps with it as flicker (model). The bench prints the loop's -3 dB frequency as a comment, and no row judges it, because the DCO at its limits belongs to no corner.

The bench was run alone at each corner on commit b351bb8 (``signoff sim signoff/pll.toml decision_noise --corner C --out <folder>``, schematic, model):

==================================================================  ===============  ===============  ===============
Figure                                                              tt               slow             fast
==================================================================  ===============  ===============  ===============
Decision noise (fs), ``pd_sigma_ps``                                553.4            849.6            353.4
Integrated jitter 10 kHz to 78 MHz (ps), row 2.0                    0.3699           0.3845           0.3849
Calibrated Kp mantissas of the 4 seeds, exponent 0                  18 17 18 18      27 26 27 27      12 12 13 12
Loop's -3 dB frequency (MHz), no row                                1.315            1.585            1.056
CPU (s), ``cpu_s``                                                  92.0             100.8            114.7
==================================================================  ===============  ===============  ===============

The decision noise and the flip points equal those that the model bench printed at each corner on commit 148c326, to the printed digit. The ngspice runs take 73 to 95 CPU-seconds of each run and the Python loop about 20 s.

The planted fault of the row swaps the gates of the StrongARM's input pair, so that div_d drives the nodeq side and vref the nodep side (``tests/faults/bbpd_input_swapped.patch``, a deliberate test bug applied to a copy). The latch and q then decide the other way, the search finds a sign of -1, and the Python loop runs away. On a patched copy of commit b351bb8 the bench printed ``jitter_ps`` of 9044.7 at tt and slow and 9062.8 at fast, with every Kp mantissa at 255 and no -3 dB point in the sweep (schematic, model). The bbpd_decision_sign row fails on the same slip, with 2 sign errors at tt (``signoff sim signoff/pll.toml bbpd_sign --corner tt`` on the patched copy, schematic).

Slips that only add noise or delay on the timing paths do not reach the row. The Python loop on the inputs above, with the decision noise set by hand, gave 1.46 ps at 6 ps of decision noise and 2.15 ps at 10 ps, where the Kp mantissas reached 255 (model). A ten times longer pull-down in refrx's out1 stage (l=1.3u) gave 1.23 ps of decision noise and 0.43 ps in the bench at tt on a patched copy. Slower edges move the detector out of the search's reach. With refrx's refq pull-up at l=1.3u ref reached the pins 0.55 ns later, and the search's clock shift then moved div4's first edge past div8's reset release, so that div_clk no longer rose in the run. With 2 pF in place of the 2 fF wire estimate at refrx's output, the flip point moved more than 8 ps from the skew at the pins, and both bracket runs gave one decision. Both runs stopped with an error. The flip point itself enters neither loop's figures, and the lock sweep's worst run moved from 7.24 to 8.67 µs with the decision noise raised from 0.553 to 6 ps at the tt figures of commit 148c326 (the model bench's lock sweep run alone, model).

Behavioural loop in ngspice
---------------------------

The behavioural model closes the whole loop in ngspice at the typical corner. The DCO is a Verilog-A resonator built by OpenVAF, the divider and the bang-bang detector are XSPICE digital models with explicit delays, and the loop logic is the project's own SystemVerilog, run by Icarus Verilog through d_cosim. The reference is an ideal 156.25 MHz pulse source, which is outside the IP. The deck is ``model/loop.sp`` and ``model/run_model.py`` presets the codes, writes the deck and runs it. The parameters below are taken from the architecture's tank budget and will later be fitted to the transistor benches at each corner.

DCO
~~~

``model/dco.va`` is a differential LC tank between ``outp`` and ``outn`` with its centre tap at ``vdd``. It uses ``ddt`` only, because OpenVAF gives wrong results for ``cross``, ``timer``, ``transition``, ``idtmod`` and ``absdelay``. The coil current is carried on an internal node.

Each code bit arrives as a voltage from a dac_bridge and is thresholded smoothly at half the supply:

.. code-block:: text

   bit(v)  = (1 + tanh((v - vdd/2) / v_smooth)) / 2
   coarse  = sum over k of 2^k * bit(coarse_k)                     k = 0 .. 6
   fine    = 16 * sum over k of bit(fine_t_k) + sum over k of 2^k * bit(fine_b_k)
   c_tank  = c_fixed + coarse * c_coarse_step - fine * c_fine_step

A coarse bit adds capacitance and a fine bit removes it. The tank current from ``outp`` to ``outn`` is

.. code-block:: text

   i = d(c_tank * v)/dt + g_loss * v - g_neg * v * (1 - v^2 / (3 * v_sat^2)) + i_coil
   l * d(i_coil)/dt = v
   g_neg = start_gain * g_loss
   v_sat = amplitude / (2 * sqrt(1 - 1 / start_gain))

where v is V(outp, outn). The cubic term limits the swing, and its fundamental makes the net conductance zero at a differential peak of ``amplitude``. The waveform stays nearly sinusoidal, and the frequency at a 3.9 ps step is 0.24% below the LC value, of which 0.125% is the integration error of trap.

==================  ==========  =========================================================
Parameter           Typical     Origin
==================  ==========  =========================================================
``l``               0.6 nH      coil
``c_fixed``         1.3919 pF   1.69 pF at 5.0 GHz with coarse 64 and fine 128
``c_coarse_step``   4.8 fF      band step of 7.1 MHz at 5 GHz
``c_fine_step``     81 aF       fine LSB of 120 kHz at 5 GHz
``g_loss``          6.62 mS     Rp of 151 Ω (tank Q of 8)
``amplitude``       1.06 V      default only; the model bench sets the dco bench's peak
``start_gain``      2           small-signal loop gain at start-up
``v_smooth``        30 mV       width of the code threshold
``r_tap``           10 kΩ       centre-tap resistors, set the common mode only
==================  ==========  =========================================================

The ports are ``outp outn vdd vss coarse0 .. coarse6 fine_t0 .. fine_t14 fine_b0 .. fine_b3``. The model is built by ``openvaf model/dco.va -o build/model/dco.osdi``. In ngspice 45 it is loaded by ``pre_osdi`` in the deck's ``.control`` section, since a plain ``osdi`` there runs after the netlist has been parsed and the model is then unknown. An ``osdi`` line in ``.spiceinit`` works as well.

Divider and detector
~~~~~~~~~~~~~~~~~~~~

An adc_bridge turns the differential tank voltage into the DCO clock, and a d_fdiv divides it by 32 with a 50% duty. The detector is a d_dff that samples div on the rising edge of ref, followed by a retiming d_dff on the next rising edge of ref. ``early`` is the retimed complement of the sample, so it is asserted when div is late. The logic gets the decision one reference cycle after its sampling edge. Every XSPICE delay is set in the deck:

==================  =======  ==========================================================
Parameter           Value    Path
==================  =======  ==========================================================
``t_ref_bridge``    1 ps     reference and reset bridge
``t_clk_bridge``    10 ps    tank to DCO clock
``t_div``           150 ps   divider, clock to div
``t_pd``            40 ps    detector input buffers and flip-flop clock to output
``pd_offset``       0        extra delay of div at the sampling flop
``t_logic``         100 ps   logic clock to output (d_cosim ``delay``)
``t_code``          30 ps    rise and fall of the code bridges
==================  =======  ==========================================================

A positive ``pd_offset`` delays div at the sampling flop, so the loop settles with div early by ``pd_offset`` (5 ps gave an error of -5 ± 2.5 ps in the acquire gear). Decision noise is set with ``run_model.py --pd-noise-ps`` and is applied as seeded Gaussian jitter on the clock of the sampling flop only, so the logic's clock and the phase measurement stay clean.

An adc_bridge only changes state at the first time point after its input crosses the threshold, which would add up to one time step (3.9 ps) of error to every decision. The deck therefore places a time point by a pulse source (``vsample``) at the instant where a DCO crossing must fall to meet the ref edge at the sampling flop, and the 0.01 ps it adds to that instant breaks the tie. Each decision is then exact to the integration accuracy. The same is done for ref, whose bridge threshold sits just below vdd, so that its edge is taken at the end of the source's ramp, which is a time point.

Logic
~~~~~

``rtl/pll_logic_cosim.sv`` is elaborated by iverilog with the presets and gains as parameters and runs in a d_cosim instance. d_cosim maps the first node of a list to the most significant bit, so the input list is ``[early rst_n ref_d]`` and the output list runs from ``track`` down to ``coarse0``. The outputs reach the DCO through dac_bridges from 0 to vdd. Reset is released before the first ref edge, the presets are loaded on the third edge, and the first decision is sampled on the fourth, which is the edge where the phase step is set. The filter, its number formats and its gears are described in the loop logic chapter.

Presets
~~~~~~~

``run_model.py`` finds the presets in three short runs with every gain mantissa at zero, so that the logic holds its presets with the ΣΔ running. The first run at coarse 64 and fine 128 gives the ratio of the simulated frequency to the ideal LC frequency, which includes the integration error of trap at the chosen time step and the limiter's small shift. The coarse code is chosen to put the fine code nearest mid-scale, the second run trims the fine code with its fraction, and the third checks it. Each run also moves ref so that div is late by the requested step at the first sampled edge. At tt this gives coarse 62 and fine 107.919, and the DCO runs at 5.000 GHz within 3 kHz.

Phase error
~~~~~~~~~~~

The phase error is taken at every ref rising edge as div minus ref at the detector inputs, positive when div is late. The div edge is the interpolated zero crossing of the tank voltage that caused it, plus ``t_clk_bridge + t_div``, and not the quantized digital event. It is measured as one trig-targ interval, because ``meas`` keeps only seven significant digits of an absolute time, which is 1 ps at 1 µs.

The deck prints these figures:

====================  ==============================================================
Figure                Definition
====================  ==============================================================
``initial_error_ps``  error at the first sampled edge
``phase_error_ps``    largest absolute error over the last 32 reference cycles
``settle_cycles``     reference cycles from the first sampled edge to the last edge
                      whose error lies outside ±``settle_band`` (5 ps)
``dco_ghz``           mean DCO frequency from the first sampled edge to the end
====================  ==============================================================

``settle_cycles`` equal to the run length minus the first edge means that the error never settled.

Simulation settings
~~~~~~~~~~~~~~~~~~~

Every run uses trap integration, ``num_threads=1`` and a fixed maximum time step of 3.9 ps, about 51 steps a DCO cycle. A step that divides the DCO period exactly must be avoided. At 4.0 ps the numerical error repeats in every cycle, and the oscillator locks to the time grid strongly enough to hold the tracking gear at a fixed phase error, so a loop that was still slewing appeared settled. The decision noise generator is seeded (``--seed``, 1 by default) and nothing else in the model is random.

Running
~~~~~~~

``make model-loop`` builds ``build/model/dco.osdi`` and runs ``python3 model/run_model.py``, which compiles each logic image it needs into ``build/model`` and writes its run into ``build/model/run_tt``. ``make model-plot`` draws ``doc/img/lock_model_tt.png`` from that run. ``make model-deck`` runs the committed ``model/loop.sp`` as it stands from the repository root, with the presets of the table below compiled into ``build/model/logic.vvp``. The main options of ``run_model.py`` are ``--step-ps`` (100 by default, negative when div is early), ``--cycles``, ``--gain NAME=VALUE`` for any logic parameter, ``--pd-offset-ps`` and ``--pd-noise-ps``. The CPU time of each run is printed.

Results at tt
~~~~~~~~~~~~~

Every run below starts from the presets with div late by 100 ps and uses the tracking gains of the loop logic chapter (Kp of 9, 0 and Ki of 9, -6). Only the acquire gear was changed. Kp and Ki are given in fine LSB per decision. A run is counted as settled when its error stays within ±5 ps, and CPU is the loop run alone on one core.

=====================  ========  ======  ===============  ==============  ======  ==========================================================
Acquire Kp, Ki         Updates   Cycles  phase_error_ps   settle_cycles   CPU     Behaviour
=====================  ========  ======  ===============  ==============  ======  ==========================================================
16, 1/2                64        500     70.0             not settled     79 s    pulled in after 25 cycles with a ±25 ps limit cycle, then runs away in tracking
16, 1/4                64        500     39.5             not settled     63 s    the logic's default, 17 ps left at the shift, then runs away
16, 1/32               64        500     7.7              not settled     74 s    19 ps left at the shift, still slewing at the end
4, 1/32                96        500     67.9             not settled     79 s    integrator wound up at the shift, runs away in tracking
2, 1/64                128       500     43.0             not settled     52 s    as above
4, 1/8                 255       700     0.18             499             83 s    ±5 ps limit cycle in acquire, holds within 0.2 ps in tracking
2, 1/16                255       700     2.06             177             114 s   default of ``run_model.py``, shown in the figure
=====================  ========  ======  ===============  ==============  ======  ==========================================================

.. figure:: img/lock_model_tt.png

   Phase error at the detector for the last row, from ``make model-loop model-plot``. The gear shifts at 3.3 µs.

The tracking gear moves the DCO by 8.4 kHz a decision pair, which slews the phase by only 0.011 ps a reference cycle. Any phase error or integrator error left at the shift therefore takes thousands of updates to remove. Two things must be small at the shift. The phase error is limited by the acquire limit cycle, about ±1.3 ps for each LSB of acquire Kp. The integrator is wound up by the pull-in, by roughly 330 Ki / Kp LSB for a 100 ps step, and unwinds with a time constant of Kp / Ki updates. Acquire Kp of 2 LSB and Ki of 1/16 LSB meet both within the 255 updates that the logic allows, which is 3.3 µs. A gear shift on the lock detector's first alternation, or an intermediate gear, would shorten the acquire gear.

The third row, run again at a 1 ps time step (226 s of CPU), follows the 3.9 ps run within 0.5 ps through the pull-in and the acquire limit cycle. The two runs part at the gear shift, with 19 ps and 9 ps left, because a bang-bang loop amplifies small differences, and both then slew at the same rate in tracking.

With the default gains, a step with div early by 100 ps settles in 171 cycles, and 0.5 ps rms of decision noise leaves the settling at 177 cycles. The committed deck run by ``make model-deck`` gives the same figures as the last row, in 89 s and 114 s of CPU in two runs on a loaded machine.

Limitations
~~~~~~~~~~~

The model covers the typical corner only, and its tank, delays and detector offset are the budget's values rather than fitted ones. It has no device noise, and decision noise is off unless it is requested. The phase error is noiseless, so ``phase_error_ps`` from this deck is a settling figure and never a jitter figure.
