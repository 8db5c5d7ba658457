#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NEEDED = ("inv_f2_base", "inv_f2_coarse", "inv_f2_fine", "dco_jitter_fs", "ref_jitter_fs", "pd_sigma_ps",
          "pd_offset_ps")


class SweepError(ValueError):
    pass


def fitted(text):
    """Tuning, sources and the band of 5.000 GHz from the printed log of one model bench run."""
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in NEEDED if name not in figures]
    corner = re.search(r"flicker corner ([\d.]+) kHz", text)
    sign = re.search(r"# model detector: .* sign ([+-]1),", text)
    band = re.search(r"band (\d+), fine ([\d.]+) for 5\.000 GHz", text)
    if missing or not (corner and sign and band):
        raise SweepError("the log lacks %s" % (", ".join(missing) or "the dco, detector or band line"))
    white = (figures["dco_jitter_fs"] * 1e-15) ** 2 * budget.F_OUT ** 3
    tuning = budget.Tuning(figures["inv_f2_base"], figures["inv_f2_coarse"], figures["inv_f2_fine"])
    sources = budget.Sources(figures["dco_jitter_fs"] * 1e-15, figures["ref_jitter_fs"] * 1e-15,
                             figures["pd_sigma_ps"] * 1e-12, figures["pd_offset_ps"] * 1e-12, int(sign.group(1)),
                             float(corner.group(1)) * 1e3 * white)
    return tuning, sources, int(band.group(1)), float(band.group(2))


def bandwidth(tracking):
    return "%.3f" % (tracking.bandwidth / 1e6) if tracking.bandwidth else "none (%s)" % tracking.bandwidth_error


def main():
    parser = argparse.ArgumentParser(description="Python loop on the fitted figures of a model bench run")
    parser.add_argument("log", type=Path, help="command.log of the model bench")
    parser.add_argument("--held", help="Kp mantissas held open loop, comma separated")
    parser.add_argument("--calibration", help="lag_a,lag_b,target,block of a calibrated run")
    parser.add_argument("--flicker", type=float, default=1.0, help="scale of the DCO's flicker")
    args = parser.parse_args()

    tuning, sources, coarse, fine = fitted(args.log.read_text())
    sources.flicker *= args.flicker
    if args.held:
        for mantissa in (int(m) for m in args.held.split(",")):
            tracking = budget.Tracking(tuning, sources, (mantissa, -2), (160, -8), calibrate=False,
                                       coarse=coarse, fine=fine, calibration_cycles=200000)
            lags = " ".join("%d:%+.4f" % (lag, float(np.mean(tracking.correlation[lag]))) for lag in range(1, 13))
            print("kp %d: bandwidth %s MHz, jitter %.4f ps, correlation %s"
                  % (mantissa, bandwidth(tracking), tracking.jitter * 1e12, lags), flush=True)
    if args.calibration:
        lag_a, lag_b, target, block = (int(v) for v in args.calibration.split(","))
        calibration = budget.Calibration(lag_a=lag_a, lag_b=lag_b, target=target, block=block)
        tracking = budget.Tracking(tuning, sources, budget.KP_RESET, budget.KI_RESET, coarse=coarse, fine=fine,
                                   calibration=calibration)
        print("calibration %s: bandwidth %s MHz, jitter %.4f ps, kp %s, statistic %+.4f"
              % (args.calibration, bandwidth(tracking), tracking.jitter * 1e12,
                 " ".join(str(k) for k in tracking.kp_m), float(np.mean(calibration.statistic(tracking.correlation)))))


if __name__ == "__main__":
    try:
        main()
    except (SweepError, budget.BudgetError, OSError) as error:
        print("calibration sweep failed: %s" % error, file=sys.stderr)
        sys.exit(1)
