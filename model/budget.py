import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
F_REF = 156.25e6
T_REF = 1 / F_REF
N_DIV = 32
F_OUT = N_DIV * F_REF

FINE_MAX = 255
CODE_MAX = FINE_MAX << 16
FRACTION = (1 << 16) - 1

# lfsr and dither as in the logic
LFSR_SEED = 0xACE1
LFSR_TAPS = 0xB400
DITHER_BITS = 10


class BudgetError(ValueError):
    pass


# the product's register reset values, read from the RTL's reset_value function
REGISTERS = Path(__file__).resolve().parents[1] / "rtl" / "pll_regs.sv"
RESET_ENTRY = re.compile(r"^(\d+|default)\s*:\s*return\s+8'([hdb])([0-9a-fA-F_]+)\s*;$")
RADIX = {"h": 16, "d": 10, "b": 2}
ADDRESS = {"control": 0, "kp_trk_m": 16, "kp_trk_e": 17, "ki_trk_m": 18, "ki_trk_e": 19, "bias_wait": 20,
           "cal_lag": 31, "cal_target": 32, "cal_block": 33, "cal_kp_min": 34, "cal_kp_max": 35}


def reset_values(path=REGISTERS):
    """Address to reset value of every writable register of pll_regs, from its reset_value function."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError("cannot read the register reset values: %s" % error)
    writable = re.search(r"localparam\s+int\s+WRITABLE\s*=\s*(\d+)\s*;", text)
    body = re.search(r"function\s+automatic\s+logic\s*\[7:0\]\s*reset_value\s*\(.*?\);\s*case\s*\(\s*\w+\s*\)"
                     r"(.*?)endcase", text, re.S)
    if not writable or not body:
        raise BudgetError("%s: no WRITABLE count or no case in function reset_value" % path.name)
    values = {}
    for line in body.group(1).splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        entry = RESET_ENTRY.match(line)
        if not entry:
            raise BudgetError("%s: cannot read the reset value in '%s'" % (path.name, line))
        address, radix, digits = entry.groups()
        value = int(digits.replace("_", ""), RADIX[radix])
        if address == "default":
            continue
        if value > 255 or int(address) in values:
            raise BudgetError("%s: reset value of address %s is out of range or repeated" % (path.name, address))
        values[int(address)] = value
    names = {address: name for name, address in ADDRESS.items()}
    missing = sorted((set(range(int(writable.group(1)))) | set(names)) - set(values))
    if missing:
        raise BudgetError("%s: reset_value has no entry for %s" % (
            path.name, ", ".join("address %d%s" % (a, " (%s)" % names[a] if a in names else "") for a in missing)))
    return values


def signed_field(value, bits=4):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


RESET = reset_values()
RESET_LAGS = (RESET[ADDRESS["cal_lag"]] & 15, RESET[ADDRESS["cal_lag"]] >> 4)

# loop-gain calibration as pll_gain_cal: sign-sign on the tracking Kp mantissa, steps of a
# sixteenth of the gain, from the correlation of each decision with the one lag_a edges before,
# less its correlation with the one lag_b edges before (none with lag_b at 0).
# lag_a lies beyond the loop's latency of four edges, where the correlation falls with Kp, and
# the short lag_b takes out the DCO's flicker, which lifts every short lag alike.
# From the fourth turn the step halves after DESCENT blocks, then after twice as many, and so on
# down to a 256th of the gain, which sets the settled flag. Each block decides the gain's side
# only weakly, so the gain at the fourth turn still carries the sixteenths' wander, and the
# halving steps average it out much as a running mean would. RUN_STEPS steps one way take the
# step back up by one halving.
class Calibration:
    REVERSALS = 4
    STEP_SHIFT = 4
    SETTLED_SHIFT = 8
    FULL_BLOCK = 14
    DESCENT = 8
    RUN_STEPS = 16

    def __init__(self, lag_a=None, lag_b=None, target=None, block=None, kp_min=None, kp_max=None):
        written = {"lag_a": RESET_LAGS[0] if lag_a is None else lag_a,
                   "lag_b": RESET_LAGS[1] if lag_b is None else lag_b,
                   "target": signed_field(RESET[ADDRESS["cal_target"]], 8) if target is None else target,
                   "block": RESET[ADDRESS["cal_block"]] & 15 if block is None else block,
                   "kp_min": RESET[ADDRESS["cal_kp_min"]] if kp_min is None else kp_min,
                   "kp_max": RESET[ADDRESS["cal_kp_max"]] if kp_max is None else kp_max}
        if (not 0 <= written["lag_a"] <= 15 or not 0 <= written["lag_b"] <= 15 or not -128 <= written["target"] <= 127
                or not 0 <= written["block"] <= 15 or not 0 <= written["kp_min"] <= 255
                or not 0 <= written["kp_max"] <= 255):
            raise BudgetError("calibration setting out of its register's range")
        self.written = written

        # settings the calibration cannot use, clamped as in pll_gain_cal
        lag_a, lag_b = written["lag_a"], written["lag_b"]
        lags_unusable = lag_a == 0 or (lag_b != 0 and lag_b >= lag_a)
        self.lag_a, self.lag_b = RESET_LAGS if lags_unusable else (lag_a, lag_b)
        self.target, self.block = written["target"], max(written["block"], 1)
        self.kp_max = max(written["kp_max"], 1)
        self.kp_min = min(max(written["kp_min"], 1), self.kp_max)
        self.guard = (lags_unusable or written["kp_min"] == 0 or written["kp_max"] == 0
                      or written["kp_min"] > written["kp_max"] or written["block"] == 0)

    @classmethod
    def from_registers(cls, values):
        return cls(lag_a=values[ADDRESS["cal_lag"]] & 15, lag_b=values[ADDRESS["cal_lag"]] >> 4,
                   target=signed_field(values[ADDRESS["cal_target"]], 8), block=values[ADDRESS["cal_block"]] & 15,
                   kp_min=values[ADDRESS["cal_kp_min"]], kp_max=values[ADDRESS["cal_kp_max"]])

    def register_values(self):
        w = self.written
        return {"cal_lag": w["lag_a"] | w["lag_b"] << 4, "cal_target": w["target"] & 255, "cal_block": w["block"],
                "cal_kp_min": w["kp_min"], "cal_kp_max": w["kp_max"]}

    def start(self, kp_start):
        """Mantissa loaded on a restart, kp_start pulled within the bounds."""
        return min(max(kp_start, self.kp_min), self.kp_max)

    def flagged(self, kp_start):
        """cal_guard for these settings and this start."""
        return self.guard or self.start(kp_start) != kp_start

    def statistic(self, correlations):
        """The calibrated quantity from the decision correlations by lag."""
        value = correlations[self.lag_a]
        return value - correlations[self.lag_b] if self.lag_b else value

    @property
    def fine_shift(self):
        """The settled step's shift, a bit less for each bit the block is shorter than FULL_BLOCK."""
        return max(self.SETTLED_SHIFT - max(self.FULL_BLOCK - self.block, 0), self.STEP_SHIFT)

    @property
    def descent_end(self):
        """Blocks from the fourth turn to the finest step on full blocks."""
        return self.DESCENT * ((1 << (self.SETTLED_SHIFT - self.STEP_SHIFT - 1)) - 1)

    def stage(self, descent):
        """Halvings of the step below a sixteenth after descent blocks, less one, within the block's
        finest step (-1 where that is a sixteenth)."""
        passed = 0
        while passed < self.SETTLED_SHIFT - self.STEP_SHIFT - 1 and descent >= self.DESCENT * ((2 << passed) - 1):
            passed += 1
        return min(passed, self.fine_shift - self.STEP_SHIFT - 1)

    def shift(self, turned, descent, same_way):
        """The step's shift from the count of turns, the blocks of the descent and the steps in one
        direction."""
        stage = self.stage(descent)
        if turned < self.REVERSALS or same_way == self.RUN_STEPS - 1 or stage < 0:
            return self.STEP_SHIFT
        return self.STEP_SHIFT + 1 + stage

    def block_end(self, gain, above, state):
        """One copy's gain (mantissa in 1/16), cal_limit and state after a block's end, the state being
        turns, descent, steps one way, last direction, stepped and settled."""
        turns, descent, same_way, raised, stepped, settled = state
        step = max(gain >> self.shift(turns, descent, same_way), 1)
        candidate = gain + step if above else max(gain - step, 0)
        high, low = self.kp_max << 4, self.kp_min << 4
        limit = candidate > high or candidate < low
        gain = min(max(candidate, low), high)

        descending = turns == self.REVERSALS and same_way != self.RUN_STEPS - 1
        onward = min(same_way + 1, self.RUN_STEPS - 1) if stepped and above == raised else 0
        stage = self.stage(descent)
        if descending and onward == self.RUN_STEPS - 1 and stage > 0:
            descent, onward = self.DESCENT * ((1 << (stage - 1)) - 1), 0
        elif descending and descent < self.descent_end:
            descent += 1
        if stepped and above != raised and turns < self.REVERSALS:
            turns += 1
        settled = settled or (turns == self.REVERSALS and self.shift(turns, descent, onward) == self.fine_shift)
        return gain, limit, (turns, descent, onward, above, True, settled)


CALIBRATION = Calibration.from_registers(RESET)

# tracking gains at reset as (mantissa, exponent), Ki following Kp when ki_follow is set
KP_RESET = (RESET[ADDRESS["kp_trk_m"]], signed_field(RESET[ADDRESS["kp_trk_e"]]))
KI_RESET = (RESET[ADDRESS["ki_trk_m"]], signed_field(RESET[ADDRESS["ki_trk_e"]]))
KI_FOLLOW = bool(RESET[ADDRESS["control"]] >> 5 & 1)

JITTER_BAND = (10e3, 78e6)

# runs of at most this many copies go through the loop on Python numbers
SCALAR_COPIES = 8
SWEEP = (0.2e6, 10e6)


# noise sources

def leeson(offset, f0, q, amplitude, rp, noise_factor=3.0, temp_c=27.0):
    """Leeson's phase noise (dBc/Hz) of an LC oscillator with no flicker corner.

    amplitude is the differential peak across the tank and rp its parallel resistance, so
    the signal power is amplitude^2 / (2 rp).
    """
    if min(offset, f0, q, amplitude, rp, noise_factor) <= 0:
        raise BudgetError("leeson needs positive inputs")
    power = amplitude ** 2 / (2 * rp)
    density = 2 * noise_factor * BOLTZMANN * (temp_c + 273.15) / power
    return 10 * math.log10(density * (1 + (f0 / (2 * q * offset)) ** 2))


def period_jitter(pn_dbc, offset, f0):
    """rms white period jitter (s) a cycle that gives pn_dbc at offset in the 1/f^2 region."""
    return math.sqrt(10 ** (pn_dbc / 10) * offset ** 2 / f0 ** 3)


def white_fm_noise(jitter, offset, f0):
    """Phase noise (dBc/Hz) at offset of a clock with white period jitter (s rms a cycle)."""
    return 10 * math.log10(jitter ** 2 * f0 ** 3 / offset ** 2)


def floor_jitter(floor_dbc, f_clock, bandwidth=None):
    """rms edge jitter (s) of a white phase-noise floor over bandwidth (Nyquist by default)."""
    bandwidth = f_clock / 2 if bandwidth is None else bandwidth
    return math.sqrt(2 * 10 ** (floor_dbc / 10) * bandwidth) / (2 * math.pi * f_clock)


def white_pm_noise(jitter, f_clock, f_sample):
    """Phase noise (dBc/Hz) of white edge jitter sampled at f_sample, referred to f_clock."""
    return 10 * math.log10((2 * math.pi * f_clock * jitter) ** 2 / f_sample)


# estimators

def _series(x, least):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise BudgetError("a time-error series must be one-dimensional")
    if len(x) < least:
        raise BudgetError("%d samples, need at least %d" % (len(x), least))
    if not np.all(np.isfinite(x)):
        raise BudgetError("non-finite sample in the time-error series")
    return x


def time_error(edges, period=None):
    """Time-interval error (s) of a run of edges against the best straight line, or against
    the given period from the first edge."""
    edges = _series(edges, 8)
    if np.any(np.diff(edges) <= 0):
        raise BudgetError("edges are not increasing")
    k = np.arange(len(edges))
    if period is None:
        slope, start = np.polyfit(k, edges, 1)
        return edges - (start + slope * k)
    return edges - (edges[0] + period * k)


def spectrum(x, fs, segment=None):
    """One-sided power spectral density of x (unit^2/Hz) by Welch's method, Hann windows
    with half overlap, the mean of each segment removed."""
    x = _series(x, 16)
    if fs <= 0:
        raise BudgetError("sample rate must be positive")
    segment = segment or 1 << int(math.log2(len(x) // 4 if len(x) >= 64 else len(x)))
    if segment > len(x) or segment < 16:
        raise BudgetError("segment of %d for %d samples" % (segment, len(x)))
    window = np.hanning(segment + 1)[:-1]
    scale = 1 / (fs * np.sum(window ** 2))
    step = segment // 2
    total = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(x) - segment + 1, step):
        piece = x[start:start + segment]
        piece = (piece - piece.mean()) * window
        total += np.abs(np.fft.rfft(piece)) ** 2
        count += 1
    density = total * scale / count
    density[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / fs), density


def phase_noise(x, fs, f0, segment=None):
    """Single-sideband phase noise (dBc/Hz) of a clock at f0 from its time error x (s),
    sampled at fs. The zero-frequency bin is left out."""
    f, density = spectrum(x, fs, segment)
    with np.errstate(divide="ignore"):
        level = 10 * np.log10((2 * np.pi * f0) ** 2 * density / 2)
    return f[1:], level[1:]


def integrated_jitter(f, density, f_low, f_high):
    """rms jitter (s) from a one-sided time-error density (s^2/Hz) between f_low and f_high."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.ndim != 1 or len(f) < 3:
        raise BudgetError("frequency and density must be matching one-dimensional arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise BudgetError("density must be finite and not negative")
    if np.any(np.diff(f) <= 0):
        raise BudgetError("frequencies are not increasing")
    width = f[1] - f[0]
    if f_low < f[1] or f_high > f[-1] + width / 2 or f_low >= f_high:
        raise BudgetError("band %.3g to %.3g Hz outside the spectrum's %.3g to %.3g Hz"
                          % (f_low, f_high, f[1], f[-1]))
    inside = (f >= f_low) & (f <= f_high)
    return math.sqrt(np.sum(density[inside]) * width)


def lock_in(x, frequency, fs):
    """Complex amplitude of the tone at frequency in x."""
    x = _series(x, 16)
    n = np.arange(len(x))
    return 2 * np.mean(x * np.exp(-2j * np.pi * frequency * n / fs))


def corner_frequency(f, gain):
    """Frequency where a transfer magnitude first falls through -3 dB, interpolated in log f
    and dB. The response must start above -3 dB and fall through it inside the sweep."""
    f = np.asarray(f, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if f.shape != gain.shape or f.ndim != 1 or len(f) < 2:
        raise BudgetError("frequency and gain must be matching one-dimensional arrays")
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)) or np.any(np.diff(f) <= 0):
        raise BudgetError("gains must be positive and frequencies increasing")
    level = 20 * np.log10(gain) + 10 * math.log10(2)
    if level[0] < 0:
        raise BudgetError("the response is below -3 dB at %.3g Hz, the start of the sweep" % f[0])
    below = np.flatnonzero(level < 0)
    if len(below) == 0:
        raise BudgetError("the response stays above -3 dB up to %.3g Hz" % f[-1])
    k = below[0]
    share = level[k - 1] / (level[k - 1] - level[k])
    return float(np.exp(np.log(f[k - 1]) + share * (np.log(f[k]) - np.log(f[k - 1]))))


# phase-domain loop

class Tuning:
    """The DCO's fitted tuning, 1/f^2 = base + coarse * code_coarse + fine * code_fine."""

    def __init__(self, base, coarse, fine):
        if base <= 0 or coarse <= 0 or fine >= 0:
            raise BudgetError("tuning must fall with the fine code and rise with the coarse code")
        self.base, self.coarse, self.fine = base, coarse, fine

    def frequency(self, coarse, fine):
        return 1 / math.sqrt(self.base + self.coarse * coarse + self.fine * fine)

    def fine_step(self, coarse, fine=128):
        return self.frequency(coarse, fine + 0.5) - self.frequency(coarse, fine - 0.5)

    def band(self, target=F_OUT):
        """Coarse code whose mid fine code is nearest target, and the fine code of target."""
        coarse = int(round((1 / target ** 2 - self.base - 128 * self.fine) / self.coarse))
        coarse = min(127, max(0, coarse))
        fine = (1 / target ** 2 - self.base - self.coarse * coarse) / self.fine
        if not 0 <= fine <= FINE_MAX:
            raise BudgetError("no band holds %.4g Hz (fine code %.1f)" % (target, fine))
        return coarse, fine


class Sources:
    """rms noise of each source in seconds: the dco's white period jitter a cycle, the
    reference's and the detector's jitter an edge. flicker is the dco's coefficient in
    L(f) = flicker / f^3, offset the detector's flip point and sign its polarity."""

    def __init__(self, dco_period, reference, detector, offset=0.0, sign=1, flicker=0.0):
        self.dco_period = dco_period
        self.sign = sign
        self.reference = reference
        self.detector = detector
        self.offset = offset
        self.flicker = flicker


# flicker fm as a sum of first-order processes, two corners a decade
FLICKER_CORNERS = np.geomspace(1e3, 30e6, 10)


class Flicker:
    """Fractional frequency noise with a one-sided density of h / f, h = 2 flicker / f0^2,
    from first-order processes of equal variance h ln(r) at corners a ratio r apart."""

    def __init__(self, flicker, copies, corners=FLICKER_CORNERS):
        ratio = corners[1] / corners[0]
        variance = 2 * flicker / F_OUT ** 2 * math.log(ratio)
        self.decay = np.exp(-2 * np.pi * corners * T_REF)[:, None]
        self.drive = np.sqrt(variance * (1 - self.decay ** 2))
        self.state = np.sqrt(variance) * np.zeros((len(corners), copies))

    def step(self, draw):
        self.state = self.decay * self.state + self.drive * draw
        return self.state.sum(axis=0)


def pair_step(mantissa, exponent):
    """Filter step of a pair of equal decisions in 2^-16 fine LSB, m * 2^(e + 9)."""
    if not -8 <= exponent <= 7:
        raise BudgetError("gain exponent %d outside -8 to 7" % exponent)
    return np.asarray(mantissa, dtype=np.int64) << (exponent + 9)


def lfsr_words(count, state=LFSR_SEED):
    """Successive states of the logic's Galois lfsr, first the given state."""
    words = np.empty(count, dtype=np.int64)
    for k in range(count):
        words[k] = state
        state = (state >> 1) ^ (LFSR_TAPS if state & 1 else 0)
    return words, state


class PhaseLoop:
    """Reference-cycle model of the tracking loop, a batch of copies run side by side.

    Every copy holds its own filter, sigma-delta and DCO phase. The decision taken at edge n
    is retimed at n + 1 and used by the filter at n + latency (2); the code that an update
    writes is picked up by the sigma-delta one edge later, and the bank's code holds for one
    cycle.
    """

    def __init__(self, tuning, sources, kp, ki, copies=1, coarse=None, fine=None,
                 dither=True, seeds=(1,), latency=2, calibration=CALIBRATION, ki_follow=KI_FOLLOW):
        self.tuning = tuning
        self.sources = sources
        self.copies = copies
        self.seeds = list(seeds)
        if copies % len(self.seeds):
            raise BudgetError("copies must be a multiple of the seeds")
        if coarse is None:
            coarse, fine = tuning.band()
        self.coarse = coarse
        self.kp_e, self.ki_e = kp[1], ki[1]
        pair_step(kp[0], kp[1])
        pair_step(ki[0], ki[1])
        self.ki_m = ki[0]
        self.ki_follow = ki_follow
        self.gain = np.full(copies, calibration.start(kp[0]) << 4, dtype=np.int64)
        self.guard = calibration.flagged(kp[0])
        start = int(round(fine * 65536))
        self.integ = np.full(copies, start, dtype=np.int64)
        self.code = self.integ.copy()
        self.accum = np.zeros(copies, dtype=np.int64)
        self.fine = np.full(copies, start >> 16, dtype=np.int64)
        self.first = np.zeros(copies, dtype=bool)

        # the retiming pipeline starts with opposite decisions, so that the first pair is balanced
        if latency < 1:
            raise BudgetError("a decision needs at least one edge to reach the filter")
        self.pipe = [np.full(copies, k % 2 == 1) for k in range(latency)]
        self.second = False
        self.lfsr = LFSR_SEED
        self.dither = dither
        self.phase = np.zeros(copies)
        self.flicker = Flicker(sources.flicker, copies) if sources.flicker > 0 else None
        self.cycle = 0
        self.generators = [np.random.default_rng(s) for s in self.seeds]

        # calibration state
        self.calibration = calibration
        self.history = [np.zeros(copies, dtype=bool) for _ in range(16)]
        self.sum = np.zeros(copies, dtype=np.int64)
        self.position = 0
        self.limit = np.zeros(copies, dtype=bool)
        self.reversals = np.zeros(copies, dtype=np.int64)
        self.raised = np.zeros(copies, dtype=bool)
        self.descent = np.zeros(copies, dtype=np.int64)
        self.same_way = np.zeros(copies, dtype=np.int64)
        self.settled = np.zeros(copies, dtype=bool)
        self.stepped = False
        self.settled_at = np.full(copies, -1, dtype=np.int64)
        self.block_gains, self.block_settled = [], []

        # periods of the 256 fine codes of the band, for 32 DCO cycles
        codes = np.arange(FINE_MAX + 1)
        self.periods = N_DIV * np.sqrt(tuning.base + tuning.coarse * coarse + tuning.fine * codes) - T_REF

    def replicate(self, times):
        """A loop with each copy repeated times over, in the same state."""
        other = PhaseLoop.__new__(PhaseLoop)
        other.__dict__.update(self.__dict__)
        for name in ("gain", "integ", "code", "accum", "fine", "first", "phase", "sum", "limit", "reversals",
                     "raised", "descent", "same_way", "settled", "settled_at"):
            setattr(other, name, np.repeat(getattr(self, name), times))
        other.pipe = [np.repeat(p, times) for p in self.pipe]
        other.history = [np.repeat(h, times) for h in self.history]
        if self.flicker is not None:
            other.flicker = Flicker.__new__(Flicker)
            other.flicker.__dict__.update(self.flicker.__dict__)
            other.flicker.state = np.repeat(self.flicker.state, times, axis=1)
        other.copies = self.copies * times
        other.seed_of = np.repeat(np.arange(self.copies) % len(self.seeds), times)
        other.generators = [np.random.default_rng(s + 1000 * (self.cycle + 1)) for s in self.seeds]
        return other

    def run(self, cycles, calibrate=False, modulation=None, block=4096):
        """Run cycles reference cycles, and return the DCO's time error, the detector's
        phase error (both s, cycles x copies) and the decisions.

        modulation is a pair of arrays (amplitude s, frequency Hz), one value a copy, of a
        sinusoidal phase modulation of the reference, counted from the first cycle of this run.
        """
        copies = self.copies
        seed_of = getattr(self, "seed_of", np.arange(copies) % len(self.seeds))
        src = self.sources
        dco_sigma = src.dco_period * math.sqrt(N_DIV)
        out = np.empty((cycles, copies))
        error = np.empty((cycles, copies))
        decisions = np.empty((cycles, copies), dtype=bool)
        kp_shift = self.kp_e + 9
        ki_shift = self.ki_e + 9
        inverted = src.sign < 0
        if modulation is not None:
            amplitude, frequency = (np.asarray(v, dtype=float) for v in modulation)
            omega = 2 * np.pi * frequency * T_REF
        for start in range(0, cycles, block):
            size = min(block, cycles - start)
            draws = [g.standard_normal((3, size)) for g in self.generators]
            noise = np.stack(draws, axis=2)[:, :, seed_of]
            if self.flicker is not None:
                corners = len(self.flicker.decay)
                pink = np.stack([g.standard_normal((size, corners)) for g in self.generators], axis=2)[:, :, seed_of]
            words, self.lfsr = lfsr_words(size, self.lfsr)
            dither = words & ((1 << DITHER_BITS) - 1) if self.dither else np.zeros(size, dtype=np.int64)
            ref = src.reference * noise[0]
            if modulation is not None:
                n = self.cycle + np.arange(size)[:, None] - self._mod_start
                ref = ref + amplitude * np.sin(omega * n)
            detector = src.detector * noise[1] - src.offset - ref
            wander = dco_sigma * noise[2]
            if copies <= SCALAR_COPIES:
                self._run_scalar(start, size, detector, wander, dither, pink if self.flicker is not None else None,
                                 calibrate, out, error, decisions)
                self.cycle += size
                continue
            for k in range(size):
                seen = self.phase + detector[k]
                early = (seen > 0) ^ inverted
                out[start + k] = self.phase
                error[start + k] = seen + src.offset
                decisions[start + k] = early
                used = self.pipe.pop()
                self.pipe.insert(0, early)

                # sigma-delta on the code before this edge's update
                total = self.accum + (self.code & FRACTION) + dither[k]
                self.fine = np.minimum((self.code >> 16) + (total >> 16), FINE_MAX)
                self.accum = total & FRACTION

                # filter on pairs
                # +1 for two early decisions, -1 for two late ones; np.clip is slow on small arrays
                if self.second:
                    sign = used.astype(np.int64) + self.first - 1
                    kp_m = self.gain >> 4
                    ki_m = kp_m if self.ki_follow else self.ki_m
                    self.integ = np.minimum(np.maximum(self.integ + (ki_m << ki_shift) * sign, 0), CODE_MAX)
                    self.code = np.minimum(np.maximum(self.integ + (kp_m << kp_shift) * sign, 0), CODE_MAX)
                else:
                    self.first = used
                self.second = not self.second

                if calibrate:
                    self._calibrate(used, self.cycle + k)

                self.phase = self.phase + self.periods[self.fine] + wander[k]
                if self.flicker is not None:
                    self.phase = self.phase - T_REF * self.flicker.step(pink[k])
            self.cycle += size
        return out, error, decisions

    def _run_scalar(self, start, size, detector, wander, dither, pink, calibrate, out, error, decisions):
        """One block of run() on Python numbers, copy by copy, for a few copies, where numpy's
        overhead a call outweighs the work. Every operation and its order are those of the
        array loop, so the results are the same to the last bit."""
        copies = self.copies
        offset = self.sources.offset
        inverted = self.sources.sign < 0
        kp_shift = self.kp_e + 9
        ki_shift = self.ki_e + 9
        follow, ki_fixed = self.ki_follow, self.ki_m
        periods = self.periods.tolist()
        detector, wander, dither = detector.tolist(), wander.tolist(), dither.tolist()
        phase, accum, code = self.phase.tolist(), self.accum.tolist(), self.code.tolist()
        integ, fine, gain = self.integ.tolist(), self.fine.tolist(), self.gain.tolist()
        first, second = self.first.tolist(), self.second
        pipe = [p.tolist() for p in self.pipe]
        if pink is not None:
            pink = pink.tolist()
            decay = self.flicker.decay[:, 0].tolist()
            drive = self.flicker.drive[:, 0].tolist()
            state = self.flicker.state.tolist()
            corners = range(1, len(decay))
        cal = self.calibration
        if calibrate:
            history = [h.tolist() for h in self.history]
            sums = self.sum.tolist()
            position = self.position
            last = (1 << cal.block) - 1
            threshold = cal.target << cal.block
            limit = self.limit.tolist()
            states = list(zip(self.reversals.tolist(), self.descent.tolist(), self.same_way.tolist(),
                              self.raised.tolist(), [self.stepped] * copies, self.settled.tolist()))
            settled_at = self.settled_at.tolist()
        rows, seen_rows, early_rows = [], [], []
        lanes = range(copies)
        for k in range(size):
            row, noise = detector[k], wander[k]
            seen = [phase[j] + row[j] for j in lanes]
            early = [(x > 0) != inverted for x in seen]
            rows.append(phase[:])
            seen_rows.append([x + offset for x in seen])
            early_rows.append(early)
            used = pipe.pop()
            pipe.insert(0, early)

            step = dither[k]
            for j in lanes:
                total = accum[j] + (code[j] & FRACTION) + step
                fine[j] = min((code[j] >> 16) + (total >> 16), FINE_MAX)
                accum[j] = total & FRACTION

            if second:
                for j in lanes:
                    sign = used[j] + first[j] - 1
                    kp_m = gain[j] >> 4
                    ki_m = kp_m if follow else ki_fixed
                    integ[j] = min(max(integ[j] + (ki_m << ki_shift) * sign, 0), CODE_MAX)
                    code[j] = min(max(integ[j] + (kp_m << kp_shift) * sign, 0), CODE_MAX)
            else:
                first = used
            second = not second

            if calibrate:
                lag_a = history[cal.lag_a - 1]
                product = [1 if used[j] == lag_a[j] else -1 for j in lanes]
                if cal.lag_b:
                    lag_b = history[cal.lag_b - 1]
                    product = [product[j] - (1 if used[j] == lag_b[j] else -1) for j in lanes]
                history.pop()
                history.insert(0, used)
                if position >= last:
                    for j in lanes:
                        above = (sums[j] + product[j]) * 128 > threshold
                        gain[j], limit[j], states[j] = cal.block_end(gain[j], above, states[j])
                        if states[j][5] and settled_at[j] < 0:
                            settled_at[j] = self.cycle + k
                    self.block_gains.append(gain[:])
                    self.block_settled.append([state[5] for state in states])
                    sums = [0] * copies
                    position = 0
                else:
                    sums = [sums[j] + product[j] for j in lanes]
                    position += 1

            for j in lanes:
                phase[j] = phase[j] + periods[fine[j]] + noise[j]
            if pink is not None:
                draw = pink[k]
                for c in range(len(decay)):
                    values, inputs = state[c], draw[c]
                    state[c] = [decay[c] * values[j] + drive[c] * inputs[j] for j in lanes]
                for j in lanes:
                    total = state[0][j]
                    for c in corners:
                        total += state[c][j]
                    phase[j] = phase[j] - T_REF * total

        out[start:start + size] = rows
        error[start:start + size] = seen_rows
        decisions[start:start + size] = early_rows
        self.phase = np.array(phase)
        self.accum, self.code = np.array(accum, dtype=np.int64), np.array(code, dtype=np.int64)
        self.integ, self.fine = np.array(integ, dtype=np.int64), np.array(fine, dtype=np.int64)
        self.gain = np.array(gain, dtype=np.int64)
        self.first, self.second = np.array(first, dtype=bool), second
        self.pipe = [np.array(p, dtype=bool) for p in pipe]
        if pink is not None:
            self.flicker.state = np.array(state)
        if calibrate:
            self.history = [np.array(h, dtype=bool) for h in history]
            self.sum = np.array(sums, dtype=np.int64)
            self.position = position
            self.limit = np.array(limit, dtype=bool)
            turns, descent, same_way, raised, stepped, settled = (list(column) for column in zip(*states))
            self.reversals, self.descent = np.array(turns, dtype=np.int64), np.array(descent, dtype=np.int64)
            self.same_way, self.raised = np.array(same_way, dtype=np.int64), np.array(raised, dtype=bool)
            self.stepped = self.stepped or any(stepped)
            self.settled, self.settled_at = np.array(settled, dtype=bool), np.array(settled_at, dtype=np.int64)

    def start_modulation(self):
        self._mod_start = self.cycle

    @property
    def kp_m(self):
        return self.gain >> 4

    def _calibrate(self, used, cycle=0):
        cal = self.calibration
        product = np.where(used == self.history[cal.lag_a - 1], 1, -1)
        if cal.lag_b:
            product = product - np.where(used == self.history[cal.lag_b - 1], 1, -1)
        self.history.pop()
        self.history.insert(0, used)
        if self.position >= (1 << cal.block) - 1:
            above = (self.sum + product) * 128 > cal.target << cal.block
            for j in range(self.copies):
                state = (int(self.reversals[j]), int(self.descent[j]), int(self.same_way[j]), bool(self.raised[j]),
                         self.stepped, bool(self.settled[j]))
                gain, self.limit[j], state = cal.block_end(int(self.gain[j]), bool(above[j]), state)
                self.gain[j] = gain
                self.reversals[j], self.descent[j], self.same_way[j], self.raised[j], _, self.settled[j] = state
                if state[5] and self.settled_at[j] < 0:
                    self.settled_at[j] = cycle
            self.stepped = True
            self.block_gains.append(self.gain.tolist())
            self.block_settled.append(self.settled.tolist())
            self.sum[:] = 0
            self.position = 0
        else:
            self.sum += product
            self.position += 1


def settled_spread(gains, settled):
    """Mean, least and largest settled mantissa and the largest deviation from the mean (%), over
    every block end from each copy's cal_settled on. gains and settled hold one row a block end,
    and every copy must have settled."""
    gains, settled = np.asarray(gains, dtype=float) / 16, np.asarray(settled, dtype=bool)
    if gains.shape != settled.shape or not settled.any():
        raise BudgetError("no block end after cal_settled")
    never = np.flatnonzero(~settled.any(axis=0))
    if never.size:
        raise BudgetError("copy %s never set cal_settled" % ", ".join(str(k) for k in never))
    values = gains[settled]
    mean = float(values.mean())
    return mean, float(values.min()), float(values.max()), 100 * float(np.max(np.abs(values - mean))) / mean


def correlation(decisions, lag):
    """Mean product of the decisions (as +-1) at the given lag, for each copy."""
    value = 2 * np.asarray(decisions, dtype=float) - 1
    return np.mean(value[lag:] * value[:-lag], axis=0)


def sweep_frequencies(points=13):
    return np.geomspace(SWEEP[0], SWEEP[1], points)


class Tracking:
    """Figures of the tracking loop: calibration, jitter transfer and output jitter.

    Each seed's loop first runs with the calibration active, then freezes its Kp, and runs
    once more without modulation and once for each sweep frequency, all with the same noise,
    so that the transfer comes from the difference of the modulated and plain runs.
    """

    def __init__(self, tuning, sources, kp, ki, seeds=(1, 2, 3, 4), calibrate=True,
                 calibration_cycles=600000, settle_cycles=4000, cycles=1 << 17,
                 frequencies=None, coarse=None, fine=None, latency=2, calibration=CALIBRATION):
        frequencies = sweep_frequencies() if frequencies is None else np.asarray(frequencies)
        loop = PhaseLoop(tuning, sources, kp, ki, copies=len(seeds), seeds=seeds,
                         coarse=coarse, fine=fine, latency=latency, calibration=calibration)
        _, error, decisions = loop.run(calibration_cycles, calibrate=calibrate)
        tail = slice(calibration_cycles // 2, None)
        self.kp_m = loop.kp_m.copy()
        self.settled_at = loop.settled_at.copy()
        self.block_gains, self.block_settled = list(loop.block_gains), list(loop.block_settled)
        self.limit = loop.limit.copy()
        self.error_rms = float(np.sqrt(np.mean((error[tail] - error[tail].mean(axis=0)) ** 2)))
        self.correlation = {lag: correlation(decisions[tail], lag) for lag in range(1, 16)}

        amplitude = 0.1 * self.error_rms
        runs = len(frequencies) + 1
        batch = loop.replicate(runs)
        amplitudes = np.tile(np.r_[0.0, np.full(len(frequencies), amplitude)], len(seeds))
        rates = np.tile(np.r_[0.0, frequencies], len(seeds))
        batch.start_modulation()
        out, error, decisions = batch.run(settle_cycles + cycles, modulation=(amplitudes, rates))
        out = out[settle_cycles:].reshape(-1, len(seeds), runs)
        plain = out[:, :, 0]
        gains = []
        for j, f in enumerate(frequencies):
            n0 = batch.cycle - cycles
            difference = out[:, :, j + 1] - plain
            phases = np.exp(-2j * np.pi * f * T_REF * (n0 + np.arange(cycles) - batch._mod_start))
            tone = 2 * np.mean(difference * phases[:, None], axis=0)
            # the reference moves by amplitude * sin, whose phasor is -1j * amplitude
            gains.append(np.abs(np.mean(tone / (-1j * amplitude))))
        self.frequencies = frequencies
        self.gains = np.array(gains)
        self.amplitude = amplitude
        self.bandwidth, self.bandwidth_error = None, ""
        try:
            self.bandwidth = corner_frequency(frequencies, self.gains)
        except BudgetError as error:
            self.bandwidth_error = str(error)

        self.tie = plain
        densities = []
        for s in range(len(seeds)):
            f, density = spectrum(plain[:, s], F_REF, segment=1 << 15)
            densities.append(density)
        self.spectrum_f = f
        self.spectrum = np.mean(densities, axis=0)
        self.jitter = integrated_jitter(f, self.spectrum, *JITTER_BAND)
        self.fine_codes = batch.fine.reshape(len(seeds), runs)[:, 0]

    def parts(self, sources, flicker=0.0):
        """Output jitter (s) of the reference alone through the measured |H|, and of the dco's
        white and flicker noise alone through 1 - |H|, over the jitter band, with |H| taken as 1
        below the sweep and 0 above. flicker is the coefficient of L(f) = flicker / f^3. The
        split ignores the phase of H, so it is a guide beside the loop's own figure."""
        f = self.spectrum_f
        inside = (f >= JITTER_BAND[0]) & (f <= JITTER_BAND[1])
        f = f[inside]
        gain = np.interp(np.log(f), np.log(self.frequencies), self.gains, left=1.0, right=0.0)
        width = self.spectrum_f[1] - self.spectrum_f[0]
        reference = 2 * sources.reference ** 2 / F_REF * gain ** 2
        rejection = (1 - np.minimum(gain, 1.0)) ** 2
        # white period jitter a dco cycle: a random walk of the output time, 1/f^2 in density
        white = sources.dco_period ** 2 * F_OUT / (2 * np.pi ** 2 * f ** 2) * rejection
        pink = 2 * flicker / f ** 3 / (2 * np.pi * F_OUT) ** 2 * rejection
        return tuple(math.sqrt(np.sum(x) * width) for x in (reference, white, pink))
