import math
import resource
import sys

import numpy as np

from bbpll import spice
from bbpll.raw import RawFileError, read_raw
from bench.dco import COARSE_PINS, FINE_MAX, FINE_PINS, BenchError, code_levels

BAND = 64
FREQ = 5e9
PERIOD = 1 / FREQ

# 182 steps a cycle, and 1.1 ps divides no period of the drive. At 2.3 ps one binary step
# differed by up to 0.5 aF from one unary block to the next at fast.
TMAX = 1.1e-12
SETTLE_CYCLES = 2
MEASURE_CYCLES = 2
STOP = (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD

# tank bias from the rppd divider in tank.sp
FBIAS = 0.7
CBIAS = 0.25

# differential peak of the tank near 5 GHz, amplitude_v of the dco bench with the extracted bank
# (signoff sim signoff/pll.toml dco at each corner)
AMPLITUDE = {"tt": 0.855, "slow": 0.718, "fast": 1.088}


def raw_name(code):
    return "code%03d.raw" % code


def source(pin):
    return "v" + pin


def code_changes(before, after, vdd):
    """alter lines that take the fine pins from one code's levels to another's."""
    return ["alter %s dc=%g" % (source(pin), vdd * after[pin])
            for pin in FINE_PINS if after[pin] != before[pin]]


def control_lines(vdd):
    """One transient a fine code, 0 to 255, each written to its own raw file."""
    lines = []
    levels = code_levels(BAND, 0)
    for code in range(FINE_MAX + 1):
        wanted = code_levels(BAND, code)
        lines += code_changes(levels, wanted, vdd)
        levels = wanted
        lines.append("tran %.4g %.6g 0 %.4g" % (TMAX, STOP, TMAX))
        lines.append("write %s i(vsensep) i(vsensen)" % raw_name(code))
        lines.append("destroy all")
    return lines


def deck(corner, amplitude):
    vdd = corner.vdd
    levels = code_levels(BAND, 0)
    drivers = ["%s %s 0 %g" % (source(pin), pin, vdd * levels[pin]) for pin in COARSE_PINS + FINE_PINS]

    # outp and outn carry the same swing as finep and finen, as in the tank
    return f"""* bank alone at the tank's bias, coarse {BAND}, every fine code under a 5 GHz sine
.include {corner.header}
.include {corner.netlist}

voutp outp 0 sin({vdd:g} {amplitude / 2:.5f} {FREQ:.6e})
voutn outn 0 sin({vdd:g} {-amplitude / 2:.5f} {FREQ:.6e})
vsensep outp finep 0
vsensen outn finen 0
vfbias fbias 0 {FBIAS * vdd:.5f}
vcbias cbias 0 {CBIAS * vdd:.5f}
{chr(10).join(drivers)}

xbank outp outn finep finen {" ".join(COARSE_PINS)}
+ {" ".join(FINE_PINS)} 0 fbias cbias bank

.option method=trap
.control
set num_threads=1
{chr(10).join(control_lines(vdd))}
.endc
.end
"""


def quadrature(t, current, start, cycles):
    """Cosine amplitude of current at FREQ over whole cycles from start."""
    stop = start + cycles * PERIOD
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise BenchError("run covers %.4g to %.4g s, not %.4g to %.4g s" % (t[0], t[-1], start, stop))
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    y = np.interp(grid, t, current)
    return 2 / (stop - start) * np.trapezoid(y * np.cos(2 * np.pi * FREQ * grid), grid)


def capacitance(path, amplitude):
    """Differential capacitance between finep and finen in one code's run."""
    data = read_raw(path, names=["time", "i(vsensep)", "i(vsensen)"])
    current = 0.5 * (data["i(vsensep)"] - data["i(vsensen)"])
    if not np.all(np.isfinite(current)):
        raise BenchError("%s: current is not finite" % path.name)
    value = quadrature(data["time"], current, SETTLE_CYCLES * PERIOD, MEASURE_CYCLES) / (2 * math.pi * FREQ * amplitude)
    if not value > 0:
        raise BenchError("%s: capacitance %.4g F is not positive" % (path.name, value))
    return value


def largest_step(caps):
    """Largest |C(k+1) - C(k)| and the lower code k where it falls."""
    steps = np.abs(np.diff(caps))
    k = int(np.argmax(steps))
    return steps[k], k


def main():
    try:
        corner = spice.Corner()
        if corner.name not in AMPLITUDE:
            raise BenchError("no tank amplitude for corner %s" % corner.name)
        amplitude = AMPLITUDE[corner.name]
        workdir = corner.dir / "bank"
        for stale in workdir.glob("code*.raw"):
            stale.unlink()
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        spice.run(deck(corner, amplitude), workdir, "bank")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        caps = np.array([capacitance(workdir / raw_name(code), amplitude) for code in range(FINE_MAX + 1)])
    except (spice.SimulationError, BenchError, RawFileError, OSError) as error:
        print("bank bench failed: %s" % error, file=sys.stderr)
        return 1

    step, at = largest_step(caps)
    (corner.dir / "bank_caps.csv").write_text(
        "# bank bench, corner %s, coarse %d, %.3f V differential peak at %.3g GHz\nfine,c_diff_f\n"
        % (corner.name, BAND, amplitude, FREQ / 1e9)
        + "".join("%d,%.9e\n" % (code, c) for code, c in enumerate(caps)))

    print("# bank at coarse %d, %.3f V differential peak at %.3g GHz, cpu %.1f s"
          % (BAND, amplitude, FREQ / 1e9, cpu))
    print("# differential capacitance %.3f fF at fine 0, %.3f fF at fine %d"
          % (caps[0] * 1e15, caps[-1] * 1e15, FINE_MAX))
    print("# largest step from fine %d to %d" % (at, at + 1))
    print("fine_step_af = %.2f" % (step * 1e18))
    print("fine_range_ff = %.3f" % ((caps[0] - caps[-1]) * 1e15))
    print("fine_step_code = %d" % at)
    print("cpu_s = %.1f" % cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
