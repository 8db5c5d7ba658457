import re

import pytest

from bbpll import spice
from tests.conftest import ROOT

MODELS = "libs.tech/ngspice/models"

# ideal stand-ins for the detector: two master-slave flip-flops on ref, the first sampling div,
# and early high while the sampled div was low
# the 1 GOhm leaks only give each holding node a path for the operating point
FLIP_FLOPS = """
bmaster 0 master i = 1e-3 * (v(div) - v(master)) * 0.5 * (1 - tanh(50 * (v(ref) - v(vdd) / 2)))
cmaster master 0 10f
rmaster master 0 1g
bslave 0 slave i = 1e-3 * (v(master) - v(slave)) * 0.5 * (1 + tanh(50 * (v(ref) - v(vdd) / 2)))
cslave slave 0 10f
rslave slave 0 1g
bretime 0 retime i = 1e-3 * (v(slave) - v(retime)) * 0.5 * (1 - tanh(50 * (v(ref) - v(vdd) / 2)))
cretime retime 0 10f
rretime retime 0 1g
bq 0 q i = 1e-3 * (v(retime) - v(q)) * 0.5 * (1 + tanh(50 * (v(ref) - v(vdd) / 2)))
cq q 0 10f
rq q 0 1g
"""

OUTPUTS = {
    "right": "bearly early 0 v = v(vdd) * 0.5 * (1 - tanh(50 * (v(q) - v(vdd) / 2)))",
    "inverted": "bearly early 0 v = v(vdd) * 0.5 * (1 + tanh(50 * (v(q) - v(vdd) / 2)))",
    "stuck": "bearly early 0 v = v(vdd) / 2",
}


def stand_in(output):
    return (".subckt bbpd ref div trim0 trim1 trim2 trim3 early vdd vss\n" + FLIP_FLOPS
            + OUTPUTS[output] + "\n.ends bbpd\n")


def deck(output, body_edit=None):
    models = spice.pdk_root() / spice.KIT / MODELS
    body = (ROOT / "bench" / "bbpd_sign.sp").read_text().splitlines()
    body = [line for line in body[1:] if not line.startswith(".include sg13g2_stdcell.spice")]
    body = "\n".join(body) + "\n"
    if body_edit:
        body = body_edit(body)
    return "\n".join([
        "bbpd_sign with an ideal detector",
        ".lib %s mos_tt" % (models / "cornerMOSlv.lib"),
        ".lib %s res_typ" % (models / "cornerRES.lib"),
        ".lib %s cap_typ" % (models / "cornerCAP.lib"),
        ".option method=trap",
        ".temp 27",
        ".param vdd=1.2",
        ".include %s" % spice.stdcell_netlist(),
        ".include %s" % (ROOT / "spice" / "refrx.sp"),
        stand_in(output),
    ]) + body


def sign_errors(tmp_path, output, body_edit=None):
    log = spice.run(deck(output, body_edit), tmp_path, "sign")
    found = re.findall(r"^sign_errors = (\S+)", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def test_right_sign(tmp_path):
    assert sign_errors(tmp_path, "right") == 0


def test_inverted_sign(tmp_path):
    assert sign_errors(tmp_path, "inverted") == 2


def test_undecided_counts_as_wrong(tmp_path):
    assert sign_errors(tmp_path, "stuck") == 2


def test_skew_too_small_fails(tmp_path):
    # div 2 ps late at its source on cycle 0, which leaves it early at the pins
    def squeeze(body):
        edge = "{t_first+20p} 0 {t_first+50p}"
        assert edge in body
        return body.replace(edge, "{t_first+2p} 0 {t_first+32p}")
    assert sign_errors(tmp_path, "right", squeeze) == 1000


def test_missing_div_fails(tmp_path):
    def cut(body):
        return body.replace("rdiv div_source div_pad 100", "rdiv 0 div_pad 100")
    try:
        errors = sign_errors(tmp_path, "right", cut)
    except spice.SimulationError:
        return
    assert errors == 1000
