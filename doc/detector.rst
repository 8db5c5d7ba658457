Reference receiver, detector, bias and output buffer
====================================================

Four blocks sit around the oscillator. The reference receiver (refrx) brings the 156.25 MHz reference into the IP. The bang-bang phase detector (bbpd) compares the received reference with the divided clock and hands one decision a reference cycle to the logic. The bias block (bias) is a constant-gm reference that sources the tail and bias currents of the other blocks and the bias voltage of the AC-coupled clock pairs. The output buffer (cml_buf) carries the tank's 5 GHz signal to the serializer's differential clock input.

Every cell is a hand-written subcircuit of kit devices, resistors and capacitors. Junction areas are left to the kit's subcircuit, which computes them from the finger count. The currents of refrx and bbpd below were read in a run of the bbpd bench's drive at tt with a supply for each cell (schematic).

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Ports
     - Function
     - Supply current at tt
   * - refrx
     - ref_in ref vdd vss
     - CMOS input stage and a copy of div8's output stage
     - 0.032 mA average at 156.25 MHz
   * - bbpd
     - ref div trim0 trim1 trim2 trim3 early vdd vss
     - StrongARM latch, SR latch, retiming flip-flop
     - 0.068 mA average at 156.25 MHz, read before the vref divider went from 11 to 110 uA
   * - bias
     - en trim0 trim1 itail ibias_div ibias_c2c ibias_buf vbias vdd vss
     - constant-gm reference and mirrors
     - 0.13 mA of its own, 1.2 mA delivered
   * - cml_buf
     - inp inn outp outn ibias vdd vss
     - two CML stages with rppd loads
     - 6.1 mA, ibias included

refrx
-----

The detector's static offset depends on the edges at its two pins, and its compensation holds only when ref and div arrive with the same edge. The reference receiver therefore ends in a copy of div8's output stage.

ref_in drives a 1 um / 2 um input inverter, and that drives an inverter of the size of the slave output inverter in div8's last flip-flop (0.5 um / 1 um). Its output node carries dummy gates equal to the other loads on q3 in div8 (the slave keeper, the qn3 inverter and the d0 gate). The output stage is then the same as div8's: a taper of four inverters (0.5 um / 1 um, 0.8 um / 1.6 um, 2.5 um / 5 um and 8 um / 16 um) with 1 fF of wire on each internal node and 2 fF on ref. ref is in phase with ref_in.

In pll the logic clock and the frequency counter take their own sg13g2_buf_2 off ref and div_clk, so both detector pins carry the same external load. The pins then differ only by the detector's own first inverters, 12.5 um of gate width on ref against 7.2 um on div, so ref rises about 3 ps slower than div_clk. The compensation includes that difference.

.. list-table:: Nets around the detector in pll
   :header-rows: 1

   * - Net
     - Driver
     - Loads
   * - ref_in
     - reference input of the IP
     - refrx, 10 fF of wire
   * - ref
     - refrx
     - bbpd ref, ref_clk buffer, 10 fF of wire
   * - div_clk
     - div8
     - bbpd div, div_count buffer, 10 fF of wire
   * - ref_clk
     - sg13g2_buf_2
     - logic clock, 20 fF of wire
   * - div_count
     - sg13g2_buf_2
     - frequency counter, 20 fF of wire

.. list-table:: Rise times at the detector pins (20 to 80%), bbpd bench, no mismatch, schematic
   :header-rows: 1

   * - Corner
     - ref
     - div_clk
   * - tt
     - 29.5 ps
     - 26.9 ps
   * - slow
     - 40.1 ps
     - 36.8 ps
   * - fast
     - 22.3 ps
     - 20.1 ps

In the first loop div_clk came from a 1 um / 2 um inverter on qn3 and rose in 61 ps at tt and 84 ps at slow, while ref came from the bench's kit inverters in 18 ps and 24 ps.

The sharp edge matters beyond matching. A threshold error of the detector's first inverters turns into time at the slope of the pin, and these inverters set most of the offset spread (see Mismatch below). With a two-stage output (1 um / 2 um and 4 um / 8 um) the pins rose in 49 ps at slow, and the four-stage taper brings that to 37 to 40 ps. A larger last stage gains little, because its own drain capacitance grows with it.

bbpd
----

The detector samples the level of div on the rising edge of ref. If div is still low, its edge comes after that of ref, and early is 1, so the loop must speed up. The decision is retimed by the next rising edge of ref, so early is valid from that edge for one reference cycle.

ref passes two inverters (the clock input stage) to the latch clock clk. div passes a replica of the same two inverters to div_d, the gate of the latch's signal device. The loads of clk and ref_b are repeated on div_d and div_b with dummy gates, so that both paths have the same delay. The latch does not decide at the clock edge but later, while its outputs regenerate. To keep this aperture delay out of the static phase error, the first inverter of the div replica is made weaker than its twin (0.72 um against 1.25 um of NMOS in each instance). Because both delays follow the speed of the same devices, the residual error stays near 1 ps at every corner without mismatch (see Results). They follow it differently, though. The aperture delay follows the latch's overdrive above threshold and the compensation follows inverter delay, so at slow devices and cold (ss, 1.14 V, -40 °C) the two part and the error is 9.58 ps (document "Crossings of the ranges" and the failure notes).

Each inverter of both timing paths is built from four parallel instances, and so are the latch's input and cross-coupled pairs. The kit's mismatch model draws one channel-length error for each instance, independent of width, so only more instances lower it.

The StrongARM latch compares div_d with vref, a tap at 0.75 vdd of an rppd divider decoupled by 150 fF of cap_cmim. The divider draws 110 uA, so that the latch's kickback on vref decays within the half cycle before the next sampling edge. With 11 uA (3 ns) vref sat 18.6 mV high at each sampling edge in the loop, which the bbpd bench's single decision never showed (document "Loop bench"). A threshold this high keeps the latch fast when div is low. The latch integrates div_d - vref for some tens of picoseconds before it regenerates, so its input-referred offset turns into time at a rate set by that integration. The 12 um tail and the 8 um input pair keep it short. The outputs set and reset a NAND SR latch, which holds the decision while the StrongARM precharges in the low half of ref. Each NAND input sees more gate capacitance while its series device is on, so the SR latch loads outp and outn according to the decision it holds, and the offset depends on the previous decision. In a latch that races both edges (failure notes) this moved the offset by about 3.5 ps either way. Its size in this circuit was not measured. A static transmission-gate master-slave flip-flop, clocked by clk and ref_b, retimes the SR latch output on the next rising edge of ref. The SR latch output moves at least 100 ps after the sampling edge, and about 300 ps after it when the latch starts near balance, which leaves hold margin at that edge and a full cycle of setup for the next.

The offset trim is a set of MOS capacitors on the latch outputs. Their gates sit on outn (code side) and outp (fixed side), and each capacitor is large while its trim line is low. The fixed side is tied as code 1000, so mid-code is balanced. The code moves the point where early changes state as follows.

.. list-table:: Offset trim at tt, bbpd bench, no mismatch, schematic
   :header-rows: 1

   * - trim3..trim0
     - offset_signed_ps
   * - 0000
     - -5.56 ps
   * - 1000
     - +0.39 ps
   * - 1111
     - +5.72 ps

Mismatch
~~~~~~~~

The spread of the offset at slow was traced in nominal runs at slow that put 5 mV in series with the gates of one group of devices. The table gives the move of offset_signed_ps and the contribution that follows from the kit's threshold mismatch of that group. The runs were made on the revision with the 49 ps pin edges and the 0.625 um first inverters.

.. list-table:: Offset sensitivity at slow, 5 mV on the gates of one group, schematic
   :header-rows: 1

   * - Group
     - Move for 5 mV
     - Threshold sigma of the group
     - Offset sigma
   * - first ref inverter, NMOS (c1n)
     - -1.10 ps
     - 6.9 mV
     - 1.5 ps
   * - first div inverter, NMOS (d1n)
     - +1.09 ps
     - 7.9 mV
     - 1.7 ps
   * - one cross-coupled NMOS side (xn1)
     - +0.47 ps
     - 7.7 mV
     - 0.7 ps

Raising vref by 8.6 mV moved the offset by -3.0 ps with a 6 um tail and a 4 um input pair, and by -1.56 ps with the present 12 um tail and 8 um pair. The first inverters dominated, through the slope of the pin, so the present revision doubles their width at the same ratio and sharpens the pin edges, and the faster latch halves the weight of the latch's own offset.

bias
----

The reference is a beta multiplier with a 4:1 NMOS pair and an rppd source resistor of about 3.5 kohm, giving 50 uA in each branch at tt. The current therefore follows 1/(mu R^2), so it rises at hot and falls at cold. All devices of the core and of the mirrors are 2 um long, which keeps the output error from channel-length modulation near 1% with the outputs at 0.45 to 0.65 V. The length and the doubled width (four times the area of the first revision's 1 um devices) also keep the core's 1/f noise, which the itail mirror and the tail mirror carry into the DCO's tail about 170 times, below the tank's own noise (document "DCO tank", section "Phase noise").

A start-up branch senses the NMOS gate. While it is low, a weak 8 um long PMOS holds the sense node high and an NMOS pulls the PMOS gate down until the core conducts. When en is low, the PMOS gate is pulled to vdd, the NMOS gate to vss and the start-up branch is cut, so every output is off.

vbias is made by 25 uA through an rppd resistor over a diode-connected NMOS. The diode voltage rises at cold while the current falls, which holds vbias near 0.8 V. A 150 fF cap_cmim decouples it against the kickback of the AC-coupled pairs.

The outputs are PMOS mirrors from vdd, each into the diode-connected NMOS of the block that it feeds. itail is built from 55 uA units, 7.75 of them at code 00. trim0 adds half a unit and trim1 one unit, so codes 00, 01, 10 and 11 give 7.75, 8.25, 8.75 and 9.25 units, and every code above 00 raises the current. While start is high, a boost adds five units more (document "DCO tank", section "Start-up ratio").

The currents at each code and corner, the other outputs at reset and the reason for the reset code are given in document "DCO tank", section "Tail current". They come from the bias bench (bench/bias.sp, schematic), which raises en at 100 ns and reads each output at 2 us through a diode-connected NMOS like the input of the block it feeds. The bench also prints the block's supply current, which is not quoted for the present netlist. ibias_buf at slow reads low on that bench, because its diode sits higher than the one inside cml_buf, so the PMOS output has less headroom at 1.14 V.

cml_buf
-------

The tank's outputs sit at vdd with up to 0.62 V peak a side. An input pair with its gate at vdd would be driven into triode on every peak, so the input is AC-coupled through 150 fF of cap_cmim a side and biased at 0.8 vdd through 5 kohm rppd resistors, which puts the high-pass corner near 200 MHz. The bias comes from the cell's own rppd divider (60 uA), so the cell needs no vbias pin.

The first stage carries 2 mA into 200 ohm rppd loads and the second 4 mA into 100 ohm, so both give 0.4 V a side. The tails mirror ibias (0.3 mA) from a diode of three 0.1 mA units. The tail nodes sit near 0.3 V against the diode's 0.45 V and lose about a tenth of their current, so the tails carry 22 and 44 units rather than 20 and 40. Each output carries 50 fF of serializer input and 20 fF of wire, and the output time constant is about 7 ps.

Benches
-------

bench/bbpd.sp drives the detector as the loop does. The reference is a pulse source with 30 ps edges through 100 ohm, sg13g2_inv_2 and sg13g2_inv_4 into refrx (ref_in, 10 fF of wire). div_clk comes from div8, clocked at 1.25 GHz in place of the TSPC output by a pulse source through 100 ohm, sg13g2_inv_1 and sg13g2_inv_2. div8's reset is asserted through sg13g2_buf_1 for the first clock edge and released at 0.6 ns, so div_clk first rises on the fourth clock edge after the release, near 3.8 ns, together with ref. Both pins carry the loads of pll (10 fF of wire and an sg13g2_buf_2 with 20 fF of wire and 5 fF of logic input on its output), each state output carries 2 fF, and the trim is at 1000.

The parameter shift moves the 1.25 GHz source. A first run at zero shift measures the skew at the pins, which is the 50% crossing of div_clk minus that of ref, and decides there. Probes at 10 ps either side at the pins, each checked within 1 ps, then close the bracket. A probe that decides like the side it should bracket doubles the reach, up to 40 ps, and a probe at 10 ps inside a bracket wider than 20 ps tightens it, which happens at slow and fast, where the skew at zero shift is +55 and -36 ps. Bisection of the shift then ends when the bracket is 0.16 ps wide. The width is judged on the shift, because the time grid moves the skew at the pins by up to 0.2 ps between runs of nearly equal shift. offset_signed_ps is the mean of the skews measured in the two runs that bracket the change of the decision, so it is positive when the loop settles with div late, and offset_ps is its magnitude. A decision beyond the other side of the bracket (div late read as early or the reverse) is a fault, and so is a search that reaches 40 ps or 14 runs without a bracket of 0.16 ps. Both figures print 1000 then, and also when a run stops short, leaves the decision undecided or misses an edge. Every measure starts from a sentinel and every transient from an empty plot, so a failed run cannot leave a stale value behind. The first run also prints the rise times of both pins (ref_rise_ps, div_rise_ps), and search_runs gives the number of transients.

Each run ends at 6.4 ns and reads the decision at the SR latch's output q, which early carries only after the next edge of ref. Near the flip q settled 0.8 ns after the pins at slow, and in operation the latch has held near mid-rail for 600 ps (Design failures, Decision read during metastability), so q is read 2.5 ns after the pins, before ref falls. The bbpd_sign bench reads early itself, with div 20 ps late and early in operation, so the retiming flip-flop and the output buffer stay covered at every corner. Until this revision the bench ran each transient to 10.7 ns and read early after the retiming edge, and searched in eleven runs from brackets at 20 ps. A run to 5.6 ns kept 449 of the 830 time points of a run to 10.7 ns at slow, because the step grows to 300 ps after the window, and the new brackets take 8 runs at tt and 10 at slow and fast.

The time step is held near 5 ps only where the figure is made, and grows up to 300 ps elsewhere (``tran 1p 6.4n 0 300p``). The window runs from 3.2 to 4.4 ns and holds the clock edge that makes div_clk, ref's source edge, both pin edges and the latch's race. As in bench/bbpd_step.sp, a 25 GHz sine gated by the window drives a spare 1 pF capacitor with 1 ohm as a current. In the window the step came out between 0.4 and 8 ps, with a median of 5.25 ps (fast). The window is the same for every run of the search, and it opens 125 ps before the clock edge of the 10 ps probe at slow (shift -65 ps). div8's earlier edges at 1.25 GHz are left to ngspice's truncation-error control.

At a fixed 5 ps step over the whole transient, 10 ps moved the offset by up to 0.9 ps, and 2.5 ps agreed with 5 ps within 0.02 ps at tt and fast. The table compares the paced step with the fixed 5 ps step without mismatch (schematic). The paced runs are ``signoff sim signoff/pll.toml bbpd --corner C --samples 0`` on this branch before merge. The fixed-step runs are the same command at tt before the change, the previous deck run by hand with signoff's header for slow and fast (2.5 ps at fast), and the fast figure at 5 ps from the Results section. The CPU times are those of the whole command on a shared machine, so they vary by about a quarter with its load.

.. list-table:: Fixed and paced time step, nominal sample (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - offset_signed_ps, fixed 5 ps step
     - -0.713 ps
     - +0.681 ps
     - -0.211 ps
   * - offset_signed_ps, fixed 2.5 ps step
     - 
     - 
     - -0.232 ps
   * - offset_signed_ps, paced step
     - -0.709 ps
     - +0.763 ps
     - -0.014 ps
   * - offset_signed_ps, paced step, runs to 6.4 ns with 10 ps probes (this revision)
     - -0.860 ps
     - +0.763 ps
     - -0.014 ps
   * - skew at the pins at zero shift, fixed 5 ps and paced
     - +0.261, +0.214 ps
     - +55.472, +55.479 ps
     - -35.374, -35.609 ps
   * - div_clk crossing at zero shift, fixed 5 ps and paced
     - 3.8632, 3.8632 ns
     - 4.0416, 4.0416 ns
     - 3.7420, 3.7420 ns
   * - ref_rise_ps, fixed 5 ps and paced
     - 29.51, 29.73 ps
     - 40.06, 40.17 ps
     - 22.32, 22.24 ps
   * - div_rise_ps, fixed 5 ps and paced
     - 26.91, 27.00 ps
     - 36.80, 36.71 ps
     - 20.07, 20.32 ps
   * - CPU time of the nominal sample, fixed 5 ps and paced
     - 225, 80 s
     - 224, 75 s
     - 243, 113 s

div_clk's edge at the pins is unchanged within 0.01 ps at every corner, so div8 keeps its timing on the long step. The paced figure agrees within 0.01 ps at tt, 0.08 ps at slow and 0.20 ps at fast. At fast ref's 22 ps edge crossed mid-rail 0.1 to 0.23 ps later than at the fixed step, and the paced decisions turned between -0.06 and +0.03 ps at the pins, where those of the fixed 2.5 ps step turned between -0.31 and -0.15 ps (Design failures, Paced step at fast).

The row of this revision is ``signoff sim signoff/pll.toml bbpd --corner C --samples 0`` before commit. At slow and fast its bisection visits the same shifts as the eleven-run search, because both searches close their brackets at 10 and 20 ps at the pins, and it gives the same figure to the last digit. At tt the bracket's second end is the first run's own skew (+0.21 ps), so the bisection visits other shifts. The figure there was -0.792 ps with the runs ending at 5.6 ns and -0.860 ps with them ending at 6.4 ns, 0.15 ps from the eleven-run search. The two stop times differ only in the time grid, which shows the size of the grid's effect near the flip.

With mismatch the paced bench was run as ``signoff sim signoff/pll.toml bbpd --corner C --samples 20`` on this branch before merge (schematic), with ``-j 2`` at tt and fast and ``-j 1`` at slow. The CPU time is that of the whole command. The fixed-step figures are those of the CI run in the Results section.

.. list-table:: bench/bbpd.sp with 20 mismatch samples, paced step (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - offset_ps, worst
     - 3.13 ps
     - 5.01 ps
     - 2.44 ps
   * - offset_signed_ps, mean and standard deviation
     - +0.34 ps, 1.60 ps
     - +0.86 ps, 2.11 ps
     - -0.39 ps, 1.31 ps
   * - offset_ps, worst, fixed 5 ps step (CI run of commit f691f26)
     - 3.21 ps
     - 4.90 ps
     - 2.28 ps
   * - offset_signed_ps, mean and standard deviation, fixed 5 ps step (CI run, Results section)
     - +0.27 ps, 1.60 ps
     - +0.83 ps, 2.10 ps
     - -0.34 ps, 1.25 ps
   * - CPU time, 20 samples, paced
     - 32.8 minutes
     - 28.7 minutes
     - 30.8 minutes

The worst samples lie within 0.16 ps of the CI run's, and the spreads within 0.05 ps. The paced step takes 33 to 46% of the fixed step's time, 1.4 to 1.6 CPU-minutes a sample, so a corner of 20 samples still costs about four times the 8 CPU-minutes aimed at. The runs above were made with the pacing placed before the control block. It now follows the control block, so that the model bench, which takes the circuit above that block, keeps its own fixed step, and a nominal run at tt gave the same skews and decisions to the last printed digit.

With the runs ending at 6.4 ns and the 10 ps probes the bench was run as ``signoff sim signoff/pll.toml bbpd --corner C -j 2`` at the three corners at once on this revision before commit (schematic, 20 samples). The CPU time is that of the whole command on the loaded machine.

.. list-table:: bench/bbpd.sp with 20 mismatch samples, this revision (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - offset_ps, worst
     - 3.155 ps
     - 5.014 ps
     - 2.435 ps
   * - offset_signed_ps, mean and standard deviation
     - +0.31 ps, 1.62 ps
     - +0.86 ps, 2.11 ps
     - -0.39 ps, 1.31 ps
   * - search_runs, fewest and most, and all runs of the 20 samples
     - 8 to 10, 179
     - 10, 200
     - 10, 200
   * - CPU time, 20 samples
     - 10.0 minutes
     - 10.5 minutes
     - 11.1 minutes

The worst samples and the spreads agree with the eleven-run search within 0.03 ps, and a corner costs about a third of its time, still above the 8 CPU-minutes aimed at.

Offset in operation
~~~~~~~~~~~~~~~~~~~

bench/bbpd.sp decides once, on the first edge of ref after the operating point. bench/bbpd_step.sp (bench bbpd_step) measures the detector as the loop uses it, one decision a reference cycle with every node in its periodic state, and takes one transient a sample. ref is driven as in bench/bbpd.sp. div comes from a second pulse source through the same 100 ohm, sg13g2_inv_2 and sg13g2_inv_4 into a second refrx, whose output stage is a copy of div8's, as in the loop bench's detector sweep. The pins carry the same loads as in bench/bbpd.sp, and the trim is at 1000.

The detector's decision depends on the one before it. After a 0 it turns at the rising threshold, which a sweep of div from early to late meets, and after a 1 at the falling threshold. The control block stops the transient 2.5 ns after each edge of ref, reads the decision on the SR latch (xdut.q), alters the delay of div's source for the next cycle and resumes. Cycle 0 puts div 20 ps early, and its skew at the pins centres two bisections of 7.5 ps either side of zero skew at the pins. Each later cycle probes the bisection that the decision before it selects. Once that bisection is narrower than 0.25 ps, the cycle puts div 20 ps late or early instead, which turns the decision and hands the next cycle to the other bisection. When both are narrower, a last cycle puts div 20 ps late. A run takes 12 probes in 14 to 17 cycles. The decision must reach early at the next edge of ref, so the latch read only chooses the next cycle and the figures rest on early.

.. list-table:: Figures of bench/bbpd_step.sp
   :header-rows: 1

   * - Figure
     - Meaning
   * - rising_ps
     - skew at the pins (div_clk minus ref, 50% crossings) midway between the last probes either side of the rising threshold
   * - falling_ps
     - the same for the falling threshold
   * - offset_signed_ps
     - mean of rising_ps and falling_ps, positive when the loop settles with div late
   * - offset_ps
     - magnitude of offset_signed_ps
   * - hysteresis_ps
     - rising_ps less falling_ps
   * - bracket_ps
     - the wider of the two final brackets at the pins
   * - probes
     - probe cycles of both bisections
   * - ref_rise_ps, div_rise_ps
     - 20 to 80% rise times at the pins on cycle 0

offset_signed_ps, offset_ps and hysteresis_ps print 1000 and the line "failed:" names the cause when the transient stops short of a cycle, the latch or early sits within a quarter of the supply of mid-rail at a read, early does not carry the latch's decision of the cycle before, a cycle with div 20 ps early or late decides the wrong way, an end of either bracket is never probed (a threshold beyond 7.5 ps), or a measure fails.

The time step is held near 5 ps for 600 ps from each source edge, where the skews and the decision are made, by a 25 GHz sine gated as a current into a spare capacitor, and grows to 300 ps elsewhere. The bisections stop at 0.234 ps in the source's delay, and at a fixed 5 ps step the final brackets at the pins are 0.24 ps wide. On the paced step they came out 0.17 to 0.61 ps wide in the 20-sample runs below, because the skew at the pins then varies by up to about 0.2 ps between cycles of equal delay. Each threshold lies within half of bracket_ps of its figure.

The table compares the two benches without mismatch, each run with ``signoff sim`` at ``--samples 0`` on this branch before merge (schematic). The fixed-step row is bench/bbpd_step.sp with a fixed 5 ps step over every cycle, and the div8 row drives div through div8 itself from a shifted 1.25 GHz clock as bench/bbpd.sp does, both run by hand with signoff's header for the corner. Through div8 the offset at tt agrees with refrx's copy within 0.03 ps, and so did a rising sweep in 0.25 ps steps (-1.75 against -1.78 ps). At slow the hand variant placed div8's first edge 75 ps later than bench/bbpd.sp does, and at fast its final brackets came out 2.6 ps wide, so neither gave a figure.

.. list-table:: Nominal offset, ps, positive when the loop settles with div late (schematic)
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - bench/bbpd.sp, offset_signed_ps (one decision from the operating point)
     - -0.71
     - +0.68
     - -0.21
   * - bench/bbpd_step.sp, offset_signed_ps
     - -2.24
     - -2.53
     - -1.72
   * - bench/bbpd_step.sp, rising_ps and falling_ps
     - -1.78, -2.70
     - -2.05, -3.00
     - -1.38, -2.07
   * - bench/bbpd_step.sp at a fixed 5 ps step, offset_signed_ps
     - -2.14
     - -2.59
     - -1.69
   * - bench/bbpd_step.sp with div through div8, offset_signed_ps
     - -2.21
     - no result
     - no result

The two benches differ by 1.5 ps at tt and fast and by 3.2 ps at slow. bench/bbpd.sp therefore still feeds pd_offset, because a bench that replaces it must agree with it within 0.3 ps on the nominal sample at every corner. The difference lies in the detector's state, not in the method. In the operating point the StrongARM's tail node sits at 0.75 V. In operation it is discharged at every decision and recharges through the input pair during the precharge, and it reaches only 0.57 V by the next sampling edge at tt. With div held 1.2 ps early at the pins (tt), the first decision from the operating point was 0 and the next three were 1. The same bisection at a fixed 5 ps step, with each probe after a cycle of the other decision, gave -2.32 ps at tt, and sweeps of div from early to late and from late to early in 0.25 ps steps turned at -1.78 and -2.57 ps (hand runs at tt at the fixed 5 ps step, schematic). The loop bench's detector sweep, in 1 ps steps, gave -2.41 ps at tt and -2.22 ps at slow (document "Loop bench", section "Settled mean error").

With mismatch bench/bbpd_step.sp holds pd_offset's 6 ps at every corner, with less margin than bench/bbpd.sp. Each run is ``signoff sim signoff/pll.toml bbpd --corner C -j 2`` with the bench bbpd pointed at bench/bbpd_step.sp for the run (this branch before merge, schematic, 20 samples). The CPU time is that of the whole command on a shared machine.

.. list-table:: bench/bbpd_step.sp with 20 mismatch samples (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - offset_ps, worst
     - 4.49 ps
     - 5.64 ps
     - 3.32 ps
   * - offset_signed_ps, mean and standard deviation
     - -1.82 ps, 1.40 ps
     - -2.06 ps, 1.93 ps
     - -1.48 ps, 1.05 ps
   * - hysteresis_ps, range
     - 0.46 to 0.98 ps
     - 0.73 to 1.42 ps
     - 0.47 to 1.09 ps
   * - bracket_ps, range
     - 0.17 to 0.43 ps
     - 0.22 to 0.33 ps
     - 0.22 to 0.61 ps
   * - cycles a sample
     - 14 to 17
     - 14 to 16
     - 14 to 17
   * - CPU time, 20 samples
     - 6.0 minutes
     - 6.6 minutes
     - 6.3 minutes
   * - bench/bbpd.sp, offset_ps, worst (CI run of commit f691f26)
     - 3.21 ps
     - 4.90 ps
     - 2.28 ps

The row is to run at -40 and 105 C at every corner as well. One run of ``signoff sim signoff/pll.toml bbpd_step --corner tt,slow,fast --at temp=-40,105`` (this branch before merge, schematic, no mismatch) took 121 CPU-seconds for its six runs and gave the offsets below. At 105 C the offset in operation lies 4.3 to 4.9 ps from zero at tt and fast before mismatch, against a spread of 1 to 2 ps.

.. list-table:: offset_signed_ps of bench/bbpd_step.sp at the row's other temperatures, no mismatch (schematic)
   :header-rows: 1

   * - Devices, supply
     - -40 C
     - 105 C
   * - tt, 1.2 V
     - +0.24 ps
     - -4.33 ps
   * - ss, 1.14 V (slow)
     - +4.25 ps
     - -2.53 ps
   * - ff, 1.26 V (fast)
     - -1.72 ps
     - -4.89 ps

bench/bbpd.sp took 225, 224 and 243 CPU-seconds for its nominal sample at tt, slow and fast on the same machine, and bench/bbpd_step.sp about 22. Of bench/bbpd.sp's time, each of its 11 transients (10.7 ns at the fixed 5 ps step) took 12.6 CPU-seconds when run alone at tt, while each reset with its reparse of the kit's libraries took 0.5 seconds and each operating point 0.4 seconds. The time therefore goes into the fixed step over cycles in which nothing switches, and bench/bbpd_step.sp spends its 5 ps steps only near the edges.

bench/bbpd_sign.sp (bench bbpd_sign) checks the sign of the decision in one transient of three reference cycles, with the drive and loads of bench/bbpd_step.sp. div's source is 20 ps late on cycle 0 and 20 ps early on cycles 1 and 2, which puts div 16.6 to 18.1 ps late and 21.9 to 23.1 ps early at the pins over the three corners. Each decision is read on early 1.5 ns after the next edge of ref, and sign_errors counts the decisions that are wrong or within a quarter of the supply of mid-rail. A skew at the pins short of 15 ps, a transient that stops short or a failed measure prints 1000. The row bbpd_decision_sign holds sign_errors at 0. The time step is at most 10 ps, which is coarse for the offset but ample for 20 ps. A run takes about 8 CPU-seconds a corner.

bench/duty.sp includes the tank and runs it with the bias block, cml_div2 and cml_buf as its loads, at coarse 55 and fine 128 (4.95 GHz at tt) at every corner. The codes reach the bank through sg13g2_buf_1 cells. cml_div2's outputs carry 5 fF each as an estimate of cml2cmos. The tank starts from the dco bench's kick of 0.2 mA in the coil, from a source between the coil's inner nodes, set in the operating point and removed at t = 0 (document "DCO tank", section "Start-up"). duty_pct is the high share of clk_p minus clk_n over the five cycles after 5 ns, and the run stops at 6.35 ns, which holds six periods at slow. A period outside 150 to 260 ps or a differential swing below 0.2 V prints 0, so a stopped oscillator fails the row.

The earlier bench took the start current across outp and outn, ran 7 ns at 3.5 ps and read after 5.5 ns. Its 56 mA crossed the coil's series resistance in the operating point and put 105 mV between the tank outputs, which the AC-coupled gates of the core, cml_div2 and cml_buf stored as an offset when the tank started. The core's gates return with a time constant near 10 ns, so at 5.5 ns the tank's own duty still read 0.05 points high. A source between the inner nodes leaves no such offset. An abrupt start still leaves cml_buf's input coupling (150 fF, 5 kOhm, about 1 ns) with an offset in proportion to the coil current, and at 56 mA the output needed about 5 ns at slow to come within 0.01 points of its settled duty. At 7 mA it is within 0.012 points at 3 ns at every corner, and the tank's swing is then within about 1% of its final value at each corner. The kick of 0.2 mA starts the tank from under 1% of its swing, and the read moved 2 ns later, about the time that the growth from 0.5 to 16% of the swing takes. The nominal duty_pct then reads 49.999, 50.003 and 50.012% at tt, slow and fast against 50.002, 50.011 and 50.001% with 7 mA, and the 20 samples span 49.724 to 50.391% against 49.725 to 50.393% at tt, 49.647 to 50.458% against 49.662 to 50.459% at slow and 49.692 to 50.401% against 49.707 to 50.395% at fast. The calls with 20 samples took 156, 116 and 146 CPU-seconds at tt, slow and fast against 103, 86 and 133 (``signoff sim signoff/pll.toml duty --corner CORNER``, extracted bank, machine shared, -j 1 at slow and fast). The step is 5 ps, and the deck uses KLU, which factors the matrix of the extracted bank about three times faster than the default solver.

Every figure in the next table is on the extracted bank and the schematics of the other blocks. The nominal runs are ``signoff sim signoff/pll.toml duty --corner C --samples 0``, on commit 0fffdc4 for the earlier bench and on this branch before merge for the new one. The rows at 3.5 ps are the new deck before its step was raised (commit 7c312df). The settled figures are from the new start run for 20 ns at 3.5 ps by hand (ngspice on signoff's generated deck), read over five cycles from 18.2 ns, and from the earlier deck run for 40 ns and read from 38.2 ns.

.. list-table:: Duty bench, nominal sample
   :header-rows: 1

   * - duty_pct (%)
     - tt
     - slow
     - fast
   * - Earlier bench (read after 5.5 ns)
     - 50.0496
     - 50.0475
     - 50.0277
   * - New bench (read after 3 ns, 5 ps)
     - 50.0026
     - 50.0109
     - 49.9828
   * - New start at 3.5 ps, read after 3 ns
     - 50.0032
     - 50.0120
     - 50.0001
   * - New start at 3.5 ps, settled (from 18.2 ns)
     - 49.9999
     - 50.0006
     - 49.9917 to 50.0052 over 5 to 18 ns
   * - Earlier start, settled (from 38.2 ns)
     - 50.0015
     - not run
     - not run

The new bench reads within 0.05 points of the earlier one at each corner, and the whole difference is the earlier bench's unsettled offset. At fast the five-cycle figure moves by up to 0.007 points from one window to the next even after 18 ns. The 5 ps step moved duty_pct by at most 0.017 points against 3.5 ps (0.034% of the figure) in six runs of the new deck: the three nominal runs above, and samples 2 at tt, 4 and 11 at fast (50.2069 against 50.2052, 49.5958 against 49.5917 and 50.2583 against 50.2605).

The time of one call of ``signoff sim signoff/pll.toml duty --corner C --samples 20 -j 1`` on one core is below, as its CPU time (user time of the whole call, which includes about 13 s of the bank's LVS and extraction) and as the sum of the runs' spans that tools/bench_cpu.py prints in CI. signoff kept two samples running on the one core, so each span counts about twice its run's CPU. The earlier bench is the deck of commit 0fffdc4 and the new one that of this branch before merge, both run in the same worktree on a machine shared with other runs (load near 8 on 8 cores).

.. list-table:: Duty bench, 20 samples, one core
   :header-rows: 1

   * - Bench
     - Corner
     - duty_pct range (%)
     - CPU minutes
     - Sum of spans (minutes)
   * - Earlier (7 ns, 3.5 ps)
     - tt
     - 49.624 to 50.287
     - 7.1
     - 13.7
   * - New (4.35 ns, 5 ps, KLU)
     - tt
     - 49.5765 to 50.2427
     - 3.1
     - 5.7
   * - New
     - slow
     - 49.4525 to 50.3617
     - 2.6
     - 4.9
   * - New
     - fast
     - 49.5958 to 50.2583
     - 3.3
     - 6.1

The new deck at 3.5 ps (commit 7c312df) took 5.7 CPU-minutes and 10.8 minutes of spans for the 20 samples at fast.

Results
-------

Every figure below is from the schematic, except that the duty bench's tank holds the drawn bank's extraction. The bbpd rows with 20 samples are from the CI run of this revision (signoff run, with the vref divider at 110 uA and the bias block's longer core). On the schematic bank the earlier duty bench gave 49.77 to 50.38%, 49.68 to 50.51% and 49.73 to 50.36%. The nominal offsets are from bbpd bench runs without mismatch on the same circuits (document "Loop bench"), the one at fast from ``signoff sim signoff/pll.toml bbpd --corner fast --samples 0`` on commit 51a3e2f. The bbpd rows are from bench/bbpd.sp driven through refrx and div8, the duty row from bench/duty.sp as described under "Benches", in ``signoff sim signoff/pll.toml duty --corner C --samples 20 -j 1`` on this branch before merge. The CI run gave 49.62 to 50.29%, 49.48 to 50.40% and 49.61 to 50.30% with the earlier duty bench.

.. list-table:: Results
   :header-rows: 1

   * - Row or figure
     - Run
     - Limit
     - tt
     - slow
     - fast
   * - pd_offset (bbpd.offset_ps, worst)
     - bbpd, 20 samples
     - 6 ps or less
     - 3.21 ps
     - 4.90 ps
     - 2.28 ps
   * - bbpd.offset_signed_ps, mean and standard deviation
     - bbpd, 20 samples
     - 
     - +0.27 ps, 1.60 ps
     - +0.83 ps, 2.10 ps
     - -0.34 ps, 1.25 ps
   * - bbpd.offset_signed_ps, nominal
     - bbpd, no mismatch
     - 
     - -0.71 ps
     - +0.68 ps
     - -0.21 ps
   * - bbpd_decision_sign (bbpd_sign.sign_errors)
     - bbpd_sign, no mismatch, this branch before merge
     - at most 0
     - 0
     - 0
     - 0
   * - duty_cycle (duty.duty_pct, range)
     - duty, 20 samples
     - 47 to 53%
     - 49.58 to 50.24%
     - 49.45 to 50.36%
     - 49.60 to 50.26%

With the planted fault that takes early from the slave's other node, bbpd_sign gave 2 wrong decisions at tt (a patched copy of this branch). pd_offset holds at every corner. The spread at slow fell from 2.9 ps with the bench's first drivers to 1.96 ps on the revision before the vref change (2.10 ps now), as the sharper pin edges, the doubled first inverters and the faster latch lowered the three largest terms of the sensitivity table. The attempts that led there are listed in the failure notes.
