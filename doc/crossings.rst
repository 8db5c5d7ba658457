Crossings of the ranges
=======================

The specification's corners pair slow devices with low supply and heat, and fast devices
with high supply and cold, with the passives (rppd, rhigh, cap_cmim and the coil) at the
matching corner. The ranges also allow the crossings below, and each block's shortest
bench is run once at each of them, outside CI, by ``make crossings``. That target runs
``signoff sim mk/crossings.toml dco divider div8_states bbpd duty bias --samples 0
-j 2`` at the four crossings. The configuration holds the cells, spice options and
benches of the sign-off configuration, its three corners and the crossings, and every
figure below is from that run, on the schematics, without mismatch samples. The bias
bench printed only the reset code's currents in that run.

=====================  =======  =======  ======  ================  ======  ======
Crossing               Devices  vdd (V)  T (°C)  res, cap, hbt     coil_l  coil_r
=====================  =======  =======  ======  ================  ======  ======
slow_cold              ss       1.14     -40     bcs               0.97    0.9
fast_hot               ff       1.14     105     wcs               1.03    1.1
fast_passives_wcs      ff       1.26     -40     wcs               1.03    0.9
slow_passives_bcs      ss       1.14     105     bcs               0.97    1.1
=====================  =======  =======  ======  ================  ======  ======

The coil's resistance follows the temperature of each crossing on top of coil_r. The bias
block runs at its reset trim (code 00) in every bench that holds it.

These runs were made before the bias block's core and mirrors were lengthened for the DCO's
phase noise, which moved the reset itail by +3.7% at slow and -4.3% at fast. The crossings
have not been run again since.

Results
-------

Every row of the specification that these benches carry was met at every crossing in that
run, except pd_offset at slow_cold, where the detector's nominal offset was 10.21 ps against
6 ps (9.58 ps with the bbpd bench of commit 0c5755a). That case stays open
(bbpd_offset_slow_cold), and the attempts at a detector that meets it are under "Detector
attempts" below.

**dco** (rows tuning_low, tuning_high, band_overlap, fine_step, device_voltage)

======================  =========  ========  =================  =================  =============
Figure                  slow_cold  fast_hot  fast_passives_wcs  slow_passives_bcs  specification
======================  =========  ========  =================  =================  =============
f_min_ghz               4.855      4.274     4.337              4.796              4.9 or less
f_max_ghz               5.770      5.196     5.243              5.731              5.1 or more
overlap_pct             73.2       76.1      77.1               72.5               30 or more
fine_step_khz           101.2      156.2     149.9              104.3              200 or less
amplitude_v             0.822      0.782     1.023              0.694
vdev_max_v              1.319      1.157     1.317              1.186              1.5
model_error_khz         -42.9      61.0      10.9               -19.4
cpu_s                   122        120       104                98
======================  =========  ========  =================  =================  =============

The tuning range is closest to its limits at slow_cold, where the lowest band reaches
4.855 GHz (45 MHz inside), and at fast_hot, where the highest reaches 5.196 GHz. Every
tank and bank deck at slow_cold converged without a singular-matrix warning, and the
bench stops on any such warning.

The dco bench now starts every tank from a small kick and also prints the start on the
bands for 4.9 and 5.1 GHz. Its runs at slow_cold and fast_hot with the kick (``signoff sim
mk/crossings.toml dco --corner CORNER --samples 0``, this branch before merge, schematics
with the amplitude detector driving the start boost) gave start_ns 2.467 and 2.140 and
vdev_max_v 1.307 and 1.212, and the start figures of both corners are listed in the
document "DCO tank", section Start-up. In the same runs f_min_ghz was 4.891 at slow_cold,
9 MHz inside its row, and f_max_ghz 5.259 at fast_hot. The table above is from an earlier
revision, as stated at the top of this document, and was not run again.

**divider** (row divide_ratio) and **div8_states** (row div8_self_correcting)

======================  =========  ========  =================  =================  =============
Figure                  slow_cold  fast_hot  fast_passives_wcs  slow_passives_bcs  specification
======================  =========  ========  =================  =================  =============
div_ratio               32.000     32.000    32.000             32.000             31.95 to 32.05
power_mw                3.00       3.69      4.20               3.15
duty_pct                49.76      49.84     49.88              -50.26
illegal_starts          0          0         0                  0                  0
======================  =========  ========  =================  =================  =============

The divider bench's duty_pct carries no row. At slow_passives_bcs its second falling edge
came before its second rising edge, so the printed figure is the duty of the low phase
with the sign reversed. The output itself divides by 32 there.

**bbpd** (row pd_offset, nominal only) and **duty** (row duty_cycle, nominal only)

======================  =========  ========  =================  =================  =============
Figure                  slow_cold  fast_hot  fast_passives_wcs  slow_passives_bcs  specification
======================  =========  ========  =================  =================  =============
offset_signed_ps        10.21      -3.21     -0.52              0.99
offset_ps               10.21      3.21      0.52               0.99               6 or less
ref_rise_ps             34.8       29.6      22.3               40.1
div_rise_ps             32.0       26.8      20.1               36.8
duty_pct                50.04      50.04     50.06              50.05              47 to 53
swing (V)               0.307      0.518     0.366              0.437
======================  =========  ========  =================  =================  =============

**bias** (no row)

======================  =========  ========  =================  =================
Figure                  slow_cold  fast_hot  fast_passives_wcs  slow_passives_bcs
======================  =========  ========  =================  =================
itail_ua                361        499       298                598
ibias_div_ua            211        295       174                355
ibias_c2c_ua            84         118       70                 141
ibias_buf_ua            244        342       206                338
vbias_v                 0.782      0.837     0.654              0.936
======================  =========  ========  =================  =================

The tail current spans 6.0 to 12.0 mA over the crossings, against 8.0 to 9.5 mA at the
three corners. The pair still starts at the lowest (fast_passives_wcs), where the cold
coil keeps the tank's parallel resistance high.

Detector attempts
-----------------

A detector whose latch races the ref and div edges against each other was run at the
crossings on the schematics (document "Design failures", section "Offset at slow devices and
cold"). Its last attempt (commit 3dad532) gave the figures below with the bbpd bench, from
``signoff sim mk/crossings.toml bbpd --corner CROSSING`` with ``--samples 0`` and with
``--samples 10`` (seeds 1 to 10). It was not kept, because the mismatch samples reach 7.91 ps at
slow_cold and 7.12 ps at slow (six samples). fast_hot was not run with mismatch. The kept
detector gives -4.46 ps at fast_hot without mismatch (bbpd bench, this branch).

======================  =========  ========  =============
Figure                  slow_cold  fast_hot  specification
======================  =========  ========  =============
offset_signed_ps        -0.28      +0.07
offset_ps, 10 samples   7.91                 6 or less
mean, 10 samples        -0.22
sd, 10 samples          4.21
ref_rise_ps             34.7       29.5
div_rise_ps             34.7       29.3
cpu_s, nominal          275        237
======================  =========  ========  =============
