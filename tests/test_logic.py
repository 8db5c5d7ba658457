import re
from pathlib import Path

import pytest

from bench import logic

ROOT = Path(__file__).resolve().parents[1]


def test_fit_table_has_three_corners():
    fits = logic.read_fits()
    assert set(fits) == {"tt", "slow", "fast"}
    assert fits["tt"] == (4.563, 5.457, 121.1)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_tuning_returns_the_fitted_figures(corner):
    f_min, f_max, step = logic.read_fits()[corner]
    base, coarse, fine = logic.tuning(f_min, f_max, step)
    assert (base + 127 * coarse) ** -0.5 == pytest.approx(f_min * 1e9, rel=1e-9)
    assert (base + 255 * fine) ** -0.5 == pytest.approx(f_max * 1e9, rel=1e-9)
    f_mid = (1 / logic.F_TARGET ** 2 + fine) ** -0.5
    assert f_mid - logic.F_TARGET == pytest.approx(step * 1e3, rel=1e-3)


def test_ideal_codes_put_the_target_near_mid_scale():
    shape = logic.tuning(*logic.read_fits()["tt"])
    code, fine = logic.ideal_codes(*shape)
    base, coarse, step = shape
    assert (base + coarse * code + step * fine) ** -0.5 == pytest.approx(logic.F_TARGET, rel=1e-12)
    band = coarse / -step
    assert abs(fine - 128) <= band / 2 + 1e-9


def test_figures_reads_name_value_lines():
    text = "case x: pass\nlock_time_us = 7.25\nlocked = 1\nnot a figure\n"
    assert logic.figures(text) == {"lock_time_us": 7.25, "locked": 1.0}


def test_lock_check_needs_lock_within_limits():
    check = logic.lock_check({55, 56})
    good = dict(lock_time_us=8.0, phase_error_ps=0.3, coarse=56, fine=117.5, locked=1, state=4, fail=0)
    assert check(good)[0]
    assert not check(dict(good, lock_time_us=10.5))[0]
    assert not check(dict(good, phase_error_ps=16.0))[0]
    assert not check(dict(good, coarse=58))[0]
    assert not check(dict(good, lock_time_us=-1.0, locked=0))[0]


def test_environment_locks_at_tt(tmp_path):
    image = logic.compile_image(tmp_path, "pll_phase_tb", logic.ENVIRONMENT + logic.RTL, "phase")
    found = logic.figures(logic.run(["vvp", "-n", image, "+run_us=12"], tmp_path))
    assert found["locked"] == 1 and 0 < found["lock_time_us"] <= logic.LOCK_LIMIT_US, found
    assert found["phase_error_ps"] <= logic.PHASE_LIMIT_PS, found


def test_cosim_wrapper_sequence_is_unchanged(tmp_path):
    sources = [ROOT / "tests" / "rtl" / "pll_cosim_sequence_tb.sv"] + [ROOT / name for name in logic.COSIM]
    image = logic.compile_image(tmp_path, "pll_cosim_sequence_tb", sources, "sequence")
    got = [line for line in logic.run(["vvp", "-n", image], tmp_path).splitlines() if re.match(r"^\d+ ", line)]
    want = [line for line in logic.SEQUENCE.read_text().splitlines() if not line.startswith("#")]
    assert got == want


def test_product_with_search_skipped_matches_the_wrapper(tmp_path):
    sources = [ROOT / "tests" / "rtl" / "pll_top_preset_tb.sv"] + logic.RTL
    image = logic.compile_image(tmp_path, "pll_top_preset_tb", sources, "preset")
    found = logic.figures(logic.run(["vvp", "-n", image], tmp_path))
    assert found["top_cycles"] >= 1500 and found["top_differ"] == 0, found


def test_fault_patch_says_it_is_deliberate():
    text = (ROOT / "tests" / "faults" / "counter_pick_inverted.patch").read_text()
    assert text.startswith("deliberate test bug")
    assert "rtl/pll_freq_counter.sv" in text


def test_counter_delay_table_has_three_corners():
    table = logic.read_delays()
    assert set(table) == {"tt", "slow", "fast"}
    for delays in table.values():
        states = delays["rise"] + delays["fall"]
        assert len(delays["rise"]) == 4 and len(delays["fall"]) == 4
        assert min(states) < delays["tap"] < max(states)


def test_read_delays_and_their_plusargs(tmp_path):
    path = tmp_path / "delays.txt"
    path.write_text("# corner tap st rise st fall\ntt 280 250 260 270 300 240 255 265 290\n")
    table = logic.read_delays(path)
    assert table == {"tt": {"tap": 280.0, "rise": (250.0, 260.0, 270.0, 300.0), "fall": (240.0, 255.0, 265.0, 290.0)}}
    assert logic.delay_args(table["tt"]) == ["+tspc_delay_ps=280.0", "+st_rise_ps=250.0,260.0,270.0,300.0",
                                             "+st_fall_ps=240.0,255.0,265.0,290.0"]
    path.write_text("tt 280 250 260 270 300 240 255 265\n")
    with pytest.raises(logic.BenchError):
        logic.read_delays(path)
    path.write_text("tt 280 250 260 270 300 240 255 265 x\n")
    with pytest.raises(ValueError):
        logic.read_delays(path)


def test_state_delays_reach_the_counter(tmp_path):
    sources = [ROOT / "model" / "pll_env.sv", ROOT / "bench" / "logic_counter_tb.sv"] + logic.RTL
    image = logic.compile_image(tmp_path, "logic_counter_tb", sources, "counter")
    matched = {"tap": 280.0, "rise": (280.0,) * 4, "fall": (280.0,) * 4}
    found = logic.figures(logic.run(["vvp", "-n", image] + logic.delay_args(matched), tmp_path))
    assert found["counter_windows"] == 400 and found["counter_state_race"] == 0, found
    late = dict(matched, rise=(280.0, 280.0, 280.0, 330.0))
    found = logic.figures(logic.run(["vvp", "-n", image] + logic.delay_args(late), tmp_path))
    assert found["counter_state_race"] > 0 and found["counter_errors"] == 0, found
    with pytest.raises(logic.BenchError):
        logic.run(["vvp", "-n", image, "+st_rise_ps=280,280,280"], tmp_path)


def test_pending_keys_reads_first_words(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# a comment\n\npll:spec:lock_time   missed at slow\nlock_detector_handover   text # more\n")
    assert logic.pending_keys(path) == {"pll:spec:lock_time", "lock_detector_handover"}


def test_a_failing_case_under_an_open_item_is_a_listed_miss(tmp_path, capsys):
    bench = logic.Bench(tmp_path, pending={"lock_detector_handover"})
    bench.record("listed", False, "lock 12.8 us", listed="lock_detector_handover")
    bench.record("unlisted", False, "lock 12.8 us", listed="not_on_the_list")
    bench.record("crashed", False, "no result: vvp failed", listed="lock_detector_handover")
    bench.record("plain", False, "x")
    assert [ok for _, ok, _ in bench.results] == [True, False, False, False]
    assert bench.misses == [("listed", "lock_detector_handover", "lock 12.8 us")]
    assert "case listed: listed miss, lock_detector_handover (lock 12.8 us)" in capsys.readouterr().out


def test_lock_fault_patch_says_it_is_deliberate_and_applies(tmp_path):
    patch = ROOT / "tests" / "faults" / "lock_ignores_count.patch"
    assert patch.read_text().startswith("deliberate test bug")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pll_lock_detect.sv").write_text((ROOT / "rtl" / "pll_lock_detect.sv").read_text())
    logic.run(["patch", "-p1", "--dry-run", "-i", patch], tmp_path)


def test_far_preset_searches_again_without_lock(tmp_path):
    image = logic.compile_image(tmp_path, "pll_phase_tb", logic.ENVIRONMENT + logic.RTL, "phase")
    found = logic.figures(logic.run(["vvp", "-n", image, "+mode=preset", "+preset_band_offset=30", "+run_us=4"],
                                    tmp_path))
    assert found["search_again"] == 1 and found["searches"] == 1, found
    assert found["lock_time_us"] < 0 and 0 < found["research_us"] < 4, found


def test_environment_prints_the_hand_over(tmp_path):
    image = logic.compile_image(tmp_path, "pll_phase_tb", logic.ENVIRONMENT + logic.RTL, "phase")
    found = logic.figures(logic.run(["vvp", "-n", image, "+handover_offset_lsb=0.3", "+run_us=10"], tmp_path))
    assert 0 < found["handover_us"] < found["lock_time_us"], found
    assert abs(found["handover_residual_lsb"]) < 0.3 and found["search_again"] == 0, found
