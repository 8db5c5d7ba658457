import math

import numpy as np
import pytest

from bbpll.isf import (BOLTZMANN, IsfError, PhaseNoise, Source, evaluate_isf, fit_isf, hajimiri,
                       kick_response, leeson_dbc)

F0 = 5e9
PHASES = 2 * math.pi * np.arange(64) / 64


def cosine_isf(peak, dc=0.0):
    return np.array([dc, peak, 0.0])


# estimator against closed forms

def test_lc_tank_matches_leeson_with_f_of_one():
    # ideal parallel RLC, tank noise only: Hajimiri and Leeson (F = 1) agree exactly
    r, c, v, temperature = 150.0, 3.4e-12, 0.55, 300.0
    q = 2 * math.pi * F0 * r * c
    white = np.full(len(PHASES), 4 * BOLTZMANN * temperature / r)
    noise = hajimiri(cosine_isf(1 / (c * v)), [Source("r", "coil", PHASES, white)])
    expected = leeson_dbc(1e6, F0, q, v, r, noise_factor=1.0, temperature=temperature)
    assert noise.dbc(1e6) == pytest.approx(expected, abs=0.05)

    # and the closed form kT / (R C^2 V^2 (2 pi f)^2)
    closed = 10 * math.log10(BOLTZMANN * temperature / (r * c ** 2 * v ** 2 * (2 * math.pi * 1e6) ** 2))
    assert noise.dbc(1e6) == pytest.approx(closed, abs=0.05)


def test_white_noise_follows_rms_of_effective_isf():
    peak, density = 3e11, 1e-22
    half = np.where(np.abs(np.cos(PHASES)) > math.cos(math.pi / 4), 2 * density, 0.0)
    full = hajimiri(cosine_isf(peak), [Source("a", "pair", PHASES, np.full(64, density))])
    gated = hajimiri(cosine_isf(peak), [Source("a", "pair", PHASES, half)])
    expected = 10 * math.log10(peak ** 2 / 2 * density / (2 * (2 * math.pi * 1e6) ** 2))
    assert full.dbc(1e6) == pytest.approx(expected, abs=0.01)

    # noise only where the ISF is large counts more than the same mean noise spread evenly
    assert np.mean(half) == pytest.approx(density)
    assert gated.dbc(1e6) > full.dbc(1e6) + 1.0


def test_flicker_upconverts_through_the_dc_term():
    peak, dc, amplitude = 3e11, 3e10, 1e-11
    flicker = np.full(64, amplitude)
    noise = hajimiri(cosine_isf(peak, dc), [Source("t", "tail", PHASES, np.zeros(64), flicker)])
    expected = 10 * math.log10(dc ** 2 * amplitude ** 2 / (2 * (2 * math.pi * 1e5) ** 2) * 1e6 / 1e5)
    assert noise.dbc(1e5) == pytest.approx(expected, abs=0.01)
    assert noise.dbc(1e5) - noise.dbc(1e6) == pytest.approx(30.0, abs=0.01)

    # a flicker whose sign follows the cycle sees the cosine's rectified mean, 2/pi of its peak
    signed = amplitude * np.sign(np.cos(PHASES + 1e-9))
    noise = hajimiri(cosine_isf(peak), [Source("t", "tail", PHASES, np.zeros(64), signed)])
    expected = 10 * math.log10((2 / math.pi * peak * amplitude) ** 2 / (2 * (2 * math.pi * 1e6) ** 2))
    assert noise.dbc(1e6) == pytest.approx(expected, abs=0.1)
    unsigned = hajimiri(cosine_isf(peak), [Source("t", "tail", PHASES, np.zeros(64), np.abs(signed), signed=False)])
    assert unsigned.dbc(1e6) == pytest.approx(expected, abs=0.1)


def test_pushed_flicker_follows_the_sensitivity():
    # 2 MHz/mA of pushing and 1 nA/sqrt(Hz) of tail flicker at 1 MHz: a tone of known deviation
    pushing = 2 * math.pi * 2e9
    noise = hajimiri(cosine_isf(3e11), [Source("t", "tail", PHASES, np.zeros(64), pushed=1e-9)], pushing)
    deviation = 2e9 * 1e-9
    expected = 10 * math.log10(deviation ** 2 / (2 * 1e6 ** 2))
    assert noise.dbc(1e6) == pytest.approx(expected, abs=0.01)
    assert noise.dbc(1e5) - noise.dbc(1e6) == pytest.approx(30.0, abs=0.01)
    with pytest.raises(IsfError):
        hajimiri(cosine_isf(3e11), [Source("t", "tail", PHASES, np.zeros(64), pushed=1e-9)])
    with pytest.raises(IsfError):
        Source("t", "tail", PHASES, np.zeros(64), pushed=-1e-9)


def test_groups_add_in_power():
    white = np.full(64, 1e-22)
    sources = [Source("a", "coil", PHASES, white), Source("b", "coil", PHASES, white),
               Source("c", "pair", PHASES, 2 * white)]
    noise = hajimiri(cosine_isf(3e11), sources)
    assert noise.dbc(1e6, "coil") == pytest.approx(noise.dbc(1e6, "pair"), abs=1e-9)
    assert noise.dbc(1e6) == pytest.approx(noise.dbc(1e6, "coil") + 10 * math.log10(2), abs=1e-9)
    assert noise.groups == ["coil", "pair"]


def test_flicker_corner():
    noise = PhaseNoise({"a": 1e-2}, {"a": 1e3})
    assert noise.corner() == pytest.approx(1e5)
    assert noise.dbc(1e5) == pytest.approx(10 * math.log10(2e-12))


# estimator against a simulated phase

def test_recovers_phase_noise_of_a_synthetic_noisy_oscillator():
    # phase integrated sample by sample from a white current through a known ISF
    rng = np.random.default_rng(7)
    steps = 16
    dt = 1 / (F0 * steps)
    count = 2 ** 22
    density = 1e-22
    peak, dc = 3e11, 6e10
    x = (2 * math.pi * np.arange(count) / steps) % (2 * math.pi)
    h = dc + peak * np.cos(x) + 0.3 * peak * np.sin(2 * x)
    current = rng.standard_normal(count) * math.sqrt(density / (2 * dt))
    phase = np.cumsum(h * current) * dt

    # single-sided spectrum of the phase, from the difference, which is white enough to average
    segment = 2 ** 14
    diff = np.diff(phase)[: (count - 1) // segment * segment].reshape(-1, segment)
    spectrum = np.mean(np.abs(np.fft.rfft(diff * np.hanning(segment), axis=1)) ** 2, axis=0)
    spectrum *= 2 * dt / np.sum(np.hanning(segment) ** 2)
    freqs = np.fft.rfftfreq(segment, dt)
    band = (freqs > 20e6) & (freqs < 200e6)
    s_phi = spectrum[band] / (2 * np.sin(math.pi * freqs[band] * dt)) ** 2
    measured = 10 * np.log10(np.mean(s_phi / 2 * freqs[band] ** 2))

    estimate = hajimiri(np.array([dc, peak, 0.0, 0.0, 0.3 * peak]),
                        [Source("n", "pair", PHASES, np.full(64, density))])
    assert measured == pytest.approx(estimate.dbc(1.0), abs=1.0)


# ISF from kick responses

# slow drift of the frequency, as a tank that is still settling shows
def drift(t, stop):
    return 2 * math.pi * 2e-5 * F0 * t ** 2 / stop


def kicked_sine(kicks, shifts, stop, step=1e-12, amplitude=1.0, settle=60e-12, slow=None, recovery=0.7e-9):
    """Sine whose phase steps by shifts at kicks, with a later part slow that grows with recovery."""
    t = np.arange(0, stop, step)
    phase = 2 * math.pi * F0 * t + drift(t, stop)
    envelope = np.ones_like(t)
    slow = np.zeros(len(kicks)) if slow is None else slow
    for kick, shift, late in zip(kicks, shifts, slow):
        after = np.clip((t - kick) / settle, 0, None)
        phase += (shift - late) * (1 - np.exp(-after * 4)) * (t > kick)
        phase += late * (1 - np.exp(-np.clip(t - kick, 0, None) / recovery)) * (t > kick)
        envelope += 20 * shift * np.exp(-after) * (t > kick)
    return t, amplitude * envelope * np.sin(phase)


def test_kicks_recover_a_sinusoidal_isf():
    period = 1 / F0
    kicks = 2e-9 + 3.382 * period * np.arange(30)
    stop = kicks[-1] + 3e-9

    # each kick's phase includes the shifts of the kicks before it; the part in phase with
    # the voltage (sin) arrives slowly, as AM to PM does
    true_phase = np.empty(len(kicks))
    shifts = np.empty(len(kicks))
    for k, kick in enumerate(kicks):
        true_phase[k] = (2 * math.pi * F0 * kick + drift(kick, stop) + shifts[:k].sum()) % (2 * math.pi)
        shifts[k] = 4e-3 * np.cos(true_phase[k]) - 1.2e-3 * np.sin(true_phase[k]) + 5e-4
    late = -1.2e-3 * np.sin(true_phase)
    t, v = kicked_sine(kicks, shifts, stop, slow=late)
    phases, found, measured_period, recovery = kick_response(t, v, kicks, 2e-12, 0.1e-9, 1e-9)

    assert measured_period == pytest.approx(period, rel=1e-4)
    assert recovery == pytest.approx(0.7e-9, rel=0.2)
    wrapped = (phases - true_phase + math.pi) % (2 * math.pi) - math.pi
    assert np.max(np.abs(wrapped)) < 0.02
    assert found == pytest.approx(shifts, abs=1e-4)
    coefficients = fit_isf(phases, found / 10e-15, 3)
    assert coefficients[0] == pytest.approx(5e-4 / 10e-15, rel=0.05)
    assert coefficients[1] == pytest.approx(4e-3 / 10e-15, rel=0.02)
    assert coefficients[2] == pytest.approx(-1.2e-3 / 10e-15, rel=0.05)


def test_kick_shift_sign_is_an_advance():
    kicks = np.array([2e-9, 3e-9])
    t, v = kicked_sine(kicks, [+5e-3, -5e-3], 4e-9)
    _, found, _, _ = kick_response(t, v, kicks, 2e-12, 0.3e-9, 1e-9)
    assert found[0] == pytest.approx(5e-3, abs=2e-4)
    assert found[1] == pytest.approx(-5e-3, abs=2e-4)


def test_fit_and_evaluate_round_trip():
    x = np.linspace(0, 2 * math.pi, 40, endpoint=False)
    y = 1.0 + 2.0 * np.cos(x) - 0.5 * np.sin(3 * x)
    coefficients = fit_isf(x, y, 3)
    assert coefficients == pytest.approx([1.0, 2.0, 0, 0, 0, 0, -0.5], abs=1e-9)
    assert evaluate_isf(coefficients, [0.0]) == pytest.approx([3.0])


# missing or garbled input

def test_rejects_missing_or_garbled_input():
    kicks = np.array([2e-9, 3e-9])
    t, v = kicked_sine(kicks, [1e-3, 1e-3], 4e-9)
    with pytest.raises(IsfError):
        kick_response(t, v, [], 2e-12, 0.3e-9, 1e-9)
    with pytest.raises(IsfError):
        kick_response(t, np.zeros_like(v), kicks, 2e-12, 0.3e-9, 1e-9)
    with pytest.raises(IsfError):
        kick_response(t, v, [2e-9, 2.1e-9], 2e-12, 0.3e-9, 1e-9)
    with pytest.raises(IsfError):
        kick_response(t, v, [2e-9, 5e-9], 2e-12, 0.3e-9, 1e-9)
    garbled = v.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError):
        kick_response(t, garbled, kicks, 2e-12, 0.3e-9, 1e-9)
    with pytest.raises(ValueError):
        kick_response(t[::-1], v, kicks, 2e-12, 0.3e-9, 1e-9)
    with pytest.raises(ValueError):
        kick_response(t[:-5], v, kicks, 2e-12, 0.3e-9, 1e-9)

    with pytest.raises(IsfError):
        fit_isf([0.0, 1.0], [1.0, 2.0], 3)
    with pytest.raises(IsfError):
        fit_isf([0.0, 1.0, 2.0, 3.0], [1.0, np.nan, 2.0, 3.0], 1)
    with pytest.raises(IsfError):
        Source("a", "coil", PHASES, np.full(63, 1e-22))
    with pytest.raises(IsfError):
        Source("a", "coil", PHASES, np.full(64, -1e-22))
    with pytest.raises(IsfError):
        Source("a", "coil", PHASES, np.full(64, np.nan))
    with pytest.raises(IsfError):
        PhaseNoise({"a": 1e-2}).dbc(0.0)
