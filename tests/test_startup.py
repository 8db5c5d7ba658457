import math

import numpy as np
import pytest

from bench import startup

FREQ = np.linspace(startup.SWEEP_LOW, startup.SWEEP_HIGH, startup.SWEEP_POINTS)
INDUCTANCE = 0.6e-9


def tank_admittance(capacitance, conductance=5e-3):
    omega = 2 * math.pi * FREQ
    return conductance + 1j * (omega * capacitance - 1 / (omega * INDUCTANCE))


def bank_capacitance(code):
    return 1.45e-12 + code * 6e-15


def exact_resonance(capacitance):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))


def test_ratio_of_negative_core_to_loss():
    assert startup.startup_ratio(-16e-3, 8e-3) == pytest.approx(2.0)
    assert startup.startup_ratio(4e-3, 8e-3) == pytest.approx(-0.5)


def test_ratio_refuses_a_rest_without_loss():
    with pytest.raises(startup.BenchError):
        startup.startup_ratio(-16e-3, 0.0)
    with pytest.raises(startup.BenchError):
        startup.startup_ratio(-16e-3, -1e-3)
    with pytest.raises(startup.BenchError):
        startup.startup_ratio(-16e-3, float("nan"))


def test_resonance_between_sweep_points():
    for capacitance in (1.2e-12, 1.7e-12, 2.2e-12):
        found = startup.resonance(FREQ, tank_admittance(capacitance).imag)
        assert found == pytest.approx(exact_resonance(capacitance), rel=2e-5)


def test_resonance_outside_the_sweep_is_an_error():
    with pytest.raises(startup.BenchError):
        startup.resonance(FREQ, tank_admittance(0.1e-12).imag)
    with pytest.raises(startup.BenchError):
        startup.resonance(FREQ, tank_admittance(20e-12).imag)


def test_band_search_finds_the_nearest_code():
    def frequency_of(code):
        return startup.resonance(FREQ, tank_admittance(bank_capacitance(code)).imag)

    for target in (4.6e9, 4.9e9, 4.9031e9, 5.2e9):
        code, probed = startup.find_band(frequency_of, target)
        nearest = min(range(128), key=lambda c: abs(exact_resonance(bank_capacitance(c)) - target))
        assert code == nearest
        assert len(probed) <= 8
        assert code in probed


def test_band_search_at_the_ends():
    def frequency_of(code):
        return 5.5e9 - code * 5e6

    assert startup.find_band(frequency_of, 5.5e9 - 0.4 * 5e6)[0] == 0
    assert startup.find_band(frequency_of, 5.5e9 - 126.8 * 5e6)[0] == 127
    with pytest.raises(startup.BenchError):
        startup.find_band(frequency_of, 5.6e9)
    with pytest.raises(startup.BenchError):
        startup.find_band(frequency_of, 4.8e9)


def test_bias_line_takes_the_start_source():
    lines = startup.bias_lines(1.14)
    assert "xbias vdd 0 0 start itail_out " in lines
    assert "vstart start 0 1.14" in lines
    assert "vitail itail_out tail_ref 0" in lines
    assert ".include" not in lines


def test_rest_of_tank_has_no_core():
    lines = startup.rest_of_tank().splitlines()
    assert not [line for line in lines if line.lower().startswith("xcore")]
    assert [line for line in lines if line.startswith("xcoil ")]
    assert [line for line in lines if line.startswith("xbank ")]
