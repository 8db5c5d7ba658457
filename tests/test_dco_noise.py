import math

import numpy as np
import pytest

from bench import dco, dco_noise
from bench.dco import BenchError


def test_groups_of_tank_devices():
    cases = {
        "n.xtank.xcore.xmtail.nsg13_lv_nmos": "tail",
        "n.xtank.xcore.xmref.nsg13_lv_nmos": "tail",
        "n.xtank.xcore.xmpairp.nsg13_lv_nmos": "pair",
        "r.xtank.xcoil.rhalfa": "coil",
        "n.xtank.xbank.xvft3p.nsg13_lv_nmos": "varactor",
        "n.xtank.xbank.xmsw6.nsg13_lv_nmos": "bank",
        "r.xtank.rwell_fine_t0": "bank",
        "n.xbuf_fine_t0.xn0.nsg13_lv_nmos": "bank",
        "n.xtank.xcore.xrgp.nr1": "bias",
        "n.xtank.xrbias1.nr1": "bias",
        "n.xdiv2.xmref.nsg13_lv_nmos": "load",
    }
    for device, group in cases.items():
        assert dco_noise.group_of(device) == group, device


def test_varactors_of_the_extracted_bank(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt coil a b\nX0 a b c sg13_lv_nmos w=1u l=0.13u rfmode=1\n.ends coil\n"
        ".subckt bank outp outn finep finen\n"
        "X0 fine_t4 gt4p fine_t4 vss sg13_lv_nmos w=153.6u l=0.13u ng=64 pre_layout=0 rfmode=1\n"
        "X12 cp6 coarse6 cn6 vss sg13_lv_nmos w=256u l=0.13u ng=64 pre_layout=0\n"
        "Cw3 gt4p vss 1e-15\n.ends bank\n")
    varactors = dco_noise.bank_varactors(netlist)
    assert varactors == {"x0"}
    assert dco_noise.group_of("n.xtank.xbank.x0.nsg13_lv_nmos", varactors) == "varactor"
    assert dco_noise.group_of("n.xtank.xbank.x12.nsg13_lv_nmos", varactors) == "bank"
    assert dco_noise.group_of("n.xtank.xcoil.x0.nsg13_lv_nmos", varactors) == "coil"


def test_device_key_drops_the_model():
    assert dco_noise.device_key("n.xtank.xcore.xmtail.nsg13_lv_nmos") == "n.xtank.xcore.xmtail"
    assert dco_noise.device_key("n.xtank.xcore.xrgp.nr1") == "n.xtank.xcore.xrgp"
    assert set(map(dco_noise.device_key, ["n.xtank.xcore.xmpairp.nsg13_lv_nmos"])) <= set(dco_noise.SIGNED)


def test_device_totals_split_flicker():
    plot = {
        "frequency": np.array([1e6]),
        "onoise_spectrum": np.array([5.0]),
        "onoise_n.x1.nsg13_lv_nmos": np.array([5.0]),
        "onoise_n.x1.nsg13_lv_nmos_idid": np.array([3.0]),
        "onoise_n.x1.nsg13_lv_nmos_flicker": np.array([4.0]),
        "onoise_r.r2": np.array([1.0]),
    }
    totals, flicker = dco_noise.device_totals(plot)
    assert set(totals) == {"n.x1.nsg13_lv_nmos", "r.r2"}
    assert flicker["n.x1.nsg13_lv_nmos"][0] == pytest.approx(4.0)
    assert flicker["r.r2"][0] == 0.0


def test_device_totals_reject_a_plot_without_devices():
    with pytest.raises(BenchError):
        dco_noise.device_totals({"frequency": np.array([1e6]), "onoise_spectrum": np.array([1.0])})


def test_strip_control_needs_the_tank_deck():
    with pytest.raises(BenchError):
        dco_noise.strip_control("* a deck without a start line\n.end\n")


def test_kick_schedule_spreads_phases():
    times, charges = dco_noise.kick_schedule(200e-12)
    phases = np.sort((times / 200e-12) % 1.0)
    assert np.max(np.diff(np.concatenate([phases, [phases[0] + 1]]))) < 0.1
    assert np.count_nonzero(charges == 2 * dco_noise.KICK_CHARGE) == dco_noise.DOUBLED
    assert np.all(np.diff(times) > dco_noise.KICK_SETTLE + dco_noise.KICK_WIDTH)


def test_coarse_code_moves_toward_five_gigahertz():
    assert dco_noise.coarse_for(5.0e9) == dco_noise.FIRST_COARSE
    assert dco_noise.coarse_for(4.9e9) < dco_noise.FIRST_COARSE
    assert dco_noise.coarse_for(5.1e9) > dco_noise.FIRST_COARSE
    # one code is about 0.29% of 1/f^2
    f = 5.0e9 * math.sqrt(1 + 10 * dco_noise.COARSE_SLOPE)
    assert dco_noise.coarse_for(f) == dco_noise.FIRST_COARSE + 10


def test_runs_follow_the_dco_window():
    times, _ = dco_noise.kick_schedule(200e-12)
    assert times[0] == dco.SETTLE
    assert dco.SETTLE < dco_noise.PUSH_START < dco_noise.PUSH_STOP
