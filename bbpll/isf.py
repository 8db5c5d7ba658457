import math

import numpy as np

from bbpll.edges import crossings, waveform

BOLTZMANN = 1.380649e-23


class IsfError(ValueError):
    pass


def kick_response(t, v, kicks, width, settle, start, recovery=None, drift_order=4):
    """Phase and phase shift of each kick in one transient of a kicked oscillator.

    v is the differential tank voltage and kicks the centre times (s) of short current
    pulses of half-width width. Every zero crossing after start is fitted at once with one
    period, an offset of the falling crossings, a slow polynomial drift and, for each kick,
    a step plus a second step that grows as 1 - exp(-(t - kick) / recovery). The second step
    is the phase that the amplitude's recovery still adds (AM to PM), which outlasts the
    spacing of the kicks. recovery (s) is searched for the least residual when None.
    Crossings from width before a kick to settle after it are left out.

    Returns the phase of each kick (rad, 0 at the rising crossing of v), its whole phase
    shift (rad, positive when the kick advances the oscillator), the period (s) and the
    recovery time (s).
    """
    t, v = waveform(t, v)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or len(kicks) == 0:
        raise IsfError("no kicks")
    if np.any(np.diff(kicks) <= width + settle):
        raise IsfError("kicks closer than their settling time")
    if kicks[0] - start < 0 or kicks[-1] + settle >= t[-1]:
        raise IsfError("kicks outside the transient")

    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    times = np.concatenate([rise, fall])
    falling = np.concatenate([np.zeros(len(rise)), np.ones(len(fall))])
    order = np.argsort(times)
    times, falling = times[order], falling[order]
    keep = times >= start
    times, falling = times[keep], falling[keep]
    if len(times) < 8:
        raise IsfError("%d crossings after %g s: the tank does not oscillate" % (len(times), start))
    if np.any(falling[1:] == falling[:-1]):
        raise IsfError("rising and falling crossings do not alternate")

    used = np.ones(len(times), dtype=bool)
    for kick in kicks:
        used &= ~((times > kick - width) & (times < kick + settle))
    bounds = np.concatenate([[start], kicks, [t[-1]]])
    for k in range(len(kicks) + 1):
        if np.count_nonzero(used & (times >= bounds[k]) & (times <= bounds[k + 1])) < 2:
            raise IsfError("fewer than two crossings between kicks %d and %d" % (k - 1, k))

    span = times[-1] - times[0]
    scaled = (times - 0.5 * (times[0] + times[-1])) / span
    fixed = [np.ones(len(times)), np.arange(len(times), dtype=float), falling]
    fixed += [scaled ** p for p in range(2, drift_order + 1)]
    after = [(times > kick).astype(float) for kick in kicks]

    def solve(tau):
        grow = [a * (1 - np.exp(-np.clip(times - kick, 0, None) / tau)) for a, kick in zip(after, kicks)]
        matrix = np.column_stack(fixed + after + grow)
        solution, *_ = np.linalg.lstsq(matrix[used], times[used], rcond=None)
        residual = np.sum((matrix[used] @ solution - times[used]) ** 2)
        return residual, solution

    if recovery is None:
        grid = np.geomspace(20e-12, 5e-9, 40)
        residuals = [solve(tau)[0] for tau in grid]
        best = int(np.argmin(residuals))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        for _ in range(30):
            third = (high - low) / 3
            if solve(low + third)[0] < solve(high - third)[0]:
                high -= third
            else:
                low += third
        recovery = 0.5 * (low + high)
    _, solution = solve(recovery)

    count = len(kicks)
    period = 2 * solution[1]
    steps = solution[len(fixed):len(fixed) + count] + solution[len(fixed) + count:]
    phases = np.empty(count)
    for k, kick in enumerate(kicks):
        last = rise[rise <= kick - width]
        if len(last) == 0:
            raise IsfError("no rising crossing before kick %d" % k)
        phases[k] = 2 * math.pi * ((kick - last[-1]) / period % 1.0)
    return phases, -2 * math.pi * steps / period, period, recovery


def fit_isf(phases, values, order):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of a periodic function from samples.

    The function is c0 + sum(a_n cos(n x) + b_n sin(n x)), fitted by least squares.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise IsfError("phases and values differ in shape")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise IsfError("non-finite sample")
    if len(phases) < 2 * order + 2:
        raise IsfError("%d samples for order %d" % (len(phases), order))
    solution, *_ = np.linalg.lstsq(_basis(phases, order), values, rcond=None)
    return solution


def evaluate_isf(coefficients, phases):
    order = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phases, dtype=float), order) @ np.asarray(coefficients)


def _basis(phases, order):
    columns = [np.ones(len(phases))]
    for n in range(1, order + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


class Source:
    """One noise current at the tank, cyclostationary over the bias points of a cycle.

    white holds the density (A^2/Hz) of the white part at each phase. flicker holds the
    signed amplitude (A/sqrt(Hz)) of the 1/f part at frequency reference, with the sign of
    the source's transfer to the tank. A source whose sign is not known has signed False,
    and its flicker is then bounded from above with the magnitude of the ISF. A source whose
    slow noise reaches the phase by another path than the tank, such as the tail current
    through frequency pushing, gives its 1/f amplitude (A/sqrt(Hz) at reference) as pushed,
    and hajimiri() weighs it with the measured sensitivity instead of the ISF.
    """

    def __init__(self, name, group, phases, white, flicker=None, reference=1e6, signed=True, pushed=None):
        self.name, self.group = name, group
        self.pushed = pushed
        if pushed is not None and not (math.isfinite(pushed) and pushed >= 0):
            raise IsfError("%s: pushed amplitude %r" % (name, pushed))
        self.phases = np.asarray(phases, dtype=float)
        self.white = np.asarray(white, dtype=float)
        self.flicker = np.zeros(len(self.phases)) if flicker is None else np.asarray(flicker, dtype=float)
        self.reference = reference
        self.signed = signed
        if not (self.phases.shape == self.white.shape == self.flicker.shape) or self.phases.ndim != 1:
            raise IsfError("%s: phases and densities differ in shape" % name)
        if len(self.phases) < 2:
            raise IsfError("%s: fewer than two bias points" % name)
        if not (np.all(np.isfinite(self.white)) and np.all(np.isfinite(self.flicker))):
            raise IsfError("%s: non-finite density" % name)
        if np.any(self.white < 0):
            raise IsfError("%s: negative density" % name)


class PhaseNoise:
    """Single-sideband phase noise L(f) = white / f^2 + flicker / f^3 for each group (1/Hz units)."""

    def __init__(self, white=None, flicker=None):
        self.white = dict(white or {})
        self.flicker = dict(flicker or {})

    @property
    def groups(self):
        return sorted(set(self.white) | set(self.flicker))

    def coefficients(self, group=None):
        """(white, flicker) so that L(f) = white / f^2 + flicker / f^3, for one group or all."""
        groups = self.groups if group is None else [group]
        return (sum(self.white.get(g, 0.0) for g in groups),
                sum(self.flicker.get(g, 0.0) for g in groups))

    def dbc(self, offset, group=None):
        """L(offset) in dBc/Hz."""
        white, flicker = self.coefficients(group)
        offset = np.asarray(offset, dtype=float)
        if np.any(offset <= 0):
            raise IsfError("offsets must be positive")
        return 10 * np.log10(white / offset ** 2 + flicker / offset ** 3)

    def corner(self):
        """Offset (Hz) where the 1/f^3 part meets the 1/f^2 part."""
        white, flicker = self.coefficients()
        return flicker / white


def hajimiri(coefficients, sources, pushing=None):
    """Phase noise from an ISF in rad/C and noise currents at the tank.

    The effective ISF of a source is the ISF times its noise modulation, so the white part
    gives L(f) = mean(h^2 S) / (2 (2 pi f)^2) and the 1/f part, through the ISF's mean,
    L(f) = mean(h a)^2 f_ref / f / (2 (2 pi f)^2). A pushed source's 1/f part takes
    pushing (rad/s/A) in place of mean(h a) / a. Sources of one group add in power.
    """
    result = PhaseNoise()
    for source in sources:
        h = evaluate_isf(coefficients, source.phases)
        white = np.mean(h ** 2 * source.white) / (2 * (2 * math.pi) ** 2)
        if source.pushed is not None:
            if pushing is None:
                raise IsfError("%s is pushed, and no pushing is given" % source.name)
            mean = pushing * source.pushed
        elif source.signed:
            mean = np.mean(h * source.flicker)
        else:
            mean = np.mean(np.abs(h) * np.abs(source.flicker))
        flicker = mean ** 2 * source.reference / (2 * (2 * math.pi) ** 2)
        result.white[source.group] = result.white.get(source.group, 0.0) + white
        result.flicker[source.group] = result.flicker.get(source.group, 0.0) + flicker
    return result


def leeson_dbc(offset, frequency, q, amplitude, rp, noise_factor=3.0, temperature=300.0):
    """Leeson's estimate in dBc/Hz, with the signal power amplitude^2 / (2 rp)."""
    power = amplitude ** 2 / (2 * rp)
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / power
                           * (frequency / (2 * q * offset)) ** 2)
