# 5.0 GHz bang-bang PLL for SG13G2

This IP generates the 5.0 GHz transmit clock of a 10 Gb/s half-rate serializer on IHP SG13G2 at 1.2 V ±5%, from -40 to 105 °C. A StrongARM bang-bang detector compares the 156.25 MHz reference with the DCO divided by 32. A digital proportional-integral filter, clocked by the reference, steers an LC digitally controlled oscillator through a 7-bit coarse bank of cap_cmim pairs and an 8-bit fine bank of two-state MOS varactors. A two-stage CML buffer drives the serializer's differential clock input.

The fine varactor is the design's own technique. Every fine unit is built from one finger of sg13_lv_nmos (rfmode=1) sized at the series-resistance minimum Wv/Lv = sqrt(rho_b / 4 rho_g) of the high-Q varactor analysis in "A Study of Low-Phase Noise Voltage-Controlled Oscillators beyond Quasi-millimeter Wave" (Sec. 4(2)), with its gate and well resistance drawn out as explicit resistors in the tank netlist.

```
ref_in 156.25 MHz ─► refrx ─ ref ─┬──────────── buf ── ref_clk ─────────┐
                                  │                                    │
                              ┌───▼──┐ early   ┌───────────────────────▼──────┐
               div_clk ──────►│ bbpd ├────────►│ logic (ref_clk)              │
                  │           └──────┘         │ PI filter on decision pairs, │
                  └─ buf ── div_count          │ sigma-delta, gears, presets  │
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

Every figure below is from one run of `signoff run signoff/pll.toml`, the whole CI run of this revision on the schematic (no block is drawn yet), except where a row names a hand run. Limits are the specification's. Mismatch rows give the worst of 20 fixed-seed samples.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| DCO lowest frequency (tuning_low) | at most 4.9 GHz | 4.563 | 4.300 | 4.834 | dco |
| DCO highest frequency (tuning_high) | at least 5.1 GHz | 5.457 | 5.235 | 5.711 | dco |
| Least band overlap (band_overlap) | at least 30% | 75.3 | 76.0 | 74.2 | dco |
| Largest fine step (fine_step) | at most 200 kHz | 121.1 | 156.3 | 101.6 | dco, schematic bank |
| Largest tank device voltage (device_voltage, own row) | at most 1.5 V | 1.354 | 1.190 | 1.386 | dco |
| DCO differential amplitude (printed) | | 1.084 V | 0.868 V | 1.059 V | dco |
| Detector static phase error (pd_offset) | at most 6 ps | 3.36 | 5.37 | 2.44 | bbpd, 20 samples, driven through refrx and div8 |
| Output duty cycle (duty_cycle) | 47 to 53% | 49.63 to 50.46 | 49.47 to 50.61 | 49.62 to 50.37 | duty, 20 samples |
| Divider ratio (divide_ratio, own row) | 32 | 32 | 32 | 32 | divider |
| div8 illegal starts of 16 (div8_self_correcting, own row) | 0 | 0 | 0 | 0 | div8_states |
| Closed loop phase error, last 32 cycles (lock_typical) | at most 15 ps | 11.46 | | | loop |
| Closed loop phase error at every corner (lock_corners) | at most 15 ps | 11.46 | **open**, 10.98 by a hand run of the whole loop | **open**, not run | loop |
| Settled mean error at the detector pins (printed) | | -8.38 ps, not settled | | | loop |
| Supply power in closed loop (power) | at most 50 mW | 26.87 | | | loop |
| Loop bench CPU time (printed cpu_min) | 30 min at tt in the architecture's CI budget | 38.6 min, over budget | 51.2 min (hand run, 6 runs sharing the cores) | | loop |

The transistor loop is every analog block as a kit netlist, with the logic in d_cosim and kit buffers between them. The reference enters through the IP's own receiver (refrx), whose output stage copies div8's, and the logic clock and the frequency counter take their own buffers off both detector pins. The loop bench measures the DCO in the whole loop from 20 to 30 ns with the logic held in reset, after the bank's bias has settled from the code step at start, sets the coarse and fine presets for 5.000 GHz by secant steps, places the reference 100 ps ahead of the divider and runs 72 reference cycles: acquire (16 LSB, Ki 1/8 LSB) for 16 updates, then a second gear (3 LSB, Ki 1/16 LSB). Both gears are register settings of the product. The row lock_typical is met at tt (doc/img/lock_tt.png, from the CI run, schematic). The run's mean error is not a settled figure, because the phase was still returning from an overshoot at the end of the run (failure notes, attempt 8), and its agreement with the detector bench stays listed (loop_mean_error).

The whole transistor loop takes 39 to 51 minutes of one core a corner, depending on how many runs share the cores, more than the 30 minutes a corner beyond which the specification lets two shorter runs take its place, so the loop bench runs it at tt only and fails at slow and fast, where the specification's two-run substitute is not built yet (lock_corners stays on the open list). `BBPLL_WHOLE_LOOP=1 make loop CORNER=slow` runs the whole loop there by hand: it gave 10.98 ps at slow on this revision.

The start drift of the first loop is repaired in the bank's bias. `make drift` runs the DCO with the bias block and the loop's loads for 400 ns at tt: it drifts by 17.6 kHz (0.15 fine LSB) after 60 ns (schematic, doc/dco.rst).

Rows of the model (loop_bandwidth, jitter, lock_time), phase noise, the model's agreement, the logic bench and the flow are not built yet, and stand in `signoff/pending` with every other open item. The behavioural loop (`make model-loop`, model) locks at tt from the same 100 ps step to 2.06 ps over the last 32 of 700 reference cycles with its own gains.

The divider bench at slow with 0.4 V differential at 5.45 GHz divides by 32 with 49.6% duty at div8's output, in 53 s of CPU.


## Commands

The project needs the tools of the machine it was built on: ngspice 45 with its XSPICE code models and the Icarus shim for d_cosim, Icarus Verilog, OpenVAF, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the specification's rows. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

Install the Python packages and run the closed transistor loop at typical:

```
python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt && make loop CORNER=tt
```

Run the tests as CI does (installs what it needs, builds the logic image and the Verilog-A model, runs pytest and `signoff run signoff/pll.toml` whole):

```
bash .ci/run
```

The whole CI run took 64 minutes on 8 cores, 59 of them in `signoff run`. The loop bench at tt is the critical path: it starts about 20 minutes into the run, after the mismatch samples of bbpd and duty, and takes 39 minutes. On a machine with 2 cores the benches queue, and the run would exceed CI's two hours. Both miss the architecture's CI budget: the specification aims at 30 minutes and the architecture budgets 30 CPU-minutes for the loop at tt and 6 for the bbpd bench a corner, which now takes about 55 with its 20 samples. This stands on the open list (ci_time).

Other targets: `make dco`, `make bbpd`, `make duty`, `make divider`, `make div8_states` (one bench at `CORNER`, default tt), `make drift` (the 400 ns start-drift run at tt, outside CI), `make model-loop` and `make model-plot` (the behavioural loop), `make logic-sim` (logic testbenches), `make tables` (gm/ID and delay tables from the kit's models).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the levels above them (tank, pll) |
| bench/ | ngspice decks and Python command benches run by signoff |
| rtl/ | the loop logic in SystemVerilog |
| model/ | the behavioural loop: Verilog-A DCO, XSPICE divider and detector, logic through d_cosim |
| bbpll/ | measurement code used by the benches (raw-file reader, edges, phase, duty) |
| tools/ | table generator and plot scripts |
| tables/ | gm/ID and delay tables, generated by tools/gmid_tables.py |
| tests/ | pytest tests, logic testbenches, cases/ (inputs the project writes) and fixtures/ (inputs from elsewhere) |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | the chapters on each block, the design review, the failure notes |

## Documents

- doc/dco.rst: tank, varactor sizing, Leeson budget and change note
- doc/divider.rst, doc/detector.rst, doc/logic.rst, doc/model.rst, doc/tables.rst
- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them
- doc/failures.rst: the design failures met on the way, with cause and fix
