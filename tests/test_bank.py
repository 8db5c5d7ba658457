import math
import re

import numpy as np
import pytest

from bench import bank
from bench.dco import BenchError, FINE_MAX, FINE_PINS, code_levels

VDD = 1.2


def fine_of(levels):
    """The fine code as the logic's status read sums it from fine_t and fine_b."""
    code = sum(levels["fine_b%d" % i] << i for i in range(4))
    return code + 16 * sum(levels["fine_t%d" % i] for i in range(15))


def test_fine_code_mapping():
    for code in range(FINE_MAX + 1):
        levels = code_levels(bank.BAND, code)
        assert fine_of(levels) == code
        unary = [levels["fine_t%d" % i] for i in range(15)]
        assert unary == sorted(unary, reverse=True), code
    assert code_levels(bank.BAND, 0)["coarse6"] == 1
    assert sum(v for k, v in code_levels(bank.BAND, 0).items() if k.startswith("coarse")) == 1


def test_control_block_sets_every_code_once():
    volts = {pin: 0.0 for pin in FINE_PINS}
    written = []
    for line in bank.control_lines(VDD):
        alter = re.match(r"alter v(\S+) dc=(\S+)$", line)
        if alter:
            volts[alter.group(1)] = float(alter.group(2))
            continue
        write = re.match(r"write code(\d+)\.raw ", line)
        if write:
            code = int(write.group(1))
            levels = code_levels(bank.BAND, code)
            assert volts == {pin: VDD * levels[pin] for pin in FINE_PINS}, code
            written.append(code)
    assert written == list(range(FINE_MAX + 1))
    assert sum(line.startswith("tran ") for line in bank.control_lines(VDD)) == FINE_MAX + 1


def test_time_step_divides_no_period():
    steps = bank.PERIOD / bank.TMAX
    assert abs(steps - round(steps)) > 0.01


def test_quadrature_gives_capacitance_on_an_uneven_grid():
    capacitance, conductance, amplitude = 260e-15, 2e-3, 0.851
    omega = 2 * math.pi * bank.FREQ
    t = np.sort(np.random.default_rng(7).uniform(0, bank.STOP, 3000))
    t = np.concatenate([[0.0], t, [bank.STOP]])
    current = amplitude * (omega * capacitance * np.cos(omega * t) + conductance * np.sin(omega * t))
    found = bank.quadrature(t, current, bank.SETTLE_CYCLES * bank.PERIOD, bank.MEASURE_CYCLES) / (omega * amplitude)
    assert found == pytest.approx(capacitance, rel=1e-3)


def test_short_run_fails():
    t = np.linspace(0, 0.9 * bank.STOP, 500)
    with pytest.raises(BenchError):
        bank.quadrature(t, np.zeros_like(t), bank.SETTLE_CYCLES * bank.PERIOD, bank.MEASURE_CYCLES)


def test_largest_step_is_absolute():
    caps = np.array([10.0, 9.0, 8.5, 10.5, 10.0])
    step, at = bank.largest_step(caps)
    assert step == pytest.approx(2.0)
    assert at == 2
