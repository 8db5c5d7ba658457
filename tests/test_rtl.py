import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import budget

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CORE = [RTL / name for name in (
    "pll_reset_sync.sv", "pll_lfsr.sv", "pll_gear.sv", "pll_pi_filter.sv",
    "pll_sigma_delta.sv", "pll_logic.sv")]
COSIM = RTL / "pll_logic_cosim.sv"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def run(command, cwd, timeout=300):
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                            capture_output=True, text=True, timeout=timeout)
    return result, result.stdout + result.stderr


def compile_and_run(top, sources, tmp_path):
    image = tmp_path / (top + ".vvp")
    result, log = run(["iverilog", "-g2012", "-s", top, "-o", image, *sources], tmp_path)
    assert result.returncode == 0, log
    result, log = run(["vvp", "-n", image], tmp_path)
    assert result.returncode == 0, log
    return log


def test_filter_bench(tmp_path):
    log = compile_and_run("pll_filter_tb", [ROOT / "tests/rtl/pll_filter_tb.sv", *CORE], tmp_path)
    assert "FAIL" not in log, log
    assert "failures = 0" in log and "PASS" in log, log
    checks = int(re.search(r"checks = (\d+)", log).group(1))
    assert checks > 5000, log


def test_reset_leaves_no_unknown_output(tmp_path):
    log = compile_and_run("pll_reset_tb", [ROOT / "tests/rtl/pll_reset_tb.sv", *CORE], tmp_path)
    assert "FAIL" not in log, log
    assert "failures = 0" in log and "PASS" in log, log


def test_synthesis_has_no_latch(tmp_path):
    sources = " ".join(str(path) for path in CORE)
    script = ("read_slang %s; synth -top pll_logic; "
              "select -assert-none t:*latch* t:*LATCH*; stat" % sources)
    result, log = run(["yosys", "-q", "-l", tmp_path / "synth.log", "-p", script], tmp_path)
    assert result.returncode == 0, log
    text = (tmp_path / "synth.log").read_text()
    assert "Found and reported 0 problems" in text, text[-3000:]
    assert re.search(r"\$_DFF", text), text[-3000:]


def test_cosim_smoke(tmp_path):
    image = tmp_path / "pll_logic_cosim.vvp"
    result, log = run(["iverilog", "-g2012", "-s", "pll_logic_cosim", "-o", image, COSIM, *CORE],
                      tmp_path)
    assert result.returncode == 0, log
    result, log = run(["ngspice", "-b", ROOT / "tests/cosim_smoke.sp"], tmp_path)
    assert result.returncode == 0, log
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    for name in ("fine_reset", "fine_early", "fine_late", "coarse_end", "sat_end",
                 "track_mid", "track_end"):
        assert name in figures, log
    assert figures["fine_reset"] == 128, figures
    assert figures["fine_early"] > figures["fine_reset"] + 16, figures
    assert figures["fine_late"] < figures["fine_reset"] - 16, figures
    assert figures["coarse_end"] == 64, figures
    assert figures["sat_end"] == 0, figures
    assert figures["track_mid"] == 0, figures
    assert figures["track_end"] == 1, figures


def calibration_gains(decisions, lag_a, lag_b, target, block, kp_start, kp_min, kp_max):
    tuning = budget.Tuning(3.4e-20, 1.0e-22, -1.7e-24)
    sources = budget.Sources(3e-15, 400e-15, 500e-15)
    calibration = budget.Calibration(lag_a=lag_a, lag_b=lag_b, target=target, block=block,
                                     kp_min=kp_min, kp_max=kp_max)
    loop = budget.PhaseLoop(tuning, sources, (kp_start, -2), (kp_start, -8), calibration=calibration)
    gains = []
    for decision in decisions:
        loop._calibrate(np.array([bool(decision)]))
        gains.append(int(loop.gain[0]))
    return gains


@pytest.mark.parametrize("lag_a, lag_b, target, block, kp_start", [
    (6, 2, -8, 4, 120), (6, 0, 0, 3, 40), (8, 2, 5, 5, 250), (15, 14, -128, 2, 6)])
def test_gain_calibration_matches_the_model(tmp_path, lag_a, lag_b, target, block, kp_start):
    # decisions in runs of random length, so that short and long lags correlate differently
    generator = np.random.default_rng(lag_a * 100 + block)
    decisions = np.repeat(generator.integers(0, 2, 3000), generator.integers(1, 5, 3000))[:6000]
    path = tmp_path / "decisions.txt"
    path.write_text("\n".join(str(int(d)) for d in decisions) + "\n")
    settings = dict(lag_a=lag_a, lag_b=lag_b, target=target, block=block, kp_start=kp_start, kp_min=4, kp_max=255)

    image = tmp_path / "pll_gain_cal_tb.vvp"
    result, log = run(["iverilog", "-g2012", "-s", "pll_gain_cal_tb", "-o", image,
                       ROOT / "tests/rtl/pll_gain_cal_tb.sv", RTL / "pll_gain_cal.sv"], tmp_path)
    assert result.returncode == 0, log
    result, log = run(["vvp", "-n", image, "+decisions=%s" % path]
                      + ["+%s=%d" % item for item in settings.items()], tmp_path)
    assert result.returncode == 0, log
    rtl = [int(line.split()[2]) for line in log.splitlines() if line.startswith("gain ")]
    assert len(rtl) == len(decisions), log[-2000:]

    model = calibration_gains(decisions, **settings)
    assert rtl == model
    assert len(set(model)) > 10
