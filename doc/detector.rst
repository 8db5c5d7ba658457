Detector, bias and output buffer
================================

Three blocks sit around the oscillator. The bang-bang phase detector (bbpd) compares the reference with the divided clock and hands one decision a reference cycle to the logic. The bias block (bias) is a constant-gm reference that sources the tail and bias currents of the other blocks and the bias voltage of the AC-coupled clock pairs. The output buffer (cml_buf) carries the tank's 5 GHz signal to the serializer's differential clock input.

Every cell is a hand-written subcircuit of kit devices, resistors and capacitors. Junction areas are left to the kit's subcircuit, which computes them from the finger count.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Ports
     - Function
     - Supply current at tt
   * - bbpd
     - ref div trim0 trim1 trim2 trim3 early vdd vss
     - StrongARM latch, SR latch, retiming flip-flop
     - 0.056 mA average at 156.25 MHz
   * - bias
     - en trim0 trim1 itail ibias_div ibias_c2c ibias_buf vbias vdd vss
     - constant-gm reference and mirrors
     - 0.13 mA of its own, 1.2 mA delivered
   * - cml_buf
     - inp inn outp outn ibias vdd vss
     - two CML stages with rppd loads
     - 6.1 mA, ibias included

bbpd
----

The detector samples the level of div on the rising edge of ref. If div is still low, its edge comes after that of ref, and early is 1, so the loop must speed up. The decision is retimed by the next rising edge of ref, so early is valid from that edge for one reference cycle.

ref passes two inverters (the clock input stage) to the latch clock clk. div passes a replica of the same two inverters to div_d, the gate of the latch's signal device. The loads of clk and ref_b are repeated on div_d and div_b with dummy gates, so that both paths have the same delay. The latch does not decide at the clock edge but later, while its outputs regenerate. To keep this aperture delay out of the static phase error, the first inverter of the div replica is made weaker than its twin, so that div_d crosses mid-supply about 17 ps after clk at tt. Because both delays follow the speed of the same devices, the residual error stays within 0.7 ps at every corner without mismatch.

Each inverter of both timing paths is built from four parallel instances. The kit's mismatch model draws one channel-length error for each instance, and at 0.13 um that error sets most of the delay mismatch of a stage.

The StrongARM latch compares div_d with vref, a tap at 0.75 vdd of an rppd divider decoupled by 150 fF of cap_cmim. A threshold this high keeps the latch fast when div is low. The outputs set and reset a NAND SR latch, which holds the decision while the StrongARM precharges in the low half of ref. A static transmission-gate master-slave flip-flop, clocked by clk and ref_b, retimes the SR latch output on the next rising edge of ref. The SR latch output moves at least 100 ps after the sampling edge, and about 300 ps after it when the latch starts near balance, which leaves hold margin at that edge and a full cycle of setup for the next.

The offset trim is a set of MOS capacitors on the latch outputs. Their gates sit on outn (code side) and outp (fixed side), and each capacitor is large while its trim line is low. The fixed side is tied as code 1000, so mid-code is balanced. The code moves the point where early changes state as follows.

.. list-table:: Offset trim at tt, no mismatch
   :header-rows: 1

   * - trim3..trim0
     - div delay where early changes state
   * - 0000
     - -6.2 ps
   * - 1000
     - +0.1 ps
   * - 1001
     - +0.6 ps
   * - 1111
     - +6.2 ps

bias
----

The reference is a beta multiplier with a 4:1 NMOS pair and an rppd source resistor of about 3.5 kohm, giving 50 uA in each branch at tt. The current therefore follows 1/(mu R^2), so it rises at hot and falls at cold. All devices of the core and of the mirrors are 1 um long, which keeps the output error from channel-length modulation near 1% with the outputs at 0.45 to 0.65 V.

A start-up branch senses the NMOS gate. While it is low, a weak 8 um long PMOS holds the sense node high and an NMOS pulls the PMOS gate down until the core conducts. When en is low, the PMOS gate is pulled to vdd, the NMOS gate to vss and the start-up branch is cut, so every output is off.

vbias is made by 25 uA through an rppd resistor over a diode-connected NMOS. The diode voltage rises at cold while the current falls, which holds vbias near 0.8 V. A 150 fF cap_cmim decouples it against the kickback of the AC-coupled pairs.

The outputs are PMOS mirrors from vdd, each into the diode-connected NMOS of the block that it feeds. itail is built from 55 uA units, with 8 fixed, 2 switched off while trim1 is high and 1 switched on while trim0 is high. The code is therefore a two's-complement step of 10%.

.. list-table:: itail trim at tt
   :header-rows: 1

   * - trim1 trim0
     - itail
     - Step
   * - 0 0
     - 0.555 mA
     - nominal
   * - 0 1
     - 0.609 mA
     - +10%
   * - 1 0
     - 0.446 mA
     - -20%
   * - 1 1
     - 0.500 mA
     - -10%

.. list-table:: Bias outputs, bench/bias.sp (en raised at 100 ns, read at 2 us, trim 00)
   :header-rows: 1

   * - Output
     - tt
     - slow
     - fast
   * - itail
     - 0.551 mA
     - 0.600 mA
     - 0.515 mA
   * - ibias_div
     - 0.252 mA
     - 0.278 mA
     - 0.236 mA
   * - ibias_c2c
     - 0.101 mA
     - 0.111 mA
     - 0.094 mA
   * - ibias_buf
     - 0.295 mA
     - 0.299 mA
     - 0.278 mA
   * - vbias
     - 0.80 V
     - 0.91 V
     - 0.71 V
   * - supply, outputs included
     - 1.32 mA
     - 1.43 mA
     - 1.24 mA

Each output in bench/bias.sp runs into a small diode-connected NMOS. ibias_buf at slow reads low there because that diode sits higher than the one inside cml_buf, so the PMOS output has less headroom at 1.14 V.

cml_buf
-------

The tank's outputs sit at vdd with up to 0.62 V peak a side. An input pair with its gate at vdd would be driven into triode on every peak, so the input is AC-coupled through 150 fF of cap_cmim a side and biased at 0.8 vdd through 5 kohm rppd resistors, which puts the high-pass corner near 200 MHz. The bias comes from the cell's own rppd divider (60 uA), so the cell needs no vbias pin.

The first stage carries 2 mA into 200 ohm rppd loads and the second 4 mA into 100 ohm, so both give 0.4 V a side. The tails mirror ibias (0.3 mA) from a diode of three 0.1 mA units. The tail nodes sit near 0.3 V against the diode's 0.45 V and lose about a tenth of their current, so the tails carry 22 and 44 units rather than 20 and 40. Each output carries 50 fF of serializer input and 20 fF of wire, and the output time constant is about 7 ps.

Benches
-------

bench/bbpd.sp drives ref and div from pulse sources with 30 ps edges through sg13g2_inv_8 and sg13g2_inv_16, with 10 fF of wire on each input and the trim at 1000. div is shifted against ref by the parameter shift. Each run samples at the first rising edge of ref, retimes at the second and reads early 0.9 ns later. The deck first checks polarity (early must be 1 with div 20 ps late and 0 with div 20 ps early), then bisects the shift in eight steps to 0.16 ps. It prints offset_ps, the absolute value of the shift where early changes state, or 1000 when a run fails, stops short, leaves early undecided or shows the wrong polarity. Every transient starts after all plots are destroyed, so a failed run cannot leave a stale value behind.

bench/duty.sp includes the tank and runs it with the bias block, cml_div2 and cml_buf as its loads, at coarse 55 and fine 128 (4.95 GHz at tt) at every corner. The tank is started by 56 mA of coil current in the operating point, removed at t = 0, because an initial condition on the AC-coupled gates would latch the core. cml_div2's outputs carry 5 fF each as an estimate of cml2cmos. duty_pct is the high share of clk_p minus clk_n over the five cycles after 5.5 ns. A period outside 150 to 260 ps or a differential swing below 0.2 V prints 0, so a stopped oscillator fails the row.

Results
-------

Every figure below is from the schematic, run by signoff with 20 mismatch samples at each corner.

.. list-table:: Results
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - pd_offset (bbpd.offset_ps, worst)
     - 6 ps or less
     - 4.45 ps
     - 6.95 ps, missed
     - 2.89 ps
   * - duty_cycle (duty.duty_pct, range)
     - 47 to 53%
     - 49.62 to 50.45%
     - 49.48 to 50.61%
     - 49.61 to 50.37%

At slow the detector's signed offset has a mean of -1.0 ps and a standard deviation of 2.9 ps over the 20 samples, and 2 of them exceed 6 ps. The standard deviation is 1.8 ps at tt and 1.4 ps at fast. Runs of an earlier revision with the mismatch switched off group by group (six seeds at slow each) gave about 1.2 ps from the bench's inverters, 1.4 ps from the timing paths and 1.3 ps from the latch. Larger bench inverters lowered the spread at slow from 3.6 to 2.9 ps. Doubling the widths of the timing paths, splitting them into four instances and enlarging the latch did not lower it, so the row at slow stays open.
