"""Behavioural loop at typical: build, preset the codes for 5.000 GHz, step the phase and run."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bbpll import spice  # noqa: E402

BUILD = ROOT / "build" / "model"
DECK = ROOT / "model" / "loop.sp"
VERILOG_A = ROOT / "model" / "dco.va"
OSDI = BUILD / "dco.osdi"
RTL = ROOT / "rtl"
TOP = "pll_logic_cosim"

VDD = 1.2
F_TARGET = 5.0e9
T_REF = 6.4e-9
T_EDGE = 20e-12
T_REF_BRIDGE = 1e-12
T_CLK_BRIDGE = 10e-12
T_DIV = 150e-12

TANK = {
    "l": 0.6e-9,
    "c_fixed": 1.3919e-12,
    "c_coarse_step": 4.8e-15,
    "c_fine_step": 81e-18,
    "g_loss": 6.62e-3,
    "amplitude": 1.06,
    "start_gain": 2,
}

# gain = m * 2^(e - 8) fine LSB per decision
# Acquire uses Kp 2 and Ki 1/16 for the whole 255 updates. A larger Kp leaves a phase error
# at the shift that the tracking Kp needs thousands of updates to remove, and a shorter gear
# leaves the integrator wound up by the pull-in, so the phase runs away in tracking.
GAINS = {
    "KP_ACQ_M": 128, "KP_ACQ_E": 2,
    "KI_ACQ_M": 128, "KI_ACQ_E": -3,
    "KP_TRK_M": 9, "KP_TRK_E": 0,
    "KI_TRK_M": 9, "KI_TRK_E": -6,
    "ACQ_UPDATES": 255,
    "DITHER": 1,
}


def newer(target, sources):
    return target.exists() and all(target.stat().st_mtime >= s.stat().st_mtime for s in sources)


def build_osdi():
    if not newer(OSDI, [VERILOG_A]):
        OSDI.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["openvaf", str(VERILOG_A), "-o", str(OSDI)], check=True,
                       stdout=subprocess.DEVNULL)
    return OSDI


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not any(p.stem == TOP for p in sources):
        raise SystemExit("%s/%s.sv is missing" % (RTL, TOP))
    return sources


def build_logic(parameters, sources):
    """Icarus takes the parameters at elaboration, so each set gets its own .vvp."""
    tag = "_".join("%s" % parameters[k] for k in sorted(parameters)).replace("-", "m")
    target = BUILD / ("logic_%s.vvp" % tag)
    if not newer(target, sources):
        target.parent.mkdir(parents=True, exist_ok=True)
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target)]
        command += ["-P%s.%s=%s" % (TOP, k, v) for k, v in sorted(parameters.items())]
        subprocess.run(command + [str(s) for s in sources], check=True)
    return target


def set_param(deck, name, value):
    deck, count = re.subn(r"^\.param %s=.*$" % name, ".param %s=%.6g" % (name, value),
                          deck, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("loop.sp has no .param %s" % name)
    return deck


def jittered_sources(settings, n_ref, t_sample):
    """Decision noise as seeded jitter on the sampling flop's clock and on the sample point.

    The reference that the logic and the phase measurement see stays clean.
    """
    import numpy as np

    rng = np.random.default_rng(settings["seed"])
    shift = rng.normal(0.0, settings["pd_noise"], n_ref + 1)
    sources = []
    for name, node, lead in (("vref_noisy", "ref_noisy", 0.0), ("vsample", "sample_point", t_sample)):
        points = ["0 0"]
        for k in range(n_ref + 1):
            end = settings["ref_delay"] - lead + k * T_REF + shift[k]
            fall = end + T_REF / 2 - T_EDGE
            points += ["%.9e 0" % (end - T_EDGE), "%.9e %g" % (end, VDD),
                       "%.9e %g" % (fall, VDD), "%.9e 0" % (fall + T_EDGE)]
        sources.append("%s %s 0 pwl %s" % (name, node, " ".join(points)))
    return sources


def write_deck(tank, vvp, settings, n_ref, out_dir):
    deck = DECK.read_text()
    for name, value in settings.items():
        if name not in ("step_ps", "pd_noise", "seed", "time_step"):
            deck = set_param(deck, name, value)
    deck = set_param(deck, "n_ref", n_ref)
    t_stop = settings["ref_delay"] + (n_ref - 0.5) * T_REF
    step = settings["time_step"]
    deck = re.sub(r"^\.tran .*$", ".tran %g %.6g 0 %g uic" % (step, t_stop, step), deck,
                  flags=re.MULTILINE)

    model = ".model dco_tt dco " + " ".join("%s=%.6g" % kv for kv in tank.items())
    deck = re.sub(r"^\.model dco_tt dco .*\n(\+.*\n)*", model + "\n", deck, flags=re.MULTILINE)

    if settings["pd_noise"] > 0:
        t_sample = T_CLK_BRIDGE + T_DIV + settings["pd_offset"] - T_REF_BRIDGE + 1e-14
        noisy, sample = jittered_sources(settings, n_ref, t_sample)
        clock = "aref_in [ref_noisy] [ref_pd] noisy_bridge\n" \
                ".model noisy_bridge adc_bridge in_low=%g in_high=%g rise_delay={t_ref_bridge + t_pd}" \
                " fall_delay={t_ref_bridge + t_pd}" % (0.999 * VDD, 0.999 * VDD)
        deck = re.sub(r"^aref_in .*$", noisy + "\n" + clock, deck, flags=re.MULTILINE)
        deck = re.sub(r"^vsample .*\n\+.*$", sample, deck, flags=re.MULTILINE)

    deck = deck.replace("build/model/logic.vvp", str(vvp))
    deck = deck.replace("build/model/dco.osdi", str(OSDI))
    deck = deck.replace("build/model/lock_tt.txt", str(out_dir / "lock_tt.txt"))
    return deck


def simulate(deck, out_dir, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck, out_dir, name=name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    found = spice.measures(log)
    for key in ("dco_ghz", "initial_error_ps", "phase_error_ps", "settle_cycles"):
        if key not in found:
            raise spice.SimulationError("%s: no %s in the log" % (name, key))
    return found, cpu


def ideal_frequency(tank, coarse, fine):
    c = tank["c_fixed"] + coarse * tank["c_coarse_step"] - fine * tank["c_fine_step"]
    return 1 / (2 * math.pi * math.sqrt(tank["l"] * c))


def codes_for(tank, f_target, scale, coarse_only=None):
    """Coarse code that puts the fine code nearest mid-scale, and that fine code."""
    c_needed = 1 / (tank["l"] * (2 * math.pi * f_target / scale) ** 2)
    best = None
    for coarse in range(128) if coarse_only is None else [coarse_only]:
        fine = (tank["c_fixed"] + coarse * tank["c_coarse_step"] - c_needed) / tank["c_fine_step"]
        if best is None or abs(fine - 128) < abs(best[1] - 128):
            best = (coarse, fine)
    return best


def preset(tank, sources, settings, out_dir, cpu_total):
    """Open-loop runs with every gain at zero, so that the logic holds its presets.

    The first run finds the coarse code, the next two trim the fine code and place ref so that
    the first sampled edge sees the requested step. Returns the codes and the last run's figures.
    """
    coarse, fine = 64, 128.0
    still = {k: (0 if k.endswith("_M") else v) for k, v in GAINS.items()}
    for attempt in range(3):
        logic = dict(still, PRESET_COARSE=coarse, PRESET_INTEG=int(round(fine * 65536)))
        vvp = build_logic(logic, sources)
        deck = write_deck(tank, vvp, settings, 40, out_dir)
        found, cpu = simulate(deck, out_dir, "preset%d" % attempt)
        cpu_total[0] += cpu
        f_run = found["dco_ghz"] * 1e9
        scale = f_run / ideal_frequency(tank, coarse, fine)
        if attempt == 0:
            coarse, fine = codes_for(tank, F_TARGET, scale)
        elif attempt == 1:
            fine = codes_for(tank, F_TARGET, scale, coarse)[1]
        fine = min(max(fine, 0.0), 255.0)
        settings["ref_delay"] += (found["initial_error_ps"] - settings["step_ps"]) * 1e-12
    return coarse, fine, found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ps", type=float, default=100.0,
                        help="initial phase error, positive when div is late")
    parser.add_argument("--cycles", type=int, default=700, help="reference cycles to run")
    parser.add_argument("--work", type=Path, default=BUILD / "run_tt")
    parser.add_argument("--rtl", type=Path, nargs="*", help="logic sources instead of rtl/*.sv")
    parser.add_argument("--gain", action="append", default=[], metavar="NAME=VALUE",
                        help="override a logic parameter, such as KP_TRK_M=9")
    parser.add_argument("--pd-offset-ps", type=float, default=0.0,
                        help="detector offset, the loop settles with div early by this much")
    parser.add_argument("--pd-noise-ps", type=float, default=0.0,
                        help="rms decision noise, referred to the detector input")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--time-step", type=float, default=3.9e-12,
                        help="largest time step in seconds, which must not divide the DCO period")
    args = parser.parse_args()

    for item in args.gain:
        name, value = item.split("=")
        if name not in GAINS:
            raise SystemExit("unknown logic parameter %s" % name)
        GAINS[name] = int(value)

    build_osdi()
    sources = args.rtl if args.rtl else rtl_sources()
    settings = {"ref_delay": 3.2e-9, "pd_offset": args.pd_offset_ps * 1e-12, "t_reset": 1.6e-9,
                "step_ps": args.step_ps, "pd_noise": 0.0, "seed": args.seed,
                "time_step": args.time_step}
    cpu_total = [0.0]

    coarse, fine, found = preset(TANK, sources, settings, args.work, cpu_total)
    integ = int(round(fine * 65536))
    print("preset_coarse = %d" % coarse)
    print("preset_fine = %.4f" % (integ / 65536))
    print("preset_dco_ghz = %.6f" % found["dco_ghz"])
    print("ref_delay_ns = %.4f" % (settings["ref_delay"] * 1e9))

    settings["pd_noise"] = args.pd_noise_ps * 1e-12
    logic = dict(GAINS, PRESET_COARSE=coarse, PRESET_INTEG=integ)
    vvp = build_logic(logic, sources)
    deck = write_deck(TANK, vvp, settings, args.cycles, args.work)
    result, cpu = simulate(deck, args.work, "loop_tt")
    cpu_total[0] += cpu

    print("initial_error_ps = %.2f" % result["initial_error_ps"])
    print("settle_cycles = %d" % result["settle_cycles"])
    print("phase_error_ps = %.3f" % result["phase_error_ps"])
    print("loop_cpu_s = %.1f" % cpu)
    print("total_cpu_s = %.1f" % cpu_total[0])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, subprocess.CalledProcessError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
