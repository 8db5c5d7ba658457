"""Lock transient of the transistor loop, from the lock.csv that bench/loop.py leaves in its run folder.

usage: python3 tools/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/loop/lock.csv doc/img/lock_tt.png
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    with open(source) as table:
        title = table.readline().lstrip("# ").strip()
    data = np.genfromtxt(source, delimiter=",", names=True, skip_header=1)
    if data.size < 2:
        raise SystemExit("%s holds no cycles" % source)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(data["cycle"], data["error_ps"], marker=".", linewidth=1)
    axes.axhspan(-15, 15, color="0.9", zorder=0, label="lock row, 15 ps")
    axes.set_xlabel("reference cycle after reset release")
    axes.set_ylabel("div minus ref at the detector (ps)")
    axes.set_title(title + ", schematic", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
