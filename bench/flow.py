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
from bench import logic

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

# gate-level activity run: lock_tt's tuning, from reset into TRACK and this long beyond
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
ACTIVITY_BENCH = [ROOT / "model" / "pll_env.sv", FLOW / "activity_tb.sv"]
ACTIVITY_TOP = "pll_activity_tb"
VCD_SCOPE = "pll_activity_tb/dut"
TRACK_US = 20.0
T_REF_US = 6.4e-3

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


def power_section(text, name):
    """Text of one report_power section of the typical report, from its marker line to the next."""
    parts = re.split(r"^power (\w+)\s*$", text, flags=re.MULTILINE)
    sections = dict(zip(parts[1::2], parts[2::2]))
    if list(parts[1::2]).count(name) != 1:
        raise FlowError("typical report: expected one '%s' power section, found %d" % (
            name, list(parts[1::2]).count(name)))
    return sections[name]


def read_vcd_registers(text):
    """Register outputs that the VCD annotated, and all register outputs, from the report script."""
    annotated = int(number(text, r"^vcd_registers %s \d+\s*$" % NUMBER, "annotated registers"))
    total = int(number(text, r"^vcd_registers \d+ %s\s*$" % NUMBER, "registers"))
    if total == 0 or annotated != total:
        raise FlowError("the VCD annotates %d of %d register outputs: netlist names differ from the design's"
                        % (annotated, total))
    for code in ("STA-1450", "STA-1452"):
        if code in text:
            line = [row for row in text.splitlines() if code in row][0]
            raise FlowError("read_vcd: %s" % line.strip())
    return annotated


def read_vcd_span(path):
    """First and last time stamps in fs of a VCD, which must hold value changes after its header."""
    path = Path(path)
    if not path.is_file():
        raise FlowError("no VCD %s" % path)
    scale = None
    first = last = None
    changes = 0
    header = True
    with open(path) as vcd:
        for line in vcd:
            if header:
                if line.startswith("$timescale"):
                    scale = line
                    while "$end" not in scale:
                        scale += next(vcd, "$end")
                elif "$enddefinitions" in line:
                    header = False
                continue
            if line.startswith("#"):
                stamp = int(line[1:])
                first = stamp if first is None else first
                last = stamp
            elif line[:1] in "01xzXZbBrR" and line.strip():
                changes += 1
    if header:
        raise FlowError("%s: no end of definitions" % path.name)
    if first is None or changes == 0:
        raise FlowError("%s: no value changes after the header" % path.name)
    if scale is None or re.search(r"\b1\s*fs\b", scale) is None:
        raise FlowError("%s: time scale is not 1 fs" % path.name)
    return first, last


def check_track_window(span, found, track_us=TRACK_US):
    """The dump must open on TRACK entry and close at least track_us later, with no exit from TRACK."""
    if found.get("track_start_us", -1.0) < 0:
        raise FlowError("activity run: TRACK was never reached")
    if found.get("track_exits", 1) != 0 or found.get("fail", 1) != 0:
        raise FlowError("activity run: %d exits from TRACK, fail %d" % (
            found.get("track_exits", -1), found.get("fail", -1)))
    start_us = (found["release_us"] + found["track_start_us"])
    end_us = (found["release_us"] + found["track_end_us"])
    first_us, last_us = span[0] * 1e-9, span[1] * 1e-9
    if abs(first_us - start_us) > T_REF_US or last_us < end_us - T_REF_US:
        raise FlowError("VCD spans %.4f to %.4f us against TRACK from %.4f to %.4f us" % (
            first_us, last_us, start_us, end_us))
    if last_us - first_us < track_us - T_REF_US:
        raise FlowError("VCD spans %.3f us of TRACK, short of %.1f" % (last_us - first_us, track_us))
    return last_us - first_us


def block_power(path):
    """mW by block from report_power -instances: the clock tree's buffers, and every other instance under the
    first part of a hierarchical name."""
    blocks = {}
    row = re.compile(r"^\s*%s\s+%s\s+%s\s+%s\s+(\S+)\s*$" % (NUMBER, NUMBER, NUMBER, NUMBER))
    for line in Path(path).read_text().splitlines():
        match = row.match(line)
        if not match:
            continue
        name = match.group(5).replace("\\", "")
        words = name.split("$")[0].split(".")
        if name.startswith(("clkbuf_", "clkload")):
            block = "clock tree"
        else:
            block = words[0] if len(words) > 1 else "unnamed cells"
        blocks[block] = blocks.get(block, 0.0) + float(match.group(4)) * 1e3
    if not blocks:
        raise FlowError("%s: no instance rows" % Path(path).name)
    return blocks


def read_area(text):
    return number(text, r"^Design area %s um\^2" % NUMBER, "design area")


def read_cells(text):
    return int(number(text, r"^cells %s\s*$" % NUMBER, "cell count"))


def read_flipflops(text):
    return int(number(text, r"^flipflops %s\s*$" % NUMBER, "flip-flop count"))


def read_clock_cells(text):
    """Cells of the clock trees by master, from the report script's clock_cells lines."""
    found = re.findall(r"^clock_cells (\S+) (\d+)\s*$", text, re.MULTILINE)
    if not found:
        raise FlowError("no clock tree cells in the report")
    return {master: int(count) for master, count in found}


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


def report(folder, corner, liberty, antennas=False, vcd=None):
    results = folder / "orfs" / "results" / VARIANT
    environment = {"PLL_RESULTS": str(results), "PLL_CORNER": corner, "PLL_LIBERTY": str(liberty),
                   "PLL_SDC": str(FLOW / "pll_top.sdc"), "PLL_ACTIVITY": str(ACTIVITY),
                   "PLL_ANTENNAS": "1" if antennas else "0"}
    if vcd is not None:
        environment.update({"PLL_VCD": str(vcd), "PLL_VCD_SCOPE": VCD_SCOPE,
                            "PLL_INSTANCES": str(folder / "power_instances.txt")})
    return run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", FLOW / "report.tcl"],
               folder / ("report_%s.log" % corner), environment)


def activity_run(folder, netlist):
    """Gate-level run of the netlist in the phase-domain environment, checked against the same run of the RTL
    copy that the flow synthesised."""
    shape = logic.tuning(*logic.read_fits()["tt"])
    arguments = logic.tuning_args(*shape) + ["+track_us=%.1f" % TRACK_US]
    rtl = [path for path in sorted((folder / "rtl").glob("*.sv")) if path.name != "pll_logic_cosim.sv"]
    if not rtl:
        raise FlowError("no RTL copy in %s" % (folder / "rtl"))
    (folder / "track.vcd").unlink(missing_ok=True)
    runs = {}
    for name, sources in (("netlist", [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v", netlist]),
                          ("rtl", rtl)):
        image = folder / ("activity_%s.vvp" % name)
        run(["iverilog", "-g2012", "-s", ACTIVITY_TOP, "-o", image] + ACTIVITY_BENCH + sources,
            folder / ("activity_%s_build.log" % name))
        vcd = ["+vcd=%s" % (folder / "track.vcd")] if name == "netlist" else []
        runs[name] = logic.figures(run(["vvp", "-n", image] + arguments + vcd, folder / ("activity_%s.log" % name)))
    if not runs["netlist"] or runs["netlist"] != runs["rtl"]:
        raise FlowError("the netlist's activity run differs from the RTL's: %s against %s" % (
            runs["netlist"], runs["rtl"]))
    return runs["netlist"]


def activity_power(folder, netlist):
    """Power at typical with the default activity and with the activity of the gate-level run in TRACK."""
    found = activity_run(folder, netlist)
    vcd = folder / "track.vcd"
    track = check_track_window(read_vcd_span(vcd), found)
    typical = report(folder, "typical", TYPICAL, vcd=vcd)
    return {"run": found, "track_us": track,
            "power": read_power_mw(power_section(typical, "default")),
            "logic_power": read_power_mw(power_section(typical, "activity")),
            "registers": read_vcd_registers(typical),
            "blocks": block_power(folder / "power_instances.txt")}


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
    shutil.rmtree(folder / "rtl", ignore_errors=True)

    print("# flow: ORFS in %s, openroad %s, %s" % (FLOW_HOME, tool_version(["openroad", "-version"]),
                                                  tool_version(["yosys", "-V"])))
    print("# corners: %s; power at %s with %.2f toggles a clock period on the inputs" % (
        ", ".join("%s %s" % (name, path.name) for name, path in CORNERS.items()), TYPICAL.name, ACTIVITY))

    try:
        start = time.time()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        shutil.copytree(ROOT / "rtl", folder / "rtl")
        run([FLOW / "run.sh", folder / "orfs"], folder / "flow.log", {"PLL_RTL": str(folder / "rtl")})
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
                flipflops = read_flipflops(text)
                clock_cells = read_clock_cells(text)
                area = read_area(text)
                die = (number(text, r"^die_um %s " % NUMBER, "die width"),
                       number(text, r"^die_um \S+ %s\s*$" % NUMBER, "die height"))

        start = time.time()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        netlist = folder / "orfs" / "results" / VARIANT / "1_2_yosys.v"
        activity = activity_power(folder, netlist)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        activity_cpu_min = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60.0
        activity_wall_min = (time.time() - start) / 60.0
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
    print("# clock trees: %s" % ", ".join("%d %s" % (count, master) for master, count in sorted(clock_cells.items())))
    print("# flow run: %.1f CPU-minutes, %.1f minutes wall, NUM_CORES=4" % (cpu_min, wall_min))
    found = activity["run"]
    print("# activity run: %s simulated from reset, TRACK from %.3f us for %.3f us, lock at %.3f us, coarse %d; "
          "the RTL gave the same; %d register outputs annotated on the routed design; %.1f CPU-minutes with the "
          "typical report, %.1f minutes wall" % (
              netlist.name, found["track_start_us"], activity["track_us"], found["lock_time_us"], found["coarse"],
              activity["registers"], activity_cpu_min, activity_wall_min))
    print("# power at typical in TRACK by block (mW): %s" % ", ".join(
        "%s %.3f" % item for item in sorted(activity["blocks"].items(), key=lambda item: -item[1])))
    print("# worst setup at %s, worst hold at %s" % (setup_corner, hold_corner))

    print("setup_slack_ns = %.4f" % setup_slack)
    print("hold_slack_ns = %.4f" % hold_slack)
    print("route_violations = %d" % (drc + antennas))
    print("derate_pct = %.2f" % min(derates.values()))
    print("power_mw = %.4f" % activity["power"])
    print("logic_power_mw = %.4f" % activity["logic_power"])
    print("cells = %d" % cells)
    print("flipflops = %d" % flipflops)
    print("area_um2 = %.1f" % area)
    print("die_um2 = %.0f" % (die[0] * die[1]))
    print("cpu_min = %.2f" % (cpu_min + activity_cpu_min))
    return 0


if __name__ == "__main__":
    sys.exit(main())
