import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from bbpll import spice

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib"
VARIANT = "ihp-sg13g2/pll_top/pll"

# toggles a clock period on every data input, with both clocks at 156.25 MHz
ACTIVITY = 0.1

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    pass


def number(text, pattern, what):
    """The one number that pattern captures in text; none, several or a non-finite one is an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("%s: expected one line, found %d" % (what, len(found)))
    value = float(found[0])
    if not math.isfinite(value):
        raise FlowError("%s: %s is not a number" % (what, found[0]))
    return value


def read_slack(text, side):
    """Worst slack in ns from report_worst_slack, side max (setup) or min (hold)."""
    return number(text, r"^worst slack %s %s\s*$" % (side, NUMBER), "worst %s slack" % side)


def read_derate(text):
    """Smaller of the late and early derates, in percent, from the report script's derate line."""
    late = number(text, r"^derate late %s early " % NUMBER, "late derate")
    early = number(text, r"^derate late \S+ early %s " % NUMBER, "early derate")
    return min((late - 1.0) * 100.0, (1.0 - early) * 100.0)


def read_antennas(text):
    """Nets that break the antenna rule, from check_antennas."""
    return int(number(text, r"Found %s net violations" % NUMBER, "antenna check"))


def read_route_drc(text):
    """Violations that the detailed router left, from its last report in the route log."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FlowError("route log: no violation count")
    return int(found[-1])


def read_power_mw(text):
    """Total power of report_power in mW."""
    return number(text, r"^Total\s+\S+\s+\S+\s+\S+\s+%s\s+100\.0%%" % NUMBER, "total power") * 1e3


def read_area(text):
    return number(text, r"^Design area %s um\^2" % NUMBER, "design area")


def read_cells(text):
    return int(number(text, r"^cells %s\s*$" % NUMBER, "cell count"))


def worst(values):
    """Corner and value of the smallest slack; every corner must be there."""
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise FlowError("no slack at %s" % ", ".join(missing))
    corner = min(CORNERS, key=lambda name: values[name])
    return corner, values[corner]


def run(command, log, environment=None):
    with open(log, "w") as out:
        done = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, **(environment or {})), stdin=subprocess.DEVNULL)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise FlowError("%s exited with %d, end of %s:\n%s" % (
            Path(str(command[0])).name, done.returncode, log, text[-3000:]))
    return text


def report(folder, corner, liberty, antennas=False):
    results = folder / "orfs" / "results" / VARIANT
    return run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", FLOW / "report.tcl"],
               folder / ("report_%s.log" % corner),
               {"PLL_RESULTS": str(results), "PLL_CORNER": corner, "PLL_LIBERTY": str(liberty),
                "PLL_SDC": str(FLOW / "pll_top.sdc"), "PLL_ACTIVITY": str(ACTIVITY),
                "PLL_ANTENNAS": "1" if antennas else "0"})


def tool_version(command):
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
        return done.stdout.strip().splitlines()[0]
    except (OSError, subprocess.SubprocessError, IndexError):
        return "unknown"


def main():
    # the flow runs beside the whole transistor loop at tt, which sets the end of CI
    spice.yield_to_whole_loop()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(folder / "orfs", ignore_errors=True)

    print("# flow: ORFS in %s, openroad %s, %s" % (FLOW_HOME, tool_version(["openroad", "-version"]),
                                                  tool_version(["yosys", "-V"])))
    print("# corners: %s; power at %s with %.2f toggles a clock period on the inputs" % (
        ", ".join("%s %s" % (name, path.name) for name, path in CORNERS.items()), TYPICAL.name, ACTIVITY))

    try:
        start = time.time()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run([FLOW / "run.sh", folder / "orfs"], folder / "flow.log")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_min = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60.0
        wall_min = (time.time() - start) / 60.0

        logs = folder / "orfs" / "logs" / VARIANT
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError("no detailed route log %s" % route_log)
        drc = read_route_drc(route_log.read_text(errors="replace"))

        setup, hold, derates = {}, {}, {}
        antennas = None
        for corner, liberty in CORNERS.items():
            text = report(folder, corner, liberty, antennas=(corner == "slow"))
            setup[corner] = read_slack(text, "max")
            hold[corner] = read_slack(text, "min")
            derates[corner] = read_derate(text)
            if corner == "slow":
                antennas = read_antennas(text)
                cells = read_cells(text)
                area = read_area(text)
                die = (number(text, r"^die_um %s " % NUMBER, "die width"),
                       number(text, r"^die_um \S+ %s\s*$" % NUMBER, "die height"))
        typical = report(folder, "typical", TYPICAL)
        power = read_power_mw(typical)
    except (FlowError, OSError) as error:
        print("flow bench failed: %s" % error, file=sys.stderr)
        return 1

    setup_corner, setup_slack = worst(setup)
    hold_corner, hold_slack = worst(hold)
    print("# die %.1f by %.1f um, derate read back %s" % (
        die[0], die[1], ", ".join("%s %.2f%%" % item for item in derates.items())))
    print("# slack (ns): setup %s, hold %s" % (
        ", ".join("%s %.4f" % item for item in setup.items()), ", ".join("%s %.4f" % item for item in hold.items())))
    print("# route: %d detailed-route violations, %d antenna nets" % (drc, antennas))
    print("# flow run: %.1f CPU-minutes, %.1f minutes wall, NUM_CORES=4" % (cpu_min, wall_min))
    print("# worst setup at %s, worst hold at %s" % (setup_corner, hold_corner))

    print("setup_slack_ns = %.4f" % setup_slack)
    print("hold_slack_ns = %.4f" % hold_slack)
    print("route_violations = %d" % (drc + antennas))
    print("derate_pct = %.2f" % min(derates.values()))
    print("power_mw = %.4f" % power)
    print("cells = %d" % cells)
    print("area_um2 = %.1f" % area)
    print("cpu_min = %.2f" % cpu_min)
    return 0


if __name__ == "__main__":
    sys.exit(main())
