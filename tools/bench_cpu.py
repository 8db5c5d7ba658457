"""Time of each bench of a signoff run, from the run folders it left.

Every run folder holds the deck's log (run.log) or the command's (command.log). A command bench prints its own and
its children's CPU as cpu_min; a deck run's time is the span from its deck to the last write of
its log, which for one ngspice thread is its CPU time plus any wait for a core.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_min = ([-+0-9.eE]+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_\d+$")


def run_key(run_dir, out):
    """(where, bench, corner) of one run folder below out."""
    parts = run_dir.relative_to(out).parts
    heads = [k for k, part in enumerate(parts[:-2]) if part == "spec"]
    if heads:
        at = heads[-1]
        return ("/".join(parts[:at]), parts[at + 1], SAMPLE.sub("", parts[at + 2]))
    return ("/".join(parts[:-1]), parts[-1] if parts else ".", "")


def run_times(run_dir):
    """Printed CPU minutes (None for a deck) and elapsed minutes of one run folder."""
    log = run_dir / ("command.log" if (run_dir / "command.log").exists() else "run.log")
    text = log.read_text(errors="replace")
    found = CPU.findall(text)
    cpu = float(found[-1]) if found else None
    starts = [p.stat().st_mtime for p in run_dir.iterdir() if p.name in ("run.sp", "run.log.cmd", "command.log.cmd")]
    start = min(starts) if starts else None
    elapsed = (log.stat().st_mtime - start) / 60 if start is not None else None
    return cpu, elapsed


def collect(out):
    out = Path(out)
    logs = sorted(set(out.rglob("run.log")) | set(out.rglob("command.log")))
    if not logs:
        raise FileNotFoundError("no run.log or command.log below %s" % out)
    table = defaultdict(lambda: {"runs": 0, "cpu": 0.0, "cpu_runs": 0, "elapsed": 0.0, "untimed": 0})
    for log in logs:
        row = table[run_key(log.parent, out)]
        cpu, elapsed = run_times(log.parent)
        row["runs"] += 1
        if cpu is not None:
            row["cpu"] += cpu
            row["cpu_runs"] += 1
        if elapsed is None:
            row["untimed"] += 1
        else:
            row["elapsed"] += elapsed
    return dict(table)


def format_table(name, table):
    lines = ["%s: bench time by corner (printed CPU of command benches; elapsed span of each run's log)" % name,
             "%-34s %-8s %5s %10s %12s" % ("bench", "corner", "runs", "cpu_min", "elapsed_min")]
    for (where, bench, corner), row in sorted(table.items()):
        label = bench if not where else "%s: %s" % (where, bench)
        cpu = "%.1f" % row["cpu"] if row["cpu_runs"] == row["runs"] else (
            "%.1f (%d of %d)" % (row["cpu"], row["cpu_runs"], row["runs"]) if row["cpu_runs"] else "-")
        elapsed = "%.1f" % row["elapsed"]
        if row["untimed"]:
            elapsed += " (%d untimed)" % row["untimed"]
        lines.append("%-34s %-8s %5d %10s %12s" % (label, corner, row["runs"], cpu, elapsed))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="+", help="signoff run folders, such as build/signoff/pll")
    args = parser.parse_args(argv)
    status = 0
    for out in args.out:
        try:
            print(format_table(out, collect(out)))
        except (FileNotFoundError, OSError) as error:
            print("%s: no bench times: %s" % (out, error), file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
