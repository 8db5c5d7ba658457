import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)

# div4 rises at 105 ps and falls at 505 ps of every 800 ps, and st k rises on the div4 rise
# k + 1 of each 6.4 ns cycle and falls on rise k + 5, as div8 does from reset
ST_RISE = (250e-12, 260e-12, 270e-12, 300e-12)
ST_FALL = (240e-12, 255e-12, 265e-12, 290e-12)
TAP_RISE = 280e-12
TAP_FALL = 200e-12


def delay_lines():
    """The divider bench's delay measures, from its comment to the tap's skew."""
    text = (ROOT / "bench" / "divider.sp").read_text()
    start = text.index("* delays from a div4 edge")
    end = text.index("\n", text.index(".meas tran tap_skew_ps"))
    return text[start:end]


def sources(skip=None):
    lines = ["vdiv4 div4 0 pulse(0 1.2 100p 10p 10p 390p 800p)",
             "vtap tspc_count 0 pulse(0 1.2 %g 10p 10p %g 800p)"
             % (100e-12 + TAP_RISE, 390e-12 + TAP_FALL - TAP_RISE)]
    for k in range(4):
        if k == skip:
            continue
        lines.append("vst%d st%d 0 pulse(0 1.2 %g 10p 10p %g 6.4n)"
                     % (k, k, 100e-12 + (k + 1) * 800e-12 + ST_RISE[k], 3.19e-9 + ST_FALL[k] - ST_RISE[k]))
    return "\n".join(lines)


def run(tmp_path, skip=None):
    deck = "\n".join([
        "delay measures of the divider bench on pulses of known delay",
        ".param vdd = 1.2", ".param f_in = 5e9", ".param t_rst = 2n", ".param t_out = {32 / f_in}",
        ".param t_div4 = {4 / f_in}", ".param t_delays = {t_rst + 2 * t_out}",
        sources(skip), "rload div4 0 1meg",
        ".tran 1p 40n 0 1p", delay_lines(),
        ".control", "set num_threads=1", ".endc", ".end", ""])
    (tmp_path / "delays.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "delays.sp"], cwd=tmp_path, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return done.stdout, {name: value for name, value in FIGURE.findall(done.stdout)}


def test_known_delays(tmp_path):
    text, found = run(tmp_path)
    for k in range(4):
        assert float(found["st%d_rise_ps" % k]) == pytest.approx(ST_RISE[k] * 1e12, abs=0.5), text[-2000:]
        assert float(found["st%d_fall_ps" % k]) == pytest.approx(ST_FALL[k] * 1e12, abs=0.5)
    assert float(found["tap_rise_ps"]) == pytest.approx(280, abs=0.5)
    assert float(found["tap_fall_ps"]) == pytest.approx(200, abs=0.5)
    mean = sum(ST_RISE + ST_FALL) / 8 * 1e12
    assert float(found["st_mean_ps"]) == pytest.approx(mean, abs=0.5)
    assert float(found["tap_skew_ps"]) == pytest.approx(280 - mean, abs=0.5)


def test_missing_state_pin_gives_no_figures(tmp_path):
    text, found = run(tmp_path, skip=2)
    for name in ("st2_rise_ps", "st_mean_ps", "tap_skew_ps"):
        value = found.get(name)
        assert value is None or not re.match(r"^-?[\d.]+(e[-+]?\d+)?$", value), text[-2000:]
