Sizing tables
=============

The circuits are sized from tables that are simulated on the kit's own models. Every table
in ``tables/`` is produced by ``tools/gmid_tables.py`` in seven ngspice runs, at the
typical corner (``mos_tt``, ``res_typ``), 27 °C and a 1.2 V supply. The tables are
written as CSV files and must not be edited by hand.

gm/ID tables
------------

Each transistor table holds one device type at one drain voltage, for the three channel
lengths 0.13, 0.26 and 0.5 µm. The device is 5 µm wide in two fingers, with its source
tied to the bulk. The gate voltage is stepped by 5 mV, and at each step an ac probe at
10 MHz gives gm, gds and the total gate and drain capacitances, overlap and junction
parts included. The rows are interpolated onto gm/ID from 3 to 25 V⁻¹ in steps of 0.5.
Voltages and currents of the PMOS tables are magnitudes.

============================  ==========================================
File                          Device and drain voltage
============================  ==========================================
``gmid_nmos_vds0p6.csv``      sg13_lv_nmos, VDS = 0.6 V
``gmid_nmos_vds0p3.csv``      sg13_lv_nmos, VDS = 0.3 V (tails, switches)
``gmid_pmos_vds0p6.csv``      sg13_lv_pmos, \|VDS\| = 0.6 V
``gmid_pmos_vds0p3.csv``      sg13_lv_pmos, \|VDS\| = 0.3 V
============================  ==========================================

==================  ===========================================================
Column              Content
==================  ===========================================================
``l_um``            drawn channel length (µm)
``gm_id_per_v``     gm/ID (1/V)
``vgs_v``           gate-source voltage (V)
``id_w_ua_per_um``  current density ID/W (µA/µm)
``ft_ghz``          transit frequency gm/(2π Cgg) (GHz)
``gm_gds``          intrinsic gain gm/gds
``cgg_ff_per_um``   total gate capacitance per width (fF/µm)
``cdd_ff_per_um``   total drain capacitance per width, junction included (fF/µm)
``vdsat_v``         saturation voltage reported by the PSP model (V)
==================  ===========================================================

A device is sized by choosing L and gm/ID, reading ID/W and dividing the bias current by
it. The drain capacitance is that of two fingers sharing one drain, which holds for any
even finger count. A single-finger device has 0.34 µm of drain diffusion instead of
0.19 µm, so its drain capacitance is higher than the table shows.

Delay tables
------------

``delay_inverter.csv`` holds the kit inverter ``sg13g2_inv_1`` and a minimum inverter
``inv_min`` (NMOS 0.15/0.13 µm, PMOS 0.3/0.13 µm). The cell under test is driven
through two fan-out-of-4 stages of the same cell, so that its input edge is realistic. It
is loaded either with four copies of itself (``fo4``) or with a capacitor given in fF.
Delays are taken at half the supply and edges between 20 and 80 %.

``delay_cml.csv`` holds one CML stage against its tail current. Each stage has kit rppd
loads sized for 0.4 V single-ended swing, 20 fF on each output and the next identical
stage as its load. The input pair is at L = 0.13 µm and gm/ID = 10, and the tail at
L = 0.26 µm and gm/ID = 8 from a 1:1 mirror, both sized from the gm/ID tables above. The
third of four stages is measured between the zero crossings of the differential input and
output. Each rppd is 2 µm wide for every milliampere of tail current and at least 1 µm
wide.

=================  ====================  =================
Figure             sg13g2_inv_1          inv_min
=================  ====================  =================
FO4 delay          78 ps                 64 ps
Delay into 20 fF   104 ps                221 ps
=================  ====================  =================

==============  ===========  ===========
Tail current    Delay        Edge 20-80
==============  ===========  ===========
0.5 mA          32 ps        72 ps
1 mA            25 ps        57 ps
2 mA            21 ps        49 ps
4 mA            20 ps        45 ps
==============  ===========  ===========

Above about 2 mA the stage delay is set by the next stage's input capacitance, which
grows with the current at a fixed gm/ID.

Regeneration
------------

The tables are regenerated from the repository root with ``make tables``, which runs::

    python3 tools/gmid_tables.py

``PDK_ROOT`` must point at the kit. The run takes about 45 s of ngspice CPU time on one
thread and prints the time it took. The first line of every file names this command.
The CSV files start with three comment lines, so they can be read with::

    numpy.genfromtxt(path, delimiter=",", names=True, skip_header=3, dtype=None, encoding=None)
