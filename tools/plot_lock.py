"""Lock transient of a loop run, from the transistor loop's lock.csv or the model's lock_tt.txt.

usage: python3 tools/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/loop/lock.csv doc/img/lock_tt.png
       python3 tools/plot_lock.py build/model/run_tt/lock_tt.txt doc/img/lock_model_tt.png --title "..."
"""
import argparse
from pathlib import Path

import numpy as np


def read_loop(path):
    """Reference cycles and errors (ps) from bench/loop.py's table, with its title line."""
    with open(path) as table:
        title = table.readline().lstrip("# ").strip()
    data = np.genfromtxt(path, delimiter=",", names=True, skip_header=1)
    if data.size < 2 or "cycle" not in data.dtype.names or "error_ps" not in data.dtype.names:
        raise SystemExit("%s holds no cycles" % path)
    return data["cycle"], data["error_ps"], "reference cycle after reset release", title + ", extracted bank"


def read_model(path):
    """Edge times (us) and errors (ps) from the table that model/loop.sp prints."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            rows.append((float(fields[2]), float(fields[3])))
    if len(rows) < 2:
        raise SystemExit("%s holds no phase error table" % path)
    data = np.array(rows)
    return data[:, 0] * 1e6, data[:, 1] * 1e12, "time (µs)", "Lock transient, behavioural model"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("table", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title")
    args = parser.parse_args()

    reader = read_loop if args.table.suffix == ".csv" else read_model
    x, error, label, title = reader(args.table)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(x, error, ".-", markersize=3, linewidth=0.8)
    axes.axhspan(-15, 15, color="0.9", zorder=0, label="lock row, 15 ps")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel(label)
    axes.set_ylabel("div minus ref at the detector (ps)")
    axes.set_title(args.title or title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
