import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from bbpll import spice
from bench import dco
from bbpll.edges import crossings, frequency, phase_errors, largest_abs
from bbpll.raw import read_raw
from model import behavioural
from model import run_model

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/pll_logic_cosim.sv", "rtl/pll_reset_sync.sv", "rtl/pll_lfsr.sv", "rtl/pll_gear.sv",
       "rtl/pll_pi_filter.sv", "rtl/pll_sigma_delta.sv", "rtl/pll_logic.sv"]

F_TARGET = 5.0e9
T_REF = 32 / F_TARGET
# about 50 steps a DCO cycle, but no divisor of 200 ps, which lets an oscillator lock to the time grid
TMAX = 3.9e-12
INITIAL_ERROR = 100e-12
REF_EDGE = 40e-12

# timeline, counted in reference cycles where it can be
# The logic's codes step from 0 to the presets just after start, and the bank's bias nodes take
# about 20 ns to settle from that step, so the DCO is measured after them.
DIV_RESET = 1e-9
MEASURE_START = 20e-9
MEASURE_STOP = 28e-9
RELEASE_CYCLES = 2.5
EARLIEST_EDGE = 0.2e-9
RUN_CYCLES = 58
SETTLING_RUN_CYCLES = 72
WHOLE_LOOP_CORNERS = ("tt",)
# At fast every transistor run of the loop's netlist falls to steps below 0.2 ps about 7 ns
# after start, so that its runs would overrun the bench's limit. The bench fails there at once
# until the cause is found (Design failures, Transistor runs at fast).
STALLED_CORNERS = ("fast",)
SETTLED_CYCLES = 32
SETTLE_BAND = 15e-12

# gains in the logic's format, m * 2^(e - 8) fine LSB per decision
# Acquire (16 LSB, Ki 1/64 LSB) hands over after 10 updates, about when the 100 ps step is
# pulled in, so its integrator moves by half an LSB at most. The second gear (3 LSB, Ki 1/16 LSB)
# keeps the limit cycle within about 4 update latencies of 1 ps a cycle. The product's tracking
# gain settles over microseconds, beyond a transistor run.
GAINS = dict(KP_ACQ_M=128, KP_ACQ_E=5, KI_ACQ_M=128, KI_ACQ_E=-5,
             KP_TRK_M=192, KP_TRK_E=2, KI_TRK_M=128, KI_TRK_E=-3, ACQ_UPDATES=10, DITHER=1)
ACQ_KP_LSB = 16

# ten cycles on transistors from lock: div late by the offset up to edge TEN_FLIP, early after it
# With the logic released between edges 2 and 3, the pair of decisions on edges 4 and 5 raises
# the code from edge 8 and the first pair after the flip lowers it from edge 10. The windows
# take one edge either side.
TEN_CYCLES = 10
TEN_OFFSET = 40e-12
TEN_FLIP = 6
TEN_UP = (7, 10)
TEN_DOWN = (10, 13)

# detector sweep: div moves across ref and back, in 1 ps steps near zero and 2 ps beyond 4 ps
DETECTOR_SKEWS = [-8e-12, -6e-12] + [k * 1e-12 for k in range(-4, 5)] + [6e-12, 8e-12]
DETECTOR_LEAD = 3

FINE_MID = 128
FINE_STEP_GUESS = 100e3
# band of 5.000 GHz at tt, and one coarse step as a share of the tank capacitance (7.1 MHz at 5 GHz)
COARSE_START = 57
COARSE_SHARE = 2 * 7.1e6 / 5.0e9
FINE_LIMITS = (40, 216)
CODE_BITS = ([("coarse%d" % i, i) for i in range(7)]
             + [("fine_t%d" % i, 7 + i) for i in range(15)]
             + [("fine_b%d" % i, 22 + i) for i in range(4)])

# divider chain and detector nodes, for the fit of the behavioural divider and the offset trace
PROBES = ["v(xpll.div2p)", "v(xpll.div2n)", "v(xpll.div2_cmos)", "v(xpll.div4)", "v(xpll.xpd.vref)",
          "v(xpll.xpd.outp)", "v(xpll.xpd.outn)", "v(xpll.xpd.div_d)", "v(xpll.xpd.clk)"]

# the model's resonator is retuned until it runs within this of 5.000 GHz at the presets
MODEL_TUNE_RUNS = 3
MODEL_TUNE_TOLERANCE = 20e3

# behavioural divider: adc bridge on the DCO, and the ramp into the copy of div8's output stage
T_DCO_BRIDGE = 1e-12


class LoopError(RuntimeError):
    pass


def compile_logic(workdir, coarse, integ, gains=None, tag="logic"):
    params = dict(gains or GAINS, PRESET_COARSE=coarse, PRESET_INTEG=integ)
    Path(workdir).mkdir(parents=True, exist_ok=True)
    vvp = Path(workdir) / ("%s_c%d_i%d.vvp" % (tag, coarse, integ))
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "pll_logic_cosim"]
    command += ["-Ppll_logic_cosim.%s=%d" % (k, v) for k, v in params.items()]
    command += [str(ROOT / f) for f in RTL]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise LoopError("iverilog failed:\n" + done.stdout)
    return vvp


def clock_source(name, node, vdd, starts):
    """Clock with a rising ramp starting at each time of starts, high for half a period."""
    points = ["0 0"]
    for start in starts:
        points += ["%.6e 0" % start, "%.6e %g" % (start + REF_EDGE, vdd),
                   "%.6e %g" % (start + T_REF / 2, vdd), "%.6e 0" % (start + T_REF / 2 + REF_EDGE)]
    return "%s %s 0 pwl(%s)" % (name, node, " ".join(points))


def reference_lines(vdd, starts, stop):
    return f"""* reference clock through a kit inverter chain (kit cells list their output first)
{clock_source("vref", "ref_source", vdd, starts)}
rref ref_source ref_pad 100
xref1 ref_b ref_pad vdd_stim 0 sg13g2_inv_2
xref2 ref_in ref_b vdd_stim 0 sg13g2_inv_4
"""


def logic_lines(vvp, vdd, release, code_nodes, buffered):
    """The logic in d_cosim, decisions in through adc bridges, codes out through dac bridges."""
    # d_cosim lists the most significant bit first
    digital_codes = " ".join("d_code%d" % i for i in reversed(range(28)))
    outputs = " ".join(code_nodes[i] for i in reversed(range(28)))
    lines = f"""* logic: decisions in through adc bridges, codes out through dac bridges
vrstn rst_n 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})
* one threshold, because an unknown state between two would reach Icarus as a second clock edge
aref [early rst_n ref_clk] [d_early d_rst_n d_ref] to_logic
.model to_logic adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12)
alogic [d_early d_rst_n d_ref] [{digital_codes}] logic
.model logic d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=20p)
acode [{digital_codes}] [{outputs}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
"""
    if buffered:
        lines += "\n".join("xcodebuf%d %s code%d vdd_logic 0 sg13g2_buf_2" % (bit, name, bit)
                           for name, bit in CODE_BITS) + "\n"
    return lines


def deck(corner, vvp, stop, ref_starts, release):
    """The whole loop: transistor blocks, the logic in d_cosim, kit buffers between them."""
    vdd = corner.vdd
    probes = " ".join(PROBES + ["v(%s)" % name for name, _ in CODE_BITS if name.startswith("fine")])
    code_nodes = ["code%d" % i for i in range(28)]
    return f"""* closed loop on transistors
.include {corner.header}
.include {corner.netlist}
.include {spice.stdcell_netlist()}
.include {ROOT}/spice/tank.sp
.include {ROOT}/spice/pll.sp

* supplies: the IP, the logic's output buffers, the reference stimulus
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_stim vdd_stim 0 {vdd}

{reference_lines(vdd, ref_starts, stop)}
* divider reset, stimulus only
vdivrst div_rst_source 0 pwl(0 {vdd} {DIV_RESET:.4e} {vdd} {DIV_RESET + 50e-12:.4e} 0)
xdivrst div_rst div_rst_source vdd_stim 0 sg13g2_buf_1

* the IP, detector trim at mid-code, itail trim at its reset code 00
xpll ref_in ref_clk early div_clk div_count div_rst st0 st1 st2 st3
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7
+ fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3
+ 0 0 0 vdd vdd 0 0
+ clk_p clk_n vdd 0 pll

* serializer clock input, and the clock pins of the logic and the frequency counter (estimates)
cload_p clk_p 0 50f
cload_n clk_n 0 50f
cload_ref_clk ref_clk 0 20f
cload_div_count div_count 0 20f

{logic_lines(vvp, vdd, release, code_nodes, True)}
* preset tank state, and a kick for the divider's latches, which a noiseless run can hold at their midpoint
{dco.start_lines("xpll.xtank")}.ic v(xpll.div2n)={0.8:.3f}

.option method=trap
.control
set num_threads=1
tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}
write loop.raw v(xpll.ref) v(div_clk) v(xpll.outp) v(xpll.outn) v(early) i(vdd) i(vdd_logic) {probes}
.endc
.end
"""


def pins_lines(div_drive):
    """refrx on ref, a second refrx as div8's output stage on div, the detector and the pin loads.

    refrx's output stage is a copy of div8's, with its loads, so the div pin sees div8's edge.
    """
    return f"""* detector pins as in pll: refrx on ref, div8's output stage (refrx's copy of it) on div
xrefrx ref_in ref vdd 0 refrx
rdiv {div_drive} div_pad 100
xdiv1 div_b div_pad vdd_stim 0 sg13g2_inv_2
xdiv2 div_in div_b vdd_stim 0 sg13g2_inv_4
cw_div_in div_in 0 10f
xdivout div_in div_clk vdd 0 refrx
xpd ref div_clk 0 0 0 vdd early vdd 0 bbpd
xref_buf ref_clk ref vdd 0 sg13g2_buf_2
xdiv_buf div_count div_clk vdd 0 sg13g2_buf_2
cw_ref_in ref_in 0 10f
cw_ref ref 0 10f
cw_div_clk div_clk 0 10f
cw_ref_clk ref_clk 0 20f
cw_div_count div_count 0 20f
cload_ref_clk ref_clk 0 20f
cload_div_count div_count 0 20f
"""


def settling_deck(corner, vvp, tank, t_div, stop, ref_starts, release):
    """Behavioural DCO and divider, with refrx, div8's output stage, the detector and the logic real."""
    vdd = corner.vdd
    code_nodes = [name for name, _ in sorted(CODE_BITS, key=lambda item: item[1])]
    return f"""* settling run: behavioural DCO and divider, detector pins on transistors
.include {corner.header}
.include {corner.netlist}
.include {spice.stdcell_netlist()}

vdd vdd 0 {vdd}
vdd_stim vdd_stim 0 {vdd}

{reference_lines(vdd, ref_starts, stop)}
* DCO, started by a coil current that is removed at t = 0
{behavioural.dco_lines("dco_fit", tank, code_nodes)}istart outn outp pwl(0 {dco.START_CURRENT} {dco.START_EDGE} 0)

* divide by 32 into div8's output stage, through the same drive as ref
{behavioural.divider_lines("outp", "outn", "div_drive", T_DCO_BRIDGE, t_div, vdd, REF_EDGE)}
{pins_lines("div_drive")}
{logic_lines(vvp, vdd, release, code_nodes + ["fine_sat", "track"], False)}
.option method=trap
.control
pre_osdi {behavioural_osdi()}
set num_threads=1
tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}
write loop.raw v(ref) v(div_clk) v(div_drive) v(outp) v(outn) v(early) v(xpd.vref)
.endc
.end
"""


def detector_deck(corner, ref_starts, div_starts, stop):
    vdd = corner.vdd
    return f"""* detector pins on a sweep of div across ref
.include {corner.header}
.include {corner.netlist}
.include {spice.stdcell_netlist()}

vdd vdd 0 {vdd}
vdd_stim vdd_stim 0 {vdd}

{reference_lines(vdd, ref_starts, stop)}
{clock_source("vdiv", "div_drive", vdd, div_starts)}
{pins_lines("div_drive")}
.option method=trap
.control
set num_threads=1
tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}
write loop.raw v(ref) v(div_clk) v(early) v(xpd.vref)
.endc
.end
"""


def behavioural_osdi():
    return run_model.build_osdi()


def run_deck(corner, workdir, name, coarse, integ, stop, ref_starts, release):
    vvp = compile_logic(workdir, coarse, integ)
    spice.run(deck(corner, vvp, stop, ref_starts, release), workdir, name)
    return read_raw(Path(workdir) / "loop.raw")


def periodic(first, stop):
    return list(first + T_REF * np.arange(int((stop - first) / T_REF) + 2))


def open_loop(corner, workdir, coarse, fine):
    """Logic held in reset, so the codes stay at the presets: the DCO as the loop will see it.

    fine carries 16 fractional bits. Returns the DCO frequency and amplitude, the divider's
    rising edges, the delay of the reference chain and the run's waveforms.
    """
    name = "open_c%d_f%d" % (coarse, fine)
    data = run_deck(corner, workdir, name, coarse, fine, MEASURE_STOP,
                    periodic(T_REF / 2, MEASURE_STOP), 2 * MEASURE_STOP)
    t = data["time"]
    swing = data["v(xpll.outp)"] - data["v(xpll.outn)"]
    f = frequency(t, swing, 0.0, MEASURE_START)
    late = t >= MEASURE_START
    amplitude = (np.max(swing[late]) - np.min(swing[late])) / 2
    div_edges = crossings(t, data["v(div_clk)"], corner.vdd / 2, "rise")
    ref_edges = crossings(t, data["v(xpll.ref)"], corner.vdd / 2, "rise")
    if len(ref_edges) < 1:
        raise LoopError("no reference edge in the open-loop run")
    chain = ref_edges[0] - (T_REF / 2 + REF_EDGE / 2)
    return dict(f=f, amplitude=amplitude, div_edges=div_edges, chain=chain, data=data)


def next_coarse(tried, last):
    """Coarse code for 5.000 GHz, with 1/f^2 linear in the code.

    The slope comes from the last two codes tried, or from the design's coarse step as a share
    of the tank capacitance after the first.
    """
    if len(tried) >= 2:
        (code_a, a), (code_b, b) = sorted(tried.items(), key=lambda item: abs(item[0] - last))[:2]
        slope = (b - a) / (code_b - code_a)
    else:
        slope = tried[last] * COARSE_SHARE
    code = int(round(last + (F_TARGET ** -2 - tried[last]) / slope))
    code = min(127, max(0, code))
    if code in tried:
        code = min(127, max(0, last + (-1 if F_TARGET ** -2 < tried[last] else 1)))
    return code


def choose_presets(corner, workdir, log):
    """Coarse band and fine code for 5.000 GHz from the DCO's own frequency at this corner.

    The logic holds the integer part of its fine preset through reset, so every open-loop
    run is at an integer code. A secant step through two codes sets the preset with its fraction.
    """
    coarse = COARSE_START
    tried = {}
    for _ in range(6):
        first = open_loop(corner, workdir, coarse, FINE_MID << 16)
        log.append("coarse %d fine %d: %.6f GHz" % (coarse, FINE_MID, first["f"] / 1e9))
        guess = FINE_MID + (F_TARGET - first["f"]) / FINE_STEP_GUESS
        if FINE_LIMITS[0] <= guess <= FINE_LIMITS[1]:
            break
        tried[coarse] = first["f"] ** -2
        coarse = next_coarse(tried, coarse)
    else:
        raise LoopError("no coarse band puts 5.000 GHz inside the fine range")

    # the second code at least 16 LSB away, so that the secant is not lost in the measurement
    second_code = int(round(guess))
    if abs(second_code - FINE_MID) < 16:
        second_code = FINE_MID + (16 if guess >= FINE_MID else -16)
    second = open_loop(corner, workdir, coarse, second_code << 16)
    slope = (second["f"] - first["f"]) / (second_code - FINE_MID)
    if slope <= 0:
        raise LoopError("fine code does not raise the frequency (%.3e Hz per LSB)" % slope)
    fine = second_code + (F_TARGET - second["f"]) / slope
    log.append("fine %d: %.6f GHz, secant step %.1f kHz" % (second_code, second["f"] / 1e9, slope / 1e3))
    log.append("fine preset %.3f, reference chain %.1f ps" % (fine, second["chain"] * 1e12))
    if not FINE_LIMITS[0] <= fine <= FINE_LIMITS[1]:
        raise LoopError("fine preset %.3f outside %s" % (fine, FINE_LIMITS))
    runs = [(FINE_MID, first), (second_code, second)]
    return coarse, int(round(fine * 65536)), slope, runs


def settle_cycle(errors, band):
    """Index of the first error after which every error stays within band."""
    outside = np.flatnonzero(np.abs(errors) > band)
    return int(outside[-1]) + 1 if len(outside) else 0


def step_start(div_edges, chain, error):
    """Source time of the first reference edge that meets the divider with the given error."""
    edges = div_edges[div_edges > MEASURE_START]
    if len(edges) < 1:
        raise LoopError("no divider edge in the open-loop run")
    start = (edges[0] - error - chain - REF_EDGE / 2) % T_REF
    # a cycle later where an offset of the first edge could reach back past zero
    return start + T_REF if start < EARLIEST_EDGE else start


def loop_errors(data, vdd, release, ref="v(xpll.ref)"):
    errors, ref_times = phase_errors(data["time"], data[ref], data["v(div_clk)"], vdd / 2)
    active = ref_times > release
    return errors[active], ref_times[active]


def write_table(path, title, ref_times, errors):
    with open(path, "w") as table:
        table.write("# %s, written by bench/loop.py\n" % title)
        table.write("cycle,time_ns,error_ps\n")
        for k, (tr, e) in enumerate(zip(ref_times, errors)):
            table.write("%d,%.4f,%.3f\n" % (k, tr * 1e9, e * 1e12))


def print_settled(run, errors):
    if len(errors) < SETTLED_CYCLES + 8:
        raise LoopError("only %d reference edges after release" % len(errors))
    last = errors[-SETTLED_CYCLES:]
    settle = settle_cycle(errors, SETTLE_BAND)
    print("# %s" % run)
    print("settle_cycle = %d" % settle)
    print("# %s" % run)
    print("phase_error_ps = %.3f" % abs(largest_abs(last) * 1e12))
    print("# %s" % run)
    print("mean_error_ps = %.3f" % (np.mean(last) * 1e12))
    if settle > len(errors) - SETTLED_CYCLES:
        print("# the %s settled %d cycles before its end, fewer than %d"
              % (run, len(errors) - settle, SETTLED_CYCLES))


def preset_edges(runs, integ, slope):
    """Divider edges of the last open-loop run, moved to the DCO frequency at the preset.

    The logic holds the integer part of the preset through reset, so the loop's DCO runs that
    much away from the last open-loop run until release, and its edges drift by some picoseconds.
    """
    code, last = runs[-1]
    f_preset = last["f"] + ((integ >> 16) - code) * slope
    return last["div_edges"] * last["f"] / f_preset


def whole_loop(corner, workdir, coarse, integ, runs, slope):
    """The closed loop on transistors from a 100 ps step. Returns errors and the raw data."""
    last = runs[-1][1]
    ref_delay = step_start(preset_edges(runs, integ, slope), last["chain"], INITIAL_ERROR)
    release = ref_delay + RELEASE_CYCLES * T_REF
    stop = ref_delay + (RUN_CYCLES + 3) * T_REF
    data = run_deck(corner, workdir, "closed", coarse, integ, stop, periodic(ref_delay, stop), release)
    errors, ref_times = loop_errors(data, corner.vdd, release)
    write_table(workdir / "lock.csv", "closed loop on transistors at %s" % corner.name, ref_times, errors)
    for k, (tr, e) in enumerate(zip(ref_times, errors)):
        print("# whole loop cycle %3d  t %8.3f ns  error %8.2f ps" % (k, tr * 1e9, e * 1e12))
    return errors, ref_times, data, release


def divider_delay(run, vdd):
    data = run["data"]
    t = data["time"]
    stages = [(data["v(xpll.outp)"] - data["v(xpll.outn)"], 0.0),
              (data["v(xpll.div2p)"] - data["v(xpll.div2n)"], 0.0),
              (data["v(xpll.div2_cmos)"], vdd / 2), (data["v(xpll.div4)"], vdd / 2),
              (data["v(div_clk)"], vdd / 2)]
    return behavioural.chain_delay(t, stages, MEASURE_START)


def settling_run(corner, workdir, coarse, integ, tank, runs, log):
    """The settling run of the two-run substitute, from the same 100 ps step and presets.

    A first run with the logic in reset measures the behavioural divider's delay against the
    transistor divider's and places the reference, as the open-loop runs do for the whole loop.
    """
    vdd = corner.vdd
    last = runs[-1][1]
    d_transistor = divider_delay(last, vdd)
    t_div = max(1e-12, d_transistor - last["chain"] - T_DCO_BRIDGE - REF_EDGE / 2)
    vvp = compile_logic(workdir, coarse, integ)
    starts = periodic(T_REF / 2, MEASURE_STOP)
    spice.run(settling_deck(corner, vvp, tank, t_div, MEASURE_STOP, starts, 2 * MEASURE_STOP),
              workdir, "settling_open")
    data = read_raw(workdir / "loop.raw")
    t = data["time"]
    swing = data["v(outp)"] - data["v(outn)"]
    dco_edges = crossings(t, swing, 0.0, "rise")
    div_edges = crossings(t, data["v(div_clk)"], vdd / 2, "rise")
    ref_edges = crossings(t, data["v(ref)"], vdd / 2, "rise")
    f_open = frequency(t, swing, 0.0, MEASURE_START)
    late = div_edges[div_edges > MEASURE_START]
    if len(late) < 1 or len(ref_edges) < 1:
        raise LoopError("no divider or reference edge in the settling run's open part")
    drive_edges = crossings(t, data["v(div_drive)"], vdd / 2, "rise")
    front = float(np.median([e - drive_edges[drive_edges < e][-1] for e in late]))
    d_model = T_DCO_BRIDGE + t_div + REF_EDGE / 2 + front
    # Where the transistor divider is faster than the drive of div8's output stage, the
    # behavioural divider takes one DCO cycle more, which gives the same phase at the pin.
    shift = d_transistor - d_model
    while t_div + shift < 1e-12:
        shift += 1 / F_TARGET
    t_div += shift
    chain = ref_edges[0] - (T_REF / 2 + REF_EDGE / 2)
    log.append("divider delay %.1f ps (transistors), %.1f ps (behavioural, first run), %.1f ps fitted"
               % (d_transistor * 1e12, d_model * 1e12, (d_model + shift) * 1e12))
    log.append("settling run DCO %.6f GHz with the logic in reset" % (f_open / 1e9))

    ref_delay = step_start(late + shift, chain, INITIAL_ERROR)
    release = ref_delay + RELEASE_CYCLES * T_REF
    stop = ref_delay + (SETTLING_RUN_CYCLES + 3) * T_REF
    spice.run(settling_deck(corner, vvp, tank, t_div, stop, periodic(ref_delay, stop), release),
              workdir, "settling")
    data = read_raw(workdir / "loop.raw")
    errors, ref_times = loop_errors(data, vdd, release, ref="v(ref)")
    write_table(workdir / "settling.csv", "settling run at %s" % corner.name, ref_times, errors)
    for k, (tr, e) in enumerate(zip(ref_times, errors)):
        print("# settling run cycle %3d  t %8.3f ns  error %8.2f ps" % (k, tr * 1e9, e * 1e12))
    return errors, ref_times, d_transistor


def cycle_counts(dco_edges, div_edges):
    """DCO rising edges in each divider period."""
    return [int(np.sum((dco_edges > a) & (dco_edges <= b))) for a, b in zip(div_edges[:-1], div_edges[1:])]


def cycle_frequencies(dco_edges, ref_edges):
    """DCO frequency in each reference cycle, from the DCO's rising edges inside it."""
    frequencies = []
    for a, b in zip(ref_edges[:-1], ref_edges[1:]):
        inside = dco_edges[(dco_edges > a) & (dco_edges <= b)]
        if len(inside) < 2:
            raise LoopError("%d DCO edges between reference edges at %.3f and %.3f ns"
                            % (len(inside), a * 1e9, b * 1e9))
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def correction(frequencies, up, down):
    """Largest rise of the DCO frequency in the cycles of up and largest fall in those of down.

    Both are taken against the mean of the cycles from the second to the one before up.
    """
    base = np.mean(frequencies[1:up[0]])
    return (float(np.max(frequencies[up[0]:up[1]]) - base),
            float(np.min(frequencies[down[0]:down[1]]) - base))


def ten_cycles(corner, workdir, coarse, integ, runs, slope):
    """Ten reference cycles on transistors from lock, div late and then early by TEN_OFFSET.

    Returns the DCO cycles counted in each divider period and whether the DCO frequency moved
    up after the late offset and down after the early one.
    """
    vdd = corner.vdd
    last = runs[-1][1]
    aligned = step_start(preset_edges(runs, integ, slope), last["chain"], 0.0)
    release = aligned + RELEASE_CYCLES * T_REF
    stop = aligned + (3 + TEN_CYCLES) * T_REF + 1.5e-9
    starts = [aligned + k * T_REF + (-TEN_OFFSET if k < TEN_FLIP else TEN_OFFSET)
              for k in range(4 + TEN_CYCLES)]
    data = run_deck(corner, workdir, "ten_cycles", coarse, integ, stop, starts, release)
    t = data["time"]
    swing = data["v(xpll.outp)"] - data["v(xpll.outn)"]
    dco_edges = crossings(t, swing, 0.0, "rise")
    div_edges = crossings(t, data["v(div_clk)"], vdd / 2, "rise")
    ref_edges = crossings(t, data["v(xpll.ref)"], vdd / 2, "rise")
    errors, _ = phase_errors(t, data["v(xpll.ref)"], data["v(div_clk)"], vdd / 2)

    window = div_edges[div_edges > release - T_REF / 2][:TEN_CYCLES + 1]
    if len(window) < TEN_CYCLES + 1 or len(ref_edges) < TEN_DOWN[1] + 1:
        raise LoopError("the ten-cycle run holds %d divider edges after release" % len(window))
    counts = cycle_counts(dco_edges, window)
    frequencies = cycle_frequencies(dco_edges, ref_edges[:TEN_DOWN[1] + 1])
    up, down = correction(frequencies, TEN_UP, TEN_DOWN)
    threshold = ACQ_KP_LSB * slope
    base = np.mean(frequencies[1:TEN_UP[0]])
    for k in range(1, TEN_DOWN[1]):
        print("# ten cycles: edge %2d  error %7.2f ps  DCO %+8.1f kHz"
              % (k, errors[k] * 1e12, (frequencies[k] - base) / 1e3))
    return counts, up, down, threshold


def detector_sweep(corner, workdir):
    """Offset of the detector on the loop's drive, read in sequence, with div stepping across ref.

    Returns the offset (positive when the loop settles with div late) and the difference of the
    rising and falling sweeps, which shows memory from one decision to the next.
    """
    vdd = corner.vdd
    skews = [0.0] * DETECTOR_LEAD + DETECTOR_SKEWS + DETECTOR_SKEWS[::-1]
    first = T_REF / 2
    stop = first + (len(skews) + 1.5) * T_REF
    ref_starts = [first + k * T_REF for k in range(len(skews) + 2)]
    div_starts = [first + k * T_REF + (skews[k] if k < len(skews) else 0.0) for k in range(len(skews) + 2)]
    spice.run(detector_deck(corner, ref_starts, div_starts, stop), workdir, "detector")
    data = read_raw(workdir / "loop.raw")
    t = data["time"]
    ref_edges = crossings(t, data["v(ref)"], vdd / 2, "rise")
    errors, _ = phase_errors(t, data["v(ref)"], data["v(div_clk)"], vdd / 2)
    # the decision on edge k is retimed by edge k + 1 and read half a cycle later
    early = np.interp(ref_edges[1:] + T_REF / 2, t, data["v(early)"]) > vdd / 2
    count = min(len(skews), len(early))
    return behavioural.sweep_offset(errors[DETECTOR_LEAD:count], early[DETECTOR_LEAD:count],
                                    len(DETECTOR_SKEWS))


def model_tune(corner, workdir, coarse, integ, tank, d_transistor, pd_offset, log):
    """Open runs of the behavioural loop at the presets, retuning its resonator to 5.000 GHz.

    Returns the tuned resonator, the model's settings and the error that its reference placement
    gave, so that the closed run can move the reference to any step.
    """
    settings = {"ref_delay": T_REF / 2, "pd_offset": -pd_offset, "t_reset": 0.0, "step_ps": 0.0,
                "pd_noise": 0.0, "seed": 1, "time_step": TMAX, "vdd": corner.vdd,
                "t_div": max(1e-12, d_transistor - run_model.T_CLK_BRIDGE), "first_edge": 4}
    settings["t_reset"] = settings["ref_delay"] + RELEASE_CYCLES * T_REF
    still = {k: (0 if k.endswith("_M") else v) for k, v in GAINS.items()}
    vvp = compile_logic(workdir, coarse, integ, still, "still")
    for attempt in range(MODEL_TUNE_RUNS):
        text = run_model.write_deck(tank, vvp, settings, 40, workdir)
        found, _ = run_model.simulate(text, workdir, "model_open%d" % attempt)
        f_model = found["dco_ghz"] * 1e9
        log.append("model open run %d: DCO %.6f GHz" % (attempt, f_model / 1e9))
        if abs(f_model - F_TARGET) < MODEL_TUNE_TOLERANCE or attempt == MODEL_TUNE_RUNS - 1:
            break
        tank = behavioural.retune(tank, f_model, F_TARGET)
    return tank, settings, found["initial_error_ps"] * 1e-12


def model_closed(workdir, coarse, integ, tank, settings, placed, step, cycles):
    """The behavioural loop on the same step, presets and gears. Returns its errors from release."""
    settings = dict(settings, ref_delay=settings["ref_delay"] + placed - step)
    settings["t_reset"] = settings["ref_delay"] + RELEASE_CYCLES * T_REF
    vvp = compile_logic(workdir, coarse, integ)
    text = run_model.write_deck(tank, vvp, settings, cycles + 4, workdir)
    run_model.simulate(text, workdir, "model_closed")
    errors = behavioural.read_model_errors(workdir / "lock_tt.txt")
    return errors[3:]


def main():
    corner = spice.Corner()
    if corner.name in STALLED_CORNERS:
        raise LoopError("transistor runs of the loop stall at %s (time step below 0.2 ps), "
                        "not run" % corner.name)
    whole = corner.name in WHOLE_LOOP_CORNERS
    workdir = corner.dir / "loop"
    log = []
    coarse, integ, slope, runs = choose_presets(corner, workdir, log)
    for line in log:
        print("# " + line)
    print("preset_coarse = %d" % coarse)
    print("preset_fine = %.4f" % (integ / 65536))
    print("fine_step_khz_loop = %.2f" % (slope / 1e3))

    # behavioural DCO fitted to the two open-loop runs
    (code_a, run_a), (code_b, run_b) = runs
    tank = behavioural.fit_tank(coarse, (code_a, run_a["f"]), (code_b, run_b["f"]),
                                corner.params.get("coil_l", 1.0), run_b["amplitude"])
    d_transistor = divider_delay(run_b, corner.vdd)
    offset, hysteresis = detector_sweep(corner, workdir)
    print("# detector sweep on refrx and div8's output stage, transistors")
    print("sweep_offset_ps = %.3f" % (offset * 1e12))
    print("# detector sweep on refrx and div8's output stage, transistors")
    print("sweep_hysteresis_ps = %.3f" % (hysteresis * 1e12))

    log = []
    tank, settings, placed = model_tune(corner, workdir, coarse, integ, tank, d_transistor, offset, log)
    if whole:
        errors, ref_times, data, release = whole_loop(corner, workdir, coarse, integ, runs, slope)
        name = "whole transistor loop"
        print_settled(name, errors)
        t = data["time"]
        window = (t >= ref_times[-SETTLED_CYCLES]) & (t <= ref_times[-1])
        current = -(data["i(vdd)"] + data["i(vdd_logic)"])
        power = corner.vdd * np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
        print("# whole transistor loop")
        print("power_mw = %.3f" % (power * 1e3))
    else:
        errors, ref_times, _ = settling_run(corner, workdir, coarse, integ, tank, runs, log)
        name = "settling run, behavioural DCO and divider, detector pins and logic real"
        print_settled(name, errors)
        counts, up, down, threshold = ten_cycles(corner, workdir, coarse, integ, runs, slope)
        odd = [c for c in counts if c != 32]
        print("# ten cycles on transistors from lock")
        print("count_per_ref = %d" % (odd[0] if odd else 32))
        print("# ten cycles on transistors from lock, DCO moved after div late and after div early")
        print("correction_up_khz = %.1f" % (up / 1e3))
        print("correction_down_khz = %.1f" % (down / 1e3))
        sign_ok = up > threshold and down < -threshold
        print("# ten cycles on transistors from lock")
        print("correction_sign_ok = %d" % sign_ok)

    model_errors = model_closed(workdir, coarse, integ, tank, settings, placed, errors[0], len(errors))
    for line in log:
        print("# " + line)
    for k, (a, b) in enumerate(zip(errors, model_errors)):
        print("# step response cycle %3d  %s %8.2f ps  model %8.2f ps" % (k, "loop", a * 1e12, b * 1e12))
    print("# model against the %s" % name)
    print("step_error_pct = %.2f" % behavioural.step_error(errors, model_errors, errors[0]))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_min = %.2f" % ((cpu.ru_utime + cpu.ru_stime) / 60))
    if not whole and (odd or not sign_ok):
        raise LoopError("the ten-cycle run shows %s" % ("a count of %d" % odd[0] if odd else
                                                        "a correction of the wrong sign"))


if __name__ == "__main__":
    try:
        main()
    except (LoopError, spice.SimulationError, behavioural.FitError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
