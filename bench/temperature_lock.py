import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench.logic import (ENVIRONMENT, LOCK_LIMIT_US, ROOT, RTL, STATES, Bench, BenchError, compile_image, figures,
                         read_corner_table, read_fits, run, tuning, tuning_args)

TABLE = ROOT / "tests" / "cases" / "logic" / "dco_temperature.txt"
COLUMNS = ("coarse", "fine", "f_cold_ghz", "f_27_ghz", "f_hot_ghz", "drift_27_to_105_pct", "drift_cold_to_105_pct")

# Far faster than any die heats, but slow enough that the tracking gear follows the ramp until the
# fine code reaches its rail: at fast, 0.5 %/ms lost lock on the ramp 3.4 LSB short of the rail.
PCT_PER_MS = 0.35
START_US = 12.0
TAIL_US = 20.0
WORKERS = 3


def read_table(path=TABLE):
    """Corner name to the DCO's held codes, frequencies and drifts over temperature, from the case table."""
    return read_corner_table(path, COLUMNS)


def cases(table):
    """(name, corner, drift in %) of each move after lock: warming from 27 and from -40 °C at every
    corner, and cooling over the whole range at tt."""
    found = []
    for corner in ("tt", "slow", "fast"):
        found.append(("warm_from_27_%s" % corner, corner, table[corner]["drift_27_to_105_pct"]))
        found.append(("warm_from_cold_%s" % corner, corner, table[corner]["drift_cold_to_105_pct"]))
    tt = table["tt"]
    found.append(("cool_from_hot_tt", "tt", 100.0 * (tt["f_cold_ghz"] / tt["f_hot_ghz"] - 1.0)))
    return found


def check(found):
    """Locked at the end in TRACK with no failure bit, and every loss of lock regained within the
    lock-time limit."""
    ok = (found["lock_time_us"] > 0 and found["locked"] == 1 and found["state"] == STATES["TRACK"]
          and found["fail"] == 0 and found["sat_fail"] == 0 and found["longest_loss_us"] <= LOCK_LIMIT_US)
    return ok, "FAIL reached %d, locked at the end %d, %d band moves, %d losses, longest %.2f us, coarse %d, " \
               "fine %.1f" % (found["fail"], found["locked"], found["band_moves"], found["lock_losses"],
                              found["longest_loss_us"], found["coarse"], found["fine"])


def capture(function, argument):
    """function(argument) and None, or None and the BenchError it raised."""
    try:
        return function(argument), None
    except BenchError as error:
        return None, error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "temperature")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(folder)
    try:
        image = compile_image(folder, "pll_phase_tb", ENVIRONMENT + RTL, "pll_phase_tb")
        fits = read_fits()
        table = read_table()
    except (BenchError, OSError, ValueError) as error:
        print("temperature bench failed: %s" % error, file=sys.stderr)
        return 1

    def drift_run(case):
        name, corner, drift = case
        run_us = START_US + abs(drift) / PCT_PER_MS * 1.0e3 + TAIL_US
        return run(["vvp", "-n", image] + tuning_args(*tuning(*fits[corner])) + [
            "+dco_drift_pct=%.4f" % drift, "+dco_drift_us=%g" % START_US, "+dco_drift_pct_per_ms=%g" % PCT_PER_MS,
            "+run_us=%.1f" % run_us], folder)

    # lock from reset on the corner's fitted DCO, then the drift at held codes
    runs = cases(table)
    with ThreadPoolExecutor(WORKERS) as pool:
        outputs = list(pool.map(lambda case: capture(drift_run, case), runs))
    for (name, corner, drift), (text, error) in zip(runs, outputs):
        if error is not None:
            bench.crashed = True
            bench.record(name, False, "no result: %s" % str(error).splitlines()[0])
            continue
        try:
            found = figures(text)
            ok, detail = check(found)
        except KeyError as missing:
            bench.crashed = True
            bench.record(name, False, "no result: %s missing" % missing)
            continue
        bench.record(name, ok, "drift %+.3f%%, %s" % (drift, detail))
        print("%s_band_moves = %d" % (name, found["band_moves"]))
        print("%s_longest_loss_us = %.4f" % (name, found["longest_loss_us"]))

    return bench.summary()


if __name__ == "__main__":
    sys.exit(main())
