"""Lock from reset in the logic's phase-domain environment, from the model bench's traces.

usage: python3 tools/plot_reset.py build/signoff/NAME/spec/model/tt/model/lock doc/img/lock_reset_tt.png --title "..."

Of every trace in the folder, the run whose lock flag rises last is drawn.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

STATES = {0: "RESET", 1: "BIAS_WAIT", 2: "BAND_SEARCH", 3: "ACQUIRE", 4: "TRACK", 5: "FAIL"}


def read_trace(path):
    """Columns: time (ns), phase error (ps), coarse, fine position, state, lock, decision."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 7:
            raise ValueError("%s:%d: %d fields, need 7" % (path, number, len(words)))
        rows.append([float(w) for w in words])
    if len(rows) < 2:
        raise ValueError("%s: %d lines" % (path, len(rows)))
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError("%s: times not increasing or values not finite" % path)
    return data


def lock_time(data):
    """First time (in the trace's unit) at which the lock flag is set, or None."""
    locked = np.nonzero(data[:, 5] > 0)[0]
    return data[locked[0], 0] if len(locked) else None


def latest(paths):
    """The trace whose lock comes last; a run that never locks comes before every other."""
    best = None
    for path in paths:
        data = read_trace(path)
        t = lock_time(data)
        key = float("inf") if t is None else t
        if best is None or key > best[0]:
            best = (key, path, data)
    if best is None:
        raise ValueError("no trace")
    return best[1], best[2]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--release-ns", type=float, default=100.0, help="reset release in the trace's time")
    args = parser.parse_args()
    try:
        paths = sorted(Path(args.folder).glob("*.trace"))
        path, data = latest(paths)
    except (OSError, ValueError) as error:
        print("plot_reset: %s" % error, file=sys.stderr)
        return 1
    t = (data[:, 0] - args.release_ns) / 1e3
    found = lock_time(data)
    if found is not None:
        found = (found - args.release_ns) / 1e3

    figure, axes = plt.subplots(3, 1, figsize=(6, 5), dpi=100, sharex=True)
    axes[0].step(t, data[:, 2], where="post", color="tab:blue")
    axes[0].set_ylabel("coarse")
    fine = axes[0].twinx()
    fine.plot(t, data[:, 3], color="tab:orange", linewidth=0.8)
    fine.set_ylabel("fine", color="tab:orange")

    axes[1].plot(t, data[:, 1], color="tab:red", linewidth=0.6)
    axes[1].set_ylabel("phase error (ps)")
    axes[1].set_ylim(-200, 200)
    axes[1].axhspan(-15, 15, color="0.9", zorder=0)

    axes[2].step(t, data[:, 4], where="post", color="tab:green")
    axes[2].set_yticks(sorted(STATES), [STATES[k] for k in sorted(STATES)], fontsize=7)
    axes[2].set_xlabel("time from reset release (us)")
    for axis in axes:
        if found is not None:
            axis.axvline(found, color="0.4", linestyle="--", linewidth=0.8)

    title = args.title or path.stem
    if found is not None:
        title += ", lock at %.2f us" % found
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print("plot_reset: %s" % path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
