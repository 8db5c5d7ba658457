Design failures
===============

Each entry is a failure met while the first loop was built, with its cause and the fix that was kept.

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

Logic
-----

No reset event in Icarus
   ``rst_n`` declared with an initial value of 0 produced no negative edge, so the asynchronous reset never acted and the outputs stayed unknown. The testbenches now start ``rst_n`` unknown and then drive it low.

Codes at mid-scale during reset
   The first logic reset its codes to coarse 64 and fine 128 and loaded the presets only after release, so the DCO ran on other codes while the loop bench measured it. The reset values became parameters, which the cosimulation wrapper sets to its presets.

Loop bench
----------

Kit cells wired backwards
   The kit's standard cells list their output first (``sg13g2_buf_2 X A VDD VSS``). The first loop deck wired the code buffers and the reference chain input first, so the bank pins drove the logic's bridges. The ports were swapped to the kit's order.

d_cosim bit order
   d_cosim maps the first node of each list to the most significant bit of the Verilog vector. The loop deck lists the inputs as early, rst_n, clk_ref and the outputs from track down to coarse0.

KLU with d_cosim
   ``.option klu`` on the whole-loop deck made ngspice end with a segmentation fault at the operating point. The loop runs with the default sparse solver.

Measurement code
----------------

Duty glitch guard that could never fail
   A check for one falling edge a period can never fail, because rising and falling crossings alternate. It was replaced by a check that every period lies within 20% of the median.

Raw files not kept
   ``*.raw`` is ignored by git, so the raw-reader tests generate their files with ngspice from ``tests/cases/raw_cases.sp`` at the start of the session.

Start current on a missing node
   The tank's start current is placed between the coil's inner nodes by hierarchical name. Given the path of the pll instance instead of the tank's (``xpll.xcoil.na`` for ``xpll.xtank.xcoil.na``), ngspice 45 made a segmentation fault while parsing rather than an error. The loop bench passes the tank's full instance path.
