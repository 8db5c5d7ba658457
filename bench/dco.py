import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bbpll import spice
from bbpll.edges import frequency, rising_edges, start_time
from bbpll.raw import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]

COARSE_BITS = 7
FINE_UNARY = 15
FINE_BINARY = 4
FINE_MAX = 16 * FINE_UNARY + 2 ** FINE_BINARY - 1
COARSE_MAX = 2 ** COARSE_BITS - 1
COARSE_PINS = ["coarse%d" % i for i in range(COARSE_BITS)]
FINE_PINS = ["fine_t%d" % i for i in range(FINE_UNARY)] + ["fine_b%d" % i for i in range(FINE_BINARY)]

# itail trim (trim1, trim0) at the register's reset, the one setting for every corner
RESET_TRIM = (0, 0)

BAND_LOW, BAND_HIGH = 4.9e9, 5.1e9
TARGET = 5.0e9
FINE_MID = 128

# same time step, kick and window in every tank run, so that runs compare within a fine LSB
# The window opens 12 ns after the kick, because the lowest band at slow (coarse 127, 0.43 V)
# is the slowest start of any run, 9.6 ns to 90% of its amplitude and about 12 ns to all of it.
TMAX = 3.3e-12
SETTLE = 12e-9
STOP = 20e-9

# kick in the coil, set in the operating point and removed at t = 0
# 0.2 mA leaves 0.4 to 0.8% of the settled amplitude at every corner, so that every run shows
# the tank starting by itself. 0.4 mA left 1.6% on the lowest band at slow.
START_CURRENT = 0.2e-3
START_EDGE = 2e-12
KICK_LIMIT = 0.01
START_SHARE = 0.9
CODE_RISE = 30e-12

BIAS_BLOCK = """* bias block, enabled, itail trim at its reset code
.include {root}/spice/bias.sp
xbias vdd {trim0} {trim1} 0 tail_ref ibias_div ibias_c2c ibias_buf ibias_amp vbias vdd 0 bias
rload_amp ibias_amp 0 5k
"""

# the bias block with its start pin as in the product, for the start runs
# The detector's en rises just after t = 0, so that its latch is armed and the boost is on in
# the operating point, where the bias settles.
START_BLOCK = """* bias block, enabled, itail trim at its reset code, start boost from the amplitude detector
.include {root}/spice/bias.sp
.include {root}/spice/amp_det.sp
xbias vdd {trim0} {trim1} start tail_ref ibias_div ibias_c2c ibias_buf ibias_amp vbias vdd 0 bias
xamp outp outn amp_en ibias_amp start vdd 0 amp_det
vamp_en amp_en 0 pwl(0 0 {arm:.4g} 0 {armed:.4g} {vdd})
"""
ARM_EDGE = 50e-12

NEXT_STAGES = """* next stages on their own schematics, biased by the bias block
.include {root}/spice/cml_div2.sp
.include {root}/spice/cml2cmos.sp
.include {root}/spice/cml_buf.sp
xdiv2 outp outn div2p div2n ibias_div vbias vdd 0 cml_div2
xc2c div2p div2n div2_cmos ibias_c2c vdd 0 cml2cmos
xoutbuf outp outn clk_p clk_n ibias_buf vdd 0 cml_buf

* tspc_div2 input and wire (estimate), serializer clock input
cdiv2_cmos div2_cmos 0 6f
cclkp clk_p 0 50f
cclkn clk_n 0 50f

* the divider's latches start off balance
.ic v(div2n)=0.8
"""

KIT_MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")


class BenchError(RuntimeError):
    pass


def start_band(path=ROOT / "rtl" / "pll_sequencer.sv"):
    """The coarse code that the sequencer starts the DCO on."""
    found = re.search(r"START_COARSE\s*=\s*7'd(\d+)\s*;", Path(path).read_text())
    if not found:
        raise BenchError("no START_COARSE in %s" % path)
    return int(found.group(1))


def code_levels(coarse, fine):
    """Pin name to logic level for a coarse code and a fine code."""
    if not 0 <= coarse <= COARSE_MAX or not 0 <= fine <= FINE_MAX:
        raise BenchError("code out of range: coarse %d, fine %d" % (coarse, fine))
    levels = {pin: (coarse >> i) & 1 for i, pin in enumerate(COARSE_PINS)}
    for i in range(FINE_UNARY):
        levels["fine_t%d" % i] = int(i < fine // 16)
    for i in range(FINE_BINARY):
        levels["fine_b%d" % i] = (fine % 16 >> i) & 1
    return levels


def next_stages():
    """Lines that load the tank with cml_div2, cml2cmos and cml_buf."""
    return NEXT_STAGES.format(root=ROOT)


def bias_block(vdd, trim=RESET_TRIM):
    """The bias block at an itail trim code (trim1, trim0), pins tied to the rails."""
    trim1, trim0 = (vdd if bit else 0 for bit in trim)
    return BIAS_BLOCK.format(root=ROOT, trim0=trim0, trim1=trim1)


def start_block(vdd, trim=RESET_TRIM):
    """The bias block at an itail trim code with its start pin driven as in the product."""
    trim1, trim0 = (vdd if bit else 0 for bit in trim)
    return START_BLOCK.format(root=ROOT, trim0=trim0, trim1=trim1, vdd=vdd, arm=ARM_EDGE, armed=ARM_EDGE + CODE_RISE)


def start_lines(prefix="xtank", current=START_CURRENT):
    """Bench line that sets a current in the coil in the operating point and removes it at t = 0.

    The source sits between the coil's inner nodes, so that its current does not cross the
    coil's series resistance in the operating point and leave an offset on the AC-coupled gates.
    """
    return ("istart %s.xcoil.nb %s.xcoil.na pwl(0 %g %g 0)\n" % (prefix, prefix, current, START_EDGE))


def tank_deck(corner, coarse, fine, extra=None, stop=STOP, save=(), tail=None, code_edge=None):
    """Deck of the tank at one code, with the bias block, the next stages and code buffers.

    extra replaces the next stages (next_stages()) with lines of the caller's own, and tail
    replaces the bias block at its reset code (bias_block()), which must then drive tail_ref
    and whatever bias pins extra uses. With code_edge (s), every code starts at 0 in the
    operating point and steps to its level at that time, as the loop's logic does after its
    first evaluation. save names more vectors for the raw file.
    """
    vdd = corner.vdd
    levels = code_levels(coarse, fine)
    drivers = []
    for pin in COARSE_PINS + FINE_PINS:
        level = vdd * levels[pin]
        if code_edge is None or not level:
            drivers.append("v%s %s_in 0 %g" % (pin, pin, level))
        else:
            drivers.append("v%s %s_in 0 pwl(0 0 %.4g 0 %.4g %g)"
                           % (pin, pin, code_edge, code_edge + CODE_RISE, level))
        drivers.append("xbuf_%s %s %s_in vdd_logic 0 sg13g2_buf_2" % (pin, pin, pin))
    if tail is None:
        tail = bias_block(vdd)
    vectors = " ".join(["v(outp)", "v(outn)"] + list(save))
    return f"""* dco tank, coarse {coarse} fine {fine}
.include {corner.header}
.include {corner.netlist}
.include {spice.stdcell_netlist()}
.include {ROOT}/spice/tank.sp

vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

{tail}
* codes through kit buffers
{chr(10).join(drivers)}

xtank outp outn tail_ref {" ".join(COARSE_PINS)}
+ {" ".join(FINE_PINS)} vdd 0 tank

{next_stages() if extra is None else extra}
{start_lines()}
.option method=trap
.control
set num_threads=1
tran {TMAX:.4g} {stop:.4g} 0 {TMAX:.4g}
write tank.raw {vectors}
.endc
.end
"""


def flatten(text, top, prefix, ports):
    """Kit MOSFETs under one instance: (name, {d, g, s, b: node}) with ngspice node names."""
    cells = {}
    current = None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = cells.setdefault(words[1].lower(), {"ports": [], "body": []})
            current["ports"] = [w.lower() for w in words[2:] if "=" not in w]
        elif key == ".ends":
            current = None
        elif current is not None:
            current["body"].append(line)
    found = []

    def walk(cell, prefix, binding):
        for line in cells[cell]["body"]:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            sub, nodes = nodes[-1], nodes[:-1]
            name = prefix + "." + words[0].lower()
            mapped = [binding.get(n, prefix + "." + n) for n in nodes]
            if sub in KIT_MOSFETS:
                found.append((name, dict(zip("dgsb", mapped))))
            elif sub in cells:
                walk(sub, name, dict(zip(cells[sub]["ports"], mapped)))

    walk(top, prefix, dict(zip(cells[top]["ports"], ports)))
    return found


BIAS_ENABLE = 10e-9
BIAS_STOP = 2.5e-6
BIAS_SETTLED = 0.01


def bias_settling(corner, workdir):
    """Time from the bias block's enable until the supply current, nearly all of it the core's
    tail, stays within 1% of its final value, with the core's drains at vdd and the boost off."""
    vdd = corner.vdd
    deck = f"""* bias block from its enable, into dco_core
.include {corner.header}
.include {corner.netlist}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {BIAS_ENABLE:.4g} 0 {BIAS_ENABLE + 50e-12:.4g} {vdd})
xbias en 0 0 0 tail_ref ibias_div ibias_c2c ibias_buf ibias_amp vbias vdd 0 bias
xcore vdd vdd tail_ref vdd 0 dco_core
rload_div ibias_div 0 2k
rload_c2c ibias_c2c 0 4k
rload_buf ibias_buf 0 2k
rload_amp ibias_amp 0 5k
.control
set num_threads=1
tran 100p {BIAS_STOP:.4g}
write bias.raw i(vdd)
.endc
.end
"""
    workdir = Path(workdir) / "bias_settling"
    spice.run(deck, workdir, "bias")
    data = read_raw(workdir / "bias.raw")
    t = np.real(data["time"])
    current = -np.real(data["i(vdd)"])
    final = current[-1]
    if not final > 0:
        raise BenchError("the bias block drew no current at the end of its run")
    outside = np.flatnonzero(np.abs(current - final) > BIAS_SETTLED * final)
    if len(outside) == 0 or t[outside[-1]] < BIAS_ENABLE:
        raise BenchError("no settling of the tail current seen after the enable")
    if t[outside[-1]] > 0.8 * BIAS_STOP:
        raise BenchError("the tail current had not settled %.2f us after the enable" % (0.8 * BIAS_STOP * 1e6))
    return t[outside[-1]] - BIAS_ENABLE


def tank_mosfets(corner):
    text = Path(corner.netlist).read_text() + "\n" + (ROOT / "spice/tank.sp").read_text()
    ports = ["outp", "outn", "tail_ref"] + COARSE_PINS + FINE_PINS + ["vdd", "0"]
    return flatten(text, "tank", "xtank", ports)


class TankRun:
    """One transient of the tank from the kick: frequency, amplitude, start and device voltages."""

    def __init__(self, corner, workdir, coarse, fine, extra=None, name=None, record_bias=False, tail=None):
        self.coarse, self.fine = coarse, fine
        mosfets = tank_mosfets(corner)
        nodes = sorted({n for _, pins in mosfets for n in pins.values()} - {"0", "outp", "outn"})
        save = ["v(%s)" % n for n in nodes]
        if record_bias:
            save += ["v(xtank.fbias)", "v(xtank.cbias)"]
        name = name or "tank_c%d_f%d" % (coarse, fine)
        workdir = Path(workdir) / name
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        spice.run(tank_deck(corner, coarse, fine, extra, save=save, tail=tail), workdir, name)
        self.cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        data = read_raw(workdir / "tank.raw", names=["time", "v(outp)", "v(outn)"])
        t = data["time"]
        swing = data["v(outp)"] - data["v(outn)"]
        try:
            self.frequency = frequency(t, swing, 0.0, SETTLE, least=10)
            edges = rising_edges(t, swing, 0.0, SETTLE, least=10)
        except ValueError as error:
            raise BenchError("%s: the tank does not oscillate (%s)" % (name, error)) from None
        window = (t >= edges[0]) & (t <= edges[-1])
        self.amplitude = 0.5 * (swing[window].max() - swing[window].min())
        if record_bias:
            self.fbias = data["v(xtank.fbias)"][window].mean()
            self.cbias = data["v(xtank.cbias)"][window].mean()

        # start from the kick, judged against the settled amplitude
        try:
            self.start, self.kick = start_time(t[t < edges[0]], swing[t < edges[0]], self.amplitude, START_SHARE)
        except ValueError as error:
            raise BenchError("%s: no start time before the measured window (%s)" % (name, error)) from None
        if self.kick > KICK_LIMIT * self.amplitude:
            raise BenchError("%s: the kick gives %.2f mV, more than %.0f%% of the settled %.3f V"
                             % (name, self.kick * 1e3, 100 * KICK_LIMIT, self.amplitude))

        def volts(node, span):
            return np.zeros(span.sum()) if node == "0" else data["v(%s)" % node][span]

        def largest(span):
            found, where = 0.0, ""
            for device, pins in mosfets:
                d, g, s, b = (volts(pins[k], span) for k in "dgsb")
                for kind, v in (("vgs", g - s), ("vgd", g - d), ("vds", d - s), ("vgb", g - b)):
                    if np.abs(v).max() > found:
                        found, where = np.abs(v).max(), "%s %s" % (device, kind)
            return found, where

        # largest device voltage over the settled window, and over the start ahead of it
        self.vdev, self.vdev_device = largest(window)
        self.vdev_start, self.vdev_start_device = largest(t < edges[0])


def measure_frequency(corner, workdir, coarse, fine, extra=None):
    """Frequency of the tank at one code, in Hz."""
    return TankRun(corner, workdir, coarse, fine, extra).frequency


def tank_resistors():
    """Values of the explicit gate and well resistors in spice/tank.sp."""
    text = (ROOT / "spice/tank.sp").read_text()
    gate = re.search(r"^rgatep\s+outp\s+finep\s+(\S+)", text, re.MULTILINE)
    well = re.search(r"^rwell_fine_t0\s+fine_t0\s+fine_t0_w\s+(\S+)", text, re.MULTILINE)
    if not gate or not well:
        raise BenchError("spice/tank.sp has no explicit gate or well resistor")
    return gate.group(1), well.group(1)


def bank_instance(k, levels, drive, sources):
    """One bank with the tank's gate and well resistors, control pins at the given levels."""
    gate, well = tank_resistors()
    lines = []
    pins = []
    for pin in COARSE_PINS + FINE_PINS:
        pins.append("%s_%d" % (pin, k))
        driver = sources[pin] if sources else ("high" if levels[pin] else "0")
        lines.append("r%s_%d %s_%d %s %s" % (pin, k, pin, k, driver, well))
    lines.append("vsp%d %sp outp_%d 0" % (k, drive, k))
    lines.append("vsn%d %sn outn_%d 0" % (k, drive, k))
    lines.append("rgatep%d outp_%d finep_%d %s" % (k, k, k, gate))
    lines.append("rgaten%d outn_%d finen_%d %s" % (k, k, k, gate))
    lines.append("xbank%d outp_%d outn_%d finep_%d finen_%d %s\n+ %s 0 fbias cbias bank"
                 % (k, k, k, k, k, " ".join(pins[:COARSE_BITS]), " ".join(pins[COARSE_BITS:])))
    return "\n".join(lines)


def bank_header(corner, fbias, cbias):
    return f"""* bank capacitance
.include {corner.header}
.include {corner.netlist}

vhigh high 0 {corner.vdd}
vfbias fbias 0 {fbias:.5f}
vcbias cbias 0 {cbias:.5f}
"""


def coarse_deck(corner, amplitude, freq, fbias, cbias, cycles=3):
    """The bank with every pin low, then with each coarse bit high, under the same sine."""
    low = {pin: 0 for pin in COARSE_PINS + FINE_PINS}
    states = [low] + [dict(low, **{pin: 1}) for pin in COARSE_PINS]
    period = 1 / freq
    step = period / 80
    currents = " ".join("i(vsp%d) i(vsn%d)" % (k, k) for k in range(len(states)))
    return (bank_header(corner, fbias, cbias)
            + "vdrivep drivep 0 sin(%g %.5f %.6e)\n" % (corner.vdd, amplitude / 2, freq)
            + "vdriven driven 0 sin(%g %.5f %.6e)\n\n" % (corner.vdd, -amplitude / 2, freq)
            + "\n".join(bank_instance(k, s, "drive", None) for k, s in enumerate(states))
            + f"""

.option method=trap
.control
set num_threads=1
tran {step:.4e} {cycles * period:.6e} 0 {step:.4e}
write coarse.raw {currents}
.endc
.end
""")


def fine_deck(corner, freq, fbias, cbias):
    """One bank, small signal at its operating point, each fine unit switched in turn."""
    sources = {pin: "%s_drive" % pin for pin in COARSE_PINS + FINE_PINS}
    drivers = "\n".join("v%s %s 0 0" % (pin, node) for pin, node in sources.items())
    omega = 2 * math.pi * freq
    steps = []
    for pin in ["reference"] + FINE_PINS:
        if pin != "reference":
            steps.append("alter v%s dc=%g" % (pin, corner.vdd))
        steps.append("op\nac lin 1 %.6e %.6e" % (freq, freq))
        steps.append("let cap_%s = imag(i(vsp0) - i(vsn0)) / %.8e" % (pin, 2 * omega))
        steps.append("print cap_%s" % pin)
        if pin != "reference":
            steps.append("alter v%s dc=0" % pin)
    return (bank_header(corner, fbias, cbias)
            + "vdrivep drivep 0 dc %g ac 0.5\n" % corner.vdd
            + "vdriven driven 0 dc %g ac 0.5 180\n" % corner.vdd
            + drivers + "\n\n"
            + bank_instance(0, None, "drive", sources)
            + "\n\n.control\nset num_threads=1\nset numdgt=15\n" + "\n".join(steps) + "\n.endc\n.end\n")


def fundamental(t, x, freq, start):
    """Cosine and sine amplitudes of x at freq over whole cycles from start."""
    period = 1 / freq
    cycles = int((t[-1] - start) / period + 1e-6)
    if cycles < 1:
        raise BenchError("less than one cycle to integrate")
    stop = start + cycles * period
    grid = np.linspace(start, stop, 200 * cycles + 1)
    y = np.interp(grid, t, x)
    phase = 2 * np.pi * freq * grid
    return (2 / (stop - start) * np.trapezoid(y * np.cos(phase), grid),
            2 / (stop - start) * np.trapezoid(y * np.sin(phase), grid))


class BankCapacitance:
    """Differential capacitance that each coarse bit adds and each fine unit removes.

    The coarse bits come from a transient under the tank's own swing, because their off
    state is a junction that the swing moves. The fine units see a tenth of the swing behind
    their series caps, so they come from a small-signal run, which resolves an LSB exactly.
    """

    def __init__(self, corner, workdir, amplitude, freq, fbias, cbias):
        workdir = Path(workdir) / "bank"
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        spice.run(coarse_deck(corner, amplitude, freq, fbias, cbias), workdir, "coarse")
        log = spice.run(fine_deck(corner, freq, fbias, cbias), workdir, "fine")
        self.cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

        data = read_raw(workdir / "coarse.raw")
        t = data["time"]
        omega = 2 * np.pi * freq
        swing = []
        for k in range(COARSE_BITS + 1):
            current = 0.5 * (data["i(vsp%d)" % k] - data["i(vsn%d)" % k])
            cosine, _ = fundamental(t, current, freq, 1 / freq)
            swing.append(cosine / (omega * amplitude))
        self.coarse = [c - swing[0] for c in swing[1:]]

        found = spice.measures(log)
        missing = [p for p in ["reference"] + FINE_PINS if "cap_" + p not in found]
        if missing:
            raise BenchError("fine bank run gave no capacitance for %s" % ", ".join(missing))
        self.fine = {pin: found["cap_reference"] - found["cap_" + pin] for pin in FINE_PINS}
        if min(self.coarse) <= 0 or min(self.fine.values()) <= 0:
            raise BenchError("a bank element moves the wrong way: coarse %s, fine %s" % (self.coarse, self.fine))

    def coarse_added(self, coarse):
        return sum(c for i, c in enumerate(self.coarse) if (coarse >> i) & 1)

    def fine_removed(self, fine):
        levels = code_levels(0, fine)
        return sum(self.fine[pin] for pin in FINE_PINS if levels[pin])


class TuningModel:
    """1/(2 pi f)^2 as a quadratic in the bank's capacitance change, through three tank runs.

    A tank with constant L and fixed capacitance would be linear. The quadratic term takes up
    the pair's capacitance, which moves with the swing and so with the band.
    """

    def __init__(self, bank, runs):
        self.bank = bank
        x = [self.bank_change(r.coarse, r.fine) for r in runs]
        y = [1 / (2 * np.pi * r.frequency) ** 2 for r in runs]
        self.coefficients = np.polyfit(x, y, 2)

    def bank_change(self, coarse, fine):
        return self.bank.coarse_added(coarse) - self.bank.fine_removed(fine)

    def frequency(self, coarse, fine):
        return 1 / (2 * np.pi * math.sqrt(np.polyval(self.coefficients, self.bank_change(coarse, fine))))

    def band(self, target):
        """The coarse code whose mid fine code lies closest to target."""
        return min(range(COARSE_MAX + 1), key=lambda c: abs(self.frequency(c, FINE_MID) - target))


def bands_in_use(model):
    """Coarse codes whose band reaches into 4.9 to 5.1 GHz."""
    return [c for c in range(COARSE_MAX + 1)
            if model.frequency(c, 0) <= BAND_HIGH and model.frequency(c, FINE_MAX) >= BAND_LOW]


def overlap(model, bands):
    """Least overlap of adjacent bands as a share of a band, and the coarse code where it falls."""
    worst, where = None, None
    for c in range(COARSE_MAX):
        if c not in bands and c + 1 not in bands:
            continue
        width = model.frequency(c, FINE_MAX) - model.frequency(c, 0)
        share = 100 * (model.frequency(c + 1, FINE_MAX) - model.frequency(c, 0)) / width
        if worst is None or share < worst:
            worst, where = share, c
    return worst, where


def largest_fine_step(model, bands):
    """Largest step between adjacent fine codes on the given bands, and where it falls."""
    worst, where = 0.0, None
    for c in bands:
        f = [model.frequency(c, k) for k in range(FINE_MAX + 1)]
        for k in range(FINE_MAX):
            if f[k + 1] - f[k] > worst:
                worst, where = f[k + 1] - f[k], (c, k)
    return worst, where


def main():
    corner = spice.Corner()
    workdir = corner.dir / "dco"
    try:
        low = TankRun(corner, workdir, COARSE_MAX, 0)
        high = TankRun(corner, workdir, 0, FINE_MAX)

        # 1/f^2 is close to linear in the coarse code, which is enough to find a band near 5 GHz
        share = (1 / TARGET ** 2 - 1 / high.frequency ** 2) / (1 / low.frequency ** 2 - 1 / high.frequency ** 2)
        guess = min(COARSE_MAX, max(0, int(round(share * COARSE_MAX))))
        middle = TankRun(corner, workdir, guess, FINE_MID, record_bias=True)
        runs = [low, high, middle]
        bank = BankCapacitance(corner, workdir, middle.amplitude, middle.frequency, middle.fbias, middle.cbias)
        model = TuningModel(bank, runs)

        # the band that holds 5.000 GHz, run again to check the fit; one fine LSB up, so that
        # the check never repeats the middle run
        band = model.band(TARGET)
        check = TankRun(corner, workdir, band, FINE_MID + 1)
        runs.append(check)

        # the start on the bands for 4.9 and 5.1 GHz and on the band the product starts on,
        # with the start pin as in the product
        codes = [(model.band(BAND_LOW), "4p9"), (model.band(BAND_HIGH), "5p1"), (start_band(), "band")]
        starts = [TankRun(corner, workdir, code, FINE_MID, name="start_%s" % label, tail=start_block(corner.vdd))
                  for code, label in codes]
    except (spice.SimulationError, BenchError, RawFileError) as error:
        print("dco bench failed: %s" % error, file=sys.stderr)
        return 1

    bands = bands_in_use(model)
    if not bands:
        print("dco bench failed: no band reaches 4.9 to 5.1 GHz", file=sys.stderr)
        return 1
    share, share_at = overlap(model, bands)
    step, step_at = largest_fine_step(model, bands)
    model_error = check.frequency - model.frequency(check.coarse, check.fine)
    cpu = sum(r.cpu for r in runs + starts) + bank.cpu
    worst = max(runs + starts, key=lambda r: r.vdev)
    worst_start = max(starts, key=lambda r: r.vdev_start)
    kick = max(r.kick / r.amplitude for r in runs + starts)
    write_csv(corner, model, runs)

    for r in runs + starts:
        print("# tank, coarse %d fine %d: %.6f GHz, amplitude %.3f V, largest device voltage %.3f V (%s), "
              "kick %.2f mV, start %.2f ns, largest device voltage over the start %.3f V (%s), cpu %.1f s"
              % (r.coarse, r.fine, r.frequency / 1e9, r.amplitude, r.vdev, r.vdev_device, r.kick * 1e3,
                 r.start * 1e9, r.vdev_start, r.vdev_start_device, r.cpu))
    print("# start runs on the bands for 4.9 and 5.1 GHz and on the start band (coarse %d, %d and %d, fine %d) "
          "with the %s; start to %.0f%% of the settled amplitude"
          % (starts[0].coarse, starts[1].coarse, starts[2].coarse, FINE_MID, START_BLOCK.splitlines()[0][2:],
             100 * START_SHARE))
    print("# bank capacitance at %.3f V and %.4f GHz, cpu %.1f s" % (middle.amplitude, middle.frequency / 1e9, bank.cpu))
    print("# coarse bits add %s fF" % ", ".join("%.3f" % (c * 1e15) for c in bank.coarse))
    print("# fine units remove %s aF" % ", ".join("%s %.2f" % (p, bank.fine[p] * 1e18) for p in FINE_PINS))
    print("# bands %d to %d reach 4.9 to 5.1 GHz; least overlap between bands %d and %d; "
          "largest fine step on band %d from code %d to %d"
          % (bands[0], bands[-1], share_at, share_at + 1, step_at[0], step_at[1], step_at[1] + 1))

    print("f_min_ghz = %.5f" % (low.frequency / 1e9))
    print("f_max_ghz = %.5f" % (high.frequency / 1e9))
    print("overlap_pct = %.2f" % share)
    print("fine_step_khz = %.2f" % (step / 1e3))
    print("amplitude_v = %.4f" % check.amplitude)
    print("start_4p9_ns = %.3f" % (starts[0].start * 1e9))
    print("start_5p1_ns = %.3f" % (starts[1].start * 1e9))
    print("start_band_ns = %.3f" % (starts[2].start * 1e9))
    print("start_ns = %.3f" % (max(r.start for r in starts) * 1e9))
    print("kick_pct = %.3f" % (100 * kick))
    print("vdev_start_v = %.4f" % worst_start.vdev_start)
    print("vdev_max_v = %.4f" % max(worst.vdev, worst_start.vdev_start))
    print("model_error_khz = %.1f" % (model_error / 1e3))
    print("cpu_s = %.1f" % cpu)
    return 0


def write_csv(corner, model, runs):
    path = Path(corner.dir) / "tuning.csv"
    rows = ["# dco bench, corner %s, %s" % (corner.name, corner.bank_view()), "kind,coarse,fine,f_hz"]
    for c in range(COARSE_MAX + 1):
        for k in (0, FINE_MAX):
            rows.append("model,%d,%d,%.1f" % (c, k, model.frequency(c, k)))
    for r in runs:
        rows.append("tank,%d,%d,%.1f" % (r.coarse, r.fine, r.frequency))
    path.write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    sys.exit(main())
