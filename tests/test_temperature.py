import numpy as np
import pytest

from bench.temperature import TemperatureError, analysis_temperature, secant, window_frequency


def test_frequency_of_a_sine():
    t = np.arange(0, 40e-9, 3.3e-12)
    swing = 0.8 * np.sin(2 * np.pi * 5.0003e9 * t + 0.4)
    assert window_frequency(t, swing, 20e-9) == pytest.approx(5.0003e9, rel=2e-6)


def test_frequency_needs_edges_after_the_start():
    t = np.arange(0, 40e-9, 3.3e-12)
    swing = np.where(t < 20e-9, np.sin(2 * np.pi * 5e9 * t), 1e-3)
    with pytest.raises(TemperatureError):
        window_frequency(t, swing, 20e-9)


def test_frequency_of_garbled_input():
    t = np.arange(0, 40e-9, 3.3e-12)
    swing = np.sin(2 * np.pi * 5e9 * t)
    swing[100] = np.nan
    with pytest.raises(TemperatureError):
        window_frequency(t, swing, 0.0)
    with pytest.raises(TemperatureError):
        window_frequency(t, swing[:-1], 0.0)


def test_analysis_temperature():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" * 2
    assert analysis_temperature(log) == -40.0


@pytest.mark.parametrize("log", [
    "",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n",
])
def test_analysis_temperature_missing_or_mixed(log):
    with pytest.raises(TemperatureError):
        analysis_temperature(log)


def test_secant():
    assert secant(128, 4.99e9, 160, 4.994e9, 5.0e9) == pytest.approx(208)
    with pytest.raises(TemperatureError):
        secant(128, 4.99e9, 128, 4.99e9, 5.0e9)
