import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

CELL = "mbf_ota"

# LAYERS
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_TEXT = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
POLY_RESISTOR = (66, 13)
URPM = (79, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# DEVICE RULES
SD = 0.29               # contacted strip, licon plus 0.06 to each gate
CUT = 0.17              # licon and mcon side
LICON_PITCH = 0.34
MCON_PITCH = 0.36
M1_WIDE = 0.29          # met1 over a contact column
BAR_LOW, BAR_HIGH = -0.9, -0.35
GATE_CONTACT_Y = -0.625
ENDCAP = 0.13
RING = 0.41             # tap strip width
RING_SIDE = 0.75        # diffusion to the inner edge of the tap ring
RING_BELOW = 1.3
WELL_OVER_RING = 0.3
NWELL_WALL = 2.2        # n-well ring around an isolated p-well
DNWELL_INSIDE = 1.8
KEEP_WELL = 1.3         # half of n-well spacing, with margin
KEEP_DNWELL = 3.25      # deep n-well to n-well 4.5, to deep n-well 6.3
FINGER_MIN, FINGER_MAX = 1.0, 10.0

# ROUTING
TRACK = 0.8
BUS = 0.4
TRUNK = 0.5
TRUNK_PITCH = 1.1
CHANNEL_GAP = 0.8
SEGMENT_MAX = 75.0
SHIELD = "~"            # suffix of a track that only fences two body buses

# PLACEMENT ORDER, TOP TO BOTTOM
SETS = [
    ("MP7", "MP8"),
    ("MYR",),
    ("MPA3", "MPB3"),
    ("MPA4", "MPB4"),
    ("MSR",),
    ("MSA", "MSB"),
    ("MC3", "MC4"),
    ("MPA1", "MPA2", "MPB1", "MPB2"),
    ("MNA1", "MNA2", "MNB1", "MNB2"),
    ("MNA4", "MNB4"),
    ("MC1", "MC2"),
    ("MC5", "MC6"),
    ("MN5", "MN6"),
    ("MNA3", "MNB3"),
    ("MC7", "MC8"),
    ("MSN",),
    ("MYN",),
]
LOOP_PREFIX = "MC"
MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt)?$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / 0.005) * 0.005


# NETLIST
@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    lvt: bool
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self):
        return self.width / self.fingers

    @property
    def key(self):
        return self.name.upper().removeprefix("X")


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    width: float
    length: float


@dataclass
class Resistor:
    name: str
    one: str
    other: str
    body: str
    length: float


def parse_value(text):
    try:
        return float(text)
    except ValueError:
        raise LayoutError(f"cannot read the value {text!r}, sizes are plain numbers in um") from None


def read_netlist(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    ports, devices, inside = None, [], False
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.upper().split("=", 1) for word in words[1:] if "=" in word)
        model = nets.pop() if nets else ""
        mos = MOS.match(model)
        if words[0][0].upper() == "X" and mos and len(nets) == 4:
            if "NF" not in params:
                raise LayoutError(f"{words[0]}: no nf, so its fingers cannot be drawn")
            device = Mos(words[0], *nets, mos[1], bool(mos[2]), parse_value(params["W"]),
                         parse_value(params["L"]), int(params["NF"]))
            check_fingers(device)
            devices.append(device)
        elif words[0][0].upper() == "X" and model == MIM and len(nets) == 2:
            devices.append(Mim(words[0], *nets, parse_value(params["W"]), parse_value(params["L"])))
        elif words[0][0].upper() == "X" and model == RESISTOR and len(nets) == 3:
            if nets[2] != "VSS":
                raise LayoutError(f"{words[0]}: the resistor body must be the substrate, VSS")
            devices.append(Resistor(words[0], *nets, parse_value(params["L"])))
        else:
            raise LayoutError(f"{words[0]}: cannot place {' '.join(words[1:])!r}")
    if ports is None:
        raise LayoutError(f"{path}: no .subckt {CELL}")
    return ports, devices


def check_fingers(device):
    finger = device.finger_width
    if not FINGER_MIN - 1e-9 <= finger <= FINGER_MAX + 1e-9:
        raise LayoutError(f"{device.name}: finger width {finger:g} um is outside 1 to 10 um")
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise LayoutError(f"{device.name}: finger width {finger:g} um is not a multiple of 0.01 um")


def same_shape(one, other):
    return (one.kind, one.lvt, one.width, one.length, one.fingers) == \
        (other.kind, other.lvt, other.width, other.length, other.fingers)


def group(devices):
    mos = [device for device in devices if isinstance(device, Mos)]
    by_key = {device.key: device for device in mos}
    groups, used = [], set()
    for names in SETS:
        members = [by_key[name] for name in names if name in by_key]
        if members:
            groups.append(members)
            used.update(device.key for device in members)

    # A and B halves of the two transconductors pair by name, the loop's devices by number
    for device in mos:
        twin = by_key.get(device.key.replace("A", "B", 1))
        if "A" in device.key and twin and device.key not in used and twin.key not in used:
            groups.append([device, twin])
            used.update((device.key, twin.key))
    loop = sorted((d for d in mos if d.key not in used and re.fullmatch(LOOP_PREFIX + r"\d+", d.key)),
                  key=lambda d: int(d.key[len(LOOP_PREFIX):]))
    for device in loop:
        number = int(device.key[len(LOOP_PREFIX):])
        twin = by_key.get(f"{LOOP_PREFIX}{number + 1}")
        if number % 2 and twin and twin.key not in used and same_shape(device, twin):
            groups.append([device, twin])
            used.update((device.key, twin.key))
    groups += [[device] for device in mos if device.key not in used]

    for members in groups:
        first = members[0]
        for device in members[1 if len(members) == 1 else 0:]:
            if not same_shape(device, first):
                raise LayoutError(f"{device.name} and {first.name} are matched but differ in size")
            if device.fingers % 2:
                raise LayoutError(f"{device.name}: nf={device.fingers} is odd in a matched set")
            if device.source != first.source:
                raise LayoutError(f"{device.name} and {first.name} are matched but have different sources")
    return groups


# PLACEMENT PATTERNS
def interleave(counts):
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    sequence = []
    for step in range(total):
        name = max(counts, key=lambda n: (step + 1) * counts[n] / total - placed[n])
        placed[name] += 1
        sequence.append(name)
    return sequence


def ends(counts):
    """Pattern (left, units, right) with an odd finger count taken up at an end."""
    if len(counts) == 1:
        (name, number), = counts.items()
        if number % 2:
            return None, [name] * (number // 2), name
        return name, [name] * (number // 2 - 1), name
    odd = [name for name, number in counts.items() if number % 2]
    if len(odd) > 2:
        return None
    left = odd[0] if odd else None
    right = odd[1] if len(odd) > 1 else None
    return left, interleave({name: number // 2 for name, number in counts.items() if number // 2}), right


def symmetric(counts):
    """Pattern that reads the same both ways, so every device has its centroid in the middle."""
    if len(counts) == 1:
        return ends(counts)
    units = {name: number // 2 for name, number in counts.items()}
    odd = [name for name, number in units.items() if number % 2]
    if any(number % 2 for number in counts.values()) or len(odd) > 2:
        return None
    centre = odd[:1]
    tail = odd[1] if len(odd) > 1 else None
    for name in odd:
        units[name] -= 1
    half = interleave({name: number // 2 for name, number in units.items() if number // 2})
    return tail, half + centre + half[::-1], tail


def arrange(members, rows, columns):
    """Finger pattern of every segment, point-symmetric about the block centre, or None."""
    bodies = list(dict.fromkeys(device.body for device in members))

    def body_of(row, column):
        return bodies[(row + column) % len(bodies)]

    def mirror(row, column):
        return rows - 1 - row, columns - 1 - column

    fingers = {(r, c): {} for r in range(rows) for c in range(columns)}
    for body in bodies:
        segments = [key for key in fingers if body_of(*key) == body]
        pairs = sorted({tuple(sorted((key, mirror(*key)))) for key in segments})
        owned = [device for device in members if device.body == body]
        if not owned:
            return None
        for index, device in enumerate(owned):
            if len(pairs) == 1 and pairs[0][0] == pairs[0][1]:
                fingers[pairs[0][0]][device.key] = device.fingers
                continue
            if any(a == b for a, b in pairs) or device.fingers % 2:
                return None
            base, extra = divmod(device.fingers // 2, len(pairs))
            for number, (a, b) in enumerate(pairs):
                share = base + (1 if (number - index) % len(pairs) < extra else 0)
                fingers[a][device.key] = fingers[b][device.key] = share

    patterns = {}
    for key in sorted(fingers):
        other = mirror(*key)
        counts = {name: number for name, number in fingers[key].items() if number}
        if not counts:
            return None
        if other == key:
            pattern = symmetric(counts)
        elif other in patterns:
            left, units, right = patterns[other]
            pattern = right, units[::-1], left
        else:
            pattern = ends(counts)
        if pattern is None:
            return None
        patterns[key] = pattern
    return patterns, body_of


def choose_grid(members):
    bodies = set(device.body for device in members)
    if len(bodies) > 2:
        raise LayoutError(f"{', '.join(d.name for d in members)}: more than two bodies in one matched set")
    pitch = members[0].length + SD
    options = [(1, 1)] + [(r, 2) for r in range(1, 9)] if len(bodies) == 1 else [(r, 2) for r in (2, 4, 6, 8)]
    for rows, columns in options:
        result = arrange(members, rows, columns)
        if result is None:
            continue
        longest = max(len(units) * 2 + (left is not None) + (right is not None)
                      for left, units, right in result[0].values()) * pitch
        if longest <= SEGMENT_MAX:
            return rows, columns, result
    raise LayoutError(f"{', '.join(d.name for d in members)}: no common-centroid pattern fits")


# DRAWING
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def ring(self, layer, box, width):
        x0, y0, x1, y1 = box
        self.rect(layer, x0, y0, x1, y0 + width)
        self.rect(layer, x0, y1 - width, x1, y1)
        self.rect(layer, x0, y0, x0 + width, y1)
        self.rect(layer, x1 - width, y0, x1, y1)


def grow(box, margin):
    return box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin


def cuts(low, high, pitch):
    """Centres of CUT squares that fit in [low, high], centred."""
    count = int((high - low - CUT) / pitch + 1e-9) + 1
    if high - low < CUT - 1e-9:
        return []
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(start + i * pitch) for i in range(count)]


@dataclass
class Stub:
    """A met1 line from a contact up or down to its net's bus."""
    net: str
    x: float
    y: float
    up: bool


@dataclass
class Segment:
    kind: str
    lvt: bool
    body: str
    source: str
    length: float
    finger: float
    pattern: tuple
    devices: dict
    well: str = ""
    stubs: list = field(default_factory=list)

    def __post_init__(self):
        if self.kind == "p":
            self.well = "nwell"
        elif self.body == "VSS":
            self.well = "psub"
        else:
            self.well = "dnwell"

    def columns(self):
        """Nets of the source and drain strips and names of the gates, left to right."""
        left, units, right = self.pattern
        strips, gates = [], []
        if left:
            strips.append(self.devices[left].drain)
            gates.append(left)
        strips.append(self.source)
        for name in units:
            strips += [self.devices[name].drain, self.source]
            gates += [name, name]
        if right:
            strips.append(self.devices[right].drain)
            gates.append(right)
        return strips, gates

    @property
    def diff_length(self):
        strips, gates = self.columns()
        return 2 * (SD + self.length) + len(strips) * SD + len(gates) * self.length

    @property
    def ring_outer(self):
        return (-RING_SIDE - RING, -RING_BELOW - RING,
                self.diff_length + RING_SIDE + RING, self.finger + RING_SIDE + RING)

    @property
    def extent(self):
        outer = self.ring_outer
        if self.well == "psub":
            return grow(outer, 0.125)
        if self.well == "nwell":
            return grow(outer, WELL_OVER_RING)
        return grow(outer, WELL_OVER_RING + NWELL_WALL)

    @property
    def keepout(self):
        if self.well == "dnwell":
            return grow(self.extent, KEEP_DNWELL - 0.4)
        return grow(self.extent, KEEP_WELL)

    def top_nets(self):
        """Drains nearest the row, then the source and supply, then the body."""
        drains = [net for net in self.columns()[0] if net != self.source]
        supply = [self.source] + (["VDD"] if self.well == "dnwell" else [])
        return drains, supply, [self.body]

    def gate_nets(self):
        return list(dict.fromkeys(self.devices[name].gate for name in self.columns()[1]))

    def draw(self, canvas, x, y):
        """Devices, taps and wells, with the stubs left for the buses."""
        L, W = self.length, self.finger
        length = self.diff_length
        implant, tap_implant = (PSDM, NSDM) if self.kind == "p" else (NSDM, PSDM)

        def at(box):
            return box[0] + x, box[1] + y, box[2] + x, box[3] + y

        active = (SD + L, 0, length - SD - L, W)
        canvas.rect(DIFF, *at(active))
        canvas.rect(implant, *at(grow(active, 0.125)))
        if self.lvt:
            canvas.rect(LVTN, *at(grow(active, 0.25)))
        canvas.rect(NPC, *at((0, -0.81, length, -0.44)))

        # contact columns
        licons = cuts(0.06, W - 0.06, LICON_PITCH)
        low, high = licons[0] - CUT / 2, licons[-1] + CUT / 2
        mcons = cuts(low, high, MCON_PITCH)
        strips, gates = self.columns()
        pitch = SD + L

        def strip_centre(index):
            return x + SD + L + index * pitch + SD / 2

        def gate_left(index):
            return x + 2 * SD + L + index * pitch

        for index, net in enumerate(strips):
            centre = strip_centre(index)
            for cy in licons:
                canvas.square(LICON, centre, y + cy, CUT)
            canvas.rect(LI, centre - CUT / 2, y + low - 0.08, centre + CUT / 2, y + high + 0.08)
            for cy in mcons:
                canvas.square(MCON, centre, y + cy, CUT)
            self.stubs.append(Stub(net, centre, y + mcons[0] - CUT / 2 - 0.06, True))

        def gate_contact(centre, name):
            canvas.square(LICON, centre, y + GATE_CONTACT_Y, CUT)
            canvas.rect(LI, centre - CUT / 2, y - 0.825, centre + CUT / 2, y - 0.425)
            canvas.square(MCON, centre, y + GATE_CONTACT_Y, CUT)
            self.stubs.append(Stub(self.devices[name].gate, centre, y + GATE_CONTACT_Y + CUT / 2 + 0.06, False))

        # gates, two to a bar with the contact under the drain between them
        for index in range(len(gates)):
            canvas.rect(POLY, gate_left(index), y + BAR_HIGH, gate_left(index) + L, y + W + ENDCAP)
        left, units, right = self.pattern
        first = 1 if left else 0
        for index in range(first, first + 2 * len(units), 2):
            canvas.rect(POLY, gate_left(index), y + BAR_LOW, gate_left(index + 1) + L, y + BAR_HIGH)
            gate_contact(strip_centre(index + 1), gates[index])

        # Dummy gates stand on field oxide and join the nearest gate. Dummy diffusion would add
        # junction area on the forward-biased wells, and Magic hands a node's spare area to one device.
        end = x + length
        canvas.rect(POLY, x, y + BAR_LOW, x + L, y + W + ENDCAP)
        canvas.rect(POLY, end - L, y + BAR_LOW, end, y + W + ENDCAP)
        canvas.rect(POLY, x, y + BAR_LOW, gate_left(0) + L, y + BAR_HIGH)
        canvas.rect(POLY, gate_left(len(gates) - 1), y + BAR_LOW, end, y + BAR_HIGH)
        if left:
            gate_contact(strip_centre(0), left)
        if right:
            gate_contact(strip_centre(len(strips) - 1), right)

        # tap ring on the body, met1 only on its left side
        outer = self.ring_outer
        self.tap_ring(canvas, at(outer), self.body, tap_implant)

        if self.well == "nwell":
            canvas.rect(NWELL, *at(grow(outer, WELL_OVER_RING)))
        elif self.well == "dnwell":
            hole = grow(outer, WELL_OVER_RING)
            wall = grow(hole, NWELL_WALL)
            for box in ((wall[0], wall[1], wall[2], hole[1]), (wall[0], hole[3], wall[2], wall[3]),
                        (wall[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], wall[2], hole[3])):
                canvas.rect(NWELL, *at(box))
            canvas.rect(DNWELL, *at(grow(hole, DNWELL_INSIDE)))
            self.tap_ring(canvas, at(grow(hole, (NWELL_WALL + RING) / 2)), "VDD", NSDM)

    def tap_ring(self, canvas, outer, net, implant):
        inner = grow(outer, -RING)
        canvas.ring(TAP, outer, RING)
        canvas.ring(implant, grow(outer, 0.125), RING + 0.25)
        middle = grow(outer, -RING / 2)
        canvas.ring(LI, grow(middle, 0.165), 0.33)
        for cx in cuts(outer[0] + 0.12, outer[2] - 0.12, 0.5):
            canvas.square(LICON, cx, middle[1], CUT)
            canvas.square(LICON, cx, middle[3], CUT)
        for cy in cuts(inner[1] + 0.1, inner[3] - 0.1, 0.5):
            canvas.square(LICON, middle[0], cy, CUT)
            canvas.square(LICON, middle[2], cy, CUT)
            canvas.square(MCON, middle[0], cy, CUT)
        self.stubs.append(Stub(net, middle[0], inner[1], True))


@dataclass
class Row:
    segments: list
    positions: list
    top: list
    bottom: list
    extent: tuple = None
    keepout: tuple = None


def build_block(members):
    rows, columns, (patterns, body_of) = choose_grid(members)
    devices = {device.key: device for device in members}
    first = members[0]
    grid = {}
    for (row, column), pattern in patterns.items():
        grid[row, column] = Segment(first.kind, first.lvt, body_of(row, column), first.source,
                                    first.length, first.finger_width, pattern, devices)
    width = [max(grid[r, c].keepout[2] - grid[r, c].keepout[0] for r in range(rows)) for c in range(columns)]
    # The source and supply tracks lie between the drains and the body, so a driven body
    # couples to its own drains only through a quiet line.
    top = list(dict.fromkeys(net for group in range(2) for s in grid.values() for net in s.top_nets()[group]))
    bodies = list(dict.fromkeys(net for s in grid.values() for net in s.top_nets()[2]))
    # A source track between the two body buses of a set keeps the bodies from coupling
    # to each other along the whole row.
    top += bodies[:1] + [first.source + SHIELD] * (len(bodies) > 1) + bodies[1:]
    bottom = list(dict.fromkeys(net for s in grid.values() for net in s.gate_nets()))
    block = []
    for row in range(rows):
        segments, positions, left = [], [], 0.0
        for column in range(columns):
            segment = grid[row, column]
            keep = segment.keepout
            positions.append(snap(left + (width[column] - (keep[2] - keep[0])) / 2 - keep[0]))
            segments.append(segment)
            left += width[column]
        block.append(Row(segments, positions, top, bottom))
    return block


def row_frame(row):
    """Vertical extents of a row, relative to its diffusion's lower edge."""
    segment = row.segments[0]
    extent, keep = segment.extent, segment.keepout
    top_tracks = [extent[3] + CHANNEL_GAP + i * TRACK for i in range(len(row.top))]
    bottom_tracks = [extent[1] - CHANNEL_GAP - i * TRACK for i in range(len(row.bottom))]
    low = min([keep[1]] + [t - BUS for t in bottom_tracks])
    high = max([keep[3]] + [t + BUS for t in top_tracks])
    return top_tracks, bottom_tracks, keep, low, high


def stack_offset(above, below):
    """Least drop from one row to the next one down."""
    top_below, _, keep_below, _, _ = row_frame(below)
    _, bottom_above, keep_above, _, _ = row_frame(above)
    high = top_below[-1] + BUS / 2 if top_below else keep_below[3]
    low = bottom_above[-1] - BUS / 2 if bottom_above else keep_above[1]
    return max(keep_below[3] - keep_above[1], high - low + 0.4)


def draw_mim(canvas, mim, x, y, trunk_x, vias):
    side_w, side_l = mim.width, mim.length
    capm = (x, y, x + side_w, y + side_l)
    canvas.rect(CAPM, *capm)
    canvas.rect(MET3, capm[0] - 1.6, capm[1] - 0.2, capm[2] + 0.2, capm[3] + 0.2)
    canvas.rect(MET4, capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3)
    for cx in cuts(capm[0] + 0.5, capm[2] - 0.5, 2.0):
        for cy in cuts(capm[1] + 0.5, capm[3] - 0.5, 2.0):
            canvas.square(VIA3, cx, cy, 0.2)

    # bottom plate down to met2, top plate out on met4 to its trunk
    via_x = capm[0] - 1.05
    for cy in cuts(capm[1] + 0.5, capm[3] - 0.5, 2.0):
        canvas.square(VIA2, via_x, cy, 0.2)
    canvas.rect(MET2, via_x - 0.25, capm[1] + 0.3, via_x + 0.25, capm[3] - 0.3)
    bus_y = (capm[1] + capm[3]) / 2
    canvas.rect(MET2, trunk_x[mim.bottom] - 0.3, bus_y - BUS / 2, via_x + 0.25, bus_y + BUS / 2)
    vias.setdefault(mim.bottom, []).append(("via2", bus_y))
    strap_y = capm[3] - 3.0
    canvas.rect(MET4, trunk_x[mim.top] - 0.3, strap_y - 0.5, capm[0] + 1.0, strap_y + 0.5)
    vias.setdefault(mim.top, []).append(("via3", strap_y))
    return (x - 2.0, y - 0.6, x + side_w + 0.6, y + side_l + 0.6)


def draw_resistor(canvas, resistor, x, y, trunk_x, vias):
    """The kit's res_xhigh_po_0p35, straight along x from (x, y), with a 2 um contact slot at each end."""
    length = resistor.length
    head = 2.0
    canvas.rect(POLY, x - head - 0.08, y - 0.175, x + length + head + 0.08, y + 0.175)
    canvas.rect(POLY_RESISTOR, x, y - 0.175, x + length, y + 0.175)
    canvas.rect(URPM, x - head - 0.28, y - 0.635, x + length + head + 0.28, y + 0.635)
    canvas.rect(NPC, x - head - 0.175, y - 0.27, x + length + head + 0.175, y + 0.27)
    canvas.rect(PSDM, x - head - 0.19, y - 0.285, x + length + head + 0.19, y + 0.285)

    # contact heads up to met2
    ends = ((resistor.one, x - head), (resistor.other, x + length))
    for net, start in ends:
        canvas.rect(LICON, start, y - 0.095, start + head, y + 0.095)
        canvas.rect(LI, start - 0.08, y - 0.175, start + head + 0.08, y + 0.175)
        for cx in cuts(start + 0.08, start + head - 0.08, MCON_PITCH):
            canvas.square(MCON, cx, y, CUT)
        canvas.rect(MET1, start - 0.05, y - 0.16, start + head + 0.05, y + 0.16)
        canvas.square(VIA1, start + head / 2, y, 0.15)
        canvas.rect(MET2, start + head / 2 - 0.2, y - 0.2, start + head / 2 + 0.2, y + 0.2)

    # The far end returns on its own met2 track below the body.
    near_net, near_start = ends[0]
    canvas.rect(MET2, trunk_x[near_net] - 0.3, y - BUS / 2, near_start + head / 2 + 0.2, y + BUS / 2)
    vias.setdefault(near_net, []).append(("via2", y))
    far_net, far_start = ends[1]
    track = y - 2.0
    canvas.rect(MET2, far_start + head / 2 - 0.2, track - BUS / 2, far_start + head / 2 + 0.2, y + 0.2)
    canvas.rect(MET2, trunk_x[far_net] - 0.3, track - BUS / 2, far_start + head / 2 + 0.2, track + BUS / 2)
    vias.setdefault(far_net, []).append(("via2", track))
    return track - 1.0


def build(netlist, out):
    ports, devices = read_netlist(netlist)
    blocks = [build_block(members) for members in group(devices)]
    mims = [device for device in devices if isinstance(device, Mim)]
    resistors = [device for device in devices if isinstance(device, Resistor)]

    # Input trunks come first, each side's pair fenced by a supply, to keep the inputs away from
    # OUT and from each other. A few fF to OUT multiply by the open-loop gain.
    inputs = [net for net in ("INPP", "INPN", "VSS", "INNN", "INNP", "VDD") if net in ports]
    nets = inputs + list(ports)
    for block in blocks:
        for row in block:
            nets += [net for net in row.top if not net.endswith(SHIELD)] + row.bottom
    nets += [net for mim in mims for net in (mim.top, mim.bottom)]
    nets += [net for resistor in resistors for net in (resistor.one, resistor.other)]
    nets = list(dict.fromkeys(nets))
    trunk_x = {net: 0.6 + i * TRUNK_PITCH for i, net in enumerate(nets)}
    left = snap(0.6 + len(nets) * TRUNK_PITCH + 3.0)

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(CELL)
    canvas = Canvas(cell)
    vias = {}

    # rows from the top down
    rows = [row for block in blocks for row in block]
    y = 0.0
    previous = None
    for row in rows:
        if previous is not None:
            y -= stack_offset(previous, row)
        row.y = y
        previous = row
    for row in rows:
        top_tracks, bottom_tracks, _, _, _ = row_frame(row)
        reach = {}
        for segment, position in zip(row.segments, row.positions):
            segment.stubs = []
            segment.draw(canvas, left + position, row.y)
            for stub in segment.stubs:
                if stub.up:
                    track = row.y + top_tracks[row.top.index(stub.net)]
                    canvas.rect(MET1, stub.x - M1_WIDE / 2, stub.y, stub.x + M1_WIDE / 2, track + 0.16)
                else:
                    track = row.y + bottom_tracks[row.bottom.index(stub.net)]
                    canvas.rect(MET1, stub.x - M1_WIDE / 2, track - 0.16, stub.x + M1_WIDE / 2, stub.y)
                canvas.square(VIA1, stub.x, track, 0.15)
                reach[track] = max(reach.get(track, -math.inf), stub.x)
        for track, net in zip(top_tracks, row.top):
            if net.endswith(SHIELD) and reach:
                level, net = row.y + track, net.removesuffix(SHIELD)
                end = max(reach.values())
                canvas.rect(MET2, trunk_x[net] - 0.3, level - BUS / 2, end + 0.3, level + BUS / 2)
                vias.setdefault(net, []).append(("via2", level))
        for tracks, names in ((top_tracks, row.top), (bottom_tracks, row.bottom)):
            for track, net in zip(tracks, names):
                level = row.y + track
                if level not in reach:
                    continue
                canvas.rect(MET2, trunk_x[net] - 0.3, level - BUS / 2, reach[level] + 0.3, level + BUS / 2)
                vias.setdefault(net, []).append(("via2", level))

    # output capacitor below the rows
    bottom = min(row.y + row_frame(row)[3] for row in rows) if rows else 0.0
    for mim in mims:
        if mim.width > 40 or mim.length > 40:
            raise LayoutError(f"{mim.name}: a MIM side over 40 um must be split")
        y_mim = snap(bottom - 3.0 - mim.length)
        frame = draw_mim(canvas, mim, left + 2.0, y_mim, trunk_x, vias)
        bottom = frame[1]
    for resistor in resistors:
        bottom = draw_resistor(canvas, resistor, left + 4.0, snap(bottom - 3.0), trunk_x, vias)

    # trunks and port labels
    for net in nets:
        levels = [level for _, level in vias.get(net, [])]
        if not levels:
            if net not in ports:
                continue
            levels = [bottom - 2.0]
        x = trunk_x[net]
        low, high = min(levels) - 0.6, max(levels) + 0.6
        if high - low < 2.0:
            high = low + 2.0
        canvas.rect(MET3, x - TRUNK / 2, low, x + TRUNK / 2, high)
        for kind, level in vias.get(net, []):
            canvas.square(VIA2 if kind == "via2" else VIA3, x, level, 0.2)
            if kind == "via3":
                canvas.rect(MET3, x - TRUNK / 2, level - 0.5, x + TRUNK / 2, level + 0.5)
        if net in ports:
            canvas.rect(MET3_PIN, x - TRUNK / 2, high - 1.0, x + TRUNK / 2, high)
            cell.add(gdstk.Label(net, (snap(x), snap(high - 0.5)), layer=MET3_TEXT[0], texttype=MET3_TEXT[1]))

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Draw {CELL} from its netlist.")
    parser.add_argument("--netlist", default="circuit/mbf_ota.spice")
    parser.add_argument("--out", default="build/layout/mbf_ota.gds")
    args = parser.parse_args(argv)
    try:
        width, height = build(args.netlist, args.out)
    except (LayoutError, OSError) as error:
        print(f"mbf_ota layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {width:.1f} x {height:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
