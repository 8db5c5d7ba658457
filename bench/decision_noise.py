import sys
import time
import tomllib

from bbpll import spice
from bbpll.raw import RawFileError
from bench import model
from model import budget

LIMITS = model.ROOT / "signoff/pll.limits.toml"

# the dco's figures that this bench does not measure, taken at the specification's limits
DCO_ROWS = {"fine_step": "kHz", "phase_noise": "dBc/Hz"}


class BenchError(RuntimeError):
    pass


def spec_limit(name, unit, path=LIMITS):
    """The max of the specification's row name, which must be given in unit."""
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError("cannot read the specification's limits: %s" % error)
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise BenchError("%s: %d rows named %s" % (path.name, len(found), name))
    row = found[0]
    if "max" not in row or row.get("unit") != unit:
        raise BenchError("%s: row %s has no max in %s" % (path.name, name, unit))
    return float(row["max"])


def limit_tuning(fine_step):
    """A tuning with 5.000 GHz at coarse 64 fine 128 and the given fine step (Hz) there."""
    if fine_step <= 0:
        raise BenchError("the fine step must be positive")
    fine = -2 * fine_step / budget.F_OUT ** 3
    # the band step only places the band, which the tracking loop never leaves
    coarse = -128 * fine
    return budget.Tuning(budget.F_OUT ** -2 - 64 * coarse - 128 * fine, coarse, fine)


def main():
    corner = spice.Corner()
    spice.yield_to_whole_loop()
    workdir = corner.dir / "decision_noise"
    started = time.time()

    detector = model.Detector(corner, workdir)
    stages = model.timing_stages(corner, workdir, detector)
    pd_sigma, largest = model.decision_noise(stages)
    simulated = model.cpu_seconds()

    fine_step = 1e3 * spec_limit("fine_step", DCO_ROWS["fine_step"])
    pn_limit = spec_limit("phase_noise", DCO_ROWS["phase_noise"])
    tuning = limit_tuning(fine_step)

    # white phase noise at the limit is the worse split for the jitter, because the loop
    # suppresses the dco's noise below its bandwidth, where flicker would put more of it
    dco_jitter = budget.period_jitter(pn_limit, model.PN_OFFSET, budget.F_OUT)
    ref_jitter = budget.floor_jitter(model.REF_FLOOR_DBC, budget.F_REF)
    sources = budget.Sources(dco_jitter, ref_jitter, pd_sigma, detector.offset, detector.sign)

    coarse, fine = tuning.band()
    tracking = budget.Tracking(tuning, sources, model.KP_START, model.KI_TRACK, coarse=coarse, fine=fine,
                               calibration_cycles=model.CALIBRATION_CYCLES)
    cpu = model.cpu_seconds()

    print("# decision_noise: the detector search and stage noise of the model bench at %s, and its python "
          "loop with the dco at the specification's limits" % corner.name)
    for path, node, sigma, slew, jitter in stages:
        print("# decision_noise, %s stage %s: %.3f mV rms, %.3f V/ns, %.1f fs"
              % (path, node, sigma * 1e3, slew * 1e-9, jitter * 1e15))
    print("# decision_noise: %d stages that are no inverter counted at %.1f fs each; detector flip at %.3f ps, "
          "sign %+d" % (model.OTHER_STAGES, largest * 1e15, detector.offset * 1e12, detector.sign))
    print("# decision_noise: dco fine step %.0f kHz and %.1f dBc/Hz at 1 MHz, all white (%.2f fs a cycle), "
          "both at their limits; reference floor %.0f dBc/Hz (assumed), %.1f fs an edge"
          % (fine_step / 1e3, pn_limit, dco_jitter * 1e15, model.REF_FLOOR_DBC, ref_jitter * 1e15))
    print("# decision_noise: kp mantissa per seed %s, detector rms %.1f fs"
          % (" ".join(str(k) for k in tracking.kp_m), tracking.error_rms * 1e15))
    if tracking.bandwidth is None:
        print("# decision_noise: no -3 dB point in the sweep (%s)" % tracking.bandwidth_error)
    else:
        print("# decision_noise: transfer -3 dB at %.3f MHz, judged by no row because the dco at its limits "
              "is no corner's own" % (tracking.bandwidth / 1e6))
    print("pd_sigma_ps = %.4f" % (pd_sigma * 1e12))
    print("jitter_ps = %.4f" % (tracking.jitter * 1e12))
    print("# decision_noise cpu: %.1f s in the simulators and their bench, %.1f s in the python loop"
          % (simulated, cpu - simulated))
    print("wall_s = %.1f" % (time.time() - started))
    print("cpu_s = %.1f" % cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, spice.SimulationError, budget.BudgetError, RawFileError,
            ValueError, IndexError) as error:
        print("decision_noise bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
