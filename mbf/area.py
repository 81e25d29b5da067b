import argparse
import json
import math
import re
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

BLOCKS = ("mbf_bias", "mbf_vcm", "mbf_feedback", "mbf_servo", "mbf_settle")
DRAWN = "mbf_ota"
AREA_FIGURE = "mbf_ota.area_um2"
GROUND = "VSS"

# KIT RULES, um
# From the sky130A Magic tech file (libs.tech/magic/sky130A.tech), except capm.2b, which only the
# KLayout deck libs.tech/klayout/drc/sky130A_mr.drc holds.
MIM_SPACING = 0.84          # capm.2a, capm to capm
MIM_PLATE_SPACING = 1.2     # capm.2b, between met3 bottom plates
MIM_ENCLOSURE = 0.14        # capm.3, met3 around capm
POLY_ENDCAP = 0.13          # poly.8, poly beyond the diffusion
DIFFUSION_SPACING = 0.27    # diff/tap.3
RESISTOR_HEAD = 2.16        # licon.1c + li.5, contact head at each end of a precision resistor
RESISTOR_SPACING = 0.4      # rpm.3 + rpm.7, precision resistor to other poly

# ALLOWANCES, um
STRIP = 0.29                # source or drain strip, licon.1 plus licon.11 to each gate, as drawn in the OTA
BORDER = {                  # tap ring and half the spacing to the next well, around each well
    "substrate": 1.0,       # p-tap ring
    "n-well": 1.5,          # n-tap ring, diff/tap.10 and half of nwell.2a
    "p-well": 5.5,          # isolated p-well: n-well ring over deep n-well and half of dnwell.3
}

Device = namedtuple("Device", "name kind nodes params")
Estimate = namedtuple("Estimate", "mos mim resistor")


class AreaError(Exception):
    pass


# NETLIST

def _cards(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise AreaError(f"{path}: file not found") from None
    except OSError as error:
        raise AreaError(f"{path}: cannot read ({error.strerror})") from None

    cards = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def _model_kind(model):
    if re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?", model):
        return "pmos" if "__pfet" in model else "nmos"
    if model == "sky130_fd_pr__cap_mim_m3_1":
        return "mim"
    match = re.fullmatch(r"sky130_fd_pr__res_xhigh_po_(\d)p(\d+)", model)
    if match:
        return "resistor"
    return None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise AreaError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise AreaError(f"{where}: '{text}' is not a positive size")
    return value


def read_subcircuit(path, name):
    """Ports and kit devices of one subcircuit. Estimated wire and well capacitors (CW*, CJ*)
    have no area, and anything else fails."""
    ports, devices, inside = None, [], False
    for card in _cards(path):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break

        where = f"{path}: {words[0]}"
        if words[0][:2].upper() in ("CW", "CJ"):
            continue
        if words[0][0] not in "Xx":
            raise AreaError(f"{where}: only kit devices and CW or CJ estimates are counted")
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        if not plain:
            raise AreaError(f"{where}: no model")
        model, nodes = plain[-1], plain[:-1]
        kind = _model_kind(model)
        if kind is None and model.startswith("mbf_") and not params:
            devices += _instance(Path(path).with_name(f"{model}.spice"), model, words[0], nodes, where)
            continue
        if kind is None:
            raise AreaError(f"{where}: model {model} has no area rule here")
        if "m" in params or "mult" in params:
            raise AreaError(f"{where}: a multiplier is not counted, repeat the instance")
        if kind == "resistor":
            width = re.fullmatch(r".*_(\d)p(\d+)", model).groups()
            params.setdefault("w", f"{width[0]}.{width[1]}")
        sizes = {}
        for key in ("w", "l"):
            if key not in params:
                raise AreaError(f"{where}: no {key.upper()}")
            sizes[key] = _number(params[key], where)
        sizes["nf"] = _number(params.get("nf", "1"), where)
        if sizes["nf"] != int(sizes["nf"]):
            raise AreaError(f"{where}: nf {sizes['nf']:g} is not a whole number")
        devices.append(Device(words[0], kind, tuple(nodes), sizes))

    if ports is None:
        raise AreaError(f"{path}: no subcircuit {name}")
    if not devices:
        raise AreaError(f"{path}: subcircuit {name} holds no kit device")
    return ports, devices


def _instance(path, name, instance, nodes, where):
    """Devices of a project cell called from another, on the caller's nets."""
    ports, devices = read_subcircuit(path, name)
    if len(ports) != len(nodes):
        raise AreaError(f"{where}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    outside = dict(zip(ports, nodes))
    return [device._replace(name=f"{instance}.{device.name}",
                            nodes=tuple(outside.get(node, f"{instance}.{node}") for node in device.nodes))
            for device in devices]


def instance_counts(path, names):
    """How many times the channel instantiates each of the named subcircuits."""
    counts = dict.fromkeys(names, 0)
    for card in _cards(path):
        words = card.split()
        if words[0][0] in "Xx":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in counts:
                counts[model] += 1
    missing = [name for name, count in counts.items() if count == 0]
    if missing:
        raise AreaError(f"{path}: no instance of {', '.join(missing)}")
    return counts


# ESTIMATE

def mos_area(device):
    """Diffusion with its strips and poly end caps, and half a diffusion spacing to each side."""
    width, length, fingers = device.params["w"], device.params["l"], device.params["nf"]
    along = fingers * length + (fingers + 1) * STRIP + DIFFUSION_SPACING
    across = width / fingers + 2 * POLY_ENDCAP + DIFFUSION_SPACING
    return along * across


def well_of(device, ground):
    body = device.nodes[3]
    if device.kind == "pmos":
        return "n-well", body
    return ("substrate", "") if body == ground else ("p-well", body)


def mim_array_area(width, length, count):
    """Units on one met3 bottom plate, in a grid as near square as the count allows."""
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    margin = 2 * MIM_ENCLOSURE + MIM_PLATE_SPACING
    return ((columns * width + (columns - 1) * MIM_SPACING + margin)
            * (rows * length + (rows - 1) * MIM_SPACING + margin))


def resistor_area(device):
    return (device.params["l"] + 2 * RESISTOR_HEAD) * (device.params["w"] + RESISTOR_SPACING)


def estimate(devices, ground=GROUND):
    wells, plates = defaultdict(float), defaultdict(int)
    resistors = 0.0
    for device in devices:
        if device.kind in ("nmos", "pmos"):
            if len(device.nodes) != 4:
                raise AreaError(f"{device.name}: {len(device.nodes)} nodes, a MOS has 4")
            wells[well_of(device, ground)] += mos_area(device)
        elif device.kind == "mim":
            if len(device.nodes) != 2:
                raise AreaError(f"{device.name}: {len(device.nodes)} nodes, a MIM capacitor has 2")
            plates[(device.nodes[1], device.params["w"], device.params["l"])] += 1
        else:
            resistors += resistor_area(device)

    mos = sum((math.sqrt(area) + 2 * BORDER[kind]) ** 2 for (kind, _), area in wells.items())
    mim = sum(mim_array_area(width, length, count) for (_, width, length), count in plates.items())
    return Estimate(mos, mim, resistors)


def drawn_area(report):
    try:
        text = Path(report).read_text()
    except FileNotFoundError:
        raise AreaError(f"{report}: file not found (run signoff run signoff/ota.toml)") from None
    except OSError as error:
        raise AreaError(f"{report}: cannot read ({error.strerror})") from None
    try:
        figures = json.loads(text).get("figures")
    except (json.JSONDecodeError, AttributeError):
        raise AreaError(f"{report}: not a signoff report") from None
    if not isinstance(figures, dict) or AREA_FIGURE not in figures:
        raise AreaError(f"{report}: no figure {AREA_FIGURE}")
    value = figures[AREA_FIGURE]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise AreaError(f"{report}: {AREA_FIGURE} is {value!r}, not a positive area")
    return float(value)


# ENTRY

ASSUMPTIONS = f"""\
Estimate from the schematic netlists, not from a layout. Assumptions:
- MOS: nf fingers of W/nf with {STRIP} um source and drain strips, {POLY_ENDCAP} um poly end caps
  (poly.8) and half of a {DIFFUSION_SPACING} um diffusion spacing (diff/tap.3) on each side. Devices on
  one body share a well, laid out as a square with a border of {BORDER['substrate']} um in the
  substrate, {BORDER['n-well']} um for an n-well and {BORDER['p-well']} um for an isolated p-well.
- MIM: units on one bottom plate in a near-square grid at {MIM_SPACING} um (capm.2a), met3
  {MIM_ENCLOSURE} um around them (capm.3) and {MIM_PLATE_SPACING} um to the next plate (capm.2b).
  No MIM sits over a transistor.
- xhigh_po resistors: L plus a {RESISTOR_HEAD} um contact head at each end (licon.1c + li.5), by W plus
  {RESISTOR_SPACING} um to other poly (rpm.3 + rpm.7).
- No allowance for routing between devices or blocks.
- {DRAWN} is its drawn cell, from the report."""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.area",
                                     description="Estimate the channel's area from its netlists.")
    parser.add_argument("report", help="signoff report of the drawn OTA (build/signoff/ota/report.json)")
    parser.add_argument("--circuit", default="circuit", help="folder of the block netlists (default: circuit)")
    args = parser.parse_args(argv)
    circuit = Path(args.circuit)

    try:
        drawn = drawn_area(args.report)
        counts = instance_counts(circuit / "mbf_channel.spice", BLOCKS + (DRAWN,))
        rows = []
        for block in BLOCKS:
            _, devices = read_subcircuit(circuit / f"{block}.spice", block)
            rows.append((block, counts[block], estimate(devices)))
        _, ota_devices = read_subcircuit(circuit / f"{DRAWN}.spice", DRAWN)
        ota_rules = sum(estimate(ota_devices))
    except AreaError as error:
        print(f"mbf.area: {error}", file=sys.stderr)
        return 1

    print(f"{'block':<14}{'count':>6}{'MOS':>10}{'MIM':>10}{'resistor':>10}{'each':>10}{'total':>10}   (um2)")
    total = 0.0
    for block, count, parts in rows:
        each = sum(parts)
        total += count * each
        print(f"{block:<14}{count:>6}{parts.mos:>10.0f}{parts.mim:>10.0f}{parts.resistor:>10.0f}"
              f"{each:>10.0f}{count * each:>10.0f}")
    total += counts[DRAWN] * drawn
    print(f"{DRAWN + ', drawn':<14}{counts[DRAWN]:>6}{'':>30}{drawn:>10.0f}{counts[DRAWN] * drawn:>10.0f}")
    print(f"{'channel':<14}{'':>46}{total:>10.0f}")
    print()
    print(ASSUMPTIONS)
    print(f"The same rules give {ota_rules:.0f} um2 for the schematic of {DRAWN}, "
          f"{drawn / ota_rules:.1f} times less than its drawn cell.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
