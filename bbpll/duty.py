import numpy as np

from bbpll.edges import crossings, waveform


def duty_cycle(t, vp, vn, start=0.0):
    """Duty cycle (%) of vp - vn from its zero crossings, over whole periods after start."""
    t, vp = waveform(t, vp)
    _, vn = waveform(t, vn)
    return duty_cycle_single(t, vp - vn, 0.0, start)


def duty_cycle_single(t, v, level, start=0.0):
    """Duty cycle (%) of v against level, over whole periods after start.

    A period more than 20 % away from the median, as from a glitch, raises ValueError.
    """
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise ValueError("%d rising edges after %g s, need two" % (len(rises), start))
    periods = np.diff(rises)
    if np.any(np.abs(periods - np.median(periods)) > 0.2 * np.median(periods)):
        raise ValueError("irregular periods after %g s" % start)

    # rising and falling crossings alternate, so each whole period holds one fall
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = np.sum(falls - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])
