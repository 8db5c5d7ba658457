import math
import re
from pathlib import Path

import pytest

from bbpll import coil

PLAIN_HALF = 0.9425


def test_skin_depth_of_aluminium():
    # "A Study of LC Resonators for Low-Phase-Noise Voltage-Controlled Oscillators in
    # Quasi-Millimeter and Millimeter Wave", Ch. 4-2: Al at 1 GHz and 10 GHz
    assert coil.skin_depth(2.65e-8, 1e9) == pytest.approx(2.59e-6, rel=0.01)
    assert coil.skin_depth(2.65e-8, 10e9) == pytest.approx(0.82e-6, rel=0.01)


def test_topmetal2_at_5ghz():
    assert coil.RESISTIVITY == pytest.approx(3.3e-8)
    assert coil.skin_depth(coil.resistivity(27), 5e9) == pytest.approx(1.293e-6, rel=1e-3)
    assert coil.skin_depth(coil.resistivity(105), 5e9) == pytest.approx(1.472e-6, rel=1e-3)
    assert coil.skin_depth(coil.resistivity(-40), 5e9) == pytest.approx(1.116e-6, rel=1e-3)


def test_dc_limit_is_the_cross_section():
    assert coil.effective_area(5e-6, 3e-6, 1.0) == pytest.approx(15e-12, rel=1e-5)
    assert coil.ac_resistance(1e-3, 5e-6, 1.0) == pytest.approx(coil.dc_resistance(1e-3, 5e-6), rel=1e-5)


def test_thin_skin_ratio_and_square_root():
    low = coil.ac_resistance(1e-3, 20e-6, 1e13, stripes=2, thickness=3e-6)
    plain = coil.ac_resistance(1e-3, 20e-6, 1e13, thickness=3e-6)
    assert low / plain == pytest.approx(coil.high_frequency_ratio(20e-6, 2), rel=0.01)
    four = coil.ac_resistance(1e-3, 20e-6, 4e13, thickness=3e-6)
    assert four / plain == pytest.approx(2.0, rel=0.01)


def test_loop_inductance():
    width = 1e-3 / 0.2235 - 1e-3
    expected = coil.MU0 * 0.01 * (math.log(80) - 2)
    assert coil.loop_inductance(0.01, width, thickness=1e-3) == pytest.approx(expected, rel=1e-9)


def test_outline_of_the_product_coil():
    width, radius = coil.outline(0.6e-9, 2 * PLAIN_HALF, 5e9)
    assert coil.loop_inductance(radius, width) == pytest.approx(0.6e-9, rel=1e-6)
    assert coil.ac_resistance(2 * math.pi * radius, width, 5e9) == pytest.approx(2 * PLAIN_HALF, rel=1e-6)
    assert width == pytest.approx(5.51e-6, rel=0.01)


def test_striped_coil_values():
    loop = coil.striped(0.6e-9, 2 * PLAIN_HALF, 5e9, 2)
    assert loop["trace"] == pytest.approx(loop["width"] + 2e-6)
    assert loop["radius_striped"] > loop["radius"]
    striped = coil.ac_resistance(loop["length_striped"], loop["width"], 5e9, stripes=2)
    assert striped / 2 == pytest.approx(0.8865, abs=5e-4)
    added = coil.substrate_cap(loop["length_striped"], loop["trace"]) - coil.substrate_cap(loop["length"], loop["width"])
    assert added / 2 == pytest.approx(3.6e-15, abs=0.1e-15)


def test_bad_inputs():
    with pytest.raises(coil.CoilError):
        coil.skin_depth(3.3e-8, -5e9)
    with pytest.raises(coil.CoilError):
        coil.ac_resistance(1e-3, 5e-6, 5e9, stripes=0)
    with pytest.raises(coil.CoilError):
        coil.ac_resistance(1e-3, 5e-6, 5e9, stripes=1.5)
    with pytest.raises(coil.CoilError):
        coil.resistivity(-300)
    with pytest.raises(coil.CoilError):
        coil.striped(0.6e-9, 2 * PLAIN_HALF, 5e9, 3)
    with pytest.raises(coil.CoilError):
        coil.outline(0.6e-9, 1e3, 5e9)


def test_split_resistance_known_answer():
    # 3 / TC1 above 27 C the resistivity is four times its value, and its root twice
    hot = 27 + 3 / coil.TC1
    assert coil.split_resistance(1.0, 0.75, hot) == pytest.approx(3.5, rel=1e-9)
    assert coil.split_resistance(1.0, 0.75, 27) == pytest.approx(1.0, rel=1e-12)
    assert coil.split_resistance(2.0, 1.0, 105) == pytest.approx(2.0 * (1 + coil.TC1 * 78), rel=1e-12)
    with pytest.raises(coil.CoilError):
        coil.split_resistance(1.0, 1.2, 27)
    with pytest.raises(coil.CoilError):
        coil.split_resistance(1.0, -0.1, 27)


def product_coil_share():
    width, radius = coil.outline(0.6e-9, 2 * PLAIN_HALF, 5e9)
    return coil.dc_share(2 * math.pi * radius, width, 5e9), width, radius


def test_product_coil_split_between_whole_tc_and_full_working():
    share, width, radius = product_coil_share()
    assert share == pytest.approx(0.7606, abs=5e-4)
    for temp in (-40, 105):
        whole = 2 * PLAIN_HALF * (1 + coil.TC1 * (temp - 27))
        full = coil.ac_resistance(2 * math.pi * radius, width, 5e9, temp=temp)
        split = coil.split_resistance(2 * PLAIN_HALF, share, temp)
        assert min(whole, full) < split < max(whole, full)
        assert split == pytest.approx(full, rel=0.025)


def test_product_coil_netlist_follows_the_split():
    share, _, _ = product_coil_share()
    text = (Path(__file__).resolve().parents[1] / "spice" / "coil.sp").read_text()
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(r\w+) \w+ \w+ \{([\d.]+) \* coil_r\}(.*)$", line)
        if match:
            values[match.group(1)] = (float(match.group(2)), dict(re.findall(r"(tc\d)=(\S+)", match.group(3))))
    assert set(values) == {"rdca", "rskina", "rdcb", "rskinb"}
    for side in "ab":
        dc, dc_tc = values["rdc" + side]
        skin, skin_tc = values["rskin" + side]
        assert dc == pytest.approx(PLAIN_HALF * share, abs=1e-4)
        assert dc + skin == pytest.approx(PLAIN_HALF, abs=1e-9)
        assert float(dc_tc["tc1"]) == pytest.approx(coil.TC1)
        assert "tc2" not in dc_tc
        # square root of 1 + a dT to second order: 1 + a dT / 2 - a^2 dT^2 / 8
        assert float(skin_tc["tc1"]) == pytest.approx(coil.TC1 / 2)
        assert float(skin_tc["tc2"]) == pytest.approx(-coil.TC1 ** 2 / 8, rel=1e-3)
