import subprocess
import sys

import pytest

from bbpll import spice
from bench import model
from model import budget


def sweep_deck(expression):
    return f"""* crossing sweep on a known transfer
vin in 0 dc 0
bout out 0 v={expression}
rload out 0 1k
.control
set num_threads=1
{model.crossing_sweep("vin", "out", 0.6, 1.2)}op
let held = v(in)
print held
.endc
.end
"""


# crossing sweep

def test_sweep_finds_the_first_crossing_on_the_fine_grid(tmp_path):
    # 0.6 is crossed at 0.2 and again at 1.0; the coarse grid alone would be 8e-5 off
    log = spice.run(sweep_deck("1.2 * (1 - sin(pi * v(in) / 1.2))"), tmp_path, "first")
    found = spice.measures(log)
    assert found["cross"] == pytest.approx(0.2, abs=5e-6)
    assert found["held"] == pytest.approx(found["cross"], abs=1e-9)
    assert "no_crossing" not in found


def test_sweep_near_the_bottom_stays_on_the_supply(tmp_path):
    log = spice.run(sweep_deck("1.2 - 50 * v(in)"), tmp_path, "bottom")
    assert spice.measures(log)["cross"] == pytest.approx(0.012, abs=1e-6)


def test_sweep_without_a_crossing_fails(tmp_path):
    # ngspice reports the failed measure as an error, and the log says no_crossing as well
    with pytest.raises(spice.SimulationError):
        spice.run(sweep_deck("0.9 + 0 * v(in)"), tmp_path, "flat")
    log = (tmp_path / "flat.log").read_text()
    assert spice.measures(log).get("no_crossing") == 1
    with pytest.raises(model.ModelError):
        model.stage_total(log + "\nonoise_total = 1.0e-03\n", "out")


def test_stage_total_reads_the_integrated_noise():
    assert model.stage_total("cross = 6.2e-01\nonoise_total = 2.485613e-03\n", "q") == pytest.approx(2.485613e-3)
    with pytest.raises(model.ModelError):
        model.stage_total("cross = 6.2e-01\nonoise_total = garbled\n", "q")
    with pytest.raises(model.ModelError):
        model.stage_total("", "q")


# cpu accounting

def test_runner_records_each_run_and_still_fails_a_bad_one(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    count = len(spice.usage)
    spice.run(deck, tmp_path / "good", "good")
    name, folder, seconds = spice.usage[-1]
    assert len(spice.usage) == count + 1
    assert (name, folder) == ("good", str(tmp_path / "good"))
    assert 0 <= seconds < 60
    with pytest.raises(spice.SimulationError):
        spice.run("* bad\nx1 a b nothere\n.control\nop\n.endc\n.end\n", tmp_path / "bad", "bad")
    assert spice.usage[-1][0] == "bad"


def test_ledger_splits_python_and_child_processes():
    ledger = model.Ledger()
    sum(range(3_000_000))
    ledger.stage("python")
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    ledger.stage("child")
    (first, own_first, child_first), (second, own_second, child_second) = ledger.rows
    assert (first, second) == ("python", "child")
    assert own_first > 0 and child_first == 0
    assert child_second > 5 * own_second
    assert ledger.total() == pytest.approx(own_first + child_first + own_second + child_second)


def test_loop_starts_from_the_reset_values_of_the_rtl():
    values = budget.reset_values()
    assert model.KP_START == (values[16], budget.signed_field(values[17]))
    assert model.KI_TRACK == (values[18], budget.signed_field(values[19]))
    assert budget.CALIBRATION.register_values()["cal_lag"] == values[31]


def test_lock_time_adds_a_start_longer_than_bias_wait():
    assert model.BIAS_WAIT == pytest.approx(budget.reset_values()[20] * budget.T_REF)
    locked = {"lock_time_us": 7.0, "phase_error_ps": 3.0}
    assert model.lock_time(locked, 10e-9) == 7.0
    assert model.lock_time(locked, model.BIAS_WAIT + 1e-6) == pytest.approx(8.0)
    lost = {"lock_time_us": -1.0, "phase_error_ps": 3.0}
    assert model.lock_time(lost, 10e-9) == model.LOCK_RUN_US
