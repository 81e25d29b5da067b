import math

import numpy as np

ELEMENTARY_CHARGE = 1.602176634e-19  # C


class MeasurementError(Exception):
    pass


def _increasing(x, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2:
        raise MeasurementError(f"{what} needs at least two points")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{what} is not strictly increasing")
    return x


def _db(h):
    magnitude = np.abs(np.asarray(h))
    if np.any(magnitude <= 0):
        raise MeasurementError("zero magnitude, no dB value")
    return 20 * np.log10(magnitude)


def _log_crossing(f, db, index, level):
    # Crossing of level between points index and index + 1, linear in dB against log f.
    x0, x1 = math.log10(f[index]), math.log10(f[index + 1])
    y0, y1 = db[index], db[index + 1]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


# TIME DOMAIN

def average(t, x):
    t = _increasing(t, "time")
    x = np.asarray(x, dtype=float)
    return float(np.trapezoid(x, t) / (t[-1] - t[0]))


def uniform_step(t, tolerance=0.01):
    t = _increasing(t, "time")
    steps = np.diff(t)
    step = (t[-1] - t[0]) / (len(t) - 1)
    if np.max(np.abs(steps - step)) > tolerance * step:
        raise MeasurementError("time step is not uniform")
    return step


def fourier_amplitude(t, v, frequency):
    """Amplitude of the component at frequency over the last whole number of periods.

    The window start is interpolated, so the record need not hold an exact
    number of periods. The trapezoid rule is exact for harmonics on a
    uniform grid that spans whole periods.
    """
    t = _increasing(t, "time")
    v = np.asarray(v, dtype=float)
    periods = math.floor((t[-1] - t[0]) * frequency * (1 + 1e-9))
    if periods < 1:
        raise MeasurementError(f"record is shorter than one period of {frequency:g} Hz")

    start = t[-1] - periods / frequency
    keep = t > start
    times = np.concatenate(([start], t[keep]))
    values = np.concatenate(([np.interp(start, t, v)], v[keep]))

    phase = 2 * math.pi * frequency * times
    duration = periods / frequency
    cosine = 2 / duration * np.trapezoid(values * np.cos(phase), times)
    sine = 2 / duration * np.trapezoid(values * np.sin(phase), times)
    return float(math.hypot(cosine, sine))


# FREQUENCY RESPONSE

def magnitude_at(f, h, frequency):
    """abs(h) at frequency, interpolated linearly in dB against log frequency."""
    f = _increasing(f, "frequency")
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    db = np.interp(math.log10(frequency), np.log10(f), _db(h))
    return float(10 ** (db / 20))


def band_edges(f, h):
    """(flow, fhigh, peak) of abs(h): the half-power points nearest the peak on either side."""
    f = _increasing(f, "frequency")
    db = _db(h)
    top = int(np.argmax(db))
    level = db[top] - 10 * math.log10(2)

    below = np.nonzero(db[:top] < level)[0]
    if len(below) == 0:
        raise MeasurementError("no lower -3 dB point in the sweep")
    index = int(below[-1])
    flow = _log_crossing(f, db, index, level)

    above = np.nonzero(db[top + 1:] < level)[0]
    if len(above) == 0:
        raise MeasurementError("no upper -3 dB point in the sweep")
    index = top + int(above[0])
    fhigh = _log_crossing(f, db, index, level)

    return flow, fhigh, float(np.abs(np.asarray(h)[top]))


def cmrr_db(vdm, vcm):
    """Differential over common-mode gain in dB."""
    common = np.abs(vcm)
    if np.any(common == 0):
        raise MeasurementError("common-mode gain is exactly zero")
    return 20 * np.log10(np.abs(vdm) / common)


def loop_gain_middlebrook(tv, ti):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is zero, loop gain undefined")
    return (tv * ti - 1) / denominator


def falling_crossing(f, h):
    """Frequency where abs(h) falls through 1, the highest one if there are several."""
    f = _increasing(f, "frequency")
    db = _db(h)
    falls = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if len(falls) == 0:
        raise MeasurementError("magnitude never falls through 1 in the sweep")
    index = int(falls[-1])
    return _log_crossing(f, db, index, 0.0), index


def crossover_and_margin(f, loop_gain):
    """(fc, phase margin in degrees) at the highest frequency where abs(T) falls through 1.

    The phase is unwrapped from the lowest frequency, interpolated at fc and
    then brought into -360..0 degrees, so a loop that is positive feedback at
    DC shows a negative margin whatever branch the sweep starts on.
    """
    f = _increasing(f, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    fc, index = falling_crossing(f, loop_gain)

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    logs = np.log10(f)
    share = (math.log10(fc) - logs[index]) / (logs[index + 1] - logs[index])
    at_crossover = phase[index] + share * (phase[index + 1] - phase[index])
    at_crossover -= 360 * math.ceil(at_crossover / 360)
    return fc, 180 + at_crossover


# NOISE

def integrate_noise(f, density, f_lo=None, f_hi=None):
    """RMS value of a density in unit/sqrt(Hz), trapezoid in linear frequency.

    With limits, the band ends are added by log-log interpolation of the
    density and points outside are dropped.
    """
    f = _increasing(f, "frequency")
    density = np.asarray(density, dtype=float)
    f_lo = f[0] if f_lo is None else f_lo
    f_hi = f[-1] if f_hi is None else f_hi
    slack = 1e-6
    if f_lo < f[0] * (1 - slack) or f_hi > f[-1] * (1 + slack) or f_lo >= f_hi:
        raise MeasurementError(f"band {f_lo:g} to {f_hi:g} Hz is not inside the sweep {f[0]:g} to {f[-1]:g} Hz")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    f_lo, f_hi = max(f_lo, f[0]), min(f_hi, f[-1])

    inside = (f > f_lo) & (f < f_hi)
    ends = np.array([f_lo, f_hi])
    end_values = np.exp(np.interp(np.log(ends), np.log(f), np.log(np.maximum(density, 1e-300))))
    grid = np.concatenate(([f_lo], f[inside], [f_hi]))
    values = np.concatenate(([end_values[0]], density[inside], [end_values[1]]))
    return float(math.sqrt(np.trapezoid(values ** 2, grid)))


def shot_noise_vrms(currents, cin, f_lo, f_hi):
    """RMS voltage of 2qI shot noise of each current, integrated into the capacitor cin.

    S(f) = sum 2 q I / (2 pi f cin)^2 integrates in closed form to
    sum 2 q I / (2 pi cin)^2 * (1/f_lo - 1/f_hi).
    """
    currents = np.abs(np.asarray(currents, dtype=float))
    if cin <= 0:
        raise MeasurementError("input capacitance must be positive")
    if not 0 < f_lo < f_hi:
        raise MeasurementError("shot noise band must satisfy 0 < f_lo < f_hi")
    power = np.sum(2 * ELEMENTARY_CHARGE * currents) / (2 * math.pi * cin) ** 2
    return float(math.sqrt(power * (1 / f_lo - 1 / f_hi)))


# WAVEFORM FIT

def _biquad(b, a, x):
    # Direct form II transposed, started in steady state for the first sample so
    # that an offset at the start does not ring through the high-pass section.
    b0, b1, b2 = b
    a1, a2 = a
    first = x[0]
    settled = first * (b0 + b1 + b2) / (1 + a1 + a2)
    state1 = settled - b0 * first
    state2 = b2 * first - a2 * settled
    out = [0.0] * len(x)
    for index, value in enumerate(x):
        y = b0 * value + state1
        state1 = b1 * value - a1 * y + state2
        state2 = b2 * value - a2 * y
        out[index] = y
    return out


def _butterworth_sections(step, f_lo, f_hi):
    # Bilinear transform with prewarping, so each section is -3 dB at its corner.
    sections = []
    for corner, high_pass in ((f_lo, True), (f_hi, False)):
        omega = 2 * math.pi * corner * step
        cosine = math.cos(omega)
        alpha = math.sin(omega) / math.sqrt(2)
        norm = 1 + alpha
        if high_pass:
            b = ((1 + cosine) / 2, -(1 + cosine), (1 + cosine) / 2)
        else:
            b = ((1 - cosine) / 2, 1 - cosine, (1 - cosine) / 2)
        sections.append(([c / norm for c in b], (-2 * cosine / norm, (1 - alpha) / norm)))
    return sections


def bandpass(t, x, f_lo=10.0, f_hi=5e3):
    """Zero-phase band-pass: 2nd-order Butterworth high-pass and low-pass, forward and backward."""
    step = uniform_step(t)
    if not 0 < f_lo < f_hi:
        raise MeasurementError("band-pass corners must satisfy 0 < f_lo < f_hi")
    if f_hi >= 0.5 / step:
        raise MeasurementError(f"band-pass corner {f_hi:g} Hz is above the Nyquist frequency {0.5 / step:g} Hz")
    sections = _butterworth_sections(step, f_lo, f_hi)

    values = [float(v) for v in np.asarray(x, dtype=float)]
    for _ in range(2):
        for b, a in sections:
            values = _biquad(b, a, values)
        values.reverse()
    return np.array(values)


def delayed(x, delay, step, half_taps=32, beta=8.0):
    """x(t - delay) on the same grid, by Kaiser-windowed sinc interpolation.

    Outside the record x is held at its first and last values, as a circuit
    held at its operating point before the record starts would see it.
    """
    x = np.asarray(x, dtype=float)
    count = len(x)
    shift = delay / step
    whole = math.floor(shift)
    part = shift - whole

    # Sample n of the result is the sum over taps of weight * x[n - whole - tap]
    front = max(whole + half_taps, 0)
    back = max(half_taps - 1 - whole, 0)
    padded = np.concatenate((np.full(front, x[0]), x, np.full(back, x[-1])))
    taps = np.arange(-half_taps + 1, half_taps + 1)
    offsets = taps - part
    weights = np.sinc(offsets) * np.i0(beta * np.sqrt(np.clip(1 - (offsets / half_taps) ** 2, 0, None)))
    weights /= weights.sum()  # unity gain at DC and low frequencies

    out = np.zeros(count)
    for tap, weight in zip(taps, weights):
        start = front - whole - tap
        out += weight * padded[start:start + count]
    return out


def _window(t, trim):
    keep = (t >= t[0] + trim) & (t <= t[-1] - trim)
    if np.count_nonzero(keep) < 16:
        raise MeasurementError("record is too short for the trim")
    return keep


def _inner(a, b):
    # Plain sum rather than np.dot: BLAS threads cost more than they save on these sizes
    return float(np.sum(a * b))


def _score(model, target):
    energy = _inner(model, model)
    if energy == 0:
        raise MeasurementError("reference waveform is zero in the fit window")
    return _inner(model, target) ** 2 / energy


def _vertex(left, middle, right):
    # Offset of the parabola's peak from the middle point, in grid steps
    curvature = left - 2 * middle + right
    if curvature >= 0:
        return 0.0
    return min(max(0.5 * (left - right) / curvature, -1.0), 1.0)


def fit_gain_delay(t, x, y, max_delay=200e-6, trim=20e-3, band=(10.0, 5e3), resolution=2e-6):
    """Gain g and delay d in [0, max_delay] minimising bp(y) - g bp(x(t - d)) over the trimmed window.

    The search delays the band-passed x on a grid at resolution, then on a
    grid twenty times finer around the best point. The final parabola and
    the gain band-pass the delayed raw x instead, so that at the record's end
    both filters run over the same stretch of signal. Band-passing first
    leaves a high-pass transient there of about 0.1% of the signal.
    """
    t = np.asarray(t, dtype=float)
    step = uniform_step(t)
    keep = _window(t, trim)
    if max_delay >= trim:
        raise MeasurementError("the longest delay searched must be shorter than the trim")
    target = bandpass(t, y, *band)[keep]
    x_band = bandpass(t, x, *band)

    def best_of(delays):
        scores = [_score(delayed(x_band, d, step)[keep], target) for d in delays]
        return int(np.argmax(scores))

    count = max(int(math.ceil(max_delay / resolution)), 1)
    coarse = np.linspace(0, max_delay, count + 1)
    best = best_of(coarse)
    fine = np.linspace(coarse[max(best - 1, 0)], coarse[min(best + 1, count)], 41)
    delay = fine[best_of(fine)]

    # FINAL REFINEMENT
    spacing = fine[1] - fine[0]
    if spacing <= delay <= max_delay - spacing:
        scores = [_score(bandpass(t, delayed(x, d, step), *band)[keep], target)
                  for d in (delay - spacing, delay, delay + spacing)]
        delay += _vertex(*scores) * spacing

    model = bandpass(t, delayed(x, delay, step), *band)[keep]
    gain = _inner(model, target) / _inner(model, model)
    return float(gain), float(delay)


def residual_pct(t, x, y, gain, delay, trim=20e-3, band=(10.0, 5e3)):
    """100 rms(bp(y) - g bp(x(t - d))) / rms(g bp(x(t - d))) over the trimmed window."""
    t = np.asarray(t, dtype=float)
    step = uniform_step(t)
    keep = _window(t, trim)
    model = gain * bandpass(t, delayed(x, delay, step), *band)[keep]
    scale = math.sqrt(np.mean(model ** 2))
    if scale == 0:
        raise MeasurementError("fitted waveform is zero, residual undefined")
    error = bandpass(t, y, *band)[keep] - model
    return float(100 * math.sqrt(np.mean(error ** 2)) / scale)
