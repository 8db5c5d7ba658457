import math

import pytest

from bench import decision_noise, model
from model import budget


def stage(jitter):
    return ("ref", "node", 1e-3, 1e10, jitter)


def limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# decision noise

def test_other_stages_count_at_the_largest():
    sigma, largest = model.decision_noise([stage(100e-15), stage(200e-15)])
    assert largest == pytest.approx(200e-15)
    assert sigma == pytest.approx(math.sqrt(100e-15 ** 2 + (1 + model.OTHER_STAGES) * 200e-15 ** 2))


def test_no_stage_fails():
    with pytest.raises(model.ModelError):
        model.decision_noise([])


# specification limits

def test_limits_of_the_dco_rows_are_read():
    assert decision_noise.spec_limit("fine_step", "kHz") == pytest.approx(200)
    assert decision_noise.spec_limit("phase_noise", "dBc/Hz") == pytest.approx(-106)


def test_a_missing_row_fails(tmp_path):
    path = limits_file(tmp_path, '[[spec]]\nname = "other"\nmax = 1\nunit = "kHz"\n')
    with pytest.raises(decision_noise.BenchError, match="0 rows named fine_step"):
        decision_noise.spec_limit("fine_step", "kHz", path)


def test_a_row_in_another_unit_fails(tmp_path):
    path = limits_file(tmp_path, '[[spec]]\nname = "fine_step"\nmax = 0.2\nunit = "MHz"\n')
    with pytest.raises(decision_noise.BenchError, match="no max in kHz"):
        decision_noise.spec_limit("fine_step", "kHz", path)


def test_a_row_without_max_fails(tmp_path):
    path = limits_file(tmp_path, '[[spec]]\nname = "fine_step"\nmin = 100\nunit = "kHz"\n')
    with pytest.raises(decision_noise.BenchError):
        decision_noise.spec_limit("fine_step", "kHz", path)


def test_an_unreadable_file_fails(tmp_path):
    with pytest.raises(decision_noise.BenchError):
        decision_noise.spec_limit("fine_step", "kHz", tmp_path / "missing.toml")
    with pytest.raises(decision_noise.BenchError):
        decision_noise.spec_limit("fine_step", "kHz", limits_file(tmp_path, "[[spec]\n"))


# tuning at the limit

def test_tuning_puts_the_target_mid_band_with_the_given_step():
    tuning = decision_noise.limit_tuning(200e3)
    coarse, fine = tuning.band()
    assert coarse == 64
    assert fine == pytest.approx(128, abs=1e-6)
    assert tuning.frequency(64, 128) == pytest.approx(budget.F_OUT, rel=1e-12)
    assert tuning.fine_step(64, 128) == pytest.approx(200e3, rel=1e-6)


def test_tuning_needs_a_positive_step():
    with pytest.raises(decision_noise.BenchError):
        decision_noise.limit_tuning(0)
