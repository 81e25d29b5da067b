import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from mbf import measure
from mbf.measure import MeasurementError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TONE_HZ = 1e3
MAINS_HZ = 50.0
NOISE_BAND_HZ = (10.0, 10e3)
SWEEP_HZ = (1e-4, 1e7)
POINTS_PER_DECADE = 200


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    cin: float              # F, input capacitor of one network
    cf: float               # F, feedback capacitor of one network
    gpr: float              # S, pseudo-resistor from each input node to its bias
    cnode: list             # F, OTA input nodes INNN and INNP, the feedback side
    gnode: list             # S, their junction conductance
    cnode_reference: list   # F, OTA input nodes INPN and INPP, the reference side
    gnode_reference: list   # S, their junction conductance
    a0: float               # OTA open-loop gain magnitude, inverting
    f1: float               # Hz, OTA dominant pole
    f2: float               # Hz, OTA second pole
    acm: float              # OTA common-mode gain magnitude at the mains frequency
    steering: float         # OTA gain from VS to OUT at low frequency, signed
    tau: float              # s, servo integrator R C
    rs: float               # ohm, electrode series resistance
    cdl: float              # F, electrode double layer
    rct: float              # ohm, electrode charge transfer
    temp: float             # C
    junction_a: float       # A, input junction currents of the four OTA input nodes, net plus 2nUT g
    noise_hz: list          # Hz, grid of the OTA noise density
    noise_v: list           # V/rtHz, OTA noise referred to its differential input

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.type is list:
                try:
                    values = np.asarray(value, dtype=float)
                except (TypeError, ValueError):
                    raise ModelError(f"parameter {field.name} must be a list of numbers") from None
                if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
                    raise ModelError(f"parameter {field.name} must be a list of positive numbers")
                continue
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is not a finite number ({value!r})")
            if field.name not in ("temp", "steering") and value <= 0:
                raise ModelError(f"parameter {field.name} must be positive ({value!r})")
        for name in ("cnode", "gnode", "cnode_reference", "gnode_reference"):
            if len(getattr(self, name)) != 2:
                raise ModelError(f"parameter {name} must hold the two nodes of its side")
        if len(self.noise_hz) != len(self.noise_v):
            raise ModelError("noise_hz and noise_v differ in length")
        if np.any(np.diff(self.noise_hz) <= 0):
            raise ModelError("noise_hz must increase")
        if self.f2 < self.f1:
            raise ModelError(f"second pole {self.f2:g} Hz lies below the first {self.f1:g} Hz")
        return self


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path} ({error.strerror})") from None
    try:
        given = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(given, dict):
        raise ModelError(f"{path}: expected an object of parameters")
    names = {field.name for field in fields(Parameters)}
    missing = sorted(names - set(given))
    unknown = sorted(set(given) - names)
    if missing or unknown:
        raise ModelError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
    return Parameters(**given).check()


def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters.check()), indent=1) + "\n")


# EQUATIONS

def s_of(f):
    return 2j * math.pi * np.asarray(f, dtype=float)


def electrode_impedance(f, rs, cdl, rct):
    """Ze = Rs + Rct || 1/(s Cdl)"""
    return rs + rct / (1 + s_of(f) * rct * cdl)


def input_factors(f, p, cnode, gnode):
    """alpha = s Cin / (s Ctot + G), beta = s Cf / (s Ctot + G), Ctot = Cin + Cf + Cnode, mean of two nodes"""
    s = s_of(f)
    alpha, beta = 0, 0
    for capacitance, conductance in zip(cnode, gnode):
        node = s * (p.cin + p.cf + capacitance) + conductance + p.gpr
        alpha = alpha + s * p.cin / node / len(cnode)
        beta = beta + s * p.cf / node / len(cnode)
    return alpha, beta


def ota_gain(f, a0, f1, f2):
    """A(s) = -A0 / ((1 + s/w1)(1 + s/w2))"""
    s = s_of(f)
    return -a0 / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))


def steering_gain(f, p):
    """Avs(s) = Avs0 / ((1 + s/w1)(1 + s/w2)), VS entering ahead of both OTA poles"""
    return ota_gain(f, p.a0, p.f1, p.f2) * (-p.steering / p.a0)


def servo(f, tau):
    """S(s) = VS/OUT = -1 / (s tau)"""
    return -1 / (s_of(f) * tau)


def electrode_loading(f, p):
    """y = 2 s Cin Ze, both networks of one electrode loading it"""
    return 2 * s_of(f) * p.cin * electrode_impedance(f, p.rs, p.cdl, p.rct)


def loaded_factors(f, p, cnode, gnode):
    """alpha' = alpha / (1 + y (1 - alpha)), beta' = beta (1 + y) / (1 + y (1 - alpha))"""
    alpha, beta = input_factors(f, p, cnode, gnode)
    y = electrode_loading(f, p)
    return alpha / (1 + y * (1 - alpha)), beta * (1 + y) / (1 + y * (1 - alpha))


def loop_gain(f, p):
    """T = -beta' A - Avs S, the capacitive loop and the servo loop together"""
    _, beta = loaded_factors(f, p, p.cnode, p.gnode)
    return -beta * ota_gain(f, p.a0, p.f1, p.f2) - steering_gain(f, p) * servo(f, p.tau)


def closed_loop(f, p):
    """H = alpha' A / (1 + T)"""
    alpha, _ = loaded_factors(f, p, p.cnode, p.gnode)
    return alpha * ota_gain(f, p.a0, p.f1, p.f2) / (1 + loop_gain(f, p))


def cmrr(f, p):
    """CMRR = |alpha' A| / |alphar' Acm|, r the reference side, which has no feedback"""
    alpha, _ = loaded_factors(f, p, p.cnode, p.gnode)
    alpha_reference, _ = loaded_factors(f, p, p.cnode_reference, p.gnode_reference)
    return np.abs(alpha * ota_gain(f, p.a0, p.f1, p.f2)) / np.abs(alpha_reference * p.acm)


def noise_density(f, p):
    """vn,in^2 = vn,ota^2 / |alpha'|^2 + 4kT Re(Ze) (1 + |alphar' / alpha'|^2)"""
    f = np.asarray(f, dtype=float)
    alpha, _ = loaded_factors(f, p, p.cnode, p.gnode)
    alpha_reference, _ = loaded_factors(f, p, p.cnode_reference, p.gnode_reference)
    ota = np.exp(np.interp(np.log(f), np.log(p.noise_hz), np.log(p.noise_v)))
    ze = electrode_impedance(f, p.rs, p.cdl, p.rct)
    thermal = 4 * BOLTZMANN * (p.temp + KELVIN) * ze.real * (1 + np.abs(alpha_reference / alpha) ** 2)
    return np.sqrt(ota ** 2 / np.abs(alpha) ** 2 + thermal)


def shot_noise_vrms(p, f_lo=NOISE_BAND_HZ[0], f_hi=NOISE_BAND_HZ[1]):
    """vn,shot^2 = 2q I / (2 pi Cin)^2 (1/f_lo - 1/f_hi)"""
    return measure.shot_noise_vrms([p.junction_a], p.cin, f_lo, f_hi)


def input_noise_vrms(p, f_lo=NOISE_BAND_HZ[0], f_hi=NOISE_BAND_HZ[1]):
    """vn = sqrt(integral of vn,in^2 df + vn,shot^2)"""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 2001)
    return math.hypot(measure.integrate_noise(f, noise_density(f, p), f_lo, f_hi), shot_noise_vrms(p, f_lo, f_hi))


def sweep():
    low, high = SWEEP_HZ
    return np.logspace(math.log10(low), math.log10(high), int(POINTS_PER_DECADE * math.log10(high / low)) + 1)


def figures(p):
    f = sweep()
    h = closed_loop(f, p)
    flow, fhigh, _ = measure.band_edges(f, h)
    return {
        "gain_db": 20 * math.log10(abs(complex(closed_loop(TONE_HZ, p)))),
        "fhigh_hz": fhigh,
        "flow_hz": flow,
        "cmrr_db": 20 * math.log10(float(cmrr(MAINS_HZ, p))),
        "noise_uvrms": input_noise_vrms(p) * 1e6,
    }


# LONG RECORD

RECORD_S = 60.0
RATE_HZ = 20e3
STEP_AT_S = 20.0
STEP_V = 20e-3
STEP_RISE_S = 1e-3
DRIFT_V_PER_S = 20e-6
RECOVERY_V = 1e-3
RECOVERY_RATE_HZ = 20.0
RECOVERY_SPAN_S = 20000.0
SPIKE_BAND_HZ = (300.0, 5e3)
RESIDUAL_WINDOW_S = 2.0
RESIDUAL_MAX_DELAY_S = 200e-6
RESIDUAL_TRIM_S = 20e-3
RECORD_SEED = 7
KEEP_EVERY = 40


def respond(p, x, rate):
    """y = IFFT(H FFT(x)) over one period of at least twice the record"""
    count = len(x)
    size = 1 << int(math.ceil(math.log2(2 * count)))

    # The pad returns smoothly to the first sample and rests there for half its length, so the
    # periodic input has no jump and the channel has settled again before the record starts.
    pad = size - count
    ramp = pad // 2
    share = 0.5 - 0.5 * np.cos(np.pi * np.arange(1, ramp + 1) / ramp)
    padded = np.concatenate((x, x[-1] + (x[0] - x[-1]) * share, np.full(pad - ramp, x[0])))

    f = np.fft.rfftfreq(size, 1 / rate)
    h = np.zeros(len(f), dtype=complex)
    # The servo blocks DC, so H(0) is zero
    h[1:] = closed_loop(f[1:], p)
    return np.fft.irfft(np.fft.rfft(padded) * h, size)[:count]


def step_input(t):
    """e(t) = Vstep u(t - tstep), with a raised-cosine edge of STEP_RISE_S"""
    share = np.clip((np.asarray(t) - STEP_AT_S) / STEP_RISE_S, 0.0, 1.0)
    return STEP_V * (0.5 - 0.5 * np.cos(np.pi * share))


def drift_input(t):
    """e(t) = rate t, a slow electrode drift"""
    return DRIFT_V_PER_S * t


def recovery_s(p):
    """Time from the step until abs(OUT - VCM) stays within 1 mV, from the step alone at a low rate"""
    t = np.arange(int(round(RECOVERY_SPAN_S * RECOVERY_RATE_HZ))) / RECOVERY_RATE_HZ
    out_step = respond(p, step_input(t), RECOVERY_RATE_HZ)
    outside = np.nonzero(np.abs(out_step) > RECOVERY_V)[0]
    if len(outside) == 0:
        raise ModelError("the offset step never moves OUT by 1 mV")
    last = int(outside[-1])
    if last == len(t) - 1:
        raise ModelError(f"OUT is still {abs(out_step[-1]) * 1e3:.2f} mV from VCM {RECOVERY_SPAN_S:g} s into the record")
    return float(t[last + 1] - STEP_AT_S)


def long_record(p, seed=RECORD_SEED):
    """Neural record, drift and offset step through H; returns the record and its figures.

    The channel is linear here, so the recovery from the step is taken from the step alone, over
    a span long enough for the cold corner.
    """
    from mbf.stimulus import neural_record

    t = np.arange(int(round(RECORD_S * RATE_HZ))) / RATE_HZ
    step = step_input(t)
    emf = neural_record(seed, RECORD_S)(t) + drift_input(t) + step
    out = respond(p, emf, RATE_HZ)
    out_step = respond(p, step, RATE_HZ)

    window = t >= RECORD_S - RESIDUAL_WINDOW_S
    gain, delay = measure.fit_gain_delay(t[window], emf[window], out[window], RESIDUAL_MAX_DELAY_S,
                                         RESIDUAL_TRIM_S, SPIKE_BAND_HZ)
    residual = measure.residual_pct(t[window], emf[window], out[window], gain, delay, RESIDUAL_TRIM_S,
                                    SPIKE_BAND_HZ)
    figures = {
        "recovery_s": recovery_s(p),
        "step_peak_mv": float(np.max(np.abs(out_step)) * 1e3),
        "spike_residual_pct": residual,
    }
    return t, emf, out, figures


def write_record(path, t, emf, out):
    """Every KEEP_EVERY-th sample, time_s vin_v vout_v, for the plots"""
    with open(path, "w", encoding="ascii") as handle:
        handle.write("time_s vin_v vout_v\n")
        for row in zip(t[::KEEP_EVERY], emf[::KEEP_EVERY], out[::KEEP_EVERY]):
            handle.write("%.6e %.6e %.6e\n" % row)


# ENTRY

DEFAULT_PARAMETERS = "build/signoff/channel/spec/model/tt/parameters.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.model",
                                     description="Figures and the long record of the channel model.")
    parser.add_argument("--parameters", default=DEFAULT_PARAMETERS,
                        help=f"parameter file of a model bench run (default {DEFAULT_PARAMETERS})")
    parser.add_argument("--record", help="write the long record here (time_s vin_v vout_v)")
    args = parser.parse_args(argv)

    try:
        p = load(args.parameters)
        values = figures(p)
        t, emf, out, record_figures = long_record(p)
    except (ModelError, MeasurementError) as error:
        print(f"mbf.model: {error}", file=sys.stderr)
        return 1
    values.update(record_figures)
    if args.record:
        write_record(args.record, t, emf, out)
    print(f"model of {args.parameters}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
