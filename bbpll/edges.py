import math

import numpy as np


def waveform(t, v):
    """Check a sampled waveform and return it as float arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if len(t) != len(v):
        raise ValueError("time has %d points, signal %d" % (len(t), len(v)))
    if len(t) < 2:
        raise ValueError("fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")

    # ngspice can repeat a time point at a breakpoint, so only a step back is an error
    if np.any(np.diff(t) < 0):
        raise ValueError("time axis is not monotonic")
    return t, v


def crossings(t, v, level, direction):
    """Times (s) where v crosses level in the given direction, linearly interpolated."""
    t, v = waveform(t, v)
    high = v >= level
    if direction == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError("direction must be 'rise' or 'fall', not %r" % (direction,))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, v, level, start=0.0, least=2):
    """Rising crossings of level after start (s). Fewer than least is an error."""
    if least < 2:
        raise ValueError("least must be 2 or more, not %r" % (least,))
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < least:
        raise ValueError("%d rising edges after %g s, need %d" % (len(edges), start, least))
    return edges


def frequency(t, v, level, start=0.0, least=2):
    """Mean frequency (Hz) over the whole periods between rising edges after start."""
    edges = rising_edges(t, v, level, start, least)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(t, ref, div, level, start=0.0):
    """Nearest div rising edge minus each ref rising edge after start (s), and the ref edges.

    A positive error means that div is late.
    """
    t, ref = waveform(t, ref)
    _, div = waveform(t, div)
    ref_edges = crossings(t, ref, level, "rise")
    ref_edges = ref_edges[ref_edges >= start]
    div_edges = crossings(t, div, level, "rise")
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise ValueError("%d ref and %d div rising edges, need one of each"
                         % (len(ref_edges), len(div_edges)))

    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, len(div_edges) - 1)
    before = np.clip(after - 1, 0, len(div_edges) - 1)
    late = div_edges[after] - ref_edges
    early = div_edges[before] - ref_edges
    errors = np.where(np.abs(early) <= np.abs(late), early, late)
    return errors, ref_edges


def largest_abs(values):
    """The value of largest magnitude, with its sign. The first one wins a tie."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value")
    return float(values[np.argmax(np.abs(values))])


def crossing_resolution(t, v, level=0.0):
    """Largest shift (s) between the linear and the cubic interpolation of v's rising crossings.

    The cubic runs through the two points either side of each crossing, so the shift estimates
    the error of the linear crossings that the loop's coupling takes from the accepted points.
    """
    t, v = waveform(t, v)
    high = v >= level
    index = np.flatnonzero(~high[:-1] & high[1:])
    index = index[(index >= 1) & (index + 2 < len(t))]
    if len(index) == 0:
        raise ValueError("no rising crossing with two points either side")
    largest = 0.0
    for i in index:
        linear = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
        span = t[i - 1:i + 3] - t[i]
        roots = np.roots(np.polyfit(span, v[i - 1:i + 3] - level, 3))
        inside = [r.real for r in roots if abs(r.imag) < 1e-9 * span[-1] and 0 <= r.real <= span[2]]
        if not inside:
            raise ValueError("the cubic through the points at %g s has no crossing between them" % t[i])
        cubic = t[i] + min(inside, key=lambda r: abs(t[i] + r - linear))
        largest = max(largest, abs(cubic - linear))
    return largest


def envelope(t, v):
    """Peak |v| of every whole half cycle between sign changes, and the time of each peak.

    The half cycle cut off by the end of the run is left out, and so is a sign held for less
    than a quarter of the median half cycle, such as the blip of a source's edge about zero
    at the start of a transient.
    """
    t, v = waveform(t, v)
    positive = v > 0
    bounds = np.flatnonzero(positive[:-1] != positive[1:]) + 1
    spans = list(zip(np.concatenate([[0], bounds[:-1]]), bounds))
    if not spans:
        return np.array([]), np.array([])
    least = 0.25 * np.median([t[last] - t[first] for first, last in spans])
    times, peaks = [], []
    for first, last in spans:
        if t[last] - t[first] < least:
            continue
        k = first + int(np.argmax(np.abs(v[first:last])))
        times.append(t[k])
        peaks.append(abs(v[k]))
    return np.array(times), np.array(peaks)


def start_time(t, v, final, share=0.9):
    """Time (s) at which the envelope of v first reaches share of final, and the first peak.

    The envelope grows about exponentially, so the time is interpolated on its logarithm
    between the two peaks either side of the threshold.
    """
    if not final > 0:
        raise ValueError("final amplitude %r is not positive" % (final,))
    times, peaks = envelope(t, v)
    if len(peaks) == 0:
        raise ValueError("no whole half cycle")
    above = np.flatnonzero(peaks >= share * final)
    if len(above) == 0:
        raise ValueError("the envelope reaches %.3g of %.3g, never %g of it" % (peaks.max(), final, share))
    k = int(above[0])
    if k == 0:
        return float(times[0]), float(peaks[0])
    low, high = peaks[k - 1], peaks[k]
    fraction = math.log(share * final / low) / math.log(high / low)
    return float(times[k - 1] + fraction * (times[k] - times[k - 1])), float(peaks[0])
