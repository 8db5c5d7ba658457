import subprocess

import numpy as np
import pytest

from bbpll import cosim
from bbpll.raw import read_raw
from bench import loop

VDD = 1.2
PERIOD = 6.4e-9
CYCLES = 40
RELEASE = 2.2 * PERIOD
# early changes mid-cycle, so that both couplings read the same bit at every edge
EARLY = [int(b) for b in "1110111011101010010010110001100100110011011"]


class StubLogic:
    """Answers each edge with the edge count in the fine bits, and remembers what it was given."""

    def __init__(self):
        self.codes = [0] * cosim.CODE_BITS
        self.seen = []

    def step(self, early, rst_n):
        self.seen.append((early, rst_n))
        count = len(self.seen)
        self.codes = [(count >> k) & 1 for k in range(cosim.CODE_BITS)]
        return self.codes


# crossing

def test_crossing_interpolates():
    assert cosim.rising_crossing(1e-9, 0.0, 2e-9, 1.2, 0.6) == pytest.approx(1.5e-9)
    assert cosim.rising_crossing(0.0, 0.2, 4e-12, 1.0, 0.6) == pytest.approx(2e-12)


def test_crossing_ignores_falling_and_level_signals():
    assert cosim.rising_crossing(0.0, 1.2, 1e-9, 0.0, 0.6) is None
    assert cosim.rising_crossing(0.0, 0.0, 1e-9, 0.5, 0.6) is None
    assert cosim.rising_crossing(0.0, 0.6, 1e-9, 1.2, 0.6) is None


# ramp schedule

def test_ramp_moves_over_its_length():
    ramp = cosim.Ramp(0.0, 30e-12)
    assert ramp.move(1.02e-9, 1.2, now=1.0e-9)
    assert ramp.value(1.0e-9) == 0.0
    assert ramp.value(1.02e-9) == pytest.approx(0.0)
    assert ramp.value(1.035e-9) == pytest.approx(0.6)
    assert ramp.value(1.05e-9) == pytest.approx(1.2)
    assert ramp.value(5e-9) == pytest.approx(1.2)


def test_ramp_in_the_past_fails():
    ramp = cosim.Ramp(0.0, 30e-12)
    with pytest.raises(cosim.CouplingError):
        ramp.move(0.9e-9, 1.2, now=1.0e-9)


def test_overlapping_ramps_fail():
    ramp = cosim.Ramp(0.0, 30e-12)
    ramp.move(1e-9, 1.2, now=0.0)
    with pytest.raises(cosim.CouplingError):
        ramp.move(1.01e-9, 0.0, now=0.0)


def test_code_ramps_start_20ps_after_the_interpolated_edge():
    logic = StubLogic()
    coupling = cosim.Coupling(VDD, logic, {"vcode7": 7, "vcode0": 0}, release=0.0)
    coupling.accept(10e-9, {"ref_clk": 0.0, "early": 1.2})
    coupling.accept(10.004e-9, {"ref_clk": 0.9, "early": 1.2})
    edge = 10e-9 + 4e-12 * 0.6 / 0.9
    assert coupling.edges[0][0] == pytest.approx(edge)
    assert logic.seen == [(True, True)]
    # the first step sets bit 0, and bit 7 stays low
    assert coupling.value("vcode0", edge + 19e-12) == 0.0
    assert coupling.value("vcode0", edge + 35e-12) == pytest.approx(VDD / 2)
    assert coupling.value("vcode0", edge + 60e-12) == pytest.approx(VDD)
    assert coupling.value("vcode7", edge + 60e-12) == 0.0


def test_early_is_read_at_the_edge_and_reset_follows_release():
    logic = StubLogic()
    coupling = cosim.Coupling(VDD, logic, {"vcode0": 0}, release=20e-9)
    # early falls through vdd/2 after the clock's crossing, within the same step
    coupling.accept(10e-9, {"ref_clk": 0.0, "early": 1.2})
    coupling.accept(10.004e-9, {"ref_clk": 1.2, "early": 0.0})
    coupling.accept(30e-9, {"ref_clk": 0.0, "early": 0.0})
    coupling.accept(30.004e-9, {"ref_clk": 1.2, "early": 0.0})
    assert logic.seen == [(True, False), (False, True)]


def test_divider_counts_32_high_16():
    divider = cosim.Divider(32, 16, 0)
    turns = [divider.edge() for _ in range(96)]
    rises = [k for k, turn in enumerate(turns) if turn == 1]
    falls = [k for k, turn in enumerate(turns) if turn == 0]
    assert np.diff(rises).tolist() == [32, 32]
    assert [f - r for r, f in zip(rises, falls[1:])] == [16, 16]


def test_divider_edge_follows_the_zero_crossing():
    spec = dict(outp="p", outn="n", source="vdiv", ratio=2, high=1, count=1, delay=15e-12, edge=40e-12)
    coupling = cosim.Coupling(VDD, divider=spec)
    # differential zero crossings midway through a 4 ps step, rising on the first and falling on the second
    for t0 in (0.0, 200e-12):
        coupling.accept(t0, {"p": 0.0, "n": 0.4})
        coupling.accept(t0 + 4e-12, {"p": 0.4, "n": 0.0})
        coupling.accept(t0 + 100e-12, {"p": 0.0, "n": 0.4})
    assert coupling.value("vdiv", 2e-12 + 15e-12) == 0.0
    assert coupling.value("vdiv", 2e-12 + 35e-12) == pytest.approx(VDD / 2)
    assert coupling.value("vdiv", 202e-12 + 15e-12) == pytest.approx(VDD)
    assert coupling.value("vdiv", 202e-12 + 35e-12) == pytest.approx(VDD / 2)


# replies of the logic

def test_codes_parse_lsb_first():
    codes = cosim.parse_codes("codes " + "0" * 27 + "1\n")
    assert codes[0] == 1 and sum(codes) == 1


@pytest.mark.parametrize("line", ["codes " + "x" * 28, "codes " + "0" * 27, "", "error: unread line",
                                  "codes " + "0" * 29])
def test_garbled_reply_fails(line):
    with pytest.raises(cosim.CouplingError):
        cosim.parse_codes(line)


def test_testbench_rejects_a_garbled_line(tmp_path):
    vvp = loop.compile_logic(tmp_path, 57, 120 << 16, top=loop.STEP_TOP)
    logic = cosim.Logic(vvp)
    assert cosim.code_word(logic.codes) & 0x7F == 57
    logic.process.stdin.write("early high\n")
    logic.process.stdin.flush()
    with pytest.raises(cosim.CouplingError):
        logic.reply()
    logic.process.kill()


# against d_cosim

def stimulus():
    """Reference pulses with 40 ps edges, early moving mid-cycle, rst_n released as in the bench."""
    ref, early = ["0 0"], ["0 %g" % (VDD * EARLY[0])]
    for k in range(CYCLES):
        start = (k + 0.5) * PERIOD
        ref += ["%.6e 0" % start, "%.6e %g" % (start + 40e-12, VDD),
                "%.6e %g" % (start + PERIOD / 2, VDD), "%.6e 0" % (start + PERIOD / 2 + 40e-12)]
        middle = start + PERIOD / 2
        early += ["%.6e %g" % (middle, VDD * EARLY[k]), "%.6e %g" % (middle + 40e-12, VDD * EARLY[k + 1])]
    return ("vref ref_clk 0 pwl(%s)\nvearly early 0 pwl(%s)\n" % (" ".join(ref), " ".join(early)))


def dcosim_codes(tmp_path):
    vvp = loop.compile_logic(tmp_path, 57, 120 << 16)
    digital = " ".join("d%d" % i for i in reversed(range(28)))
    analog = " ".join("code%d" % i for i in reversed(range(28)))
    deck = f"""logic in d_cosim
{stimulus()}vrstn rst_n 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 50e-12:.6e} {VDD})
aref [early rst_n ref_clk] [d_early d_rst_n d_ref] to_logic
.model to_logic adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1e-12 fall_delay=1e-12)
alogic [d_early d_rst_n d_ref] [{digital}] logic
.model logic d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=20p)
acode [{digital}] [{analog}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.control
tran 10p {CYCLES * PERIOD:.6e} 0 10p
write dcosim.raw ref_clk {analog}
.endc
.end
"""
    (tmp_path / "dcosim.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "dcosim.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = read_raw(tmp_path / "dcosim.raw")
    edges = loop.crossings(data["time"], data["v(ref_clk)"], VDD / 2, "rise")
    words = []
    for edge in edges:
        bits = [np.interp(edge + 1e-9, data["time"], data["v(code%d)" % i]) > VDD / 2 for i in range(28)]
        words.append(cosim.code_word([int(b) for b in bits]))
    return edges, words


def test_external_sources_have_no_dc_offset():
    # ngspice adds a source's dc value to the external value, which would hold a bit set at reset
    codes = [1] * cosim.CODE_BITS
    lines = [line for line in loop.code_lines(codes, VDD, True, True).splitlines() if line.startswith("vcode")]
    assert len(lines) == 26 and all(line.endswith(" dc 0 external") for line in lines)
    held = [line for line in loop.code_lines(codes, VDD, False, True).splitlines() if line.startswith("vcode")]
    assert all(line.endswith(" dc 1.2000") for line in held)


def test_same_codes_as_dcosim(tmp_path):
    edges, words = dcosim_codes(tmp_path)
    vvp = loop.compile_logic(tmp_path, 57, 120 << 16, top=loop.STEP_TOP)
    sources = {name: bit for name, bit in loop.CODE_SOURCES.items()}
    lines = loop.code_lines(cosim.reset_codes(vvp), VDD, True, False)
    deck = "logic through the coupling\n%s%s.end\n" % (stimulus(), lines)
    stop = CYCLES * PERIOD
    nodes = " ".join(name for name, _ in loop.CODE_BITS)
    log, points, found = cosim.run(deck, tmp_path, "coupled",
                                   ["tran 10p %.6e 0 10p" % stop, "write coupled.raw " + nodes], stop, VDD,
                                   vvp=vvp, sources=sources, release=RELEASE)
    assert points > 1000
    assert len(found) == len(edges) == CYCLES
    np.testing.assert_allclose([edge for edge, *_ in found], edges, atol=1e-13)
    mask = (1 << 26) - 1
    assert [word & mask for *_, word in found] == [word & mask for word in words]
    # the run crosses acquire into the second gear, so the fine code must have moved both ways
    assert len(set(words)) > 5

    # the nodes carry the codes, 1 ns after each edge
    data = read_raw(tmp_path / "coupled.raw")
    for edge, word in zip(edges, words):
        levels = {bit: np.interp(edge + 1e-9, data["time"], data["v(%s)" % name]) for name, bit in loop.CODE_BITS}
        for bit, level in levels.items():
            assert level == pytest.approx(VDD * ((word >> bit) & 1), abs=1e-6)


def test_progress_prints_the_error_at_the_detector(capsys):
    coupling = cosim.Coupling(VDD, progress=dict(stage="tt test", ref="ref", div="div"))
    for k in range(3):
        t = k * PERIOD
        coupling.accept(t, {"ref": 0.0, "div": 0.0})
        coupling.accept(t + 4e-12, {"ref": 1.2, "div": 0.0})
        coupling.accept(t + 10e-12, {"ref": 1.2, "div": 0.0})
        coupling.accept(t + 14e-12, {"ref": 1.2, "div": 1.2})
        coupling.accept(t + PERIOD / 2, {"ref": 0.0, "div": 0.0})
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["tt test: reference cycle 0 at 0.00 ns, phase error +10.00 ps",
                     "tt test: reference cycle 1 at 6.40 ns, phase error +10.00 ps"]
