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

Every figure below is from one whole CI run of this revision's code (commit f691f26, `bash .ci/run` on a fresh clone: `signoff run signoff/bank.toml` and `signoff run signoff/pll.toml`). The bank is drawn, and every bench that holds it simulates its extraction (Magic's capacitance, fingers joined, doc/dco.rst); every other block is its schematic. Limits are the specification's. Model rows come from the model bench, whose block runs are made at the same corner in the same run, the flow rows from the logic routed by the stock OpenROAD flow, and every other row is transistors. Misses and open items stand in `signoff/pending`, and the datasheet (doc/datasheet.rst) holds the same figures with the pins, registers and operating conditions.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| DCO lowest frequency (tuning_low) | at most 4.9 GHz | 4.561 | 4.303 | 4.832 | dco, extracted bank |
| DCO highest frequency (tuning_high) | at least 5.1 GHz | 5.420 | 5.179 | 5.628 | dco, extracted bank |
| Least band overlap (band_overlap) | at least 30% | 74.8 | 74.4 | 74.8 | dco, extracted bank |
| Largest fine step (fine_step) | at most 200 kHz | 120.5 | 145.6 | 100.4 | dco, extracted bank |
| Largest fine capacitance step of the bank alone (bank_fine_step, signoff/bank.toml) | at most 131 aF | 75.8 | 81.8 | 68.8 | bank, extracted bank |
| Largest tank device voltage (device_voltage, own row) | at most 1.5 V | 1.231 | 1.162 | 1.415 | dco, itail at the reset trim |
| DCO differential amplitude (printed) | | 0.855 V | 0.718 V | 1.088 V | dco |
| DCO phase noise at 1 MHz (phase_noise) | at most -106 dBc/Hz | -114.32 | -111.99 | -111.30 | dco_noise, estimate from the ISF and .noise, extracted bank |
| Leeson estimate at 1 MHz, F = 3 (printed) | | -120.22 | -115.97 | -125.17 | dco_noise |
| Detector static phase error (pd_offset) | at most 6 ps | 3.21 | 4.90 | 2.28 | bbpd, 20 samples, driven through refrx and div8 |
| Output duty cycle (duty_cycle) | 47 to 53% | 49.62 to 50.29 | 49.48 to 50.40 | 49.61 to 50.30 | duty, 20 samples |
| Divider ratio (divide_ratio, own row) | 32 | 32 | 32 | 32 | divider |
| div8 illegal starts of 16 (div8_self_correcting, own row) | 0 | 0 | 0 | 0 | div8_states |
| Loop bandwidth in tracking gear (loop_bandwidth) | 1.4 to 2.6 MHz | 1.96 | 1.74 | 1.87 | model, two-lag calibration |
| Integrated jitter, 10 kHz to 78 MHz (jitter, stretch 1.6) | at most 2.0 ps | 0.203 | 0.270 | 0.210 | model, from device noise |
| Lock from reset (lock_time) | at most 10 µs | 8.90 | 9.92 | 8.90 | model, worst of 32 starting phases and tunings |
| Closed loop phase error, last 32 cycles (lock_typical) | at most 15 ps | 8.18 | | | loop, whole transistor loop |
| Closed loop phase error at every corner (lock_corners) | at most 15 ps | 8.18 | 10.42 (settling run) | **not run** | loop: whole transistor loop at tt, settling run at slow |
| Model against transistors on a phase step (model_agreement) | at most 20% | 8.92 | 9.67 (against the settling run) | **not run** | loop |
| Settled mean error at the detector pins (printed) | | -2.80 ps (last 32 cycles -8.18 to +5.94 ps) | -2.97 ps (settling run, -10.42 to +2.85 ps) | | loop |
| Supply power in closed loop (power) | at most 50 mW | 23.82 | | | loop, analog blocks and kit buffers |
| Logic bench failures and cases (logic_bench, logic_cases) | 0, at least 3 | 0 of 20 | | | logic, RTL in Icarus around the phase-domain model |
| Worst setup slack, slow and fast Liberty, 5% derate (flow_setup) | at least 0 ns | **-9.36, missed** (slow; -0.28 at fast) | | | flow, routed logic |
| Worst hold slack (flow_hold) | at least 0 ns | 0.056 (fast; 0.207 at slow) | | | flow, routed logic |
| Routing and antenna violations (flow_violations) | 0 | 0 | | | flow, routed logic |
| Derate read back from the timing (flow_derate) | at least 5% | 5.00 | | | flow, routed logic |
| Logic power at typical (printed) | | 32.4 mW | | | flow, OpenSTA, 0.10 toggles a cycle on every input |

The drawn bank (layout/bank.py, 668.6 µm by 73.0 µm) passes `signoff run signoff/bank.toml` in the same CI run: the kit's KLayout DRC finds nothing, Magic and netgen match its 150 devices and 33 ports, and the row bank_fine_step holds at every corner. The loop bandwidth at fast and the lock time at tt and slow, which missed with the extracted bank, are met: the calibration now works on the difference of the decision correlations at lags 6 and 2, which the DCO's flicker moves far less than a single lag, and the lock detector no longer sends a converging tracking gear back to ACQUIRE (doc/model.rst, doc/logic.rst, doc/failures.rst). The lock time at slow keeps 0.08 µs of margin. A review of the lock detector's change found that its three lock windows (the plan has four) can flag lock while a forced tracking hand-over still drifts, and the new exit rule can make such a hand-over lock late; the model bench's sweep from reset did not meet either, and both stand on the open list with the review's other findings (doc/design_review.rst). The routed logic misses setup on the band search's multiplier and the PI filter's adders, and its power of 32.4 mW brings the IP's total at tt to 56.2 mW against the 50 mW of the architecture's budget (both listed).

The transistor loop at tt is every analog block as a kit netlist, with the logic's RTL in Icarus coupled to it through ngspice's shared library and kit buffers between them. The reference enters through the IP's own receiver (refrx), and the logic clock and the frequency counter take their own buffers off both detector pins. The bench measures the DCO in the whole loop with the logic held in reset, sets the coarse and fine presets for 5.000 GHz by secant steps, places the reference 100 ps ahead of the divider and runs an acquire gear (Ki 1/64 LSB, 10 updates) and a faster tracking gear than the product's, both register settings of the product (doc/loop.rst). At slow the specification's two runs take its place: the settling run with the behavioural DCO and divider fitted at the corner, with refrx, div8's output stage, the detector and the logic real, and ten reference cycles on the whole transistor loop started in lock, which counted 32 DCO cycles a reference cycle and moved the DCO by +4154 and -3990 kHz after div late and early. At fast any XSPICE instance in a transistor deck brought the time step down to about 0.15 ps, so no transistor run holds one: the open-loop runs hold the codes with constant sources, and the closed runs step the logic at each interpolated reference edge from Python (doc/loop.rst, Coupling to the logic). With it the bench ran at every corner on commit 51a3e2f (extracted bank): lock_corners gave 7.89 ps at tt, 8.26 ps at slow and 17.24 ps at fast, where the settling run's 72 cycles end before the second gear has taken up the step (listed), and model_agreement 8.49, 2.15 and 4.20%. `make loop CORNER=tt` prints each stage and, in the closed runs, every reference cycle with its phase error while it runs.

The logic (rtl/) holds the sequencer, the two-edge Gray frequency counter with the Johnson pick, the count-and-compute band search that presets the fine integrator, the pull-in, acquire and tracking gears, the sign-sign loop-gain calibration, the run-length lock detector and the 8-bit register block (doc/logic.rst). Its bench closes the loop around the phase-domain model in Icarus and runs 20 cases, among them lock from reset on each corner's fitted DCO, a range that cannot reach 5.0 GHz, calibration from a gain four times too high and too low, loss of lock and re-lock, and the reference phase swept through the Johnson wrap, with a reset test on every output and a Yosys synthesis with no latch. The model bench (doc/model.rst) fits the DCO, divider and detector at the corner, sizes each noise source from .noise and the dco_noise bench, and runs the Python phase-domain loop for bandwidth and jitter and the logic's own RTL for lock time.

Four planted faults, each a patch applied to a copy by signoff, were caught in the same run: div8's self-correcting term taken from the wrong stage (div8_self_correcting), the counter's Johnson pick inverted (logic_bench) and the detector's output buffer on the wrong latch node (jitter, through the model) in signoff/pll.toml, and the one-LSB fine unit's gate via stack starting a level too high in layout/bank.py (lvs) in signoff/bank.toml.

`make crossings` runs each block's shortest bench once at the crossings of the ranges, outside CI (doc/crossings.rst). Every row those benches carry was met there except the detector's nominal offset at slow devices and cold (10.21 ps, listed). A latch that races the two edges brought that to -0.28 ps but spread to 7.91 ps over ten mismatch samples there, so it was not kept (doc/failures.rst). `make drift` runs the DCO with the bias block and the loop's loads for 400 ns at tt (0.08 fine LSB of drift after 60 ns, doc/dco.rst).

## Release

One run of `signoff run signoff/pll.toml --release` on commit 23acd18 (the circuits and logic of the CI run of commit 4211167, with the model bench's stage-noise runs in folders of their own) ended SIGNOFF FAIL: 15 of the 23 specification items passed, and the three planted faults of signoff/pll.toml were caught. `signoff run signoff/bank.toml --release` on the same commit ended SIGNOFF PASS (DRC clean, LVS matched, the extraction checked, bank_fine_step met at every corner, the layout fault caught). The items that stopped the release, and where each stands in the CI run of this revision:

| Item | In the release run | In the CI run of this revision |
|---|---|---|
| loop_bandwidth | 2.91 MHz at fast, missed | 1.96, 1.74 and 1.87 MHz at tt, slow and fast, met |
| lock_time | 10.58 µs at tt and 11.39 µs at slow, missed | 8.90, 9.92 and 8.90 µs, met |
| lock_corners | not measured at fast: every transistor run of the loop there falls to time steps below 0.2 ps | unchanged, listed |
| model_agreement | not measured at fast, for the same reason | unchanged, listed |
| flow_setup | no flow bench yet | -9.36 ns at slow and -0.28 ns at fast, missed, listed with five attempts |
| flow_hold, flow_violations, flow_derate | no flow bench yet | hold 0.056 ns, no violation, derate 5.00%, met |

Every other row and part that is not yet met stands in signoff/pending with its reason, and a release waits for them too. The row with three or more recorded attempts that still misses is flow_setup (five attempts, doc/failures.rst, Logic flow; the two RTL attempts, -0.70 and -1.34 ns at slow, are not kept because they lengthen the band search past the lock-time margin at slow), and it is not yet shown out of reach, because the multiplications can overlap the counting windows. lock_time, with three attempts that missed, is met by the fourth and fifth (doc/failures.rst, Lock time), with 0.08 µs to spare at slow.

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

The whole CI run of this revision's code (commit f691f26, a fresh clone with HOME empty) passed in 105 minutes on 8 cores: SIGNOFF PASS for signoff/bank.toml and SIGNOFF OPEN for signoff/pll.toml, with every failure on the open list, the three planted faults of signoff/pll.toml and the one of signoff/bank.toml caught, and 210 pytest tests passed. The install, build and pytest took about 3 minutes and signoff/bank.toml about 14, most of it in the bank bench (256 transients a corner). In signoff/pll.toml the benches took 66 minutes and the planted faults 25 more, because the detector fault reruns the model bench at every corner. With the machine full, the loop bench at tt took 42.7 CPU-minutes (30.4 in the release run on 23acd18, against the architecture's 30), the loop bench at slow 21.5 (15), the model bench 14 to 15 a corner (8), and the flow bench 73.3 CPU-minutes on 2 threads, 39.8 minutes of wall time (8). This misses the specification's aim of 30 minutes and stands on the open list (ci_time), and the bbpd bench, about 55 CPU-minutes a corner with its 20 samples, is the largest share.

Other targets: `make flow` (the logic through the stock OpenROAD flow, the flow bench), `make plots PLOT_RUN=build/signoff/pll` (the datasheet's plots from a whole run's folder), `make striped_coil` (the dco and dco_noise benches with the striped-conductor coil at every corner, outside CI), `make layout` (the bank's GDS from layout/bank.py), `make extract` (Magic's extraction through `signoff extract` and the fingers joined), `make layout-plot`, `make bank_bench` (the bank alone at `CORNER`), `make dco`, `make dco_noise`, `make model`, `make bbpd`, `make bbpd_step`, `make bbpd_sign`, `make duty`, `make divider`, `make div8_states` (one bench at `CORNER`, default tt), `make drift` (the 400 ns start-drift run at tt) and `make crossings` (the crossings of the ranges), both outside CI, `make model-loop` and `make model-plot` (the behavioural loop), `make logic-sim`, `make logic-bench` and `make logic-synth` (logic testbenches, the logic bench, synthesis), `make tables` (gm/ID and delay tables from the kit's models).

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
