import re
import resource
import sys

import numpy as np

from bbpll import spice
from bbpll.edges import frequency
from bbpll.raw import RawFileError, read_raw
from bench import dco
from bench.drift import BIAS, CODE_EDGE, DIV_RESET, FINE_LSB, LOADS, SETTLED, WINDOW

TARGET = 5.0e9
LOCK_TEMP = 27.0
COLD, HOT = -40.0, 105.0

# bands near 5.0 GHz on the extracted bank from earlier runs, where the search starts
START_COARSE = {"tt": 54, "slow": 16, "fast": 91}

# The search runs stop at 40 ns and measure from 20 ns, where the start drift leaves about
# one fine LSB. The held codes are then run for the full settling and window of bench.drift.
SEARCH_SETTLED = 20e-9
SEARCH_STOP = 40e-9
STOP = SETTLED + WINDOW
LEAST_EDGES = 50

# coarse slope of the first step, refined from the runs after it
COARSE_STEP = -7e6
FINE_REACH = 10e6
COARSE_RUNS = 4
FINE_RUNS = 3
FINE_TOLERANCE = 2 * FINE_LSB


class TemperatureError(RuntimeError):
    pass


def analysis_temperature(log):
    """The one temperature (°C) that ngspice reports for every analysis in a log."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if len(found) != 1:
        raise TemperatureError("the log reports %s analysis temperatures, not one"
                               % (sorted(found) if found else "no"))
    return found.pop()


def window_frequency(t, swing, start):
    """Frequency (Hz) of the differential swing from its rising zero crossings after start."""
    try:
        return frequency(t, swing, 0.0, start, least=LEAST_EDGES)
    except ValueError as error:
        raise TemperatureError("no frequency after %.0f ns (%s)" % (start * 1e9, error)) from None


def secant(x0, f0, x1, f1, target):
    """The code at which the line through (x0, f0) and (x1, f1) reaches target."""
    if x0 == x1 or f0 == f1:
        raise TemperatureError("no slope between code %d (%.6f GHz) and code %d (%.6f GHz)"
                               % (x0, f0 / 1e9, x1, f1 / 1e9))
    return x1 + (target - f1) * (x1 - x0) / (f1 - f0)


class Bench:

    def __init__(self, corner):
        self.corner = corner
        self.loads = LOADS.format(vdd=corner.vdd, release=DIV_RESET, released=DIV_RESET + 50e-12)
        self.runs = []

    def run(self, coarse, fine, temp, settled, stop):
        """Frequency, amplitude and mean supply current of one run at held codes."""
        name = "c%d_f%d_t%g_%gns" % (coarse, fine, temp, stop * 1e9)
        workdir = self.corner.dir / "temperature" / name
        # a .temp after the header's own takes its place for every device of the kit
        extra = ".temp %g\n\n%s" % (temp, self.loads)
        deck = dco.tank_deck(self.corner, coarse, fine, extra=extra, stop=stop, save=["i(vdd)"],
                             tail=BIAS, code_edge=CODE_EDGE)
        log = spice.run(deck, workdir, name)
        used = analysis_temperature(log)
        if abs(used - temp) > 0.01:
            raise TemperatureError("%s ran at %g °C, not %g °C" % (name, used, temp))

        data = read_raw(workdir / "tank.raw", names=["time", "v(outp)", "v(outn)", "i(vdd)"])
        t = data["time"]
        swing = data["v(outp)"] - data["v(outn)"]
        f = window_frequency(t, swing, settled)
        span = t >= settled
        amplitude = 0.5 * (swing[span].max() - swing[span].min())
        supply = -np.trapezoid(data["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0])
        self.runs.append((coarse, fine, temp, stop, f, amplitude, supply))
        return f, amplitude, supply

    def search(self, coarse, fine):
        return self.run(coarse, fine, LOCK_TEMP, SEARCH_SETTLED, SEARCH_STOP)[0]

    def find_codes(self):
        """Codes within FINE_TOLERANCE of TARGET at LOCK_TEMP in the short search runs."""
        coarse = START_COARSE.get(self.corner.name, 64)
        fine = dco.FINE_MID
        f = self.search(coarse, fine)

        # coarse: fine at mid code, until the fine bank can reach the target
        slope = COARSE_STEP
        for _ in range(COARSE_RUNS):
            if abs(f - TARGET) <= FINE_REACH:
                break
            step = int(round((TARGET - f) / slope))
            following = min(max(coarse + step, 0), dco.COARSE_MAX)
            if following == coarse:
                break
            f_following = self.search(following, fine)
            slope = (f_following - f) / (following - coarse)
            coarse, f = following, f_following
        if abs(f - TARGET) > FINE_REACH:
            raise TemperatureError("coarse %d gives %.6f GHz at fine %d, out of the fine bank's reach"
                                   % (coarse, f / 1e9, fine))

        # fine: one step from the nominal LSB, then secant steps
        previous, f_previous = fine, f
        fine = int(round(fine + (TARGET - f) / FINE_LSB))
        for _ in range(FINE_RUNS):
            fine = min(max(fine, 0), dco.FINE_MAX)
            if fine == previous:
                break
            f = self.search(coarse, fine)
            if abs(f - TARGET) <= FINE_TOLERANCE:
                break
            following = int(round(secant(previous, f_previous, fine, f, TARGET)))
            previous, f_previous, fine = fine, f, following
        else:
            raise TemperatureError("fine search at coarse %d ended %.1f kHz from %.3f GHz"
                                   % (coarse, (f - TARGET) / 1e3, TARGET / 1e9))
        return coarse, fine


def main():
    try:
        corner = spice.Corner()
        bench = Bench(corner)
        coarse, fine = bench.find_codes()
        held = {temp: bench.run(coarse, fine, temp, SETTLED, STOP) for temp in (LOCK_TEMP, COLD, HOT)}
    except (spice.SimulationError, RawFileError, TemperatureError, dco.BenchError, ValueError) as error:
        print("temperature bench failed: %s" % error, file=sys.stderr)
        return 1

    f_27, f_cold, f_hot = (held[temp][0] for temp in (LOCK_TEMP, COLD, HOT))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print("# %s, %s, bias block at reset trim 00, loads as in the loop" % (corner.name, corner.bank_view()))
    print("# coarse  fine  temp_c  stop_ns  f_ghz      amplitude_v  idd_ma")
    for run_coarse, run_fine, temp, stop, f, amplitude, supply in bench.runs:
        print("# %5d  %4d  %6.0f  %7.0f  %.6f   %.4f      %.3f"
              % (run_coarse, run_fine, temp, stop * 1e9, f / 1e9, amplitude, supply * 1e3))
    print("# the last three runs hold the codes, measured from %.0f to %.0f ns" % (SETTLED * 1e9, STOP * 1e9))
    print("coarse = %d" % coarse)
    print("fine = %d" % fine)
    print("f_27_ghz = %.6f" % (f_27 / 1e9))
    print("f_cold_ghz = %.6f" % (f_cold / 1e9))
    print("f_hot_ghz = %.6f" % (f_hot / 1e9))
    print("drift_27_to_105_pct = %.4f" % (100 * (f_hot / f_27 - 1)))
    print("drift_cold_to_105_pct = %.4f" % (100 * (f_hot / f_cold - 1)))
    print("cpu_s = %.1f" % (cpu.ru_utime + cpu.ru_stime))
    return 0


if __name__ == "__main__":
    sys.exit(main())
