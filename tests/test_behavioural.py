import math

import numpy as np
import pytest

from model import behavioural
from model.behavioural import FitError


def resonance(tank, coarse, fine):
    c = tank["c_fixed"] + coarse * tank["c_coarse_step"] - fine * tank["c_fine_step"]
    return 1 / (2 * math.pi * math.sqrt(tank["l"] * c))


# tank fit

def test_fit_recovers_a_known_tank():
    known = dict(l=0.6e-9 * 1.03, c_fixed=1.40e-12, c_coarse_step=4.8e-15, c_fine_step=90e-18)
    first = (128, resonance(known, 57, 128))
    second = (150, resonance(known, 57, 150))
    tank = behavioural.fit_tank(57, first, second, 1.03, 0.9)
    assert tank["c_fine_step"] == pytest.approx(90e-18, rel=1e-9)
    assert tank["c_fixed"] == pytest.approx(1.40e-12, rel=1e-9)
    assert tank["amplitude"] == 0.9
    assert resonance(tank, 57, 140) == pytest.approx(resonance(known, 57, 140), rel=1e-12)


def test_fit_takes_the_runs_in_either_order():
    known = dict(l=0.6e-9, c_fixed=1.39e-12, c_coarse_step=4.8e-15, c_fine_step=81e-18)
    a = (128, resonance(known, 60, 128))
    b = (112, resonance(known, 60, 112))
    assert behavioural.fit_tank(60, a, b, 1.0, 1.0) == pytest.approx(behavioural.fit_tank(60, b, a, 1.0, 1.0))


def test_fit_rejects_a_falling_fine_slope_and_one_code():
    with pytest.raises(FitError):
        behavioural.fit_tank(60, (128, 5.00e9), (144, 4.99e9), 1.0, 1.0)
    with pytest.raises(FitError):
        behavioural.fit_tank(60, (128, 5.00e9), (128, 5.01e9), 1.0, 1.0)
    with pytest.raises(FitError):
        behavioural.fit_tank(60, (128, 5.00e9), (144, 5.01e9), 1.0, 0.0)


def test_retune_moves_the_frequency_by_the_measured_ratio():
    tank = behavioural.fit_tank(60, (128, 5.0e9), (144, 5.002e9), 1.0, 1.0)
    tuned = behavioural.retune(tank, 4.99e9, 5.0e9)
    # a resonator that ran 0.2% low at these codes now gets 0.2% more
    ratio = resonance(tuned, 60, 128) / resonance(tank, 60, 128)
    assert ratio == pytest.approx(5.0 / 4.99, rel=1e-6)
    assert behavioural.retune(tank, 5.01e9, 5.0e9)["c_fixed"] > tank["c_fixed"]


# divider chain

def chain_signals(delays, stop=40e-9, step=1e-12):
    """Sine DCO at 5 GHz, a divide by 2 and two square stages behind it, with known delays."""
    t = np.arange(0, stop, step)
    dco = np.sin(2 * np.pi * 5e9 * t)
    d1, d2, d3 = delays
    half = np.sin(2 * np.pi * 2.5e9 * (t - d1))
    second = np.where(np.sin(2 * np.pi * 1.25e9 * (t - d1 - d2)) > 0, 1.2, 0.0)
    last = np.where(np.sin(2 * np.pi * 156.25e6 * (t - d1 - d2 - d3)) > 0, 1.2, 0.0)
    return t, [(dco, 0.0), (half, 0.0), (second, 0.6), (last, 0.6)]


def test_chain_delay_is_the_sum_of_the_stages():
    t, stages = chain_signals((40e-12, 150e-12, 310e-12))
    assert behavioural.chain_delay(t, stages, 10e-9) == pytest.approx(500e-12, abs=2e-12)


def test_chain_delay_beyond_one_dco_period():
    # the same total split differently must not be read modulo 200 ps
    t, stages = chain_signals((90e-12, 190e-12, 360e-12))
    assert behavioural.chain_delay(t, stages, 10e-9) == pytest.approx(640e-12, abs=2e-12)


def test_chain_delay_needs_edges():
    t, stages = chain_signals((40e-12, 150e-12, 310e-12))
    with pytest.raises(FitError):
        behavioural.chain_delay(t, stages, 50e-9)
    with pytest.raises(FitError):
        behavioural.chain_delay(t, stages[:1])


# trajectories

def test_update_means_pairs_the_cycles():
    np.testing.assert_allclose(behavioural.update_means([1, 3, 5, 7, 9]), [2, 6])
    np.testing.assert_allclose(behavioural.update_means([0, 1, 3, 5, 7], first=1), [2, 6])


def test_step_error_is_the_largest_update_difference():
    reference = np.array([100, 90, 70, 50, 30, 10, 0, 0]) * 1e-12
    other = np.array([100, 90, 80, 60, 30, 10, 0, 0]) * 1e-12
    # update means differ by 10 ps in the second update
    assert behavioural.step_error(reference, other, 100e-12) == pytest.approx(10.0)
    assert behavioural.step_error(other, reference, 100e-12) == pytest.approx(10.0)
    assert behavioural.step_error(reference, reference, 100e-12) == 0


def test_step_error_uses_the_shorter_run_and_rejects_garbage():
    reference = np.array([100, 90, 70, 50, 30, 10, 0, 0]) * 1e-12
    assert behavioural.step_error(reference, reference[:6], 100e-12) == 0
    with pytest.raises(FitError):
        behavioural.step_error(reference, reference[:3], 100e-12)
    with pytest.raises(FitError):
        behavioural.step_error(reference, np.full(8, np.nan), 100e-12)
    with pytest.raises(FitError):
        behavioural.step_error(reference, reference, 0.0)


# detector sweep

def test_sweep_offset_and_hysteresis():
    skews = np.concatenate([np.arange(-5, 6), np.arange(5, -6, -1)]) * 1e-12
    # rising sweep flips between -2 and -1 ps, falling between -4 and -3 ps
    decisions = np.concatenate([np.arange(-5, 6) >= -1, np.arange(5, -6, -1) >= -3])
    offset, hysteresis = behavioural.sweep_offset(skews, decisions, 11)
    assert offset == pytest.approx(-2.5e-12)
    assert hysteresis == pytest.approx(2e-12)


def test_sweep_offset_sign_follows_the_detector():
    skews = np.concatenate([np.arange(-5, 6), np.arange(5, -6, -1)]) * 1e-12
    late = np.concatenate([np.arange(-5, 6) >= 3, np.arange(5, -6, -1) >= 3])
    assert behavioural.sweep_offset(skews, late, 11)[0] == pytest.approx(2.5e-12)


def test_sweep_without_a_flip_fails():
    skews = np.concatenate([np.arange(-5, 6), np.arange(5, -6, -1)]) * 1e-12
    with pytest.raises(FitError):
        behavioural.sweep_offset(skews, np.ones(22, dtype=bool), 11)
    with pytest.raises(FitError):
        behavioural.sweep_offset(skews[:15], np.ones(15, dtype=bool), 11)


# model table

def test_model_table(tmp_path):
    table = tmp_path / "lock.txt"
    table.write_text("Index   time   edge_time   error\n"
                     "0\t3.9e-14\t3.2e-09\t-1.0e-10\n"
                     "1\t7.8e-14\t9.6e-09\t-9.0e-11\n"
                     "2\t1.5e-13\t\t\n")
    np.testing.assert_allclose(behavioural.read_model_errors(table), [-1.0e-10, -9.0e-11])


def test_model_table_missing_or_garbled(tmp_path):
    with pytest.raises(OSError):
        behavioural.read_model_errors(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Index time edge_time error\nsimulation interrupted\n")
    with pytest.raises(FitError):
        behavioural.read_model_errors(garbled)
