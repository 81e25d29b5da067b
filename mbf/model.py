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
class Recovery:
    gswitch: list           # S, INNN and INNP to their references while FS is high
    out_low: float          # V, OUT against VCM at its low rail
    out_high: float         # V, OUT against VCM at its high rail
    vs_low: float           # V, VS against VCM at its low rail
    vs_high: float          # V, VS against VCM at its high rail
    tau_hold: float         # s, servo integrator while FS is high
    reset_out: bool         # OUT is held at VCM while FS is high
    detector: bool          # a detector on OUT fires the fast-settle
    detect_low: float       # V, OUT against VCM below which the detector fires, None without one
    detect_high: float      # V, OUT against VCM above which the detector fires, None without one
    pulse_s: float          # s, the detector's pulse, None without one

    def check(self):
        detector_fields = ("detect_low", "detect_high", "pulse_s")
        for field in fields(self):
            value = getattr(self, field.name)
            if field.type is bool:
                if not isinstance(value, bool):
                    raise ModelError(f"recovery parameter {field.name} must be true or false ({value!r})")
            elif field.type is list:
                if (not isinstance(value, list) or len(value) != 2
                        or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in value)):
                    raise ModelError(f"recovery parameter {field.name} must be two positive numbers ({value!r})")
            elif value is None and field.name in detector_fields and not self.detector:
                continue
            elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"recovery parameter {field.name} is not a finite number ({value!r})")
        if self.tau_hold <= 0:
            raise ModelError("recovery parameter tau_hold must be positive")
        if not self.out_low < 0 < self.out_high or not self.vs_low < 0 < self.vs_high:
            raise ModelError("recovery rails must lie either side of VCM")
        if self.detector:
            if self.pulse_s <= 0:
                raise ModelError("recovery parameter pulse_s must be positive")
            if not self.out_low < self.detect_low < 0 < self.detect_high < self.out_high:
                raise ModelError("recovery levels must lie out_low < detect_low < 0 < detect_high < out_high")
        return self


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
    recovery: Recovery      # switches, rails and detector, for the time-domain channel

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "recovery":
                if not isinstance(value, Recovery):
                    raise ModelError("parameter recovery must hold the recovery parameters")
                value.check()
                continue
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
    _same_fields(Parameters, given, f"{path}")
    recovery = given["recovery"]
    if not isinstance(recovery, dict):
        raise ModelError(f"{path}: recovery must be an object of parameters")
    _same_fields(Recovery, recovery, f"{path}: recovery")
    return Parameters(**dict(given, recovery=Recovery(**recovery))).check()


def _same_fields(kind, given, where):
    names = {field.name for field in fields(kind)}
    missing = sorted(names - set(given))
    unknown = sorted(set(given) - names)
    if missing or unknown:
        raise ModelError(f"{where}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")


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
FS_AT_S = 40.0
DRIFT_V_PER_S = 20e-6
RECOVERY_SPAN_S = 20000.0
SPIKE_BAND_HZ = (300.0, 5e3)
RESIDUAL_WINDOW_S = 2.0
RESIDUAL_MAX_DELAY_S = 200e-6
RESIDUAL_TRIM_S = 20e-3
RECORD_SEED = 7
KEEP_EVERY = 40


def drift_input(t):
    """e(t) = rate t, a slow electrode drift"""
    return DRIFT_V_PER_S * t


def write_record(path, t, emf, out):
    """Every KEEP_EVERY-th sample, time_s vin_v vout_v, for the plots"""
    with open(path, "w", encoding="ascii") as handle:
        handle.write("time_s vin_v vout_v\n")
        for row in zip(t[::KEEP_EVERY], emf[::KEEP_EVERY], out[::KEEP_EVERY]):
            handle.write("%.6e %.6e %.6e\n" % row)


# RECOVERY
# The transfer functions above hold while the channel is linear. An electrode step rails OUT, so
# recovery is taken from a time-domain form of the same network: the electrodes, the pads, the
# four input nodes, OUT and the servo, with the OTA held quasi-static (its bandwidth lies far above
# anything that recovery involves). While OUT is at a rail the loop is open and the input nodes
# follow their own charge. Backward Euler keeps the stiff electrode series branch stable.

A_F, P_F, X_F0, X_F1, A_R, P_R, X_R0, X_R1, OUT, VS = range(10)
LINEAR, LOW, HIGH = 0, 1, 2
BACK_V = 20e-3
ARTEFACT_V = 20e-3
SETTLE_ARTEFACT_V = 200e-3
FS_PULSE_S = 1e-3
ARTEFACT_EDGE_S = 10e-6
RECOVERY_GRID = ((20e-3, 10e-6), (1.0, 100e-6), (100.0, 10e-3), (RECOVERY_SPAN_S, 1.0))


def network(p, fs, out_mode, vs_mode):
    """E ds/dt = M s + b, with b = e(t) B; s = aF pF xF0 xF1 aR pR xR0 xR1 OUT VS, nodes against their
    references, OUT and VS against VCM.

    aF:   Cdl (daF - dpF) = (eF - aF)/Rs - (aF - pF)/Rct
    pF:   (eF - aF)/Rs = Cin (2 dpF - dxF0 - dxF1)
    xFk:  Cin (dpF - dxFk) + Cf (dOUT - dxFk) = Cnode,k dxFk + (gnode,k + gpr + FS gswitch) xFk
    xRk:  Cin (dpR - dxRk) = (Cf + Cnode,k) dxRk + (gnode,k + gpr + FS gswitch) xRk
    OUT:  0 = A0 (mean xR - mean xF) + Avs VS - OUT, or OUT = its rail, or OUT = 0 while FS resets it
    VS:   dVS = -OUT / tau, -OUT / tau_hold while FS is high, or dVS = 0 at a rail

    b has a third column for a constant input, which holds OUT at its rail.
    """
    r = p.recovery
    size = VS + 1
    e, m, b = np.zeros((size, size)), np.zeros((size, size)), np.zeros((size, 3))
    sides = ((A_F, P_F, (X_F0, X_F1), p.cnode, p.gnode, 0), (A_R, P_R, (X_R0, X_R1), p.cnode_reference,
                                                                p.gnode_reference, 1))
    for a, pad, nodes, cnode, gnode, column in sides:
        e[a, a], e[a, pad] = p.cdl, -p.cdl
        m[a, a], m[a, pad], b[a, column] = -1 / p.rs - 1 / p.rct, 1 / p.rct, 1 / p.rs
        e[pad, pad], m[pad, a], b[pad, column] = 2 * p.cin, -1 / p.rs, 1 / p.rs
        for node, capacitance, conductance, switch in zip(nodes, cnode, gnode, r.gswitch):
            e[pad, node] = -p.cin
            e[node, pad], e[node, node] = -p.cin, p.cin + p.cf + capacitance
            m[node, node] = -(conductance + p.gpr + (switch if fs else 0.0))
            if column == 0:
                e[node, OUT] = -p.cf
    m[OUT, OUT] = -1.0
    if fs and r.reset_out:
        b[OUT, 2] = 0.0
    elif out_mode == LINEAR:
        m[OUT, [X_R0, X_R1]], m[OUT, [X_F0, X_F1]] = p.a0 / 2, -p.a0 / 2
        m[OUT, VS] = p.steering
    else:
        b[OUT, 2] = r.out_low if out_mode == LOW else r.out_high
    e[VS, VS] = 1.0
    if vs_mode == LINEAR:
        m[VS, OUT] = -1 / (r.tau_hold if fs else p.tau)
    return e, m, b


def transient(p, t, emf, fs_pin):
    """OUT, VS and FS at the times t, for electrode EMFs emf (2 x len(t), ELEC then ELREF) and the
    FS pin; FS is the pin ORed with the detector's pulse."""
    r = p.recovery
    t = np.asarray(t, dtype=float)
    emf = np.asarray(emf, dtype=float)
    count = len(t)
    s = np.zeros(VS + 1)
    out_mode, vs_mode, pulse_end = LINEAR, LINEAR, -math.inf
    outs, vss = np.zeros(count), np.zeros(count)
    fss, linear = np.zeros(count, dtype=bool), np.ones(count, dtype=bool)
    solved = {}
    vs_rails = {LOW: r.vs_low, HIGH: r.vs_high}

    def step(state, dt, fs, modes, e_now):
        key = (fs, modes, dt)
        if key not in solved:
            e, m, b = network(p, fs, *modes)
            solved[key] = (np.linalg.inv(e - dt * m), e, b)
        inverse, e, b = solved[key]
        return inverse @ (e @ state + dt * (b @ e_now))

    for index in range(count):
        if index:
            dt = t[index] - t[index - 1]
            if r.detector and t[index - 1] >= pulse_end and not (r.detect_low < s[OUT] < r.detect_high):
                pulse_end = t[index - 1] + r.pulse_s
            fs = bool(fs_pin[index]) or t[index - 1] < pulse_end
            drive = np.append(emf[:, index], 1.0)
            new = step(s, dt, fs, (out_mode, vs_mode), drive)
            # A node that leaves its range is held at the rail and the step is taken again.
            for _ in range(2):
                changed = False
                if out_mode == LINEAR and not (fs and r.reset_out) and not r.out_low <= new[OUT] <= r.out_high:
                    out_mode, changed = (LOW if new[OUT] < r.out_low else HIGH), True
                if vs_mode == LINEAR and not r.vs_low <= new[VS] <= r.vs_high:
                    vs_mode, changed = (LOW if new[VS] < r.vs_low else HIGH), True
                    s[VS] = vs_rails[vs_mode]
                if not changed:
                    break
                new = step(s, dt, fs, (out_mode, vs_mode), drive)
            s = new
            # A railed OUT comes back once the OTA drives it inside again, VS once OUT turns it.
            wanted = p.a0 * (s[X_R0] + s[X_R1] - s[X_F0] - s[X_F1]) / 2 + p.steering * s[VS]
            if out_mode != LINEAR and (fs and r.reset_out or r.out_low < wanted < r.out_high):
                out_mode = LINEAR
            if vs_mode == LOW and s[OUT] < 0 or vs_mode == HIGH and s[OUT] > 0:
                vs_mode = LINEAR
            fss[index] = fs
        outs[index], vss[index], linear[index] = s[OUT], s[VS], out_mode == LINEAR
    return outs, vss, fss, linear


def recovery_grid(span_s=RECOVERY_SPAN_S):
    """Times from 0, fine while the artefact and the pulses act, coarser later"""
    times, start = [0.0], 0.0
    for end, dt in RECOVERY_GRID:
        end = min(end, span_s)
        if end > start:
            times.append(start + dt * np.arange(1, int(round((end - start) / dt)) + 1))
            start = end
    return np.concatenate([np.atleast_1d(part) for part in times])


def back_after(t, out, fs, linear, since):
    """(time from `since` after which OUT stays within BACK_V of VCM, linear and with FS low; True),
    or (the span after `since`; False) where it is not back by the end, a lower bound.

    While OUT is linear and FS is low the channel is its small-signal self, so a tone's gain is back
    to its value before the step whenever OUT is."""
    back = (np.abs(out) <= BACK_V) & linear & ~fs
    if not back[-1]:
        return float(t[-1] - since), False
    outside = np.nonzero(~back)[0]
    first = t[outside[-1] + 1] if len(outside) else t[0]
    return float(max(first - since, 0.0)), True


def artefact(t, volts, at=0.0):
    """e(t) = V u(t - at), with a linear edge of ARTEFACT_EDGE_S"""
    return volts * np.clip((np.asarray(t) - at) / ARTEFACT_EDGE_S, 0.0, 1.0)


def natural_recovery_s(p):
    """A 20 mV step between the electrodes with FS low, as back_after gives it"""
    t = recovery_grid()
    emf = np.vstack((artefact(t, ARTEFACT_V), np.zeros(len(t))))
    out, _, fs, linear = transient(p, t, emf, np.zeros(len(t), dtype=bool))
    return back_after(t, out, fs, linear, 0.0)


def fast_settle_s(p):
    """A 200 mV step between the electrodes with a 1 ms FS pulse from the step, timed from FS falling,
    as back_after gives it"""
    t = recovery_grid()
    emf = np.vstack((artefact(t, SETTLE_ARTEFACT_V), np.zeros(len(t))))
    out, _, fs, linear = transient(p, t, emf, t < FS_PULSE_S)
    return back_after(t, out, fs, linear, FS_PULSE_S)


def long_record(p, seed=RECORD_SEED):
    """Neural record and drift with an artefact at STEP_AT_S and another with an FS pulse at
    FS_AT_S, through the time-domain channel; returns the record and its figures.

    Recovery is timed on the artefacts alone, so the neural signal cannot hide or fake it.
    """
    from mbf.stimulus import neural_record

    t = np.arange(int(round(RECORD_S * RATE_HZ))) / RATE_HZ
    emf = (neural_record(seed, RECORD_S)(t) + drift_input(t) + artefact(t, ARTEFACT_V, STEP_AT_S)
           + artefact(t, SETTLE_ARTEFACT_V, FS_AT_S))
    fs_pin = (t >= FS_AT_S) & (t < FS_AT_S + FS_PULSE_S)
    out, _, fs, _ = transient(p, t, np.vstack((emf, np.zeros(len(t)))), fs_pin)

    window = t >= RECORD_S - RESIDUAL_WINDOW_S
    gain, delay = measure.fit_gain_delay(t[window], emf[window], out[window], RESIDUAL_MAX_DELAY_S,
                                         RESIDUAL_TRIM_S, SPIKE_BAND_HZ)
    residual = measure.residual_pct(t[window], emf[window], out[window], gain, delay, RESIDUAL_TRIM_S,
                                    SPIKE_BAND_HZ)
    natural_s, natural_back = natural_recovery_s(p)
    settle_s, settle_back = fast_settle_s(p)
    figures = {
        "natural_ms": natural_s * 1e3,
        "natural_back": float(natural_back),
        "settle_ms": settle_s * 1e3,
        "settle_back": float(settle_back),
        "fs_record_s": float(np.sum(fs) / RATE_HZ),
        "spike_residual_pct": residual,
    }
    return t, emf, out, figures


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
