# 5.0 GHz bang-bang PLL for SG13G2

This IP generates the 5.0 GHz transmit clock of a 10 Gb/s half-rate serializer on IHP SG13G2 at 1.2 V ±5%, from -40 to 105 °C. A StrongARM bang-bang detector compares the 156.25 MHz reference with the DCO divided by 32. A digital proportional-integral filter, clocked by the reference, steers an LC digitally controlled oscillator through a 7-bit coarse bank of cap_cmim pairs and an 8-bit fine bank of two-state MOS varactors. A two-stage CML buffer drives the serializer's differential clock input.

The fine varactor is the design's own technique. Every fine unit is built from one finger of sg13_lv_nmos (rfmode=1) sized at the series-resistance minimum Wv/Lv = sqrt(rho_b / 4 rho_g) of the high-Q varactor analysis in "A Study of Low-Phase Noise Voltage-Controlled Oscillators beyond Quasi-millimeter Wave" (Sec. 4(2)), with its gate and well resistance drawn out as explicit resistors in the tank netlist.

```
ref_clk 156.25 MHz ──┬───────────────────────────────────────┐
                     │                                       │
                 ┌───▼──┐ early   ┌──────────────────────────▼──┐
       div_clk ─►│ bbpd ├────────►│ logic (clk_ref)             │
                 └──────┘         │ PI filter on decision pairs, │
                    ▲             │ sigma-delta, gears, presets  │
                    │             └───┬───────────┬──────────────┘
                    │           coarse[6:0]   fine_t[14:0], fine_b[3:0]
                    │             ┌───▼───────────▼───┐      ┌──────┐
                    │             │ tank: coil,       │◄─────┤ bias │
                    │             │ dco_core, bank    │      └──────┘
                    │             └─────────┬─────────┘
                    │                5 GHz  ├──► cml_buf ──► clk_p, clk_n (50 fF each)
                    │                       ▼
                    └── div8 ◄── tspc_div2 ◄── cml2cmos ◄── cml_div2
                      156.25 MHz  1.25 GHz     2.5 GHz       (AC-coupled)
```

## Results

Every figure below is from one run of `signoff run signoff/pll.toml`, the whole CI run of this revision on the schematic (no block is drawn yet). Limits are the specification's. Mismatch rows give the worst of 20 fixed-seed samples.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| DCO lowest frequency (tuning_low) | at most 4.9 GHz | 4.563 | 4.299 | 4.834 | dco |
| DCO highest frequency (tuning_high) | at least 5.1 GHz | 5.450 | 5.231 | 5.701 | dco |
| Least band overlap (band_overlap) | at least 30% | 75.6 | 76.5 | 75.1 | dco |
| Largest fine step (fine_step) | at most 200 kHz | 120.4 | 155.7 | 101.5 | dco, schematic bank |
| Largest tank device voltage (device_voltage, own row) | at most 1.5 V | 1.374 | 1.194 | 1.417 | dco |
| DCO differential amplitude (printed) | | 1.095 V | 0.885 V | 1.064 V | dco |
| Detector static phase error (pd_offset) | at most 6 ps | 4.45 | **6.95, open** | 2.89 | bbpd, 20 samples |
| Output duty cycle (duty_cycle) | 47 to 53% | 49.62 to 50.45 | 49.48 to 50.61 | 49.61 to 50.37 | duty, 20 samples |
| Divider ratio (divide_ratio, own row) | 32 | 32 | 32 | 32 | divider |
| div8 illegal starts of 16 (div8_self_correcting, own row) | 0 | 0 | 0 | 0 | div8_states |
| Closed loop phase error, last 32 cycles (lock_typical) | at most 15 ps | **37.8, open** | | | loop |
| Closed loop phase error at every corner (lock_corners) | at most 15 ps | **37.8, open** | **128.9, open** | **no figure, open** (over the 60-minute limit) | loop |
| Supply power in closed loop (power) | at most 50 mW | 26.2 | | | loop |
| Loop bench CPU time a corner | 20 min budgeted | 35.0 min | 34.0 min | over 56 min, stopped | loop |

The transistor loop is every analog block as a kit netlist, with the logic in d_cosim and kit buffers between them. The loop bench measures the DCO in the whole loop with the logic held in reset, sets the coarse and fine presets for 5.000 GHz by secant steps, places the reference 100 ps ahead of the divider and runs 72 reference cycles, acquire then a second gear. It pulls the 100 ps step in, but it settles about 25 ps off in the 50% crossings at the detector and misses the 15 ps row, so lock on transistors is not yet signed off at any corner. The causes, the four attempts and the plot of the run at tt (doc/img/lock_tt.png, schematic) are in the failure notes. Each corner takes more than the 20 minutes of one core budgeted for it, so the row at every corner will need the two-run substitute of the specification.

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

The whole CI run took 67 minutes on 8 cores, 66 of them in `signoff run`, where the loop bench at fast is the critical path and stops at its 60-minute limit. On a machine with 2 cores the benches queue, and the run would exceed CI's two hours.

Other targets: `make dco`, `make bbpd`, `make duty`, `make divider`, `make div8_states` (one bench at `CORNER`, default tt), `make model-loop` and `make model-plot` (the behavioural loop), `make logic-sim` (logic testbenches), `make tables` (gm/ID and delay tables from the kit's models).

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
