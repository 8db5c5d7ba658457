import os
import re
import subprocess
import threading
from pathlib import Path

KIT = "ihp-sg13g2"


class SimulationError(RuntimeError):
    pass


# CPU seconds of every finished ngspice run of this process, as (name, workdir, seconds)
usage = []


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def stdcell_netlist():
    return pdk_root() / KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# The whole transistor loop at tt is the longest run of CI and loads its devices on two threads,
# which stall when other runs take their cores. The command benches that run beside it lower
# their priority by this much, so that it keeps its cores and they take the rest.
BESIDE_WHOLE_LOOP_NICE = 10


def yield_to_whole_loop():
    os.nice(BESIDE_WHOLE_LOOP_NICE)


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(k)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.dir = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.params = {k[len("SIGNOFF_"):].lower(): float(v)
                       for k, v in environ.items()
                       if k in ("SIGNOFF_COIL_L", "SIGNOFF_COIL_R")}

    def bank_view(self):
        """'extracted bank' when signoff handed the bank's extraction, else 'schematic'."""
        text = self.netlist.read_text(errors="replace") if self.netlist.exists() else ""
        return "extracted bank" if re.search(r"^\* bank, extracted by", text, re.M) else "schematic"


ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|singular matrix|timestep too small|"
                   r"no such (vector|file)|unknown (subckt|model)", re.IGNORECASE | re.MULTILINE)


def write_spiceinit(workdir, init=()):
    """The kit's .spiceinit with the extra lines of init, in workdir, where ngspice reads it."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = (pdk_root() / KIT / "libs.tech/ngspice/.spiceinit").read_text()
    for line in init:
        text += line + "\n"
    # written whole and renamed into place, so that no ngspice ever reads half a file
    partial = workdir / (".spiceinit.%d.%d" % (os.getpid(), threading.get_ident()))
    partial.write_text(text)
    os.replace(partial, workdir / ".spiceinit")


def run(deck, workdir, name="run", init=()):
    """Run one ngspice batch job in workdir and return its log.

    The deck is the text of a complete netlist. init holds extra .spiceinit lines, such as
    an osdi command for the project's own Verilog-A. A non-zero exit, an error line in the
    log or a missing log raises SimulationError, so a failed run can never read as a result.
    """
    workdir = Path(workdir)
    write_spiceinit(workdir, init)
    deck_path = workdir / (name + ".sp")
    deck_path.write_text(deck)
    log_path = workdir / (name + ".log")
    env = dict(os.environ, PDK=KIT)
    proc = subprocess.Popen(["ngspice", "-b", "-o", log_path.name, deck_path.name],
                            cwd=workdir, env=env, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    # reaped by wait4 rather than by subprocess, so that this run's own CPU time is known
    # even while other threads run ngspice beside it
    with proc.stdout:
        output = proc.stdout.read()
    _, status, rusage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    usage.append((name, str(workdir), rusage.ru_utime + rusage.ru_stime))
    if not log_path.exists():
        raise SimulationError("%s: ngspice wrote no log\n%s" % (name, output[-2000:]))
    log = log_path.read_text(errors="replace")
    bad = ERROR.search(log) or ERROR.search(output)
    if proc.returncode != 0 or bad:
        where = bad.group(0) if bad else "exit %d" % proc.returncode
        raise SimulationError("%s failed (%s), see %s" % (name, where, log_path))
    return log


def measures(log):
    """Every 'name = value' line that ngspice printed, as floats."""
    found = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\b", line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return found
