import copy
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import logic
from model import budget

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CORE = [RTL / name for name in (
    "pll_reset_sync.sv", "pll_lfsr.sv", "pll_gear.sv", "pll_pi_filter.sv",
    "pll_sigma_delta.sv", "pll_logic.sv", "pll_clock_gate.sv")]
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
    log = compile_and_run("pll_reset_tb", [ROOT / "tests/rtl/pll_reset_tb.sv", *CORE, RTL / "pll_ref_watchdog.sv"],
                          tmp_path)
    assert "FAIL" not in log, log
    assert "failures = 0" in log and "PASS" in log, log


def test_synthesis_has_no_latch(tmp_path):
    sources = " ".join(str(path) for path in CORE)
    script = ("read_liberty -lib %s; read_slang -D SYNTHESIS %s; synth -top pll_logic; "
              "select -assert-none t:*latch* t:*LATCH*; stat" % (logic.CELL_LIBERTY, sources))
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


def calibration_states(decisions, active, load, lag_a, lag_b, target, block, kp_start, kp_min, kp_max,
                       full_block=budget.Calibration.FULL_BLOCK):
    """The model's gain, limit, settled and guard after every decision, with pll_gain_cal's
    load and active applied around the model's calibration step."""
    tuning = budget.Tuning(3.4e-20, 1.0e-22, -1.7e-24)
    sources = budget.Sources(3e-15, 400e-15, 500e-15)
    calibration = budget.Calibration(lag_a=lag_a, lag_b=lag_b, target=target, block=block,
                                     kp_min=kp_min, kp_max=kp_max)
    calibration.FULL_BLOCK = full_block
    loop = budget.PhaseLoop(tuning, sources, (kp_start, -2), (kp_start, -8), calibration=calibration)
    fresh = budget.PhaseLoop(tuning, sources, (kp_start, -2), (kp_start, -8), calibration=calibration)
    states = []
    for decision, running, restart in zip(decisions, active, load):
        used = np.array([bool(decision)])
        if restart or not running:
            loop.history.pop()
            loop.history.insert(0, used)
            loop.sum[:] = 0
            loop.position = 0
            if restart:
                for name in ("gain", "limit", "reversals", "raised", "descent", "same_way", "stepped", "settled"):
                    setattr(loop, name, copy.copy(getattr(fresh, name)))
        else:
            loop._calibrate(used)
        states.append((int(loop.gain[0]), int(loop.limit[0]), int(loop.settled[0]), int(loop.guard)))
    return states


def run_gain_calibration(tmp_path, decisions, active, load, settings):
    path = tmp_path / "decisions.txt"
    path.write_text("".join("%d %d %d\n" % row for row in zip(decisions, active, load)))
    image = tmp_path / "pll_gain_cal_tb.vvp"
    settings = dict(settings)
    full_block = settings.pop("full_block", budget.Calibration.FULL_BLOCK)
    result, log = run(["iverilog", "-g2012", "-s", "pll_gain_cal_tb", "-P", "pll_gain_cal_tb.FULL_BLOCK=%d" % full_block,
                       "-o", image,
                       ROOT / "tests/rtl/pll_gain_cal_tb.sv", RTL / "pll_gain_cal.sv",
                       RTL / "pll_clock_gate.sv"], tmp_path)
    assert result.returncode == 0, log
    result, log = run(["vvp", "-n", image, "+decisions=%s" % path]
                      + ["+%s=%d" % item for item in settings.items()], tmp_path)
    assert result.returncode == 0, log
    states = [tuple(int(word) for word in line.split()[2:6]) for line in log.splitlines() if line.startswith("gain ")]
    assert len(states) == len(decisions), log[-2000:]
    return states


# the last seven write settings that the calibration cannot use: lags out of order, equal lags,
# lag a of 0, a floor of 0, a start above the ceiling, a floor above the ceiling and a block of 0;
# the two before them take the full block down to their own, so that the step halves to a 256th
# and to a 64th after the fourth turn
@pytest.mark.parametrize("lag_a, lag_b, target, block, kp_start, kp_min, kp_max, full_block", [
    (6, 2, -8, 4, 120, 4, 255, 14), (6, 0, 0, 3, 40, 4, 255, 14), (8, 2, 5, 5, 250, 4, 255, 14),
    (15, 14, -128, 2, 6, 4, 255, 14), (6, 2, -7, 9, 40, 4, 255, 14), (6, 2, -7, 4, 40, 4, 255, 4),
    (6, 0, 0, 3, 40, 4, 255, 5), (2, 6, -7, 4, 40, 4, 255, 14), (6, 6, 0, 4, 40, 4, 255, 14),
    (0, 2, -7, 4, 40, 4, 255, 14), (6, 2, 20, 3, 8, 0, 255, 14), (6, 2, -40, 3, 200, 4, 100, 14),
    (6, 2, -7, 4, 40, 120, 60, 14), (6, 2, -7, 0, 40, 4, 255, 14)])
def test_gain_calibration_matches_the_model(tmp_path, lag_a, lag_b, target, block, kp_start, kp_min, kp_max,
                                            full_block):
    # decisions in runs of random length, so that short and long lags correlate differently
    generator = np.random.default_rng(lag_a * 100 + block)
    decisions = np.repeat(generator.integers(0, 2, 12000), generator.integers(1, 5, 12000))[:24000]
    # calibration held for a while, and a restart in mid-block
    active = np.ones(len(decisions), dtype=int)
    active[5000:5300] = 0
    load = np.zeros(len(decisions), dtype=int)
    load[12345] = 1
    settings = dict(lag_a=lag_a, lag_b=lag_b, target=target, block=block, kp_start=kp_start, kp_min=kp_min,
                    kp_max=kp_max, full_block=full_block)

    rtl = run_gain_calibration(tmp_path, decisions, active, load, settings)
    model = calibration_states(decisions, active, load, **settings)
    assert rtl == model
    if kp_min < kp_max:
        assert len(set(state[0] for state in model)) > 5
    unusable = (lag_a == 0 or (lag_b != 0 and lag_b >= lag_a) or kp_min == 0 or kp_min > kp_max
                or not kp_min <= kp_start <= kp_max or block == 0)
    assert all(state[3] == unusable for state in model)


def test_calibration_limit_only_while_held(tmp_path):
    # 16 + 16/16 lands exactly on a ceiling of 17 without a clamp, and the next raise is held there
    decisions = np.ones(64, dtype=int)
    active = np.ones(64, dtype=int)
    load = np.zeros(64, dtype=int)
    settings = dict(lag_a=2, lag_b=0, target=-128, block=3, kp_start=16, kp_min=4, kp_max=17)
    rtl = run_gain_calibration(tmp_path, decisions, active, load, settings)
    assert rtl == calibration_states(decisions, active, load, **settings)
    assert rtl[7][:2] == (17 << 4, 0)
    assert rtl[15][:2] == (17 << 4, 1)
    assert not any(state[2] for state in rtl)


def test_calibration_settles_after_four_reversals(tmp_path):
    # blocks of equal decisions raise the gain and blocks of alternate pairs lower it at lag 2
    raise_block, lower_block = [1] * 8, [1, 1, 0, 0] * 2
    decisions = np.array((raise_block * 2 + lower_block * 2) * 4)
    active = np.ones(len(decisions), dtype=int)
    load = np.zeros(len(decisions), dtype=int)
    settings = dict(lag_a=2, lag_b=0, target=0, block=3, kp_start=40, kp_min=4, kp_max=255)
    rtl = run_gain_calibration(tmp_path, decisions, active, load, settings)
    assert rtl == calibration_states(decisions, active, load, **settings)
    settled = [state[2] for state in rtl]
    assert settled.index(1) == 8 * 9 - 1


def test_settled_step_on_full_blocks(tmp_path):
    # blocks of 2^14 with the target at the sequence's own statistic, so the steps turn at random:
    # the fourth turn, then steps of a 32nd and a 64th, still unsettled after 22 blocks
    generator = np.random.default_rng(14)
    decisions = np.repeat(generator.integers(0, 2, 200000), generator.integers(1, 5, 200000))[:360000]
    signs = 2 * decisions - 1
    statistic = np.mean(signs[6:] * signs[:-6]) - np.mean(signs[6:] * signs[4:-2])
    active = np.ones(len(decisions), dtype=int)
    load = np.zeros(len(decisions), dtype=int)
    settings = dict(lag_a=6, lag_b=2, target=int(round(128 * statistic)), block=14, kp_start=40, kp_min=4,
                    kp_max=255)
    rtl = run_gain_calibration(tmp_path, decisions, active, load, settings)
    assert rtl == calibration_states(decisions, active, load, **settings)
    shifts = step_shifts(rtl)
    assert 5 in shifts and 6 in shifts
    assert not any(state[2] for state in rtl)


def step_shifts(states):
    """The shift of every step of the gain, as the gain's change is the gain shifted right."""
    shifts = []
    for before, after in zip(states, states[1:]):
        if after[0] != before[0]:
            change = abs(after[0] - before[0])
            found = [shift for shift in range(4, 9) if max(before[0] >> shift, 1) == change]
            assert found, (before, after)
            shifts.append(found[0])
    return shifts


def test_descent_and_run_back(tmp_path):
    # Blocks of 2^8 with the full block taken down to 2^8: a block of equal decisions raises the
    # gain at lag 2 and a block of alternate pairs lowers it. Four turns, 64 turns more, then 31
    # raises in a row and 40 turns more.
    raises, lowers = [1] * 256, [1, 1, 0, 0] * 64
    outcomes = [1, 0, 1, 0, 1] + [0, 1] * 32 + [1] * 31 + [0, 1] * 20
    decisions = np.array([bit for up in outcomes for bit in (raises if up else lowers)])
    active = np.ones(len(decisions), dtype=int)
    load = np.zeros(len(decisions), dtype=int)
    settings = dict(lag_a=2, lag_b=0, target=0, block=8, kp_start=160, kp_min=4, kp_max=255, full_block=8)
    rtl = run_gain_calibration(tmp_path, decisions, active, load, settings)
    assert rtl == calibration_states(decisions, active, load, **settings)

    # a sixteenth to the fourth turn, then 8 steps of a 32nd, 16 of a 64th, 32 of a 128th and a
    # 256th, settled at the 56th block end after the fourth turn; the 16th raise in a row takes the
    # step back to a 128th, 15 raises more take it back to a 64th, and the turns after them bring
    # it down again
    expected = [4] * 5 + [5] * 8 + [6] * 16 + [7] * 32 + [8] * 23 + [7] * 15 + [6] * 16 + [7] * 25
    assert step_shifts(rtl) == expected
    block_ends = [rtl[256 * k - 1] for k in range(1, len(outcomes) + 1)]
    assert [k for k, state in enumerate(block_ends) if state[2]][0] == 4 + 56
    assert all(state[2] for state in block_ends[4 + 56:])


REFERENCE = ROOT / "tests" / "cases" / "rtl_reference"


def test_filter_matches_previous_revision(tmp_path):
    # 40 000 cycles with gains changed in a pair's first cycle, then 40 000 with gains changed on
    # any edge against the previous filter given every gain one cycle later
    log = compile_and_run("pll_filter_match_tb", [ROOT / "tests/rtl/pll_filter_match_tb.sv", RTL / "pll_pi_filter.sv",
                                                  RTL / "pll_clock_gate.sv", REFERENCE / "pll_pi_filter_reference.sv"],
                                 tmp_path)
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    assert figures["boundary_cycles"] >= 40000 and figures["any_edge_cycles"] >= 40000, log
    assert figures["gain_changes"] > 1000 and figures["loads"] > 100 and figures["saturated_cycles"] > 100, log
    assert figures["failures"] == 0 and "PASS" in log, log


def test_band_search_matches_previous_revision(tmp_path):
    # random counts and settings, with the rail check against the signed rule where the previous
    # revision's unsigned comparison differs, and searches started again while running; the serial
    # products may take 29 cycles more than the previous revision's single-cycle ones
    log = compile_and_run("pll_band_search_match_tb", [ROOT / "tests/rtl/pll_band_search_match_tb.sv",
                                                       RTL / "pll_band_search.sv", RTL / "pll_clock_gate.sv",
                                                       REFERENCE / "pll_band_search_reference.sv"], tmp_path)
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    assert figures["searches"] >= 400 and figures["rail_searches"] >= 50, log
    assert figures["restarts"] >= 50, log
    assert figures["default_search_cycles"] <= figures["default_previous_cycles"] + 29, log
    assert figures["failures"] == 0 and "PASS" in log, log


def test_loop_core_matches_previous_revision(tmp_path):
    # 60 000 cycles of random decisions, gains, gear settings, restarts and regears, against the
    # previous loop core with its previous filter
    sources = [ROOT / "tests/rtl/pll_logic_match_tb.sv", *CORE, REFERENCE / "pll_logic_reference.sv",
               REFERENCE / "pll_pi_filter_reference.sv"]
    log = compile_and_run("pll_logic_match_tb", sources, tmp_path)
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    assert figures["cycles"] >= 60000 and figures["restarts"] >= 20 and figures["regears"] >= 20, log
    assert figures["halvings"] >= 100 and figures["saturated_cycles"] > 0, log
    assert figures["failures"] == 0 and "PASS" in log, log
