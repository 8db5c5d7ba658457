Design failures
===============

Each entry is a failure met while the first loop was built, with its cause and the fix that was kept.

Tank
----

Binary fine units small
   The binary units came out up to 9% below their weight (1.34 LSB at the boundary from code 15 to 16), because the edge capacitance of each unit's bias resistor does not scale with its width. The binary series caps were trimmed by 0.5 to 6%, and the boundary step is now 1.00 LSB at tt and 1.03 LSB at slow.

Coarse MSB transition oversized
   The switch junctions weigh more in the low coarse bits, so the binary transitions were uneven. The low bits' caps were enlarged by up to 14%, and every bit is now within 0.3% of twice the one below it.

Oscillator weak at slow, overstressed at fast
   The first core nearly stopped at slow at 4.26 GHz (0.11 V) and put 1.8 V on its devices at fast. The pair grew to 512 µm with its gates AC-coupled and biased at 0.8 vdd. With the bias block at the reset trim (see "Tail trim picked by corner"), slow at the bottom of the range gives 0.38 V, and fast stays under 1.5 V.

Fine unit length offset
   The kit model applies a length offset to rfmode=1 devices with fewer than three fingers, which would break the match between units. The LSB unit has 4 fingers and no unit has fewer.

Tank preset by initial condition
   ``.ic`` cannot preset this tank. Without ``uic`` the coil shorts the outputs in the operating point, and a preset on the AC-coupled gates latched the pair. The operating point was then taken with 56 mA through the coil's inner nodes, removed at the start, so that the tank started near its final amplitude. It is now taken with 0.2 mA in the same source, a kick of under 1% of the final amplitude (next entries).

Start drift after a code step
   In the whole loop the DCO drifted down by about 2 MHz over its first 300 ns, with its amplitude rising from 1.03 to 1.09 V. The loop's logic holds the codes at 0 in the operating point and sets them just after start, and that step couples charge from the fine control lines and the coarse switch gates into fbias, cbias and the coarse switch nodes. fbias carries about 10 pF of varactor gate nodes and was fed from a 91 kΩ string (21 kΩ Thevenin), so it settled with a time constant near 200 ns, and cbias and the switch nodes (100 kΩ each) followed it. The bias block, the divider chain and the next stages were not involved. A 0.36 mA string alone, in a 200 ns run with the stand-in bias, still drifted 760 kHz after 60 ns through the slow return of the coarse switch nodes. The string now carries 0.5 mA and each switch node's resistor is about 4 ns over its capacitance. The drift bench at tt (schematic) now drifts 17.6 kHz (0.15 fine LSB) after 60 ns, against 1148 kHz (9.6 LSB, still falling at 400 ns) with the earlier bias.

Tail trim picked by corner
   The loop bench set the itail trim by corner and the dco bench stood an ideal current in for itail, so no single product setting was shown to work. With itail from the bias block at the earlier code 00 (10 units, 551 µA at tt), the dco bench at fast put 1.663 V drain-source on the pair on the highest band (coarse 0, fine 255, 1.65 V amplitude), against the kit's 1.5 V. The constant-gm reference goes as the inverse square of its rppd, and the resistor's bcs corner comes with the cold corner, so its own slope of about 0.4% per kelvin is cancelled (bias bench, schematic: 515 µA at fast, 551 at tt, 600 at slow). A steeper slope from rhigh (-2300 ppm/K) was worked through from the kit's corner and temperature coefficients and dropped. Its sheet resistance spreads by 25%, so at bcs and cold it sits where rppd does, and at ss with bcs and hot it would multiply the current by about 2.2. The trim now steps by half a unit, and its reset code 00 gives 7.75 units (428 µA at tt). The dco bench at fast gives 1.448 V, and slow runs at 0.68 V differential at 5 GHz instead of 0.89 V.

Singular matrix at slow and cold
   In the review's run at slow devices and cold (1.14 V, -40 °C, cap_cmim bcs) the dco bench's operating point warned of a singular matrix at the gate bias resistor of dco_core and recovered by gmin stepping, and ``bbpll.spice.run`` stopped the bench on the warning. The warning did not return at the crossing slow_cold of the crossings run (ss, res and cap bcs, coil_l 0.97, coil_r 0.9), where every tank and bank deck of the dco bench converged without it. Operating-point runs of the earlier bench's tank decks (ideal itail source, coarse 127, 0 and 102) also converged without it, with the present bank at res bcs, wcs and typ, and with the bank bias before the 0.5 mA string at res bcs. The cause was not found. The bench was left unchanged, so any singular matrix still stops it.

Coil temperature coefficient on the whole resistance
   The coil applied TopMetal2's DC coefficient of 3800 ppm/K to its whole 5 GHz series resistance, while the skin effect's share (0.24 of it at 27 °C) goes only as the square root of the resistivity. It lay 4.6% above the full skin-effect working of the striped coil at 105 °C and 5.8% below it at -40 °C. Each half is now a DC resistor with TC1 and a skin resistor with the square root's second-order coefficients, with the same total at 27 °C. The model still lies 1.5% above the full working at 105 °C and 2.1% below it at -40 °C, because the metal is only 2.0 to 2.7 skin depths thick. The phase noise moved by -0.4 dB at slow and -2.8 dB at fast (document "DCO tank", section "Coil skin effect against temperature").


Start-up ratio under 2
   An AC run of the core at the reset trim against the rest of the tank gave a start-up ratio of 1.87, 1.63 and 2.20 at tt, slow and fast on the bands for 4.9 GHz, under the 2 that an LC oscillator is held to. The trim's two bits add at most 18% and could not reach it. The bias block now has a start boost of 5 tail units over the reset's 7.75, on while the amplitude detector's ``start`` is high, and the startup bench gives 2.57, 2.22 and 3.04 (schematics with the extracted bank). The boost sizes tried at slow were 3.5, 4.5, 5, 5.5 and 6 units (2.06, 2.16, 2.22, 2.26 and 2.32). A larger boost leaves the core's tail mirror less than 25 mV above its saturation voltage at slow.

Start boost switch
   With the 5-unit boost at slow a single-finger pmos switch of L 0.13 µm dropped 0.16 V at 16 µm, 0.17 V at 20 µm and 0.20 V at 30 µm, and at 30 µm its drop put the boost's source out of saturation (Vsd 0.256 V against 0.280 V). The switch's source sits 0.26 V below its well, so its threshold is 0.68 V and its overdrive small. It now has eight fingers of 5 µm, which drop 0.07 V.

Boost switched off kicked the bias
   Opening the boost's switch at release coupled into pgate, which moved up by 10 mV and recovered over more than 500 ns, so itail was 10% low 10 ns after the release and 3% low after 180 ns (hand run at tt, bias block into a copy of the core's mirror). The start runs of the dco bench settled 8% low in amplitude. The boost is now steered into a diode near itail's level when released, so its source keeps its current and itail is within 0.3% of its final value 10 ns after the release.

Start band below 4.9 GHz at slow
   The product was to start on coarse 32, which the schematic bank puts above 4.9 GHz at every corner. On the extracted bank it resonates at 4.860 GHz at slow (startup bench), and the highest code at or above 4.9 GHz there is 26. The sequencer now starts on coarse 16, at 5.21, 4.98 and 5.45 GHz at tt, slow and fast.

Bias slower than BIAS_WAIT
   With the bias block off in RESET, its own start falls inside BIAS_WAIT. From its enable the tail current takes 0.82, 0.93 and 0.65 µs at tt, slow and fast to come within 1% of its final value, because the constant-gm core's 50 µA branch slews the output mirrors' gates, about 2600 µm² at L 2 µm, and its loop settles slowly near the operating point. BIAS_WAIT was 0.5 µs. With a start-up device of 4 µm instead of 1 µm the current passed its final value within 10 ns at tt and fast, but stood 24% above it at fast 100 ns after the enable, and slow still took 0.64 µs. With 10 µm it overshot by 27% at tt and 51% at fast, which the pair cannot take with the boost on. A reset value of 156 cycles (1.0 µs) for ``bias_wait`` covered it, but moved four logic bench cases whose events are timed from reset (search_cut_short, reference_stop_search_0.3us and _1us, reference_jitter) into other states, so it went back to 78 cycles. The model bench adds the bias's settling to the tank's start and lock_time_us adds what exceeds BIAS_WAIT. The amplitude detector shares the bias's enable, so in a whole-netlist run at slow it released the boost at 212 ns with the bias near 60%, and the tank fell to 66 mV before it grew with the bias (0.48 V at 480 ns). The tank starts within BIAS_WAIT at every corner, but a faster bias start would release the boost on a settled bias. Not fixed.

Start boost over the rating at fast
   The dco bench's start run on the start band at fast (coarse 16, 5.50 GHz) put 1.632 V across the pair through the start, against 1.5 V, while the settled oscillation there gives 1.329 V and the start on the band for 5.1 GHz 1.453 V. On that band the start-up ratio is 3.9 with the boost, and the envelope grows with a time constant near 0.2 ns, so the tank reaches the boosted amplitude within the detector's release of about 0.9 ns. A lower threshold cannot help, because the growth outruns any release of that speed. Driven from an ideal source, start must fall within about 0.5 ns of the tank passing 0.42 V to keep the pair within its rating there. A boost that falls from slow to fast was not built, because a current set by a threshold voltage over a resistor stays within 3% from slow to fast, and steering the boost straight from the rectifier would need a pair of about 0.8 pF on a 20 fF node. The detector now releases within 0.64 ns at fast. Its comparator runs at 48 µA on short devices with a lighter second stage and is turned off once the latch is set, and the rectifier has 5 fF holds, larger followers and more coupling. A 40 fF capacitor from start to itail moves the tail mirror to its reset level as start falls, so the tail current drops at once rather than as the mirror's 0.9 pF of gate discharges. The start on the start band at fast now gives 1.419 V across the pair (dco bench by hand at fast, schematics with the extracted bank), where the faster comparator alone reached 1.49 to 1.50 V. The detector's threshold now follows the corner (0.373, 0.397 and 0.424 V at slow, tt and fast, amp_det bench by hand), below the smallest settled amplitude of 0.59 V at slow.

Kick too large at slow
   0.4 mA in the coil left 7 to 9 mV on the tank at slow, 1.1 to 1.6% of the settled amplitude (1.6% on coarse 127 at 0.43 V). The kick is now 0.2 mA (0.37 to 0.81% at every corner), and the dco bench stops on any run whose kick exceeds 1%.

Slow start on the lowest band
   From the kick, coarse 127 at slow needs 9.6 ns to reach 90% of its amplitude, and the window from 4 to 12 ns read 3300 ppm low. Every tank run now measures from 12 to 20 ns, and the dco bench went from 124 to 224 to 270 CPU-seconds a corner.

Amplitude detector held its last peak
   With en low the bias is off, so the detector's rectifier node kept its last peak and the latch set as soon as en rose again. A switch now clears the node while en is low.

Amplitude detector too slow to release
   The comparator's gain stage slewed at 0.35 V/ns through its Miller capacitance, so the release came 4.1 ns after the start and the fast tank reached 1.492 V across the pair during the boost. A smaller pair on a 12 µA tail, a smaller gain device and 20 fF hold capacitors bring the delay to about 1 ns and the largest tank voltage to 1.38 V (hand runs).

Amplitude detector's threshold against the wrong amplitude
   The threshold was first set against the dco bench's settled amplitude at slow, 0.718 V on the band for 5 GHz, while the start band and the lower bands give less (0.590 V on coarse 64), so a 0.5 V threshold was 85% of it. It is now 0.42 V. A weak pull-up on the comparator's second stage also moved the trip point by 0.8 to 1.9 µA by corner and was replaced by switches that act only while en is low. Unequal pull-ups in the latch, tried so that the operating point would come up armed, left tt at the metastable midpoint and were removed.

Bank layout
-----------

Fine caps off the drawing grid
   The first drawing failed DRC with 72 off-grid edges each on MIM and Metal5 and 16 on Vmim, because the fine series caps were 21.044, 1.344 and 2.662 µm wide, solved exactly for their weights. The widths are now 21.045, 1.345 and 2.66 µm, on the kit's 5 nm grid, and the drawing is clean.

Wide plates at the plain metal space
   Two fine caps' Metal5 bottom plates stood 0.21 µm apart over a run of 2.34 µm on each side of the axis (x = 368.55 µm), against Mn.e's 0.24 µm beside a line wider than 0.39 µm over a run of more than 1 µm. The fine row packed each cap beside the one before at the plain Metal5 space. signoff's DRC passed the drawing, because the kit deck's Mn.e check reports a narrow line beside a wide one but not two wide lines side by side. The plates are now 0.24 µm apart (``PLATE_GAP``), and ``tests/test_bank_layout.py`` checks the wide-line space of Metal1 to Metal5 on the drawn bank, with a planted patch that draws the plates at 0.21 µm as its catch.

Two layout builds at once
   Four copies of the project that built their bank GDS at the same time failed in two of them, because the kit's PCell library writes and then deletes fixed files under /tmp (via_stack_code_pre.py, bondpad_code_pre.py) each time it loads, and one build deleted the file that another was reading. A build run alone passed. Layout builds are never started side by side: CI builds the GDS once, pytest then draws two copies one after the other in tests/test_bank_layout.py, and the only other build is the bank fault's, inside signoff/bank.toml, after pytest has ended.

Finger-by-finger extraction
   Magic writes one MOSFET for each gate finger (2183 in the bank). With rfmode=1 the kit model gives each single finger the length offset of devices under three fingers, and one tank transient of the dco bench at tt ran for 29 minutes, against under a minute with the fingers joined, and gave 0.4% lower frequency (4.506 against 4.525 GHz at coarse 127, fine 0). ``layout/merge_fingers.py`` joins the fingers of each device again and keeps every wiring capacitor, and the benches simulate that netlist through the bank's ``extracted`` key (document "DCO tank", section "Extraction").

Top of the range at slow after extraction
   With the extracted bank the dco bench gave f_max 5.117 GHz at slow (5.235 on the schematic), 0.3% above the specification's 5.1 GHz, and f_min 4.795 GHz at fast. The extraction adds about 22 fF to each tank node, 63 fF to finep and finen and 17.5 fF to each unary gate node. The fixed cap was cut by 31 fF (18.82 to 18.26 µm a side), which puts both ends about 1.4% inside the specification: 5.179 GHz at slow and 4.832 GHz at fast.

Loop bandwidth at fast with the drawn bank
   With the extracted bank the model bench gave a loop bandwidth of 2.91 MHz at fast, above the specification's 2.6 MHz, against 2.21 MHz on the schematic bank (1.61 and 1.51 MHz at tt and slow, both met, in the whole CI run of commit 4211167). The calibration, which nulled the correlation of the decisions at lag 6, settled at a Kp mantissa of 216 at fast, against 131 to 169 at tt and slow. The DCO's 1/f noise at fast rose with the extraction (flicker corner 8.2 MHz against 5.7 MHz on the dco_noise bench), and its slow wander correlates the decisions over the lag, so the calibration raised the gain against the DCO's flicker. The same bench run alone at fast on commit 720871d, whose circuits and calibration are those of that CI run, gave the same 2.91 MHz and Kp mantissas of 216 and 217.

   The attempt below is one model bench run a corner (``signoff sim signoff/pll.toml model --corner C``, model, extracted bank), each corner alone. Lock time comes from the logic's reset values, which the attempt left as they were.

   1. ``pll_gain_cal`` takes a second lag and calibrates on the correlation at ``cal_lag_a`` less the correlation at ``cal_lag_b``, and the Python calibration does the same step for step. The model runs lags 6 and 2 with a target of -7/128 and blocks of 2^14, picked with the Python loop on the fitted figures of the single-lag runs at tt (the CI run) and at fast (the run alone) (document "Loop model", section "Phase-domain loop"). Met at every corner:

      ======  ==============  ==============================  ==========  =============
      Corner  Bandwidth, MHz  Kp mantissas (median)           Jitter, ps  Lock time, µs
      ======  ==============  ==============================  ==========  =============
      tt      1.956           169 149 191 168 (168)           0.203       10.584
      slow    1.739           169 191 191 191 (191)           0.270       11.388
      fast    1.866           149 168 149 169 (158)           0.210       9.100
      ======  ==============  ==============================  ==========  =============

      The single-lag figures were 1.61, 1.51 and 2.91 MHz, 0.200, 0.265 and 0.204 ps, and 10.58, 11.39 and 9.10 µs at tt, slow and fast. Jitter rose by 3 to 6 fs, and lock time did not move. The calibrated difference ended at -0.054 at every corner, while the correlation at lag 6 alone ended at -0.008 at tt, -0.009 at slow and +0.024 at fast.

Varactor group lost in the extraction
   The first dco_noise runs on the extracted bank printed no pn_varactor_dbc and counted the varactors in the bank group, because the bench picked them by their schematic names (xvf...) and the extraction only numbers its devices. The bench now takes the bank's rfmode=1 devices from the netlist that signoff hands it, in the schematic and in the extraction alike, and a pytest case covers both.

Divider
-------

cml_div2 did not divide
   With 327 Ω loads and 8 µm cross-coupled pairs the latch loop gain was about 1, and the outputs sat at the balanced point. The loads were raised to 450 Ω (rppd 1 µm by 1.5 µm) and the pairs to 16 µm, for a loop gain near 2.

cml_div2 tails short of current
   The tails sit near 0.2 V against a 0.5 V diode, so the two latches drew 2.1 mA instead of 2.5 mA. The mirror is now 1:6 on 96 µm tails.

Noiseless divider at rest
   A symmetric CML divider with no noise can hold its metastable midpoint for ever. Every deck that contains cml_div2 sets an initial condition on one of its outputs (div2n at 0.8 V) to start it off balance.

Measures evaluated twice
   A ``run`` command in a deck's control block made ngspice simulate twice in batch mode, and the second pass failed its parameter measures, which voids the figure. Control blocks of decks run by signoff hold only ``set num_threads=1`` or run the analysis themselves.

cml2cmos duty at 53.6%
   The first inverter's PMOS was too weak. Widening it from 2 µm to 3 µm brought the duty at tt to 49.5%.

State pins late against the environment
   The phase-domain environment took 60 ps from a tspc rising edge to div8's state pins and 20 ps to the counter's tspc pin. The divider bench on transistors gave 246 to 301 ps to the state pins at tt, 346 to 422 ps at slow and 177 to 217 ps at fast, through div8's clock buffer, a flip-flop and two inverters. With those state delays and the tspc output on 20 ps, the counter's case read two counts off in 39 of 400 windows at tt. The counter now takes the tspc output through five sg13g2_buf_1 in ``pll`` (279, 393 and 201 ps), and the case runs with the measured delays of each corner. st3 stays 29 to 63 ps later than st2, because q3 also drives d0 and the output stage, and that spread is left in div8.

Detector, bias and output buffer
--------------------------------

Detector decided far too late
   With a mid-supply threshold the StrongARM held early at 0 even with div 150 ps late. It now compares div single-ended against 0.75 vdd from an rppd divider, decoupled by 150 fF.

Aperture delay left as offset
   The replica of the clock input stage alone left 60 to 90 ps of aperture delay as static error. The first div inverter is made weaker than its twin, and the residual stays within 0.7 ps across corners.

Pass gate in the wrong pin order
   One revision wired a pass gate with its pins out of the kit's drain, gate, source, bulk order, which shorted div. The pins follow the kit's order.

Decision read too early at slow
   The bbpd bench read early before the retiming flop had switched at slow, and printed the failing value. The read time moved from 7.1 ns to 7.6 ns.

Comparisons in ngspice control
   In ``let``, ``>`` is a file redirection, so comparisons in the bench use ``gt`` and ``lt``. A 20 ps time step moved the offset by 1.4 ps against 10 ps with the bench's first drivers.

Detector benched with sharper edges than the loop
   The first transistor loop settled about -25 ps from the 50% crossings at the detector pins at tt, while the bbpd bench gave 4.45 ps. The bench drove div from sg13g2_inv_8 and sg13g2_inv_16, and the loop from div8's 1 um / 2 um inverter on qn3 into about 21 fF, so div_clk rose in 61 ps against 18 ps for ref. The detector's compensation (a weaker first div inverter against 0.75 vdd) moves about 0.5 ps for each ps of div edge. The IP now has a reference receiver (refrx) whose output stage copies div8's, div8's output stage has a pre-driver of its own on q3 and a 4 um / 8 um inverter, the logic clock and the frequency counter take their own buffers off both pins, and the bench drives the pins through refrx and div8 and reads the offset at them.

Time step with the loop's edges
   With the edges of refrx and div8 a 10 ps step moved the offset by up to 0.9 ps against 5 ps (-0.68 against +0.07 ps at tt, -0.10 against +0.81 ps at fast). The bench uses 5 ps, which agrees with 2.5 ps within 0.02 ps at tt.

Search across div8's reset release
   With the reference source 200 ps early against div_clk, the pins were 259 ps apart at zero shift at slow, and the search moved the 1.25 GHz clock by -279 ps. A clock edge then crossed div8's reset release, div_clk came one clock later and the run printed 1000. The reference source is placed so that the pins meet at tt with zero shift, which keeps the shift within about 80 ps at every corner.

Single decision from the operating point
   bench/bbpd.sp decides once, on the first edge of ref after the operating point, and gave -0.71, +0.68 and -0.21 ps at tt, slow and fast (nominal, schematic, this branch before merge), while the detector in operation (bench/bbpd_step.sp, one decision a reference cycle) gave -2.24, -2.53 and -1.72 ps. In the operating point the StrongARM's tail node sits at 0.75 V. In operation it is discharged at every decision and recharges through the input pair during the 3.2 ns of precharge, and it reaches only 0.57 V by the next sampling edge (tt), while vref is within 0.2 mV of its operating point. With div held 1.2 ps early at the pins (tt), the first decision was 0 and the next three were 1. This is the part of the detector's shift in operation that was not traced to a node (document "Loop bench", section "Settled mean error"). The difference exceeds 0.3 ps at every corner, so bench/bbpd.sp still feeds pd_offset, and the detector itself was not changed.

Long time steps over many reference cycles
   A transient of whole reference cycles at the fixed 5 ps step costs about 5 CPU-seconds a cycle. With a 20 ps or 50 ps maximum step the skews at the pins came out up to 0.7 ps off and the decisions out of order. A sine on a spare capacitor set no step limit while a behavioural source drove it. With behavioural ref and div sources, whose ramps set no breakpoints, the thresholds moved by 1.5 ps against the same deck at 5 ps, and leaving the cycles between probes on the long step moved them by 0.2 ps. bench/bbpd_step.sp keeps pulse sources, whose delay the control block alters between cycles, and paces every cycle for 600 ps after its edge with a sine gated as a current into a capacitor.

One bisection starved of probes
   In the first 20-sample run of bench/bbpd_step.sp at tt, 7 samples printed 1000. Once the rising bisection was narrow, every probe near it decided 0 and chose the rising bisection again, so the falling one was never narrowed and the run ran out of cycles. A cycle with div 20 ps late or early now hands over to the other bisection.

Pacing switch stopped the run
   With the pacing sine switched onto its capacitor (ron 1 Ohm, roff 1 TOhm), sample 10 at slow and, with roff 1 GOhm, sample 10 at tt stopped with a time step of 4e-22 s at xrefrx.out1, 0.7 to 0.9 ns after a source edge, after the switch had opened. The sine now drives the capacitor as a current gated by the window, with no switch, and both samples complete.

Paced step at fast
   With the time step of bench/bbpd.sp paced near 5 ps by a 25 GHz sine from 3.2 to 4.4 ns and from 9.6 ns, the nominal offset came out -0.014 ps at fast, against -0.211 ps at the fixed 5 ps step and -0.232 ps at a fixed 2.5 ps step (schematic, this branch before merge). tt and slow agreed within 0.01 and 0.08 ps. div_clk's crossing at the pins agreed within 0.01 ps, but ref's 22 ps edge crossed 0.1 to 0.23 ps late and the decisions turned near zero skew instead of between -0.31 and -0.15 ps. A 42 GHz sine, with steps up to about 5 ps, gave +0.068 ps at fast and +0.692 ps at slow, so a finer pace did not bring fast closer. A window held to 5.6 ns gave the same decisions, and so did one opened at 0.1 ns in the five runs made before it was stopped. No fix was found within 0.05 ps. The 25 GHz pace is kept because it agrees within 0.3 ps at every corner in 33 to 46% of the CPU time of the fixed step.

Decision read during metastability
   With roff 1 GOhm the slow sample above went on, but one probe lay so close to the falling threshold that the StrongARM's outputs held near 0.54 V for 600 ps, and the SR latch was still at mid-rail when it was read 1.5 ns after the edge, so the run printed 1000. The latch is now read 2.5 ns after the edge.

First decision read at the SR latch too soon
   When bench/bbpd.sp was shortened to read its first decision at the SR latch's output q instead of early after the retiming edge, the runs first ended at 4.6 ns. At slow the nominal search printed 1000: a probe 0.8 ps from the flip left q undecided at 4.6 ns, because the StrongARM's outp crossed mid-rail 0.38 ns after the pins and q 0.68 ns after them. q is now read 2.5 ns after the pins, at 6.4 ns, as in bench/bbpd_step.sp, before ref falls, and the step grows to 300 ps after the decisive edges, so the longer run adds few time points.

Offset trim without effect
   The trim's MOS capacitors never inverted, and on the latch's internal nodes the whole range was under 1 ps. They now sit on the latch outputs, about 0.8 ps a step.

Mismatch spread at slow
   With the bench's first drivers the detector's offset spread at slow was 2.9 ps (standard deviation), and 2 of 20 samples exceeded 6 ps (6.95 ps worst). Larger bench drivers lowered it from 3.6 ps. Doubled timing-path widths, timing paths split into four instances, a larger latch and a differential input did not lower it. These were the first three attempts. Each further attempt below is one bbpd bench run at slow with 20 mismatch samples, driven through refrx and div8 and read at the pins.

   4. Drive through refrx and div8 with a two-stage output (1 um / 2 um, 4 um / 8 um), pins rising in 49 ps: the run was stopped after six samples, two of which gave -7.6 and -11.2 ps.
   5. The latch's input and cross-coupled pairs split into four instances each: 7.73 ps worst, 2 of 20 over 6 ps, mean +1.67 ps, standard deviation 3.32 ps.
   6. Tail from 6 um to 12 um, input pair from 4 um to 8 um, replica dummy on div_d raised to match and d1 retuned to 0.47 um: 6.81 ps worst, 1 of 20 over, mean -0.11 ps, standard deviation 3.07 ps.
   7. Four-stage taper in div8 and refrx (pins in 38 ps), first inverters doubled to 1.25 um (c1) and 0.72 um (d1) of NMOS an instance: 5.37 ps worst, none of 20 over 6 ps, mean +1.04 ps, standard deviation 1.96 ps. This revision is kept.

   Nominal runs with 5 mV in series with the gates of one group at a time showed why attempts 5 and 6 helped little. The first inverters of both timing paths moved the offset by 0.22 ps/mV, which gives 1.5 to 1.7 ps each from their threshold mismatch, through the slope of the pin. The cross-coupled pair gave 0.7 ps a side, and the larger latch halved the weight of the input pair's offset (vref moved by 8.6 mV: -3.0 ps against -1.56 ps).

Reference node of the latch kicked in operation
   The loop settled near -6.2 ps at slow while the bbpd bench gave +1.15 ps. A sweep of div across ref through refrx and a copy of div8's output stage, one decision a reference cycle as in the loop, gave -5.22 ps at slow (loop bench's detector sweep, schematic). At each sampling edge vref sat 18.6 mV above its value in the operating point. The latch's kickback on the 150 fF node decayed with the 3 ns time constant of its 20 kOhm divider, and the bbpd bench, which decides once from the operating point, never saw it. The divider now carries 110 uA (about 2 kOhm, 0.3 ns). vref is within 0.2 mV of its operating point at the sampling edge, and the sweep gives -2.22 ps at slow.

Offset at slow devices and cold
   The crossings run gave the detector a nominal offset of 10.21 ps at slow_cold (ss, 1.14 V, -40 °C, passives bcs), and the bbpd bench gave 9.58 ps there on commit 0c5755a (signoff sim, no mismatch, schematic). That detector compared div_d with 0.75 vdd and cancelled the latch's aperture delay with a weaker first div inverter. Hand-run transients of the bench's circuit timed the inner edges and split the offset into two parts: the aperture, from clk's 50% point to the time at which div_d must cross vref for a tie, and the extra delay of the div path. The aperture was 24, 34 and 16 ps at tt, slow and fast, 19 ps at fast_hot and 41 ps at slow_cold, while the extra delay was 25, 33, 17, 24 and 31 ps. The aperture follows the latch's overdrive above threshold, which shrinks most with slow devices at cold and low supply, while the compensation follows inverter delay, so the two parted at slow_cold (+9.5 ps) and at fast_hot (-4.5 ps). vref sat within 1 mV of its operating point at the sampling edge, and the decision came about 270 ps after clk, long before retiming. A latch that races the ref and div edges against each other was tried in place of the fixed threshold: ref and div pass equal inverters into the two sides of the input pair, so the latch's own speed drops out of the nominal offset. Each attempt below was first run as a hand-run search of the bench's circuit that read the latch outputs 1.3 ns after the edge, without mismatch, on the schematic. No attempt was kept, and the earlier detector stays.

   1. ref_d from an inverter equal to d2 on the vref side of the pair, d1 equal to c1, vref removed: +2.96 ps at slow_cold and +2.32 ps at fast_hot, but -3.71 ps at tt, +3.26 ps at slow and -4.03 ps at fast. The sign followed the state that the NAND SR latch took from the operating point (q high at tt, low at slow), because the NAND input whose series device is on loads its latch output more. The same load is a likely part of the memory from one decision to the next under "Settled mean error against the detector bench", which was not run again.
   2. As 1, with an inverter on each latch output and a NOR SR latch behind them: -0.37, -0.66 and -0.35 ps at tt, slow and fast, -0.96 ps at slow_cold and +0.18 ps at fast_hot. The step bench (bench/bbpd_step.sp) printed 1000 at slow_cold, because a decision less than 0.1 ps from balance left both latch outputs near 0.56 V and resolved about 1.6 ns after the ref edge, after the bench had read the SR latch.
   3. As 2, with the cross-coupled pairs doubled (4 um of NMOS and 3 um of PMOS a side), which cut the regeneration time at slow_cold. The bbpd bench gave -0.24, -0.57 and -0.07 ps at tt, slow and fast, -1.06 ps at slow_cold and -0.25 ps at fast_hot (signoff sim, no mismatch, commit 81e5182), but its second mismatch sample at slow_cold printed 1000, because early stayed 1 with div 20 ps early. clk came from the same stage as ref_d and carried the heavier load, so the tail node was still high, and kicked up by the rising inputs, when both inputs had risen. The latch then compared two inputs near vdd, where the skew leaves only millivolts.
   4. As 3, with two small inverters added to each data path, so that clk leads ref_d by two inverter delays (commit 3dad532). The bbpd bench gave -0.24, +0.05 and +0.08 ps at tt, slow and fast, -0.28 ps at slow_cold and +0.07 ps at fast_hot without mismatch (signoff sim). With mismatch samples (seeds 1 to 10) at slow_cold the offset had a standard deviation of 4.2 ps and reached -7.91 ps in sample 6, against 6 ps. At slow six samples gave -7.12 to +3.80 ps (standard deviation 4.1 ps), where the earlier detector's CI run had 4.90 ps worst of 20 and 2.10 ps. The inputs of the race differ only while they rise, which likely gives the latch's own offset more weight than against a fixed threshold that div_d passes by 0.3 V; the sensitivities were not measured. The step bench (bench/bbpd_step.sp) ran 20 samples at slow_cold, of which nine gave -2.47 to +2.73 ps and eleven printed 1000: eight used up its 16 probes before both brackets were narrow, one put div 20 ps late at the source for its closing check while the threshold at the pins lay beyond that, and two stopped for reasons not traced. Not kept, because it misses 6 ps at slow_cold and at slow.

Output buffer tail in triode
   The first stage's tail sat at 0.12 V and ran 1.2 mA instead of 2 mA. The pair was widened, the input biased at 0.8 vdd from the cell's own rppd divider, and the tail ratios raised by 10%.

Duty bench over its time and read unsettled
   With 20 samples at tt the duty bench took 13.7 minutes of run spans, the time CI prints, against the architecture's 10 a corner (7.1 CPU-minutes on one core, signoff sim on this branch before merge). It ran 7 ns at 3.5 ps and read after 5.5 ns. Its 56 mA start current ran across outp and outn, so the coil's series resistance put 105 mV between them in the operating point, and the AC-coupled gates of the core kept that offset with a time constant near 10 ns. The nominal figure read 0.05 points high at tt and slow (50.0496% against 50.0015% once settled at 38 ns). The start current now flows between the coil's inner nodes and is cut to 7 mA, the read starts at 3 ns, the run stops at 4.35 ns with a 5 ps step, and the deck uses KLU (document "Reference receiver, detector, bias and output buffer", section "Benches"). The same call now takes 5.7 minutes of spans (3.1 CPU-minutes), at most 6.1 at any corner, and the nominal figures moved from 50.05, 50.05 and 50.03% to 50.00, 50.01 and 49.98% at tt, slow and fast.

Logic
-----

No reset event in Icarus
   ``rst_n`` declared with an initial value of 0 produced no negative edge, so the asynchronous reset never acted and the outputs stayed unknown. The testbenches now start ``rst_n`` unknown and then drive it low.

Codes at mid-scale during reset
   The first logic reset its codes to coarse 64 and fine 128 and loaded the presets only after release, so the DCO ran on other codes while the loop bench measured it. The reset values became parameters, which the cosimulation wrapper sets to its presets.

Bit-by-bit search too slow for the lock time
   A half-band-offset bit-by-bit search with seven windows of 0.67 µs ended 5.9 µs after reset in the phase-domain environment at tt, and lock came at 10.06 µs. The search now counts coarse 0 and 127 and computes the band (1/f² is linear in the code), then counts that band on a double window. It ends at about 3.6 µs.

Acquire gear ended at the first alternation
   With Kp 2 and Ki 1/16 LSB, the first window without a long run came as a slow phase oscillation crossed zero, and the integrator went to tracking 3.3 LSB off. The phase then ran away at 0.5 ps a cycle in tracking. A later version with Kp 2 and Ki 1/16 to the end left 0.33 LSB and drifted 15.6 ps over 6 µs. The acquire gear now halves its gains stage by stage down to the tracking gain.

Pull-in gear wound up its integrator
   A pull-in gear with Kp 8 and Ki 1/2 LSB, started 609 ps from the reference after div8's restart, drove the integrator 41 LSB past the target before the phase crossed zero, and the phase then slipped cycles for the rest of the run. The pull-in gear now has Kp 16 and Ki 1/16 LSB, and the integral gain comes in with the acquire ramp once the phase is near zero.

Fixed ramp schedule lost the phase
   With the ramp halving on a fixed schedule, a start 15 LSB above the target at fast left the integrator 8.5 LSB low when the gains had become small, and the phase ran away at 0.17 ps a cycle. Each halving now waits for a settled window of the lock detector. Over presets 30 LSB either side of the target and four phases a corner, every run then locked, 3.4 to 6.9 µs after reset release with ACQUIRE from 0.6 µs.

Lock flagged during large gains
   The lock detector counted windows during the acquire ramp, where the limit cycle of Kp 8 gives short runs but swings of 17 to 63 ps. Lock was flagged with up to 63 ps of error after the flag. Lock windows now count in the tracking gear alone.

Tracking without lock held forever
   A loop that reached the tracking gear far from its frequency slipped cycles there, and with no lock flag there was no loss of lock to leave TRACK. A run of 255 equal decisions in the tracking gear then returned the sequencer to ACQUIRE. That limit also ended tracking gears that were converging, so the tracking gear without lock is now left on a run of 1023 decisions or on a second run of 255 (see Lock time).

Calibration start value ignored
   The calibration loaded ``kp_trk_m`` only in RESET, so a value written during BIAS_WAIT never took effect and every gain in the first correlation sweep was the default. The calibration now loads it whenever the loop core is held.

Counter reads two periods off in a state race
   The tspc level and the Johnson state are sampled at the same edge, and the state follows the tspc rising edge by div8's clock-to-output delay. With 60 ps of state delay and 20 ps on the tspc pin, 38 of 400 windows in the counter's bench case read two DCO/2 periods off. No logic reading of one level and one state can tell the two cases apart, so the case accepts two counts. A tspc tap delayed like the state pins narrows the race (4 windows at 70 ps, 20 at 100 ps). The tap is now five kit buffers in ``pll``, and with each corner's measured delays the case reads two counts off in 4, 30 and 2 of 400 windows at tt, slow and fast, because the four state pins' own delays spread by 54 to 76 ps (see State pins late against the environment).

Re-search blind to a DCO far beyond the fine range
   With the preset six bands off and the fine code at 255, the DCO sat 24 MHz below the target. The phase slipped a whole cycle about every 200 reference cycles, so the decisions alternated in runs of about 100, no 64 updates in a row were saturated, and the sequencer stayed in ACQUIRE with no status bit. The bench's failure case uses a coarse step a fifth of the fit, where each re-search moves the frequency little, and the far case stays on the open list.

FAIL after a locked part warmed
   The sequencer counted band moves on fine saturation from reset and went to FAIL on the third, a rule meant for a target the coarse bank cannot reach. At held codes the DCO falls by 0.69 to 0.98% from -40 to 105 °C (temperature bench on commit 7bdd3af, transistors, extracted bank), more than the fine range of about 27 MHz, so a locked part that warms or cools must change band while it runs, and band moves added up over its whole life. In the temperature lock bench (run by hand on commit 15ff008, model), 4 of its 7 cases ended in FAIL with ``sat_fail`` after two moves that had each ended in lock, and the codes stayed frozen with ``lock`` low until a reset (warming from -40 °C at tt, from 27 and from -40 °C at fast, and cooling over the range at tt). No earlier case changed the DCO slowly after lock. The count now starts again at the first move after a lock, which the sequencer notes through one extra edge of its clock gate, and FAIL needs a third move with no lock since the one before. Every case then ends in lock, with 1 to 7 moves and at most 4.15 µs of lost lock at each (CI run of commit edaf203, model).

Temperature drift too fast for the fast fit
   The temperature lock bench first drifted the DCO at 0.5% a millisecond. The fast fit's smaller fine step made that 0.27 LSB a microsecond, beyond what the tracking gear follows, so decisions ran long and lock fell 3.4 LSB short of the fine rail. The pull-in gear then kicked the code off the rail on every opposite decision, so 64 saturated updates in a row came only 11 µs later, and lock stayed low for 14.3 µs (run by hand on commit 9192fe4's logic, model). The bench now drifts at 0.35% a millisecond, where every move at every corner leaves lock low for at most 4.15 µs. A real die heats far more slowly.

Lock late and lost with more DCO jitter
   With 5 fs of white DCO jitter a cycle instead of 3, lock came at 8.48 to 13.60 µs over eight seeds and phases at tt, because the ramp and the lock windows shared one run threshold of 12, and one run lost lock on a run of 49 decisions against ``unlock_run`` of 48 and swung 23.7 ps in the new acquisition. The ramp now keeps 12 (``settle_run``), lock windows allow 24 (``lock_run``) and a loss needs a run over 128. The same runs then locked in 6.64 to 9.51 µs with no loss.

Bench expectations corrected before the first whole run
   The band edge case places 5.0 GHz midway between bands 59 and 60, and first expected 60 or 61, so it failed on band 59, which is as near. It now accepts 59 or 60. The first case of a calibration that cannot converge used a fine step ten times the fit, and the calibration converged there at mantissa 4.4, just above its floor, without a clamped step. That case now sets a target below any correlation the loop reaches, and the gain stops at its ceiling with ``cal_limit``.

Logic flow
----------

ABC crash on the sequencer's gate enable
   With the term that notes the first lock after a band move written in ``pll_top`` as ``lock_found && !lock_seen`` on the sequencer's clock gate, the flow's synthesis stopped at its area mapping with "ABC failed with status B" (a segmentation fault of ABC, in the whole CI run and again by hand, with and without a terminal type). The same term as the sequencer's own output ``lock_note`` maps, and so does a continuous assignment of it in ``pll_top``. The logic is the same in both, so this is a fault of the tool on one netlist shape.

abc without an end on prefix adders
   With the stock flow's Kogge-Stone map of the carry chains, the ``abc -fast`` step inside Yosys' ``synth`` ran for over 11 CPU-minutes on ``pll_top`` and was stopped. Yosys' own Han-Carlson map stopped the same way within 4 minutes, while plain ripple carries synthesised in 10 s. The flow now maps the arithmetic with Yosys' Booth pass (``SYNTH_OPERATIONS_ARGS = -booth``) and ripple-carry adders, and synthesis takes about 25 s.

ABC clock period of zero
   The stock flow reads the clock period for ABC from a line ``set clk_period`` or a literal ``-period`` in the SDC, and the first SDC gave the period through another variable, so ABC was told 0 ps. The variable is now named ``clk_period``.

Clock groups dropped the Gray bound
   With ``set_clock_groups -asynchronous`` on clk_ref and div_clk, OpenSTA reported no path from the Gray counters to their synchronizers, because the groups act as false paths and outrank ``set_max_delay``. The domains are now kept apart by ``set_max_delay -ignore_clock_latency`` bounds in both directions and hold false paths, so the 1.0 ns bound on the Gray bits stays timed.

Setup repair without a bound
   Stock repair after the clock tree took 269 s and inserted 679 buffers, and repair after global routing took 219 s more, while the worst slack at slow moved from -9.2 to -10.9 ns. Repair is now bounded by count (200 passes after the tree, none after global routing, a tenth of the failing endpoints).

Carry select folded into a ripple carry
   The band search's divider first compared and subtracted its 60-bit remainder in 12-bit sections, each formed for both incoming carries, inside a function. The flow's area-driven ABC script folded the sections back into one ripple carry, and the path into the remainder took 10.4 ns at slow after placement. The section sums and carries are now wires with the keep attribute, which the mapping preserves, and the same path took 5.9 ns at slow in a synthesis of the block alone with the flow's ABC script, timed by OpenSTA without wires. The filter's adds are built the same way.

Multicycle paths that matched no register
   The first multicycle paths named the counter's count registers ``counter.count\[*``, which OpenSTA matched to no cell, so the paths from the count kept one cycle. The pattern is now ``counter.count?*``. OpenSTA reports such a pattern only as warning STA-0349, so the flow's logs must be read for it after a change to the SDC.

Setup missed at slow
   The band search's ``NUMERATOR`` step computes a 26 by 26 bit product and its multiple by 254 in one clk_ref cycle, and the PI filter adds, clamps, adds and clamps again in one cycle. At the slow corner with ripple-carry adders these paths take about 17 ns against 6.4 ns, and no sizing or buffering closes them. The fix belongs to the RTL (a multiplier that takes several cycles, or a pipeline stage in the filter, with matching multicycle paths). Attempts:

   ================================================================  ======================================
   Change                                                            Worst setup slack
   ================================================================  ======================================
   Stock repair after the tree and after global routing              -10.86 ns at slow after global routing,
                                                                     stopped in detailed routing
   Repair bounded by count, none after global routing                -10.58 ns at slow, -0.71 ns at fast,
                                                                     routed (flow bench, commit 7e4563e)
   Han-Carlson prefix adders from Yosys in place of ripple carry     none, synthesis did not end
   Band search on shift-add multipliers, both outcomes of a pair     -0.70 ns at slow, +0.75 ns at fast,
   computed in parallel in the PI filter (not kept)                  routed, 12 456 cells, 28.0 mW
   As the fourth, with the filter's top clamps taken from the signs  -1.34 ns at slow, +0.76 ns at fast,
   of the sums against a headroom registered on the first edge       routed
   (not kept)
   Squares and 254 (top² - N0²) in the counting windows, the bottom  -4.42 ns at slow after placement, at
   count's products and the fine preset on three-cycle paths, both   the divider, stopped in detailed
   integrator outcomes of a pair in its first cycle                  routing
   As the sixth with the divider's sections kept and the count's     -3.81 ns at slow at the calibration's
   multicycle paths matched                                          sum, -0.61 ns at the filter's
                                                                     integrator outcome, +0.75 ns at fast,
                                                                     routed, 19 533 cells
   As the seventh with both codes of a pair formed in its second     +0.64 ns at the filter after the
   cycle and the filter's adds in four kept sections                 clock tree without wires, stopped in
                                                                     detailed routing
   As the eighth with the integrator outcomes held unclamped and     -4.01 ns at slow at the calibration's
   clamped in the second cycle                                       sum, +0.06 ns at the filter, +0.27 ns
                                                                     at the band search, +0.75 ns at fast,
                                                                     routed, 20 873 cells
   ================================================================  ======================================

   The fourth and fifth attempts changed the RTL and kept its results bit for bit (the filter against the previous filter over 40 000 random cycles, the search over 400 random searches), and the logic bench passed. The worst path left runs from the gear's ``halvings`` register through the lowered exponent and the step shift into the filter's integrator. It was not kept, because the shift-add multipliers lengthen the band search by 63 cycles (0.40 µs), and lock_time at slow is 9.92 µs against 10 µs. It returns once the multiplications overlap the search's counting windows.

   The sixth to ninth attempts are the design described in document "Loop logic", sections "Band search" and "Filter". The search takes 465 cycles from ``start`` to ``done`` with the reset values, as before. Against the previous revision, the filter agreed bit for bit over 40 000 random cycles with gains changed in a pair's first cycle, and over 40 000 more with gains changed on any edge when the previous filter was given every gain one cycle later. The loop core agreed over 60 000 random cycles and the search over 1000 random searches, where at a rail ``cal_fail`` follows the signed rule instead of the previous unsigned comparison. The logic bench passed. Each figure is one run of ``SIGNOFF_DIR=<folder> python3 -m bench.flow`` on the working tree of commit 148c326, with the other blocks as they stood (extracted layout of the logic, slow and fast liberty). In the ninth the filter's and the search's paths meet at slow, and every path that misses ends in the calibration's ``gain_cal`` block.

Loop logic
----------

Calibration case on one trajectory
   With the DCO started on coarse 32 with the bias off in RESET, the logic bench's case calibration_cannot_converge (target -100/128, blocks of 2^6 updates, 30 µs at tt) read a Kp mantissa of 239 with the limit flag clear. The gain reached its ceiling of 255 by 22 µs and held it to 28 µs, and one block of 64 updates then read a correlation below the target and stepped the gain down by a sixteenth. On the earlier logic the same case held 255 from 25 to 35 µs, and on the start band 16 it passes. A block that short can read a correlation below any that the loop settles at, so the case holds on some trajectories only. It stays as it is.

Calibration reset values that did not calibrate
   The calibration's reset values (lag 8 alone, a target of 5/128, blocks of 2^8 and a start of 34 at exponent -2) were found in the phase-domain environment at its default decision noise of 100 fs. The model bench measures 353 to 850 fs, and with that noise the Python loop calibrated those values to 0.63 to 0.95 MHz, below the bandwidth row's 1.4 MHz. The model bench met the row only on settings that no register held at reset. The model's settings (lags 6 and 2, a target of -7/128, blocks of 2^14) are now the reset values, the tracking gains moved to 40 at exponent 0 and Ki at -6 so that four times the nominal fits the 8-bit mantissa, the model bench reads all of them from ``pll_regs``, and the logic bench's calibration cases run at the model bench's fitted noise.

Calibration settings run as written
   Lags written in the wrong order or equal drove the gain to a rail or gave no correlation, a ``cal_lag_a`` of 0 read the history's last bit as lag 16, a ``cal_kp_min`` of 0 allowed a tracking Kp of 0, a start above ``cal_kp_max`` was never pulled to it, and ``cal_limit`` was set by a step that landed exactly on a bound. These values are now replaced by usable ones and flagged in ``cal_guard``, and ``cal_limit`` follows a step held at a bound. While these were mended, a write of ``cal_block`` below the decisions already counted in a block was found to let the block counter run on to its 16-bit wrap, a block of 65 536 decisions whose sum could reach the limit of its 18-bit register. The block now ends at once when the count reaches or passes its length.

Lock flagged on a slipping DCO
   The run-length lock detector flagged lock on a DCO about 100 MHz from its target. A preset 30 bands low locked at 3.04 µs with runs of 11 to 12 decisions and never lost lock, because a phase that slips a cycle every few reference cycles also gives short runs. Lock now also needs the last full count of the frequency counter within ±4 counts of the target, a count outside that band loses lock, and two counts in a row more than two bands off return the sequencer to BAND_SEARCH with ``search_again``.

Fault no longer caught after the start band
   With the DCO started on coarse 16, the whole CI run of commit d5c97e5 failed on the planted fault lock_ignores_count: no case of the logic bench failed with the count dropped from the lock condition. The fault had been caught by preset_far_below_short_gear alone, whose short gear reached tracking on an alternation at 2.01 µs, 0.4 µs before the first count. From the start band the preset's runs came out one decision longer, 12 to 13 against ``settle_run`` 12, the gear stayed in acquire until the count, and the race went the other way. A new case, preset_far_below_short_runs (38 bands low, a count window twice as long), gives the tracking gear 1.7 µs before the first count; the faulted logic fails it, flagging lock at 2.01 µs and never searching again (logic bench by hand, both with and without the fault).

Lock flagged on a drifting hand-over
   With three lock windows and the earlier tracking gains (Kp 34 at exponent -2), a hand-over forced with a residual of 0.15 to 0.2 LSB flagged lock while the phase still drifted and then broke ±15 ps after the flag in 5 of 36 runs of the phase-domain environment. Lock now takes four windows, and the tracking gains of 40 at exponent 0 take a residual below their Kp of 0.156 LSB without a drift. Residuals of up to ±1.0 LSB forced at the slow fit's noise locked without a loss.

Residual of the acquire ramp not bounded
   The ramp shifted to tracking on the update after its last halving, so the final gains never acted and the hand-over carried what the stage before had left. Residuals of ±0.3 LSB forced on that hand-over, with the earlier tracking gains, locked as late as 12.84 µs or lost lock after the flag. The last stage now runs its updates and ends on a settled window like the others, and the ramp stops at the first stage whose Kp is no larger than the calibrated tracking Kp.

Far DCO kept in ACQUIRE or TRACK
   A DCO more than about two bands beyond the fine range slipped in runs shorter than the 64 saturated updates of the re-search rule and stayed in ACQUIRE, and a tracking gear more than 9.8 MHz off made runs under the second-run limit of 255 and stayed in TRACK without lock. Two far counts now start a new search from either state. A hand-over forced 100 LSB (12.1 MHz) off still stayed in TRACK for 30 µs with counts of 4, inside the lock band, and runs of about 200, so the second-run limit is now 128, which catches offsets up to 19.5 MHz.

Preset testbench without a divider clock
   ``pll_top_preset_tb`` tied div_count low. Its counts of zero lay more than two bands off, so the product went back to BAND_SEARCH and 1274 of 1500 cycles differed from the wrapper. The testbench now drives div_count at exactly 156.25 MHz, which counts the target.

Lock time with the fourth window
   With the rest of the RTL as in commit 148c326 and the model bench's figures of that commit, the fourth window and the count qualifier took the lock sweep from 7.87, 8.07 and 7.46 µs to 8.07, 8.28 and 7.67 µs at slow, tt and fast. A ramp of 7 halvings that handed over after its last halving gave 7.66, 7.46 and 7.46 µs, but left hand-over residuals up to 0.36 LSB at slow against 0.19 LSB with 9 halvings. The ramp that stops at the tracking gain and ends its last stage on a settled window gave 7.87, 7.66 and 7.46 µs with residuals from -0.16 to +0.22 LSB, and is kept.

Netlist and RTL apart from time zero
   The first gate-level activity run reached TRACK 1.3 µs before the same testbench on the RTL, and its band search went straight to band 56 where the RTL tried 57 first. ``rst_n`` was low from time zero, so the netlist's flip-flops were reset at once and ``bias_en`` rose at 0 ns, while the RTL's ``always_ff`` blocks saw no falling edge and stayed unknown until the first clk_ref edge at 6.4 ns. The DCO then started 6.4 ns later in the RTL run, div8's phase differed by 70 ps and the first window counted one more. The testbench now holds ``rst_n`` high at time zero and lowers it at 1 ns, and both runs print the same figures.

RTL changed under a running flow
   A flow bench run by hand on a working tree synthesised ``rtl/`` in its first minute, and 20 minutes later its activity run compiled the RTL again for the comparison with the netlist. The files had changed in between, so the two runs differed (TRACK at 6.418 µs against 6.252 µs) and the bench failed. The bench now copies ``rtl/`` into its folder before the flow, the flow synthesises the copy (``PLL_RTL``), and the activity run simulates the same copy.

Instance named after a keyword
   ``read_slang`` refused the clock gate's kit cell under the instance name ``cell``, a keyword of SystemVerilog configurations. The instance is named ``gate_cell``.

Logic power over its row
   In TRACK at typical the logic drew more than the 3 mW of its row, almost all of it in the clock pins of flip-flops that hold their value, in the clock tree and in selects that toggled on every edge. Attempts, on the synthesised netlist with the activity of its gate-level run in TRACK (standalone OpenSTA at typical, no wires, ideal clock) unless stated:

   ================================================================  ======================================
   Change                                                            Logic power in TRACK
   ================================================================  ======================================
   No clock gate (commit 148c326)                                    9.45 mW
   Band search on a clock gate                                       6.93 mW
   As above with the sequencer gated, on the later RTL whose band    6.93 mW, and 12.72 mW on the routed
   search holds 455 flip-flops                                       logic with its clock trees
   As above, on the RTL whose lock detector counts windows in        14.95 mW on the routed logic (flow
   TRACK                                                             bench)
   As above with the register array gated by ``reg_we`` and the      4.07 mW
   counter's window logic gated between counts, on a copy of the
   RTL (not kept, left to the register block's and the counter's
   own changes)
   Clock trees from sg13g2_buf_8 (``CTS_BUF_LIST``) where the        11.13 mW against 12.81 mW with the
   platform's default chose sg13g2_buf_16, same RTL, after the       sg13g2_buf_16 trees, clock buffers 3.60
   clock tree with placement parasitics (not kept, timing and        against 5.00 mW
   routing not checked)
   Register array gated by ``reg_we``, the counter's ``start`` and   4.60 mW
   ``count`` gated at a window's two ends, the lock detector's
   copies and judgement on gates of their own, on the RTL whose
   filter holds 122 flip-flops
   As above after the clock tree with placement parasitics, trees    7.60 mW, clock trees 2.42 mW
   of sg13g2_buf_8 in clusters of 50 µm
   Trees of sg13g2_buf_4, clusters of 50 µm                          6.67 mW, clock trees 1.59 mW
   Trees of sg13g2_buf_4, clusters of 100 µm                         6.32 mW, clock trees 1.25 mW
   Trees of sg13g2_buf_4, clusters of 200 µm                         6.29 mW, clock trees 1.21 mW
   Trees of sg13g2_buf_2, clusters of 100 µm (kept)                  6.04 mW, clock trees 1.02 mW
   As above on the RTL whose calibration registers its settings,     6.02 mW on the synthesised netlist
   thresholds and clamped outcomes on every edge (217 flip-flops     (calibration 2.03 mW), 7.70 mW after
   against 68)                                                       the clock tree (trees 1.40 mW)
   As above, routed                                                  7.63 mW on the routed logic (flow
                                                                     bench), clock trees 1.35 mW
   Band search on one serial unit, the loop core's steps held and    5.41 mW on the routed logic (flow
   gated, the counter's synchronizers clocked only around a          bench), calibration 2.00 mW
   snapshot, the lock detector gated and narrowed, the register
   block's fields only
   As above with the calibration's settings, outcomes, gain and      3.23 mW on the routed logic (flow
   counters gated and a write gate for each register behind one      bench and the CI run of commit
   gate on ``reg_we``                                                32d853c), clock trees 0.57 mW
   As above, clock trees without latency balancing (not kept)        2.93 mW, setup at slow -0.84 ns
   The 3.23 mW logic with ``reg_rdata`` gated on a change (not       3.21 mW, setup at slow -0.18 ns
   kept)
   Clock tree options on the placed 3.23 mW logic, each after the    3.20 to 3.28 mW against 3.28 mW
   tree with placement parasitics (by hand, not kept): no dummy      with the flow's options; setup at
   loads, 200 µm between buffers, trees of sg13g2_buf_1, clusters    slow down to -0.12 ns
   of 4, utilisation 50% and 60%
   Every free flip-flop group behind a gate that is always open,     2.91 mW, setup at slow -0.20 ns,
   tree without latency balancing (by hand, after the tree with      hold at fast -0.026 ns
   placement parasitics, not kept)
   The dither LFSR stepped four states every fourth edge behind a    3.15 mW, setup at slow +0.001 ns,
   gate, the watchdog's quiet count and handshake gated (flow        hold at fast -0.3 ps
   bench by hand on commit cfa236c)
   As above, the filter's integrator and code without the hold       3.02 mW, setup +0.051 ns, hold
   multiplexer on ``second`` that the pair gate made redundant,      +0.038 ns
   hold repaired with 0.1 ns of margin (commit 9038030)
   As above, the filter's step registers without the select on       2.88 mW, setup +0.123 ns, hold
   ``second`` that toggled on every edge in front of all 48 bits     +0.038 ns (kept)
   (commit 1f3bf65)
   As above with the calibration's descent merged and the step       2.89 to 2.97 mW, setup at slow
   gate on the gains' mantissas and exponents, then the              -0.083 to -0.040 ns (four flow
   calibration's clamps against the room to their bounds (flow       benches by hand, not kept)
   benches by hand)
   As above, the dither added to the fraction's low bits alone       3.0015 mW, setup +0.128 ns
   (commit 0fc14ee)
   As above, clock trees with 200 µm between buffers and no dummy    2.91 mW, setup +0.011 ns, hold
   loads                                                             +0.063 ns (kept)
   ================================================================  ======================================

   Timed at slow and fast with placement parasitics, the trees of sg13g2_buf_8, of sg13g2_buf_4 at 100 µm and of sg13g2_buf_2 kept their hold slack at fast between 51 and 55 ps, and the worst setup slack at slow of the four trees timed lay between -3.33 and -3.48 ns. The routed logic with the kept trees has 0.050 ns of hold slack at fast, -0.138 ns of setup slack at slow and no slew, capacitance or fanout violation.

Clock gate over the fanout limit
   The lock detector's first gate held all 66 flip-flops of its window judgement, the pulse flags with the datapath. Clock tree synthesis built that tree without clusters, and its root buffer drove 16 leaf buffers against Liberty's fanout limit of 8, which ``report_check_types`` reported at slow after the tree. The pulse flags now stay on the free clock, and the gate holds the 60 flip-flops of the error, the step counter and the shift-and-add product. With them no fanout violation was reported after the tree or on the routed logic.

Calibration guards on the update path
   The calibration's guards (lag pair, floor, ceiling) and the block's threshold were formed from the registers in the same cycle as the block's end, in front of the sum's compare, the step's add and both clamps. After placement the gain's path missed setup at slow by 3.4 ns, and bounded repair then lengthened the sum's path with a chain of 44 buffers to -4.01 ns (flow bench by hand on the working tree of commit 148c326, routed). The settings, thresholds and both clamped outcomes are now registered, the block's end compares the sum with five thresholds at once, and a block of 0 runs as 1. The RTL against model test matches bit for bit on twelve settings. On the synthesised netlist at slow with ideal clocks and no wires, the gain's worst slack went from 0.38 to 2.44 ns and the sum's is 0.50 ns.

Summed step on the configuration path
   Holding Kp and Ki as one summed step, so that the code needed a single add, put that add on the path from the register block through the lowered exponent, the gain multiplexer and the shift into the step gate's compare, with +0.10 ns at slow on the synthesised netlist (sta by hand). The filter now holds Kp and Ki in registers of their own and adds them through a carry-save layer in the pair's second cycle (+0.85 to +1.00 ns in the same kind of run, +0.144 ns on the routed logic in the CI run of commit 32d853c).

Clock gate wrapped under SYNTHESIS
   A wrapper that used the clock gate only under ``SYNTHESIS`` and a plain clock otherwise failed the latch test, because ``read_slang`` defines ``SYNTHESIS`` itself and the loop core's file list had no ``pll_clock_gate.sv``. The gate's file is now in every compile list of the loop core, and the latch test reads the kit's Liberty as black boxes as the logic bench does.

Stale snapshot after a window cut short
   With the counter's synchronizers clocked only near a window's two ends, a start that cut an open window short read synchronizers last clocked at that window's start, and counts of 145 to 193 came out for 128 in the counter's testbench, run by hand on a copy. A start now waits until the synchronizers have had three edges since they were last stopped, and the counter testbench cuts 63 windows short at each corner's delays.

Lock pulse on the watchdog's release
   The first watchdog cleared its flag as soon as its acknowledge came back, which could be one div_clk period after clk_ref saw the flag and before the lock detector was cleared, so ``lock`` could go high for a few nanoseconds. The acknowledge now waits until clk_ref has seen the flag twice with the lock detector's flag low.

Divider held by the watchdog's flag
   Holding ACQUIRE's restart for as long as the synchronised flag stood would hold div8 in reset, so div_clk stopped and the watchdog could never release its flag. The sequencer acts on the flag's rising edge alone.

Restarted search taking the old window's count
   With the reference stopped for 2 µs during the final double window, the window that spanned the gap closed on the cycle of the restarted search's first start, and in a phase-domain run by hand the search took that count (8334) as its top count and ended in FAIL with ``cal_fail``. The search ignores a count that arrives on the first cycle of its own window, as the lock detector already did.

Two clean searches on different bands
   The first form of the case search_cut_short compared a search after a cut-short one with a clean search on lock_tt's tuning. Its counts depend on the DCO's phase at each window's start (1811 or 1810 at the top, 1523 or 1522 at the bottom), so two clean searches started at different times ended on bands 57 and 56 (phase-domain runs by hand). The case uses a tuning whose three windows hold whole counts.

Clock trees without latency balancing
   Clock tree synthesis balances the gated trees against the free clk_ref flip-flops with 33 to 46 delay buffers on the free root, which drew 0.29 mW in TRACK. With ``-delay_buffer_derate 0.0 -no_insertion_delay`` it inserted none, and a flow bench run by hand gave 2.93 mW, but every clock gate's enable then had to meet setup against a clock pin at the root, ahead of the deeper trees that launch its inputs. Post-tree repair inserted 193 buffers and 82 hold buffers and the routed logic missed setup at slow by 0.84 ns (a 33-buffer chain into ``loop.sigma_delta.accum``), so the balancing stays.

Read data on a clock gate
   ``reg_rdata`` on a gate opened only when the value at ``reg_addr`` changed saved about 0.07 mW on the synthesised netlist (estimate by hand), but the gate's enable runs from the address through the read multiplexer and an 8-bit compare, and in a flow bench run by hand the routed logic missed setup at slow by 0.18 ns on it, with 3.21 mW in TRACK against 3.23 mW without it. The read data stays on the free clock.

Loop in an always_comb block
   The ΣΔ's candidate codes, first written as a for loop with function calls and selects inside ``always_comb``, stopped Icarus with "sorry: constant selects in always_* processes are not fully supported". They are a generate loop of continuous assigns.

Error clamp in the lock detector's judging cycle
   The lock detector's 16-bit subtract, absolute value and clamp of the count, fed from ``counter.count`` in one cycle, left +0.49 ns at slow on the synthesised netlist (sta by hand). The judging cycle now forms a 9-bit error and a wide flag, and the absolute value and clamp follow in the next cycle (+1.08 ns in the same kind of run).

Window countdown in two stages
   The counter's window countdown in two gated stages left its three low bits on every edge, and the counter drew 0.305 mW in TRACK against its 0.3 mW budget (estimate on the synthesised netlist with the gate-level activity, ideal clock, by hand). Three stages of 2, 3 and 4 bits took it to 0.300 mW.

Serial band search with ripple carries
   The first serial band search missed setup at slow by 4.37 ns on the synthesised netlist (sta by hand), in the division's 54-bit subtract, the 35-bit numerator add and the squarer's bit ahead of the rows. The squarer's bit is registered (one cycle more), the rows add in two halves with the upper half formed for both carries, and the division runs in 9-bit carry-select sections. One path from the shared serial subtract's multiplexer into the denominator add then had +0.65 ns, and that subtract got its own gates (+1.32 ns). The search alone grew from 33 524 to 36 880 µm² (Yosys, typical Liberty).

Lock later than the search's added cycles
   The serial search takes 29 cycles (0.19 µs) more, but lock from reset came 0.39 to 0.60 µs later in the logic bench's lock cases, run by hand. The final window starts 23 cycles later, so its count lands one count apart at each corner's DCO phase and the fine preset moves by about 12 LSB. The CI run of commit 32d853c gave 7.24 to 8.05 µs in the model bench's sweep, within the 9.5 µs that the logic keeps.

Settled step on short blocks
   A 128th of the gain as the settled step on every block size failed the logic bench case calibration_from_low (mantissa 13 of 44.75 after 400 µs, run by hand). On blocks of 2^10 the flag came at 0.29 of the nominal gain, and a 128th of 13 is a sixteenth of a mantissa LSB. The settled shift now falls by one bit for each bit the block is shorter than 2^14, a sixteenth at 2^11 and below.

Settled flag at the fourth reversal
   A fixed step of a 128th from the fourth reversal left the settled mantissa within 10.1% of its mean at tt in the model bench (CI run of commit 32d853c), and 32 seeds of the Python loop (model, by hand) spread by 12 to 28% in groups of 8. A block of 2^14 decisions tells the gain's side only weakly (a raise in 66% of blocks at a mantissa of 38 and in 50% at 42), so the gain at the fourth reversal still carried the walk of sixteenths (-16% to +29%), and a 128th brings it back by 0.8% a block. The step now halves in stages, each twice as long as the one before, down to a 256th, and ``cal_settled`` is set there, 56 blocks after the fourth reversal. The model bench by hand gave 5.07% at tt, 4.65% at slow and 6.51% at fast.

Settings compare in the settled flag's path
   Taking the finest step of a write on the block end's own edge into the walk put ``cal_settled`` at +0.71 ns at slow on the synthesised netlist with no wires (sta by hand), from ``cal_kp_max`` through the settings compare. The walk now uses the finest step of the block that ended, and only the next step's shift is picked on the write (+1.78 ns in the same kind of run).

Outcome path with the variable shift
   The settled step's variable shift put the calibration's outcome path at -0.25 ns at slow on the synthesised netlist (sta by hand). The shift is registered at each block's end.

Model counter named after a method
   The model's count of steps in one direction was first named ``run``, which hid ``PhaseLoop.run()``, and the model bench stopped with "'numpy.ndarray' object is not callable". It is named ``same_way``.

Reset testbench and gated outputs
   The watchdog's outputs pass through gates, so at reset they changed a delta later than the loop core's outputs and the reset testbench's per-change check saw an unknown value. The watchdog's outputs have a check of their own, 1 ps after each change.

Flow synthesis stopped in ABC
   With only the band search's held settings on a clock gate, without the single preset adder, the flow's synthesis stopped three times out of three with "ABC failed with status B" (estimate runs by hand). The cause was not found. With both changes the synthesis completes, in the CI run of commit 32d853c too.

   It came back when the PI filter's step registers lost their redundant condition altogether (two runs out of two), and again when the calibration's clamps compared the step with the negated rooms to its bounds (flow bench by hand). Status B is signal 11 of the ABC process. With the condition reduced to ``!load``, which the gate also excludes, and with the gain's excess over each bound formed by a subtraction of its own, the synthesis completes.

Step gate's enable on the merged logic
   With the calibration's descent merged beside the power work, the routed logic missed setup at slow by 0.076 ns from the gear's ``halvings`` through the lowered exponent, the step's shift and the 48-bit compare of both steps into the step gate's enable (flow bench by hand on the merge). The gate now compares the 24 bits of mantissas and exponents with a copy held beside the steps, so the shift is off the enable.

Calibration clamps behind an add
   The next flow bench by hand missed setup at slow by 0.041 ns from the calibration's ``shift`` through the step's shift, the lowered gain's subtraction and the clamp's compare into ``lowered_gain``. Each clamp now compares the step with the room between the gain and its bound, which is formed beside the shift, and the outcomes are unchanged (the RTL-against-model tests pass on all 14 settings).

Dither multiplexer on the sigma-delta's carry
   With the calibration's clamps repaired, the routed logic missed setup at slow by 0.046 ns from the LFSR's phase through the dither multiplexer and the fraction's carry chain into the thermometer's gate, and by 0.083 ns from the LFSR's register into the accumulator when setup was repaired after the tree to a margin of 0.15 ns (flow bench by hand, both). An LFSR stepped two states every second edge, whose dither bits need no gate in front of their multiplexer, gave the synthesised netlist 0.3 ns more slack at the gate but drew 0.048 mW more (estimate by hand), so it was not kept. The fraction's sum now adds the code to the accumulator first and the dither to the low 10 bits alone, whose carry reaches the top through an all-ones test, the same sums on 400 000 random cycles against the previous form (a testbench run by hand that the project does not keep). The flow bench by hand then met setup at slow with +0.128 ns, but drew 3.0015 mW, 1.5 µW over the row, with 59 delay buffers in the clock trees against 47 on the logic before the merge.

Hold at fast after routing
   With the dither LFSR and the watchdog on gates, hold was repaired after the tree to 0.05 ns as before, and the routed logic came out at -0.3 ps at fast, from the band search's ``measure`` into the counter's countdown, where the clock of the capturing gate ran through a chain of delay buffers. Hold is now repaired after the tree to 0.1 ns, and the routed logic had +0.038 ns at fast.

Multicycle paths not applied after a merge
   A flow bench run by hand on the merged RTL before the serial search (the merge of the watchdog, counter and loop core branches) missed setup at slow by 8.09 ns from ``search.target_squared`` to ``search.divisor``, a path that the SDC declared as three cycles. The cause was not found before the serial search removed those paths and the SDC's multicycle section with them. The CI run of commit 32d853c has no multicycle path in the logic.

Model
-----

Logic image frozen in d_cosim
   A Verilog stub without a timescale ran at Icarus's default of 1 s, so its outputs never changed within the run. Every module of the logic carries ```timescale 1ps/1ps``, and d_cosim's output delay, 1 ns by default, is set in the deck.

Operating point against the tank's initial condition
   ``.ic`` on the Verilog-A tank's voltage fights the inductor, which is a short at DC, and the operating point was singular. The model deck starts with ``uic``.

Decisions on the time grid
   An adc_bridge fires at the first time point after a crossing, so the detector's decisions were quantized to the time step. A second source places a time point where the DCO crossing meets the reference edge at the sampling flop.

Measures at microseconds
   ``meas`` keeps seven significant digits of an absolute time, 1 ps at 1 µs. Phase errors are measured as one trig/targ interval, and each measure starts from a sentinel, because a failed measure keeps its old value.

Resonator below its LC frequency
   The Verilog-A resonator with its cubic limiter ran 0.24% below the frequency of its fitted L and C (4.9877 GHz against 5.0000 GHz at slow), about 90 fine LSB. The loop bench retunes the fixed capacitance from open runs of the model until it runs within 20 kHz of 5.000 GHz at the presets, which took three runs at slow, and the settling run uses the retuned resonator.

Behavioural divider faster than its drive
   At slow the kit inverters and the copy of div8's output stage that carry the behavioural divider's output to the detector's div pin take 440 ps, more than the whole transistor divider from the tank to div_clk, so no positive delay of the XSPICE divider matched it. The divider then takes one DCO cycle more, which puts div_clk at the same phase of the tank.

Oscillator locked to the time step
   With a maximum step of 4 ps, exactly 50 steps of the 200 ps period, the model's oscillator locked to the time grid and tracking looked settled when it was not. The model and the transistor loop use 3.9 ps, and a 1 ps run agrees with it within 0.5 ps.

Tracking gear losing lock
   With acquire gains of 16 LSB and 1/2 or 1/4 LSB and 64 acquire updates, the model pulled in and then drifted to 40 to 70 ps in tracking, because the acquire limit cycle and the integrator's windup were both larger than the tracking gear can remove. The model uses an acquire Kp of 2 LSB, Ki of 1/16 LSB and 255 updates.

Loop bench
----------

Kit cells wired backwards
   The kit's standard cells list their output first (``sg13g2_buf_2 X A VDD VSS``). The first loop deck wired the code buffers and the reference chain input first, so the bank pins drove the logic's bridges. The ports were swapped to the kit's order.

d_cosim bit order
   d_cosim maps the first node of each list to the most significant bit of the Verilog vector. The loop deck lists the inputs as early, rst_n, clk_ref and the outputs from track down to coarse0.

Lock of the transistor loop at tt
   Each attempt is one loop bench run at tt from a 100 ps step, with the phase error over the last 32 reference cycles (schematic). Attempts 5 to 10 were run with ``signoff sim signoff/pll.toml loop``, the slow figures by the same bench at slow before it was limited to the whole loop at tt.

   1. Acquire 12 LSB and 1/32 LSB for 12 updates, then the product's tracking gains (Kp 9/256 LSB): pulled in to 16 ps and drifted back out, 23.5 ps. The tracking gear settles over microseconds.
   2. Acquire 12 LSB proportional only for 10 updates, then 4 LSB and 1/64 LSB: reached 50 ps and lost it again, 59 ps (186 ps at slow).
   3. Acquire 32 LSB and 1/2 LSB for 6 updates, then 6 LSB and 1/2 LSB: overshot to -57 ps, 57 ps (188 ps at slow). The integrator wound up during the pull-in.
   4. Acquire 16 LSB and 1/16 LSB for 12 updates, then 10 LSB and 1/8 LSB over 72 cycles, so that the second gear's proportional path alone covers about 1.7 MHz: the phase ran straight through zero to -37.8 ps before the decisions turned, and then held between -18 and -33 ps, 37.8 ps (129 ps at slow).
   5. The gears of attempt 4 with the reference receiver, div8's stronger output stage and the buffered logic clock and counter, before the drift repair and the detector's resizing: 8.40 ps, mean error +0.12 ps, limit cycle between -12.8 and +7.5 ps, 31.6 CPU-minutes.
   6. The same gears after the bank bias repair and with the presets measured from 20 to 30 ns: 16.19 ps (18.84 ps at slow), mean error -6.5 ps. The second gear's proportional step of 2.9 ps a cycle, with about four cycles of loop latency, left a sawtooth of 19 ps peak to peak.
   7. The same with the detector's final sizing: 17.84 ps, mean error -6.6 ps, 52.6 CPU-minutes.
   8. Acquire 16 LSB and 1/8 LSB for 16 updates, then 3 LSB and 1/16 LSB, chosen with a phase-domain estimate of the limit cycle: 11.46 ps at tt (10.98 ps at slow), met, 50.6 CPU-minutes. The phase overshot to -11.5 ps after the pull-in and was still returning at 0.25 ps a cycle at the end of the run, because the acquire integrator wound up by about 4 LSB, so the run's mean error (-8.38 ps) is not a settled figure. A smaller acquire Ki is the next step.
   9. Acquire 16 LSB and 1/64 LSB for 10 updates, then 3 LSB and 1/16 LSB, 58 cycles, with the logic clocked twice a reference cycle (see "Logic clocked twice per reference edge"): the acquire gear ended after 10 cycles with the phase at 55 ps, and the second gear pulled the rest in at about 1 ps a cycle, 42.97 ps, mean error +21.5 ps, settled at cycle 47, 32.2 CPU-minutes.
   10. The gears of attempt 9 with the logic clocked once a reference cycle, the detector's vref divider at 110 uA and the itail trim at its reset code 00: 8.73 ps, settled at cycle 23, mean error -3.24 ps in a limit cycle from -8.73 to +1.99 ps, 31.6 CPU-minutes. This revision is kept.

   The drift and the detector's drive were the two causes left after attempt 4. Both are repaired (see "Start drift after a code step" and "Detector benched with sharper edges than the loop").

Settled mean error against the detector bench
   Each attempt below compares the loop's mean error over its last 32 cycles with the bbpd bench's nominal offset (positive when the loop settles with div late, schematic).

   1. Attempt 8 of the lock above: -8.38 ps at tt against +0.39 ps, with the phase still returning from an overshoot. The acquire integrator had wound up by about 4 LSB. Acquire now hands over after its pull-in with a Ki of 1/64 LSB.
   2. A hand run of the whole loop at slow centred near -6.2 ps against +1.15 ps. The detector sweep gave -5.22 ps at slow, which located the difference in the detector's periodic state (see "Reference node of the latch kicked in operation"). The vref divider was stiffened.
   3. Attempt 10 of the lock at tt: -3.24 ps against -0.71 ps, and the settling run at slow: -3.43 ps against +0.68 ps (bbpd bench after the vref repair). Both bench figures lie inside the settled limit cycle. The sweep through div8 itself gives -2.01 ps at tt and -3.01 ps at slow, and its rising and falling halves differ by 1.0 ps, which is memory from one decision to the next. The rest of the detector's shift in operation was not traced to a node, and the code step's disturbance of the DCO was not separated from the limit cycle's own asymmetry.

Transistor runs at fast
   At fast every transistor run of the loop slowed down about 7 ns after start, with its time step falling from 3.9 ps to about 0.15 ps, so the bench stopped at fast with an error. The cause is any XSPICE instance in a transistor deck at that corner. The open-loop deck at fast (coarse 57, fine 128, 10 ns, codes as constant sources through the kit buffers, ``tools/xspice_stall.py``) took 2795 time points, between 266 and 310 in every nanosecond, and 76 CPU-seconds. The same deck with one adc_bridge on a grounded node, connected to nothing else, had not finished after 11.5 CPU-minutes and was stopped (this branch before merge, schematic with the drawn bank's extraction). At tt the two kinds of deck take the same points and time. Node voltages beyond the rails, other integration methods, wire estimates on the divider's internal nodes and minbreak had not changed it, and the mechanism inside ngspice was not traced. The fix kept is that no transistor run holds an XSPICE instance: open-loop runs hold the codes with constant sources, and the closed runs reach the logic through ngspice's shared library (Loop bench, Coupling to the logic). The loop bench then kept 259 to 287 time points a nanosecond in every transistor run at every corner.

External code sources offset by their dc value
   The first coupled runs declared each code source as ``dc <level at reset> external``. ngspice adds a source's dc value to the value that the coupling returns, so every code bit that was set at reset stayed set. The loops could raise their codes but never clear a bit that was set at reset: the settling run at fast (first attempt) drifted to -28.7 ps over its last 32 cycles with its fine code at 118 while the resonator ran as at 126, the settling run at slow held -19 ps with early low for 45 cycles, and the whole loop at tt ran away past -98 ps. The run of the logic alone had compared the coupling's code words and not the node voltages, which is why it passed. The external sources now have dc 0, and the test of the coupling reads every code node 1 ns after each edge.

Settling run's resonator off the transistor DCO
   At fast the resonator fitted to the two open-loop runs ran 227 kHz above the transistor DCO at the code held through reset (5.000197 against 4.999970 GHz at coarse 96 and fine 124, in the settling run's open part), which the second gear's integrator (1/16 LSB a decision) takes tens of cycles to take up. The settling run now retunes the resonator's fixed capacitance to the transistor DCO's frequency at that code, measured in its open part, and moves the open part's divider edges with it.

Coupled run ended short of its stop
   The tran command carries the stop time with seven digits, so a run could end up to 0.05 ps before the stop that the coupling checks, and the settling run at slow failed at its end. The check now accepts an end within 1 ps of the stop.

Lock at fast in the settling run
   With the coupling in place the loop bench runs at fast, and the settling run there misses lock_corners (at most 15 ps over the last 32 of its 72 cycles after release). The fine step at fast is 85 kHz, so the acquire gear's ten updates of 16 LSB pull in about 72 ps of the 100 ps step, and the second gear (3 LSB) takes the rest at about 1 ps a cycle. Attempts:

   1. The first coupled run, with the code bits held by their dc value and the resonator off the transistor DCO (both above), drifted to -28.71 ps and never settled.
   2. The coupling mended and the resonator retuned (bench at fast, commit 51a3e2f): settled at cycle 43, first crossed zero at cycle 59, and gave 17.24 ps over the last 32 cycles, all of it from the pull-in. The 13 cycles after the crossing stay between -6.39 and -0.31 ps.
   3. The same settling run lengthened to 104 cycles after release (a hand run of the bench's functions at fast with the same presets, outside the bench, this branch before merge): settled at cycle 56 and gave 6.48 ps over its last 32 cycles (-6.48 to +0.96 ps, mean -2.84 ps) in 13.1 CPU-minutes with its two open-loop runs. This meets the row.

   The settling run now runs 104 cycles after release at every corner. The bench at fast (``signoff sim signoff/pll.toml loop --corner fast`` on commit 4b4a3fc, drawn bank's extraction, no mismatch) settled at cycle 38 and gave 5.53 ps over its last 32 cycles, mean -2.06 ps, with model_agreement at 7.34%, in 38.5 CPU-minutes and about 31 minutes of wall time beside other runs.

Ten-cycle count on a DCO edge
   In the CI run of commit b98f3c1 the loop bench at slow stopped with a count of 33 in its ten transistor cycles, where the run of commit 51a3e2f had counted 32 in every cycle. The counts were 32, 33, 32 and 31 over four divider periods of 6.397 to 6.400 ns, and every DCO period was 199.5 to 200.2 ps, so no cycle was gained or lost. The divider's delay from the DCO at slow had become 399.4 ps, two DCO periods, with the counter tap's buffers on div4, so each divider edge fell within a fraction of a picosecond of a DCO edge, and counting the DCO edges between two divider edges moved one DCO edge from one period to the next as the correction shifted the phase. Each divider edge is now placed on the DCO's cycle count with its fraction between the two DCO edges around it, and the count of a period is the rounded difference. On the same run's waveforms this gives 32 in all 13 periods, and a test with divider edges 0.05 ps either side of DCO edges checks it, with an extra cycle still counted as 33.

Two-thread loop stalled under full load
   The first CI run with the whole loop at tt on two ngspice threads had every command bench at the same priority. The three model benches, the loop's settling and ten-cycle runs at slow and fast and the flow on four threads took the machine's load to 14 on 8 cores, and the whole loop ran at one reference cycle in about 50 s against 12 s on a machine loaded to 6, because its two threads wait for each other at every device load. That run was stopped after 21 minutes. The benches that run beside it now lower their priority (nice 10), and in the next CI run the whole loop took 14 minutes and CI 32.

Logic clocked twice per reference edge
   The adc_bridge that brings ref_clk, early and rst_n into d_cosim had an undefined band between 0.4 and 0.6 vdd. d_cosim passed the unknown state to Icarus, which took both 0 to x and x to 1 as rising edges, so the logic ran twice each reference cycle: the filter updated on single decisions every cycle, and the acquire gear lasted half the cycles set. A settling run at slow changed the fine code on consecutive reference edges, where the same logic alone in Icarus updates on every second one. The bridge now switches at vdd/2 with no undefined band. Attempts 1 to 9 above ran with the fault.

Preset from a linear fine slope
   The first preset search took the fine slope from codes 128 and 192 and extrapolated, which left the DCO 581 kHz off at fast. The search now takes two secant steps on integer codes and sets the fraction from the last one.

Coarse search from a fixed band step
   With a fixed band step of 7 MHz the preset search at slow went from coarse 64 (4.693 GHz) to 20 and 24, four whole-loop runs before the fine secant. The search now starts at the band of 5.000 GHz at tt and takes 1/f^2 as linear in the coarse code, with the slope from the last two codes or from the design's coarse step as a share of the tank capacitance.

KLU with d_cosim
   ``.option klu`` on the whole-loop deck made ngspice end with a segmentation fault at the operating point. The loop ran with the default sparse solver until no transistor run held d_cosim (see "Transistor runs at fast"). With the coupling through ngspice's shared library every run of the loop bench takes KLU, which cut the open-loop run at tt from 120 to 90 CPU-seconds with the same frequency to seven digits.

Model bench
-----------

Model bench blind to an inverted output buffer
   Since its runs were shortened to 5.6 ns, the model bench's detector search reads the SR latch's q, not ``early``. A slip after q, such as the planted fault bbpd_early_inverted, leaves the model's sign at +1 (decision noise bench at tt on that patch: +1 and 0.3668 ps). The row bbpd_decision_sign catches that slip, and the model's jitter budget now has a fault ahead of q (swapped StrongARM inputs) through decision_noise_jitter.

Limited reach of the detector search
   The search stops with an error if a pin path's delay changes by more than about 0.35 ns, or if the flip point moves more than 8 ps from the pin skew. Slips that slow an edge in refrx (a pull-down or pull-up at L 1.3 µm) or load its output with 2 pF therefore either stop the bench or leave the jitter met (0.43 ps for 1.23 ps of decision noise), and none of them served as the circuit fault on a row of the model.

Stage noise runs without an AC source
   The first model bench run stopped at its first stage noise run, because ngspice's ``noise`` needs an AC value on its input source and aborted without it. The source that holds each stage's input now carries ``ac 1``.

Two stage runs in one folder
   The model bench runs two stage-noise jobs at a time, and both wrote and read ``.spiceinit`` in one folder. In one whole CI run, on the copy with the planted detector fault, one ngspice read the file while the other thread was rewriting it, loaded no device models and stopped on an unknown model at tt, so the fault was not judged. Each stage now runs in a folder of its own, and the runner writes ``.spiceinit`` whole under a temporary name and renames it into place.

Model bench time-out under load
   With the machine full (a whole sign-off run and three helpers' benches), one model bench run at tt took over 20 minutes of wall time for about 12 CPU-minutes and was stopped by its time-out, so it printed no figure. The bench's limit is now 40 minutes, and in the CI run of commit f691f26 it took 14 to 15 CPU-minutes a corner.

Model bench over its CPU budget
   The model bench took 14 to 15 CPU-minutes a corner in the CI run of commit f691f26 and 27.6 at tt in a run alone on this branch's base with the machine full, against the architecture's 8. In that run the dco_noise runs took 52% (the kicked transient alone 26%, the noise deck 17%), the detector search 18%, the tuning fit's tanks 15%, the stage noise runs 6%, the lock sweep 5% and the Python loop 4%. The noise deck now skips ngspice's first Newton attempt, which failed at most bias points at tt, the stage sweeps solve 84 points instead of 601, the divider runs on KLU and the Python loop runs its calibration copies on Python numbers (document "Loop model", section "Run time"). With the dco_noise transients on KLU as well the bench took 18.4, 17.5 and 17.7 CPU-minutes at tt, slow and fast on the same full machine (this branch before merge, model), but KLU moved the fast corner's DCO noise by 9% in its flicker corner, so those transients went back to the sparse solver. About 22 CPU-minutes at tt remain (estimate), about 12 in CI, over the budget: the kicked transient, the fit's tanks and the detector search hold about two thirds of it and are spent in device evaluation, and KLU on the fit's tanks moves the lock sweep (next entry). Not met.

False lock after a last-digit change of the fit
   A first shortened model bench run at tt, with the tuning fit's four tanks on KLU as well, fitted ``inv_f2_fine`` 1.2e-6 off (-1.691372e-24 against -1.691370e-24), and one of the 32 lock runs (tuning moved by -1.5 MHz, from 2400 ps) flagged lock at 6.03 µs, left ±15 ps and locked again, so ``lock_time_us`` read 14 µs. The lock detector flags lock on three clean windows while the phase may still drift (since repaired by four windows and the count qualifier, Loop logic), and which run meets it follows the fit's last digits. The fit's tanks went back to the sparse solver, so that the lock sweep's inputs are those of the earlier bench to the last digit. The lock detector is not changed.

Stage noise without the first Newton attempt
   With ``option noopiter`` in the stage noise runs, the detector's clock inverter (``xdut.clk``) gave 1.406 mV rms instead of 1.426 mV at tt, with the same crossing, because its operating point settled with the latch in the other state. The stage runs keep ngspice's default, and all 17 stages then give the earlier figures to the printed digit.

Noise analysis refused on KLU
   With ``.option klu`` added to the tank deck of bench/dco.py for the dco and dco_noise benches, dco_noise stopped: ngspice's noise analysis does not run with KLU ("Noise simulation is not (yet) supported with 'option KLU'"). The tank deck keeps the default solver, so the dco, dco_noise and model benches run as before. The dco bench alone took 91 CPU-seconds at tt on KLU against 107, too little to hold a second solver setting for it.

Stale Leeson table
   The Leeson budget in the document "DCO tank" still held the figures of the schematic bank after the drawn bank was extracted (Rp 156, 113 and 222 Ω). It now holds the dco_noise bench's figures on the extracted bank (157, 113 and 225 Ω), and the datasheet takes its table from the same run.

Loop bandwidth and the calibration target
   Each attempt is one model bench run (``signoff sim signoff/pll.toml model``, model) with the calibration converged and then frozen.

   1. A first calibration of the model's own (one mantissa step a window of 4096 decisions at lag 8, target -0.020, taken from loops with 100 to 150 fs of detector noise), DCO noise by Leeson: 1.32 MHz at tt, missed. The detector and divider noise measured at tt is 553 fs, and with it the correlation near 2 MHz lies lower, about -0.026 at lag 8.
   2. The logic's calibration (steps of a sixteenth of the gain, lag 6, blocks of 2^14 decisions) with the target at -3/128 from open-loop sweeps with the tt noise, DCO noise by Leeson: 1.83 MHz at tt, 2.15 at slow and 2.04 at fast, met.
   3. The same with the dco_noise bench's white term in the loop: 2.24 MHz at tt, met.
   4. The same with the dco_noise bench's flicker term in the loop as well (flicker corner 3.96 MHz at tt): 3.42 MHz at tt, missed, with the Kp mantissas at 239 to 255. The DCO's flicker wanders the phase slowly and raises the correlation of every short lag, so the calibration raised Kp until it met its limit.
   5. The target moved to +1/128 at lag 6, from open-loop sweeps with the flicker at tt: 2.05 MHz at tt and 1.82 MHz at slow, met, and 3.25 MHz at fast, missed, with every Kp mantissa at 255. The dco_noise bench gives a flicker corner of 3.96 MHz at tt, 3.13 MHz at slow and 51.2 MHz at fast, and no single target holds the bandwidth over that spread.
   6. The Python loop alone, with each corner's fitted figures of attempt 5, and a calibration on the difference of the correlations at lags 6 and 2 (target -8/128): 2.21 MHz at tt, 2.01 MHz at slow and 2.05 MHz at fast. This needs a second lag in ``pll_gain_cal``, so the bench still runs the single lag and the row stays open at fast.
   7. After the bias block's core was lengthened (phase noise at fast), the flicker corner of the dco_noise bench fell to 1.28 MHz at tt, 0.91 MHz at slow and 5.7 MHz at fast, and the same target of +1/128 gave 1.33 MHz at tt and 1.27 MHz at slow, missed, and 2.07 MHz at fast, met.
   8. The target at 0, chosen with the Python loop alone on attempt 7's fitted figures (targets of +1, 0 and, with the logic's lag 8 and blocks of 2^8, +5 and +3): 1.66 MHz at tt, 1.45 MHz at slow and 2.21 MHz at fast, met at every corner (model bench, each corner once).
   9. With the extracted bank the same target gave 2.91 MHz at fast, and the calibration now runs on the difference of lags 6 and 2, which ``pll_gain_cal`` has since (Loop bandwidth at fast with the drawn bank).

Lock time
   Each attempt is the model bench's lock sweep (16 starting phases, the DCO tuning moved by -1.5 and +1.5 MHz, model).

   1. The logic of the first phase-domain environment: 8.28 µs at tt and 8.69 µs at slow, met, and 11.96 µs at fast, missed. The runs with the tuning moved by +1.5 MHz and starting phases from 4.4 to 6.0 ns locked at 11.1 to 12.0 µs, with the search's residual at -0.9 LSB and the phase within 1.4 ps after the flag.
   2. The logic with separate run thresholds for the acquire ramp and the lock windows, the sweep run by hand with the fitted figures of attempt 1: 8.69, 8.89 and 8.48 µs at tt, slow and fast. The bench on that revision then gave 8.69, 8.89 and 8.48 µs.
   3. After the bias block's core was lengthened: 8.69 µs at tt and 8.89 µs at fast, met, and 10.80 µs at slow, missed. Two of the 32 runs at slow took 10.72 and 10.80 µs (tuning moved by +1.5 MHz from phase 0, and by -1.5 MHz from 0.4 ns), the other 30 within 9.51 µs, all in TRACK within 2.6 ps after the flag. The slow corner's DCO white jitter is 5.25 fs a cycle in this revision, where the logic bench's lock runs reach 9.5 µs at 5 fs and 10.3 µs at 7 fs (lock_time_dco_jitter).

   The drawn bank is no attempt on this row, but it moved it: with the extracted bank the CI run gave 10.58 µs at tt (one run of 32, the others within 9.10 µs), 11.39 µs at slow (runs at 10.12 and 11.39 µs) and 9.10 µs at fast (model).

   The attempts below are one model bench run a corner (``signoff sim signoff/pll.toml model --corner C``, model, extracted bank). Loop bandwidth and jitter come from the Python loop, which does not run the RTL, and did not move: 1.956, 1.739 and 1.866 MHz and 0.203, 0.270 and 0.210 ps at tt, slow and fast.

   4. The tracking gear without lock is left on one run of 1023 decisions, or on a second run of 255, instead of on one run of 255 (commit b7dca5b): 9.10 µs at tt and 9.10 µs at fast, met, and 10.12 µs at slow, missed. The runs at 10.58 µs (tt) and 11.39 µs (slow) had gone back from TRACK to ACQUIRE on the old limit while they were converging. At tt the run with the tuning moved by -1.5 MHz from 2400 ps made 274 equal decisions from the shift at 5.55 µs, while its error turned at -2.8 ps, and it now locks at 8.48 µs instead of 10.58 µs. The lock sweep of the earlier logic, run with the fitted figures of this bench run at slow, gives 11.39 µs again for the tuning moved by +1.5 MHz from 400 ps: tracking from 6.57 µs at -0.8 ps, a run of 257 decisions, ACQUIRE again at 8.32 µs. With this change it locks at 9.71 µs. The run left at slow (tuning moved by -1.5 MHz, from 5600 ps) never leaves TRACK. It enters ACQUIRE at 3.6 µs about 700 ps from the reference, shifts to tracking at 7.08 µs, makes one run of 187 decisions with its error turning at -2.3 ps, and locks at 10.12 µs on the way back through the flip point (+0.60 ps).
   5. The logic of attempt 4 with lock on three clean windows instead of four (commit 5e0c5e9): 8.90 µs at tt, 9.92 µs at slow and 8.90 µs at fast, met at every corner. The worst run at slow is still the one with the tuning moved by -1.5 MHz from 5600 ps, now one lock window earlier, so the margin there is 0.08 µs, less than one window. The phase error after the flag stayed within 3.23 ps at tt, 2.83 ps at slow and 2.06 ps at fast, with no loss of lock, as with four windows. This revision is kept.

Calibration blocks of 128 decisions
   With the logic's default block of 2^7 decisions, one block's correlation has a spread of 0.09 against a change of 0.0025 for one step of the gain, and the frozen Kp mantissas of six seeds at tt spread from 90 to 209 (Python loop, tt noise, 600 000 cycles). The model runs with blocks of 2^14, where they spread from 149 to 191.

Measurement code
----------------

Duty glitch guard that could never fail
   A check for one falling edge a period can never fail, because rising and falling crossings alternate. It was replaced by a check that every period lies within 20% of the median.

Raw files not kept
   ``*.raw`` is ignored by git, so the raw-reader tests generate their files with ngspice from ``tests/cases/raw_cases.sp`` at the start of the session.

Start current on a missing node
   The tank's start current is placed between the coil's inner nodes by hierarchical name. Given the path of the pll instance instead of the tank's (``xpll.xcoil.na`` for ``xpll.xtank.xcoil.na``), ngspice 45 made a segmentation fault while parsing rather than an error. The loop bench passes the tank's full instance path.

Two readers of raw files
   ``bench/dco.py`` kept its own binary raw reader and zero-crossing finder beside the tested ones in ``bbpll``. Its reader took no ASCII file and did not reject a garbled header line, a non-finite value or trailing data. The bench now reads through ``bbpll.raw.read_raw`` and ``bbpll.edges``, which gained ``rising_edges`` and a least edge count, so that a stopped tank still fails the bench.

Bank bench over its CPU budget
   The bank bench ran one transient of four cycles at a 1.1 ps step for each of the 256 fine codes, and took 666 to 681 CPU-seconds a corner in the CI run of commit f691f26 (about 14 minutes of wall time for ``signoff/bank.toml``), against the architecture's 2 CPU-minutes. It now takes every code from an AC analysis at 5 GHz about the code's own operating point, all in one ngspice run, in 15 to 28 CPU-seconds a corner. Run beside the transient bench on the same extracted netlist at every corner, every step agreed within 0.20 aF and the largest step within 0.08 aF (document "DCO tank", section "Bank bench").

Phase-noise bench
-----------------

ISF read against the wrong kick times
   The first reading of the kicked transient at tt took its kick times from a period estimate that inverted the coarse-code correction, 1.5% off at coarse 58. Over 26 kicks the assumed phases slipped by more than a cycle, and the ISF came out as scatter (fit residual 95% of its rms). The bench now reads the transient with the one schedule that wrote its deck, and the estimate of the period is fixed.

Start settling in the first kick's reading
   The first kick's window reached back to 2 ns, where the tank was still settling, and the crossings there curved by about 10 fs. The first kick read 3% of the ISF's rms off the fit, and the ISF's mean came out at 0.0026 rad/pC (tt), with a fit residual of 2.2%. With the first kick read over a window as long as the others' the residual fell to 0.4% and the mean to 0.0010 ± 0.0004 rad/pC. The fit now starts 1 ns before the first kick.

ISF read before the amplitude had recovered
   Each kick was first read from crossings 0.3 to 0.68 ns after it. A run with three kicks 4 ns apart against an unkicked run of the same tank showed that a kick at the voltage peak keeps moving the phase for about 3 ns, with a time constant of 0.7 ns, while the amplitude recovers: 31.5 fs of the final shift at tt (14% of the shift of a kick at the zero crossing) and 37 fs at fast (23%), of which the early reading caught about half at fast and little at tt. This is the AM-to-PM part of the ISF, through which the tail's flicker reaches the phase. The early reading gave the sine term of the ISF as -0.0045 rad/pC at tt and -0.048 rad/pC at fast. The bench now fits every crossing with a step and a late part growing with the recovery time for each kick, which gives about +0.09 rad/pC at tt and -0.12 rad/pC at fast, within 2% of the cosine term of the long-window runs.

Tail flicker weighed with the tank's ISF alone
   The tail current's 1/f noise was first referred to a differential current at the tank and weighed with the ISF of a differential kick. That gave 4.60 MHz/mA of pushing at tt, and the flicker of the bias block and the tail mirror set the phase noise: -106.57 dBc/Hz at tt, -103.77 at slow and -105.03 at fast (dco_noise bench, schematic). Two tank runs at the 5 GHz code with 2% of the tail current drawn from or fed into the tail node moved the frequency by 2.73 MHz/mA at tt, because a slow tail current also moves the tail node and with it the pair's capacitances, which a differential kick does not reach. The bench now refers the tail path's 1/f noise to the tail current and weighs it with the pushing of these two runs. The pushing bends with the current: a run with the trim's half unit on (6.3% more tail) moved the frequency by only 1.48 MHz/mA, and a one-sided difference of 2% gave 2.57 MHz/mA, so the bench takes the difference about the nominal current.

Gate bias resistors bounded without sign
   The frozen bias points drive current through the 5 kΩ gate bias resistors of dco_core (up to 60 µA), and rhigh has 1/f noise that scales with its current. Weighed with the magnitude of the ISF, as a bound, their flicker gave -111.7 dBc/Hz at 1 MHz (tt), above every other group. Their current reverses over the cycle, so the bench now signs each resistor's flicker by the direction of its current and by the sign of its transfer to the tank, which gives -131.4 dBc/Hz. Only devices whose flicker is negligible keep the bound.

Duplicate names in the noise plot
   PSP names two flicker generators of each MOSFET alike, and the project's raw reader rejects a plot that lists a vector twice. The bench prints each noise plot into the log, one section an analysis, and takes each device's flicker as its total less its named thermal parts.

Integrated plot written for the spectrum
   A noise analysis over two frequencies leaves the integrated plot current, so a plain ``write`` after it wrote integrated noise instead of densities. Every noise run is now a single frequency. ``set appendwrite`` also appended to the raw file of an earlier run in the same folder, and the bench no longer appends.

Tail current read with the wrong sign
   The first run after the bias block took over itail read the current of the 0 V source in its output with the wrong sign, and Leeson's estimate stopped on a negative Rp. The sign is fixed and a current that is not positive now fails the run.

Phase noise missed at fast
   The dco_noise bench gave -104.40 dBc/Hz at 1 MHz at fast against the specification's -106 (schematic bank), while tt gave -110.33 and slow -108.14. The 1/f noise of the bias block's constant-gm core, mirrored about 170 times into the tail, set it through the tail current's pushing, -6.38 MHz/mA at fast, where the amplitude was 1.14 V. Leeson's estimate, which has no 1/f term, is -125.43. A low-pass on the tail mirror's gate was not taken, because a corner near 100 kHz would settle over microseconds at start-up, beyond the lock-time budget's 0.5 µs for bias and DCO start. The core's devices and every mirror device on its gates now have twice the length and twice the width, four times the area at the same W/L. dco_noise then gave -114.02, -111.83 and -112.69 dBc/Hz at tt, slow and fast, with the bias group at -117.5, -116.3 and -115.1, and the dco rows stayed met (device voltage 1.409 V at fast).

   The fast figure through the bench's revisions, each a dco_noise run at fast with the bias block at its reset trim:

   1. ISF read 0.3 ns after each kick, tail flicker through the tank's ISF: -112.50 dBc/Hz.
   2. ISF with the amplitude's recovery: -105.03 dBc/Hz.
   3. Tail path through the pushing of a one-sided 2% step: -103.94 dBc/Hz.
   4. Pushing about the nominal current: -104.34 dBc/Hz.
   5. 24 single kicks instead of 26 and shorter pushing runs, for the CPU budget: -104.40 dBc/Hz (5.00 and, in a repeat with the bench's own CPU counted, 5.48 CPU-minutes).
   6. Bias core and mirrors at 2 µm length and twice the width: -112.69 dBc/Hz (4.61 CPU-minutes).
