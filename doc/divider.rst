Feedback divider
================

The feedback divider brings the DCO's 5.0 GHz down to the 156.25 MHz of the reference, a ratio of N = 32. A CML master-slave divider takes the tank's differential signal and halves it, a converter turns the 2.5 GHz CML pair into one CMOS clock, a TSPC toggle flip-flop halves it again, and a static Johnson counter divides the 1.25 GHz clock by 8. The counter's output (div_clk) drives the detector's div input, and its four flip-flop states feed the frequency counter.

Every cell is a hand-written subcircuit of kit devices, sized by hand from the gm/ID tables in tables/. Junction areas are left to the kit's subcircuit, which computes them from the finger count, and each internal net of any length carries a wire estimate of 0.2 fF/um.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Ports
     - Input
     - Output
     - Current at tt
   * - cml_div2
     - inp inn outp outn ibias vbias vdd vss
     - tank, 5.0 GHz differential
     - 2.5 GHz CML, 0.55 V a side
     - 2.45 mA
   * - cml2cmos
     - inp inn out ibias vdd vss
     - 2.5 GHz CML
     - 2.5 GHz CMOS
     - 0.49 mA
   * - tspc_div2
     - in out vdd vss
     - 2.5 GHz CMOS
     - 1.25 GHz CMOS
     - 0.07 mA
   * - div8
     - in rst out st0 st1 st2 st3 vdd vss
     - 1.25 GHz CMOS
     - 156.25 MHz CMOS, 50% duty
     - 0.12 mA

The chain draws 3.2 mA (3.8 mW) at tt in the divider bench with the counter tap, against 5.4 mW in the power budget. div8's own current was read in a run of the detector bench's drive at tt with a supply of its own (schematic). The bias currents ibias_div (0.25 mA) and ibias_c2c (0.1 mA) are counted in the bias block.

cml_div2
--------

Two CML latches, each with a clock pair, a tracking pair, a regenerative pair and rppd loads of 450 ohm, form a divide-by-2 loop in which the master's input is taken crossed from the slave's output. The master tracks while clkp is high and the slave while clkn is high.

The tank's outputs sit at vdd, where the clock pairs would be in triode with the tail near 0.5 V. The clock pairs are therefore AC-coupled through cap_cmim (148 fF a side) and biased from vbias (0.8 V) through 13 kohm rhigh resistors, which places the high-pass corner near 80 MHz. The coupling capacitors and the gate capacitance of the two clock devices on each side keep about two thirds of the tank's swing at the gates. At the slow corner a 0.4 V differential source leaves 0.27 V at the gates, and the divider still divides from 0.3 V.

Each latch tail mirrors ibias_div by 6. The tail nodes sit near 0.2 V against the diode's 0.5 V and lose about a sixth of their current, so the ratio is 6 rather than the nominal 5, and each latch carries about 1.25 mA at tt. The regenerative pairs give a loop gain near 2 in hold, which the latches need to keep their state through a 5 GHz half period.

Note that a noiseless simulation of the symmetric divider can rest at its balanced operating point and never start. The divider bench sets an initial condition on div2n, and the same is needed in any deck above the cell that has no noise or mismatch.

cml2cmos
--------

An NMOS differential pair with a PMOS mirror load (0.5 mA tail, mirrored 1:5 from ibias_c2c) turns the CML pair into one single-ended swing, and two inverters restore it to the rails. The first inverter is skewed (3 um PMOS to 1 um NMOS) to the amplifier's own mid level, which sets the duty cycle near 50% at tt. The duty moves with the input swing, as the table below shows. Only the rising edge is used by tspc_div2.

tspc_div2
---------

A nine-transistor TSPC flip-flop with its inverted output fed back to its input toggles on every rising edge of in. An inverter buffers the internal node qb to the output. The internal nodes are dynamic for half a clock period, which is about 200 ps at 2.5 GHz, so the cell must not be clocked below a few megahertz.

div8
----

Four static master-slave flip-flops with transmission gates and clocked feedback form a Johnson counter on the rising edge of in. One two-stage clock buffer drives all four. The counter output out is q3 buffered, so it rises once every 8 input cycles with 50% duty. st0 to st3 are q0 to q3 through their own inverters.

out drives the detector's div pin, and its output stage is copied in the reference receiver (refrx), so that both detector pins see the same edge. A taper of four inverters (0.5 um / 1 um, 0.8 um / 1.6 um, 2.5 um / 5 um and 8 um / 16 um) taps q3 directly, so the counter's own gates on qn3 stay off the edge, and the last stage drives the pin, the counter's buffer and their wire (about 25 fF). The first stage puts the same load on q3 as the qn3 inverter. div_clk rises in 26.9 ps (20 to 80%) at tt and 36.8 ps at slow in the detector bench.

Plain Johnson feedback (d0 = not q3, dk = qk-1) leaves the other 8 of the 16 states in a second cycle of length 8, in which out shows three uneven pulses every 8 clocks. The next state of flip-flop 2 is therefore d2 = q1 and (q0 or q3). The extra term changes nothing in the wanted cycle, and every state outside it reaches the cycle within five clocks. This was checked by enumerating the 16 states and on transistors (see below).

Reset is synchronous. While rst is high every d input is low, so one clock edge brings the counter to 0000 with out low, and it stays there. The logic releases rst synchronously to the reference. The counter needs a running clock to reset.

.. list-table:: Counter sequence from reset
   :header-rows: 1

   * - Clock
     - q0 q1 q2 q3
     - out
   * - 0
     - 0 0 0 0
     - 0
   * - 1
     - 1 0 0 0
     - 0
   * - 2
     - 1 1 0 0
     - 0
   * - 3
     - 1 1 1 0
     - 0
   * - 4
     - 1 1 1 1
     - 1
   * - 5
     - 0 1 1 1
     - 1
   * - 6
     - 0 0 1 1
     - 1
   * - 7
     - 0 0 0 1
     - 1

Counter tap
-----------

The frequency counter reads the tspc output's level as the lowest bit of its count and st0 to st3 as the next three, both through synchronizers on the same reference edge. Every rising edge of div4 changes one state pin, after div8's delay through its clock buffer, a flip-flop and two inverters. The tspc output therefore reaches the counter through a tap of its own in ``pll``, five sg13g2_buf_1 in series on div4, whose delay is about that of the state pins at every corner. A reference edge that falls between the tap's edge and the state pin's edge reads a count two DCO/2 periods off, so the counter's error follows the difference of the two delays. The tap's output is the port tspc_count of ``pll``.

The state pins differ among themselves by up to 54 ps at tt, because q3 also drives d0's gate and the output stage, and a pin's rising and falling edges differ by 8 to 16 ps. The tap's delay lies within their range, 12 ps above their mean at tt. The first stage loads div4 like one more sg13g2_buf_1 input, and the tap draws about 0.1 mW.

Verification
------------

bench/divider.sp drives the whole chain from a differential sine through 75 ohm a side, which is half the tank's parallel resistance at tt, with its common mode at vdd like the coil's centre tap. The source's EMF is the stated level, so the level at the pins is a few percent lower. Ideal current sources (ibias_div, ibias_c2c) and an ideal 0.8 V source (vbias) outside the IP stand in for the bias block. Each block is loaded by the next. div_clk carries 10 fF for the detector's replica input stage and 10 fF of wire, and each state output carries 2 fF. rst is released 2 ns after the start, the first output cycle is skipped, and the next four are measured. div_ratio is the measured number of input cycles per output cycle and must be exactly 32, and duty_pct is the high time of div_clk over its period.

The bench carries the counter tap on div4 as in ``pll``, with 2 fF on tspc_count, and measures the delays from a rising div4 edge at vdd/2 to the tap's rise and to each state pin's rise and fall (tap_rise_ps, st0_rise_ps to st3_fall_ps), over the third output cycle after reset, and tap_fall_ps from the falling div4 edge. Each delay is taken modulo the div4 period, so that the edge that caused it need not be found. st_mean_ps is the mean of the eight state delays and tap_skew_ps the tap's rise less that mean. No row reads them. ``tests/test_counter_tap_meas.py`` runs the same measures on pulses of known delay.

The level (vin_diff, differential peak) and the frequency (f_in) are parameters that follow the corner's supply: 0.4 V at 5.45 GHz at slow (1.14 V), 1.24 V at 4.9 GHz at fast (1.26 V), and 1.06 V at 5.0 GHz at tt. A row's ``at`` (or ``--at`` on the command line) can override either, because the last .param wins.

bench/div8_states.sp holds 16 copies of div8, each started by initial conditions on its four flip-flops in one of the 16 states, with rst low. One 1.25 GHz clock with real edges (a pulse source through 200 ohm and two kit inverters) drives all of them. After 24 clocks each copy must show a period of 8 clocks (within 80 ps) and a high time of 4 clocks (within 200 ps). illegal_starts counts the copies that do not, and must be 0.

.. list-table:: Results, schematic
   :header-rows: 1

   * - Bench
     - Corner
     - Input
     - Figures
   * - divider
     - tt
     - 1.06 V, 5.0 GHz
     - div_ratio 32, duty_pct 49.8
   * - divider
     - slow
     - 0.4 V, 5.45 GHz
     - div_ratio 32, duty_pct 49.7
   * - divider
     - fast
     - 1.24 V, 4.9 GHz
     - div_ratio 32, duty_pct 49.9
   * - div8_states
     - tt, slow, fast
     - 1.25 GHz
     - illegal_starts 0

The delays of the counter's inputs, from the divider bench on this branch before merge (``signoff sim signoff/pll.toml divider --corner CORNER``, schematic, one run a corner, 1.2, 1.0 and 1.3 CPU-minutes). The same runs gave div_ratio 32 and duty_pct 49.8, 49.7 and 49.9, and power_mw 3.84, 3.21 and 4.34 (3.74 at tt without the tap).

================================  ===========  ===========  ===========
Delay from the rising div4 edge   tt           slow         fast
================================  ===========  ===========  ===========
tap_rise_ps                       278.9        392.9        200.8
tap_fall_ps (from the fall)       283.3        396.6        203.2
state pins, rising                254.5-300.9  359.1-422.2  183.9-217.2
state pins, falling               246.6-285.3  346.2-401.5  176.9-205.6
st_mean_ps                        266.7        375.2        192.1
tap_skew_ps                       12.2         17.7         8.8
================================  ===========  ===========  ===========

The tap follows the state pins across the corners within 5% of their mean. The eight delays of each corner are copied into ``tests/cases/logic/counter_delays.txt``, from which the logic bench's case johnson_wrap sets its environment (document "Loop logic", section Frequency counter).

With plain Johnson feedback in place of the correcting term, div8_states prints illegal_starts = 8 at tt.

The divider bench was also run once at the crossings of the specification's ranges, with the level and frequency set explicitly, on the revision of div8 before its four-stage output taper. It divided by exactly 32 in every case.

.. list-table:: Crossings, schematic, run by hand
   :header-rows: 1

   * - Devices, passives
     - Supply, temperature
     - Input
     - Figures
   * - ss, wcs
     - 1.14 V, -40 C
     - 0.4 V, 5.45 GHz
     - div_ratio 32, duty_pct 49.7
   * - ss, bcs
     - 1.14 V, 105 C
     - 0.4 V, 5.45 GHz
     - div_ratio 32, duty_pct 49.6
   * - ff, bcs
     - 1.14 V, 105 C
     - 1.24 V, 4.9 GHz
     - div_ratio 32, duty_pct 49.8
   * - ss, wcs
     - 1.14 V, 105 C
     - 0.3 V, 5.45 GHz
     - div_ratio 32, duty_pct 49.6

.. list-table:: Internal figures from the divider bench
   :header-rows: 1

   * - Corner
     - Clock pair swing, each side
     - cml_div2 output swing
     - cml2cmos duty
     - cml_div2 current
   * - tt
     - 0.44 to 1.14 V
     - 0.61 to 1.21 V
     - 49.5%
     - 2.45 mA
   * - slow
     - 0.67 to 0.93 V
     - 0.66 to 1.07 V
     - 44%
     - 2.12 mA
   * - fast
     - 0.39 to 1.18 V
     - 0.67 to 1.30 V
     - 52%
     - 2.62 mA
