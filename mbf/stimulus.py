import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

LFP_TONES = 4
LFP_BAND_HZ = (1.0, 100.0)
LFP_PEAK_V = 200e-6
SPIKE_RATE_HZ = 30.0
SPIKE_AMPLITUDE_V = (50e-6, 100e-6)
SPIKE_DEAD_TIME_S = 2e-3  # longer than one spike, so spikes never overlap
SPIKE_LENGTH_S = 1e-3
FADE_S = 10e-3
FILE_TAIL_S = 1e-3  # filesource drops to 0 V at its last time point, so the file runs on past the duration
MAX_PEAK_TO_PEAK_V = 1e-3

# SPIKE SHAPE
# Negative trough and a slower positive rebound, both Gaussian, set so that
# the trough of the sum is exactly -1.
TROUGH_S, TROUGH_WIDTH_S = 0.30e-3, 0.08e-3
REBOUND_S, REBOUND_WIDTH_S, REBOUND_SHARE = 0.55e-3, 0.13e-3, 0.35


def _raw_spike(tau):
    trough = np.exp(-0.5 * ((tau - TROUGH_S) / TROUGH_WIDTH_S) ** 2)
    rebound = np.exp(-0.5 * ((tau - REBOUND_S) / REBOUND_WIDTH_S) ** 2)
    return REBOUND_SHARE * rebound - trough


_SPIKE_NORM = -float(np.min(_raw_spike(np.linspace(0, SPIKE_LENGTH_S, 100001))))


def spike_shape(tau):
    """Unit spike at time tau after its start (trough -1, about 1 ms long)."""
    return _raw_spike(np.asarray(tau, dtype=float)) / _SPIKE_NORM


def _fade(t):
    ramp = np.clip(t / FADE_S, 0.0, 1.0)
    return 0.5 - 0.5 * np.cos(np.pi * ramp)


@dataclass
class NeuralRecord:
    """Synthetic extracellular record that can be evaluated at any time.

    Zero before t = 0, faded in over FADE_S so the electrode starts from rest.
    """

    duration: float
    frequencies: np.ndarray
    amplitudes: np.ndarray
    phases: np.ndarray
    spike_times: np.ndarray
    spike_amplitudes: np.ndarray

    def lfp(self, t):
        t = np.asarray(t, dtype=float)
        angles = 2 * np.pi * np.multiply.outer(t, self.frequencies) + self.phases
        return np.sin(angles) @ self.amplitudes

    def spikes(self, t):
        t = np.asarray(t, dtype=float)
        total = np.zeros_like(t)
        for start, amplitude in zip(self.spike_times, self.spike_amplitudes):
            # The Gaussians are negligible more than 1 ms either side of the spike
            near = (t > start - SPIKE_LENGTH_S) & (t < start + 2 * SPIKE_LENGTH_S)
            total[near] += amplitude * spike_shape(t[near] - start)
        return total

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        return _fade(t) * (self.lfp(t) + self.spikes(t))


def neural_record(seed, duration):
    rng = np.random.default_rng(seed)

    # LFP
    low, high = LFP_BAND_HZ
    frequencies = np.exp(rng.uniform(math.log(low), math.log(high), LFP_TONES))
    weights = rng.uniform(0.5, 1.0, LFP_TONES)
    amplitudes = LFP_PEAK_V * weights / weights.sum()
    phases = rng.uniform(0, 2 * np.pi, LFP_TONES)

    # SPIKES
    # Poisson arrivals with a dead time, the exponential part shortened to keep the mean rate
    times = []
    clock = FADE_S
    mean_gap = 1 / SPIKE_RATE_HZ - SPIKE_DEAD_TIME_S
    while True:
        clock += SPIKE_DEAD_TIME_S + rng.exponential(mean_gap)
        if clock > duration - SPIKE_LENGTH_S:
            break
        times.append(clock)
    spike_times = np.array(times)
    spike_amplitudes = rng.uniform(*SPIKE_AMPLITUDE_V, len(times))

    return NeuralRecord(duration, frequencies, amplitudes, phases, spike_times, spike_amplitudes)


def sample_times(duration, step):
    if not (duration > 0 and step > 0) or duration < 2 * step:
        raise ValueError("duration and step must be positive, with at least two steps")
    count = int(round(duration / step)) + int(math.ceil(FILE_TAIL_S / step))
    return np.arange(count + 1) * step


def write_filesource(path, t, v):
    """Two whitespace-separated columns, time and volts, for the XSPICE filesource model."""
    with open(path, "w", encoding="ascii") as handle:
        for time, value in zip(t, v):
            handle.write(f"{time:.9e} {value:.9e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.stimulus", description="Write a stimulus file for the XSPICE filesource model.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    neural = kinds.add_parser("neural", help="synthetic LFP plus extracellular spikes")
    neural.add_argument("outfile")
    neural.add_argument("--seed", type=int, required=True)
    neural.add_argument("--duration", type=float, default=0.3, help="seconds (default 0.3)")
    neural.add_argument("--step", type=float, default=10e-6, help="seconds (default 10e-6)")
    args = parser.parse_args(argv)

    try:
        t = sample_times(args.duration, args.step)
    except ValueError as error:
        print(f"mbf.stimulus: {error}", file=sys.stderr)
        return 1
    record = neural_record(args.seed, args.duration)
    v = record(t)
    swing = float(v.max() - v.min())
    if swing >= MAX_PEAK_TO_PEAK_V:
        print(f"mbf.stimulus: record swings {swing * 1e3:.3f} mVpp, over the 1 mVpp limit", file=sys.stderr)
        return 1
    try:
        write_filesource(args.outfile, t, v)
    except OSError as error:
        print(f"mbf.stimulus: cannot write {args.outfile} ({error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
