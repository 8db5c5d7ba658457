import bisect
import ctypes
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from bbpll import spice

LIBRARY = "/usr/local/lib/libngspice.so"
ROOT = Path(__file__).resolve().parents[1]
CODE_BITS = 28

# d_cosim's output delay and the dac bridges' edge that the coupling replaces
CODE_DELAY = 20e-12
CODE_EDGE = 30e-12
# rst_n's ramp in the decks with d_cosim, which switched the logic at its midpoint
RESET_EDGE = 50e-12


class CouplingError(RuntimeError):
    pass


def rising_crossing(t0, v0, t1, v1, level):
    """Time at which a rising signal passes level between two points, or None."""
    if not (v0 < level <= v1):
        return None
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def parse_codes(line):
    """The 28 code bits of one reply of the stepping testbench, bit 0 first."""
    match = re.fullmatch(r"codes ([01]{%d})" % CODE_BITS, line.strip())
    if not match:
        raise CouplingError("garbled reply from the logic: %r" % line)
    return [int(c) for c in reversed(match.group(1))]


class Ramp:
    """A level that moves to new values along ramps of a fixed length."""

    def __init__(self, level, length):
        self.length = length
        self.starts = []
        self.levels = [level]

    def move(self, start, level, now):
        if level == self.levels[-1]:
            return False
        if start <= now:
            raise CouplingError("a ramp to %g at %.4f ns would start before the accepted time %.4f ns"
                                % (level, start * 1e9, now * 1e9))
        if self.starts and start < self.starts[-1] + self.length:
            raise CouplingError("a ramp at %.4f ns overlaps the one at %.4f ns"
                                % (start * 1e9, self.starts[-1] * 1e9))
        self.starts.append(start)
        self.levels.append(level)
        return True

    def value(self, t):
        k = bisect.bisect_right(self.starts, t)
        if k == 0:
            return self.levels[0]
        into = (t - self.starts[k - 1]) / self.length
        if into >= 1:
            return self.levels[k]
        return self.levels[k - 1] + into * (self.levels[k] - self.levels[k - 1])


class Divider:
    """Divide by ratio on rising zero crossings, high for the first `high` crossings of each period."""

    def __init__(self, ratio, high, count):
        if not 0 < high < ratio:
            raise ValueError("high must lie between 0 and the ratio")
        self.ratio = ratio
        self.high = high
        self.count = count % ratio

    def edge(self):
        """Advance by one crossing. Returns 1 or 0 where the output turns, else None."""
        self.count = (self.count + 1) % self.ratio
        if self.count == 0:
            return 1
        if self.count == self.high:
            return 0
        return None


class Logic:
    """The stepping testbench around the logic in one vvp process, one reference edge a line."""

    def __init__(self, vvp):
        self.process = subprocess.Popen(["vvp", "-n", str(vvp)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.codes = self.reply()

    def reply(self):
        line = self.process.stdout.readline()
        if not line:
            raise CouplingError("the logic ended with exit %s" % self.process.poll())
        return parse_codes(line)

    def step(self, early, rst_n):
        self.process.stdin.write("%d %d\n" % (int(early), int(rst_n)))
        self.process.stdin.flush()
        self.codes = self.reply()
        return self.codes

    def close(self):
        self.process.stdin.close()
        self.process.stdout.read()
        self.process.wait()


def reset_codes(vvp):
    logic = Logic(vvp)
    codes = list(logic.codes)
    logic.close()
    return codes


def code_word(codes):
    return sum(bit << k for k, bit in enumerate(codes))


class Coupling:
    """What happens at each accepted time point: reference edges step the logic, DCO edges the divider.

    sources maps each code bit's external source to its bit. A reference edge is the rising
    crossing of vdd/2 on the clock node, interpolated between accepted points, and early is
    read at that instant. The code sources then ramp to the logic's new levels.
    """

    def __init__(self, vdd, logic=None, sources=None, release=None, clock="ref_clk", early="early",
                 divider=None, progress=None):
        self.vdd = vdd
        self.level = vdd / 2
        self.logic = logic
        self.clock = clock
        self.early = early
        self.release = release
        self.divider = divider
        if progress is not None and "ref" not in progress:
            progress = dict(progress, ref=clock)
        self.progress = progress
        self.ramps = {}
        self.bits = {}
        if logic is not None:
            for name, bit in (sources or {}).items():
                self.ramps[name] = Ramp(vdd * logic.codes[bit], CODE_EDGE)
                self.bits[name] = bit
        if divider is not None:
            self.ramps[divider["source"]] = Ramp(0.0, divider["edge"])
            self.counter = Divider(divider["ratio"], divider["high"], divider["count"])
        self.previous = None
        self.points = 0
        self.edges = []
        self.breaks = []
        self.ref_edges = []
        self.div_edges = []

    def signals(self):
        names = []
        if self.logic is not None:
            names += [self.clock, self.early]
        if self.divider is not None:
            names += [self.divider["outp"], self.divider["outn"]]
        if self.progress is not None:
            names += [self.progress["ref"], self.progress["div"]]
        return sorted(set(names))

    def value(self, name, t):
        return self.ramps[name].value(t)

    def accept(self, t, values):
        """One accepted time point with the values of signals() by name."""
        self.points += 1
        previous, self.previous = self.previous, (t, values)
        if previous is None:
            return
        t0, v0 = previous
        if t < t0:
            raise CouplingError("time went back from %.6e to %.6e" % (t0, t))
        if self.divider is not None:
            self.dco(t0, v0, t, values)
        if self.progress is not None:
            edge = rising_crossing(t0, v0[self.progress["div"]], t, values[self.progress["div"]], self.level)
            if edge is not None:
                self.div_edges.append(edge)
            edge = rising_crossing(t0, v0[self.progress["ref"]], t, values[self.progress["ref"]], self.level)
            if edge is not None:
                self.ref_edges.append(edge)
                self.report()
        if self.logic is not None:
            edge = rising_crossing(t0, v0[self.clock], t, values[self.clock], self.level)
            if edge is not None:
                self.reference(edge, t0, v0[self.early], t, values[self.early], t)

    def dco(self, t0, v0, t, values):
        outp, outn = self.divider["outp"], self.divider["outn"]
        edge = rising_crossing(t0, v0[outp] - v0[outn], t, values[outp] - values[outn], 0.0)
        if edge is None:
            return
        turn = self.counter.edge()
        if turn is not None:
            start = edge + self.divider["delay"]
            if self.ramps[self.divider["source"]].move(start, turn * self.vdd, t):
                self.breaks += [start, start + self.divider["edge"]]

    def reference(self, edge, t0, early0, t1, early1, now):
        early_at_edge = early0 + (early1 - early0) * (edge - t0) / (t1 - t0)
        early = early_at_edge >= self.level
        rst_n = self.release is not None and edge > self.release + RESET_EDGE / 2
        codes = self.logic.step(early, rst_n)
        start = edge + CODE_DELAY
        moved = False
        for name, bit in self.bits.items():
            moved |= self.ramps[name].move(start, self.vdd * codes[bit], now)
        if moved:
            self.breaks += [start, start + CODE_EDGE]
        self.edges.append((edge, int(early), int(rst_n), code_word(codes)))

    def report(self):
        """Print the error at the detector's ref edge before the last one, now that its div edge is known."""
        if len(self.ref_edges) < 2 or not self.div_edges:
            return
        last = self.ref_edges[-2]
        error = min((d - last for d in self.div_edges[-4:]), key=abs)
        cycle = len(self.ref_edges) - 2
        print("%s: reference cycle %d at %.2f ns, phase error %+.2f ps"
              % (self.progress["stage"], cycle, last * 1e9, error * 1e12), file=sys.stderr, flush=True)


# ngspice's shared interface

class VecValues(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class VecValuesAll(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(VecValues)))]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(VecValuesAll), ctypes.c_int, ctypes.c_int,
                             ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
GET_VSRC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                            ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)


def vector_name(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def simulate(job):
    """Run one job in this process, from the folder that holds the deck and its .spiceinit.

    Any exception inside a callback ends the process at once with exit 3, because ngspice
    would otherwise carry on with the coupling in an unknown state.
    """
    log = open(job["log"], "w")
    logic = Logic(job["vvp"]) if job.get("vvp") else None
    coupling = Coupling(job["vdd"], logic, job.get("sources"), job.get("release"),
                        divider=job.get("divider"), progress=job.get("progress"))
    wanted = coupling.signals()
    index = {}
    ramps = {name.encode(): ramp for name, ramp in coupling.ramps.items()}
    library = ctypes.CDLL(LIBRARY)
    library.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
    library.ngSpice_SetBkpt.restype = ctypes.c_bool
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]

    def fail(error):
        log.write("error: coupling: %s\n" % error)
        log.close()
        print("coupling failed: %s" % error, file=sys.stderr, flush=True)
        os._exit(3)

    def send_char(text, ident, user):
        line = text.decode(errors="replace")
        log.write(re.sub(r"^std(out|err) ", "", line) + "\n")
        return 0

    def send_stat(text, ident, user):
        return 0

    def controlled_exit(status, immediate, quit, ident, user):
        fail("ngspice asked to exit with status %d" % status)
        return 0

    def send_data(data, count, ident, user):
        try:
            block = data.contents
            if not index:
                names = {vector_name(block.vecsa[k].contents.name.decode()): k
                         for k in range(block.veccount)}
                missing = [name for name in wanted + ["time"] if name not in names]
                if missing:
                    raise CouplingError("not saved: %s" % ", ".join(missing))
                index.update((name, names[name]) for name in wanted + ["time"])
            t = block.vecsa[index["time"]].contents.creal
            values = {name: block.vecsa[index[name]].contents.creal for name in wanted}
            coupling.accept(t, values)
            while coupling.breaks:
                library.ngSpice_SetBkpt(coupling.breaks.pop())
        except Exception as error:
            fail(error)
        return 0

    def send_init_data(data, ident, user):
        return 0

    def bg_running(running, ident, user):
        return 0

    def get_vsrc(voltage, t, name, ident, user):
        try:
            voltage[0] = ramps[name].value(t)
        except Exception as error:
            fail("source %r: %s" % (name, error))
        return 0

    callbacks = [SEND_CHAR(send_char), SEND_STAT(send_stat), CONTROLLED_EXIT(controlled_exit),
                 SEND_DATA(send_data), SEND_INIT_DATA(send_init_data), BG_RUNNING(bg_running),
                 GET_VSRC(get_vsrc)]
    library.ngSpice_Init(*callbacks[:6], None)
    ident = ctypes.c_int(0)
    library.ngSpice_Init_Sync(callbacks[6], None, None, ctypes.byref(ident), None)
    for command in ["source " + job["deck"]] + job["commands"]:
        log.write("command: %s\n" % command)
        if library.ngSpice_Command(command.encode()) != 0:
            fail("command failed: %s" % command)
    if coupling.previous is None or coupling.previous[0] < job["stop"] - 1e-12:
        fail("the run ended at %s s, before %g s" % (coupling.previous and coupling.previous[0], job["stop"]))
    log.write("points: %d\n" % coupling.points)
    log.close()
    if logic is not None:
        logic.close()
    with open(job["result"], "w") as result:
        json.dump({"points": coupling.points, "edges": coupling.edges}, result)
    sys.stdout.flush()
    os._exit(0)


def run(deck, workdir, name, commands, stop, vdd, init=(), vvp=None, sources=None, release=None,
        divider=None, progress=None):
    """Run one deck in the shared library, coupled to the logic and the divider, in a child process.

    The child keeps the bench's CPU time countable and isolates ngspice's state. Errors follow
    spice.run: a non-zero exit, a missing log or an error line in it raise SimulationError.
    Returns the log, the number of accepted points and the reference edges with the early bit,
    rst_n and code word that the logic saw and gave at each.
    """
    workdir = Path(workdir)
    spice.write_spiceinit(workdir, init)
    (workdir / (name + ".sp")).write_text(deck)
    log_path = workdir / (name + ".log")
    result_path = workdir / (name + ".json")
    for stale in (log_path, result_path):
        if stale.exists():
            stale.unlink()
    job = dict(deck=name + ".sp", log=log_path.name, result=result_path.name, commands=list(commands),
               stop=stop, vdd=vdd, vvp=str(vvp) if vvp else None, sources=sources, release=release,
               divider=divider, progress=progress)
    job_path = workdir / (name + ".job.json")
    job_path.write_text(json.dumps(job, indent=1))
    env = dict(os.environ, PDK=spice.KIT, PYTHONPATH=str(ROOT))
    proc = subprocess.run([sys.executable, "-m", "bbpll.cosim", job_path.name], cwd=workdir, env=env,
                          stdin=subprocess.DEVNULL)
    if not log_path.exists():
        raise spice.SimulationError("%s: the coupled run wrote no log (exit %d)" % (name, proc.returncode))
    log = log_path.read_text(errors="replace")
    bad = spice.ERROR.search(log)
    if proc.returncode != 0 or bad or not result_path.exists():
        where = bad.group(0) if bad else "exit %d" % proc.returncode
        raise spice.SimulationError("%s failed (%s), see %s" % (name, where, log_path))
    result = json.loads(result_path.read_text())
    return log, result["points"], result["edges"]


if __name__ == "__main__":
    simulate(json.loads(Path(sys.argv[1]).read_text()))
