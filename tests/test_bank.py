import re

import numpy as np
import pytest

from bbpll import spice
from bench import bank
from bench.dco import BenchError, FINE_MAX, FINE_PINS, code_levels

VDD = 1.2

# stand-in bank: a fixed part, a shunt to vss on each side, and one capacitor a fine
# pin across finep and finen, switched in while the pin is low. An sw element stayed open
# in ngspice 45's AC analysis whatever its control, so a behavioural conductance switches.
FIXED = 200e-15
SHUNT = 20e-15
LSB = 50e-18

STAND_IN = """* bank stand-in of ideal capacitors and switches
.subckt bank outp outn finep finen coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ {fine} vss fbias cbias
cfixed finep finen {fixed:g}
cshuntp finep vss {shunt:g}
cshuntn finen vss {shunt:g}
{units}
.ends bank
"""


def stand_in(tmp_path, lsb=LSB):
    weights = {pin: 16 for pin in FINE_PINS if pin.startswith("fine_t")}
    weights.update({"fine_b%d" % i: 2 ** i for i in range(4)})
    units = []
    for pin, weight in weights.items():
        units.append("b%s finep u%s i = v(finep, u%s) * (v(%s) < 0.6 ? 1e3 : 1e-15)" % (pin, pin, pin, pin))
        units.append("c%s u%s finen %g" % (pin, pin, weight * lsb))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_IN.format(fine=" ".join(FINE_PINS), fixed=FIXED, shunt=SHUNT, units="\n".join(units)))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    return spice.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
                         "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "27"})


def fine_of(levels):
    """The fine code as the logic's status read sums it from fine_t and fine_b."""
    code = sum(levels["fine_b%d" % i] << i for i in range(4))
    return code + 16 * sum(levels["fine_t%d" % i] for i in range(15))


def cap_log(caps):
    return "".join("cap_%03d = %.15e\n" % (code, c) for code, c in enumerate(caps))


def test_fine_code_mapping():
    for code in range(FINE_MAX + 1):
        levels = code_levels(bank.BAND, code)
        assert fine_of(levels) == code
        unary = [levels["fine_t%d" % i] for i in range(15)]
        assert unary == sorted(unary, reverse=True), code
    assert code_levels(bank.BAND, 0)["coarse6"] == 1
    assert sum(v for k, v in code_levels(bank.BAND, 0).items() if k.startswith("coarse")) == 1


def test_control_block_sets_every_code_once():
    volts = {pin: 0.0 for pin in FINE_PINS}
    printed = []
    for line in bank.control_lines(VDD):
        alter = re.match(r"alter v(\S+) dc=(\S+)$", line)
        if alter:
            volts[alter.group(1)] = float(alter.group(2))
            continue
        shown = re.match(r"print cap_(\d+)$", line)
        if shown:
            code = int(shown.group(1))
            levels = code_levels(bank.BAND, code)
            assert volts == {pin: VDD * levels[pin] for pin in FINE_PINS}, code
            printed.append(code)
    assert printed == list(range(FINE_MAX + 1))
    assert sum(line.startswith("ac ") for line in bank.control_lines(VDD)) == FINE_MAX + 1


def test_stand_in_bank_gives_its_capacitance(tmp_path):
    corner = stand_in(tmp_path)
    caps = bank.capacitances(spice.run(bank.deck(corner), tmp_path / "bank", "bank"))
    expected = FIXED + SHUNT / 2 + (FINE_MAX - np.arange(FINE_MAX + 1)) * LSB
    assert caps == pytest.approx(expected, rel=1e-6, abs=0)
    step, at = bank.largest_step(caps)
    assert step == pytest.approx(LSB, rel=1e-3, abs=0)
    assert bank.reversals(caps) == []


def test_stand_in_with_a_reversed_unit_shows_it(tmp_path):
    corner = stand_in(tmp_path)
    netlist = corner.netlist.read_text().replace("cfine_b3 ufine_b3 finen %g" % (8 * LSB),
                                                 "cfine_b3 ufine_b3 finen %g" % (4 * LSB))
    corner.netlist.write_text(netlist)
    caps = bank.capacitances(spice.run(bank.deck(corner), tmp_path / "bank", "bank"))
    step, at = bank.largest_step(caps)
    assert step == pytest.approx(5 * LSB, rel=1e-3, abs=0)
    assert at % 16 == 15
    assert bank.reversals(caps) == list(range(7, FINE_MAX, 16))


def test_capacitances_read_in_code_order():
    caps = 1e-15 * np.arange(300, 300 - (FINE_MAX + 1), -1.0)
    lines = cap_log(caps).splitlines()
    log = "Circuit: bank\n" + "\n".join(reversed(lines)) + "\n"
    assert bank.capacitances(log) == pytest.approx(caps, rel=1e-12, abs=0)


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("cap_100 = ", "cap_1oo = "),
    lambda log: log.replace("cap_100 = ", "cap_100 = nan #"),
    lambda log: re.sub(r"cap_100 = \S+", "cap_100 = 2.7e-13x", log),
    lambda log: re.sub(r"cap_100 = \S+", "cap_100 = -2.7e-13", log),
    lambda log: re.sub(r"cap_100 = \S+", "cap_100 = inf", log),
    lambda log: log + "cap_100 = 2.7e-13\n",
    lambda log: log + "cap_256 = 2.7e-13\n",
    lambda log: log.split("cap_255")[0],
    lambda log: "",
])
def test_garbled_log_fails(garble):
    log = cap_log(1e-15 * np.arange(300, 300 - (FINE_MAX + 1), -1.0))
    with pytest.raises(BenchError):
        bank.capacitances(garble(log))


def test_largest_step_is_absolute():
    caps = np.array([10.0, 9.0, 8.5, 10.5, 10.0])
    step, at = bank.largest_step(caps)
    assert step == pytest.approx(2.0)
    assert at == 2
    assert bank.reversals(caps) == [2]
