import math

import numpy as np
import pytest

from bbpll.edges import envelope, start_time
from bench import dco

FREQUENCY = 5e9
FINAL = 0.86
KICK = 0.007
GROWTH = 0.7e-9


def growing(stop=12e-9, step=2e-12, kick=KICK):
    """A 5 GHz sine whose envelope grows logistically from kick to FINAL."""
    t = np.arange(0, stop, step)
    amplitude = FINAL / (1 + (FINAL / kick - 1) * np.exp(-t / GROWTH))
    return t, amplitude * np.sin(2 * math.pi * FREQUENCY * t), amplitude


def test_start_time_of_a_logistic_envelope():
    t, v, _ = growing()
    expected = GROWTH * math.log(9 * (FINAL / KICK - 1))
    found, first = start_time(t, v, FINAL)
    assert found == pytest.approx(expected, abs=10e-12)
    assert first == pytest.approx(KICK, rel=0.1)


def test_envelope_follows_every_half_cycle():
    t, v, amplitude = growing()
    times, peaks = envelope(t, v)
    assert len(peaks) == int(2 * FREQUENCY * t[-1])
    np.testing.assert_allclose(peaks, np.interp(times, t, amplitude), rtol=2e-3)


def test_share_moves_the_start_time():
    t, v, _ = growing()
    half, _ = start_time(t, v, FINAL, share=0.5)
    assert half == pytest.approx(GROWTH * math.log(FINAL / KICK - 1), abs=10e-12)
    assert half < start_time(t, v, FINAL)[0]


def test_an_envelope_short_of_the_share_fails():
    t, v, _ = growing(stop=3e-9)
    with pytest.raises(ValueError):
        start_time(t, v, FINAL)
    with pytest.raises(ValueError):
        start_time(t, np.zeros_like(t), FINAL)
    with pytest.raises(ValueError):
        start_time(t, v, 0.0)


def test_a_blip_about_zero_is_no_half_cycle():
    t, v, _ = growing(step=0.02e-12)
    v[0] = -1e-16
    v[1:8] = 5e-8
    v[8:12] = -5e-8
    times, peaks = envelope(t, v)
    assert times[0] > 20e-12
    assert start_time(t, v, FINAL)[1] == pytest.approx(KICK, rel=0.1)


def test_start_line_kicks_the_coil_between_its_inner_nodes():
    words = dco.start_lines("xpll.xtank").split()
    assert words[:3] == ["istart", "xpll.xtank.xcoil.nb", "xpll.xtank.xcoil.na"]
    assert float(words[4]) == dco.START_CURRENT
    assert float(dco.start_lines(current=56e-3).split()[4]) == 56e-3
