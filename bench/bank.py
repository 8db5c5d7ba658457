import math
import re
import resource
import sys

import numpy as np

from bbpll import spice
from bench.dco import COARSE_PINS, FINE_MAX, FINE_PINS, BenchError, code_levels

BAND = 64
FREQ = 5e9

# tank bias from the rppd divider in tank.sp
FBIAS = 0.7
CBIAS = 0.25

CAP_LINE = re.compile(r"^\s*cap_(\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def source(pin):
    return "v" + pin


def code_changes(before, after, vdd):
    """alter lines that take the fine pins from one code's levels to another's."""
    return ["alter %s dc=%g" % (source(pin), vdd * after[pin])
            for pin in FINE_PINS if after[pin] != before[pin]]


def control_lines(vdd):
    """One AC point a fine code, 0 to 255, each printed as cap_NNN in farads."""
    lines = []
    levels = code_levels(BAND, 0)
    for code in range(FINE_MAX + 1):
        wanted = code_levels(BAND, code)
        lines += code_changes(levels, wanted, vdd)
        levels = wanted
        lines.append("ac lin 1 %.6e %.6e" % (FREQ, FREQ))
        # half the difference of the port currents, over omega and the 1 V differential drive
        lines.append("let cap_%03d = imag(i(vsensep) - i(vsensen)) / %.8e" % (code, 4 * math.pi * FREQ))
        lines.append("print cap_%03d" % code)
        lines.append("destroy all")
    return lines


def deck(corner):
    vdd = corner.vdd
    levels = code_levels(BAND, 0)
    drivers = ["%s %s 0 %g" % (source(pin), pin, vdd * levels[pin]) for pin in COARSE_PINS + FINE_PINS]

    # 1 V differential, and outp and outn carry the same signal as finep and finen, as in the tank
    return f"""* bank alone at the tank's bias, coarse {BAND}, every fine code at {FREQ / 1e9:g} GHz small signal
.include {corner.header}
.include {corner.netlist}

voutp outp 0 dc {vdd:g} ac 0.5
voutn outn 0 dc {vdd:g} ac 0.5 180
vsensep outp finep 0
vsensen outn finen 0
vfbias fbias 0 {FBIAS * vdd:.5f}
vcbias cbias 0 {CBIAS * vdd:.5f}
{chr(10).join(drivers)}

xbank outp outn finep finen {" ".join(COARSE_PINS)}
+ {" ".join(FINE_PINS)} 0 fbias cbias bank

.control
set num_threads=1
set numdgt=15
{chr(10).join(control_lines(vdd))}
.endc
.end
"""


def capacitances(log):
    """Differential capacitance of every fine code from the run's cap_NNN lines."""
    found = {}
    for match in CAP_LINE.finditer(log):
        code = int(match.group(1))
        if code in found:
            raise BenchError("fine code %d printed twice" % code)
        try:
            found[code] = float(match.group(2))
        except ValueError:
            raise BenchError("fine code %d: unreadable capacitance %r" % (code, match.group(2))) from None
    missing = [code for code in range(FINE_MAX + 1) if code not in found]
    if missing:
        raise BenchError("no capacitance for %d fine codes, first %d" % (len(missing), missing[0]))
    extra = sorted(set(found) - set(range(FINE_MAX + 1)))
    if extra:
        raise BenchError("capacitance for unknown fine code %d" % extra[0])
    caps = np.array([found[code] for code in range(FINE_MAX + 1)])
    bad = [code for code, c in enumerate(caps) if not (np.isfinite(c) and c > 0)]
    if bad:
        raise BenchError("fine code %d: capacitance %r F" % (bad[0], caps[bad[0]]))
    return caps


def largest_step(caps):
    """Largest |C(k+1) - C(k)| and the lower code k where it falls."""
    steps = np.abs(np.diff(caps))
    k = int(np.argmax(steps))
    return steps[k], k


def reversals(caps):
    """Codes k where C(k+1) is not below C(k), against the bank's direction."""
    return [int(k) for k in np.flatnonzero(np.diff(caps) >= 0)]


def main():
    try:
        corner = spice.Corner()
        workdir = corner.dir / "bank"
        (workdir / "bank.log").unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        log = spice.run(deck(corner), workdir, "bank")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        caps = capacitances(log)
    except (spice.SimulationError, BenchError, OSError) as error:
        print("bank bench failed: %s" % error, file=sys.stderr)
        return 1

    step, at = largest_step(caps)
    backward = reversals(caps)
    (corner.dir / "bank_caps.csv").write_text(
        "# bank bench, corner %s, coarse %d, small signal at %.3g GHz\nfine,c_diff_f\n"
        % (corner.name, BAND, FREQ / 1e9)
        + "".join("%d,%.9e\n" % (code, c) for code, c in enumerate(caps)))

    print("# bank at coarse %d, small signal at %.3g GHz, cpu %.1f s" % (BAND, FREQ / 1e9, cpu))
    print("# differential capacitance %.3f fF at fine 0, %.3f fF at fine %d"
          % (caps[0] * 1e15, caps[-1] * 1e15, FINE_MAX))
    print("# largest step from fine %d to %d" % (at, at + 1))
    if backward:
        print("# capacitance does not fall from fine %s" % ", ".join(str(k) for k in backward))
    print("fine_step_af = %.2f" % (step * 1e18))
    print("fine_range_ff = %.3f" % ((caps[0] - caps[-1]) * 1e15))
    print("fine_step_code = %d" % at)
    print("fine_reversals = %d" % len(backward))
    print("cpu_s = %.1f" % cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
