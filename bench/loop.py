import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from bbpll import spice
from bench import dco
from bbpll.edges import crossings, frequency, phase_errors, largest_abs
from bbpll.raw import read_raw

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
MEASURE_STOP = 30e-9
RUN_CYCLES = 72
WHOLE_LOOP_CORNERS = ("tt",)
SETTLED_CYCLES = 32

# gains in the logic's format, m * 2^(e - 8) fine LSB per decision
# Acquire (16 LSB, Ki 1/8 LSB, 16 updates) pulls the 100 ps step in. The second gear (3 LSB,
# Ki 1/16 LSB) keeps the limit cycle within about 4 update latencies of 1 ps a cycle.
# The product's tracking gain settles over microseconds, beyond a transistor run.
GAINS = dict(KP_ACQ_M=128, KP_ACQ_E=5, KI_ACQ_M=128, KI_ACQ_E=-2,
             KP_TRK_M=192, KP_TRK_E=2, KI_TRK_M=128, KI_TRK_E=-3, ACQ_UPDATES=16, DITHER=1)

# itail trim (trim1 trim0) a corner: the tail comes down at fast, where the swing would overstress the pair
TAIL_TRIM = {"tt": "00", "slow": "00", "fast": "10"}

FINE_MID = 128
FINE_STEP_GUESS = 100e3
BAND_STEP_GUESS = 7.0e6
FINE_LIMITS = (40, 216)
CODE_BITS = ([("coarse%d" % i, i) for i in range(7)]
             + [("fine_t%d" % i, 7 + i) for i in range(15)]
             + [("fine_b%d" % i, 22 + i) for i in range(4)])


class LoopError(RuntimeError):
    pass


def compile_logic(workdir, coarse, integ):
    params = dict(GAINS, PRESET_COARSE=coarse, PRESET_INTEG=integ)
    Path(workdir).mkdir(parents=True, exist_ok=True)
    vvp = Path(workdir) / ("logic_c%d_i%d.vvp" % (coarse, integ))
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "pll_logic_cosim"]
    command += ["-Ppll_logic_cosim.%s=%d" % (k, v) for k, v in params.items()]
    command += [str(ROOT / f) for f in RTL]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise LoopError("iverilog failed:\n" + done.stdout)
    return vvp


def deck(corner, vvp, stop, ref_delay, release):
    """The whole loop: transistor blocks, the logic in d_cosim, kit buffers between them."""
    vdd = corner.vdd
    trim1, trim0 = ("vdd" if bit == "1" else "0" for bit in TAIL_TRIM[corner.name])
    # d_cosim lists the most significant bit first
    digital_codes = " ".join("d_code%d" % i for i in reversed(range(28)))
    code_nodes = " ".join("code%d" % i for i in reversed(range(28)))
    buffers = "\n".join("xcodebuf%d %s code%d vdd_logic 0 sg13g2_buf_2" % (bit, name, bit)
                        for name, bit in CODE_BITS)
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

* reference clock through a kit inverter chain (kit cells list their output first)
vref ref_source 0 pulse(0 {vdd} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})
rref ref_source ref_pad 100
xref1 ref_b ref_pad vdd_stim 0 sg13g2_inv_2
xref2 ref_in ref_b vdd_stim 0 sg13g2_inv_4

* divider reset and logic reset, stimulus only
vdivrst div_rst_source 0 pwl(0 {vdd} {DIV_RESET:.4e} {vdd} {DIV_RESET + 50e-12:.4e} 0)
xdivrst div_rst div_rst_source vdd_stim 0 sg13g2_buf_1
vrstn rst_n 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})

* the IP
xpll ref_in ref_clk early div_clk div_count div_rst st0 st1 st2 st3
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7
+ fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3
+ 0 0 0 vdd vdd {trim0} {trim1}
+ clk_p clk_n vdd 0 pll

* serializer clock input, and the clock pins of the logic and the frequency counter (estimates)
cload_p clk_p 0 50f
cload_n clk_n 0 50f
cload_ref_clk ref_clk 0 20f
cload_div_count div_count 0 20f

* logic: decisions in through adc bridges, codes out through dac bridges and kit buffers
aref [early rst_n ref_clk] [d_early d_rst_n d_ref] to_logic
.model to_logic adc_bridge(in_low={0.4 * vdd:.4f} in_high={0.6 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12)
alogic [d_early d_rst_n d_ref] [{digital_codes}] logic
.model logic d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=20p)
acode [{digital_codes}] [{code_nodes}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
{buffers}

* preset tank state, and a kick for the divider's latches, which a noiseless run can hold at their midpoint
{dco.start_lines("xpll.xtank")}.ic v(xpll.div2n)={0.8:.3f}

.option method=trap
.control
set num_threads=1
tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}
write loop.raw v(xpll.ref) v(div_clk) v(xpll.outp) v(xpll.outn) v(early) i(vdd) i(vdd_logic) v(fine_t0) v(fine_b0) v(fine_b3)
.endc
.end
"""


def run_deck(corner, workdir, name, coarse, integ, stop, ref_delay, release):
    vvp = compile_logic(workdir, coarse, integ)
    spice.run(deck(corner, vvp, stop, ref_delay, release), workdir, name)
    return read_raw(Path(workdir) / "loop.raw")


def open_loop(corner, workdir, coarse, fine):
    """Logic held in reset, so the codes stay at the presets: the DCO as the loop will see it.

    fine carries 16 fractional bits. Returns the DCO frequency, the divider's rising edges and
    the delay of the reference chain.
    """
    name = "open_c%d_f%d" % (coarse, fine)
    data = run_deck(corner, workdir, name, coarse, fine, MEASURE_STOP, T_REF / 2, 2 * MEASURE_STOP)
    t = data["time"]
    swing = data["v(xpll.outp)"] - data["v(xpll.outn)"]
    f = frequency(t, swing, 0.0, MEASURE_START)
    div_edges = crossings(t, data["v(div_clk)"], corner.vdd / 2, "rise")
    ref_edges = crossings(t, data["v(xpll.ref)"], corner.vdd / 2, "rise")
    if len(ref_edges) < 1:
        raise LoopError("no reference edge in the open-loop run")
    chain = ref_edges[0] - (T_REF / 2 + REF_EDGE / 2)
    return f, div_edges, chain


def choose_presets(corner, workdir, log):
    """Coarse band and fine code for 5.000 GHz from the DCO's own frequency at this corner.

    The logic holds the integer part of its fine preset through reset, so every open-loop
    run is at an integer code, and the last secant step sets the fraction without a run.
    """
    coarse = 64
    for _ in range(6):
        f_mid, _, _ = open_loop(corner, workdir, coarse, FINE_MID << 16)
        log.append("coarse %d fine %d: %.6f GHz" % (coarse, FINE_MID, f_mid / 1e9))
        guess = FINE_MID + (F_TARGET - f_mid) / FINE_STEP_GUESS
        if FINE_LIMITS[0] <= guess <= FINE_LIMITS[1]:
            break
        move = int(round((f_mid - F_TARGET) / BAND_STEP_GUESS))
        coarse = min(127, max(0, coarse + (move or (1 if guess < FINE_MID else -1))))
    else:
        raise LoopError("no coarse band puts 5.000 GHz inside the fine range")

    # two secant steps on the fine code
    second = int(round(guess))
    if abs(second - FINE_MID) < 16:
        second = FINE_MID + (16 if guess >= FINE_MID else -16)
    f_second, _, _ = open_loop(corner, workdir, coarse, second << 16)
    slope = (f_second - f_mid) / (second - FINE_MID)
    if slope <= 0:
        raise LoopError("fine code does not raise the frequency (%.3e Hz per LSB)" % slope)
    third = int(second + (F_TARGET - f_second) / slope)
    if not FINE_LIMITS[0] <= third <= FINE_LIMITS[1]:
        raise LoopError("fine preset %d outside %s" % (third, FINE_LIMITS))
    f_third, div_edges, chain = open_loop(corner, workdir, coarse, third << 16)
    if third != second:
        slope = (f_third - f_second) / (third - second)
    fine = third + (F_TARGET - f_third) / slope
    log.append("fine %d: %.6f GHz, fine %d: %.6f GHz, local step %.1f kHz"
               % (second, f_second / 1e9, third, f_third / 1e9, slope / 1e3))
    log.append("fine preset %.3f, reference chain %.1f ps" % (fine, chain * 1e12))
    if slope <= 0 or not FINE_LIMITS[0] <= fine <= FINE_LIMITS[1]:
        raise LoopError("fine preset %.3f unusable (local step %.3e Hz)" % (fine, slope))
    return coarse, int(round(fine * 65536)), slope, div_edges, chain


def main():
    corner = spice.Corner()
    # The whole transistor loop takes about 50 CPU-minutes a corner, so it runs at tt alone. At
    # slow and fast the specification's two shorter runs take its place; BBPLL_WHOLE_LOOP=1 runs
    # the whole loop there by hand.
    if corner.name not in WHOLE_LOOP_CORNERS and os.environ.get("BBPLL_WHOLE_LOOP") != "1":
        raise LoopError("the whole transistor loop runs at %s only, and the two-run substitute "
                        "for %s is not built" % (", ".join(WHOLE_LOOP_CORNERS), corner.name))
    workdir = corner.dir / "loop"
    log = []
    coarse, integ, slope, div_edges, chain = choose_presets(corner, workdir, log)
    for line in log:
        print("# " + line)

    # reference 100 ps ahead of the divider's free-running edges
    edges = div_edges[div_edges > MEASURE_START]
    if len(edges) < 1:
        raise LoopError("no divider edge in the open-loop run")
    ref_delay = (edges[0] - INITIAL_ERROR - chain - REF_EDGE / 2) % T_REF
    release = ref_delay + 2.5 * T_REF
    stop = ref_delay + (RUN_CYCLES + 3) * T_REF
    data = run_deck(corner, workdir, "closed", coarse, integ, stop, ref_delay, release)

    t = data["time"]
    errors, ref_times = phase_errors(t, data["v(xpll.ref)"], data["v(div_clk)"], corner.vdd / 2)
    active = ref_times > release
    ref_times, errors = ref_times[active], errors[active]
    if len(errors) < SETTLED_CYCLES + 8:
        raise LoopError("only %d reference edges after release" % len(errors))
    with open(workdir / "lock.csv", "w") as table:
        table.write("# closed loop on transistors at %s, written by bench/loop.py\n" % corner.name)
        table.write("cycle,time_ns,error_ps\n")
        for k, (tr, e) in enumerate(zip(ref_times, errors)):
            print("# cycle %3d  t %8.3f ns  error %8.2f ps" % (k, tr * 1e9, e * 1e12))
            table.write("%d,%.4f,%.3f\n" % (k, tr * 1e9, e * 1e12))

    last = errors[-SETTLED_CYCLES:]
    window = (t >= ref_times[-SETTLED_CYCLES]) & (t <= ref_times[-1])
    current = -(data["i(vdd)"] + data["i(vdd_logic)"])
    power = corner.vdd * np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("initial_error_ps = %.2f" % (errors[0] * 1e12))
    print("preset_coarse = %d" % coarse)
    print("preset_fine = %.4f" % (integ / 65536))
    print("fine_step_khz_loop = %.2f" % (slope / 1e3))
    print("phase_error_ps = %.3f" % abs(largest_abs(last) * 1e12))
    print("mean_error_ps = %.3f" % (np.mean(last) * 1e12))
    print("power_mw = %.3f" % (power * 1e3))
    print("cpu_min = %.2f" % ((cpu.ru_utime + cpu.ru_stime) / 60))


if __name__ == "__main__":
    try:
        main()
    except (LoopError, spice.SimulationError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
