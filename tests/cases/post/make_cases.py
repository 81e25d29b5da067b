import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from mbf.stimulus import neural_record  # noqa: E402
from tests.device_tables import write_device_tables, write_supply_tables  # noqa: E402

VCM = 0.25
VDD = 0.5
TWO_N_UT_27C = 2 * 1.3 * 8.617333262e-5 * 300.15  # V, input junctions at 27 C


def write(path, scale_name, scale, vectors):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def junction(path, body, ibs, ibd, gbs, gbd):
    return path, path + ".d", path + ".g", "0", body, {"ibs": ibs, "ibd": ibd, "gbs": gbs, "gbd": gbd}


def first_order(f, high_pass_hz, low_pass_hz):
    s = 2j * np.pi * f
    return (s / (2 * np.pi * high_pass_hz)) / (1 + s / (2 * np.pi * high_pass_hz)) / (1 + s / (2 * np.pi * low_pass_hz))


def two_pole(f, gain, pole1_hz, pole2_hz):
    s = 2j * np.pi * f
    return gain / ((1 + s / (2 * np.pi * pole1_hz)) * (1 + s / (2 * np.pi * pole2_hz)))


def tone_case(path, start, stop, step, gain):
    t = start + np.arange(int(round((stop - start) / step)) + 1) * step
    vemf = 0.5e-3 * np.sin(2 * np.pi * 1e3 * t + 0.3)
    vout = VCM + 0.012 + gain * vemf + 1e-3 * np.sin(2 * np.pi * 3e3 * t)
    write(path, "time", t, [("vout", vout), ("vcm", np.full_like(t, VCM)), ("vemf", vemf)])


def middlebrook_case(folder, prefix, f, loop_gain):
    # Zs/Zl of a resistor looking into a capacitor, so the split is frequency dependent
    ratio = 2j * np.pi * f * 1e-4
    tv = loop_gain * (1 + ratio) + ratio
    ti = loop_gain * (1 + 1 / ratio) + 1 / ratio
    va = 0.5 * np.exp(0.3j) * np.ones_like(f)
    ia = 1e-6 * np.exp(-0.7j) * np.ones_like(f)
    write(folder / f"{prefix}_v.dat", "frequency", f, [("va", va), ("vb", -tv * va)])
    write(folder / f"{prefix}_i.dat", "frequency", f, [("ia", ia), ("ib", -ti * ia)])


def cmrr_case(folder, dm_gain, vout_dc):
    f = np.logspace(0, 4, 41)
    vdm = dm_gain * np.exp(-0.01j * f / 50) * np.ones_like(f)
    vcmo = 2e-5j * f
    write(folder / "cmrr.dat", "frequency", f, [("vdm", vdm), ("vcmo", vcmo)])
    write(folder / "op.dat", "vdd", [VDD],
          [("vout_dc", [vout_dc]), ("vdd", [VDD])])


def power_case(folder, ota_id=9070.9e-9, stray=False):
    """MN5 in two fingers, 2015 nA, and MN6, 310.5 nA. The blocks draw 295, 80, 9119.9, 2.1, 0 and 3 nA
    from VDD and IREF (bias, vcm, ota, servo, feedback, settle), 9.5 uA in all."""
    supplied = [
        # bias: a diode on IREF and a PMOS source that loses 2 nA to its drain junction
        ("xdut.xbias.x1", "iref", "iref", "0", "0", "nmos", {"id": 100e-9, "ibd": 0.0, "ibs": 0.0, "vds": 0.3}),
        ("xdut.xbias.x2", "xdut.vbp", "xdut.vbp", "vdd", "vdd", "pmos",
         {"id": 197e-9, "ibd": 2e-9, "ibs": 0.0, "vds": 0.3}),
        # ota: a PMOS source and a PMOS whose drain on VDD acts as its source
        ("xdut.xota.x7", "xdut.xota.y", "xdut.xota.vby", "vdd", "vdd", "pmos",
         {"id": ota_id, "ibd": 1e-9, "ibs": 0.0, "vds": 0.25}),
        ("xdut.xota.x8", "vdd", "xdut.xota.g", "xdut.xota.n", "xdut.xota.n", "pmos",
         {"id": 50e-9, "ibd": 0.0, "ibs": 0.0, "vds": -0.1}),
        # servo: an NMOS drain on VDD with 0.1 nA of junction leakage
        ("xdut.xservo.x9", "vdd", "xdut.vbs", "xdut.xservo.t", "0", "nmos",
         {"id": 2e-9, "ibd": -0.1e-9, "ibs": 0.0, "vds": 0.4}),
        # settle: a detector bias on VBP
        ("xdut.xset.x1", "xdut.xset.gl", "xdut.vbp", "vdd", "xdut.vbp", "pmos",
         {"id": 3e-9, "ibd": 0.0, "ibs": 0.0, "vds": 0.3}),
    ]
    rows = [
        ("xdut.xota.x3", "xdut.xota.y", "xdut.xota.xa", "0", "xdut.xota.xa", {"id": 1e-6}),
        ("xdut.xota.x4", "xdut.xota.y", "xdut.xota.xa", "0", "xdut.xota.xa", {"id": 1.015e-6}),
        ("xdut.xota.x5", "out", "xdut.xota.xb", "0", "xdut.xota.xb", {"id": 310.5e-9}),
        ("xdut.xota.x6", "xdut.xota.y", "xdut.xota.xb", "0", "0", {"id": 7e-6}),
    ]
    rows += [(path, drain, gate, source, body, {"id": values["id"]})
             for path, drain, gate, source, body, _, values in supplied]
    rows += [(f"xdut.{network}.xmr1", f"xdut.{network}.x", "xdut.mid", "xdut.mid", "xdut.mid", {"id": 0.0})
             for network in ("xfnn", "xfnp", "xfpn", "xfpp")]
    if stray:
        rows.append(("xdut.xextra", "vdd", "vdd", "0", "0", {"id": 1e-9}))
        supplied.append(("xdut.xextra", "vdd", "vdd", "0", "0", "nmos", {"id": 1e-9, "ibd": 0.0, "ibs": 0.0, "vds": 0.5}))

    t = np.concatenate((np.arange(101) * 0.1e-6, 20e-6 + np.arange(99) * 10e-6))
    pulse = t <= 10e-6
    ivdd = np.where(pulse, -108e-6, -8e-6)
    write(folder / "power.dat", "time", t, [("ivdd", ivdd), ("vdd", np.full_like(t, VDD))])
    write_device_tables(folder, rows)
    write_supply_tables(
        folder,
        [(path, polarity, values) for path, _, _, _, _, polarity, values in supplied],
        # vcm: 80 nA down the divider, and a resistor that does not touch the supply
        [("r.xdut.xvcm.xr1.x0.rend1", "vdd", "xdut.xvcm.t1", 80e-9),
         ("r.xdut.xvcm.xr4.x0.rend1", "xdut.vnb", "0", 80e-9)],
        # capacitors and the bench's own reference carry nothing that is counted
        ["  4020 : c.xdut.xbias.xcvbp.c1 xdut.vbp vdd c= 5e-12",
         "  8483 : i.xref.iref vdd iref 100n",
         "  8493 : vdd vdd 0 5.0e-01"],
    )


def main(root):
    root = Path(root)

    tone_case(root / "gain" / "gain.dat", 80e-3, 100e-3, 10e-6, -95.0)
    tone_case(root / "startup" / "startup.dat", 0.4, 0.5, 20e-6, -102.0)

    # AC
    f = np.logspace(-3, 6, 181)
    vemf = 1e-3 * np.exp(0.2j) * np.ones_like(f)
    write(root / "ac" / "ac.dat", "frequency", f, [("vout", -100 * first_order(f, 2.0, 20e3) * vemf), ("vemf", vemf)])

    # A run cut short while writing: the last row stops half way
    garbled = root / "ac_garbled" / "ac.dat"
    write(garbled, "frequency", f, [("vout", -100 * first_order(f, 2.0, 20e3) * vemf), ("vemf", vemf)])
    text = garbled.read_text(encoding="ascii")
    garbled.write_text(text[:-40], encoding="ascii")

    # CMRR
    cmrr_case(root / "cmrr", -100.0, 0.26)
    cmrr_case(root / "cmrr_rail_high", -100.0, 0.47)
    cmrr_case(root / "cmrr_rail_low", -100.0, 0.03)
    cmrr_case(root / "cmrr_low_gain", -50.0, 0.26)

    # NOISE
    f = np.logspace(1, 4, 31)
    write(root / "noise" / "noise.dat", "frequency", f, [("inoise", np.full_like(f, 1e-7))])
    write(root / "noise" / "shot.dat", "cin", [6e-12], [("cin", [6e-12])])
    write_device_tables(root / "noise", [
        # 0.2, 0.5, 0.8 and 0.5 pA on the four nodes
        junction("xdut.xota.xmna1", "xdut.inpn", -0.15e-12, 0.05e-12, 0, 0),
        junction("xdut.xota.x7", "xdut.innn", 0.1e-12, -0.1e-12, 0.3e-12 / TWO_N_UT_27C, 0),
        junction("xdut.xota.x12", "xdut.inpp", 0.4e-12, 0, 0, 0.4e-12 / TWO_N_UT_27C),
        junction("xdut.xota.x13", "xdut.innp", 0.5e-12, 0, 0, 0),
        junction("xdut.xservo.xmr1", "xdut.innp", 1e-9, 1e-9, 1e-6, 1e-6),      # outside the OTA
    ])

    # LOOP
    f = np.logspace(-3, 6, 451)
    middlebrook_case(root / "loop", "loop", f, two_pole(f, 10.0, 1e3, 7e3))
    middlebrook_case(root / "loop", "servo", f, two_pole(f, math.sqrt(20), 0.5, 1.5))
    middlebrook_case(root / "loop", "cm", f, two_pole(f, math.sqrt(202), 2e3, 20e3))

    # POWER
    t = np.concatenate((np.arange(101) * 0.1e-6, 20e-6 + np.arange(99) * 10e-6))
    pulse = t <= 10e-6
    ivdd = np.where(pulse, -108e-6, -8e-6)
    write(root / "power" / "power.dat", "time", t, [("ivdd", ivdd), ("vdd", np.full_like(t, VDD))])
    power_case(root / "power")
    power_case(root / "power_split_short", ota_id=8e-6)
    power_case(root / "power_split_stray", stray=True)

    # AOL
    f = 1.3e-3 * 10 ** (np.arange(200) / 20)
    vin = 1e-3 * np.exp(0.1j) * np.ones_like(f)
    s = 2j * np.pi * f
    write(root / "aol" / "aol.dat", "frequency", f, [("vout", 1000 / (1 + s / (2 * np.pi * 100)) * vin), ("vin", vin)])
    low = f < 10e3
    write(root / "aol_no_crossing" / "aol.dat", "frequency", f[low],
          [("vout", (1000 / (1 + s / (2 * np.pi * 100)) * vin)[low]), ("vin", vin[low])])

    # NEURAL
    record = neural_record(11, 0.1)
    t = np.arange(5001) * 20e-6
    vout = VCM + 0.003 - 100 * record(t - 37e-6)
    write(root / "neural" / "neural.dat", "time", t, [("vout", vout), ("vcm", np.full_like(t, VCM)), ("vemf", record(t))])


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
