import math
import resource
import sys
from pathlib import Path

import numpy as np

from bbpll import spice
from bbpll.raw import RawFileError, read_raw
from bench import dco

ROOT = Path(__file__).resolve().parents[1]

TARGET = 4.9e9
FINE = dco.FINE_MID

# 10 MHz steps that reach past the top and bottom bands at every corner
SWEEP_LOW = 3.5e9
SWEEP_HIGH = 7.5e9
SWEEP_POINTS = 401


class BenchError(RuntimeError):
    pass




def startup_ratio(g_core, g_loss):
    """Negative conductance of the core over the loss of the rest of the tank."""
    if not g_loss > 0:
        raise BenchError("the rest of the tank has no positive loss conductance (%g S)" % g_loss)
    return -g_core / g_loss


def resonance(freq, susceptance):
    """Frequency where the susceptance rises through zero, interpolated between points."""
    freq = np.asarray(freq, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if len(rising) != 1:
        raise BenchError("%d resonances from %.3f to %.3f GHz, not one"
                         % (len(rising), freq[0] / 1e9, freq[-1] / 1e9))
    k = rising[0]
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    return freq[k] + share * (freq[k + 1] - freq[k])


def find_band(frequency_of, target, top=dco.COARSE_MAX):
    """Code from 0 to top whose frequency lies nearest target, by bisection.

    frequency_of(code) must fall as the code rises. Returns the code and every frequency
    probed, keyed by code.
    """
    probed = {}

    def probe(code):
        if code not in probed:
            probed[code] = frequency_of(code)
        return probed[code]

    # the first code at or below target lies in [low, high]
    low, high = 0, top + 1
    while low < high:
        middle = (low + high) // 2
        if probe(middle) <= target:
            high = middle
        else:
            low = middle + 1
    if low > top:
        raise BenchError("code %d still lies above %.4f GHz" % (top, target / 1e9))
    if low == 0:
        raise BenchError("code 0 already lies below %.4f GHz" % (target / 1e9))
    code = min((low - 1, low), key=lambda c: abs(probe(c) - target))
    return code, probed


def cell_lines(text):
    """A bench fragment without its .include lines, since signoff's netlist holds the cells."""
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def bias_lines(vdd):
    """The bias block at its reset trim with start on vstart, at vdd, and a probe in itail."""
    lines = []
    found = 0
    for line in cell_lines(dco.bias_block(vdd)).splitlines():
        words = line.split()
        if words and words[0].lower() == "xbias":
            if len(words) < 6 or words[5] != "tail_ref":
                raise BenchError("the bias block line has no start pin before tail_ref: %s" % line)
            words[4], words[5] = "start", "itail_out"
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise BenchError("the bias block holds %d bias instances, not one" % found)
    lines.append("vstart start 0 %g" % vdd)
    lines.append("vitail itail_out tail_ref 0")
    return "\n".join(lines) + "\n"


def drive_lines(vdd):
    return ("* 1 V differential about vdd\n"
            "vdrivep outp 0 dc %g ac 0.5\n"
            "vdriven outn 0 dc %g ac 0.5 180\n" % (vdd, vdd))


def sweep_lines(name):
    return ("ac lin %d %.6e %.6e\n" % (SWEEP_POINTS, SWEEP_LOW, SWEEP_HIGH)
            + "let ydiff = (i(vdriven) - i(vdrivep)) / 2\n"
            + "write %s.raw ydiff\n" % name)


def core_deck(corner):
    """dco_core alone on the bias block, start high and then low, drains held at vdd."""
    vdd = corner.vdd
    states = []
    for state, level in (("start", vdd), ("reset", 0)):
        states.append(f"""alter vstart dc={level:g}
op
let tail_v_{state} = v(xcore.tail)
let tail_ma_{state} = -(i(vdrivep) + i(vdriven)) * 1e3
let itail_ua_{state} = i(vitail) * 1e6
let itail_node_v_{state} = v(itail_out)
print tail_v_{state} tail_ma_{state} itail_ua_{state} itail_node_v_{state}
{sweep_lines("core_" + state)}""")
    return f"""* dco core, small signal about the operating point
.include {corner.header}
.include {corner.netlist}

vdd vdd 0 {vdd:g}

{bias_lines(vdd)}
* bias outputs that only the next stages use
rload_div ibias_div 0 1k
rload_c2c ibias_c2c 0 1k
rload_buf ibias_buf 0 1k

xcore outp outn tail_ref vdd 0 dco_core

{drive_lines(vdd)}
.control
set num_threads=1
set numdgt=8
{"".join(states)}.endc
.end
"""


def rest_of_tank():
    """The tank subcircuit without its core."""
    lines = (ROOT / "spice/tank.sp").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith("xcore ")]
    if len(lines) - len(kept) != 1:
        raise BenchError("spice/tank.sp holds no single core instance")
    return "\n".join(kept) + "\n"


def rest_deck(corner, coarse):
    """Coil, bank and next stages at one coarse code and fine 128, with no core."""
    vdd = corner.vdd
    tail = bias_lines(vdd) + "* the core is left out, so itail goes to a dummy load\nrdummy tail_ref 0 1k\n"
    deck = dco.tank_deck(corner, coarse, FINE, extra=cell_lines(dco.next_stages()), tail=tail)
    include = ".include %s/spice/tank.sp\n" % ROOT
    if deck.count(include) != 1 or deck.count(dco.start_lines()) != 1:
        raise BenchError("the tank deck has no single tank include and start source")
    deck = deck.replace(include, rest_of_tank()).replace(dco.start_lines(), "")
    return deck[:deck.index(".control")] + f"""{drive_lines(vdd)}
.control
set num_threads=1
{sweep_lines("rest")}.endc
.end
"""


def read_admittance(path):
    data = read_raw(path, names=["frequency", "ydiff"])
    return np.real(data["frequency"]), np.asarray(data["ydiff"], dtype=complex)


class Core:
    """Differential admittance of the core with the start boost on and off, and its bias."""

    def __init__(self, corner, workdir):
        workdir = Path(workdir) / "core"
        log = spice.run(core_deck(corner), workdir, "core")
        found = spice.measures(log)
        self.bias = {}
        for state in ("start", "reset"):
            names = ["tail_v", "tail_ma", "itail_ua", "itail_node_v"]
            missing = [n for n in names if "%s_%s" % (n, state) not in found]
            if missing:
                raise BenchError("core run printed no %s" % ", ".join("%s_%s" % (n, state) for n in missing))
            self.bias[state] = {n: found["%s_%s" % (n, state)] for n in names}
        self.freq, self.start = read_admittance(workdir / "core_start.raw")
        freq, self.reset = read_admittance(workdir / "core_reset.raw")
        if len(freq) != len(self.freq) or not np.allclose(freq, self.freq):
            raise BenchError("the core's two sweeps differ in frequency")

    def admittance(self, state):
        return self.start if state == "start" else self.reset


class RestOfTank:
    """Rest-of-tank runs by coarse code, each run once."""

    def __init__(self, corner, workdir):
        self.corner = corner
        self.workdir = Path(workdir)
        self.runs = {}

    def admittance(self, coarse, freq):
        if coarse not in self.runs:
            name = "rest_c%d" % coarse
            spice.run(rest_deck(self.corner, coarse), self.workdir / name, name)
            own, y = read_admittance(self.workdir / name / "rest.raw")
            if len(own) != len(freq) or not np.allclose(own, freq):
                raise BenchError("%s swept other frequencies than the core" % name)
            self.runs[coarse] = y
        return self.runs[coarse]


def at(freq, values, where):
    return np.interp(where, freq, np.real(values)) + 1j * np.interp(where, freq, np.imag(values))


def band_figures(core, rest, state):
    """The band for TARGET with the core in one state: code, resonances probed, G_core, G_loss."""
    freq = core.freq
    y_core = core.admittance(state)

    def frequency_of(coarse):
        return resonance(freq, np.imag(y_core + rest.admittance(coarse, freq)))

    code, probed = find_band(frequency_of, TARGET)
    g_core = at(freq, y_core, TARGET).real
    g_loss = at(freq, rest.admittance(code, freq), TARGET).real
    return code, probed, g_core, g_loss


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = spice.Corner()
    workdir = corner.dir / "startup"
    try:
        core = Core(corner, workdir)
        rest = RestOfTank(corner, workdir)
        code, probed, g_core, g_loss = band_figures(core, rest, "start")
        ratio = startup_ratio(g_core, g_loss)
        reset_code, _, reset_g_core, reset_g_loss = band_figures(core, rest, "reset")
        reset_ratio = startup_ratio(reset_g_core, reset_g_loss)

        freq = core.freq
        y_start_band = rest.admittance(dco.start_band(), freq)
        start_freq = resonance(freq, np.imag(core.start + y_start_band))
        start_ratio = startup_ratio(at(freq, core.start, start_freq).real, at(freq, y_start_band, start_freq).real)
    except (spice.SimulationError, BenchError, RawFileError) as error:
        print("startup bench failed: %s" % error, file=sys.stderr)
        return 1

    c_core = at(core.freq, core.start, TARGET).imag / (2 * math.pi * TARGET)
    for state in ("start", "reset"):
        bias = core.bias[state]
        print("# start %s: tail %.3f mA at %.3f V, itail %.1f uA at %.3f V, mirror %.2f"
              % ("high" if state == "start" else "low", bias["tail_ma"], bias["tail_v"], bias["itail_ua"],
                 bias["itail_node_v"], bias["tail_ma"] * 1e3 / bias["itail_ua"]))
    print("# resonance at fine %d by coarse code: %s" % (FINE, ", ".join(
        "%d %.4f GHz" % (c, probed[c] / 1e9) for c in sorted(probed))))
    print("# start low: band %d, core %.3f mS, rest %.3f mS, ratio %.3f"
          % (reset_code, reset_g_core * 1e3, reset_g_loss * 1e3, reset_ratio))
    print("# %s, %d rest-of-tank runs" % (corner.bank_view(), len(rest.runs)))

    print("startup_ratio = %.4f" % ratio)
    print("coarse_4g9 = %d" % code)
    print("g_core_ms = %.4f" % (g_core * 1e3))
    print("g_loss_ms = %.4f" % (g_loss * 1e3))
    print("c_core_ff = %.2f" % (c_core * 1e15))
    print("start_band = %d" % dco.start_band())
    print("start_band_ratio = %.4f" % start_ratio)
    print("start_band_ghz = %.5f" % (start_freq / 1e9))
    print("reset_ratio = %.4f" % reset_ratio)
    print("tail_v = %.4f" % core.bias["start"]["tail_v"])
    print("tail_ma = %.4f" % core.bias["start"]["tail_ma"])
    print("mirror_ratio = %.3f" % (core.bias["start"]["tail_ma"] * 1e3 / core.bias["start"]["itail_ua"]))
    print("cpu_s = %.1f" % cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
