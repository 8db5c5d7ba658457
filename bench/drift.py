import resource
import sys

import numpy as np

from bbpll import spice
from bbpll.edges import crossings
from bbpll.raw import RawFileError, read_raw
from bench import dco

# 4.96 GHz at tt. Bit 6 stays off, the most sensitive switch node, while bits 0 to 5 switch on
# at start.
COARSE = 63
FINE = 128

STOP = 400e-9
WINDOW = 20e-9
SETTLED = 60e-9
FINE_LSB = 120e3

# codes step from 0 just after start, as the loop's logic outputs do in the loop bench
CODE_EDGE = 20e-12
DIV_RESET = 1e-9

BIAS = """* bias block, enabled, itail trim at its reset code 00
xbias vdd 0 0 0 tail_ref ibias_div ibias_c2c ibias_buf ibias_amp vbias vdd 0 bias
rload_amp ibias_amp 0 5k
"""

LOADS = """* next stages as in the loop
xdiv2 outp outn div2p div2n ibias_div vbias vdd 0 cml_div2
xc2c div2p div2n div2_cmos ibias_c2c vdd 0 cml2cmos
xtspc div2_cmos div4 vdd 0 tspc_div2
xdiv8 div4 div_rst div_clk st0 st1 st2 st3 vdd 0 div8
xoutbuf outp outn clk_p clk_n ibias_buf vdd 0 cml_buf

* divider reset, released after the first nanosecond
vdivrst div_rst_source 0 pwl(0 {vdd} {release:.4g} {vdd} {released:.4g} 0)
xdivrst div_rst div_rst_source vdd_logic 0 sg13g2_buf_1

* wire estimates, 0.2 fF/um
cw_outp outp 0 8f
cw_outn outn 0 8f
cw_div2p div2p 0 4f
cw_div2n div2n 0 4f
cw_div2_cmos div2_cmos 0 3f
cw_div4 div4 0 3f
cw_div_clk div_clk 0 10f

* detector's replica input on div_clk, serializer clock input
cl_div_clk div_clk 0 10f
cl_clk_p clk_p 0 50f
cl_clk_n clk_n 0 50f

* the divider's latches start off balance
.ic v(div2n)=0.8
"""

NODES = ["v(xtank.fbias)", "v(xtank.cbias)", "v(tail_ref)", "v(vbias)"]


class DriftError(RuntimeError):
    pass


def windows(t, data):
    """Frequency, differential amplitude and node means in each window of the run."""
    swing = data["v(outp)"] - data["v(outn)"]
    edges = crossings(t, swing, 0.0, "rise")
    rows = []
    for start in np.arange(0.0, t[-1] - WINDOW / 2, WINDOW):
        inside = edges[(edges >= start) & (edges < start + WINDOW)]
        if len(inside) < 10:
            raise DriftError("%d rising crossings from %.0f ns: the tank does not oscillate"
                             % (len(inside), start * 1e9))
        f = (len(inside) - 1) / (inside[-1] - inside[0])
        span = (t >= inside[0]) & (t <= inside[-1])
        amplitude = 0.5 * (swing[span].max() - swing[span].min())
        means = [np.trapezoid(data[n][span], t[span]) / (t[span][-1] - t[span][0]) for n in NODES]
        rows.append((start, f, amplitude, means))
    return rows


def main():
    corner = spice.Corner()
    workdir = corner.dir / "drift"
    loads = LOADS.format(vdd=corner.vdd, release=DIV_RESET, released=DIV_RESET + 50e-12)
    try:
        deck = dco.tank_deck(corner, COARSE, FINE, extra=loads, stop=STOP, save=NODES,
                             tail=BIAS, code_edge=CODE_EDGE)
        spice.run(deck, workdir, "drift")
        data = read_raw(workdir / "tank.raw")
        rows = windows(data["time"], data)
    except (spice.SimulationError, RawFileError, DriftError, ValueError) as error:
        print("drift bench failed: %s" % error, file=sys.stderr)
        return 1

    settled = [f for start, f, _, _ in rows if start >= SETTLED - 1e-12]
    final = rows[-1][1]
    drift = max(settled) - min(settled)
    early = rows[1][1] - final

    print("# coarse %d fine %d, bias block at its reset trim 00, loads as in the loop" % (COARSE, FINE))
    print("# window_ns  f_ghz        from_end_khz  amplitude_v  fbias_v  cbias_v  tail_ref_v  vbias_v")
    for start, f, amplitude, means in rows:
        print("# %4.0f       %.6f  %9.1f     %.4f       %s"
              % (start * 1e9, f / 1e9, (f - final) / 1e3, amplitude,
                 "  ".join("%.4f " % m for m in means)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("f_end_ghz = %.6f" % (final / 1e9))
    print("offset_20ns_khz = %.1f" % (early / 1e3))
    print("drift_hz = %.0f" % drift)
    print("drift_lsb = %.2f" % (drift / FINE_LSB))
    print("amplitude_start_v = %.4f" % rows[1][2])
    print("amplitude_end_v = %.4f" % rows[-1][2])
    print("cpu_s = %.1f" % (cpu.ru_utime + cpu.ru_stime))
    return 0


if __name__ == "__main__":
    sys.exit(main())
