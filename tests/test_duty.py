import numpy as np
import pytest

from bbpll.duty import duty_cycle, duty_cycle_single
from bbpll.raw import read_raw

F = 5e9


def sine_pair(offset, stop=4e-9, step=2e-13):
    """Differential sine at 5 GHz whose difference is sin + offset, on a 0.9 V common mode."""
    time = np.arange(0, stop, step)
    difference = 0.4 * (np.sin(2 * np.pi * F * time) + offset)
    return time, 0.9 + difference / 2, 0.9 - difference / 2


def trapezoid(time, period, width, edge=50e-12, delay=0.1e-9, high=1.2):
    x, y = [time[0]], [0.0]
    for start in np.arange(delay, time[-1], period):
        x += [start, start + edge, start + edge + width, start + 2 * edge + width]
        y += [0.0, high, high, 0.0]
    x.append(max(time[-1], x[-1]) + 1e-12)
    y.append(0.0)
    return np.interp(time, x, y)


def test_offset_sine():
    time, vp, vn = sine_pair(0.3)
    expected = 50 + 100 * np.arcsin(0.3) / np.pi
    assert expected == pytest.approx(59.70, abs=0.01)
    assert duty_cycle(time, vp, vn) == pytest.approx(expected, abs=0.01)


def test_swapped_pair_gives_the_complement():
    time, vp, vn = sine_pair(0.3)
    assert duty_cycle(time, vn, vp) == pytest.approx(100 - duty_cycle(time, vp, vn), abs=1e-6)
    assert duty_cycle(time, vn, vp) == pytest.approx(40.30, abs=0.01)


def test_balanced_sine():
    time, vp, vn = sine_pair(0.0)
    assert duty_cycle(time, vp, vn) == pytest.approx(50.0, abs=0.01)


def test_single_ended_trapezoid():
    time = np.arange(0, 8e-9, 1e-12)
    v = trapezoid(time, 2e-9, 0.55e-9)
    assert duty_cycle_single(time, v, 0.6) == pytest.approx(30.0, abs=1e-6)

    # at a quarter of the swing the pulse is wider by half an edge
    assert duty_cycle_single(time, v, 0.3) == pytest.approx(31.25, abs=1e-6)


def test_start_skips_the_settling():
    time = np.arange(0, 12e-9, 1e-12)
    settling = trapezoid(time, 2e-9, 0.95e-9)
    settled = trapezoid(time, 2e-9, 0.55e-9)
    v = np.where(time < 4e-9, settling, settled)
    assert duty_cycle_single(time, v, 0.6, start=4e-9) == pytest.approx(30.0, abs=1e-6)
    assert duty_cycle_single(time, v, 0.6) > 31


def test_ngspice_pulses(cases):
    data = read_raw(cases / "rc_tran_ascii.raw")
    time = data["time"]
    assert duty_cycle(time, data["v(ref)"], data["v(refn)"]) == pytest.approx(30.0, abs=1e-6)
    assert duty_cycle_single(time, data["v(ref)"], 0.6) == pytest.approx(30.0, abs=1e-6)


def test_too_few_periods():
    time = np.arange(0, 2.1e-9, 1e-12)
    v = trapezoid(time, 2e-9, 0.55e-9)
    with pytest.raises(ValueError):
        duty_cycle_single(time, v, 0.6)
    time, vp, vn = sine_pair(0.0)
    with pytest.raises(ValueError):
        duty_cycle(time, vp, vn, start=3.9e-9)


def test_glitch_in_a_period():
    time = np.arange(0, 8e-9, 1e-12)
    v = trapezoid(time, 2e-9, 0.55e-9)
    v[(time > 3.0e-9) & (time < 3.05e-9)] = 1.2
    with pytest.raises(ValueError):
        duty_cycle_single(time, v, 0.6)


def test_unequal_lengths():
    time, vp, vn = sine_pair(0.0)
    with pytest.raises(ValueError):
        duty_cycle(time, vp, vn[:-1])
    with pytest.raises(ValueError):
        duty_cycle(time[:-1], vp, vn)
