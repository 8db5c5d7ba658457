import pytest

from bench.logic import BenchError
from bench.temperature_lock import TABLE, cases, check, read_table

ROWS = """# corner  coarse  fine  f_cold_ghz  f_27_ghz  f_hot_ghz  drift_27_to_105_pct  drift_cold_to_105_pct
tt    54  175  5.011568  5.000119  4.976812  -0.4661  -0.6935
slow  23  196  5.011926  5.000015  4.977471  -0.4509  -0.6875
fast  93  105  5.016509  5.000023  4.967521  -0.6500  -0.9765
"""


def test_committed_table_reads():
    table = read_table(TABLE)
    assert set(table) == {"tt", "slow", "fast"}
    assert all(row["drift_cold_to_105_pct"] < row["drift_27_to_105_pct"] < 0 for row in table.values())


def test_cases_from_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(ROWS)
    found = {name: (corner, drift) for name, corner, drift in cases(read_table(path))}
    assert found["warm_from_27_slow"] == ("slow", -0.4509)
    assert found["warm_from_cold_fast"] == ("fast", -0.9765)
    # cooling over the whole range at tt is the inverse of warming over it
    assert found["cool_from_hot_tt"][1] == pytest.approx(100 * (5.011568 / 4.976812 - 1))
    assert len(found) == 7


def test_missing_corner_and_garbled_row(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("\n".join(ROWS.splitlines()[:3]) + "\n")
    with pytest.raises(BenchError):
        read_table(path)
    path.write_text(ROWS.replace("-0.9765", ""))
    with pytest.raises(BenchError):
        read_table(path)
    path.write_text(ROWS.replace("-0.9765", "x"))
    with pytest.raises(ValueError):
        read_table(path)


def result(**changes):
    found = {"lock_time_us": 7.0, "locked": 1, "state": 4, "fail": 0, "sat_fail": 0, "longest_loss_us": 3.7,
             "band_moves": 3, "lock_losses": 3, "coarse": 53, "fine": 232.7}
    found.update(changes)
    return found


def test_check():
    assert check(result())[0]
    assert not check(result(fail=1, sat_fail=1, state=5, locked=0))[0]
    assert not check(result(locked=0, state=3))[0]
    assert not check(result(longest_loss_us=14.3))[0]
    assert not check(result(lock_time_us=-1.0))[0]
    with pytest.raises(KeyError):
        check({"locked": 1})
