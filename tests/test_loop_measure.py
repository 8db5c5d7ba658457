import numpy as np
import pytest

from bench import loop

T_DCO = 200e-12


def dco_edges(frequencies, t_ref=loop.T_REF):
    """Rising DCO edges with one frequency in each reference cycle, starting at 0."""
    edges, phase_time = [], 0.0
    for k, f in enumerate(frequencies):
        end = (k + 1) * t_ref
        t = phase_time
        while t < end:
            edges.append(t)
            t += 1 / f
        phase_time = t
    return np.array(edges)


# counts

def test_counts_of_a_divide_by_32():
    edges = np.arange(400) * T_DCO + 1e-12
    div = np.arange(0, 12) * 32 * T_DCO + 50e-12
    assert loop.cycle_counts(edges, div) == [32] * 11


def test_counts_find_a_missed_cycle():
    edges = np.arange(400) * T_DCO + 1e-12
    div = np.array([0, 32, 63, 95]) * T_DCO + 50e-12
    assert loop.cycle_counts(edges, div) == [32, 31, 32]


def test_counts_with_divider_edges_on_dco_edges():
    # the divider edges land a hair either side of a DCO edge, as at slow with a 400 ps divider delay
    edges = np.arange(400) * T_DCO + 1e-12
    div = np.arange(0, 6) * 32 * T_DCO + 1e-12 + np.array([0.05, -0.05, 0.05, -0.05, 0.05, -0.05]) * 1e-12
    assert loop.cycle_counts(edges, div) == [32] * 5


def test_counts_find_an_extra_cycle_on_dco_edges():
    edges = np.arange(400) * T_DCO + 1e-12
    div = np.array([0, 32, 65, 97]) * T_DCO + 1e-12 + np.array([0.05, -0.05, 0.05, -0.05]) * 1e-12
    assert loop.cycle_counts(edges, div) == [32, 33, 32]


def test_counts_refuse_edges_outside_the_dco_run():
    edges = np.arange(100) * T_DCO
    with pytest.raises(loop.LoopError):
        loop.cycle_counts(edges, [-1e-9, 32 * T_DCO])


# frequency and correction

def test_cycle_frequencies_follow_the_steps():
    wanted = [5.0e9, 5.0e9, 5.004e9, 4.996e9]
    ref = np.arange(5) * loop.T_REF
    found = loop.cycle_frequencies(dco_edges(wanted), ref)
    np.testing.assert_allclose(found, wanted, rtol=2e-5)


def test_correction_up_then_down():
    f = np.array([5.0, 5.0, 5.0, 5.0, 5.004, 5.004, 4.996, 4.996]) * 1e9
    up, down = loop.correction(f, (3, 6), (6, 8))
    assert up == pytest.approx(4e6)
    assert down == pytest.approx(-4e6)


def test_correction_of_the_wrong_sign():
    f = np.array([5.0, 5.0, 5.0, 5.0, 4.996, 4.996, 5.004, 5.004]) * 1e9
    up, down = loop.correction(f, (3, 6), (6, 8))
    assert up == pytest.approx(0.0, abs=1.0)
    assert down == pytest.approx(4e6)
    f = np.array([5.0, 5.0, 5.0, 4.996, 4.996, 4.996, 5.004, 5.004]) * 1e9
    up, down = loop.correction(f, (3, 6), (6, 8))
    assert up < 0 and down > 0


def test_cycle_without_edges_fails():
    with pytest.raises(loop.LoopError):
        loop.cycle_frequencies(np.array([1e-9]), np.array([0.0, loop.T_REF]))


# settling and presets

def test_settle_cycle():
    errors = np.array([100, 60, 20, -14, 16, 5, -3, 2]) * 1e-12
    assert loop.settle_cycle(errors, 15e-12) == 5
    assert loop.settle_cycle(errors[5:], 15e-12) == 0
    assert loop.settle_cycle(-errors, 15e-12) == 5


def test_next_coarse_moves_towards_5_ghz():
    # more coarse capacitance lowers the frequency
    low = {57: 4.75e9 ** -2}
    high = {57: 5.30e9 ** -2}
    assert loop.next_coarse(low, 57) < 57
    assert loop.next_coarse(high, 57) > 57


def test_next_coarse_secant_is_exact_on_a_line():
    def inverse_square(code):
        return 5.0e9 ** -2 * (1 + 2.5e-3 * (code - 40))
    tried = {57: inverse_square(57), 50: inverse_square(50)}
    assert loop.next_coarse(tried, 50) == 40


def whole_periods(interval):
    cycles = interval / loop.T_REF
    return abs(cycles - round(cycles))


def test_step_start_stays_after_zero():
    edges = np.array([20.1e-9, 26.5e-9])
    start = loop.step_start(edges, 0.3e-9, 0.0)
    assert loop.EARLIEST_EDGE <= start < loop.EARLIEST_EDGE + loop.T_REF
    # the edge meets the divider with the error asked for, in whole reference periods
    meet = start + 0.3e-9 + loop.REF_EDGE / 2
    assert whole_periods(20.1e-9 - meet) < 1e-6
    late = loop.step_start(edges, 0.3e-9, 100e-12)
    assert whole_periods(late - start + 100e-12) < 1e-6


def test_preset_edges_follow_the_preset_frequency():
    edges = np.array([20.0e-9, 26.4e-9])
    runs = [(128, {}), (112, {"f": 4.998e9, "div_edges": edges})]
    # a preset 16 LSB higher at 125 kHz a step runs 2 MHz faster, so the edges come earlier
    moved = loop.preset_edges(runs, 128 << 16, 125e3)
    np.testing.assert_allclose(moved, edges * 4.998 / 5.000)
    assert np.all(moved < edges)
    assert np.all(loop.preset_edges(runs, 112 << 16, 125e3) == edges)
