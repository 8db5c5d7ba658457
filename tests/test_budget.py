import math
import re
import subprocess

import numpy as np
import pytest

from bbpll.edges import crossings
from model import budget

FS = budget.F_REF


def white_series(sigma, count=1 << 16, seed=3):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def noisy_tone(f_tone, sigma, cycles=1 << 14, points=32, seed=5):
    """A sampled sinusoid whose every cycle is shifted by white time error of rms sigma."""
    shift = sigma * np.random.default_rng(seed).standard_normal(cycles)
    t = np.arange(cycles * points) / (points * f_tone)
    cycle = np.minimum((t * f_tone).astype(int), cycles - 1)
    return t, np.sin(2 * np.pi * f_tone * (t - shift[cycle])), shift


def test_white_phase_noise_level_and_jitter():
    sigma = 300e-15
    f, level = budget.phase_noise(white_series(sigma), FS, budget.F_OUT, segment=4096)
    expected = budget.white_pm_noise(sigma, budget.F_OUT, FS)
    band = (f > 1e6) & (f < 70e6)
    assert abs(np.mean(level[band]) - expected) < 1.0

    f, density = budget.spectrum(white_series(sigma, 1 << 17), FS, segment=1 << 15)
    jitter = budget.integrated_jitter(f, density, 10e3, 78e6)
    assert jitter == pytest.approx(sigma * math.sqrt((78e6 - 10e3) / (FS / 2)), rel=0.05)


def test_tone_from_sampled_sinusoid():
    sigma = 2e-12
    t, v, shift = noisy_tone(FS, sigma)
    edges = crossings(t, v, 0.0, "rise")
    error = budget.time_error(edges)
    assert np.std(error) == pytest.approx(sigma, rel=0.05)

    f, level = budget.phase_noise(error, FS, FS, segment=2048)
    expected = budget.white_pm_noise(sigma, FS, FS)
    assert abs(np.median(level[(f > 1e6) & (f < 70e6)]) - expected) < 1.0
    f, density = budget.spectrum(error, FS, segment=2048)
    assert budget.integrated_jitter(f, density, 100e3, 78e6) == pytest.approx(sigma, rel=0.05)


def test_spur_is_counted_in_the_jitter():
    sigma, spur = 100e-15, 500e-15
    n = np.arange(1 << 17)
    x = white_series(sigma, 1 << 17) + spur * np.sin(2 * np.pi * 5e6 * n / FS)
    f, density = budget.spectrum(x, FS, segment=1 << 15)
    expected = math.sqrt(sigma ** 2 + spur ** 2 / 2)
    assert budget.integrated_jitter(f, density, 10e3, 78e6) == pytest.approx(expected, rel=0.05)


def test_random_walk_phase_noise():
    jitter = 5e-15
    x = np.cumsum(white_series(jitter * math.sqrt(32), count=1 << 17))
    f, level = budget.phase_noise(x, FS, budget.F_OUT, segment=1 << 14)
    band = (f > 200e3) & (f < 2e6)
    expected = [budget.white_fm_noise(jitter, fk, budget.F_OUT) for fk in f[band]]
    assert abs(np.mean(level[band] - expected)) < 1.0


def test_leeson_matches_the_tank_budget():
    assert budget.leeson(1e6, 5e9, 8.2, 1.084, 154.0, 3.0, 27.0) == pytest.approx(-122.2, abs=0.1)
    assert budget.leeson(1e6, 5e9, 8.2, 1.084, 154.0, 6.0, 27.0) == pytest.approx(-119.2, abs=0.1)
    pn = -117.6
    assert budget.white_fm_noise(budget.period_jitter(pn, 1e6, 5e9), 2e6, 5e9) == pytest.approx(pn - 6.02, abs=0.01)


def test_reference_floor():
    assert budget.floor_jitter(-150, 156.25e6) == pytest.approx(402.6e-15, rel=1e-3)
    assert budget.floor_jitter(-147, 156.25e6) / budget.floor_jitter(-150, 156.25e6) == pytest.approx(math.sqrt(2), rel=0.01)


def test_first_order_corner():
    f = budget.sweep_frequencies()
    for corner in (1.5e6, 2.0e6, 3.0e6):
        gain = np.abs(1 / (1 + 1j * f / corner))
        assert budget.corner_frequency(f, gain) == pytest.approx(corner, rel=0.03)


def test_corner_with_peaking_takes_the_fall():
    f = budget.sweep_frequencies(40)
    s = 2j * np.pi * f
    wn, zeta = 2 * np.pi * 1.5e6, 0.5
    gain = np.abs((2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2))
    fine = np.geomspace(f[0], f[-1], 20000)
    sf = 2j * np.pi * fine
    exact = np.abs((2 * zeta * wn * sf + wn ** 2) / (sf ** 2 + 2 * zeta * wn * sf + wn ** 2))
    truth = fine[np.flatnonzero(exact < 1 / math.sqrt(2))[0]]
    assert gain.max() > 1.2
    assert budget.corner_frequency(f, gain) == pytest.approx(truth, rel=0.03)


def test_lock_in():
    n = np.arange(20000)
    x = 3.0 * np.sin(2 * np.pi * 1e6 * n / FS + 0.4)
    tone = budget.lock_in(x, 1e6, FS)
    assert abs(tone) == pytest.approx(3.0, rel=0.01)
    assert np.angle(tone) == pytest.approx(0.4 - math.pi / 2, abs=0.01)


@pytest.mark.parametrize("bad", [[], [1.0] * 5, [1.0, float("nan")] * 20, [[1.0, 2.0]] * 20, None])
def test_bad_series_fails(bad):
    with pytest.raises((budget.BudgetError, TypeError)):
        budget.spectrum(bad, FS)


def test_bad_inputs_fail():
    f = np.linspace(0, 78e6, 100)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(f, np.ones(99), 10e3, 78e6)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(f, -np.ones(100), 1e6, 78e6)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(f, np.ones(100), 1e3, 78e6)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(f[::-1], np.ones(100), 1e6, 10e6)
    with pytest.raises(budget.BudgetError):
        budget.corner_frequency([1e6, 2e6], [0.5, 0.4])
    with pytest.raises(budget.BudgetError):
        budget.corner_frequency([1e6, 2e6], [1.0, 0.9])
    with pytest.raises(budget.BudgetError):
        budget.corner_frequency([1e6, 2e6, 3e6], [1.0, float("nan"), 0.1])
    with pytest.raises(budget.BudgetError):
        budget.time_error([0, 1, 2, 2, 3, 4, 5, 6, 7])
    with pytest.raises(budget.BudgetError):
        budget.leeson(1e6, 5e9, 0, 1.0, 150.0)
    with pytest.raises(budget.BudgetError):
        budget.Tuning(4e-20, 1e-22, 1e-24)


def tuning(step=120e3):
    f0 = budget.F_OUT
    fine = -2 / f0 ** 3 * step
    coarse = 2 / f0 ** 3 * 7.1e6
    return budget.Tuning(1 / f0 ** 2 - 62 * coarse - 108.4 * fine, coarse, fine)


def test_loop_holds_lock_at_the_right_code():
    tune = tuning()
    coarse, fine = tune.band()
    assert (coarse, fine) == (62, pytest.approx(108.4))
    sources = budget.Sources(2e-15, 50e-15, 50e-15)
    loop = budget.PhaseLoop(tune, sources, (90, -2), (45, -7), copies=2, seeds=(1, 2),
                            coarse=coarse, fine=fine + 0.3)
    out, error, decisions = loop.run(20000)
    assert np.max(np.abs(error[10000:])) < 2e-12
    assert np.mean(loop.integ) / 65536 == pytest.approx(108.4, abs=0.2)
    assert 0.3 < decisions[10000:].mean() < 0.7


def test_loop_latency():
    tune = tuning()
    coarse, fine = tune.band()
    sources = budget.Sources(0.0, 0.0, 0.0, offset=-1e-9)
    loop = budget.PhaseLoop(tune, sources, (128, 0), (0, 0), copies=1, coarse=coarse,
                            fine=int(fine), dither=False, ki_follow=False)
    out, _, decisions = loop.run(8)
    assert decisions.all()
    step = np.diff(out[:, 0])

    # decision 1 closes the first pair at edge 3, the sigma-delta takes the code at edge 4,
    # and the bank holds it over cycle 4
    assert np.allclose(step[:4], step[0], rtol=0, atol=1e-22)
    assert step[0] - step[4] == pytest.approx(budget.T_REF * tune.fine_step(coarse) / budget.F_OUT, rel=0.02)


def test_flicker_fm_level():
    flicker = 1e7
    tune = tuning()
    coarse, fine = tune.band()
    loop = budget.PhaseLoop(tune, budget.Sources(0.0, 0.0, 0.0, flicker=flicker), (0, -2), (0, -8),
                            copies=1, coarse=coarse, fine=int(fine), dither=False)
    # the calibration's floor pulls a start of 0 up to cal_kp_min, so open the loop by hand
    loop.gain[:] = 0
    out, _, _ = loop.run(1 << 16)
    x = out[:, 0] - out[0, 0] - np.arange(1 << 16) * (out[-1, 0] - out[0, 0]) / ((1 << 16) - 1)
    f, level = budget.phase_noise(np.diff(x), FS, budget.F_OUT, segment=1 << 12)
    band = (f > 100e3) & (f < 3e6)
    # the first difference adds |2 sin(pi f / fs)|^2 to the density
    expected = 10 * np.log10(flicker / f[band] ** 3 * (2 * np.sin(np.pi * f[band] / FS)) ** 2)
    assert abs(np.mean(level[band] - expected)) < 1.0


def test_scalar_loop_matches_the_array_loop(monkeypatch):
    tune = budget.Tuning(3.448e-20, 1.0612e-22, -1.6914e-24)
    coarse, fine = tune.band()
    results = []
    for limit in (budget.SCALAR_COPIES, 0):
        monkeypatch.setattr(budget, "SCALAR_COPIES", limit)
        sources = budget.Sources(4e-15, 400e-15, 550e-15, -0.9e-12, flicker=2e-3)
        # blocks of 2^4 taken as full, so that the step halves down to a 256th
        calibration = budget.Calibration(block=4)
        calibration.FULL_BLOCK = 4
        loop = budget.PhaseLoop(tune, sources, (160, -2), (160, -8), copies=3, seeds=(1, 2, 3),
                                coarse=coarse, fine=fine, calibration=calibration)
        runs = loop.run(1500, calibrate=True, block=700) + loop.run(300)
        results.append((runs, loop.gain.copy(), loop.code.copy(), loop.flicker.state.copy(), loop.position,
                        loop.limit.copy(), loop.reversals.copy(), loop.settled_at.copy(), loop.descent.copy(),
                        loop.same_way.copy(), loop.settled.copy(), loop.block_gains, loop.block_settled))
    scalar, array = results
    for a, b in zip(scalar[0], array[0]):
        assert np.array_equal(a, b)
    assert np.array_equal(scalar[1], array[1]) and np.array_equal(scalar[2], array[2])
    assert np.array_equal(scalar[3], array[3]) and scalar[4] == array[4]
    assert not np.all(scalar[1] == 160 << 4)
    for a, b in zip(scalar[5:], array[5:]):
        assert np.array_equal(a, b)
    assert scalar[6].max() > 0 and scalar[10].all()


def test_step_halves_from_the_fourth_turn():
    calibration = budget.Calibration()
    assert calibration.fine_shift == 8 and calibration.descent_end == 56
    assert [calibration.shift(3, 0, 0), calibration.shift(4, 0, 0), calibration.shift(4, 7, 0)] == [4, 5, 5]
    assert [calibration.shift(4, count, 0) for count in (8, 23, 24, 55, 56)] == [6, 6, 7, 7, 8]
    assert calibration.shift(4, 56, 15) == 4
    # a block one bit shorter stops at a 128th, four bits shorter at a sixteenth
    assert [budget.Calibration(block=13).shift(4, 56, 0), budget.Calibration(block=10).shift(4, 56, 0)] == [7, 4]

    # the block end that completes the descent sets the flag, with the step at a 256th
    gain, limit, state = calibration.block_end(640, False, (4, 55, 0, True, True, False))
    assert (gain, limit, state) == (640 - 640 // 128, False, (4, 56, 0, False, True, True))
    assert calibration.shift(*state[:3]) == 8

    # the 16th step one way takes the step back to a 128th, and the flag stays
    gain, limit, state = calibration.block_end(640, True, (4, 56, 14, True, True, True))
    assert (gain, state) == (640 + 640 // 256, (4, 24, 0, True, True, True))
    assert calibration.shift(*state[:3]) == 7

    # from the first halving, a sixteenth until the next turn
    gain, limit, state = calibration.block_end(640, True, (4, 3, 14, True, True, False))
    assert state == (4, 4, 15, True, True, False) and calibration.shift(*state[:3]) == 4
    gain, limit, state = calibration.block_end(680, False, state)
    assert gain == 680 - 680 // 16 and state == (4, 4, 0, False, True, False)

    # on blocks of 2^10 the flag comes with the fourth turn, as the step stays a sixteenth
    short = budget.Calibration(block=10)
    assert short.block_end(640, False, (3, 0, 0, True, True, False))[2] == (4, 0, 0, False, True, True)


def test_settled_spread():
    # two copies, the second settled from the second block end on
    gains = [[640, 800], [656, 720], [624, 736]]
    settled = [[False, False], [True, True], [True, True]]
    mean, least, largest, deviation = budget.settled_spread(gains, settled)
    assert (least, largest) == (39.0, 46.0)
    assert mean == pytest.approx(42.75)
    assert deviation == pytest.approx(100 * 3.75 / 42.75)
    with pytest.raises(budget.BudgetError):
        budget.settled_spread(gains, [[False, False]] * 3)
    with pytest.raises(budget.BudgetError, match="copy 1"):
        budget.settled_spread(gains, [[False, False], [True, False], [True, False]])


# register reset values and calibration guards

REGISTER_TB = """`timescale 1ps/1ps
module reset_read_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [5:0] addr = '0;
  logic [7:0] rdata;
  pll_regs regs (.clk(clk), .rst_n(rst_n), .addr(addr), .wdata(8'd0), .we(1'b0), .rdata(rdata),
                 .status(8'd0), .coarse(7'd0), .cal_kp(8'd0), .fine(8'd0), .progress(8'd0), .flags(8'd0));
  always #3200 clk = !clk;
  initial begin
    #1000 rst_n = 1'b0;
    #9000 rst_n = 1'b1;
    for (int a = 0; a < 37; a++) begin
      @(negedge clk) addr = 6'(a);
      @(negedge clk) $display("reset %0d %0d", a, rdata);
    end
    $finish;
  end
endmodule
"""


def test_reset_values_are_those_of_the_register_block(tmp_path):
    bench = tmp_path / "reset_read_tb.sv"
    bench.write_text(REGISTER_TB)
    image = tmp_path / "reset_read.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "reset_read_tb", "-o", str(image), str(bench),
                           str(budget.REGISTERS), str(budget.REGISTERS.parent / "pll_clock_gate.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    read = {int(a): int(v) for a, v in re.findall(r"^reset (\d+) (\d+)$", done.stdout, re.M)}
    assert len(read) == 37
    assert budget.reset_values() == read


def test_model_settings_come_from_the_reset_values():
    values = budget.reset_values()
    assert budget.KP_RESET == (values[16], budget.signed_field(values[17]))
    assert budget.KI_RESET == (values[18], budget.signed_field(values[19]))
    assert budget.KI_FOLLOW == bool(values[0] & 0x20)
    written = budget.CALIBRATION.register_values()
    assert written == {"cal_lag": values[31], "cal_target": values[32], "cal_block": values[33],
                       "cal_kp_min": values[34], "cal_kp_max": values[35]}
    assert not budget.CALIBRATION.flagged(budget.KP_RESET[0])


@pytest.mark.parametrize("change, message", [
    (("16:      return 8'd40;", "16:      return KP_DEFAULT;"), "KP_DEFAULT"),
    (("16:      return 8'd40;\n", ""), "address 16 (kp_trk_m)"),
    (("case (address)", "case (index)\n      7: return 8'd9;"), "repeated"),
    (("reset_value", "initial_value"), "no WRITABLE count or no case")])
def test_an_unreadable_reset_value_fails(tmp_path, change, message):
    text = budget.REGISTERS.read_text()
    assert change[0] in text
    path = tmp_path / "pll_regs.sv"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(budget.BudgetError, match=re.escape(message)):
        budget.reset_values(path)
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.reset_values(tmp_path / "missing.sv")


@pytest.mark.parametrize("settings, used", [
    (dict(lag_a=2, lag_b=6), (6, 2, 4, 255)), (dict(lag_a=6, lag_b=6), (6, 2, 4, 255)),
    (dict(lag_a=0, lag_b=0), (6, 2, 4, 255)), (dict(kp_min=0), (6, 2, 1, 255)),
    (dict(kp_max=0), (6, 2, 1, 1)), (dict(kp_min=120, kp_max=60), (6, 2, 60, 60))])
def test_unusable_calibration_settings_are_clamped_and_flagged(settings, used):
    calibration = budget.Calibration(**settings)
    assert (calibration.lag_a, calibration.lag_b, calibration.kp_min, calibration.kp_max) == used
    assert calibration.guard and calibration.flagged(40)


def test_a_start_outside_the_bounds_is_pulled_in():
    calibration = budget.Calibration(kp_min=10, kp_max=100)
    assert not calibration.guard
    assert (calibration.start(200), calibration.flagged(200)) == (100, True)
    assert (calibration.start(3), calibration.flagged(3)) == (10, True)
    assert (calibration.start(40), calibration.flagged(40)) == (40, False)
