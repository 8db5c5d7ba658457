import os
import re
import subprocess
from pathlib import Path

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
