import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from mbf import tables
from mbf.tables import TableError

MIN_WIDTH = 0.42  # um, kit minimum
JUNCTION_TOLERANCE = 0.005
CELLS = ("mbf_ota", "mbf_bias", "mbf_servo")
FREE_PREFIX = "XMR"  # pseudo-resistors, sized by hand
REFERENCE_DIODE = "XMB1"  # carries IREF, which enters through a pin
GATE = "gate"  # VBS of a device whose body is tied to its gate

# CORNERS
# Widths are set where the supply is lowest and the thresholds highest. Operating points are
# reported there and at the typical corner.
Corner = namedtuple("Corner", "process temp vdd")
WORST = Corner("ss", 0, 0.45)
TYPICAL = Corner("tt", 27, 0.5)

# BUDGETS AT THE WORST CORNER
UT_COLD = 8.617333262e-5 * 273.15  # V, kT/q at 0 C
SATURATION = 4 * UT_COLD           # drain-source margin of every current source
STACK = WORST.vdd - SATURATION     # largest gate-source drop over one current source
VCM_BODY = WORST.vdd / 2           # forward bias of a PMOS whose body sits on VCM
SERVO_PAIR = WORST.vdd / 2 - 0.03  # servo input pair on VCM, its tail keeps 30 mV (1.3 UT)
SERVO_DIODE_W = 26.7               # um, XMB5 at 16.7 nA
SERVO_UNIT = 4 / SERVO_DIODE_W      # one 4 um, 2.5 nA servo unit of XMB5

# DESIGN INTENT
# A density device gets W from the worst-corner table at its current, VGS budget, VBS and L. A
# mirror takes ratio x W of its reference and shares its VGS and VBS. A fixed device keeps its W,
# and where it also has a VGS budget, the check holds its worst-corner VGS within that budget.
# Currents are in nA, VGS and VBS are magnitudes in V with positive VBS forward (GATE for a body
# tied to the gate), and supply marks the devices whose source is on VDD.
Intent = namedtuple("Intent", "cell name device L current vgs vbs width reference ratio supply")

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

INTENT = [
    #      cell         name     device  L   nA      VGS     VBS       W     reference ratio    supply
    # Input pairs at low density, because their bodies sit at the rails and take no forward bias
    Intent("mbf_ota",   "XMPA1", PFET,   1,  270,    STACK,  0.025,    560,  None,     None,    True),
    Intent("mbf_ota",   "XMPA2", PFET,   1,  270,    STACK,  0.025,    560,  None,     None,    True),
    Intent("mbf_ota",   "XMPB1", PFET,   1,  270,    STACK,  0.025,    560,  None,     None,    True),
    Intent("mbf_ota",   "XMPB2", PFET,   1,  270,    STACK,  0.025,    560,  None,     None,    True),
    Intent("mbf_ota",   "XMNA1", NFET,   2,  700,    STACK,  0.02,     340,  None,     None,    False),
    Intent("mbf_ota",   "XMNA2", NFET,   2,  700,    STACK,  0.02,     340,  None,     None,    False),
    Intent("mbf_ota",   "XMNB1", NFET,   2,  700,    STACK,  0.02,     340,  None,     None,    False),
    Intent("mbf_ota",   "XMNB2", NFET,   2,  700,    STACK,  0.02,     340,  None,     None,    False),
    Intent("mbf_ota",   "XMNA3", NFET,   4,  None,   None,   None,     None, "XMB1",   2.7,     False),
    Intent("mbf_ota",   "XMNB3", NFET,   4,  None,   None,   None,     None, "XMB1",   2.7,     False),
    Intent("mbf_ota",   "XMPA3", PFET,   2,  None,   None,   None,     None, "XMB2",   7,       True),
    Intent("mbf_ota",   "XMPB3", PFET,   2,  None,   None,   None,     None, "XMB2",   7,       True),
    Intent("mbf_ota",   "XMPA4", PFET,   4,  290,    None,   GATE,     290,  None,     None,    True),   # bleed into XA
    Intent("mbf_ota",   "XMPB4", PFET,   4,  290,    None,   GATE,     290,  None,     None,    True),
    Intent("mbf_ota",   "XMNA4", NFET,   2,  20,     None,   0.27,     4,    None,     None,    False),  # body-diode load
    Intent("mbf_ota",   "XMNB4", NFET,   2,  20,     None,   0.27,     4,    None,     None,    False),
    Intent("mbf_ota",   "XMSR",  PFET,   4,  100,    STACK,  VCM_BODY, 256,  None,     None,    True),   # steering replica
    Intent("mbf_ota",   "XMSN",  NFET,   4,  None,   None,   None,     None, "XMB1",   1,       False),
    Intent("mbf_ota",   "XMSA",  PFET,   4,  None,   None,   None,     None, "XMSR",   2,       True),   # bodies on VCM and VS
    Intent("mbf_ota",   "XMSB",  PFET,   4,  None,   None,   None,     None, "XMSR",   2,       True),
    Intent("mbf_ota",   "XMC1",  NFET,   8,  5.5,    None,   GATE,     2,    None,     None,    False),  # common-mode sense
    Intent("mbf_ota",   "XMC2",  NFET,   8,  5.5,    None,   GATE,     2,    None,     None,    False),
    Intent("mbf_ota",   "XMC5",  NFET,   8,  5.5,    None,   GATE,     2,    None,     None,    False),
    Intent("mbf_ota",   "XMC6",  NFET,   8,  5.5,    None,   GATE,     2,    None,     None,    False),
    Intent("mbf_ota",   "XMC3",  PFET,   4,  11,     STACK,  GATE,     8,    None,     None,    True),   # dense for fs at 70 C
    Intent("mbf_ota",   "XMC4",  PFET,   4,  11,     STACK,  GATE,     8,    None,     None,    True),
    Intent("mbf_ota",   "XMC7",  NFET,   4,  100,    STACK,  0,        120,  None,     None,    False),  # common-mode trim
    Intent("mbf_ota",   "XMC8",  NFET,   4,  100,    STACK,  0,        120,  None,     None,    False),
    Intent("mbf_ota",   "XMN5",  NFET,   4,  333,    STACK,  GATE,     60,   None,     None,    False),  # XA under the PMOS pair
    Intent("mbf_ota",   "XMN6",  NFET,   4,  333,    STACK,  GATE,     60,   None,     None,    False),
    Intent("mbf_ota",   "XMYR",  PFET,   2,  44,     STACK,  VCM_BODY, 60,   None,     None,    True),   # MP7 replica
    Intent("mbf_ota",   "XMYN",  NFET,   4,  None,   None,   None,     None, "XMB1",   0.44,    False),
    Intent("mbf_ota",   "XMP7",  PFET,   2,  None,   None,   None,     None, "XMYR",   5,       True),
    Intent("mbf_ota",   "XMP8",  PFET,   2,  None,   None,   None,     None, "XMYR",   5,       True),
    Intent("mbf_bias",  "XMB1",  NFET,   4,  100,    None,   0,        19,   None,     None,    False),  # IREF diode
    Intent("mbf_bias",  "XMB2",  PFET,   2,  100,    STACK,  GATE,     60,   None,     None,    True),   # VBP diode
    Intent("mbf_bias",  "XMB3",  NFET,   4,  None,   None,   None,     None, "XMB1",   1,       False),
    Intent("mbf_bias",  "XMB4",  PFET,   2,  None,   None,   None,     None, "XMB2",   1 / 6,   True),   # servo bias, one finger
    Intent("mbf_bias",  "XMB5",  NFET,   4,  16.7,   None,   0,        SERVO_DIODE_W, None,     None,    False),  # 2.5 nA per 4 um
    Intent("mbf_bias",  "XMB6",  PFET,   2,  None,   None,   None,     None, "XMB2",   1,       True),
    Intent("mbf_bias",  "XMB7",  NFET,   4,  None,   None,   None,     None, "XMN5",   0.3,     False),  # MN5 replica
    Intent("mbf_bias",  "XMB8",  PFET,   2,  None,   None,   None,     None, "XMB2",   0.2,     True),
    Intent("mbf_bias",  "XMB9",  NFET,   2,  None,   None,   None,     None, "XMNA4",  1,       False),  # load replica
    Intent("mbf_servo", "XMS0",  NFET,   4,  None,   None,  None,  None, "XMB5",   8 * SERVO_UNIT, False),  # 20 nA tail
    Intent("mbf_servo", "XMS1",  NFET,   1,  10,     SERVO_PAIR, 0, 728,  None,     None,    False),  # tail above 30 mV at ss_cold
    Intent("mbf_servo", "XMS2",  NFET,   1,  10,     SERVO_PAIR, 0, 728,  None,     None,    False),
    Intent("mbf_servo", "XMS3",  PFET,   4,  10,     None,  GATE,  7.2,  None,     None,    True),   # well on D1
    Intent("mbf_servo", "XMS4",  PFET,   4,  10,     None,  GATE,  7.2,  None,     None,    True),
    Intent("mbf_servo", "XMS17", PFET,   4,  1.25,   None,  GATE,  1.8,  None,     None,    True),   # replica feed diode, well on D3
    Intent("mbf_servo", "XMS18", NFET,   4,  None,   None,  None,  None, "XMB5",   0.5 * SERVO_UNIT, False),
    Intent("mbf_servo", "XMS5",  PFET,   4,  None,   None,  None,  None, "XMS17",  1,       True),   # replica feed
    Intent("mbf_servo", "XMS6",  NFET,   4,  None,   None,  None,  None, "XMB5",   0.5 * SERVO_UNIT, False),  # replica return
    Intent("mbf_servo", "XMS7",  NFET,   4,  0.417,  None,  0,     336,  None,     None,    False),  # 5 pA per square
    Intent("mbf_servo", "XMS8",  NFET,   4,  None,   None,  None,  None, "XMS7",   1,       False),
    Intent("mbf_servo", "XMS9",  NFET,   4,  None,   None,  None,  None, "XMS7",   1,       False),
    Intent("mbf_servo", "XMS15", PFET,   4,  None,   None,  None,  None, "XMS17",  1 / 3,   True),   # own well for XMS10
    Intent("mbf_servo", "XMS16", NFET,   4,  None,   None,  None,  None, "XMB5",   0.175 * SERVO_UNIT, False),
    Intent("mbf_servo", "XMS10", PFET,   4,  None,   None,  None,  None, "XMS15",  1,       True),
    Intent("mbf_servo", "XMS12", NFET,   4,  None,   None,  None,  None, "XMS7",   1,       False),
    Intent("mbf_servo", "XMS11", NFET,   4,  None,   None,  None,  None, "XMB5",   0.175 * SERVO_UNIT, False),
]

Sized = namedtuple("Sized", "cell name device W L current vgs vbs gm gmb gds gm_id gmb_id ib gj vgs_worst budget note")
Difference = namedtuple("Difference", "cell name text fatal")


class SizeError(Exception):
    pass


# SIZING
def round_width(width):
    """Nearest 0.1 um below 4 um, nearest 1 um from there on, halves rounded up."""
    step = width_step(width)
    return round(math.floor(width / step + 0.5) * step, 6)


def width_step(width):
    return 0.1 if width < 4 else 1.0


def load_tables(intent, folder):
    """{(device, corner): table} at the worst and the typical corner."""
    return {(device, corner): tables.load(device, corner.process, corner.temp, folder)
            for device in sorted({row.device for row in intent}) for corner in (WORST, TYPICAL)}


def body_bias(vgs, vbs):
    return vgs if vbs == GATE else vbs


def density(table, L, vgs, vbs):
    """Drain current per um of width, A/um."""
    return table.lookup("ID", L, vgs, body_bias(vgs, vbs))


def solve_vgs(table, L, vbs, id_per_um):
    """VGS at which the device carries id_per_um (A/um); with its body on its gate, VBS follows."""
    if vbs != GATE:
        return table.vgs_for(L, vbs, id_per_um)
    grid = [vgs for vgs in table.vgs if table.vbs[0] <= vgs <= table.vbs[-1]]
    current = np.array([density(table, L, vgs, GATE) for vgs in grid])
    if np.any(np.diff(current) <= 0):
        raise TableError(f"{table.path}: ID does not rise with VGS at L={L:g} um with the body on the gate")
    if not current[0] <= id_per_um <= current[-1]:
        raise TableError(f"{table.path}: ID={id_per_um:.3e} A/um is outside {current[0]:.3e} to "
                         f"{current[-1]:.3e} A/um at L={L:g} um with the body on the gate")
    return float(np.interp(id_per_um, current, grid))


def check_intent(intent):
    names = [row.name for row in intent]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SizeError(f"intent lists {', '.join(repeated)} more than once")

    by_name = dict(zip(names, intent))
    for row in intent:
        if row.reference is not None and (row.width is not None or row.vgs is not None):
            raise SizeError(f"{row.name}: a mirror takes neither a fixed W nor a VGS")
        if row.reference is None and row.width is None and row.vgs is None:
            raise SizeError(f"{row.name}: give a reference, a fixed W or a VGS")
        if row.reference is None:
            if row.current is None or row.vbs is None:
                raise SizeError(f"{row.name}: current and VBS are needed without a reference")
            continue
        reference = by_name.get(row.reference)
        if reference is None:
            raise SizeError(f"{row.name}: reference {row.reference} is not in the intent")
        if (reference.device, reference.L) != (row.device, row.L):
            raise SizeError(f"{row.name}: a mirror needs the device and L of {row.reference}")
        if not row.ratio or row.ratio <= 0:
            raise SizeError(f"{row.name}: ratio must be positive")
    return by_name


def size(intent=INTENT, folder="build/tables"):
    by_name = check_intent(intent)
    loaded = load_tables(intent, folder)
    done = {}

    def resolve(name, chain=()):
        if name in done:
            return done[name]
        if name in chain:
            raise SizeError(f"reference loop through {' -> '.join(chain + (name,))}")
        row = by_name[name]
        note = ""

        # Width and operating current
        if row.reference is not None:
            reference = resolve(row.reference, chain + (name,))
            width = round_width(row.ratio * reference.W)
            current, vbs = row.ratio * reference.current, reference.vbs
        elif row.width is not None:
            width, current, vbs = row.width, row.current, row.vbs
        else:
            try:
                width = round_width(row.current * 1e-9 / density(loaded[row.device, WORST], row.L, row.vgs, row.vbs))
            except TableError as error:
                raise TableError(f"{row.name}: {error}") from None
            current, vbs = row.current, row.vbs
        if width < MIN_WIDTH:
            note = f"clamped from {width:g} um to the {MIN_WIDTH:g} um minimum"
            width = MIN_WIDTH

        # The current is forced by the bias network, so VGS is solved at the rounded W at both
        # corners. A bias that a table does not cover is reported, not guessed.
        worst, note = solve_or_note(row, loaded[row.device, WORST], width, current, vbs, note, WORST)
        done[name] = operating_point(row, loaded[row.device, TYPICAL], width, current, vbs, worst, note)
        return done[name]

    return [resolve(row.name) for row in intent]


def solve_or_note(row, table, width, current, vbs, note, corner):
    try:
        return solve_vgs(table, row.L, vbs, current * 1e-9 / width), note
    except TableError as error:
        return None, join(note, f"no operating point at {corner.process}, {corner.temp} C: {error}")


def join(*notes):
    return "; ".join(note for note in notes if note)


def operating_point(row, table, width, current, vbs, worst, note):
    vgs, note = solve_or_note(row, table, width, current, vbs, note, TYPICAL)
    if vgs is None:
        return Sized(row.cell, row.name, row.device, width, row.L, current, None, vbs, *[None] * 7, worst,
                     budget(row), note)
    bias = body_bias(vgs, vbs)

    def value(column):
        return table.lookup(column, row.L, vgs, bias) * width

    return Sized(row.cell, row.name, row.device, width, row.L, current, vgs, bias,
                 value("GM"), value("GMB"), value("GDS"),
                 table.lookup("GM_ID", row.L, vgs, bias), table.lookup("GMB_ID", row.L, vgs, bias),
                 value("IB"), value("GJ"), worst, budget(row), note)


def budget(row):
    """The worst-corner VGS that a fixed W must meet, where the intent gives both."""
    return row.vgs if row.width is not None else None


def block_currents(sized, intent=INTENT):
    supply = {row.name for row in intent if row.supply}
    totals = {cell: 0.0 for cell in dict.fromkeys(row.cell for row in intent)}
    for device in sized:
        if device.name in supply:
            totals[device.cell] += device.current
    return totals


# REPORT
COLUMNS = (
    # heading, width, format, scale
    ("instance", 16, "s", None),
    ("device", 14, "s", None),
    ("W um", 7, "g", 1),
    ("L um", 5, "g", 1),
    ("ID nA", 7, "g", 1),
    ("VGS ss V", 8, ".4f", 1),
    ("VGS tt V", 8, ".4f", 1),
    ("VBS tt V", 8, ".3f", 1),
    ("gm nS", 8, ".4g", 1e9),
    ("gmb nS", 8, ".4g", 1e9),
    ("gds nS", 8, ".3g", 1e9),
    ("gm/ID", 6, ".2f", 1),
    ("gmb/ID", 6, ".2f", 1),
    ("IB pA", 9, ".3g", 1e12),
    ("GJ nS", 9, ".3g", 1e9),
)


def format_rows(sized):
    lines = ["  ".join(f"{heading:>{width}}" if scale else f"{heading:<{width}}"
                       for heading, width, _, scale in COLUMNS) + "  note"]
    for device in sized:
        vbs = device.vbs if isinstance(device.vbs, (int, float)) else None
        values = (f"{device.cell}/{device.name}", device.device, device.W, device.L, device.current,
                  device.vgs_worst, device.vgs, vbs, device.gm, device.gmb, device.gds, device.gm_id, device.gmb_id,
                  device.ib, device.gj)
        fields = []
        for value, (_, width, style, scale) in zip(values, COLUMNS):
            if scale is None:
                fields.append(f"{value:<{width}{style}}")
            elif value is None:
                fields.append(f"{'-':>{width}}")
            else:
                fields.append(f"{value * scale:>{width}{style}}")
        lines.append(("  ".join(fields) + "  " + device.note).rstrip())
    return lines


def format_summary(sized, intent=INTENT):
    totals = block_currents(sized, intent)
    total = sum(totals.values())
    lines = [f"{cell:<10} {current:8.1f} nA from VDD" for cell, current in totals.items()]
    reference = next((device.current for device in sized if device.name == REFERENCE_DIODE), None)
    if reference is not None:
        lines.append(f"{'IREF':<10} {reference:8.1f} nA into {REFERENCE_DIODE}")
        total += reference
    lines.append(f"{'total':<10} {total:8.1f} nA, {total * TYPICAL.vdd:.0f} nW at {TYPICAL.vdd:g} V")
    empty = [device.name for device in sized if device.gm is None]
    if empty:
        lines.append(f"no operating point in the table for {', '.join(empty)}")
    return lines


# NETLIST
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER = re.compile(rf"^(\w+)=({NUMBER})$")


def logical_lines(path):
    """Lines with comments dropped and + continuations joined, each with its first line number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"{path}: cannot read netlist ({error.strerror})") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SizeError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line.lstrip()[1:]
        else:
            lines.append([number, line.strip()])
    return lines


def netlist_sizes(path):
    """{instance: (device, W, L, AS, AD, PS, PD)} for every MOS instance of a netlist, in um and um2."""
    sizes = {}
    for number, line in logical_lines(path):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0][0].upper() not in "XM":
            continue
        models = [word for word in words[1:] if MOS_MODEL.fullmatch(word)]
        if not models:
            continue
        if len(models) > 1:
            raise SizeError(f"{path}:{number}: {words[0]} names more than one MOS model")
        device = models[0].removeprefix("sky130_fd_pr__")

        parameters = {}
        for word in words[words.index(models[0]) + 1:]:
            match = PARAMETER.match(word)
            if not match:
                raise SizeError(f"{path}:{number}: {words[0]}: unparsed parameter {word!r}")
            parameters[match[1].upper()] = float(match[2])
        for key in ("W", "L"):
            if key not in parameters:
                raise SizeError(f"{path}:{number}: {words[0]} has no {key}")
        if words[0] in sizes:
            raise SizeError(f"{path}:{number}: {words[0]} appears twice")
        sizes[words[0]] = (device, *(parameters.get(key) for key in ("W", "L", "AS", "AD", "PS", "PD")))
    return sizes


# CHECK
def compare(sized, folder="circuit", cells=CELLS):
    """Every difference between the sizes and the netlists; fatal ones fail the check."""
    differences = []
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        netlist = netlist_sizes(path)
        wanted = {device.name: device for device in sized if device.cell == cell}

        for name, device in wanted.items():
            if name not in netlist:
                differences.append(Difference(cell, name, f"missing from {path}", True))
                continue
            model, width, length = netlist[name][:3]
            if model != device.device:
                differences.append(Difference(cell, name, f"device {model}, intent {device.device}", True))
            if not math.isclose(length, device.L, rel_tol=1e-9):
                differences.append(Difference(cell, name, f"L {length:g}, intent {device.L:g}", True))
            if not math.isclose(width, device.W, rel_tol=1e-9):
                step = width_step(device.W)
                beyond = abs(width - device.W) > step + 1e-9
                differences.append(Difference(
                    cell, name, f"W {width:g}, script {device.W:g} "
                    f"({'beyond' if beyond else 'within'} the {step:g} um step)", beyond))

            if device.budget is not None and (device.vgs_worst is None or device.vgs_worst > device.budget + 1e-4):
                found = "no operating point" if device.vgs_worst is None else f"VGS {device.vgs_worst:.4f} V"
                differences.append(Difference(
                    cell, name, f"{found} at {WORST.process}, {WORST.temp} C, above the {device.budget:g} V budget", True))

        for name, (model, *_) in netlist.items():
            if name not in wanted and not name.startswith(FREE_PREFIX):
                differences.append(Difference(cell, name, f"{model} in {path} is not in the intent", True))

        for name, (model, width, length, *areas) in netlist.items():
            expected = tables.junctions(width)
            for key, value in zip(("AS", "AD", "PS", "PD"), areas):
                if value is None:
                    differences.append(Difference(cell, name, f"{key} missing", True))
                elif not math.isclose(value, expected[key], rel_tol=JUNCTION_TOLERANCE):
                    differences.append(Difference(
                        cell, name, f"{key} {value:g}, expected {expected[key]:g} for W={width:g}", True))
    return differences


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.size", description="Size the devices from the gm/ID tables.")
    parser.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    parser.add_argument("--check", action="store_true", help="compare the sizes with the netlists")
    parser.add_argument("--circuit", default="circuit", help="netlist folder for --check (default circuit)")
    arguments = parser.parse_args(argv)

    try:
        sized = size(INTENT, arguments.tables)
        if arguments.check:
            differences = compare(sized, arguments.circuit)
    except (TableError, SizeError) as error:
        print(f"mbf.size: {error}", file=sys.stderr)
        return 1

    if not arguments.check:
        print(f"Widths set at {WORST.process}, {WORST.temp} C, {WORST.vdd:g} V; operating points at "
              f"{WORST.process} and {TYPICAL.process}, {TYPICAL.temp} C, from {arguments.tables}")
        print("\n".join(format_rows(sized)))
        print()
        print("\n".join(format_summary(sized)))
        return 0

    for difference in differences:
        mark = "FAIL" if difference.fatal else "note"
        print(f"{mark}  {difference.cell}/{difference.name}: {difference.text}")
    failures = sum(difference.fatal for difference in differences)
    print(f"{len(differences)} differences, {failures} failing, against the netlists in {arguments.circuit}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
