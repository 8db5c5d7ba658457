# 5.0 GHz bang-bang PLL for SG13G2

This IP generates the 5.0 GHz transmit clock of a 10 Gb/s half-rate serializer on IHP SG13G2 at 1.2 V ±5%, from -40 to 105 °C. A StrongARM bang-bang detector compares the 156.25 MHz reference with the DCO divided by 32. A digital proportional-integral filter, clocked by the reference, steers an LC digitally controlled oscillator through a 7-bit coarse bank of cap_cmim pairs and an 8-bit fine bank of two-state MOS varactors. A two-stage CML buffer drives the serializer's differential clock input.

The fine varactor is the design's own technique. Every fine unit is built from one finger of sg13_lv_nmos (rfmode=1) sized at the series-resistance minimum Wv/Lv = sqrt(rho_b / 4 rho_g) of the high-Q varactor analysis in "A Study of Low-Phase Noise Voltage-Controlled Oscillators beyond Quasi-millimeter Wave" (Sec. 4(2)), with its gate and well resistance drawn out as explicit resistors in the tank netlist.

```
ref_in 156.25 MHz ─► refrx ─ ref ─┬──────────── buf ── ref_clk ─────────┐
                                  │                                    │
                              ┌───▼──┐ early   ┌───────────────────────▼──────┐
               div_clk ──────►│ bbpd ├────────►│ logic (ref_clk)              │
                  │           └──────┘         │ PI filter on decision pairs, │
                  ├─ buf ── div_count ────────►│ sigma-delta, gears, counter, │
                  │                            │ band search, calibration,    │
                  │                            │ lock detector, registers     │
                  ▲                            └───┬───────────┬──────────────┘
                  │                          coarse[6:0]   fine_t[14:0], fine_b[3:0]
                  │                            ┌───▼───────────▼───┐      ┌──────┐
                  │                            │ tank: coil,       │◄─────┤ bias │
                  │                            │ dco_core, bank    │      └──────┘
                  │                            └─────────┬─────────┘
                  │                               5 GHz  ├──► cml_buf ──► clk_p, clk_n (50 fF each)
                  │                                      ▼
                  └── div8 ◄── tspc_div2 ◄── cml2cmos ◄── cml_div2
                 156.25 MHz    1.25 GHz      2.5 GHz      (AC-coupled)
```

## Results

Every figure below is from one whole CI run (`bash .ci/run` on a fresh clone of commit 0724f6c with HOME empty and CI=true: `signoff run signoff/bank.toml` and `signoff run signoff/pll.toml`), unless the row names another run. Both configurations ended SIGNOFF PASS. The bank is drawn, and every bench that holds it simulates its extraction (Magic's capacitance, fingers joined, doc/dco.rst); every other block is its schematic. Limits are the specification's. Model rows come from the model bench, whose block runs are made at the same corner in the same run, the flow rows from the logic routed by the stock OpenROAD flow, and every other row is transistors. Open items stand in `signoff/pending`, and the datasheet (doc/datasheet.rst) holds the pins, registers and operating conditions.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| DCO lowest frequency (tuning_low) | at most 4.9 GHz | 4.562 | 4.307 | 4.831 | dco, extracted bank |
| DCO highest frequency (tuning_high) | at least 5.1 GHz | 5.420 | 5.183 | 5.633 | dco, extracted bank |
| Least band overlap (band_overlap) | at least 30% | 74.76 | 74.4 | 74.75 | dco, extracted bank |
| Largest fine step (fine_step) | at most 200 kHz | 120.7 | 144.3 | 101.3 | dco, extracted bank |
| Largest fine capacitance step of the bank alone (bank_fine_step, signoff/bank.toml) | at most 131 aF | 75.76 | 81.85 | 68.72 | bank, AC point a code, extracted bank |
| Start-up ratio, core over the rest of the tank at 4.9 GHz with the start current (startup_ratio, own row) | at least 2 | 2.574 | 2.220 | 3.043 | startup, AC runs about the operating point |
| Start-up ratio on the start band, coarse 16 (printed) | | 2.988 | 2.317 | 3.856 | startup |
| Largest tank device voltage, through the start and settled (device_voltage, own row) | at most 1.5 V | 1.280 | 1.217 | 1.419 | dco, start from a 0.2 mA kick with the boost and the amplitude detector, itail at the reset trim |
| Start from the kick to 90% of the amplitude on the bands for 4.9 and 5.1 GHz and on the start band (printed) | | 1.98, 1.80, 1.67 ns | 1.88, 1.68, 1.74 ns | 2.21, 2.02, 1.70 ns | dco |
| DCO differential amplitude (printed) | | 0.855 V | 0.739 V | 1.056 V | dco |
| DCO phase noise at 1 MHz (phase_noise) | at most -106 dBc/Hz | -114.52 | -112.53 | -115.49 | dco_noise, estimate from the ISF and .noise, extracted bank |
| Leeson estimate at 1 MHz, F = 3 (printed) | | -120.11 | -116.32 | -124.78 | dco_noise, tail 8.58, 9.89 and 7.69 mA at the reset trim |
| Detector static phase error (pd_offset) | at most 6 ps | 3.16 | 5.01 | 2.44 | bbpd, 20 samples, driven through refrx and div8, first decision at the SR latch, time step paced near the decisive edges |
| Detector decision sign, div 20 ps late and early (bbpd_decision_sign, own row) | 0 errors | 0 | 0 | 0 | bbpd_sign |
| Jitter budget with the decision noise measured at the corner (decision_noise_jitter, own row) | at most 2.0 ps | 0.370 | 0.385 | 0.385 | decision_noise, refrx, div8 and detector at the corner, DCO at its limits |
| Output duty cycle (duty_cycle) | 47 to 53% | 49.52 to 50.48 | 49.44 to 50.63 | 49.55 to 50.42 | duty, 20 samples |
| Divider ratio (divide_ratio, own row) | 32 | 32 | 32 | 32 | divider |
| div8 illegal starts of 16 (div8_self_correcting, own row) | 0 | 0 | 0 | 0 | div8_states |
| Loop bandwidth in tracking gear (loop_bandwidth) | 1.4 to 2.6 MHz | 1.90 | 1.91 | 1.87 | model, two-lag calibration on the logic's reset values |
| Integrated jitter, 10 kHz to 78 MHz (jitter, stretch 1.6) | at most 2.0 ps | 0.200 | 0.267 | 0.165 | model, from device noise |
| Lock from reset (lock_time) | at most 10 µs | 7.91 | 8.23 | 7.14 | model, the logic's RTL from reset, worst of 32 starting phases and tunings, with the bias's start beyond BIAS_WAIT added |
| Bias block's start from its enable to 1% (printed) | BIAS_WAIT 0.5 µs | 0.763 µs | 0.879 µs | 0.598 µs | model, bias block and DCO supply (listed, bias_start_slower_than_bias_wait) |
| Closed loop phase error, last 32 cycles (lock_typical) | at most 15 ps | 7.38 | | | loop, whole transistor loop |
| Closed loop phase error at every corner (lock_corners) | at most 15 ps | 7.38 | 6.80 (settling run) | 6.75 (settling run) | loop: whole transistor loop at tt, settling run at slow and fast |
| Model against transistors on a phase step (model_agreement) | at most 20% | 8.72 | 4.65 (against the settling run) | 6.78 (against the settling run) | loop |
| Settled mean error at the detector pins (printed) | | -2.28 ps | -2.82 ps (settling run) | -2.83 ps (settling run) | loop |
| Ten reference cycles on transistors from lock (printed) | 32, both signs | | 32 in every cycle, +4241 and -3865 kHz | 32 in every cycle, +3473 and -3215 kHz | loop, whole transistor loop |
| Supply power in closed loop (power) | at most 50 mW | 24.36 | | | loop, analog blocks and kit buffers |
| Calibrated tracking Kp after cal_settled, 8 seeds (printed) | within ±10% of its mean (architecture) | 39.31 to 44.44, 6.47% | 45.63 to 51.38, 6.08% | 36.00 to 40.63, 6.36% | model, every block end after the flag |
| Logic bench failures and cases (logic_bench, logic_cases) | 0, at least 3 | 0 of 46 | | | logic, RTL in Icarus around the phase-domain model |
| Locked part whose die then moves over the temperature range, failed cases (temperature_drift_lock, own row) | 0 | 0 of 7 | | | temperature_lock, RTL around the phase-domain model with the transistors' drift at held codes |
| Band moves from 27 and from -40 to 105 °C, longest loss of lock (printed) | | 1 and 3, 4.15 µs (4 moves from 105 to -40 °C) | 1 and 2, 3.95 µs | 4 and 7, 4.15 µs | temperature_lock, model; drift from the temperature bench (transistors, extracted bank, `make temperature` on commit 7bdd3af) |
| Worst setup slack, slow and fast Liberty, 5% derate (flow_setup) | at least 0 ns | 0.192 (slow; +0.734 at fast) | | | flow, routed logic |
| Worst hold slack (flow_hold) | at least 0 ns | 0.061 (fast; 0.186 at slow) | | | flow, routed logic |
| Routing and antenna violations (flow_violations) | 0 | 0 | | | flow, routed logic |
| Derate read back from the timing (flow_derate) | at least 5% | 5.00 | | | flow, routed logic |
| Logic power at typical in TRACK (logic_power, own row) | at most 3 mW | 2.91 | | | flow, routed logic with the activity of a gate-level run of its synthesised netlist |
| Logic cells, flip-flops, cell area and die (printed) | 0.12 mm² of cells (architecture) | 11 879 cells, 1241 flip-flops, **156 334 µm²**, die 693.9 µm square | | | flow, routed logic, listed (logic_area) |
| Logic power by OpenSTA's default activity (printed) | | 12.85 mW | | | flow, 0.10 toggles a cycle on every input, propagated |
| Power of the IP at typical, loop and logic (printed) | | 27.27 mW | | | loop bench 24.36 mW plus the flow bench's 2.91 mW |

The drawn bank (layout/bank.py, 668.6 µm by 73.0 µm) passes `signoff run signoff/bank.toml` in the same CI run: the kit's KLayout DRC finds nothing (its Mn.e check, blind to two wide lines side by side, is stood in for by tests/test_bank_layout.py, open list bank_wide_space), Magic and netgen match its 150 devices and 33 ports, and the row bank_fine_step holds at every corner. The bank bench now takes each fine code's capacitance from one 5 GHz AC point about the code's own operating point, which agreed with the former 256 transients within 0.08 aF on the largest step at every corner (doc/dco.rst). The product coil applies the temperature coefficient of TopMetal2 to the DC part of its resistance only, with the skin-effect part following the square root of resistivity, which moved the phase noise at fast from -111.30 to -114.10 dBc/Hz.

The transistor loop at tt is every analog block as a kit netlist, with the logic's RTL in Icarus and kit buffers between them. The reference enters through the IP's own receiver (refrx), and the logic clock and the frequency counter take their own buffers off both detector pins. The bench measures the DCO in the whole loop with the logic held in reset, sets the coarse and fine presets for 5.000 GHz by secant steps, places the reference 100 ps ahead of the divider and runs an acquire gear (Ki 1/64 LSB, 10 updates) and a faster tracking gear than the product's, both register settings of the product (doc/loop.rst). At slow and fast the specification's two runs take its place: the settling run with the behavioural DCO and divider fitted at the corner, with refrx, div8's output stage, the detector and the logic real, run for 104 reference cycles after release, and ten reference cycles on the whole transistor loop started in lock. At fast any XSPICE instance in a transistor deck brought the time step down to about 0.15 ps, so no transistor run holds one: the open-loop runs hold the codes with constant sources, and the closed runs reach the logic, run once in Icarus, through ngspice's shared library, with external code sources stepped at each interpolated reference edge (doc/loop.rst, Coupling to the logic). Every transistor run solves on KLU, and the whole loop at tt loads the kit's devices on two threads, which took it from about 3 to about 5 reference cycles a minute. The settling run's divider counts the behavioural tank's zero crossings interpolated between time points, so its phase is read to 0.008 ps where the former bridge read it in steps of one time step. `make loop CORNER=tt` prints each stage and, in the closed runs, every reference cycle with its phase error while it runs.

The count of the ten transistor cycles places each divider edge among the DCO edges with its fraction, because at slow the divider's delay is two DCO periods and its edges fall on DCO edges (doc/failures.rst, Ten-cycle count on a DCO edge). It counted 32 in every period at slow and fast in the CI run.

The lock detector now takes four clean windows and the last full 104-cycle count of the frequency counter within ±4 counts of the target, and two full counts in a row more than two bands off send the sequencer back to the band search with a status bit (search_again). The calibration's reset values are the model's (lags 6 and 2, target -7/128, blocks of 2^14, tracking Kp 40 at exponent 0), and the model bench reads them from the RTL, so its loop_bandwidth and lock_time are those of a part that leaves reset with no register written. With the tracking gain starting at its calibrated value, the acquire ramp ends at the first stage whose Kp is no larger, and lock from reset takes 7.14 to 8.23 µs in the model bench's sweep (CI run of commit 0724f6c, with the bias block's start beyond BIAS_WAIT added), with no run leaving ±15 ps after its flag. The calibration flags settings it cannot use (cal_guard) and its own settling (cal_settled). After the fourth turn of its walk in sixteenths the step halves in stages of 8, 16 and 32 blocks down to a 256th of the gain, which averages the weak verdict of each block much as a running mean would, and cal_settled is set at the end of that descent, about 7 ms after lock at tt. The settled gain then stays within 8.33% of its mean at tt, 6.91% at slow and 7.37% at fast over 8 seeds of 1.8 million cycles, within the architecture's ±10%, against 10.1% and 13.2% with a fixed 128th from the fourth turn.

The routed logic meets setup at slow and fast with the 5% derate (+0.192 ns at slow in the CI run of commit 0724f6c), because the PI filter takes its Kp and Ki steps into registers of their own on the pair's middle edge and adds from registers alone, bit for bit with its reference copy, its step gate compares the gains' mantissas and exponents rather than the shifted steps, the calibration's clamps compare the step with the room to each bound, and the ΣΔ adds the dither to the low 10 bits of the fraction alone. The band search forms every product on one serial unit, one bit a cycle (494 cycles from start to done against 465 in the band search's match testbench, run by hand), the register block stores only its fields behind a clock gate each, and the calibration, loop core, counter and lock detector hold their idle registers behind clock gates. The logic went from 20 794 cells, 1487 flip-flops and 0.255 mm² of cells to 11 879 cells, 1241 flip-flops and 0.156 mm², which still misses the architecture's 0.12 mm² (listed, logic_area), and from 7.63 to 2.91 mW in TRACK (CI run of commit edaf203) against the project's own row of 3 mW. The last 0.32 mW came from the dither LFSR, which moves four states every fourth edge behind a gate, the watchdog's quiet count and handshake on gates, the PI filter's registers without the hold multiplexers that their gates made redundant (one select toggled on every edge in front of 48 bits), and clock trees with 200 µm between buffers and no dummy loads. The other cells and flow buffers (0.89 mW in the CI run of commit edaf203), the loop core (0.65 mW) and the clock trees (0.52 mW) draw most of it (doc/logic.rst, Power).

The detector bench searches from probes 10 ps either side of the pins' own skew and reads each first decision from the operating point at the SR latch 2.5 ns after the pins, in runs that end at 6.4 ns with the time step paced near 5 ps only around the deciding edges. A sample takes 8 runs at tt and 10 at slow and fast against the former 11 runs to 10.7 ns, about 30 CPU-seconds against 80, and the nominal offset stayed within 0.15 ps of the former search (doc/detector.rst). A bench of one transient a sample (bbpd_step, outside the rows) measures the detector in operation, one decision a reference cycle: it reads -2.24, -2.53 and -1.72 ps, 1.5 to 3.2 ps from the first-decision figures, because the latch's tail node does not return to its operating point between decisions. The detector's nominal offset at slow devices, 1.14 V and -40 °C is 9.58 ps. Its cause is the latch's sampling delay, which follows the latch's headroom and grows most at slow and cold against the fixed delay on the div path that cancels it at the three corners. A latch that races the ref and div edges brought the nominal offset there to -0.28 ps, but its mismatch spread reached 7.91 ps, so it was not kept (doc/failures.rst, four attempts; listed).

The logic (rtl/) holds the sequencer, the reference watchdog, the two-edge Gray frequency counter with the Johnson pick, the count-and-compute band search that presets the fine integrator, the pull-in, acquire and tracking gears, the sign-sign loop-gain calibration with its guards and settled flag, the lock detector on run length and frequency count, clock gates on the blocks idle in TRACK, and the 8-bit register block (doc/logic.rst). The counter now takes the tspc level through a tap of five kit buffers whose delay follows the state pins' (12, 18 and 9 ps later than their mean at tt, slow and fast), and the logic bench's johnson_wrap case runs at each corner's measured delays: 4, 30 and 2 of 400 windows read two counts off, against 39 at tt without the tap. At held codes the DCO falls by 0.69 to 0.98% from -40 to 105 °C (`make temperature` on commit 7bdd3af, transistors, extracted bank), more than the fine range of about 27 MHz, so a part that warms or cools after lock changes band. Lock then falls for about 4 µs while the coarse code moves one band and the loop acquires again. The count of band moves starts again after each lock, and only a third move with no lock between them ends in FAIL (doc/logic.rst, Temperature after lock). When the reference stops for 8 div_clk periods the watchdog clears lock without a reference edge and the DCO holds its codes. On the reference's return ref_lost is set and the loop acquires again from the held codes, or repeats the band search if the loss came during it (cases reference_stop_locked, reference_stop_search_0.3us and _1us, with lock low 64 ns after the last edge and lock again 2.73 µs after the return). A search cut short by a disable now returns to idle (case search_cut_short). The logic bench closes the loop around the phase-domain model in Icarus and runs 46 cases, with a reset test on every output and a Yosys synthesis with no latch, and a case that fails under a key of the open list is printed as a listed miss. The model bench (doc/model.rst) fits the DCO, divider and detector at the corner, sizes each noise source from .noise and the dco_noise bench, and runs the Python phase-domain loop for bandwidth and jitter and the logic's own RTL for lock time.

Six planted faults, each a patch applied to a copy by signoff, are checked in every run: div8's self-correcting term taken from the wrong stage (div8_self_correcting), the counter's Johnson pick inverted (logic_bench), the lock qualifier ignoring the frequency count (logic_bench, caught by the case preset_far_below_short_runs), the detector's output buffer on the wrong latch node (bbpd_decision_sign, a three-cycle detector run that replaced the model bench as its catch) and the StrongARM's input gates swapped (decision_noise_jitter, a row of the model's budget on the decision noise measured at the corner) in signoff/pll.toml, and the one-LSB fine unit's gate via stack starting a level too high in layout/bank.py (lvs) in signoff/bank.toml. In the CI run of commit 0724f6c the five faults of signoff/pll.toml and the one of signoff/bank.toml were caught. The CI run of commit d5c97e5 had failed on lock_ignores_count, which no case caught once the DCO started on coarse 16 (doc/failures.rst, Fault no longer caught after the start band).

`make crossings` runs each block's shortest bench once at the crossings of the ranges, outside CI (doc/crossings.rst). Every row those benches carry was met there except the detector's nominal offset at slow devices and cold (listed). `make drift` runs the DCO with the bias block and the loop's loads for 400 ns at tt (0.08 fine LSB of drift after 60 ns, doc/dco.rst).

## Release

One run of `signoff run signoff/pll.toml --release` on commit 23acd18 (the circuits and logic of the CI run of commit 4211167, with the model bench's stage-noise runs in folders of their own) ended SIGNOFF FAIL: 15 of the 23 specification items passed, and the three planted faults of signoff/pll.toml were caught. `signoff run signoff/bank.toml --release` on the same commit ended SIGNOFF PASS (DRC clean, LVS matched, the extraction checked, bank_fine_step met at every corner, the layout fault caught). The items that stopped the release, and where each stands in the CI run of this revision:

| Item | In the release run | In the CI run of commit 0724f6c |
|---|---|---|
| loop_bandwidth | 2.91 MHz at fast, missed | 1.90, 1.91 and 1.87 MHz at tt, slow and fast, on the logic's reset values, met |
| lock_time | 10.58 µs at tt and 11.39 µs at slow, missed | 7.91, 8.23 and 7.14 µs at tt, slow and fast, met |
| lock_corners | not measured at fast: every transistor run of the loop there falls to time steps below 0.2 ps | 7.38, 6.80 and 6.75 ps, met |
| model_agreement | not measured at fast, for the same reason | 8.72, 4.65 and 6.78%, met |
| flow_setup | no flow bench yet | +0.192 ns at slow and +0.734 ns at fast, met |
| flow_hold, flow_violations, flow_derate | no flow bench yet | hold 0.061 ns, no violation, derate 5.00%, met |
| logic_power (own row) | no row yet | 2.91 mW, met |

Every other row and part that is not yet met stands in signoff/pending with its reason, and a release waits for them too. No row of the specification or of the project's own is missed in the CI run of commit 0724f6c. The open items are the logic's area, the loop's settled mean error, the detector at slow devices and cold, the bias block's start against BIAS_WAIT, the drawn DCO core, the CI time, and the tool row on the bank's wide-line space (bank_wide_space).

## Commands

The project needs the tools of the machine it was built on: ngspice 45 with its XSPICE code models, the Icarus shim for d_cosim and its shared library (/usr/local/lib/libngspice.so), Icarus Verilog, OpenVAF, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's place and route), Magic and netgen (which signoff runs for the drawn bank), the IHP SG13G2 kit under `$PDK_ROOT` with its KLayout pcells, DRC deck and standard-cell Liberty, and `signoff`, the sign-off command that judges the specification's rows. The Python packages, gdstk and the klayout module among them, come from requirements.txt. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

Install the Python packages and run the closed transistor loop at typical:

```
python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt && make loop CORNER=tt
```

Run the tests as CI does (installs what it needs, builds the logic image, the Verilog-A model, the bank's GDS and its extraction, runs pytest, then `signoff run signoff/bank.toml` and `signoff run signoff/pll.toml` whole):

```
bash .ci/run
```

The whole CI run of commit 0724f6c (`git clone` beside the project's shared folder, `CI=true bash .ci/run` with HOME empty, on 8 cores, nothing else running) took 45 minutes of wall time. It ended SIGNOFF PASS for signoff/bank.toml and for signoff/pll.toml (28 of 28 specification items, the five planted faults caught), with 370 pytest tests passed and .ci/run exiting 0, and it made the figures that the README's and datasheet's tables quote. .ci/run prints the time of every bench at its end (tools/bench_cpu.py). In that run, in CPU-minutes a corner as printed by the command benches, or in minutes of each run's log (architecture's budget in brackets): the loop bench 36.1 at tt (30), 17.0 at slow and 20.4 at fast (15), the flow bench with its activity run 48.3 on four threads in 27.5 minutes of wall time (20), the model bench 14.8 to 15.3 (8), dco_noise 6.9 to 7.2 (5), the bbpd bench 11.7 to 13.4 minutes over its 20 samples (6), the dco bench 6.3 to 7.0 with its three start runs, decision_noise 2.3 to 2.7, the duty bench 2.6 to 3.2 (10), div8_states 2.0 to 2.3, divider 0.6 to 0.7, startup 0.2 to 0.3, the logic bench 2.7 minutes, the temperature lock bench 7.5 minutes on three threads (about 20 CPU-minutes in runs by hand), and the planted faults 15.0 minutes in all. The CI runs of commits d426264 and edaf203 took 47 and 53 minutes, and that of commit 5871ae9, without the temperature lock bench, 44 minutes. The run misses the specification's aim of 30 minutes, and the flow, model, detector, dco_noise and loop benches stay over the architecture's budgets, so CI time stays on the open list (ci_time).

Other targets: `make flow` (the logic through the stock OpenROAD flow, the flow bench), `make plots PLOT_RUN=build/signoff/pll` (the datasheet's plots from a whole run's folder), `make striped_coil` (the dco and dco_noise benches with the striped-conductor coil at every corner, outside CI), `make layout` (the bank's GDS from layout/bank.py), `make extract` (Magic's extraction through `signoff extract` and the fingers joined), `make layout-plot`, `make bank_bench` (the bank alone at `CORNER`), `make dco`, `make dco_noise`, `make model`, `make bbpd`, `make bbpd_step`, `make bbpd_sign`, `make duty`, `make divider`, `make div8_states` (one bench at `CORNER`, default tt), `make drift` (the 400 ns start-drift run at tt), `make crossings` (the crossings of the ranges) and `make temperature` (the DCO at held codes at -40, 27 and 105 °C at each corner, which gives the temperature lock bench its drift), all outside CI, `make temperature-lock` (the temperature lock bench), `make model-loop` and `make model-plot` (the behavioural loop), `make logic-sim`, `make logic-bench` and `make logic-synth` (logic testbenches, the logic bench, synthesis), `make tables` (gm/ID and delay tables from the kit's models).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the levels above them (tank, pll) |
| layout/ | the drawn bank (gdstk on the kit's pcells) and the finger merge of its extraction |
| bench/ | ngspice decks and Python command benches run by signoff |
| rtl/ | the loop logic in SystemVerilog |
| model/ | the behavioural loop: Verilog-A DCO, XSPICE divider and detector, logic through d_cosim |
| bbpll/ | measurement code used by the benches (raw-file reader, edges, phase, duty, the striped coil's working) and the transistor loop's coupling to the logic through ngspice's shared library |
| tools/ | table generator, plot scripts and the Python loop's calibration sweep on a model bench log |
| tables/ | gm/ID and delay tables, generated by tools/gmid_tables.py |
| tests/ | pytest tests, logic testbenches, cases/ (inputs the project writes) and fixtures/ (inputs from elsewhere) |
| signoff/ | the sign-off configurations (pll.toml, bank.toml for the drawn bank), the locked limits and the open list |
| flow/ | the logic's OpenROAD flow: its configuration, constraints, run script and per-corner timing report |
| mk/ | Makefile parts and the helper configurations of make crossings, make extract and make striped_coil |
| doc/ | the chapters on each block, the design review, the failure notes |

## Documents

- doc/datasheet.rst: the IP's pins, registers, operating conditions and results at every corner
- doc/dco.rst: tank, varactor sizing, the drawn bank and its extraction, Leeson budget, phase noise, the striped coil
- doc/change_note.rst: the departures from the published 22 GHz design and why
- doc/divider.rst, doc/detector.rst, doc/logic.rst, doc/model.rst, doc/loop.rst, doc/tables.rst
- doc/crossings.rst: each block's shortest bench at the crossings of the ranges
- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them
- doc/failures.rst: the design failures met on the way, with cause and fix
