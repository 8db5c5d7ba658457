import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError("%s: no run line" % path)
    run = lines[0][2:]
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        raise ValueError("%s: no rows" % path)
    bands = {}
    measured = []
    for row in rows:
        coarse, fine, f = int(row["coarse"]), int(row["fine"]), float(row["f_hz"]) / 1e9
        if row["kind"] == "model":
            bands.setdefault(coarse, []).append(f)
        elif row["kind"] == "tank":
            measured.append((coarse, f))
    return run, bands, measured


def main():
    parser = argparse.ArgumentParser(description="tuning range of the DCO from the dco bench's tuning.csv, one panel a corner")
    parser.add_argument("csv", nargs="+")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        corners = [read(path) for path in args.csv]
    except (OSError, ValueError, KeyError) as error:
        print("plot_tuning: %s" % error, file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners) + 1, 3.6), dpi=100,
                                sharey=True, squeeze=False)
    for axis, (run, bands, measured) in zip(axes[0], corners):
        codes = sorted(bands)
        axis.vlines(codes, [min(bands[c]) for c in codes], [max(bands[c]) for c in codes],
                    color="tab:blue", linewidth=1, label="band, fine 0 to 255 (fit)")
        axis.plot([c for c, _ in measured], [f for _, f in measured], "o", color="tab:red",
                  markersize=4, label="tank transient")
        axis.axhspan(4.9, 5.1, color="0.9", zorder=0, label="4.9 to 5.1 GHz")
        axis.set_xlabel("coarse code")
        axis.set_title(run, fontsize=8)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][0].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
