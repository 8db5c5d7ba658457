import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bbpll import spice
from bbpll.edges import frequency, rising_edges
from bbpll.raw import RawFileError, read_raw
from bbpll.isf import IsfError, Source, evaluate_isf, fit_isf, hajimiri, kick_response, leeson_dbc
from bench import dco
from bench.dco import BenchError

FINE = dco.FINE_MID
FIRST_COARSE = 63

# 1/f^2 moves by about 0.29% a coarse code at every corner (dco bench, 4.56 to 5.46 GHz at tt)
COARSE_SLOPE = 0.0029

# 200 steps a cycle at 5 GHz, on a step that divides no period
STEP = 0.997e-12

# kicks: a triangle of 2 ps half-width, 10 fC (about 5 mrad at the most sensitive phase).
# Spacing by 3.382 periods walks the phase by the golden fraction, so the phases spread evenly
# whatever the exact frequency. The amplitude recovers in about 0.7 ns, longer than the
# spacing, so the reading fits each kick's late phase as well (kick_response).
KICK_CHARGE = 10e-15
KICK_WIDTH = 2e-12
KICKS = 24
DOUBLED = 4
KICK_SPACING = 3.382
KICK_SETTLE = 0.1e-9
ISF_LEAD = 1e-9
ISF_ORDER = 6

BIAS_POINTS = 16
HOLD_NODES = ("outp", "outn", "xtank.xcore.gatep", "xtank.xcore.gaten")
# 1 H holds each node at its instant value in the operating point and is open at every
# frequency that the noise runs use
HOLD_INDUCTANCE = 1.0
FLICKER_REFERENCE = 1e6
SECTION = "noise_plot"
FLICKER_LOW = 1e5

# devices whose flicker is weighed with its sign over the cycle: the nodes of a test current
# in the flicker source's direction, and whether that direction follows the device's current.
# A resistor's 1/f noise scales with its current, which reverses over the cycle in the gate
# bias resistors. The tail device's transfer also refers the tail path to the tail current.
SIGNED = {
    "n.xtank.xcore.xmpairp": ("outp", "xtank.xcore.tail", False),
    "n.xtank.xcore.xmpairn": ("outn", "xtank.xcore.tail", False),
    "n.xtank.xcore.xmtail": ("xtank.xcore.tail", "0", False),
    "n.xtank.xcore.xrgp": ("xtank.xcore.gbias", "xtank.xcore.gatep", True),
    "n.xtank.xcore.xrgn": ("xtank.xcore.gbias", "xtank.xcore.gaten", True),
    "n.xtank.xcore.xrtop": ("vdd", "xtank.xcore.gbias", True),
    "n.xtank.xcore.xrbot": ("xtank.xcore.gbias", "0", True),
}

# Slow noise of the tail current moves the frequency through the tail node as well as through
# the tank, which a differential kick does not see. These devices' 1/f noise is referred to the
# tail current and weighed with the pushing of two tank runs with PUSH_SHARE of the tail drawn
# from or fed into the tail node. The pushing bends with the amplitude, so the difference is
# taken about the nominal current.
TAIL_PATH = ("n.xtank.xcore.xmtail", "n.xtank.xcore.xmref", "n.xbias.")
PUSH_SHARE = 0.02
PUSH_START = dco.SETTLE + 1e-9
PUSH_STOP = dco.SETTLE + 6e-9

GROUPS = ("tail", "pair", "coil", "bank", "varactor", "bias", "load")
TAIL_MIRROR = 20
COIL_L = 0.6e-9

OFFSETS = np.logspace(4, math.log10(80e6), 60)


def bank_varactors(netlist):
    """Instance names of the bank's rfmode=1 MOSFETs, the fine varactors, whether the bank is
    the schematic or its extraction, whose instances are only numbered."""
    names, inside = set(), False
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "bank"
        elif words[0] == ".ends":
            inside = False
        elif inside and "rfmode=1" in words:
            names.add(words[0])
    return frozenset(names)


def group_of(device, varactors=frozenset()):
    """Noise group of a device from its instance path (without the onoise_ prefix)."""
    path = device.split(".", 1)[1] if "." in device else device
    parts = path.split(".")
    if parts[:2] == ["xtank", "xbank"] and len(parts) > 2 and parts[2] in varactors:
        return "varactor"
    rules = [
        ("xtank.xcoil.", "coil"),
        ("xtank.xcore.xmtail", "tail"), ("xtank.xcore.xmref", "tail"),
        ("xtank.xcore.xmpair", "pair"),
        ("xtank.xcore.", "bias"), ("xtank.xrbias", "bias"), ("xbias.", "bias"),
        ("xtank.xbank.xv", "varactor"),
        ("xtank.", "bank"), ("xbuf_", "bank"),
        ("xdiv2.", "load"), ("xoutbuf.", "load"),
    ]
    for prefix, group in rules:
        if path.startswith(prefix):
            return group
    return "load"


def strip_control(deck):
    """The tank deck up to its control block, without the start current."""
    start = dco.start_lines().strip()
    if start not in deck or ".control" not in deck:
        raise BenchError("the tank deck has no start line or control block")
    deck = deck.replace(start, "")
    return deck[:deck.index(".control")]


def control(lines):
    return ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"


def probe_frequency(corner, workdir):
    """Frequency at coarse 63 and mid fine, on the dco bench's own step."""
    deck = dco.tank_deck(corner, FIRST_COARSE, FINE, stop=dco.SETTLE + 4e-9)
    spice.run(deck, workdir / "probe", "probe")
    data = read_raw(workdir / "probe" / "tank.raw", names=["time", "v(outp)", "v(outn)"])
    return oscillation(data["time"], data["v(outp)"] - data["v(outn)"], dco.SETTLE)


def oscillation(t, vd, start):
    try:
        return frequency(t, vd, 0.0, start, least=10)
    except ValueError as error:
        raise BenchError("the tank does not oscillate (%s)" % error) from None


def coarse_for(freq):
    shift = (1 / dco.TARGET ** 2 - 1 / freq ** 2) / (COARSE_SLOPE / freq ** 2)
    return int(min(dco.COARSE_MAX, max(0, round(FIRST_COARSE + shift))))


def kick_schedule(period):
    """Kick times and charges: KICKS single kicks, then DOUBLED kicks of twice the charge."""
    count = KICKS + DOUBLED
    times = dco.SETTLE + KICK_SPACING * period * np.arange(count)
    charges = np.where(np.arange(count) < KICKS, KICK_CHARGE, 2 * KICK_CHARGE)
    return times, charges


def kick_source(times, charges):
    points = ["0 0"]
    for t, q in zip(times, charges):
        points.append("%.6e 0 %.6e %.6g %.6e 0" % (t - KICK_WIDTH, t, q / KICK_WIDTH, t + KICK_WIDTH))
    return "* charge kicks into outp, out of outn\nikick outn outp pwl(%s)\n" % " ".join(points)


def kicked_run(corner, workdir, coarse, period):
    times, charges = kick_schedule(period)
    stop = times[-1] + 1.5e-9
    save = ["v(%s)" % n for n in HOLD_NODES[2:]] + ["v(xtank.xcore.tail)", "i(vitail)"]
    deck = dco.tank_deck(corner, coarse, FINE, extra=dco.next_stages() + kick_source(times, charges),
                         stop=stop, save=save, tail=measured_tail(corner))
    deck = strip_control(deck) + dco.start_lines() + control([
        "tran %.4g %.6g 0 %.4g" % (STEP, stop, STEP),
        "write tank.raw v(outp) v(outn) " + " ".join(save),
    ])
    spice.run(deck, workdir / "kicks", "kicks")
    data = read_raw(workdir / "kicks" / "tank.raw", names=["time", "v(outp)", "v(outn)", "i(vitail)"] + save)
    return data, times, charges


def pushing(corner, workdir, coarse, tail):
    """Frequency pushing (rad/s/A) by current drawn from the tail node, and the two frequencies."""
    found = []
    for k, extra in enumerate((-PUSH_SHARE * tail, PUSH_SHARE * tail)):
        lines = dco.next_stages() + "* extra tail current\nipush xtank.xcore.tail 0 dc %.6g\n" % extra
        name = "push%d" % k
        spice.run(dco.tank_deck(corner, coarse, FINE, extra=lines, stop=PUSH_STOP), workdir / name, name)
        data = read_raw(workdir / name / "tank.raw", names=["time", "v(outp)", "v(outn)"])
        found.append(oscillation(data["time"], data["v(outp)"] - data["v(outn)"], PUSH_START))
    return 2 * math.pi * (found[1] - found[0]) / (2 * PUSH_SHARE * tail), found


def measured_tail(corner):
    """The bias block as the tank deck places it, with a 0 V source in its itail output."""
    block = dco.bias_block(corner.vdd)
    if block.count(" tail_ref ") != 1:
        raise BenchError("the bias block line has no single tail_ref pin")
    return block.replace(" tail_ref ", " itail_out ") + "vitail itail_out tail_ref 0\n"


class Isf:
    """ISF (rad/C) of a differential charge into outp, from the kicked transient."""

    def __init__(self, t, vd, times, charges):
        phases, shifts, self.period, self.recovery = kick_response(t, vd, times, KICK_WIDTH, KICK_SETTLE,
                                                                   times[0] - ISF_LEAD)
        single = charges == KICK_CHARGE
        self.phases, self.values = phases, shifts / charges
        self.coefficients = fit_isf(phases[single], self.values[single], ISF_ORDER)
        fitted = evaluate_isf(self.coefficients, phases)
        scale = np.sqrt(np.mean(self.values[single] ** 2))
        self.residual = np.sqrt(np.mean((self.values[single] - fitted[single]) ** 2)) / scale
        self.linearity = np.max(np.abs(self.values[~single] - fitted[~single])) / scale
        # standard error of the mean term, which sets the flicker upconversion
        count = np.count_nonzero(single)
        spread = np.sum((self.values[single] - fitted[single]) ** 2) / (count - len(self.coefficients))
        basis = np.column_stack([evaluate_isf(np.eye(len(self.coefficients))[n], phases[single])
                                 for n in range(len(self.coefficients))])
        self.dc_error = math.sqrt(spread * np.linalg.inv(basis.T @ basis)[0, 0])
        self.rms = math.sqrt(np.mean(evaluate_isf(self.coefficients, np.linspace(0, 2 * math.pi, 721)[:-1]) ** 2))
        self.dc = self.coefficients[0]


def bias_points(t, data, period, first_kick):
    """Node voltages at BIAS_POINTS phases of the last whole cycle before the kicks."""
    vd = data["v(outp)"] - data["v(outn)"]
    rise = rising_edges(t, vd, 0.0, dco.SETTLE - 2e-9)
    rise = rise[rise < first_kick - KICK_WIDTH - period]
    if len(rise) == 0:
        raise BenchError("no settled cycle before the first kick")
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = rise[-1] + period * phases / (2 * math.pi)
    values = {n: np.interp(instants, t, data["v(%s)" % n]) for n in HOLD_NODES}
    return phases, values


def noise_deck(corner, coarse, freq, values):
    deck = strip_control(dco.tank_deck(corner, coarse, FINE))
    lines = ["* bias point holds"]
    for node in HOLD_NODES:
        tag = node.replace(".", "_")
        lines.append("vh_%s h_%s 0 %.6f" % (tag, tag, values[node][0]))
        lines.append("lh_%s h_%s %s %g" % (tag, tag, node, HOLD_INDUCTANCE))
    lines.append("itest outn outp dc 0 ac 1")
    for k, (device, (plus, minus, _)) in enumerate(SIGNED.items()):
        lines.append("isign%d %s %s dc 0 ac 0" % (k, plus, minus))

    # plain Newton fails at most of these bias points, and gmin stepping then starts again
    # from zero, so the 100 iterations of the first attempt are skipped
    steps = ["option noopiter"]
    for j in range(BIAS_POINTS):
        for node in HOLD_NODES:
            steps.append("alter vh_%s dc=%.6f" % (node.replace(".", "_"), values[node][j]))
        runs = [("white", freq), ("flicker", FLICKER_REFERENCE)] + ([("low", FLICKER_LOW)] if j == 0 else [])
        for name, f in runs:
            steps.append("noise v(outp,outn) itest lin 1 %.6e %.6e 1" % (f, f))
            steps.append("echo %s %s %d" % (SECTION, name, j))
            steps.append("print all")
        steps.append("op")
        for k, (plus, minus, follows) in enumerate(SIGNED.values()):
            if follows:
                steps.append("let across_%d_%d = v(%s) - v(%s)" % (j, k, plus, minus) if minus != "0"
                             else "let across_%d_%d = v(%s)" % (j, k, plus))
                steps.append("print across_%d_%d" % (j, k))
        for k in range(-1, len(SIGNED)):
            if k >= 0:
                steps.append("alter @itest[acmag]=0")
                steps.append("alter @isign%d[acmag]=1" % k)
            steps.append("ac lin 1 %g %g" % (FLICKER_REFERENCE, FLICKER_REFERENCE))
            name = "transfer_%d_%s" % (j, "test" if k < 0 else k)
            steps.append("let %s_re = real(v(outp) - v(outn))" % name)
            steps.append("print %s_re" % name)
            if k >= 0:
                steps.append("alter @isign%d[acmag]=0" % k)
                steps.append("alter @itest[acmag]=1")
    return deck + "\n".join(lines) + "\n\n" + control(steps)


def sections(log):
    """The printed noise plots of the log, by (analysis, bias point)."""
    found = {}
    parts = re.split(r"^%s (\w+) (\d+)\s*$" % SECTION, log, flags=re.MULTILINE)
    for name, point, text in zip(parts[1::3], parts[2::3], parts[3::3]):
        values = {k: np.array([v]) for k, v in spice.measures(text).items()}
        if "onoise_spectrum" not in values or "inoise_spectrum" not in values:
            raise BenchError("noise plot %s %s printed no spectrum" % (name, point))
        found[name, int(point)] = values
    return found


def device_totals(plot):
    """Output noise (V/sqrt(Hz)) of each device, and each device's flicker part."""
    names = {k for k in plot if k.startswith("onoise_") and k != "onoise_spectrum"}
    parts = {}
    for name in names:
        owners = [name[:i] for i in range(len("onoise_"), len(name)) if name[i] == "_" and name[:i] in names]
        if owners:
            parts.setdefault(max(owners, key=len), []).append(name)
    totals = {}
    flicker = {}
    for name in names:
        if any(name[:i] in names for i in range(len("onoise_"), len(name)) if name[i] == "_"):
            continue
        device = name[len("onoise_"):]
        own = parts.get(name, [])
        thermal = sum(plot[k] ** 2 for k in own if not k.endswith(("_flicker", "_1overf")))
        totals[device] = plot[name]
        flicker[device] = np.sqrt(np.clip(plot[name] ** 2 - thermal, 0, None)) if own else 0 * plot[name]
    if not totals:
        raise BenchError("noise run gave no device contributions")
    return totals, flicker


def device_key(device):
    """Instance path of a device as SIGNED names it (model name dropped)."""
    return re.sub(r"\.(nsg13_lv_[np]mos|nr1)$", "", device)


def in_tail_path(device):
    return device_key(device).startswith(TAIL_PATH)


class NoiseDensities:
    """Noise current densities at the tank, differential, from .noise at each bias point."""

    def __init__(self, corner, workdir, coarse, freq, phases, values):
        log = spice.run(noise_deck(corner, coarse, freq, values), workdir / "noise", "noise")
        found = spice.measures(log)
        plots = sections(log)
        missing = [(n, j) for j in range(BIAS_POINTS) for n in ("white", "flicker") if (n, j) not in plots]
        if missing or ("low", 0) not in plots:
            raise BenchError("noise log lacks the plots %s" % (missing or [("low", 0)]))
        white, flicker, at_tail = {}, {}, {}
        self.gain = np.empty(BIAS_POINTS)
        self.tail_transfer = np.empty(BIAS_POINTS)
        for j in range(BIAS_POINTS):
            plot = plots["white", j]
            gain = plot["onoise_spectrum"][0] / plot["inoise_spectrum"][0]
            self.gain[j] = gain
            totals, _ = device_totals(plot)
            for device, density in totals.items():
                white.setdefault(device, np.zeros(BIAS_POINTS))[j] = (density[0] / gain) ** 2

            plot = plots["flicker", j]
            gain_low = plot["onoise_spectrum"][0] / plot["inoise_spectrum"][0]
            _, parts = device_totals(plot)
            test = found.get("transfer_%d_test_re" % j)
            if test is None:
                raise BenchError("no transfer of the test current at bias point %d" % j)
            tail = list(SIGNED).index("n.xtank.xcore.xmtail")
            self.tail_transfer[j] = found.get("transfer_%d_%d_re" % (j, tail), math.nan) / test
            for device, density in parts.items():
                amplitude = density[0] / gain_low
                key = device_key(device)
                if in_tail_path(device):
                    at_tail.setdefault(device, np.zeros(BIAS_POINTS))[j] = amplitude
                    continue
                if key in SIGNED:
                    k = list(SIGNED).index(key)
                    transfer = found.get("transfer_%d_%d_re" % (j, k))
                    across = found.get("across_%d_%d" % (j, k)) if SIGNED[key][2] else 1.0
                    if transfer is None or across is None:
                        raise BenchError("no transfer of %s at bias point %d" % (key, j))
                    amplitude *= math.copysign(1.0, transfer / test) * math.copysign(1.0, across)
                flicker.setdefault(device, np.zeros(BIAS_POINTS))[j] = amplitude

        # slope of the flicker density, from the first bias point
        plot = plots["low", 0]
        _, lower = device_totals(plot)
        gain_lower = plot["onoise_spectrum"][0] / plot["inoise_spectrum"][0]
        high = sum(flicker[d][0] ** 2 for d in flicker) + sum(at_tail[d][0] ** 2 for d in at_tail)
        low = sum((lower[d][0] / gain_lower) ** 2 for d in lower)
        if high <= 0 or low <= 0:
            raise BenchError("no flicker noise at the first bias point")
        self.flicker_slope = math.log10(low / high) / math.log10(FLICKER_REFERENCE / FLICKER_LOW)

        # tail-path flicker as tail current, from the points where the pair is switched over
        if not np.all(np.isfinite(self.tail_transfer)):
            raise BenchError("no transfer of the tail at some bias point")
        switched = np.abs(self.tail_transfer) >= 0.8 * np.max(np.abs(self.tail_transfer))
        pushed = {d: math.sqrt(np.mean((a[switched] / self.tail_transfer[switched]) ** 2))
                  for d, a in at_tail.items()}

        self.sources = []
        varactors = bank_varactors(corner.netlist)
        for device in white:
            self.sources.append(Source(device, group_of(device, varactors), phases, white[device],
                                       flicker.get(device), FLICKER_REFERENCE,
                                       signed=device_key(device) in SIGNED, pushed=pushed.get(device)))
        self.strongest_flicker = max(pushed, key=pushed.get)

    def group_density(self, group):
        """Cycle-mean white density (A^2/Hz) of one group."""
        return sum(np.mean(s.white) for s in self.sources if s.group == group)


def cpu_seconds():
    """User time of this process and of its finished ngspice runs."""
    return sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


class Result:
    """Everything the bench measures at one corner."""

    def __init__(self, corner, workdir):
        workdir = Path(workdir)
        before = cpu_seconds()
        self.probe = probe_frequency(corner, workdir)
        self.coarse = coarse_for(self.probe)

        # kicked transient, with the settled cycle ahead of the first kick
        estimate = math.sqrt(1 + COARSE_SLOPE * (self.coarse - FIRST_COARSE)) / self.probe
        data, times, charges = kicked_run(corner, workdir, self.coarse, estimate)
        t = data["time"]
        vd = data["v(outp)"] - data["v(outn)"]
        settled = np.searchsorted(t, times[0] - KICK_WIDTH)
        self.frequency = oscillation(t[:settled], vd[:settled], dco.SETTLE - 2e-9)
        edges = rising_edges(t[:settled], vd[:settled], 0.0, dco.SETTLE - 2e-9)
        window = (t >= edges[0]) & (t <= edges[-1])
        self.reference = np.mean(data["i(vitail)"][window])
        if self.reference <= 0:
            raise BenchError("itail reads %.3g A: the bias block does not feed the tail" % self.reference)
        self.amplitude = 0.5 * (vd[window].max() - vd[window].min())
        self.isf = Isf(t, vd, times, charges)
        phases, values = bias_points(t, data, 1 / self.frequency, times[0])

        self.tail = TAIL_MIRROR * self.reference
        self.pushing, self.push_frequencies = pushing(corner, workdir, self.coarse, self.tail)

        self.densities = NoiseDensities(corner, workdir, self.coarse, self.frequency, phases, values)
        self.noise = hajimiri(self.isf.coefficients, self.densities.sources, self.pushing)
        self.cpu = cpu_seconds() - before
        h = evaluate_isf(self.isf.coefficients, phases)
        self.tank_pushing = np.mean(h * self.densities.tail_transfer)

        # leeson beside it, from the amplitude and the tail at the mirror's nominal ratio
        self.rp = math.pi * self.amplitude / (2 * self.tail)
        inductance = COIL_L * corner.params.get("coil_l", 1.0)
        self.q = self.rp / (2 * math.pi * self.frequency * inductance)
        self.leeson = leeson_dbc(1e6, self.frequency, self.q, self.amplitude, self.rp,
                                 temperature=corner.temp + 273.15)


def measure(corner, workdir):
    """Run the bench's simulations at one corner and return its Result.

    result.noise is a bbpll.isf.PhaseNoise: result.noise.dbc(offsets) gives L(f) in dBc/Hz,
    and result.noise.coefficients() the pair (white, flicker) of L(f) = white / f^2 + flicker / f^3.
    """
    return Result(corner, workdir)


def phase_noise(corner, workdir, offsets=OFFSETS):
    """L(f) of the DCO in dBc/Hz at offsets (Hz), with its (white, flicker) coefficients."""
    result = measure(corner, workdir)
    return np.asarray(offsets), result.noise.dbc(offsets), result.noise.coefficients()


def write_csv(path, result, corner):
    rows = ["# dco_noise bench, corner %s, %s; estimates from simulated sensitivities and device noise"
            % (corner.name, corner.bank_view()), "offset_hz," + ",".join(GROUPS) + ",total"]
    for f in OFFSETS:
        values = [result.noise.dbc(f, g) if g in result.noise.groups else float("nan") for g in GROUPS]
        rows.append("%.6g," % f + ",".join("%.3f" % v for v in values) + ",%.3f" % result.noise.dbc(f))
    Path(path).write_text("\n".join(rows) + "\n")


def plot(csv_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    text = Path(csv_path).read_text().splitlines()
    if not text or not text[0].startswith("# "):
        raise BenchError("%s: no run line" % csv_path)
    lines = [line for line in text if not line.startswith("#")]
    names = lines[0].split(",")
    table = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    for k, name in enumerate(names[1:], start=1):
        if np.all(np.isnan(table[:, k])):
            continue
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1)
        axes.semilogx(table[:, 0], table[:, k], label=name, **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-180, -30)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(text[0][2:].split(";")[0], fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


def main():
    corner = spice.Corner()
    workdir = corner.dir / "dco_noise"
    try:
        result = measure(corner, workdir)
    except (spice.SimulationError, BenchError, IsfError, RawFileError) as error:
        print("dco_noise bench failed: %s" % error, file=sys.stderr)
        return 1
    write_csv(corner.dir / "phase_noise.csv", result, corner)

    noise, isf = result.noise, result.isf
    white, flicker = noise.coefficients()
    print("# estimates from simulated sensitivities and device noise: ngspice devices are silent in"
          " transient, so the ISF comes from charge kicks and the noise from .noise at frozen bias points")
    print("# %s, coarse %d fine %d: %.4f GHz, amplitude %.3f V differential (probe %.4f GHz at coarse %d)"
          % (corner.bank_view(), result.coarse, FINE, result.frequency / 1e9, result.amplitude, result.probe / 1e9, FIRST_COARSE))
    print("# isf from %d kicks of %.0f fC and %d of %.0f fC: rms %.4g rad/pC, dc %.3g +- %.1g rad/pC,"
          " fit residual %.1f%%, doubled kicks off the fit by %.1f%% of rms"
          % (KICKS, KICK_CHARGE * 1e15, DOUBLED, 2 * KICK_CHARGE * 1e15, isf.rms * 1e-12, isf.dc * 1e-12,
             isf.dc_error * 1e-12, 100 * isf.residual, 100 * isf.linearity))
    print("# isf first harmonic %.4f cos + %.4f sin rad/pC (sin: AM to PM), amplitude recovery %.2f ns"
          % (isf.coefficients[1] * 1e-12, isf.coefficients[2] * 1e-12, isf.recovery * 1e9))
    print("# pushing by the tail current %.2f MHz/mA from two tank runs (%.4f and %.4f GHz), against %.2f MHz/mA"
          " through the tank alone (ISF times the tail's transfer)"
          % (result.pushing / (2 * math.pi) * 1e-6 * 1e-3, result.push_frequencies[0] / 1e9,
             result.push_frequencies[1] / 1e9, result.tank_pushing / (2 * math.pi) * 1e-6 * 1e-3))
    print("# %d bias points; strongest tail-path flicker %s, density slope %.2f from 100 kHz to 1 MHz"
          % (BIAS_POINTS, result.densities.strongest_flicker, result.densities.flicker_slope))
    for g in GROUPS:
        if g in noise.groups:
            w, f = noise.coefficients(g)
            print("# %-8s mean white density %.3g A^2/Hz, at 1 MHz white %.1f and flicker %.1f dBc/Hz"
                  % (g, result.densities.group_density(g), 10 * math.log10(max(w / 1e12, 1e-30)),
                     10 * math.log10(max(f / 1e18, 1e-30))))
    print("# leeson with F = 3, Q %.2f, Rp %.0f ohm, tail %.2f mA (itail %.1f uA from the bias block at its reset code,"
          " times 20)" % (result.q, result.rp, result.tail * 1e3, result.reference * 1e6))
    for g in GROUPS:
        if g in noise.groups:
            print("pn_%s_dbc = %.2f" % (g, noise.dbc(1e6, g)))
    print("pn_1mhz_dbc = %.2f" % noise.dbc(1e6))
    print("flicker_corner_khz = %.1f" % (noise.corner() / 1e3))
    print("leeson_1mhz_dbc = %.2f" % result.leeson)
    print("cpu_min = %.2f" % (result.cpu / 60))
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3])
        sys.exit(0)
    sys.exit(main())
