import os

import pytest

from tools import bench_cpu


def make_run(folder, start, end, log="", command=False):
    folder.mkdir(parents=True)
    first = folder / ("command.log.cmd" if command else "run.sp")
    first.write_text("* deck\n")
    os.utime(first, (start, start))
    name = "command.log" if command else "run.log"
    (folder / name).write_text(log)
    os.utime(folder / name, (end, end))


def test_samples_add_up_by_corner(tmp_path):
    make_run(tmp_path / "spec/bbpd/tt_sample_1", 1000, 1060)
    make_run(tmp_path / "spec/bbpd/tt_sample_2", 1000, 1180)
    make_run(tmp_path / "spec/bbpd/slow_sample_1", 1000, 1030)
    table = bench_cpu.collect(tmp_path)
    assert table[("", "bbpd", "tt")]["runs"] == 2
    assert table[("", "bbpd", "tt")]["elapsed"] == pytest.approx(4.0)
    assert table[("", "bbpd", "slow")]["elapsed"] == pytest.approx(0.5)


def test_printed_cpu_of_a_command_bench(tmp_path):
    make_run(tmp_path / "spec/loop/fast", 0, 600, "phase_error_ps = 3.1\ncpu_min = 12.50\n", True)
    row = bench_cpu.collect(tmp_path)[("", "loop", "fast")]
    assert row["cpu"] == pytest.approx(12.5)
    assert row["elapsed"] == pytest.approx(10.0)
    assert "12.5" in bench_cpu.format_table("x", {("", "loop", "fast"): row})


def test_fault_runs_stand_apart(tmp_path):
    make_run(tmp_path / "spec/bbpd_sign/tt", 0, 60)
    make_run(tmp_path / "faults/bbpd_early_inverted/spec/bbpd_sign/tt", 0, 120)
    table = bench_cpu.collect(tmp_path)
    assert table[("faults/bbpd_early_inverted", "bbpd_sign", "tt")]["elapsed"] == pytest.approx(2.0)
    assert table[("", "bbpd_sign", "tt")]["elapsed"] == pytest.approx(1.0)


def test_a_run_without_its_deck_is_untimed(tmp_path):
    folder = tmp_path / "spec/duty/tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    row = bench_cpu.collect(tmp_path)[("", "duty", "tt")]
    assert row["untimed"] == 1
    assert "untimed" in bench_cpu.format_table("x", {("", "duty", "tt"): row})


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_cpu.collect(tmp_path / "nothing")
    assert bench_cpu.main([str(tmp_path / "nothing")]) == 1
