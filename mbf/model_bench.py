import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mbf import devices, measure, model, post
from mbf.devices import DeviceError
from mbf.measure import MeasurementError
from mbf.post import MAINS_HZ, PostError, junction_currents
from mbf import spicedata
from mbf.spicedata import SpiceDataError, read

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ("benches/model/feedback.spice", "benches/cin.spice", "benches/model/ota.spice",
               "benches/model/servo.spice", "benches/model/recovery.spice", "benches/settle.spice")
CHANNEL_DECK = "benches/ac.spice"
RECOVERY_DECK = "benches/recovery.spice"
CELLS = ("mbf_bias", "mbf_vcm", "mbf_feedback", "mbf_ota", "mbf_servo", "mbf_hold", "mbf_settle")
OTA_NODES = ("inpn", "innn", "inpp", "innp")
NGSPICE_TIMEOUT_S = 900


class BenchError(Exception):
    pass


# DECKS

def compose(deck, header, netlist, root=ROOT):
    """The deck with the run's header and netlist in place of the cells' own files."""
    lines = Path(root, deck).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = Path(match.group(1))
            if path.parent.name == "circuit" and path.stem in CELLS:
                continue
            line = f".include {Path(root, path)}"
        out.append(line)
    return "\n".join(out) + "\n"


def run_spice(text, where):
    """Run one composed deck as where/run.sp and return where."""
    where = Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{where}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (where / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {where / 'run.log'}")
    for line in log.splitlines():
        if re.search(r"\berror\b|singular|timestep too small|no convergence", line, re.IGNORECASE):
            raise BenchError(f"{where / 'run.log'}: {line.strip()}")
    return where


def run_deck(deck, folder, header, netlist):
    return run_spice(compose(deck, header, netlist), Path(folder, Path(deck).stem))


# PARAMETERS

AOL_LOW_HZ = 10.0
STEERING_HZ = 0.1
SERVO_HZ = 1.0
POLE_ITERATIONS = 20
SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2), 1.0)


def electrode(path=ROOT / "benches/electrode.spice"):
    """RS, CDL and RCT of the testbench electrode, as its deck gives them."""
    values, inside = {}, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "electrode"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and len(words) == 4 and words[0].upper() in ("RS", "CDL", "RCT"):
            values[words[0].lower()] = spice_number(words[3])
    if set(values) != {"rs", "cdl", "rct"}:
        raise BenchError(f"{path}: electrode needs RS, CDL and RCT, found {sorted(values)}")
    return values


def _at(f, h, frequency):
    """h at frequency, interpolated linearly against log frequency in real and imaginary parts."""
    if not f[0] <= frequency <= f[-1]:
        raise BenchError(f"{frequency:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    x = np.log10(f)
    return complex(np.interp(math.log10(frequency), x, h.real), np.interp(math.log10(frequency), x, h.imag))


def ota_poles(f, a, beta):
    """(A0, f1, f2) of -A0 / ((1 + s/w1)(1 + s/w2)) through abs(A) at 10 Hz, at -3 dB and at abs(beta A) = 1"""
    a0 = abs(_at(f, a, AOL_LOW_HZ))
    f3db, _ = measure.falling_crossing(f, a / (a0 / math.sqrt(2)))
    fc, _ = measure.falling_crossing(f, beta * a)
    excess = a0 / abs(_at(f, a, fc))

    # Each pole is solved with the other held
    f2 = math.inf
    for _ in range(POLE_ITERATIONS):
        share = 2 / (1 + (f3db / f2) ** 2) - 1
        left = (excess / math.hypot(1, fc * math.sqrt(share) / f3db)) ** 2 - 1 if share > 0 else 0
        if left <= 0:
            raise BenchError(f"OTA gain {20 * math.log10(a0 / excess):.1f} dB at {fc:g} Hz leaves nothing for "
                             "a second pole")
        f1, f2 = f3db / math.sqrt(share), fc / math.sqrt(left)
    return a0, f1, f2


def node_conductance(found, node):
    """Junction conductance of the OTA devices whose body is the node"""
    selected = devices.select(found, body=node, within="xota.")
    if not selected:
        raise BenchError(f"no OTA device has its body on {node}")
    return devices.total(selected, "gbs") + devices.total(selected, "gbd")


SWITCH_OFFSET_V = 10e-3
SWITCH_READ_S = 1.0e-3


def servo_tau(path):
    """tau of VS/OUT = -1/(s tau), read at SERVO_HZ"""
    servo = read(path, ["vout", "vsteer"])
    f = servo.expect_scale("frequency")
    return 1 / (2 * math.pi * SERVO_HZ * abs(_at(f, servo.complex("vsteer") / servo.complex("vout"), SERVO_HZ)))


HELD_SHARE = 0.1


def printed(path, names):
    """{name: value} of the deck's echoed `name = value` lines; every name must be there once."""
    try:
        return spicedata.printed(path, names)
    except SpiceDataError as error:
        raise BenchError(str(error)) from None


def recovery(folders):
    """Rails, reset switches, the servo with FS high and the detector, from the recovery, servo and
    detector decks"""
    rails = {}
    for side in ("low", "high"):
        data = read(folders["recovery"] / f"rails_{side}.dat", ["out_v", "vs_v"])
        rails[side] = (float(data.real("out_v")[0]), float(data.real("vs_v")[0]))

    switch = read(folders["recovery"] / "switch.dat", ["in", "ip", "vfs"])
    time = switch.expect_scale("time")
    if time[-1] < SWITCH_READ_S:
        raise BenchError(f"switch.dat ends at {time[-1]:g} s, before {SWITCH_READ_S:g} s")
    gswitch = [float(np.interp(SWITCH_READ_S, time, switch.real(name))) / SWITCH_OFFSET_V for name in ("in", "ip")]

    # The detector testbench drives OUT from VSS through 10 MOhm, about twice the current that the
    # OTA drives into the output switch in the channel, so OUT held within HELD_SHARE of the way
    # from VCM to VSS during the pulse shows the switch.
    detector = printed(folders["settle"] / "run.log", ["low_mv", "high_mv", "pulse_ms", "out_held_mv", "vcm_mv"])
    return model.Recovery(gswitch=gswitch, out_low=rails["low"][0], out_high=rails["high"][0],
                          vs_low=rails["low"][1], vs_high=rails["high"][1],
                          tau_hold=servo_tau(folders["servo"] / "servo_fs.dat"),
                          reset_out=abs(detector["out_held_mv"]) < HELD_SHARE * detector["vcm_mv"], detector=True,
                          detect_low=(detector["low_mv"] - detector["vcm_mv"]) * 1e-3,
                          detect_high=(detector["high_mv"] - detector["vcm_mv"]) * 1e-3,
                          pulse_s=detector["pulse_ms"] * 1e-3).check()


def parameters(folders, temp):
    fb = read(folders["feedback"] / "feedback.dat", ["cin", "cf", "gpr"])
    cin, cf, gpr = (float(fb.real(name)[0]) for name in ("cin", "cf", "gpr"))

    nodes = read(folders["cin"] / "cin.dat", ["c_inpn", "c_inpp", "c_innn", "c_innp"])
    cnode = [float(nodes["c_innn"][0]), float(nodes["c_innp"][0])]
    cnode_reference = [float(nodes["c_inpn"][0]), float(nodes["c_inpp"][0])]

    ota = folders["ota"]
    differential = read(ota / "differential.dat", ["vout", "vid"])
    f = differential.expect_scale("frequency")
    a = differential.complex("vout") / differential.complex("vid")
    found = devices.load(ota / "listing.txt", ota / "show.txt")
    conductance = {node: node_conductance(found, node) for node in OTA_NODES}
    beta = cf / (cin + cf + sum(cnode) / 2)
    a0, f1, f2 = ota_poles(f, a, beta)

    common = read(ota / "common.dat", ["vout", "vic"])
    acm = abs(_at(f, common.complex("vout") / common.complex("vic"), MAINS_HZ))
    steering = read(ota / "steering.dat", ["vout", "vsteer"])
    steer = _at(f, steering.complex("vout") / steering.complex("vsteer"), STEERING_HZ)

    noise = read(ota / "noise.dat", ["onoise"])
    noise_hz = noise.expect_scale("frequency")
    gain = np.array([abs(_at(f, a, value)) for value in noise_hz])
    noise_v = noise.real("onoise") / gain
    junction = sum(junction_currents(found, nodes=OTA_NODES, within="xota."))

    tau = servo_tau(folders["servo"] / "servo.dat")

    return model.Parameters(cin=cin, cf=cf, gpr=gpr, cnode=cnode, cnode_reference=cnode_reference,
                            gnode=[conductance["innn"], conductance["innp"]],
                            gnode_reference=[conductance["inpn"], conductance["inpp"]], a0=a0, f1=f1, f2=f2,
                            acm=acm, steering=steer.real, tau=tau, temp=temp, junction_a=junction,
                            noise_hz=[float(x) for x in noise_hz], noise_v=[float(x) for x in noise_v],
                            recovery=recovery(folders), **electrode()).check()


# TRANSISTORS

def transistors(folder):
    """(gain at 1 kHz in dB, flow, fhigh) of the channel's own ac run"""
    data = read(folder / "ac.dat", ["vout", "vemf"])
    frequency = data.expect_scale("frequency")
    response = data.complex("vout") / data.complex("vemf")
    flow, fhigh, _ = measure.band_edges(frequency, response)
    gain_db = 20 * math.log10(measure.magnitude_at(frequency, response, model.TONE_HZ))
    return gain_db, flow, fhigh


# ENTRY

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.model_bench",
                                     description="Model parameters from block benches, the model against the channel.")
    parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temp = float(environment("SIGNOFF_TEMP"))
        vdd = float(environment("SIGNOFF_VDD"))

        folders = {Path(deck).stem: run_deck(deck, folder, header, netlist) for deck in BLOCK_DECKS}
        p = parameters(folders, temp)
        model.save(p, folder / "parameters.json")
        figures = model.figures(p)
        t, emf, out, record = model.long_record(p)
        model.write_record(folder / "record.dat", t, emf, out)

        gain_db, flow, fhigh = transistors(run_deck(CHANNEL_DECK, folder, header, netlist))
        recovered = dict(post.recovery(run_deck(RECOVERY_DECK, folder, header, netlist), vdd))
    except (BenchError, model.ModelError, MeasurementError, SpiceDataError, DeviceError, PostError,
            ValueError) as error:
        print(f"mbf.model_bench: {error}", file=sys.stderr)
        return 1

    values = [
        ("fhigh_error_pct", 100 * abs(figures["fhigh_hz"] - fhigh) / fhigh),
        ("model_fhigh_hz", figures["fhigh_hz"]),
        ("fhigh_hz", fhigh),
        ("model_gain_db", figures["gain_db"]),
        ("gain_db", gain_db),
        ("model_flow_hz", figures["flow_hz"]),
        ("flow_hz", flow),
        ("model_cmrr_db", figures["cmrr_db"]),
        ("model_noise_uvrms", figures["noise_uvrms"]),
        ("model_natural_ms", record["natural_ms"]),
        ("model_natural_back", record["natural_back"]),
        ("natural_ms", recovered["natural_ms"]),
        ("model_settle_ms", record["settle_ms"]),
        ("model_settle_back", record["settle_back"]),
        ("settle_ms", recovered["settle_ms"]),
        ("spike_residual_pct", record["spike_residual_pct"]),
    ]
    for name, value in values:
        if not math.isfinite(value):
            print(f"mbf.model_bench: {name} is not a finite number ({value})", file=sys.stderr)
            return 1
    for name, value in values:
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
