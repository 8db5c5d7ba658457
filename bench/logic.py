import os
import re
import subprocess
import sys
from pathlib import Path

from model import budget

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
ENVIRONMENT = [ROOT / "model" / "pll_env.sv", ROOT / "model" / "pll_phase_tb.sv"]
FITS = ROOT / "tests" / "cases" / "logic" / "dco_fit.txt"
DELAYS = ROOT / "tests" / "cases" / "logic" / "counter_delays.txt"
SEQUENCE = ROOT / "tests" / "cases" / "logic" / "cosim_sequence.txt"
PENDING = ROOT / "signoff" / "pending"
MODEL_NOISE = ROOT / "tests" / "cases" / "logic" / "model_noise.txt"
CELL_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
                / "sg13g2_stdcell_typ_1p20V_25C.lib")

# the transistor loop bench compiles the wrapper from exactly these files
COSIM = ["rtl/pll_logic_cosim.sv", "rtl/pll_reset_sync.sv", "rtl/pll_lfsr.sv", "rtl/pll_gear.sv",
         "rtl/pll_pi_filter.sv", "rtl/pll_sigma_delta.sv", "rtl/pll_logic.sv", "rtl/pll_clock_gate.sv"]

F_TARGET = 5.0e9
LOCK_LIMIT_US = 10.0
PHASE_LIMIT_PS = 15.0
CALIBRATION_BAND = (0.5, 1.5)
MODEL_COLUMNS = ("inv_f2_base", "inv_f2_coarse", "inv_f2_fine", "dco_jitter_fs", "pd_sigma_ps", "pd_offset_ps",
                 "ref_jitter_fs", "div_delay_ps", "cal_kp_m", "kp_exponent")
STATES = {"RESET": 0, "BIAS_WAIT": 1, "BAND_SEARCH": 2, "ACQUIRE": 3, "TRACK": 4, "FAIL": 5}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def pending_keys(path=PENDING):
    """Keys of the open list, the first word of each line that is not a comment."""
    keys = set()
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            keys.add(words[0])
    return keys


def read_fits(path=FITS):
    """Corner name to (f_min_ghz, f_max_ghz, fine_step_khz) from the case table."""
    fits = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 4:
            fits[words[0]] = tuple(float(word) for word in words[1:])
    return fits


def read_delays(path=DELAYS):
    """Corner name to the tap's rise and the state pins' rise and fall delays (ps), from the case table."""
    delays = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 10:
            raise BenchError("%s: a corner needs the tap's delay and eight state delays: %s" % (Path(path).name, line))
        values = tuple(float(word) for word in words[1:])
        delays[words[0]] = {"tap": values[0], "rise": values[1:5], "fall": values[5:9]}
    return delays


def delay_args(delays):
    """Plusargs of the environment for the counter's input delays of one corner."""
    return ["+tspc_delay_ps=%.1f" % delays["tap"],
            "+st_rise_ps=" + ",".join("%.1f" % value for value in delays["rise"]),
            "+st_fall_ps=" + ",".join("%.1f" % value for value in delays["fall"])]


def read_corner_table(path, columns):
    """Corner name to its figures under columns, from a case table with a row for tt, slow and fast."""
    table = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != len(columns) + 1:
            raise BenchError("%s: a corner needs %d figures: %s" % (Path(path).name, len(columns), line))
        table[words[0]] = dict(zip(columns, (float(word) for word in words[1:])))
    if set(table) != {"tt", "slow", "fast"}:
        raise BenchError("%s: figures for %s, not tt, slow and fast" % (Path(path).name, ", ".join(sorted(table))))
    return table


def read_model_noise(path=MODEL_NOISE):
    """Corner name to the model bench's fitted tuning, noise and calibrated Kp, from the case table."""
    return read_corner_table(path, MODEL_COLUMNS)


def model_noise_args(figures):
    """Plusargs of the environment for one corner of the model bench, with the detector's flip point
    turned into the environment's offset as the model bench's lock sweep does."""
    return ["+inv_f2_base=%.6e" % figures["inv_f2_base"], "+inv_f2_coarse=%.6e" % figures["inv_f2_coarse"],
            "+inv_f2_fine=%.6e" % figures["inv_f2_fine"], "+dco_jitter_fs=%.4f" % figures["dco_jitter_fs"],
            "+pd_sigma_ps=%.4f" % figures["pd_sigma_ps"], "+pd_offset_ps=%.4f" % -figures["pd_offset_ps"],
            "+ref_jitter_fs=%.2f" % figures["ref_jitter_fs"], "+div_delay_ps=%.2f" % figures["div_delay_ps"]]


def tuning(f_min_ghz, f_max_ghz, fine_step_khz):
    """1/f^2 = base + coarse * code + fine * code, f_min at coarse 127 and fine 0, f_max at 0 and 255."""
    fine = -2.0 * fine_step_khz * 1e3 / F_TARGET ** 3
    base = 1.0 / (f_max_ghz * 1e9) ** 2 - 255 * fine
    coarse = (1.0 / (f_min_ghz * 1e9) ** 2 - base) / 127
    return base, coarse, fine


def ideal_codes(base, coarse, fine):
    """Coarse code whose fine code for the target lies nearest mid-scale, and that fine code."""
    best = None
    for code in range(128):
        value = (1.0 / F_TARGET ** 2 - base - coarse * code) / fine
        if best is None or abs(value - 128) < abs(best[1] - 128):
            best = (code, value)
    return best


def tuning_args(base, coarse, fine):
    return ["+inv_f2_base=%.6e" % base, "+inv_f2_coarse=%.6e" % coarse, "+inv_f2_fine=%.6e" % fine]


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run(command, folder):
    done = subprocess.run([str(part) for part in command], cwd=folder, env=dict(os.environ, TMPDIR="/tmp"),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise BenchError("%s failed:\n%s" % (Path(str(command[0])).name, done.stdout[-3000:]))
    return done.stdout


def compile_image(folder, top, sources, name):
    image = folder / (name + ".vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", image] + [str(source) for source in sources], folder)
    return image


class Bench:
    def __init__(self, folder, pending=None):
        self.folder = folder
        self.results = []
        self.crashed = False
        self.pending = pending_keys() if pending is None else pending
        self.misses = []

    def record(self, name, ok, detail, listed=None):
        """A case that fails under a key of the open list is a listed miss: printed, counted
        apart and not a failure. A case that crashed is a failure whatever its key."""
        miss = not ok and listed is not None and listed in self.pending and not detail.startswith("no result")
        self.results.append((name, ok or miss, detail))
        if miss:
            self.misses.append((name, listed, detail))
        word = "pass" if ok else ("listed miss, %s" % listed if miss else "FAIL")
        print("case %s: %s%s" % (name, word, " (%s)" % detail if detail else ""), flush=True)

    def summary(self):
        """Prints the listed misses and the counts, and gives the exit status."""
        failures = sum(1 for _, ok, _ in self.results if not ok)
        for name, key, detail in self.misses:
            print("# listed miss: case %s, open item %s: %s" % (name, key, detail))
        print("listed_misses = %d" % len(self.misses))
        print("failures = %d" % failures)
        print("cases = %d" % len(self.results))
        return 1 if self.crashed else 0

    def loop(self, name, args, check, listed=None):
        try:
            text = run(["vvp", "-n", self.phase_image] + args, self.folder)
            found = figures(text)
            ok, detail = check(found)
        except (BenchError, KeyError) as error:
            self.crashed = True
            ok, detail = False, "no result: %s" % str(error).splitlines()[0]
        self.record(name, ok, detail, listed)


def lock_check(corner_codes=None, limit_us=LOCK_LIMIT_US):
    def check(found):
        detail = "lock %.2f us, error %.2f ps, coarse %d, fine %.1f" % (
            found["lock_time_us"], found["phase_error_ps"], found["coarse"], found["fine"])
        ok = (found["locked"] == 1 and 0 < found["lock_time_us"] <= limit_us
              and 0 <= found["phase_error_ps"] <= PHASE_LIMIT_PS and found["state"] == STATES["TRACK"]
              and found["fail"] == 0)
        if corner_codes is not None:
            ok = ok and found["coarse"] in corner_codes
        return ok, detail
    return check


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(folder)
    fits = read_fits()

    # images built from source in this run
    bench.phase_image = compile_image(folder, "pll_phase_tb", ENVIRONMENT + RTL, "pll_phase_tb")
    counter_image = compile_image(folder, "logic_counter_tb",
                                  [ROOT / "model" / "pll_env.sv", ROOT / "bench" / "logic_counter_tb.sv"] + RTL,
                                  "logic_counter_tb")
    registers_image = compile_image(folder, "logic_regs_tb", [ROOT / "bench" / "logic_regs_tb.sv"] + RTL,
                                    "logic_regs_tb")
    preset_image = compile_image(folder, "pll_top_preset_tb", [ROOT / "tests" / "rtl" / "pll_top_preset_tb.sv"] + RTL,
                                 "pll_top_preset_tb")
    sequence_image = compile_image(folder, "pll_cosim_sequence_tb",
                                   [ROOT / "tests" / "rtl" / "pll_cosim_sequence_tb.sv"] + [ROOT / f for f in COSIM],
                                   "pll_cosim_sequence_tb")

    # lock from reset on each corner's fitted dco
    for corner in ("tt", "slow", "fast"):
        shape = tuning(*fits[corner])
        code = ideal_codes(*shape)[0]
        bench.loop("lock_%s" % corner, tuning_args(*shape) + ["+run_us=14"], lock_check({code - 1, code, code + 1}))

    # a band whose count at mid-scale fine lies within one of the target, and 5 GHz midway between two bands
    base, coarse, fine = tuning(*fits["tt"])
    within_one = 1.0 / F_TARGET ** 2 - coarse * 60 - fine * (128 + 0.5 * 3.0e6 / 121.1e3 / 2)
    bench.loop("count_within_one", tuning_args(within_one, coarse, fine) + ["+run_us=14", "+seed=11"],
               lock_check({59, 60, 61}))
    band = coarse / -fine
    band_edge = 1.0 / F_TARGET ** 2 - coarse * 60 - fine * (128 + band / 2)
    bench.loop("band_edge", tuning_args(band_edge, coarse, fine) + ["+run_us=14", "+seed=12"], lock_check({59, 60}))

    # fine saturation moves the band once and locks, and a weak coarse bank fails after two moves
    def research_check(found):
        ok, detail = lock_check(limit_us=14.0)(found)
        return ok and found["researches"] == 1, detail + ", %d re-search" % found["researches"]
    bench.loop("fine_saturation_research", ["+mode=preset", "+preset_band_offset=3", "+preset_offset_lsb=200",
                                            "+run_us=16"], research_check)

    weak = coarse / 5
    weak_base = 1.0 / F_TARGET ** 2 - weak * 64 - fine * 128

    def saturation_fail_check(found):
        ok = (found["state"] == STATES["FAIL"] and found["sat_fail"] == 1 and found["cal_fail"] == 0
              and found["researches"] == 2 and found["fail"] == 1)
        return ok, "state %d, sat_fail %d, cal_fail %d, %d re-searches" % (
            found["state"], found["sat_fail"], found["cal_fail"], found["researches"])
    bench.loop("fine_saturation_fail", tuning_args(weak_base, weak, fine) + [
        "+mode=preset", "+preset_band_offset=14", "+preset_offset_lsb=200", "+run_us=16"], saturation_fail_check)

    # a range that cannot reach 5 GHz, and a dead oscillator
    def search_fail_check(found):
        ok = (found["state"] == STATES["FAIL"] and found["cal_fail"] == 1 and found["sat_fail"] == 0
              and found["fail"] == 1)
        return ok, "state %d, cal_fail %d, sat_fail %d, coarse %d" % (
            found["state"], found["cal_fail"], found["sat_fail"], found["coarse"])
    low = 1.0 / (4.9e9) ** 2 - 255 * fine
    bench.loop("range_below_target", tuning_args(low, coarse, fine) + ["+run_us=8"], search_fail_check)
    bench.loop("dead_oscillator", ["+dco_dead=1", "+run_us=6"], search_fail_check)

    # 5 GHz beyond the slow rail by 5 counts of the double window, inside the reset tolerance of 10,
    # locks at coarse 127, and 20 counts beyond it fails the search
    try:
        details, ok = [], True
        count_hz = F_TARGET / 3328
        for name, counts in (("inside", 5), ("beyond", 20)):
            fine_code = 128 - counts * count_hz / (fits["tt"][2] * 1e3)
            rail = 1.0 / F_TARGET ** 2 - coarse * 127 - fine * fine_code
            found = figures(run(["vvp", "-n", bench.phase_image] + tuning_args(rail, coarse, fine)
                                + ["+run_us=14", "+seed=13"], folder))
            if name == "inside":
                passed, detail = lock_check({127})(found)
            else:
                passed, detail = search_fail_check(found)
            ok = ok and passed
            details.append("%s: %s" % (name, detail))
        bench.record("rail_band_tolerance", ok, "; ".join(details))
    except (BenchError, KeyError) as error:
        bench.crashed = True
        bench.record("rail_band_tolerance", False, "no result: %s" % str(error).splitlines()[0])

    # calibration at the model bench's tt noise, from four times the nominal and a quarter of it
    noise = read_model_noise()["tt"]
    environment = model_noise_args(noise)
    kp = noise["cal_kp_m"] * 2.0 ** (noise["kp_exponent"] - budget.KP_RESET[1])

    def direction_check(start):
        def check(found):
            ratio = found["cal_kp_m"] / kp
            toward = found["cal_kp_m"] < start if start > kp else found["cal_kp_m"] > start
            ok = (toward and CALIBRATION_BAND[0] <= ratio <= CALIBRATION_BAND[1] and found["cal_limit"] == 0
                  and int(found["status_flags"]) & 3 == 1 and found["locked"] == 1)
            return ok, "Kp mantissa %d from %d, %.2f of %.2f, cal_settled at %.1f us, flags %d" % (
                found["cal_kp_m"], start, ratio, kp, found["cal_settled_us"], found["status_flags"])
        return check
    for name, start in (("calibration_from_high", round(4 * kp)), ("calibration_from_low", round(kp / 4))):
        bench.loop(name, environment + ["+mode=preset", "+reg_kp_trk_m=%d" % start, "+reg_cal_block=10",
                                        "+run_us=400"], direction_check(start))
    bench.loop("calibration_frozen", environment + ["+mode=preset", "+reg_control=63",
                                                    "+reg_kp_trk_m=%d" % round(4 * kp), "+run_us=30"],
               lambda found: (found["cal_kp_m"] == round(4 * kp) and int(found["status_flags"]) & 1 == 0,
                              "Kp mantissa %d, flags %d" % (found["cal_kp_m"], found["status_flags"])))

    # a target below any correlation that the loop reaches holds the gain at its ceiling
    def limit_check(found):
        return (found["cal_limit"] == 1 and found["cal_kp_m"] == 255 and int(found["status_flags"]) & 1 == 0,
                "Kp mantissa %d, limit %d, flags %d" % (found["cal_kp_m"], found["cal_limit"], found["status_flags"]))
    bench.loop("calibration_cannot_converge", environment + ["+mode=preset", "+reg_cal_target=-100",
                                                             "+reg_cal_block=6", "+run_us=30"], limit_check)

    # each setting the calibration cannot use, written while locked
    def guard_check(found):
        ok = (found["locked"] == 1 and found["lock_losses"] == 0 and found["state"] == STATES["TRACK"]
              and int(found["status_flags"]) & 2 == 2)
        return ok, "locked %d, %d losses, Kp mantissa %d, flags %d" % (
            found["locked"], found["lock_losses"], found["cal_kp_m"], found["status_flags"])
    for name, writes in (("lag_order", ["cal_lag=98"]), ("lag_equal", ["cal_lag=102"]), ("lag_a_zero", ["cal_lag=32"]),
                         ("kp_min_zero", ["cal_kp_min=0"]), ("start_above_max", ["cal_kp_max=20"]),
                         ("min_above_max", ["cal_kp_min=60", "cal_kp_max=50"]), ("start_below_min", ["kp_trk_m=0"])):
        bench.loop("calibration_guard_" + name, environment + ["+mode=preset", "+reg_cal_block=10", "+late_us=10",
                                                               "+run_us=40"] + ["+late_reg_" + w for w in writes],
                   guard_check)

    # A search cut short by a disable and followed by skip_search into ACQUIRE, then a fresh search
    # forced by a disable and enable, against a clean search. The tuning puts whole counts in the top,
    # bottom and final windows (1804, 1522 and 3328), so that every search on it reads the same counts.
    window_s = 104 * 6.4e-9
    cut_base = 1.0 / (2 * 1804 / window_s) ** 2
    cut_coarse = (1.0 / (2 * 1522 / window_s) ** 2 - cut_base) / 127
    cut_shape = (cut_base - 128 * fine, cut_coarse, fine)
    cut_code, cut_fine = ideal_codes(*cut_shape)
    cut_integ = round(cut_fine * 256)
    try:
        clean = figures(run(["vvp", "-n", bench.phase_image] + tuning_args(*cut_shape) + ["+run_us=5"], folder))
        found = figures(run(["vvp", "-n", bench.phase_image] + tuning_args(*cut_shape) + [
            "+reg_preset_coarse=%d" % cut_code, "+reg_preset_fine=%d" % (cut_integ >> 8),
            "+reg_preset_fraction=%d" % (cut_integ & 255), "+control_writes=1.0:56,1.02:59,5.0:56,5.02:57",
            "+run_us=10"], folder))
        ok = (found["searches"] == 2 and found["search_results"] == 1 and found["last_search_fail"] == 0
              and found["last_search_coarse"] == clean["first_search_coarse"]
              and found["last_search_integ"] == clean["first_search_integ"]
              and found["state"] in (STATES["ACQUIRE"], STATES["TRACK"]))
        bench.record("search_cut_short", ok, "coarse %d integ %d, clean search %d %d, %d results, state %d" % (
            found["last_search_coarse"], found["last_search_integ"], clean["first_search_coarse"],
            clean["first_search_integ"], found["search_results"], found["state"]))
    except (BenchError, KeyError) as error:
        bench.crashed = True
        bench.record("search_cut_short", False, "no result: %s" % str(error).splitlines()[0])

    # a 1 ns reference phase step loses lock and the loop locks again in its band, with no ref_lost
    def relock_check(found):
        ok = (found["lock_losses"] >= 1 and found["locked"] == 1 and found["state"] == STATES["TRACK"]
              and 0 < found["relock_us"] <= LOCK_LIMIT_US and found["searches"] == 1 and found["search_again"] == 0
              and found["ref_lost"] == 0)
        return ok, "%d losses, relock %.2f us, %d searches, ref_lost %d" % (
            found["lock_losses"], found["relock_us"], found["searches"], found["ref_lost"])
    bench.loop("loss_and_relock", ["+ref_step_ps=1000", "+ref_step_us=12", "+run_us=24"], relock_check)

    # the reference stopped for 1 us while locked: lock low within 0.1 us with the codes held, and
    # lock again within the limit from its return with no new search
    def stop_locked_check(found):
        ok = (found["lock_time_us"] > 0 and 0 <= found["stop_lock_low_ns"] <= 100.0
              and found["gap_code_changes"] == 0 and 0 < found["return_lock_us"] <= LOCK_LIMIT_US
              and found["searches"] == 1 and found["locked"] == 1 and found["state"] == STATES["TRACK"]
              and found["ref_lost"] == 1 and found["fail"] == 0)
        return ok, "lock low %.1f ns after the last edge, %d code changes in the gap, lock %.2f us after the " \
                   "return, %d searches, ref_lost %d" % (found["stop_lock_low_ns"], found["gap_code_changes"],
                                                         found["return_lock_us"], found["searches"], found["ref_lost"])
    bench.loop("reference_stop_locked", ["+ref_stop_us=10", "+ref_stop_length_us=1", "+run_us=22"],
               stop_locked_check)

    # the reference stopped during the search's top count, against a clean search on the same tuning
    try:
        clean = figures(run(["vvp", "-n", bench.phase_image, "+run_us=12"], folder))
        if clean["locked"] != 1 or clean["searches"] != 1 or clean["researches"] != 0:
            raise BenchError("the clean search did not lock on its first band: locked %d, %d searches" % (
                clean["locked"], clean["searches"]))
        for length in (0.3, 1.0):
            def stop_search_check(found):
                ok = (found["coarse"] == clean["coarse"] and found["locked"] == 1 and found["searches"] == 1
                      and found["search_again"] == 0 and found["researches"] == 0 and found["ref_lost"] == 1
                      and 0 < found["return_lock_us"] <= LOCK_LIMIT_US and found["fail"] == 0)
                return ok, "coarse %d against %d, lock %.2f us after the return, %d searches, search_again %d" % (
                    found["coarse"], clean["coarse"], found["return_lock_us"], found["searches"],
                    found["search_again"])
            bench.loop("reference_stop_search_%gus" % length,
                       ["+ref_stop_us=1.0", "+ref_stop_length_us=%g" % length, "+run_us=16"], stop_search_check)
    except (BenchError, KeyError) as error:
        bench.crashed = True
        bench.record("reference_stop_search", False, "no result: %s" % str(error).splitlines()[0])

    # a running reference never sets ref_lost: 20 ps of jitter with a 100 ps wander, and 1000 ppm fast
    def running_check(found):
        ok = (found["ref_lost"] == 0 and found["locked"] == 1 and found["lock_losses"] == 0
              and found["state"] == STATES["TRACK"])
        return ok, "ref_lost %d, lock %.2f us, %d losses" % (found["ref_lost"], found["lock_time_us"],
                                                            found["lock_losses"])
    bench.loop("reference_jitter", ["+ref_jitter_fs=20000", "+ref_mod_ps=100", "+ref_mod_hz=50e3", "+run_us=14"],
               running_check)
    bench.loop("reference_1000ppm", ["+ref_offset_ppm=1000", "+run_us=14"], running_check)

    # a preset 30 bands low slips in short runs, so only the count can refuse lock and send it back to the search
    def far_preset_check(found):
        ok, detail = lock_check(limit_us=14.0)(found)
        ok = (ok and found["search_again"] == 1 and found["searches"] == 1 and found["lock_losses"] == 0
              and 0 < found["research_us"] < found["lock_time_us"])
        return ok, detail + ", search again at %.2f us" % found["research_us"]
    bench.loop("preset_far_below", ["+mode=preset", "+preset_band_offset=30", "+run_us=16"], far_preset_check)

    # the same with the acquire gear ended at the first alternation, so that the tracking gear runs its
    # lock windows before two counts can send the loop back; the short gear need not lock after the search
    def short_gear_check(found):
        ok = (found["search_again"] == 1 and found["searches"] == 1 and found["research_us"] > 0
              and (found["lock_time_us"] < 0 or found["lock_time_us"] > found["research_us"]))
        return ok, "first lock %.2f us, search again at %.2f us" % (found["lock_time_us"], found["research_us"])
    bench.loop("preset_far_below_short_gear", ["+mode=preset", "+preset_band_offset=30", "+reg_acq_step=0",
                                               "+run_us=8"], short_gear_check)

    # the same 38 bands low, where the slip's runs (about 12 decisions) end the acquire gear on its
    # first alternation, and with a count window twice as long (window, target and fine_per_count
    # written at reset), so that the tracking gear's four clean windows come about 1.7 us before the
    # first count; lock must wait for the count, which sends the loop back to the search
    def short_runs_check(found):
        ok = (found["search_again"] == 1 and found["searches"] == 1 and found["research_us"] > 0
              and found["lock_losses"] == 0
              and (found["lock_time_us"] < 0 or found["lock_time_us"] > found["research_us"]))
        return ok, "first lock %.2f us, search again at %.2f us, %d losses" % (
            found["lock_time_us"], found["research_us"], found["lock_losses"])
    bench.loop("preset_far_below_short_runs", ["+mode=preset", "+preset_band_offset=38", "+reg_acq_step=0",
                                               "+reg_window=208", "+reg_target_low=0", "+reg_target_high=13",
                                               "+reg_fine_per_count=50", "+run_us=8"], short_runs_check)

    # a residual forced on the first hand-over, at the decision noise of the model's slow fit, where a
    # drifting phase can still give short runs
    noise = ["+pd_sigma_ps=0.85", "+dco_jitter_fs=5.0", "+ref_jitter_fs=400"]

    def handover_check(found):
        ok, detail = lock_check()(found)
        ok = ok and found["lock_losses"] == 0 and found["lock_time_us"] > found["handover_us"] > 0
        return ok, detail + ", %.2f us after the hand-over, %d losses" % (
            found["lock_time_us"] - found["handover_us"], found["lock_losses"])
    for residual in (0.15, 0.3):
        for sign, word in ((1, "high"), (-1, "low")):
            bench.loop("handover_%s_%.2f" % (word, residual), noise + [
                "+handover_offset_lsb=%.2f" % (sign * residual), "+run_us=14", "+seed=%d" % (21 if sign > 0 else 22)],
                handover_check)

    # a hand-over 100 LSB (12 MHz) off slips in runs of about 200 decisions with counts still in band
    bench.loop("handover_far", ["+handover_offset_lsb=100", "+run_us=20"], lock_check(limit_us=20.0))

    # a dco moved five bands after lock needs a new search
    def far_step_check(found):
        ok = (found["lock_losses"] >= 1 and found["locked"] == 1 and found["state"] == STATES["TRACK"]
              and found["search_again"] == 1 and found["searches"] == 2 and 0 < found["relock_us"] <= LOCK_LIMIT_US
              and found["fail"] == 0)
        return ok, "%d losses, search again at %.2f us, relock %.2f us, coarse %d" % (
            found["lock_losses"], found["research_us"], found["relock_us"], found["coarse"])
    bench.loop("dco_step_far", ["+dco_step_bands=5", "+dco_step_us=12", "+run_us=24"], far_step_check)

    # window and target rewritten one byte at a time while locked, to twice their values
    def rewrite_check(found):
        ok = (found["locked"] == 1 and found["lock_losses"] == 0 and found["state"] == STATES["TRACK"]
              and found["searches"] == 1)
        return ok, "%d losses, state %d" % (found["lock_losses"], found["state"])
    bench.loop("rewrite_while_locked", ["+late_us=10", "+late_reg_window=208", "+late_reg_target_low=0",
                                        "+late_reg_target_high=13", "+run_us=16"], rewrite_check)

    # reference phase through the johnson wrap, with the counter's input delays of each corner
    try:
        details, ok = [], True
        table = read_delays()
        if set(table) != {"tt", "slow", "fast"}:
            raise BenchError("counter delays for %s, not tt, slow and fast" % ", ".join(sorted(table)))
        for corner in ("tt", "slow", "fast"):
            found = figures(run(["vvp", "-n", counter_image] + delay_args(table[corner]), folder))
            ok = ok and found["counter_windows"] >= 400 and found["counter_errors"] == 0
            details.append("%s: %d windows, %d beyond two counts, %d at two, largest %d" % (
                corner, found["counter_windows"], found["counter_errors"], found["counter_state_race"],
                found["counter_largest_error"]))
            print("johnson_wrap_at_two_%s = %d" % (corner, found["counter_state_race"]))
        bench.record("johnson_wrap", ok, "; ".join(details))
    except (BenchError, KeyError, ValueError) as error:
        bench.crashed = True
        bench.record("johnson_wrap", False, "no result: %s" % str(error).splitlines()[0])

    # registers, and no unknown output from reset on
    try:
        found = figures(run(["vvp", "-n", registers_image], folder))
        bench.record("registers", found["register_failures"] == 0 and found["register_checks"] > 100,
                     "%d checks, %d failed" % (found["register_checks"], found["register_failures"]))
        bench.record("reset_unknowns", found["reset_failures"] == 0 and found["reset_checks"] > 3000,
                     "%d checks, %d failed" % (found["reset_checks"], found["reset_failures"]))
        bench.record("bias_off_in_reset", found["bias_failures"] == 0 and found["bias_checks"] >= 6,
                     "%d checks, %d failed" % (found["bias_checks"], found["bias_failures"]))
    except (BenchError, KeyError) as error:
        bench.crashed = True
        bench.record("registers", False, "no result: %s" % str(error).splitlines()[0])

    # the band search against its previous revision, over random searches
    try:
        image = compile_image(folder, "pll_band_search_match_tb",
                              [ROOT / "tests" / "rtl" / "pll_band_search_match_tb.sv",
                               ROOT / "tests" / "cases" / "rtl_reference" / "pll_band_search_reference.sv"] + RTL,
                              "pll_band_search_match_tb")
        found = figures(run(["vvp", "-n", image, "+searches=600", "+seed=7"], folder))
        bench.record("search_matches_previous",
                     found["failures"] == 0 and found["searches"] >= 600 and found["restarts"] >= 50,
                     "%d searches, %d restarted, %d failures" % (
                         found["searches"], found["restarts"], found["failures"]))
    except (BenchError, KeyError) as error:
        bench.crashed = True
        bench.record("search_matches_previous", False, "no result: %s" % str(error).splitlines()[0])

    # the cosimulation wrapper's codes for a fixed decision sequence, against the recorded revision
    try:
        text = run(["vvp", "-n", sequence_image], folder)
        got = [line for line in text.splitlines() if re.match(r"^\d+ ", line)]
        want = [line for line in SEQUENCE.read_text().splitlines() if not line.startswith("#")]
        differ = sum(1 for a, b in zip(got, want) if a != b) + abs(len(got) - len(want))
        bench.record("cosim_sequence", differ == 0, "%d cycles, %d differ" % (len(want), differ))
    except BenchError as error:
        bench.crashed = True
        bench.record("cosim_sequence", False, "no result: %s" % str(error).splitlines()[0])

    # the product with the search skipped and the wrapper's settings, against the wrapper
    try:
        found = figures(run(["vvp", "-n", preset_image], folder))
        bench.record("top_skip_matches_wrapper", found["top_differ"] == 0 and found["top_cycles"] >= 1500,
                     "%d cycles, %d differ" % (found["top_cycles"], found["top_differ"]))
    except (BenchError, KeyError) as error:
        bench.crashed = True
        bench.record("top_skip_matches_wrapper", False, "no result: %s" % str(error).splitlines()[0])

    # synthesis with no latch, the clock gates mapped to the kit's cell as in the flow
    script = ("read_liberty -lib %s; read_slang -D SYNTHESIS %s; synth -top pll_top; "
              "select -assert-none t:*latch* t:*LATCH*; stat"
              % (CELL_LIBERTY, " ".join(str(path) for path in RTL)))
    log = folder / "synth.log"
    try:
        run(["yosys", "-q", "-l", log, "-p", script], folder)
        text = log.read_text()
        cells = re.findall(r"(\d+) +cells", text)
        ok = "Found and reported 0 problems" in text
        bench.record("synthesis", ok, "%s cells, no latch" % (cells[-1] if cells else "?"))
    except BenchError as error:
        bench.record("synthesis", False, str(error).splitlines()[0])

    return bench.summary()


if __name__ == "__main__":
    sys.exit(main())
