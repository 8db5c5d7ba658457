Behavioural loop model
======================

The behavioural model closes the whole loop in ngspice at the typical corner. The DCO is a Verilog-A resonator built by OpenVAF, the divider and the bang-bang detector are XSPICE digital models with explicit delays, and the loop logic is the project's own SystemVerilog, run by Icarus Verilog through d_cosim. The reference is an ideal 156.25 MHz pulse source, which is outside the IP. The deck is ``model/loop.sp`` and ``model/run_model.py`` presets the codes, writes the deck and runs it. The parameters below are taken from the architecture's tank budget and will later be fitted to the transistor benches at each corner.

DCO
---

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
``amplitude``       1.06 V      differential peak at an 11 mA tail
``start_gain``      2           small-signal loop gain at start-up
``v_smooth``        30 mV       width of the code threshold
``r_tap``           10 kΩ       centre-tap resistors, set the common mode only
==================  ==========  =========================================================

The ports are ``outp outn vdd vss coarse0 .. coarse6 fine_t0 .. fine_t14 fine_b0 .. fine_b3``. The model is built by ``openvaf model/dco.va -o build/model/dco.osdi``. In ngspice 45 it is loaded by ``pre_osdi`` in the deck's ``.control`` section, since a plain ``osdi`` there runs after the netlist has been parsed and the model is then unknown. An ``osdi`` line in ``.spiceinit`` works as well.

Divider and detector
--------------------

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
-----

``rtl/pll_logic_cosim.sv`` is elaborated by iverilog with the presets and gains as parameters and runs in a d_cosim instance. d_cosim maps the first node of a list to the most significant bit, so the input list is ``[early rst_n ref_d]`` and the output list runs from ``track`` down to ``coarse0``. The outputs reach the DCO through dac_bridges from 0 to vdd. Reset is released before the first ref edge, the presets are loaded on the third edge, and the first decision is sampled on the fourth, which is the edge where the phase step is set. The filter, its number formats and its gears are described in the loop logic chapter.

Presets
-------

``run_model.py`` finds the presets in three short runs with every gain mantissa at zero, so that the logic holds its presets with the ΣΔ running. The first run at coarse 64 and fine 128 gives the ratio of the simulated frequency to the ideal LC frequency, which includes the integration error of trap at the chosen time step and the limiter's small shift. The coarse code is chosen to put the fine code nearest mid-scale, the second run trims the fine code with its fraction, and the third checks it. Each run also moves ref so that div is late by the requested step at the first sampled edge. At tt this gives coarse 62 and fine 107.919, and the DCO runs at 5.000 GHz within 3 kHz.

Phase error
-----------

The phase error is taken at every ref rising edge as div minus ref at the detector inputs, positive when div is late. The div edge is the interpolated zero crossing of the tank voltage that caused it, plus ``t_clk_bridge + t_div``, and not the quantized digital event. It is measured as one trig-targ interval, because ``meas`` keeps only seven significant digits of an absolute time, which is 1 ps at 1 µs.

The deck prints these figures:

===================  ==============================================================
Figure               Definition
===================  ==============================================================
``initial_error_ps`` error at the first sampled edge
``phase_error_ps``   largest absolute error over the last 32 reference cycles
``settle_cycles``    reference cycles from the first sampled edge to the last edge
                     whose error lies outside ±``settle_band`` (5 ps)
``dco_ghz``          mean DCO frequency from the first sampled edge to the end
===================  ==============================================================

``settle_cycles`` equal to the run length minus the first edge means that the error never settled.

Simulation settings
-------------------

Every run uses trap integration, ``num_threads=1`` and a fixed maximum time step of 3.9 ps, about 51 steps a DCO cycle. A step that divides the DCO period exactly must be avoided. At 4.0 ps the numerical error repeats in every cycle, and the oscillator locks to the time grid strongly enough to hold the tracking gear at a fixed phase error, so a loop that was still slewing appeared settled. The decision noise generator is seeded (``--seed``, 1 by default) and nothing else in the model is random.

Running
-------

``make model-loop`` builds ``build/model/dco.osdi`` and runs ``python3 model/run_model.py``, which compiles each logic image it needs into ``build/model`` and writes its run into ``build/model/run_tt``. ``make model-plot`` draws ``doc/img/lock_model_tt.png`` from that run. ``make model-deck`` runs the committed ``model/loop.sp`` as it stands from the repository root, with the presets of the table below compiled into ``build/model/logic.vvp``. The main options of ``run_model.py`` are ``--step-ps`` (100 by default, negative when div is early), ``--cycles``, ``--gain NAME=VALUE`` for any logic parameter, ``--pd-offset-ps`` and ``--pd-noise-ps``. The CPU time of each run is printed.

Results at tt
-------------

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
-----------

The model covers the typical corner only, and its tank, delays and detector offset are the budget's values rather than fitted ones. It has no device noise, and decision noise is off unless it is requested. The phase error is noiseless, so ``phase_error_ps`` from this deck is a settling figure and never a jitter figure.
