#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bbpll import cosim, spice  # noqa: E402
from bbpll.raw import read_raw  # noqa: E402
from bench import loop  # noqa: E402

# one adc bridge on a grounded node, its output unused
BRIDGE = """* one XSPICE instance, connected to nothing of the loop
aprobe [0] [d_probe] probe_bridge
.model probe_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
"""


def main():
    parser = argparse.ArgumentParser(description="open-loop deck of the loop bench, with and without "
                                     "one adc bridge, run by signoff's corner environment")
    parser.add_argument("variant", choices=("sources", "bridge"))
    parser.add_argument("--stop", type=float, default=10e-9)
    parser.add_argument("--coarse", type=int, default=loop.COARSE_START)
    parser.add_argument("--fine", type=int, default=loop.FINE_MID)
    args = parser.parse_args()

    corner = spice.Corner()
    workdir = corner.dir / ("stall_" + args.variant)
    vvp = loop.compile_logic(workdir, args.coarse, args.fine << 16, top=loop.STEP_TOP)
    codes = cosim.reset_codes(vvp)
    extra = BRIDGE if args.variant == "bridge" else ""
    text = (loop.deck(corner, codes, False, args.stop, loop.periodic(loop.T_REF / 2, args.stop), extra)
            + loop.control(args.stop, loop.WHOLE_SAVES) + ".end\n")
    spice.run(text, workdir, "open")
    t = read_raw(workdir / "loop.raw")["time"]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("# %s at %s, coarse %d, fine %d, %.0f ns" % (args.variant, corner.name, args.coarse, args.fine,
                                                       args.stop * 1e9))
    print("points = %d" % len(t))
    print("cpu_s = %.1f" % (cpu.ru_utime + cpu.ru_stime))
    for k in range(int(round(args.stop * 1e9))):
        inside = np.count_nonzero((t >= k * 1e-9) & (t < (k + 1) * 1e-9))
        print("# %2d to %2d ns: %d points" % (k, k + 1, inside))


if __name__ == "__main__":
    main()
