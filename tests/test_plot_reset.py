import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("plot_reset", ROOT / "tools" / "plot_reset.py")
plot_reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_reset)


def write(path, lock_at_ns, lines=40):
    text = ""
    for k in range(lines):
        t = 100.0 + 50.0 * k
        lock = 1 if lock_at_ns is not None and t >= lock_at_ns else 0
        text += "%.3f %.4f %d %.5f %d %d %d\n" % (t, 10.0 - k, 64, 128.0, 4 if lock else 3, lock, 1)
    path.write_text(text)
    return path


def test_lock_time_is_the_first_set_flag(tmp_path):
    data = plot_reset.read_trace(write(tmp_path / "a.trace", 1100.0))
    assert plot_reset.lock_time(data) == pytest.approx(1100.0)


def test_latest_lock_is_picked_in_both_orders(tmp_path):
    early = write(tmp_path / "early.trace", 600.0)
    late = write(tmp_path / "late.trace", 1600.0)
    assert plot_reset.latest([early, late])[0] == late
    assert plot_reset.latest([late, early])[0] == late


def test_run_without_lock_comes_first(tmp_path):
    late = write(tmp_path / "late.trace", 1600.0)
    never = write(tmp_path / "never.trace", None)
    assert plot_reset.latest([late, never])[0] == never
    assert plot_reset.latest([never, late])[0] == never


def test_garbled_and_short_traces_raise(tmp_path):
    path = write(tmp_path / "cut.trace", 600.0)
    path.write_text(path.read_text() + "2100.000 1.0 64\n")
    with pytest.raises(ValueError):
        plot_reset.read_trace(path)
    (tmp_path / "one.trace").write_text("100.000 0.0 64 128.0 3 0 1\n")
    with pytest.raises(ValueError):
        plot_reset.read_trace(tmp_path / "one.trace")
    with pytest.raises(ValueError):
        plot_reset.latest([])
