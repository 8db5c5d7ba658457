"""Plot the phase error of a loop run against time."""

import argparse
from pathlib import Path

import numpy as np


def read_errors(path):
    """Edge times and errors in seconds from the table that loop.sp prints."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            rows.append((float(fields[2]), float(fields[3])))
    if not rows:
        raise SystemExit("%s holds no phase error table" % path)
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="Lock transient, behavioural model, tt, 100 ps step")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, error = read_errors(args.table)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time * 1e6, error * 1e12, ".-", markersize=2, linewidth=0.7)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("phase error at detector (ps)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
