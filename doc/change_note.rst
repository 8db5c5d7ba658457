Change note
===========

The DCO follows the high-Q varactor design of the 22 GHz VCOs in "A Study of LC
Resonators for Low-Phase-Noise Voltage-Controlled Oscillators in Quasi-Millimeter and
Millimeter Wave" (Ch. 2-8) and "A Study of Low-Phase Noise Voltage-Controlled Oscillators
beyond Quasi-millimeter Wave" (Sec. 4(2)). Those VCOs run from 1.2 V at 14 mA with their
bias, in a sub-100 nm CMOS process, and are tuned by a control voltage on the varactors'
back gate. Of three varactor sizes, the smallest (W/L = 0.5 µm / 0.26 µm) gave -106 dBc/Hz
at 1 MHz from 22 GHz, about 9 dB better than the largest (2 µm / 2 µm), at a 4.8% tuning
range against 11.1%. The gain came from the varactor's series resistance, whose gate and
back-gate parts have a minimum at W/L = sqrt(ρ\ :sub:`b` / 4ρ\ :sub:`g`) (the report's
equation 10).

This IP keeps that sizing rule and departs from the published design where its frequency,
its process and its use as a digitally controlled clock call for it.

=============================  ==============================  ==================================
Item                           Published design                This IP
=============================  ==============================  ==================================
Frequency                      about 22 GHz                    4.9 to 5.1 GHz at every corner
Process                        sub-100 nm CMOS                 SG13G2, 1.2 V core devices
Tank Q                         set by the varactor             set by the coil (Q 10)
Varactor                       continuous, back-gate control   two-state, sg13_lv_nmos rfmode=1
Varactor finger                0.5 µm / 0.26 µm                2.4 µm / 0.13 µm (optimum 18.5)
Band selection                 none (4.8% by the varactor)     7-bit cap_cmim coarse bank
Coil conductor                 plain and striped (Sec. 4-3)    plain, striped model tried
=============================  ==============================  ==================================

Lower frequency
---------------

The capacitor's Q is 1/(2πfCR\ :sub:`C`) (the report's equation 3), so at 5 GHz the same
varactor has about four times the Q it has at 22 GHz. The report gives Q\ :sub:`L` near 20
and Q\ :sub:`C` near 7 at 20 GHz, where the varactor limits the tank. At 5 GHz the order is
reversed. The W/L optimum therefore gains less here than in the published design, and it is
kept because it costs nothing: the finger is at the optimum, and the bank's loss stays small
against the coil's. The skin depth of the top metal is also larger at 5 GHz (about 1.2 µm in
aluminium), so the current fills most of the top metal's cross section, and the skin effect that the thesis
meets at millimetre waves (Ch. 4) weighs less here.

Coil-limited Q
--------------

The kit has no inductor model, and the specification sets the coil as a pi network with a
Q of 10. The tank Q is then 8.35 at tt, 5.86 at slow and 12.22 at fast (dco_noise bench,
extracted bank, CI run of commit f691f26; doc/dco.rst, Leeson budget), and the fine bank, the pair and the next stages together hold it near 50. The
Leeson budget rests on the coil, and the phase noise margin comes from the amplitude that
the tail current buys, not from the varactor. The striped-conductor coil of the thesis
(Ch. 4-3 and 4-4) and the report (Sec. 4(2), equations 11 to 17) is modelled as a second
coil and tried in the tank budget and the phase-noise bench (doc/dco.rst, Striped coil).

Two-state varactors
-------------------

A digital loop needs equal, monotonic steps and no analog control node, so every fine unit
is either inverted or depleted and the frequency follows the number of units on. The
published varactors are tuned continuously between 0 and 1.2 V on the back gate, where the
capacitance per volt and its noise sensitivity change along the curve. Each unit here sits
behind a series cap_cmim, which scales the change of its fingers down to 77 aF (schematic) a least
significant bit and keeps the gate near its bias (about a fifth of the swing reaches it).
The published design needs no series cap. The inverted channel, contacted at source and
drain, takes the place of the back gate in ρ\ :sub:`b`. The kit's own varactor
(sg13_hv_svaricap) is a thick-oxide device, while the thin-oxide sg13_lv_nmos with its RF
layout (rfmode=1) has the higher capacitance per area and the gate and channel resistances
of the report's equation 9.

cap_cmim coarse steps
---------------------

A 4.9 to 5.1 GHz range at every corner, with the process and temperature spread of the
tank, needs about 25% of tuning, far beyond what two-state varactors give with steps of
200 kHz or less. A 7-bit coarse bank of switched cap_cmim pairs sets the band, and the
varactors cover about 30 MHz within it. The thesis prefers MOM capacitors in processes of
130 nm and below for their density and the absence of a process option (Ch. 3-1). SG13G2
offers cap_cmim with a model in the kit, and the coarse bank uses it, so that every
capacitor of the tank is a kit device with its own corners.
