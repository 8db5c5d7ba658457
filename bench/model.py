import math
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bbpll import spice
from bbpll.edges import crossings
from bbpll.raw import RawFileError, read_raw
from bench import dco, dco_noise
from model import budget

ROOT = Path(__file__).resolve().parents[1]
F_TARGET = budget.F_OUT

# reference source, a stated assumption: white floor over the detector's Nyquist band
REF_FLOOR_DBC = -150.0

LEESON_F = 3.0
PN_OFFSET = 1e6

# tracking gains in the logic's format, m * 2^(e - 8) fine LSB a decision, from the RTL's reset
# values like the calibration's settings
KP_START = budget.KP_RESET
KI_TRACK = budget.KI_RESET

# the settled mantissa's spread over 8 seeds, the tracking loop's 4 and 4 more calibrated as long;
# the calibration runs 11.5 ms, so that cal_settled comes about 7 ms into it
SPREAD_SEEDS = 8
CALIBRATION_CYCLES = 1800000

# detector search: bracket at the pins, then this many bisection steps
BRACKET = 8e-12
SEARCH_STEPS = 6


class ModelError(RuntimeError):
    pass


def cpu_seconds():
    return sum(cpu_split())


def cpu_split():
    """CPU seconds of this process and of its finished child processes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


class Ledger:
    """CPU seconds of each stage of the bench, split into Python and child processes."""

    def __init__(self):
        self.rows = []
        self.mark = cpu_split()

    def stage(self, name):
        now = cpu_split()
        self.rows.append((name, now[0] - self.mark[0], now[1] - self.mark[1]))
        self.mark = now

    def total(self):
        return sum(own + children for _, own, children in self.rows)


# dco

class DcoFit:
    """Tuning of the tank at the codes the fit needs, with 1/f^2 linear in both codes.

    Mid-scale and a second band locate the band of 5.000 GHz. The fine slope comes from the
    two ends of that band, and the coarse slope from mid-scale to the band's middle.
    """

    def __init__(self, corner, workdir):
        self.runs = []
        middle = self.tank(corner, workdir, 64, 128)
        second = self.tank(corner, workdir, 96 if middle.frequency > F_TARGET else 32, 128)
        slope = (second.frequency ** -2 - middle.frequency ** -2) / (second.coarse - 64)
        if slope <= 0:
            raise ModelError("the coarse code does not lower the frequency")
        band = int(round(64 + (F_TARGET ** -2 - middle.frequency ** -2) / slope))
        band = min(127, max(0, band))
        low = self.tank(corner, workdir, band, 0)
        high = self.tank(corner, workdir, band, 255)

        fine = (high.frequency ** -2 - low.frequency ** -2) / 255
        centre = (high.frequency ** -2 + low.frequency ** -2) / 2
        coarse = (centre - 127.5 * fine - (middle.frequency ** -2 - 128 * fine)) / (band - 64) \
            if band != 64 else slope
        base = middle.frequency ** -2 - 64 * coarse - 128 * fine
        self.tuning = budget.Tuning(base, coarse, fine)
        self.band = band
        self.amplitude = (low.amplitude + high.amplitude) / 2
        self.check = second
        self.check_error = second.frequency - self.tuning.frequency(second.coarse, 128)

    def tank(self, corner, workdir, coarse, fine):
        # default solver: KLU moves the fit in its seventh digit, and a change that small
        # already turns one run of the lock sweep into a false lock
        run = dco.TankRun(corner, workdir, coarse, fine)
        self.runs.append(run)
        return run


def bias_block(corner):
    """The bias block at its reset trim from the corner's netlist, with itail on its own node."""
    lines = dco.bias_block(corner.vdd).replace(" tail_ref ", " itail_unused ").splitlines()
    return "\n".join(line for line in lines if not line.startswith(".include")) + "\n"


def tank_ac(corner, workdir, coarse, fine, f_centre):
    """Differential impedance of the tank with the pair's tail off: Rp at the peak and Q
    from the -3 dB width."""
    # the bias block still feeds the next stages, and its itail goes to a dummy load
    tail = bias_block(corner) + "rdummy itail_unused 0 1k\n"
    deck = dco.tank_deck(corner, coarse, fine, tail=tail)
    deck = deck.replace(dco.start_lines(), "")
    deck = deck[:deck.index(".control")] + f"""iinj outn outp dc 0 ac 1
.control
set num_threads=1
ac lin 2001 {0.8 * f_centre:.6e} {1.2 * f_centre:.6e}
let zdiff = v(outp) - v(outn)
write tank_ac.raw zdiff
.endc
.end
"""
    workdir = Path(workdir) / "tank_ac"
    spice.run(deck, workdir, "tank_ac")
    data = read_raw(workdir / "tank_ac.raw")
    f = np.real(data["frequency"])
    z = np.abs(data["zdiff"])
    peak = int(np.argmax(z))
    if peak in (0, len(z) - 1):
        raise ModelError("the tank's resonance lies outside the ac sweep")
    half = z[peak] / math.sqrt(2)
    lower = np.interp(half, z[:peak + 1], f[:peak + 1])
    upper = np.interp(-half, -z[peak:], f[peak:])
    return z[peak], f[peak] / (upper - lower), f[peak]


# detector and divider

def bbpd_body():
    """The circuit of the detector's bench, refrx and div8 driving it, without its control."""
    lines = (ROOT / "bench/bbpd.sp").read_text().splitlines()[1:]
    text = "\n".join(lines)
    text = text[:text.index(".control")]
    return text.replace(".include sg13g2_stdcell.spice", ".include %s" % spice.stdcell_netlist())


# timing stages whose noise is taken by .noise, as (input node, output node) in the bench
REF_STAGES = [("ref_in", "xrefrx.ref_b"), ("xrefrx.ref_b", "xrefrx.refq"), ("xrefrx.refq", "xrefrx.out1"),
              ("xrefrx.out1", "xrefrx.out2"), ("xrefrx.out2", "xrefrx.out3"), ("xrefrx.out3", "ref"),
              ("ref", "xdut.ref_b"), ("xdut.ref_b", "xdut.clk")]
DIV_STAGES = [("div4", "xdiv8.ckb"), ("xdiv8.ckb", "xdiv8.ck"), ("xdiv8.xff3.s", "xdiv8.q3"),
              ("xdiv8.q3", "xdiv8.out1"), ("xdiv8.out1", "xdiv8.out2"), ("xdiv8.out2", "xdiv8.out3"),
              ("xdiv8.out3", "div_clk"), ("div_clk", "xdut.div_b"), ("xdut.div_b", "xdut.div_d")]
# timing stages that are no inverter: the transmission gate into the last flip-flop's slave,
# the tspc stage, cml2cmos and cml_div2
OTHER_STAGES = 4


def detector_deck(corner):
    saved = sorted({node for stage in REF_STAGES + DIV_STAGES for node in stage}
                   | {"xdut.outp", "xdut.outn", "xdut.vref", "early"})
    vectors = " ".join("v(%s)" % n for n in saved)
    return f"""* bbpd flip point through refrx and div8, no mismatch
.include {corner.header}
.include {corner.netlist}
{bbpd_body()}
.control
set num_threads=1
set step = 0
set shift = 0
set lo = 0
set hi = 0
while $step lt {3 + SEARCH_STEPS}
  if $step = 1
    let next_shift = {BRACKET:.4e} - $skew0
    set shift = $&next_shift
  end
  if $step = 2
    let next_shift = {-BRACKET:.4e} - $skew0
    set shift = $&next_shift
  end
  if $step gt 2
    let next_shift = ($lo + $hi) / 2
    set shift = $&next_shift
  end
  alterparam shift = $shift
  reset
  destroy all
  tran 5p 5.6n
  let half = v(vdd)[0] / 2
  let t_ref = -1
  let t_div = -1
  meas tran t_ref when v(ref)=$&half rise=1 td=2n
  meas tran t_div when v(div_clk)=$&half rise=1 td=2n
  let skew = t_div - t_ref
  let last = length(time) - 1
  let decision = v(xdut.q)[last] gt v(vdd)[last] / 2
  if $step = 0
    set skew0 = $&skew
  end
  if $step = 1
    set hi = $shift
    let polarity = decision
    set pol = $&polarity
  end
  if $step = 2
    set lo = $shift
  end
  if $step gt 2
    if decision = $pol
      set hi = $shift
    else
      set lo = $shift
    end
  end
  write detector_{{$step}}.raw {vectors}
  echo "step_$step = $&skew $&decision"
  let next = $step + 1
  set step = $&next
end
.endc
.end
"""


class Detector:
    """Flip point of the detector at its pins, regeneration of the latch, and the slew of
    every timing node at its crossing."""

    def __init__(self, corner, workdir):
        workdir = Path(workdir) / "detector"
        log = spice.run(detector_deck(corner), workdir, "detector")
        steps = []
        for k in range(3 + SEARCH_STEPS):
            m = [line for line in log.splitlines() if line.startswith("step_%d = " % k)]
            if len(m) != 1:
                raise ModelError("detector step %d printed nothing" % k)
            skew, decision = (float(v) for v in m[0].split("=")[1].split())
            steps.append((skew, decision > 0.5, read_raw(workdir / ("detector_%d.raw" % k))))

        # early high with div late is the loop's sign; the other sign is carried into the loop
        if abs(steps[1][0] - BRACKET) > 1e-12 or abs(steps[2][0] + BRACKET) > 1e-12:
            raise ModelError("the detector's bracket missed its skew at the pins")
        if steps[1][1] == steps[2][1]:
            raise ModelError("the detector gives one decision for div 8 ps late and early")
        self.sign = 1 if steps[1][1] else -1
        late = [s for s in steps[1:] if s[1] == steps[1][1]]
        early = [s for s in steps[1:] if s[1] != steps[1][1]]
        upper = min(s[0] for s in late)
        lower = max(s[0] for s in early)
        if lower >= upper:
            raise ModelError("decisions do not flip at one skew")
        self.offset = (upper + lower) / 2
        self.resolution = upper - lower

        # regeneration: time for the latch to reach half the supply against the distance from the flip
        vdd = corner.vdd
        times, distances = [], []
        for skew, _, data in steps[1:]:
            t = data["time"]
            clock = crossings(t, data["v(xdut.clk)"], vdd / 2, "rise")
            split = np.abs(data["v(xdut.outp)"] - data["v(xdut.outn)"])
            clock = clock[clock > 2e-9]
            after = (t > clock[0]) & (split > vdd / 2)
            if clock.size and after.any():
                times.append(t[after][0] - clock[0])
                distances.append(abs(skew - self.offset))
        times, distances = np.array(times), np.array(distances)
        near = distances > 0
        if near.sum() >= 3:
            slope, _ = np.polyfit(np.log(distances[near]), times[near], 1)
            self.tau = -slope
        else:
            self.tau = float("nan")
        self.decision_time = times.max() if times.size else float("nan")

        # slews from the run with no shift
        data = steps[0][2]
        t = data["time"]
        pin = crossings(t, data["v(ref)"], vdd / 2, "rise")
        pin = pin[pin > 2e-9][0]
        self.vref = float(np.mean(data["v(xdut.vref)"]))
        self.slews = {}
        for _, node in REF_STAGES + DIV_STAGES:
            level = self.vref if node == "xdut.div_d" else vdd / 2
            self.slews[node] = slew_at(t, data["v(%s)" % node], level, pin)


def slew_at(t, v, level, near):
    """|dv/dt| at the crossing of level nearest the time near."""
    edges = np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")])
    if edges.size == 0:
        raise ModelError("no crossing of %.3f V" % level)
    edge = edges[np.argmin(np.abs(edges - near))]
    k = int(np.clip(np.searchsorted(t, edge), 1, len(t) - 1))
    return abs((v[k] - v[k - 1]) / (t[k] - t[k - 1]))


# input sweep of a stage: a coarse pass over the supply, then the fine grid of 2 mV about
# the crossing that the coarse pass found, so that the fine points are those of a whole sweep
COARSE_SWEEP = 0.02
FINE_SWEEP = 0.002


def crossing_sweep(source, node, level, top):
    """Control lines that sweep source from 0 to top and leave it at the input where v(node)
    first crosses level, printing no_crossing = 1 when it never does."""
    lines = []
    for step, low, high, name in ((COARSE_SWEEP, "0", "%g" % top, "near"),
                                  (FINE_SWEEP, "$&low", "$&high", "cross")):
        if name == "cross":
            lines += ["let low = %g * floor(near / %g) - %g" % (FINE_SWEEP, FINE_SWEEP, COARSE_SWEEP),
                      "if low lt 0", "  let low = 0", "end",
                      "let high = low + %g" % (2 * COARSE_SWEEP + 2 * FINE_SWEEP)]
        lines += ["dc %s %s %s %g" % (source, low, high, step),
                  "let %s = -1" % name,
                  "meas dc %s when v(%s)=%.5f cross=1" % (name, node, level),
                  "if %s lt 0" % name, '  echo "no_crossing = 1"', "end"]
    return "\n".join(lines + ["alter %s dc = $&cross" % source]) + "\n"


def stage_noise(corner, workdir, name, force, node, level):
    """rms noise (V) at a stage's output with its input held where the output crosses level,
    over 1 MHz to 1 THz. ngspice prints the integrated total as an rms voltage."""
    deck = f"""* noise of one timing stage at its crossing
.include {corner.header}
.include {corner.netlist}
{bbpd_body()}
vforce {force} 0 dc 0 ac 1
.control
set num_threads=1
{crossing_sweep("vforce", node, level, corner.vdd)}noise v({node}) vforce dec 20 1e6 1e12
print onoise_total
.endc
.end
"""
    # one folder a stage: the two threads below must not share a .spiceinit
    log = spice.run(deck, Path(workdir) / "noise" / name, name)
    return stage_total(log, node)


def stage_total(log, node):
    """The integrated output noise of a stage run's log, which must have found its crossing."""
    found = spice.measures(log)
    if "no_crossing" in found or "onoise_total" not in found:
        raise ModelError("noise of %s: no crossing or no total" % node)
    return found["onoise_total"]


def timing_stages(corner, workdir, detector):
    """Every timing stage of both pin paths as (path, node, noise, slew, jitter), from its noise
    run and the detector search's slew."""
    jobs = [(path, "%s%d" % (path, k), force, node)
            for path, table in (("ref", REF_STAGES), ("div", DIV_STAGES))
            for k, (force, node) in enumerate(table)]

    # two runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        noise = list(pool.map(lambda job: stage_noise(
            corner, workdir, job[1], job[2], job[3],
            detector.vref if job[3] == "xdut.div_d" else corner.vdd / 2), jobs))
    return [(path, node, sigma, detector.slews[node], sigma / detector.slews[node])
            for (path, _, _, node), sigma in zip(jobs, noise)]


def decision_noise(stages):
    """rms decision noise (s) of the timing stages, with each of the OTHER_STAGES counted at the
    largest stage's jitter, and that largest jitter."""
    if not stages:
        raise ModelError("no timing stage to add up")
    largest = max(s[4] for s in stages)
    return math.sqrt(sum(s[4] ** 2 for s in stages) + OTHER_STAGES * largest ** 2), largest


def divider_deck(corner, amplitude):
    vdd = corner.vdd
    period = 1 / F_TARGET
    stop = 2e-9 + 3 * 32 * period
    return f"""* divider chain delay from a tank-like source at 5.000 GHz
.include {corner.header}
.include {corner.netlist}
.include {spice.stdcell_netlist()}
vdd vdd 0 {vdd}
{bias_block(corner)}rdummy itail_unused 0 1k
vsrcp srcp 0 sin({vdd} {amplitude / 2:.4f} {F_TARGET:.6e})
vsrcn srcn 0 sin({vdd} {-amplitude / 2:.4f} {F_TARGET:.6e})
rsrcp srcp inp 75
rsrcn srcn inn 75
.ic v(div2n)=0.8
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xdiv2 inp inn div2p div2n ibias_div vbias vdd 0 cml_div2
xc2c div2p div2n div2_cmos ibias_c2c vdd 0 cml2cmos
xtspc div2_cmos div4 vdd 0 tspc_div2
xdiv8 div4 rst div_clk st0 st1 st2 st3 vdd 0 div8
cw_inp inp 0 8f
cw_inn inn 0 8f
cw_div2p div2p 0 4f
cw_div2n div2n 0 4f
cw_div2_cmos div2_cmos 0 3f
cw_div4 div4 0 3f
cw_div_clk div_clk 0 10f
cl_div_clk div_clk 0 10f
cl_st0 st0 0 2f
cl_st1 st1 0 2f
cl_st2 st2 0 2f
cl_st3 st3 0 2f
.option method=trap klu
.control
set num_threads=1
tran {period / 50:.4e} {stop:.4e} 0 {period / 50:.4e}
write divider.raw v(srcp) v(srcn) v(div2p) v(div2n) v(div2_cmos) v(div4) v(div_clk)
.endc
.end
"""


def divider_delay(corner, workdir, amplitude):
    """Delay from the tank's rising zero crossing to div_clk, stage by stage, so that every
    step back is shorter than its input's period."""
    workdir = Path(workdir) / "divider"
    spice.run(divider_deck(corner, amplitude), workdir, "divider")
    data = read_raw(workdir / "divider.raw")
    t = data["time"]
    half = corner.vdd / 2
    out = crossings(t, data["v(div_clk)"], half, "rise")
    out = out[out > 2.5e-9]
    if len(out) < 2:
        raise ModelError("div_clk gave %d edges" % len(out))
    if abs((out[1] - out[0]) * F_TARGET - 32) > 0.05:
        raise ModelError("the divider chain does not divide by 32")
    chain = [crossings(t, data["v(div4)"], half, "rise"),
             crossings(t, data["v(div2_cmos)"], half, "rise"),
             np.concatenate([crossings(t, data["v(div2p)"] - data["v(div2n)"], 0, d) for d in ("rise", "fall")]),
             crossings(t, data["v(srcp)"] - data["v(srcn)"], 0, "rise")]
    edge = out[-1]
    for stage in chain:
        stage = np.sort(stage)
        before = stage[stage < edge]
        if before.size == 0:
            raise ModelError("no input edge ahead of the divider's output")
        edge = before[-1]
    return out[-1] - edge


# lock time through the logic's phase-domain environment

LOCK_RUN_US = 14.0
LOCK_PHASES = 16
# dco tuning moved by these amounts, so that the band search ends on either side of 5.000 GHz
LOCK_SHIFTS = (-1.5e6, 1.5e6)
LOCK_ERROR_PS = 15.0
ACQUIRE = 3

# The sequencer waits this long for the bias and the DCO's start before the band search, at the
# register's reset value. A tank that starts more slowly delays the lock by the excess.
BIAS_WAIT = budget.RESET[budget.ADDRESS["bias_wait"]] * budget.T_REF


def lock_environment():
    return all((ROOT / name).exists() for name in ("model/pll_env.sv", "model/pll_phase_tb.sv"))


def compile_environment(workdir):
    sources = [ROOT / "model/pll_env.sv", ROOT / "model/pll_phase_tb.sv"]
    sources += sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "pll_logic_cosim.sv")
    image = Path(workdir) / "phase.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", "pll_phase_tb", "-o", str(image)] + [str(p) for p in sources],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise ModelError("iverilog failed on the phase-domain environment:\n" + done.stdout[-2000:])
    return image


def lock_run(image, workdir, name, plusargs):
    trace = Path(workdir) / (name + ".trace")
    command = ["vvp", "-n", str(image)] + ["+%s=%s" % item for item in plusargs.items()]
    command.append("+trace=%s" % trace)
    done = subprocess.run(command, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(workdir) / (name + ".log")).write_text(done.stdout)
    found = spice.measures(done.stdout)
    if done.returncode != 0 or "lock_time_us" not in found or "phase_error_ps" not in found:
        raise ModelError("phase-domain run %s printed no lock time" % name)

    # fine code on entering ACQUIRE, against the code of 5.000 GHz in that band
    found["residual_lsb"] = float("nan")
    for line in trace.read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and int(words[4]) == ACQUIRE:
            found["entry_coarse"] = int(words[2])
            found["entry_fine"] = float(words[3])
            break
    return found


def lock_sweep(workdir, tuning, sources, div_delay, ledger=None):
    """Lock from reset over starting phases across a reference period and both sides of the
    band search's residual, one run at a time."""
    workdir = Path(workdir) / "lock"
    image = compile_environment(workdir)
    if ledger is not None:
        ledger.stage("icarus compile")
    runs = []
    for shift in LOCK_SHIFTS:
        base = tuning.base - 2 * shift / F_TARGET ** 3
        shifted = budget.Tuning(base, tuning.coarse, tuning.fine)
        for k in range(LOCK_PHASES):
            phase = k * budget.T_REF / LOCK_PHASES
            plusargs = {"inv_f2_base": "%.6e" % base, "inv_f2_coarse": "%.6e" % tuning.coarse,
                        "inv_f2_fine": "%.6e" % tuning.fine, "dco_jitter_fs": "%.4f" % (sources.dco_period * 1e15),
                        "pd_offset_ps": "%.4f" % (-sources.offset * 1e12), "pd_sigma_ps": "%.4f" % (sources.detector * 1e12),
                        "div_delay_ps": "%.2f" % (div_delay * 1e12), "ref_jitter_fs": "%.2f" % (sources.reference * 1e15),
                        "ref_phase_ps": "%.2f" % (phase * 1e12), "seed": str(k + 1), "run_us": "%.1f" % LOCK_RUN_US,
                        "mode": "reset"}
            found = lock_run(image, workdir, "lock_%+.1fmhz_%02d" % (shift / 1e6, k), plusargs)
            if "entry_coarse" in found:
                ideal = (F_TARGET ** -2 - shifted.base - shifted.coarse * found["entry_coarse"]) / shifted.fine
                found["residual_lsb"] = found["entry_fine"] - ideal
            found["shift"] = shift
            found["phase"] = phase
            runs.append(found)
    if ledger is not None:
        ledger.stage("icarus lock runs")
    return runs


def settled_spread(tuning, sources, coarse, fine, tracking):
    """The settled mantissa over the tracking loop's seeds and as many more, each calibrated as long."""
    seeds = tuple(range(1 + SPREAD_SEEDS // 2, 1 + SPREAD_SEEDS))
    loop = budget.PhaseLoop(tuning, sources, KP_START, KI_TRACK, copies=len(seeds), seeds=seeds,
                            coarse=coarse, fine=fine)
    loop.run(CALIBRATION_CYCLES, calibrate=True)
    gains = np.hstack([tracking.block_gains, loop.block_gains])
    settled = np.hstack([tracking.block_settled, loop.block_settled])
    try:
        return budget.settled_spread(gains, settled), gains[-1] / 16, ""
    except budget.BudgetError as error:
        return None, gains[-1] / 16, str(error)


def lock_figure(run):
    if run["lock_time_us"] < 0 or run["phase_error_ps"] > LOCK_ERROR_PS:
        return LOCK_RUN_US
    return run["lock_time_us"]


def lock_time(run, start):
    """Lock figure of a run in us, with the time that the tank's start (s) takes beyond BIAS_WAIT."""
    return lock_figure(run) + max(0.0, start - BIAS_WAIT) * 1e6


def main():
    corner = spice.Corner()
    spice.yield_to_whole_loop()
    workdir = corner.dir / "model"
    started = time.time()
    ledger = Ledger()

    fit = DcoFit(corner, workdir)
    tuning = fit.tuning
    tank_start = max(r.start for r in fit.runs)
    bias_settle = dco.bias_settling(corner, workdir)
    start = bias_settle + tank_start
    ledger.stage("tank transients")
    rp, q, f_peak = tank_ac(corner, workdir, fit.band, 128, F_TARGET)
    ledger.stage("tank ac")
    leeson = budget.leeson(PN_OFFSET, F_TARGET, q, fit.amplitude, rp, LEESON_F, corner.temp)

    # L(f) = white / f^2 + flicker / f^3 from the dco_noise bench's .noise and ISF
    dco_result = dco_noise.measure(corner, workdir / "dco_noise")
    white, flicker = dco_result.noise.coefficients()
    pn = dco_result.noise.dbc(PN_OFFSET)
    dco_jitter = math.sqrt(white / F_TARGET ** 3)
    ledger.stage("dco_noise")

    detector = Detector(corner, workdir)
    ledger.stage("detector search")
    div_delay = divider_delay(corner, workdir, fit.amplitude)
    ledger.stage("divider chain")

    stages = timing_stages(corner, workdir, detector)
    ledger.stage("stage noise")
    pd_sigma, largest = decision_noise(stages)
    ref_jitter = budget.floor_jitter(REF_FLOOR_DBC, budget.F_REF)
    sources = budget.Sources(dco_jitter, ref_jitter, pd_sigma, detector.offset, detector.sign, flicker)

    coarse, fine = tuning.band()
    tracking = budget.Tracking(tuning, sources, KP_START, KI_TRACK, coarse=coarse, fine=fine,
                               calibration_cycles=CALIBRATION_CYCLES)
    ledger.stage("python loop")
    spread = settled_spread(tuning, sources, coarse, fine, tracking)
    ledger.stage("python calibration spread")
    lock = lock_sweep(workdir, tuning, sources, div_delay, ledger) if lock_environment() else None
    cpu = cpu_seconds()

    print("# figures from the model: block runs at %s, fit, the phase-domain loop in python and "
          "the logic's phase-domain environment in icarus" % corner.name)
    for r in fit.runs:
        print("# model fit, tank coarse %d fine %d: %.6f GHz, amplitude %.3f V, start %.2f ns, cpu %.1f s"
              % (r.coarse, r.fine, r.frequency / 1e9, r.amplitude, r.start * 1e9, r.cpu))
    print("# model fit, 1/f^2 = %.6e + %.6e coarse %+.6e fine s^2; band %d, fine %.2f for 5.000 GHz; "
          "fine step %.1f kHz; error at coarse %d fine 128 %.1f kHz"
          % (tuning.base, tuning.coarse, tuning.fine, coarse, fine, tuning.fine_step(coarse, fine) / 1e3,
             fit.check.coarse, fit.check_error / 1e3))
    print("# model fit, tank with the tail off: Rp %.1f ohm, Q %.2f at %.4f GHz" % (rp, q, f_peak / 1e9))
    print("# model noise, dco from the dco_noise bench's .noise and impulse sensitivity function at coarse %d: "
          "%.1f dBc/Hz at 1 MHz, flicker corner %.1f kHz, %.2f fs a cycle of white period jitter; Leeson with "
          "F = 3 and the Q and amplitude above gives %.1f dBc/Hz" % (dco_result.coarse, pn, dco_result.noise.corner() / 1e3,
                                                                   dco_jitter * 1e15, leeson))
    print("# model noise, reference floor %.0f dBc/Hz (assumed) over 78.125 MHz: %.1f fs an edge"
          % (REF_FLOOR_DBC, ref_jitter * 1e15))
    for path, node, sigma, slew, jitter in stages:
        print("# model noise, %s stage %s: %.3f mV rms, %.2f V/ns, %.1f fs" % (path, node, sigma * 1e3, slew * 1e-9, jitter * 1e15))
    print("# model noise, %d stages that are no inverter counted at %.1f fs each; decision noise %.1f fs"
          % (OTHER_STAGES, largest * 1e15, pd_sigma * 1e15))
    print("# model detector: flip at %.3f ps (resolved to %.3f ps), sign %+d, regeneration %.1f ps; divider delay %.1f ps"
          % (detector.offset * 1e12, detector.resolution * 1e12, detector.sign, detector.tau * 1e12, div_delay * 1e12))
    cal = budget.CALIBRATION
    print("# model loop: the RTL's reset values (%s): calibration lags %d and %d, target %d/128, block 2^%d, "
          "mantissa %d to %d; tracking Kp %d at 2^%d, Ki %s at 2^%d"
          % (budget.REGISTERS.relative_to(ROOT), cal.lag_a, cal.lag_b, cal.target, cal.block, cal.kp_min, cal.kp_max,
             KP_START[0], KP_START[1], "following Kp" if budget.KI_FOLLOW else KI_TRACK[0], KI_TRACK[1]))
    block_us = (1 << cal.block) * budget.T_REF * 1e6
    print("# model loop: kp mantissa per seed %s, cal_settled after %s blocks of %.0f us, detector rms %.1f fs, "
          "modulation %.2f fs"
          % (" ".join(str(k) for k in tracking.kp_m),
             " ".join("%d" % ((c + 1) >> cal.block) if c >= 0 else "none" for c in tracking.settled_at),
             block_us, tracking.error_rms * 1e15, tracking.amplitude * 1e15))
    figures, final, spread_error = spread
    if figures is None:
        print("# model loop: %s, so the settled mantissa's spread is not printed; at the end of the calibration run %s"
              % (spread_error, " ".join("%.2f" % k for k in final)))
    else:
        mean, least, largest, deviation = figures
        print("# model loop: settled mantissa over %d seeds, every block end from cal_settled: mean %.2f, %.2f to %.2f, "
              "largest deviation %.1f%%; at the end of the calibration run %s"
              % (SPREAD_SEEDS, mean, least, largest, deviation, " ".join("%.2f" % k for k in final)))
    print("# model loop: decision correlation after calibration %s, calibrated difference %+.4f"
          % (" ".join("%d: %+.4f" % (lag, float(np.mean(tracking.correlation[lag]))) for lag in range(1, 11)),
             float(np.mean(cal.statistic(tracking.correlation)))))
    for f, g in zip(tracking.frequencies, tracking.gains):
        print("# model loop: transfer at %.3f MHz %.2f dB" % (f / 1e6, 20 * math.log10(g) if g > 0 else -math.inf))
    print("# model loop: output jitter 10 kHz to 78 MHz %.1f fs, reference %.1f fs and dco %.1f fs of it "
          "and dco flicker %.1f fs by the measured transfer"
          % ((tracking.jitter * 1e15,) + tuple(x * 1e15 for x in tracking.parts(sources, flicker))))
    if lock is None:
        print("# model lock: model/pll_phase_tb.sv is missing, so lock_time_us is not printed")
    else:
        worst = max(lock, key=lambda r: lock_figure(r))
        residuals = [r["residual_lsb"] for r in lock if not math.isnan(r["residual_lsb"])]
        for r in lock:
            print("# model lock: shift %+.1f MHz, phase %6.1f ps: lock %.3f us, largest error after it %.2f ps, "
                  "residual %+.2f LSB, state %d" % (r["shift"] / 1e6, r["phase"] * 1e12, r["lock_time_us"],
                                                   r["phase_error_ps"], r["residual_lsb"], r["state"]))
        print("# model lock: %d runs of %.0f us, residual at the search's end from %+.2f to %+.2f LSB; a run that "
              "never locks or leaves +-%.0f ps counts as the run's length"
              % (len(lock), LOCK_RUN_US, min(residuals, default=float("nan")), max(residuals, default=float("nan")),
                 LOCK_ERROR_PS))
        print("# model lock: the bias settles in %.1f ns from its enable and the fit's tanks start in %.2f ns at "
              "most from the kick, %.1f ns in all, against BIAS_WAIT of %d cycles (%.1f ns, the reset value in %s); "
              "lock_time_us adds %.3f us for the excess"
              % (bias_settle * 1e9, tank_start * 1e9, start * 1e9, budget.RESET[budget.ADDRESS["bias_wait"]],
                 BIAS_WAIT * 1e9, budget.REGISTERS.relative_to(ROOT), max(0.0, start - BIAS_WAIT) * 1e6))

    print("inv_f2_base = %.6e" % tuning.base)
    print("inv_f2_coarse = %.6e" % tuning.coarse)
    print("inv_f2_fine = %.6e" % tuning.fine)
    print("fine_step_khz = %.2f" % (tuning.fine_step(coarse, fine) / 1e3))
    print("tank_q = %.3f" % q)
    print("amplitude_v = %.4f" % fit.amplitude)
    print("dco_pn_1mhz_dbc = %.2f" % pn)
    print("pn_1mhz_leeson_dbc = %.2f" % leeson)
    print("dco_jitter_fs = %.3f" % (dco_jitter * 1e15))
    print("ref_jitter_fs = %.2f" % (ref_jitter * 1e15))
    print("pd_offset_ps = %.3f" % (detector.offset * 1e12))
    print("pd_sigma_ps = %.4f" % (pd_sigma * 1e12))
    print("div_delay_ps = %.2f" % (div_delay * 1e12))
    print("cal_kp_m = %d" % int(np.median(tracking.kp_m)))
    print("cal_target = %.4f" % (cal.target / 128))
    if figures is not None:
        print("cal_settled_kp_mean = %.3f" % mean)
        print("cal_settled_kp_min = %.3f" % least)
        print("cal_settled_kp_max = %.3f" % largest)
        print("cal_settled_deviation_pct = %.2f" % deviation)
    if tracking.bandwidth is not None:
        print("bandwidth_mhz = %.4f" % (tracking.bandwidth / 1e6))
    else:
        print("# model loop: no -3 dB point in the sweep (%s), so bandwidth_mhz is not printed" % tracking.bandwidth_error)
    print("jitter_ps = %.4f" % (tracking.jitter * 1e12))
    print("bias_settle_ns = %.1f" % (bias_settle * 1e9))
    print("tank_start_ns = %.3f" % (tank_start * 1e9))
    print("start_ns = %.3f" % (start * 1e9))
    if lock is not None:
        print("lock_time_us = %.4f" % lock_time(worst, start))
    for name, own, children in ledger.rows:
        print("# model cpu, %s: %.1f s in python, %.1f s in simulators, %.1f%% of the bench"
              % (name, own, children, 100 * (own + children) / ledger.total()))
    for name, folder, seconds in spice.usage:
        print("# model cpu, ngspice %s: %.1f s" % (Path(folder).relative_to(workdir), seconds))
    print("wall_min = %.2f" % ((time.time() - started) / 60))
    print("cpu_min = %.2f" % (cpu / 60))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, spice.SimulationError, budget.BudgetError, RawFileError, ValueError,
            dco.BenchError, dco_noise.BenchError, dco_noise.IsfError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
