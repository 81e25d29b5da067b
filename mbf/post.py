import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from mbf import devices, measure
from mbf.devices import DeviceError
from mbf.measure import MeasurementError
from mbf.spicedata import SpiceDataError, read

TONE_HZ = 1e3
MAINS_HZ = 50.0
AOL_LOW_HZ = 10.0
NOISE_BAND_HZ = (10.0, 10e3)
NEURAL_BAND_HZ = (10.0, 5e3)
NEURAL_TRIM_S = 20e-3
NEURAL_MAX_DELAY_S = 200e-6
CHANNEL_GAIN_DB = (39.0, 41.0)
RAIL_MARGIN_V = 0.05
VDD_TOLERANCE = 0.01
INPUT_NODES = ("xdut.inpn", "xdut.innn", "xdut.inpp", "xdut.innp")
JUNCTION_N = 1.3  # emission coefficient of the input junctions
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
SATURATION_UT = 4
RECOVERY_GAIN_DB = 1.0
RECOVERY_OUT_V = 0.02
RECOVERY_BASELINE_S = 20e-3
RECOVERY_POINTS = 64
NATURAL_LIMIT_MS = 1000.0
SETTLE_LIMIT_MS = 10.0
OTA = "xdut.xota."
BIAS = "xdut.xbias."
SERVO = "xdut.xservo."
HOLD = SERVO + "xh."
VDD, VSS = "vdd", "0"

# HEADROOM RULES
# Every MOS of the bias, the OTA and the servo must fit exactly one rule, found by its nets because
# an extracted OTA renumbers its devices. A current source or gain device needs a drain-source
# voltage of 4 UT, a diode a gate-source voltage of 4 UT. An exempt role is not biased as either.
Rule = devices.Rule
SAME = devices.SAME


def _chain_node(net):
    return re.fullmatch(r"xdut\.xservo\.([rp]\d+|n)", net) is not None


def _switch_gate(net):
    return net.rsplit(".", 1)[-1] in ("fs", "rs")


HEADROOM_RULES = [
    # OTA, transconductors
    Rule("PMOS pair diode", "vgs", OTA, (OTA + "gap", OTA + "gbp"), SAME, VDD),
    Rule("PMOS pair output", "vds", OTA, (OTA + "xa", OTA + "xb"), (OTA + "gap", OTA + "gbp"), VDD),
    Rule("PMOS pair sink", "vds", OTA, (OTA + "gap", OTA + "gbp"), "xdut.vbn", VSS),
    Rule("NMOS pair diode", "vgs", OTA, (OTA + "gan", OTA + "gbn"), SAME, VSS),
    Rule("NMOS pair output", "vds", OTA, (OTA + "xa", OTA + "xb"), (OTA + "gan", OTA + "gbn"), VSS),
    Rule("NMOS pair source", "vds", OTA, (OTA + "gan", OTA + "gbn"), "xdut.vbp", VDD),
    Rule("bleed", "vds", OTA, (OTA + "xa", OTA + "xb"), "xdut.vbp", VDD),
    Rule("body-diode load", "vds", OTA, (OTA + "xa", OTA + "xb"), "xdut.vb4", VSS),
    # OTA, offset steering
    Rule("steering replica diode", "vgs", OTA, OTA + "vsp", SAME, VDD),
    Rule("steering replica sink", "vds", OTA, OTA + "vsp", "xdut.vbn", VSS),
    Rule("steering pair", "vds", OTA, (OTA + "xa", OTA + "xb"), OTA + "vsp", VDD),
    # OTA, common-mode loop
    Rule("common-mode sense", "vds", OTA, OTA + "p", (OTA + "xa", OTA + "xb"), VSS),
    Rule("common-mode reference", "vds", OTA, "xdut.cm", "xdut.r", VSS),
    Rule("common-mode mirror diode", "vgs", OTA, OTA + "p", SAME, VDD),
    Rule("common-mode mirror output", "vds", OTA, "xdut.cm", OTA + "p", VDD),
    Rule("common-mode trim", "vds", OTA, (OTA + "xa", OTA + "xb"), "xdut.cm", VSS),
    # OTA, output stage
    Rule("output NMOS", "vds", OTA, (OTA + "y", "out"), (OTA + "xa", OTA + "xb"), VSS),
    Rule("output replica diode", "vgs", OTA, OTA + "vby", SAME, VDD),
    Rule("output replica sink", "vds", OTA, OTA + "vby", "xdut.vbn", VSS),
    Rule("output PMOS", "vds", OTA, (OTA + "y", "out"), OTA + "vby", VDD),
    # BIAS
    Rule("reference diode", "vgs", BIAS, ("iref", "xdut.vbp", "xdut.vbs", "xdut.r", "xdut.vb4"), SAME),
    Rule("VBP source", "vds", BIAS, "xdut.vbp", "xdut.vbn", VSS),
    Rule("VBP mirror", "vds", BIAS, ("xdut.vbs", "xdut.r", "xdut.vb4"), "xdut.vbp", VDD),
    # SERVO
    Rule("servo tail", "vds", SERVO, SERVO + "t", "xdut.vbs", VSS),
    Rule("servo pair", "vds", SERVO, (SERVO + "d1", "xdut.vs"), ("vcm", SERVO + "n"), SERVO + "t"),
    Rule("servo load diode", "vgs", SERVO, SERVO + "d1", SAME, VDD),
    Rule("servo load output", "vds", SERVO, "xdut.vs", SERVO + "d1", VDD),
    Rule("replica feed diode", "vgs", SERVO, (SERVO + "d2", SERVO + "d3"), SAME, VDD),
    Rule("replica feed sink", "vds", SERVO, (SERVO + "d2", SERVO + "d3"), "xdut.vbs", VSS),
    Rule("replica feed", "vds", SERVO, (SERVO + "g", SERVO + "h"), (SERVO + "d3", SERVO + "d2"), VDD),
    Rule("replica return", "vds", SERVO, ("vcm", "out"), "xdut.vbs", VSS),
    # The replica copies a square of the pseudo-resistor, whose devices sit at a drain-source
    # voltage near zero, so its own gate-source voltage is a resistance setting and not a mirror.
    Rule("pseudo-resistor replica", None, SERVO, (SERVO + "g", SERVO + "h"), SAME, ("vcm", "out")),
    Rule("pseudo-resistor", None, SERVO, gate=(SERVO + "g", SERVO + "h"), source=_chain_node, body="out"),
    Rule("fast-settle switch", None, SERVO, gate=_switch_gate),
    # The hold cell's limiters carry current only while the reset is high, so they are not biased
    # while the channel records. Its switches are fast-settle switches on the reset RS.
    Rule("hold limiter", None, HOLD, gate="xdut.vbs"),
]
HEADROOM_BLOCKS = (BIAS, OTA, SERVO)
MIRROR_DIODE = (OTA, OTA + "y", OTA + "vby", VDD)
# Diode and output of each PMOS input pair
PMOS_MIRRORS = {"a": ((OTA, OTA + "gap", OTA + "gap", VDD), (OTA, OTA + "xa", OTA + "gap", VDD)),
                "b": ((OTA, OTA + "gbp", OTA + "gbp", VDD), (OTA, OTA + "xb", OTA + "gbp", VDD))}
OUTPUT_STAGE = {"imn5_na": (OTA, OTA + "y", OTA + "xa", VSS), "imn6_na": (OTA, "out", OTA + "xb", VSS)}
# Blocks of the supply split by instance path. The bench's reference feeds IREF from VDD, so the
# current into IREF is supply current of the bias.
SUPPLY_NODES = ("vdd", "iref")
BLOCKS = {
    "bias": ("xdut.xbias.",),
    "vcm": ("xdut.xvcm.",),
    "ota": (OTA,),
    "servo": ("xdut.xservo.",),
    "feedback": ("xdut.xfnn.", "xdut.xfnp.", "xdut.xfpn.", "xdut.xfpp."),
    "settle": ("xdut.xset.",),
}
SPLIT_TOLERANCE = 1e-3  # of the supply power


class PostError(Exception):
    pass


def _ratio(numerator, denominator, what):
    denominator = np.asarray(denominator)
    if np.any(denominator == 0):
        raise PostError(f"{what} is zero at some point, ratio undefined")
    return np.asarray(numerator) / denominator


def _single(data, name):
    values = data.real(name)
    if len(values) != 1:
        raise PostError(f"{data.path}: '{name}' has {len(values)} rows, one is expected")
    return float(values[0])


def _check_vdd(measured, expected, where):
    if expected is not None and abs(measured - expected) > VDD_TOLERANCE * expected:
        raise PostError(f"{where} supply is {measured:g} V but SIGNOFF_VDD is {expected:g} V")


def _tone_gain_db(path):
    data = read(path, ["vout", "vcm", "vemf"])
    time = data.expect_scale("time")
    vout, vcm, vemf = data.real("vout"), data.real("vcm"), data.real("vemf")
    out = measure.fourier_amplitude(time, vout - vcm, TONE_HZ)
    emf = measure.fourier_amplitude(time, vemf, TONE_HZ)
    if out == 0 or emf == 0:
        raise PostError(f"{path}: no {TONE_HZ:g} Hz tone at the input or the output")
    return 20 * math.log10(out / emf), measure.average(time, vout), measure.average(time, vout - vcm)


# BENCHES

def gain(folder, vdd):
    midband_db, out_dc_v, offset = _tone_gain_db(folder / "gain.dat")
    return [("midband_db", midband_db), ("out_dc_v", out_dc_v), ("out_offset_mv", abs(offset) * 1e3)]


def startup(folder, vdd):
    gain_db, _, _ = _tone_gain_db(folder / "startup.dat")
    return [("gain_db", gain_db)]


def ac(folder, vdd):
    data = read(folder / "ac.dat", ["vout", "vemf"])
    frequency = data.expect_scale("frequency")
    response = _ratio(data["vout"], data["vemf"], "vemf")
    flow, fhigh, peak = measure.band_edges(frequency, response)
    return [("fhigh_hz", fhigh), ("flow_hz", flow), ("peak_db", 20 * math.log10(peak))]


def cmrr(folder, vdd):
    data = read(folder / "cmrr.dat", ["vdm", "vcmo"])
    frequency = data.expect_scale("frequency")
    op = read(folder / "op.dat", ["vout_dc", "vdd"])
    vout_dc, supply = _single(op, "vout_dc"), _single(op, "vdd")
    _check_vdd(supply, vdd, "op.dat")

    differential = measure.magnitude_at(frequency, data["vdm"], MAINS_HZ)
    common = measure.magnitude_at(frequency, data["vcmo"], MAINS_HZ)
    dm_gain_db = 20 * math.log10(differential)

    # A channel that does not work has no CMRR
    if vout_dc < RAIL_MARGIN_V or vout_dc > supply - RAIL_MARGIN_V:
        raise PostError(f"channel not working: vout_dc {vout_dc:g} V is within "
                        f"{RAIL_MARGIN_V * 1e3:g} mV of a rail (vdd {supply:g} V), no CMRR")
    low, high = CHANNEL_GAIN_DB
    if not low <= dm_gain_db <= high:
        raise PostError(f"channel not working: differential gain at {MAINS_HZ:g} Hz is "
                        f"{dm_gain_db:.2f} dB, outside {low:g} to {high:g} dB, no CMRR")

    return [("cmrr_db", float(measure.cmrr_db(differential, common))), ("dm_gain_db", dm_gain_db)]


def cin(folder, vdd):
    nodes = ("c_inpn", "c_inpp", "c_innn", "c_innp")
    data = read(folder / "cin.dat", list(nodes) + ["cin"])
    values = {name: _single(data, name) for name in nodes + ("cin",)}
    negative = [f"{name} = {value:g} F" for name, value in values.items() if value <= 0]
    if negative:
        raise PostError(f"cin.dat: capacitances must be positive, got {', '.join(negative)}")
    largest, reference = max(values[name] for name in nodes), values["cin"]
    return [("cin_share_pct", 100 * largest / reference), ("cnode_pf", largest * 1e12)]


def junction_currents(found, nodes=INPUT_NODES, within=OTA, temp=None):
    """Net current plus 2nUT times conductance of the source and drain junctions on each node."""
    # The model bench calls this without a temperature, so it falls back to the run's own.
    temp = _from_environment(temp, "SIGNOFF_TEMP")
    if temp is None:
        raise PostError("no temperature for the junction currents: SIGNOFF_TEMP is not set and --temp is not given")
    two_n_ut = 2 * JUNCTION_N * BOLTZMANN_OVER_Q * (temp + 273.15)
    currents = []
    for node in nodes:
        selected = devices.select(found, body=node, within=within)
        if not selected:
            raise PostError(f"no device of {within} has its body on {node}")
        net = sum(abs(devices.total([device], kind)) for device in selected for kind in ("ibs", "ibd"))
        conductance = devices.total(selected, "gbs") + devices.total(selected, "gbd")
        currents.append(net + two_n_ut * conductance)
    return currents


def noise(folder, vdd, temp=None):
    data = read(folder / "noise.dat", ["inoise"])
    frequency = data.expect_scale("frequency")
    found = devices.load(folder / "listing.txt", folder / "show.txt")
    cin = _single(read(folder / "shot.dat", ["cin"]), "cin")
    currents = junction_currents(found, temp=temp)

    f_lo, f_hi = NOISE_BAND_HZ
    ota = measure.integrate_noise(frequency, data.real("inoise"), f_lo, f_hi)
    added = measure.shot_noise_vrms(currents, cin, f_lo, f_hi)
    total = math.hypot(ota, added)
    return [("vin_uvrms", total * 1e6), ("vin_ota_uvrms", ota * 1e6), ("vin_shot_uvrms", added * 1e6)]


def _middlebrook(folder, voltage_file, current_file):
    voltage = read(folder / voltage_file, ["va", "vb"])
    current = read(folder / current_file, ["ia", "ib"])
    frequency = voltage.expect_scale("frequency")
    other = current.expect_scale("frequency")
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=1e-6, atol=0):
        raise PostError(f"{voltage_file} and {current_file} have different frequency points")

    tv = -_ratio(voltage.complex("vb"), voltage.complex("va"), f"{voltage_file} va")
    ti = -_ratio(current.complex("ib"), current.complex("ia"), f"{current_file} ia")
    # Where abs(T) falls through 1 more than once, the highest crossing is taken.
    return measure.crossover_and_margin(frequency, measure.loop_gain_middlebrook(tv, ti))


def loop(folder, vdd):
    fc, pm = _middlebrook(folder, "loop_v.dat", "loop_i.dat")
    servo_fc, servo_pm = _middlebrook(folder, "servo_v.dat", "servo_i.dat")
    cm_fc, cm_pm = _middlebrook(folder, "cm_v.dat", "cm_i.dat")
    return [("pm_deg", pm), ("fc_hz", fc), ("servo_pm_deg", servo_pm), ("servo_fc_hz", servo_fc),
            ("cm_pm_deg", cm_pm), ("cm_fc_hz", cm_fc)]


def found_by_nets(found, role, what):
    within, drain, gate, source = role
    selected = devices.select(found, drain=drain, gate=gate, source=source, within=within)
    if not selected:
        raise PostError(f"no device of {within} has drain {drain}, gate {gate} and source {source} ({what})")
    return selected


def _block_of(path):
    for block, prefixes in BLOCKS.items():
        if path.startswith(prefixes):
            return block
    return None


def supply_split(folder, supply_v):
    """Supply power of each block in watts at the last time point."""
    listing = folder / "listing.txt"
    paths = [devices.element_path(name) for name in devices.read_elements(listing)]
    for prefixes in BLOCKS.values():
        for prefix in prefixes:
            if not any(path.startswith(prefix) for path in paths):
                raise PostError(f"no element under {prefix} in the listing")

    found = devices.supply_currents(listing, [folder / "supply_m.txt", folder / "supply_r.txt"],
                                    SUPPLY_NODES, within="xdut.")
    currents = dict.fromkeys(BLOCKS, 0.0)
    for name, current in found.items():
        block = _block_of(devices.element_path(name))
        if block is None:
            raise PostError(f"{name} draws supply current and is in no block")
        currents[block] += current
    return {block: current * supply_v for block, current in currents.items()}


def power(folder, vdd):
    data = read(folder / "power.dat", ["ivdd", "vdd"])
    time = data.expect_scale("time")
    supply = data.real("vdd")
    _check_vdd(measure.average(time, supply), vdd, "power.dat")

    # ngspice reports the source current as negative when the circuit draws it. The output-stage
    # currents are those of the last time point, summed over the fingers.
    supply_w = measure.average(time, -data.real("ivdd") * supply)
    found = devices.load(folder / "listing.txt", folder / "show.txt")
    figures = [("supply_uw", supply_w * 1e6)]
    for name, role in OUTPUT_STAGE.items():
        figures.append((name, devices.total(found_by_nets(found, role, name), "id") * 1e9))

    # SUPPLY SPLIT
    split = supply_split(folder, supply[-1])
    difference = sum(split.values()) - supply_w
    if abs(difference) > SPLIT_TOLERANCE * abs(supply_w):
        raise PostError(f"the blocks draw {sum(split.values()) * 1e9:.6g} nW in all against "
                        f"{supply_w * 1e9:.6g} nW from the supply, beyond {SPLIT_TOLERANCE:.1%}")
    figures += [(f"power_{block}_nw", watts * 1e9) for block, watts in split.items()]
    return figures


def _saturation(temp):
    return SATURATION_UT * BOLTZMANN_OVER_Q * (temp + 273.15)


def headroom_margins(found, temp):
    """[(margin in V, device, rule, voltage in V)] of every checked device, smallest first."""
    saturation = _saturation(temp)
    margins = []
    for device, rule in devices.classify(found, HEADROOM_RULES, HEADROOM_BLOCKS):
        if rule.check is None:
            continue
        voltage = abs(devices.total([device], rule.check))
        margins.append((voltage - saturation, device, rule, voltage))
    if not margins:
        raise PostError("no device is checked for headroom")
    return sorted(margins, key=lambda margin: margin[0])


def mirror_ratio(found, diode, output, what):
    diode_current = abs(devices.total(found_by_nets(found, diode, what + " diode"), "id"))
    output_current = abs(devices.total(found_by_nets(found, output, what + " output"), "id"))
    return float(_ratio(output_current, diode_current, what + " diode current"))


def headroom(folder, vdd, temp):
    if temp is None:
        raise PostError("no temperature: SIGNOFF_TEMP is not set and --temp is not given")
    data = read(folder / "headroom.dat", ["vdd", "vs_dc", "vcm_dc"])
    _check_vdd(_single(data, "vdd"), vdd, "headroom.dat")
    found = devices.load(folder / "listing.txt", folder / "show.txt")

    margins = headroom_margins(found, temp)
    worst, device, rule, voltage = margins[0]
    figures = [("headroom_mv", worst * 1e3)]
    for block, prefix in (("bias", BIAS), ("ota", OTA), ("servo", SERVO)):
        figures.append((f"headroom_{block}_mv",
                        min(margin for margin, device, _, _ in margins if device.path.startswith(prefix)) * 1e3))
    for check in ("vds", "vgs"):
        figures.append((f"{check}_min_mv", min(voltage for _, _, rule, voltage in margins if rule.check == check) * 1e3))

    mirror = min(abs(devices.total([device], "vds")) for device in found_by_nets(found, MIRROR_DIODE, "mp7"))
    figures.append(("mirror_headroom_mv", (mirror - _saturation(temp)) * 1e3))

    ratios = {side: mirror_ratio(found, *pair, f"PMOS pair {side}") for side, pair in PMOS_MIRRORS.items()}
    figures += [(f"pmos_mirror_ratio_{side}", ratio) for side, ratio in ratios.items()]
    figures.append(("pmos_mirror_ratio", max(ratios.values(), key=lambda ratio: abs(math.log(ratio)))))

    steering = _single(data, "vs_dc") - _single(data, "vcm_dc")
    figures.append(("vs_offset_mv", abs(steering) * 1e3))

    # The figures carry numbers only, so the worst device is named in the post's log
    print(f"worst device {device.path} ({rule.role}), {rule.check} {voltage * 1e3:.1f} mV, "
          f"margin {worst * 1e3:.1f} mV", file=sys.stderr)
    return figures


def aol(folder, vdd):
    data = read(folder / "aol.dat", ["vout", "vin"])
    frequency = data.expect_scale("frequency")
    response = _ratio(data["vout"], data["vin"], "vin")
    gain_db = 20 * math.log10(measure.magnitude_at(frequency, response, AOL_LOW_HZ))
    gbw, _ = measure.falling_crossing(frequency, response)
    return [("gain_db", gain_db), ("gbw_hz", gbw)]


def neural(folder, vdd):
    data = read(folder / "neural.dat", ["vout", "vcm", "vemf"])
    time = data.expect_scale("time")
    out = data.real("vout") - data.real("vcm")
    emf = data.real("vemf")

    # Both fit functions band-pass their inputs themselves
    gain_fit, delay = measure.fit_gain_delay(time, emf, out, NEURAL_MAX_DELAY_S, NEURAL_TRIM_S, NEURAL_BAND_HZ)
    if gain_fit == 0:
        raise PostError("fitted gain is zero")
    residual = measure.residual_pct(time, emf, out, gain_fit, delay, NEURAL_TRIM_S, NEURAL_BAND_HZ)
    return [("residual_pct", residual), ("gain_fit_db", 20 * math.log10(abs(gain_fit))),
            ("delay_us", delay * 1e6)]


# RECOVERY

def _tone_window(time, out, emf, start):
    """Tone gain in dB and mean of out over one tone period from start."""
    period = 1 / TONE_HZ
    grid = start + period * np.arange(RECOVERY_POINTS + 1) / RECOVERY_POINTS
    phase = 2 * math.pi * TONE_HZ * grid
    values = np.interp(grid, time, out)
    tone = np.interp(grid, time, emf)
    out_amplitude = abs(np.trapezoid(values * np.exp(-1j * phase), grid)) * 2 / period
    emf_amplitude = abs(np.trapezoid(tone * np.exp(-1j * phase), grid)) * 2 / period
    if emf_amplitude == 0:
        raise PostError(f"no {TONE_HZ:g} Hz tone at the input at {start:g} s")
    gain_db = 20 * math.log10(out_amplitude / emf_amplitude) if out_amplitude > 0 else -math.inf
    return gain_db, float(np.trapezoid(values, grid) / period)


def _edge(time, signal, rising, what):
    """First time at which signal crosses half its range in the given direction."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 0:
        raise PostError(f"{what} never moves")
    above = signal > (low + high) / 2
    changes = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if len(changes) == 0:
        raise PostError(f"{what} has no {'rising' if rising else 'falling'} edge")
    return float(time[changes[0] + 1])


def recovery_time(time, out, emf, step, reference, limit):
    """Time from reference after which every tone period keeps the gain and the mean of out.

    The gain is held within RECOVERY_GAIN_DB of its value in the periods before step, and the
    mean within RECOVERY_OUT_V of zero. A record that never gets back gives its span after
    reference, a lower bound, and only where that span already exceeds the limit.
    """
    time = np.asarray(time, dtype=float)
    period = 1 / TONE_HZ
    if step - RECOVERY_BASELINE_S < time[0] or reference < step:
        raise PostError("the record holds no settled periods before the step")
    # The period just before the step is left out, its last point already holds the step
    count = int(math.floor((step - time[0] - RECOVERY_BASELINE_S) / period)) - 1
    before = [_tone_window(time, out, emf, step - (index + 2) * period)[0] for index in range(count)]
    if not before:
        raise PostError("the record holds no whole tone period before the step")
    baseline = float(np.mean(before))

    periods = int(math.floor((time[-1] - reference) / period + 1e-9))
    if periods < 2:
        raise PostError("the record ends within two tone periods of the reference")
    back = 0
    for index in range(periods):
        gain_db, mean = _tone_window(time, out, emf, reference + index * period)
        if abs(gain_db - baseline) > RECOVERY_GAIN_DB or abs(mean) > RECOVERY_OUT_V:
            back = index + 1
    if back < periods:
        return back * period * 1e3, baseline
    span = periods * period * 1e3
    if span <= limit:
        raise PostError(f"not back within the record, whose {span:g} ms after the reference "
                        f"do not exceed the {limit:g} ms limit")
    return span, baseline


def _recovery_case(path):
    data = read(path, ["vout", "vcm", "vemf", "vstep", "vfs", "vs"])
    time = data.expect_scale("time")
    measure.uniform_step(time)
    return (time, data.real("vout") - data.real("vcm"), data.real("vemf"), data.real("vstep"),
            data.real("vfs"), data.real("vs") - data.real("vcm"))


def recovery(folder, vdd):
    time, out, emf, step, fs, servo = _recovery_case(folder / "recovery_natural.dat")
    if vdd is not None and np.max(fs) > 0.1 * vdd:
        raise PostError("recovery_natural.dat: FS rises in the run without the control")
    start = _edge(time, step, True, "recovery_natural.dat step")
    natural, _ = recovery_time(time, out, emf, start, start, NATURAL_LIMIT_MS)
    natural_servo = float(np.max(np.abs(servo[time >= start])))

    time, out, emf, step, fs, servo = _recovery_case(folder / "recovery_settle.dat")
    start = _edge(time, step, True, "recovery_settle.dat step")
    fall = _edge(time, fs, False, "recovery_settle.dat FS")
    if fall <= start:
        raise PostError("recovery_settle.dat: FS falls before the step")
    settle, _ = recovery_time(time, out, emf, start, fall, SETTLE_LIMIT_MS)
    settle_servo = float(np.max(np.abs(servo[time >= start])))
    return [("natural_ms", natural), ("settle_ms", settle), ("natural_vs_mv", natural_servo * 1e3),
            ("settle_vs_mv", settle_servo * 1e3)]


BENCHES = {
    "gain": gain,
    "ac": ac,
    "cmrr": cmrr,
    "noise": noise,
    "loop": loop,
    "power": power,
    "aol": aol,
    "neural": neural,
    "startup": startup,
    "cin": cin,
    "headroom": headroom,
    "recovery": recovery,
}


# ENTRY

def _number(value):
    return repr(float(f"{value:.6g}"))


def _from_environment(given, name):
    if given is not None or not os.environ.get(name):
        return given
    try:
        return float(os.environ[name])
    except ValueError:
        raise PostError(f"{name} '{os.environ[name]}' is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.post", description="Print the figures of one bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts to check the decks against (default: $SIGNOFF_VDD)")
    parser.add_argument("--temp", type=float, help="temperature in C for the headroom and noise benches (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)

    def fail(message):
        print(f"mbf.post {args.bench}: {message}", file=sys.stderr)
        return 1

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return fail("no run folder: SIGNOFF_DIR is not set and --dir is not given")
    folder = Path(folder)
    if not folder.is_dir():
        return fail(f"run folder {folder} does not exist")

    try:
        vdd = _from_environment(args.vdd, "SIGNOFF_VDD")
        temp = _from_environment(args.temp, "SIGNOFF_TEMP")
    except PostError as error:
        return fail(str(error))
    if vdd is not None and not (math.isfinite(vdd) and vdd > 0):
        return fail(f"supply {vdd} V is not a positive number")

    extra = {"temp": temp} if args.bench in ("headroom", "noise") else {}

    try:
        figures = BENCHES[args.bench](folder, vdd, **extra)
    except (SpiceDataError, MeasurementError, PostError, DeviceError) as error:
        return fail(str(error))

    # All figures are checked before any is printed
    for name, value in figures:
        if not math.isfinite(value):
            return fail(f"{name} is not a finite number ({value})")
    for name, value in figures:
        print(f"{name} = {_number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
