import math

import numpy as np
import pytest

from mbf import measure
from mbf.measure import MeasurementError
from mbf.stimulus import neural_record


def rc_band(f, f_low, f_high, gain=1.0):
    s = 2j * np.pi * f
    high_pass = (s / (2 * np.pi * f_low)) / (1 + s / (2 * np.pi * f_low))
    return gain * high_pass / (1 + s / (2 * np.pi * f_high))


def two_pole(f, gain, pole1, pole2):
    s = 2j * np.pi * f
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def half_power_point(magnitude, peak, low, high):
    # Bisection in log frequency for abs(h) = peak / sqrt(2) between low and high
    def excess(x):
        return magnitude(x) ** 2 - peak ** 2 / 2

    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# TIME DOMAIN

def test_fourier_amplitude_ignores_dc_and_harmonic():
    t = 0.08 + np.arange(2001) * 10e-6
    v = 0.3 + 1e-3 * np.sin(2 * np.pi * 1e3 * t + 0.4) + 2e-4 * np.sin(2 * np.pi * 3e3 * t)
    assert measure.fourier_amplitude(t, v, 1e3) == pytest.approx(1e-3, rel=1e-3)
    assert measure.fourier_amplitude(t, v, 3e3) == pytest.approx(2e-4, rel=1e-3)


def test_fourier_amplitude_off_grid_record():
    # 20.37 ms at 7 us: neither the record nor a period is a whole number of steps
    t = np.arange(2911) * 7e-6
    v = 0.3 + 1e-3 * np.sin(2 * np.pi * 1e3 * t + 0.4) + 2e-4 * np.sin(2 * np.pi * 3e3 * t)
    assert measure.fourier_amplitude(t, v, 1e3) == pytest.approx(1e-3, rel=1e-3)


def test_fourier_amplitude_needs_one_period():
    t = np.arange(50) * 10e-6
    with pytest.raises(MeasurementError):
        measure.fourier_amplitude(t, np.sin(2 * np.pi * 1e3 * t), 1e3)


def test_average_is_trapezoid_in_time():
    t = np.array([0.0, 1.0, 2.0, 10.0])
    x = np.array([4.0, 4.0, 0.0, 0.0])
    # 4 + 2 over 10 s; a plain mean would give 2
    assert measure.average(t, x) == pytest.approx(0.6)


# FREQUENCY RESPONSE

@pytest.mark.parametrize("f_low, f_high", [(2.0, 20e3), (0.5, 8e3)])
def test_band_edges_first_order(f_low, f_high):
    f = np.logspace(-3, 6, 181)
    flow, fhigh, peak = measure.band_edges(f, rc_band(f, f_low, f_high, -100))
    assert flow < fhigh
    assert flow == pytest.approx(f_low, rel=0.01)
    assert fhigh == pytest.approx(f_high, rel=0.01)
    assert peak == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("low_band_gain, high_band_gain", [(1.0, 2.0), (2.0, 1.0)])
def test_band_edges_follow_the_higher_band(low_band_gain, high_band_gain):
    def magnitude(x):
        return max(low_band_gain * abs(rc_band(x, 1.0, 100.0)), high_band_gain * abs(rc_band(x, 10e3, 1e6)))

    f = np.logspace(-2, 8, 201)
    flow, fhigh, peak = measure.band_edges(f, [magnitude(x) for x in f])
    top = max(magnitude(x) for x in np.logspace(-2, 8, 20001))
    if high_band_gain > low_band_gain:
        low, high = half_power_point(magnitude, top, 3e3, 3e4), half_power_point(magnitude, top, 3e5, 3e6)
    else:
        low, high = half_power_point(magnitude, top, 0.3, 3.0), half_power_point(magnitude, top, 30.0, 300.0)
    assert flow == pytest.approx(low, rel=0.01)
    assert fhigh == pytest.approx(high, rel=0.01)
    assert peak == pytest.approx(top, rel=0.01)


def test_band_edges_missing_edge_raises():
    f = np.logspace(0, 4, 41)
    with pytest.raises(MeasurementError, match="lower"):
        measure.band_edges(f, rc_band(f, 1e-3, 1e3))
    with pytest.raises(MeasurementError, match="upper"):
        measure.band_edges(f, rc_band(f, 10.0, 1e6))


def test_magnitude_at_is_exact_for_power_laws():
    f = np.logspace(0, 4, 41)
    assert measure.magnitude_at(f, 2e-5j * f, 50.0) == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.magnitude_at(f, f, 2e4)


def test_cmrr_sign():
    assert measure.cmrr_db(1000.0, 1.0) == pytest.approx(60.0)
    assert measure.cmrr_db(1.0, 1000.0) == pytest.approx(-60.0)
    assert measure.cmrr_db(-100.0 + 0j, 0.1j) == pytest.approx(60.0)


# LOOP GAIN

def split_middlebrook(f, loop_gain):
    # Zs/Zl = s * 1 kohm * 100 nF. With that ratio k, Tv = T (1 + k) + k and
    # Ti = T (1 + 1/k) + 1/k, which recombine to T exactly.
    ratio = 2j * np.pi * f * 1e-4
    return loop_gain * (1 + ratio) + ratio, loop_gain * (1 + 1 / ratio) + 1 / ratio


def test_middlebrook_recombines():
    f = np.logspace(0, 6, 121)
    loop_gain = two_pole(f, 1e3, 10.0, 50e3)
    tv, ti = split_middlebrook(f, loop_gain)
    assert not np.allclose(tv, loop_gain, rtol=0.01)
    assert np.allclose(measure.loop_gain_middlebrook(tv, ti), loop_gain, rtol=1e-9)


def test_crossover_by_hand():
    # A = 10, poles at 1 kHz and 7 kHz: |T(7 kHz)| = 10 / (sqrt(1 + 49) sqrt(1 + 1)) = 1,
    # so fc = 7 kHz and PM = 180 - atan(7) - atan(1) = atan(4/3) = 53.130102 deg
    f = np.logspace(-3, 6, 451)
    tv, ti = split_middlebrook(f, two_pole(f, 10.0, 1e3, 7e3))
    fc, pm = measure.crossover_and_margin(f, measure.loop_gain_middlebrook(tv, ti))
    assert fc == pytest.approx(7000.0, rel=0.005)
    assert pm == pytest.approx(53.130102, abs=0.5)


def test_crossover_by_formula():
    gain, pole1, pole2 = 1e3, 10.0, 50e3
    # (1 + u/p1^2)(1 + u/p2^2) = A^2 with u = fc^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    fc_expected = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm_expected = 180 - math.degrees(math.atan(fc_expected / pole1) + math.atan(fc_expected / pole2))

    f = np.logspace(-1, 7, 401)
    tv, ti = split_middlebrook(f, two_pole(f, gain, pole1, pole2))
    fc, pm = measure.crossover_and_margin(f, measure.loop_gain_middlebrook(tv, ti))
    assert fc == pytest.approx(fc_expected, rel=0.005)
    assert pm == pytest.approx(pm_expected, abs=0.5)


def test_positive_feedback_gives_negative_margin():
    f = np.logspace(-3, 6, 451)
    fc, pm = measure.crossover_and_margin(f, -two_pole(f, 10.0, 1e3, 7e3))
    assert fc == pytest.approx(7000.0, rel=0.005)
    assert pm == pytest.approx(53.130102 - 180, abs=0.5)


def double_crossing(first_phase, second_phase):
    # |T| falls through 1 at 21.5 Hz, rises back at 316 Hz and falls again at 4641.6 Hz
    f = np.logspace(0, 6, 241)
    logs = np.log10(f)
    db = np.interp(logs, [0, 2, 3, 5, 6], [20, -10, 10, -20, -30])
    phase = np.interp(logs, [0, 1, 1.7, 2.5, 3.3, 6], [-60, first_phase, first_phase, -90, second_phase, second_phase])
    return f, 10 ** (db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, second_phase", [(-100.0, -150.0), (-150.0, -100.0)])
def test_crossover_takes_highest_crossing(first_phase, second_phase):
    f, loop_gain = double_crossing(first_phase, second_phase)
    fc, pm = measure.crossover_and_margin(f, loop_gain)
    assert fc == pytest.approx(10 ** (3 + 2 * 10 / 30), rel=1e-6)
    assert pm == pytest.approx(180 + second_phase, abs=0.5)


def test_crossover_missing_raises():
    f = np.logspace(0, 6, 61)
    with pytest.raises(MeasurementError):
        measure.crossover_and_margin(f, two_pole(f, 0.5, 1e3, 7e3))


# NOISE

def test_shot_noise_by_hand():
    # 4 nodes x 2 q I = 4 x 2 x 1.602177e-19 C x 0.5e-12 A = 6.408707e-31 A^2/Hz
    # over (2 pi 6 pF)^2 = 1.421223e-21 F^2 gives 4.509290e-10 V^2 Hz,
    # times (1/10 - 1/10000) 1/Hz = 0.0999 gives 4.504781e-11 V^2, so 6.711766 uVrms
    vrms = measure.shot_noise_vrms([0.5e-12] * 4, 6e-12, 10.0, 10e3)
    assert vrms == pytest.approx(6.711766e-6, rel=1e-5)


def test_shot_noise_sums_nodes():
    one = measure.shot_noise_vrms([2e-12], 6e-12, 10.0, 10e3)
    assert measure.shot_noise_vrms([0.2e-12, 0.5e-12, 0.8e-12, 0.5e-12], 6e-12, 10.0, 10e3) == pytest.approx(one)


def test_integrate_noise_linear_frequency():
    f = np.logspace(1, 4, 31)
    # white 100 nV/sqrt(Hz) over 9990 Hz
    assert measure.integrate_noise(f, np.full_like(f, 1e-7), 10.0, 10e3) == pytest.approx(1e-7 * math.sqrt(9990))


def test_integrate_noise_clips_to_band():
    f = np.logspace(0, 5, 51)
    density = np.full_like(f, 1e-7)
    assert measure.integrate_noise(f, density, 10.0, 10e3) == pytest.approx(1e-7 * math.sqrt(9990))
    with pytest.raises(MeasurementError):
        measure.integrate_noise(f, density, 0.5, 10e3)


# WAVEFORM FIT

def sample(duration=0.3, step=10e-6):
    return np.arange(int(round(duration / step)) + 1) * step


def test_bandpass_corners_and_zero_phase():
    t = sample()
    keep = (t > 0.05) & (t < 0.25)
    for frequency, expected in ((10.0, 0.5), (1e3, 0.998), (5e3, 0.5)):
        tone = np.sin(2 * np.pi * frequency * t)
        out = measure.bandpass(t, 0.1 + tone)
        gain = np.dot(out[keep], tone[keep]) / np.dot(tone[keep], tone[keep])
        quadrature = np.dot(out[keep], np.cos(2 * np.pi * frequency * t[keep])) / np.dot(tone[keep], tone[keep])
        assert gain == pytest.approx(expected, rel=0.02)
        assert abs(quadrature) < 0.01


def test_delayed_matches_analytic_shift():
    step = 10e-6
    t = sample(0.03, step)
    for frequency in (100.0, 2e3, 8e3):
        shifted = measure.delayed(np.sin(2 * np.pi * frequency * t), 37.3e-6, step)
        expected = np.sin(2 * np.pi * frequency * (t - 37.3e-6))
        assert np.max(np.abs(shifted - expected)[100:-100]) < 1e-4


@pytest.mark.parametrize("gain, delay", [(-100.0, 37e-6), (-100.0, 150e-6), (100.0, 12.5e-6)])
def test_fit_recovers_gain_and_delay(gain, delay):
    record = neural_record(3, 0.3)
    t = sample()
    emf = record(t)
    out = 0.003 + gain * record(t - delay)

    fitted_gain, fitted_delay = measure.fit_gain_delay(t, emf, out)
    assert math.copysign(1, fitted_gain) == math.copysign(1, gain)
    assert 20 * math.log10(abs(fitted_gain)) == pytest.approx(40.0, abs=0.01)
    assert fitted_delay == pytest.approx(delay, abs=1e-6)
    assert measure.residual_pct(t, emf, out, fitted_gain, fitted_delay) < 0.1


def test_fit_with_independent_noise():
    rng = np.random.default_rng(5)
    record = neural_record(3, 0.3)
    t = sample()
    emf = record(t)
    clean = -100 * record(t - 37e-6)

    # In-band noise, scaled to 5% of the clean output after the band-pass
    frequencies = rng.uniform(30, 3e3, 40)
    phases = rng.uniform(0, 2 * np.pi, 40)
    noise = np.sin(2 * np.pi * np.outer(t, frequencies) + phases).sum(axis=1)
    keep = (t >= 0.02) & (t <= t[-1] - 0.02)
    clean_band = measure.bandpass(t, clean)[keep]
    noise_band = measure.bandpass(t, noise)[keep]
    noise *= 0.05 * np.sqrt(np.mean(clean_band ** 2) / np.mean(noise_band ** 2))

    gain, delay = measure.fit_gain_delay(t, emf, clean + noise)
    assert 20 * math.log10(abs(gain)) == pytest.approx(40.0, abs=0.05)
    assert measure.residual_pct(t, emf, clean + noise, gain, delay) == pytest.approx(5.0, abs=0.3)


def test_fit_needs_uniform_step():
    t = sample()
    t[100] += 3e-6
    with pytest.raises(MeasurementError, match="uniform"):
        measure.fit_gain_delay(t, np.sin(t), np.sin(t))
