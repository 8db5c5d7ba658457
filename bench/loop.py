import resource
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
from pathlib import Path

import numpy as np

from bbpll import cosim, spice
from bench import dco
from bbpll.edges import crossing_resolution, crossings, frequency, phase_errors, largest_abs
from bbpll.raw import read_raw
from model import behavioural
from model import run_model

ROOT = Path(__file__).resolve().parents[1]
STEP_TOP = "logic_step_tb"
RTL = ["bench/logic_step_tb.sv", "rtl/pll_logic_cosim.sv", "rtl/pll_reset_sync.sv", "rtl/pll_lfsr.sv", "rtl/pll_gear.sv",
       "rtl/pll_pi_filter.sv", "rtl/pll_sigma_delta.sv", "rtl/pll_logic.sv", "rtl/pll_clock_gate.sv"]

F_TARGET = 5.0e9
T_REF = 32 / F_TARGET
# about 50 steps a DCO cycle, but no divisor of 200 ps, which lets an oscillator lock to the time grid
TMAX = 3.9e-12
INITIAL_ERROR = 100e-12
# The whole transistor loop at tt is the longest run of CI, and ngspice loads its devices on two
# threads in about 70% of the wall time for about a third more CPU time. Other runs keep one.
WHOLE_LOOP_THREADS = 2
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
# at fast the acquire gear pulls in about 72 of the 100 ps, and the second gear takes until about cycle 56
SETTLING_RUN_CYCLES = 104
WHOLE_LOOP_CORNERS = ("tt",)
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
CODE_SOURCES = {"vcode%d" % bit: bit for _, bit in CODE_BITS}

# The transistor tank starts from the dco bench's kick and is settled well before MEASURE_START,
# which the bank's bias sets. The behavioural resonator, fitted to the settled tank, starts
# near its amplitude as before.
MODEL_START_CURRENT = 56e-3

# divider chain and detector nodes, for the fit of the behavioural divider and the offset trace
PROBES = ["v(xpll.div2p)", "v(xpll.div2n)", "v(xpll.div2_cmos)", "v(xpll.div4)", "v(xpll.xpd.vref)",
          "v(xpll.xpd.outp)", "v(xpll.xpd.outn)", "v(xpll.xpd.div_d)", "v(xpll.xpd.clk)"]

# the model's resonator is retuned until it runs within this of 5.000 GHz at the presets
MODEL_TUNE_RUNS = 3
MODEL_TUNE_TOLERANCE = 20e3

# behavioural divider, counted by the coupling on the tank's interpolated rising zero crossings
# Its delay must exceed two time steps, because a crossing is known only at the next accepted point.
DIV_DELAY_MIN = 10e-12


class LoopError(RuntimeError):
    pass


def compile_logic(workdir, coarse, integ, gains=None, tag="logic", top="pll_logic_cosim"):
    """The logic with its presets and gears, in d_cosim's wrapper or in the stepping testbench."""
    params = dict(gains or GAINS, PRESET_COARSE=coarse, PRESET_INTEG=integ)
    Path(workdir).mkdir(parents=True, exist_ok=True)
    vvp = Path(workdir) / ("%s_%s_c%d_i%d.vvp" % (tag, top, coarse, integ))
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", top]
    command += ["-P%s.%s=%d" % (top, k, v) for k, v in params.items()]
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


def reference_lines(vdd, starts):
    return f"""* reference clock through a kit inverter chain (kit cells list their output first)
{clock_source("vref", "ref_source", vdd, starts)}
rref ref_source ref_pad 100
xref1 ref_b ref_pad vdd_stim 0 sg13g2_inv_2
xref2 ref_in ref_b vdd_stim 0 sg13g2_inv_4
"""


def code_lines(codes, vdd, external, buffered):
    """A source for each code bit at the logic's level, held, or moved by the coupling when external.

    Buffered, the sources drive code<bit> and kit buffers take the bits to the bank, as the
    logic's output cells will.
    """
    lines = ["* code bits %s" % ("from the logic through the coupling" if external else "held at the presets")]
    for name, bit in CODE_BITS:
        node = "code%d" % bit if buffered else name
        # ngspice adds an external source's dc value to what the coupling gives, so it must be 0
        level = "dc 0 external" if external else "dc %.4f" % (vdd * codes[bit])
        lines.append("vcode%d %s 0 %s" % (bit, node, level))
    if buffered:
        lines += ["xcodebuf%d %s code%d vdd_logic 0 sg13g2_buf_2" % (bit, name, bit) for name, bit in CODE_BITS]
    return "\n".join(lines) + "\n"


def control(stop, saves, threads=1):
    return f""".control
set num_threads={threads}
tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}
write loop.raw {" ".join(saves)}
.endc
"""


def commands(stop, saves, threads=1):
    return ["set num_threads=%d" % threads, "tran %.3e %.6e 0 %.3e" % (TMAX, stop, TMAX), "write loop.raw " + " ".join(saves)]


WHOLE_SAVES = (["v(xpll.ref)", "v(ref_clk)", "v(div_clk)", "v(xpll.outp)", "v(xpll.outn)", "v(early)",
                "i(vdd)", "i(vdd_logic)"] + PROBES
               + ["v(%s)" % name for name, _ in CODE_BITS if name.startswith("fine")])


def deck(corner, codes, external, stop, ref_starts, extra=""):
    """The whole loop on transistors, its codes held or coupled to the logic, kit buffers to the bank."""
    vdd = corner.vdd
    return f"""* whole loop on transistors
.include {corner.header}
.include {corner.netlist}
.include {spice.stdcell_netlist()}
.include {ROOT}/spice/tank.sp
.include {ROOT}/spice/pll.sp

* supplies: the IP, the logic's output buffers, the reference stimulus
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_stim vdd_stim 0 {vdd}

{reference_lines(vdd, ref_starts)}
* divider reset, stimulus only
vdivrst div_rst_source 0 pwl(0 {vdd} {DIV_RESET:.4e} {vdd} {DIV_RESET + 50e-12:.4e} 0)
xdivrst div_rst div_rst_source vdd_stim 0 sg13g2_buf_1

* the IP, detector trim at mid-code, itail trim at its reset code 00
xpll ref_in ref_clk early div_clk div_count div_rst st0 st1 st2 st3 tspc_count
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

{code_lines(codes, vdd, external, True)}
* kicks for the tank and for the divider's latches, which a noiseless run can hold at their midpoint
{dco.start_lines("xpll.xtank")}.ic v(xpll.div2n)={0.8:.3f}
* the amplitude detector's latch released, so the tank starts at the reset trim without the boost;
* the dco bench starts it with the boost at every corner
.ic v(xpll.xamp.q)={vdd:.3f} v(xpll.xamp.qb)=0
{extra}
.option method=trap klu
.save {" ".join(WHOLE_SAVES)}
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


SETTLING_SAVES = ["v(ref)", "v(ref_clk)", "v(div_clk)", "v(div_drive)", "v(outp)", "v(outn)", "v(early)",
                  "v(xpd.vref)"]


def settling_deck(corner, codes, external, tank, ref_starts):
    """Behavioural DCO and divider, with refrx, div8's output stage, the detector and the logic real."""
    vdd = corner.vdd
    code_nodes = [name for name, _ in sorted(CODE_BITS, key=lambda item: item[1])]
    return f"""* settling run: behavioural DCO and divider, detector pins on transistors
.include {corner.header}
.include {corner.netlist}
.include {spice.stdcell_netlist()}

vdd vdd 0 {vdd}
vdd_stim vdd_stim 0 {vdd}

{reference_lines(vdd, ref_starts)}
* DCO, started near its amplitude by a coil current that is removed at t = 0
{behavioural.dco_lines("dco_fit", tank, code_nodes)}istart outn outp pwl(0 {MODEL_START_CURRENT} {dco.START_EDGE} 0)

* divide by 32 into div8's output stage, through the same drive as ref, counted by the coupling
vdiv div_drive 0 dc 0 external
{pins_lines("div_drive")}
{code_lines(codes, vdd, external, False)}
.option method=trap klu
.save {" ".join(SETTLING_SAVES)}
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

{reference_lines(vdd, ref_starts)}
{clock_source("vdiv", "div_drive", vdd, div_starts)}
{pins_lines("div_drive")}
.option method=trap klu
.control
set num_threads=1
tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}
write loop.raw v(ref) v(div_clk) v(early) v(xpd.vref)
.endc
.end
"""


def behavioural_osdi():
    return run_model.build_osdi()


def stage(corner, text):
    """A progress line on standard error, which the bench's buffered output would hold to its end."""
    print("loop %s: %s" % (corner.name, text), file=sys.stderr, flush=True)


def print_points(name, points, stop):
    print("# %s: %d time points, %.0f a ns" % (name, points, points / (stop * 1e9)))


def run_deck(corner, workdir, name, coarse, integ, stop, ref_starts, release=None):
    """The whole loop on transistors, its codes held at the presets or, with a release, coupled to the logic.

    Neither holds an XSPICE instance: at fast any one of them brings the time step down to
    about 0.15 ps (Design failures, Transistor runs at fast).
    """
    vvp = compile_logic(workdir, coarse, integ, top=STEP_TOP)
    codes = cosim.reset_codes(vvp)
    threads = WHOLE_LOOP_THREADS if corner.name in WHOLE_LOOP_CORNERS else 1
    if release is None:
        text = deck(corner, codes, False, stop, ref_starts) + control(stop, WHOLE_SAVES, threads) + ".end\n"
        spice.run(text, workdir, name)
        data = read_raw(Path(workdir) / "loop.raw")
        print_points(name, len(data["time"]), stop)
        return data, []
    text = deck(corner, codes, True, stop, ref_starts) + ".end\n"
    _, points, edges = cosim.run(text, workdir, name, commands(stop, WHOLE_SAVES, threads), stop, corner.vdd,
                                 vvp=vvp, sources=CODE_SOURCES, release=release,
                                 progress=dict(stage="%s %s" % (corner.name, name), ref="xpll.ref", div="div_clk"))
    print_points(name, points, stop)
    return read_raw(Path(workdir) / "loop.raw"), edges


def periodic(first, stop):
    return list(first + T_REF * np.arange(int((stop - first) / T_REF) + 2))


def open_loop(corner, workdir, coarse, fine):
    """Logic held in reset, so the codes stay at the presets: the DCO as the loop will see it.

    fine carries 16 fractional bits. Returns the DCO frequency and amplitude, the divider's
    rising edges, the delay of the reference chain and the run's waveforms.
    """
    name = "open_c%d_f%d" % (coarse, fine)
    stage(corner, "open-loop run at coarse %d, fine %.3f" % (coarse, fine / 65536))
    data, _ = run_deck(corner, workdir, name, coarse, fine, MEASURE_STOP, periodic(T_REF / 2, MEASURE_STOP))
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


def reset_frequency(runs, integ, slope):
    """The transistor DCO's frequency at the code that the logic holds through reset."""
    code, last = runs[-1]
    return last["f"] + ((integ >> 16) - code) * slope


def preset_edges(runs, integ, slope):
    """Divider edges of the last open-loop run, moved to the DCO frequency at the preset.

    The logic holds the integer part of the preset through reset, so the loop's DCO runs that
    much away from the last open-loop run until release, and its edges drift by some picoseconds.
    """
    last = runs[-1][1]
    return last["div_edges"] * last["f"] / reset_frequency(runs, integ, slope)


def whole_loop(corner, workdir, coarse, integ, runs, slope):
    """The closed loop on transistors from a 100 ps step. Returns errors and the raw data."""
    last = runs[-1][1]
    ref_delay = step_start(preset_edges(runs, integ, slope), last["chain"], INITIAL_ERROR)
    release = ref_delay + RELEASE_CYCLES * T_REF
    stop = ref_delay + (RUN_CYCLES + 3) * T_REF
    stage(corner, "whole loop on transistors, %d reference cycles" % (RUN_CYCLES + 3))
    data, _ = run_deck(corner, workdir, "closed", coarse, integ, stop, periodic(ref_delay, stop), release)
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


def divider(delay):
    """The coupling's divide by 32 on the tank's rising zero crossings, with its delay and edge."""
    return dict(outp="outp", outn="outn", source="vdiv", ratio=32, high=16, count=16, delay=delay, edge=REF_EDGE)


def settling_run(corner, workdir, coarse, integ, tank, runs, slope, log):
    """The settling run of the two-run substitute, from the same 100 ps step and presets.

    A first run with the logic in reset measures the behavioural divider's delay against the
    transistor divider's and places the reference, as the open-loop runs do for the whole loop.
    """
    vdd = corner.vdd
    last = runs[-1][1]
    d_transistor = divider_delay(last, vdd)
    t_div = max(DIV_DELAY_MIN, d_transistor - last["chain"] - REF_EDGE / 2)
    vvp = compile_logic(workdir, coarse, integ, top=STEP_TOP)
    codes = cosim.reset_codes(vvp)
    init = ["osdi " + str(behavioural_osdi())]
    starts = periodic(T_REF / 2, MEASURE_STOP)
    stage(corner, "settling run, open part with the logic in reset")
    _, points, _ = cosim.run(settling_deck(corner, codes, False, tank, starts), workdir, "settling_open",
                             commands(MEASURE_STOP, SETTLING_SAVES), MEASURE_STOP, vdd, init,
                             divider=divider(t_div))
    print_points("settling_open", points, MEASURE_STOP)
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
    d_model = t_div + REF_EDGE / 2 + front
    # Where the transistor divider is faster than the drive of div8's output stage, the
    # behavioural divider takes one DCO cycle more, which gives the same phase at the pin.
    shift = d_transistor - d_model
    while t_div + shift < DIV_DELAY_MIN:
        shift += 1 / F_TARGET
    t_div += shift
    chain = ref_edges[0] - (T_REF / 2 + REF_EDGE / 2)
    log.append("divider delay %.1f ps (transistors), %.1f ps (behavioural, first run), %.1f ps fitted"
               % (d_transistor * 1e12, d_model * 1e12, (d_model + shift) * 1e12))
    # The fitted resonator ran 296 kHz above the transistor DCO at fast, which the second gear's
    # integrator took longer than the run to take up. It is retuned to the transistor DCO at the
    # code held through reset, and the open part's edges are moved with it.
    f_wanted = reset_frequency(runs, integ, slope)
    tank = behavioural.retune(tank, f_open, f_wanted)
    log.append("settling run DCO %.6f GHz with the logic in reset, retuned to %.6f GHz"
               % (f_open / 1e9, f_wanted / 1e9))

    ref_delay = step_start((late + shift) * f_open / f_wanted, chain, INITIAL_ERROR)
    release = ref_delay + RELEASE_CYCLES * T_REF
    stop = ref_delay + (SETTLING_RUN_CYCLES + 3) * T_REF
    stage(corner, "settling run, %d reference cycles" % (SETTLING_RUN_CYCLES + 3))
    _, points, _ = cosim.run(settling_deck(corner, codes, True, tank, periodic(ref_delay, stop)), workdir,
                             "settling", commands(stop, SETTLING_SAVES), stop, vdd, init, vvp=vvp,
                             sources=CODE_SOURCES, release=release, divider=divider(t_div),
                             progress=dict(stage="%s settling run" % corner.name, ref="ref", div="div_clk"))
    print_points("settling", points, stop)
    data = read_raw(workdir / "loop.raw")
    errors, ref_times = loop_errors(data, vdd, release, ref="v(ref)")
    write_table(workdir / "settling.csv", "settling run at %s" % corner.name, ref_times, errors)
    for k, (tr, e) in enumerate(zip(ref_times, errors)):
        print("# settling run cycle %3d  t %8.3f ns  error %8.2f ps" % (k, tr * 1e9, e * 1e12))
    resolution = crossing_resolution(data["time"], data["v(outp)"] - data["v(outn)"])
    return errors, ref_times, resolution


def cycle_counts(dco_edges, div_edges):
    """DCO cycles in each divider period, from each divider edge's place among the DCO edges.

    A divider edge within a fraction of a picosecond of a DCO edge would move that DCO edge from one
    period's count to the next, so each divider edge is placed on the DCO's cycle count with its
    fraction, and the counts are the rounded differences.
    """
    dco_edges = np.asarray(dco_edges)
    places = []
    for edge in div_edges:
        k = int(np.searchsorted(dco_edges, edge))
        if k < 1 or k >= len(dco_edges):
            raise LoopError("divider edge at %.3f ns outside the DCO's edges" % (edge * 1e9))
        before, after = dco_edges[k - 1], dco_edges[k]
        places.append(k - 1 + (edge - before) / (after - before))
    return [int(round(b - a)) for a, b in zip(places[:-1], places[1:])]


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
    stage(corner, "ten cycles on transistors from lock")
    data, _ = run_deck(corner, workdir, "ten_cycles", coarse, integ, stop, starts, release)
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
    stage(corner, "detector sweep")
    spice.run(detector_deck(corner, ref_starts, div_starts, stop), workdir, "detector")
    data = read_raw(workdir / "loop.raw")
    t = data["time"]
    print_points("detector", len(t), stop)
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
        stage(corner, "model open run %d" % attempt)
        found, _ = run_model.simulate(text, workdir, "model_open%d" % attempt)
        f_model = found["dco_ghz"] * 1e9
        log.append("model open run %d: DCO %.6f GHz" % (attempt, f_model / 1e9))
        if abs(f_model - F_TARGET) < MODEL_TUNE_TOLERANCE or attempt == MODEL_TUNE_RUNS - 1:
            break
        tank = behavioural.retune(tank, f_model, F_TARGET)
    return tank, settings, found["initial_error_ps"] * 1e-12


def model_closed(corner, workdir, coarse, integ, tank, settings, placed, step, cycles):
    """The behavioural loop on the same step, presets and gears. Returns its errors from release."""
    stage(corner, "model closed run")
    settings = dict(settings, ref_delay=settings["ref_delay"] + placed - step)
    settings["t_reset"] = settings["ref_delay"] + RELEASE_CYCLES * T_REF
    vvp = compile_logic(workdir, coarse, integ)
    text = run_model.write_deck(tank, vvp, settings, cycles + 4, workdir)
    run_model.simulate(text, workdir, "model_closed")
    errors = behavioural.read_model_errors(workdir / "lock_tt.txt")
    return errors[3:]


def main():
    corner = spice.Corner()
    whole = corner.name in WHOLE_LOOP_CORNERS
    if not whole:
        spice.yield_to_whole_loop()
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

    # the detector sweep and the model's tuning, and the ten cycles, each in a folder of its own
    # beside the settling or whole-loop run, so that the bench's wall time is its longest run
    side = workdir / "model"
    log = []
    with ThreadPoolExecutor(max_workers=3) as pool:
        def sweep_and_tune():
            offset, hysteresis = detector_sweep(corner, side)
            return (offset, hysteresis) + model_tune(corner, side, coarse, integ, tank, d_transistor, offset, log)

        tuned = pool.submit(sweep_and_tune)
        if whole:
            closed = pool.submit(whole_loop, corner, workdir, coarse, integ, runs, slope)
        else:
            closed = pool.submit(settling_run, corner, workdir, coarse, integ, tank, runs, slope, log)
            ten = pool.submit(ten_cycles, corner, workdir / "ten", coarse, integ, runs, slope)
        offset, hysteresis, tank, settings, placed = tuned.result()
        print("# detector sweep on refrx and div8's output stage, transistors")
        print("sweep_offset_ps = %.3f" % (offset * 1e12))
        print("# detector sweep on refrx and div8's output stage, transistors")
        print("sweep_hysteresis_ps = %.3f" % (hysteresis * 1e12))

        if whole:
            errors, ref_times, data, release = closed.result()
            name = "whole transistor loop"
            print_settled(name, errors)
            t = data["time"]
            window = (t >= ref_times[-SETTLED_CYCLES]) & (t <= ref_times[-1])
            current = -(data["i(vdd)"] + data["i(vdd_logic)"])
            power = corner.vdd * np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
            print("# whole transistor loop")
            print("power_mw = %.3f" % (power * 1e3))
        else:
            errors, ref_times, resolution = closed.result()
            name = "settling run, behavioural DCO and divider, detector pins and logic real"
            print_settled(name, errors)
            print("# settling run: divider edges on the tank's zero crossings interpolated between time points, "
                  "phase resolution %.4f ps (largest shift against a cubic through four points)" % (resolution * 1e12))
            counts, up, down, threshold = ten.result()
            odd = [c for c in counts if c != 32]
            print("# ten cycles on transistors from lock")
            print("count_per_ref = %d" % (odd[0] if odd else 32))
            print("# ten cycles on transistors from lock, DCO moved after div late and after div early")
            print("correction_up_khz = %.1f" % (up / 1e3))
            print("correction_down_khz = %.1f" % (down / 1e3))
            sign_ok = up > threshold and down < -threshold
            print("# ten cycles on transistors from lock")
            print("correction_sign_ok = %d" % sign_ok)

    model_errors = model_closed(corner, side, coarse, integ, tank, settings, placed, errors[0], len(errors))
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
