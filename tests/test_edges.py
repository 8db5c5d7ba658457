import numpy as np
import pytest

from bbpll.edges import crossing_resolution, crossings, frequency, largest_abs, phase_errors, rising_edges
from bbpll.raw import RawFileError, read_raw

EDGE = 50e-12


def square(time, rises, falls, high=1.2):
    """Trapezoid wave with linear edges whose midpoints are at rises and falls."""
    corners = [(time[0], 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high),
                    (fall - EDGE / 2, high), (fall + EDGE / 2, 0.0)]
    corners.append((time[-1], 0.0))
    x, y = zip(*corners)
    return np.interp(time, x, y)


def grid(stop, step=7e-12):
    return np.arange(0, stop, step)


# crossings

def test_crossing_of_a_ramp():
    assert crossings([0, 1, 2], [0, 1, 2], 0.5, "rise") == pytest.approx([0.5])
    assert crossings([0, 1, 2], [2, 1, 0], 1.25, "fall") == pytest.approx([0.75])
    assert len(crossings([0, 1, 2], [0, 1, 2], 0.5, "fall")) == 0


def test_rise_and_fall_are_distinct():
    period = 2e-9
    rises = 0.3e-9 + period * np.arange(4)
    falls = rises + 0.6e-9
    time = grid(8e-9)
    v = square(time, rises, falls)
    np.testing.assert_allclose(crossings(time, v, 0.6, "rise"), rises, atol=1e-16)
    np.testing.assert_allclose(crossings(time, v, 0.6, "fall"), falls, atol=1e-16)

    # off the midpoint the crossing moves by the edge rate
    shift = EDGE * (0.9 - 0.6) / 1.2
    np.testing.assert_allclose(crossings(time, v, 0.9, "rise"), rises + shift, atol=1e-16)
    np.testing.assert_allclose(crossings(time, v, 0.9, "fall"), falls - shift, atol=1e-16)


def test_crossings_of_a_sine():
    f = 5e9
    time = np.arange(400) * 5e-12 + np.random.default_rng(1).uniform(-1e-12, 1e-12, 400)
    v = np.sin(2 * np.pi * f * time)
    rises = np.arange(1, 10) / f
    falls = (np.arange(10) + 0.5) / f
    np.testing.assert_allclose(crossings(time, v, 0.0, "rise"), rises, atol=1e-13)
    np.testing.assert_allclose(crossings(time, v, 0.0, "fall"), falls, atol=1e-13)


def test_sample_on_the_level():
    assert crossings([0, 1, 2, 3], [0, 0.5, 1, 0], 0.5, "rise") == pytest.approx([1.0])


def test_repeated_time_point_is_accepted():
    assert crossings([0, 1, 1, 2], [0, 0, 1, 1], 0.5, "rise") == pytest.approx([1.0])


# frequency

def test_frequency_of_a_sine():
    f = 5e9
    time = grid(4e-9, 4e-12)
    assert frequency(time, np.sin(2 * np.pi * f * time), 0.0) == pytest.approx(f, rel=1e-6)


def test_frequency_after_start():
    time = grid(8e-9, 2e-12)

    # 2.5 GHz for 2 ns, then 5 GHz with a continuous phase
    phase = 2 * np.pi * np.where(time < 2e-9, 2.5e9 * time, 5e9 + 5e9 * (time - 2e-9))
    v = np.sin(phase)
    assert frequency(time, v, 0.0, start=2e-9) == pytest.approx(5e9, rel=1e-6)
    assert frequency(time, v, 0.0, start=0.0) < 4.9e9


def test_frequency_uses_whole_periods():
    time = grid(5e-9)
    rises = [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9]
    v = square(time, rises, [r + 0.2e-9 for r in rises])
    assert frequency(time, v, 0.6) == pytest.approx(1e9, rel=1e-9)


# phase errors

REF_PERIOD = 1 / 156.25e6
DELAYS = np.array([40e-12, -25e-12, 10e-12, -60e-12, 0.0, 75e-12])


def ref_and_div():
    time = grid(len(DELAYS) * REF_PERIOD, 5e-12)
    rises = 0.5e-9 + REF_PERIOD * np.arange(len(DELAYS))
    ref = square(time, rises, rises + REF_PERIOD / 2)
    div = square(time, rises + DELAYS, rises + DELAYS + REF_PERIOD / 2)
    return time, ref, div, rises


def test_late_div_is_positive():
    time, ref, div, rises = ref_and_div()
    errors, edges = phase_errors(time, ref, div, 0.6)
    np.testing.assert_allclose(errors, DELAYS, atol=1e-16)
    np.testing.assert_allclose(edges, rises, atol=1e-16)


def test_swapped_inputs_change_sign():
    time, ref, div, _ = ref_and_div()
    errors, _ = phase_errors(time, div, ref, 0.6)
    np.testing.assert_allclose(errors, -DELAYS, atol=1e-16)


def test_phase_errors_after_start():
    time, ref, div, rises = ref_and_div()
    errors, edges = phase_errors(time, ref, div, 0.6, start=rises[2])
    np.testing.assert_allclose(errors, DELAYS[2:], atol=1e-16)
    np.testing.assert_allclose(edges, rises[2:], atol=1e-16)


def test_nearest_div_edge_is_taken():
    time = grid(20e-9, 5e-12)
    ref = square(time, [10e-9], [12e-9])
    div = square(time, [4e-9, 9e-9, 17e-9], [5e-9, 10e-9 - 0.2e-9, 18e-9])
    errors, _ = phase_errors(time, ref, div, 0.6)
    assert errors == pytest.approx([-1e-9])


# worst value

@pytest.mark.parametrize("values, worst", [
    ([1.0, -5.0, 3.0], -5.0),
    ([-1.0, 5.0, -3.0], 5.0),
    ([2.0, -3.0], -3.0),
    ([-3.0, 2.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
    ([0.5], 0.5),
])
def test_largest_abs(values, worst):
    assert largest_abs(values) == worst
    assert largest_abs(np.array(values)[::-1]) == worst


def test_largest_abs_errors():
    with pytest.raises(ValueError):
        largest_abs([])
    with pytest.raises(ValueError):
        largest_abs([1.0, np.nan])


# errors

def test_unequal_lengths():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")
    time, ref, div, _ = ref_and_div()
    with pytest.raises(ValueError):
        phase_errors(time, ref, div[:-1], 0.6)


def test_time_going_back():
    with pytest.raises(ValueError):
        crossings([0, 2, 1, 3], [0, 1, 0, 1], 0.5, "rise")


def test_bad_direction():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_rising_edges_of_a_tank_swing():
    f = 5.1e9
    time = grid(12e-9, 3.3e-12)
    swing = 0.9 * np.sin(2 * np.pi * f * time)
    edges = rising_edges(time, swing, 0.0, start=4e-9, least=10)
    assert len(edges) == 41
    np.testing.assert_allclose(edges, np.arange(21, 62) / f, atol=2e-14)
    assert frequency(time, swing, 0.0, start=4e-9, least=10) == pytest.approx(f, rel=1e-6)


def test_swapped_outputs_give_the_other_edges():
    f = 5e9
    time = grid(4e-9, 3.3e-12)
    swing = np.sin(2 * np.pi * f * time)
    swapped = rising_edges(time, -swing, 0.0)
    np.testing.assert_allclose(swapped, crossings(time, swing, 0.0, "fall"), atol=1e-16)
    np.testing.assert_allclose(swapped, (np.arange(len(swapped)) + 0.5) / f, atol=2e-14)


def test_least_edges():
    time = grid(4e-9, 3.3e-12)
    swing = np.sin(2 * np.pi * 1e9 * time)
    assert len(rising_edges(time, swing, 0.0, least=3)) == 3
    with pytest.raises(ValueError):
        rising_edges(time, swing, 0.0, least=4)
    with pytest.raises(ValueError):
        frequency(time, swing, 0.0, least=10)
    with pytest.raises(ValueError):
        rising_edges(time, swing, 0.0, least=1)


def test_too_few_edges():
    time = grid(3e-9)
    one_edge = square(time, [1e-9], [2e-9])
    with pytest.raises(ValueError):
        frequency(time, one_edge, 0.6)
    with pytest.raises(ValueError):
        frequency(time, np.sin(2 * np.pi * 1e9 * time), 0.0, start=2.5e-9)
    with pytest.raises(ValueError):
        phase_errors(time, one_edge, np.zeros_like(time), 0.6)
    with pytest.raises(ValueError):
        crossings([0.0], [0.0], 0.5, "rise")


def test_nan_sample():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5, "rise")


# on an ngspice run

def test_ngspice_pulses(cases):
    data = read_raw(cases / "rc_tran_binary.raw")
    time = data["time"]
    assert frequency(time, data["v(ref)"], 0.6) == pytest.approx(500e6, rel=1e-9)
    errors, edges = phase_errors(time, data["v(ref)"], data["v(div)"], 0.6)
    np.testing.assert_allclose(edges, 0.125e-9 + 2e-9 * np.arange(4), atol=1e-15)
    np.testing.assert_allclose(errors, 60e-12, atol=1e-15)
    assert largest_abs(errors) == pytest.approx(60e-12, abs=1e-15)


def test_ngspice_file_cut_or_garbled(cases, tmp_path):
    data = (cases / "rc_tran_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(RawFileError):
        read_raw(cut, names=["time", "v(ref)"])
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pts:", 1))
    with pytest.raises(RawFileError):
        read_raw(garbled, names=["time", "v(ref)"])
    with pytest.raises(RawFileError):
        read_raw(cases / "rc_tran_binary.raw", names=["v(outp)"])


# interpolation of crossings

def test_resolution_of_a_sampled_sine():
    f, step = 5e9, 3.9e-12
    t = np.arange(0, 2e-9, step)
    v = np.sin(2 * np.pi * f * t + 0.3)
    exact = (np.arange(1, 10) - 0.3 / (2 * np.pi)) / f
    linear = crossings(t, v, 0.0, "rise")
    true_error = np.max(np.abs(linear[:len(exact)] - exact[:len(linear)]))
    found = crossing_resolution(t, v)
    assert 0.5 * true_error < found < 2 * true_error
    assert found < 0.01e-12


def test_resolution_of_a_ramp_is_zero():
    t = np.arange(0, 1e-9, 3.9e-12)
    v = np.where(t < 0.5e-9, t - 0.3e-9, 0.2e-9)
    assert crossing_resolution(t, v) == pytest.approx(0.0, abs=1e-18)


def test_resolution_needs_a_crossing():
    with pytest.raises(ValueError):
        crossing_resolution([0, 1e-12, 2e-12, 3e-12], [1, 2, 3, 4])
