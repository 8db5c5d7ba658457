import math

import numpy as np

from bbpll.edges import crossings

L_NOMINAL = 0.6e-9
C_COARSE_STEP = 4.8e-15
TANK_DEFAULTS = {"g_loss": 6.62e-3, "start_gain": 2}

CODE_PINS = (["coarse%d" % i for i in range(7)] + ["fine_t%d" % i for i in range(15)]
             + ["fine_b%d" % i for i in range(4)])


class FitError(ValueError):
    pass


def tank_capacitance(l, f):
    return 1 / (l * (2 * math.pi * f) ** 2)


def fit_tank(coarse, first, second, coil_l, amplitude):
    """Resonator parameters from the DCO frequency at two fine codes of one coarse band.

    first and second are (fine code, frequency in Hz). The coil follows the corner's
    coil_l, the fine step and the fixed capacitance come from the two runs.
    """
    (code_a, f_a), (code_b, f_b) = first, second
    if code_a == code_b:
        raise FitError("the two runs share fine code %d" % code_a)
    if not (f_a > 0 and f_b > 0 and amplitude > 0 and coil_l > 0):
        raise FitError("frequency, amplitude and coil_l must be positive")
    l = L_NOMINAL * coil_l
    c_a, c_b = tank_capacitance(l, f_a), tank_capacitance(l, f_b)
    c_fine_step = (c_a - c_b) / (code_b - code_a)
    if c_fine_step <= 0:
        raise FitError("fine code does not lower the tank capacitance")
    c_fixed = c_a + code_a * c_fine_step - coarse * C_COARSE_STEP
    return dict(TANK_DEFAULTS, l=l, c_fixed=c_fixed, c_coarse_step=C_COARSE_STEP,
                c_fine_step=c_fine_step, amplitude=amplitude)


def retune(tank, f_run, f_wanted):
    """Move the fixed capacitance so that a run at f_run would have given f_wanted.

    The limiter's harmonics pull the resonator a little below 1/(2 pi sqrt(LC)). The fit put
    the LC resonance of the run's codes at f_wanted, which gives their capacitance.
    """
    scale = (f_run / f_wanted) ** 2
    tuned = dict(tank)
    total = tank_capacitance(tank["l"], f_wanted)
    tuned["c_fixed"] = tank["c_fixed"] + total * (scale - 1)
    return tuned


def _latest_before(edges, times):
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise FitError("an output edge has no input edge before it")
    return edges[index]


def chain_delay(t, stages, start=0.0):
    """Delay from the DCO's rising zero crossing to the rising edges of the chain's last node.

    stages lists (signal, level) from the DCO's differential voltage to the divider's output.
    Each output edge is traced back through the latest crossing of either direction of the
    stage before it, and the trace ends on the latest rising DCO crossing. The median over the
    output edges after start is returned.
    """
    if len(stages) < 2:
        raise FitError("a chain needs an input and an output")
    signal, level = stages[-1]
    times = crossings(t, signal, level, "rise")
    times = times[times >= start]
    if len(times) == 0:
        raise FitError("no output edge after %g s" % start)
    ends = times
    for signal, level in reversed(stages[1:-1]):
        edges = np.sort(np.concatenate([crossings(t, signal, level, "rise"),
                                        crossings(t, signal, level, "fall")]))
        times = _latest_before(edges, times)
    signal, level = stages[0]
    times = _latest_before(crossings(t, signal, level, "rise"), times)
    return float(np.median(ends - times))


def update_means(errors, first=0):
    """Errors averaged over each filter update, two reference cycles from index first."""
    errors = np.asarray(errors, dtype=float)[first:]
    pairs = len(errors) // 2
    return errors[:2 * pairs].reshape(pairs, 2).mean(axis=1)


def step_error(reference, other, step, first=0):
    """Largest difference of two error trajectories over filter updates, share of step (%).

    Both start at the same reference edge. The shorter one sets the length.
    """
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise FitError("non-finite error")
    if step == 0:
        raise FitError("zero step")
    count = min(len(reference), len(other))
    if count - first < 4:
        raise FitError("trajectories of %d and %d edges are too short" % (len(reference), len(other)))
    difference = update_means(reference[:count], first) - update_means(other[:count], first)
    return 100 * float(np.max(np.abs(difference))) / abs(step)


def dco_lines(name, tank, codes, outp="outp", outn="outn", vdd="vdd"):
    """The Verilog-A resonator with its model card, and a kick that starts it."""
    pins = " ".join(codes)
    card = " ".join("%s=%.6g" % item for item in sorted(tank.items()))
    return (f"ndco {outp} {outn} {vdd} 0 {pins} {name}\n"
            f".model {name} dco {card}\n")


def divider_lines(outp, outn, out, t_bridge, t_div, vdd, t_edge):
    """Divide by 32 from the DCO's zero crossing to an analog output with a ramp of t_edge."""
    return (f"adco_clock [%vd({outp} {outn})] [dco_clock] dco_bridge\n"
            f".model dco_bridge adc_bridge in_low=0 in_high=0 rise_delay={t_bridge:.4e} fall_delay={t_bridge:.4e}\n"
            f"adivide dco_clock div_digital divide32\n"
            f".model divide32 d_fdiv div_factor=32 high_cycles=16 i_count=17 rise_delay={t_div:.4e} fall_delay={t_div:.4e}\n"
            f"adiv_out [div_digital] [{out}] divider_out\n"
            f".model divider_out dac_bridge out_low=0 out_high={vdd:.4f} t_rise={t_edge:.4e} t_fall={t_edge:.4e}\n")


def sweep_offset(skews, decisions, count):
    """Offset and hysteresis of a detector from a sweep of count skews up and count back down.

    skews are the errors at the detector's pins (div late positive), decisions are true where
    the detector asked to speed up. Each direction's threshold lies midway between the last
    skew decided one way and the first decided the other.
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if len(skews) < 2 * count or len(decisions) < 2 * count:
        raise FitError("the sweep holds %d skews and %d decisions, %d needed"
                       % (len(skews), len(decisions), 2 * count))
    thresholds = []
    for part in (slice(0, count), slice(count, 2 * count)):
        s, d = skews[part], decisions[part]
        if d.all() or not d.any():
            raise FitError("the detector did not change its decision over the sweep")
        low, high = np.max(s[~d]), np.min(s[d])
        if high < low:
            low, high = high, low
        thresholds.append((low + high) / 2)
    rising, falling = thresholds
    return (rising + falling) / 2, rising - falling


def read_model_errors(path):
    """Phase errors (s) at each reference edge from the table that model/loop.sp prints."""
    rows = []
    for line in open(path):
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            rows.append(float(fields[3]))
    if not rows:
        raise FitError("%s holds no phase error table" % path)
    return np.array(rows)
