import re
from collections import namedtuple
from pathlib import Path

# An extracted layout renumbers its devices, so the benches find a device by the nets on its
# terminals. The deck writes ngspice's expanded listing and a `show` table of the MOS devices,
# and these readers join the two.

Device = namedtuple("Device", "name path drain gate source body model values")

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class DeviceError(Exception):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DeviceError(f"{path}: file not found") from None
    except OSError as error:
        raise DeviceError(f"{path}: cannot read ({error.strerror})") from None


def instance_path(name):
    """m.xdut.xota.x12.msky130_fd_pr__nfet_01v8 -> xdut.xota.x12"""
    inner = name[2:] if name.startswith("m.") else name
    return inner.rsplit(".", 1)[0] if "." in inner else inner


def read_listing(path):
    """{name: (drain, gate, source, body)} of every MOS in `listing e` output."""
    terminals = {}
    for line in _read(path).splitlines():
        match = LISTING_LINE.match(line)
        if match:
            terminals[match[1]] = match.group(2, 3, 4, 5)
    if not terminals:
        raise DeviceError(f"{path}: no MOS device in the listing")
    return terminals


def read_show(path):
    """[(device column, model column, {parameter: value})] from `show m : ...` output."""
    columns, block = [], None
    for number, line in enumerate(_read(path).splitlines(), 1):
        words = line.split()
        if not words or "BSIM" in line:
            block = None
            continue
        if words[0] == "device":
            block = [[name, None, {}] for name in words[1:]]
            columns += block
        elif block is None:
            raise DeviceError(f"{path}:{number}: a row outside any device block")
        elif words[0] == "model":
            if len(words) - 1 != len(block):
                raise DeviceError(f"{path}:{number}: {len(words) - 1} models for {len(block)} devices")
            for column, model in zip(block, words[1:]):
                column[1] = model
        else:
            if len(words) - 1 != len(block) or not all(NUMBER.match(word) for word in words[1:]):
                raise DeviceError(f"{path}:{number}: unparsed row {line.strip()!r}")
            for column, value in zip(block, words[1:]):
                column[2][words[0]] = float(value)
    if not columns:
        raise DeviceError(f"{path}: no device block")
    return [tuple(column) for column in columns]


def join(listing, show):
    """Devices with their terminals and shown values. ngspice cuts the shown names short, so each
    column is matched on its model's instance path, or on the cut name, and must match once."""
    by_path = {}
    for name in listing:
        by_path.setdefault(instance_path(name), []).append(name)

    devices, used = [], set()
    for shown, model, values in show:
        if model and ":" in model:
            candidates = by_path.get(model.split(":", 1)[0], [])
        else:
            candidates = [name for name in listing if name.startswith(shown)]
        if len(candidates) != 1:
            raise DeviceError(f"shown device {shown} matches {len(candidates)} devices of the listing")
        name = candidates[0]
        if name in used:
            raise DeviceError(f"{name} is shown twice")
        used.add(name)
        devices.append(Device(name, instance_path(name), *listing[name], model, values))

    missing = sorted(set(listing) - used)
    if missing:
        raise DeviceError(f"{len(missing)} devices of the listing were not shown, first {missing[0]}")
    return devices


def load(listing_path, show_path):
    return join(read_listing(listing_path), read_show(show_path))


def select(devices, drain=None, gate=None, source=None, body=None, within=""):
    """Devices inside the instance path `within` whose terminals are on the given nets."""
    wanted = {"drain": drain, "gate": gate, "source": source, "body": body}
    chosen = []
    for device in devices:
        if not device.path.startswith(within):
            continue
        if all(net is None or getattr(device, terminal) in _nets(net) for terminal, net in wanted.items()):
            chosen.append(device)
    return chosen


def _nets(net):
    return (net,) if isinstance(net, str) else tuple(net)


def total(devices, parameter):
    """Sum of one shown parameter over devices; an empty selection or a missing value fails."""
    if not devices:
        raise DeviceError(f"no device selected for {parameter}")
    try:
        return sum(device.values[parameter] for device in devices)
    except KeyError:
        raise DeviceError(f"{parameter} was not shown") from None


# WHOLE CIRCUIT
# The supply split reads every element of the listing, not only the MOS devices, and a `show`
# written with altshow set, which names each device in full.

ELEMENT_LINE = re.compile(r"^\s*(\d+)\s*:\s*([a-z][^\s:]*)\s+(.*)$")
MODEL_LINE = re.compile(r"^\s*\d+\s*:\s*\.model\s+(\S+)\s+(\S+)", re.IGNORECASE)
NODE_COUNT = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2, "b": 2, "v": 2, "i": 2, "e": 4, "g": 4, "f": 2, "h": 2}


def read_elements(path):
    """{name: nodes} of every element in `listing e` output."""
    elements = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        match = ELEMENT_LINE.match(line)
        # Card 1 is the title, which ngspice lists unless it is a comment
        if not match or match[1] == "1":
            continue
        _, name, rest = match.groups()
        count = NODE_COUNT.get(name[0])
        words = rest.split()
        if count is None:
            raise DeviceError(f"{path}:{number}: element {name} is of a kind that has no node count here")
        if len(words) < count:
            raise DeviceError(f"{path}:{number}: element {name} has {len(words)} nodes, {count} expected")
        elements[name] = tuple(words[:count])
    if not elements:
        raise DeviceError(f"{path}: no element in the listing")
    return elements


def read_model_types(path):
    """{model name: type} from the .model lines of `listing e` output."""
    types = {}
    for line in _read(path).splitlines():
        match = MODEL_LINE.match(line)
        if match:
            types[match[1]] = match[2].lower()
    return types


def read_named_show(path):
    """{device: (model, {parameter: value})} from `show` output written with altshow set."""
    shown, current = {}, None
    for number, line in enumerate(_read(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 1 and words[0].endswith(":"):
            current = words[0][:-1]
            if current in shown:
                raise DeviceError(f"{path}:{number}: {current} is shown twice")
            shown[current] = [None, {}]
        elif current is None:
            raise DeviceError(f"{path}:{number}: a row before any device")
        elif len(words) == 3 and words[:2] == ["model", "="]:
            shown[current][0] = words[2]
        elif len(words) == 2 and NUMBER.match(words[1]):
            shown[current][1][words[0]] = float(words[1])
        else:
            raise DeviceError(f"{path}:{number}: unparsed row {line.strip()!r}")
    if not shown:
        raise DeviceError(f"{path}: no device shown")
    return {name: tuple(entry) for name, entry in shown.items()}


def mos_terminal_currents(values, polarity):
    """Currents into drain, gate, source and body of one MOS, from its shown id, ibd, ibs and vds.

    BSIM4 gives id, ibd, ibs and vds in the frame of an NMOS. id runs from whichever terminal acts as
    the drain, so it takes the sign of vds. The gate current is taken as zero, because the kit's
    models have no gate tunnelling (igcmod and igbmod are 0).
    """
    if polarity not in ("nmos", "pmos"):
        raise DeviceError(f"MOS polarity {polarity!r} is neither nmos nor pmos")
    missing = [name for name in ("id", "ibd", "ibs", "vds") if name not in values]
    if missing:
        raise DeviceError(f"{', '.join(missing)} was not shown")
    sign = 1.0 if polarity == "nmos" else -1.0
    mode = 1.0 if values["vds"] >= 0 else -1.0
    drain = sign * (mode * values["id"] - values["ibd"])
    body = sign * (values["ibs"] + values["ibd"])
    return drain, 0.0, -(drain + body), body


def element_path(name):
    """r.xdut.xvcm.xr1.x0.rend1 -> xdut.xvcm.xr1.x0.rend1; a top-level element has none."""
    return name.split(".", 1)[1] if "." in name else ""


def supply_currents(listing_path, show_paths, nodes, within):
    """{element: current into its terminals on the given nodes} for every element inside the
    instance path `within` that touches them. MOS devices and resistors are read from the shown
    tables. Capacitors are left out, since they carry no current at an idle operating point, and
    any other kind fails."""
    elements = read_elements(listing_path)
    types = read_model_types(listing_path)
    shown = {}
    for path in show_paths:
        shown.update(read_named_show(path))

    currents = {}
    for name, terminals in elements.items():
        on_nodes = [index for index, node in enumerate(terminals) if node in nodes]
        if not on_nodes or not element_path(name).startswith(within) or name[0] == "c":
            continue
        if name not in shown:
            raise DeviceError(f"{name} is on {', '.join(nodes)} and was not shown")
        model, values = shown[name]
        if name[0] == "m":
            if model not in types:
                raise DeviceError(f"{name}: model {model} has no .model line in the listing")
            into = mos_terminal_currents(values, types[model])
        elif name[0] == "r":
            if "i" not in values:
                raise DeviceError(f"{name}: its current was not shown")
            into = (values["i"], -values["i"])
        else:
            raise DeviceError(f"{name} is on {', '.join(nodes)} and its kind has no current reader")
        currents[name] = sum(into[index] for index in on_nodes)
    return currents


# CLASSIFICATION
# A rule names a role and the nets on a device's terminals. None matches any net, and SAME as
# the gate matches the drain's net (a diode).

SAME = "same as drain"
Rule = namedtuple("Rule", "role check within drain gate source body", defaults=(None, None, None, None))


def matches(rule, device):
    if not device.path.startswith(rule.within):
        return False
    for terminal in ("drain", "gate", "source", "body"):
        wanted = getattr(rule, terminal)
        net = getattr(device, terminal)
        if wanted is None:
            continue
        if wanted == SAME:
            if net != device.drain:
                return False
        elif callable(wanted):
            if not wanted(net):
                return False
        elif net not in _nets(wanted):
            return False
    return True


def classify(devices, rules, within):
    """[(device, rule)] for every device under one of the instance paths `within`. Each device must
    fit exactly one rule."""
    classified, unclassified = [], []
    for device in devices:
        if not device.path.startswith(tuple(within)):
            continue
        fitting = [rule for rule in rules if matches(rule, device)]
        if len(fitting) > 1:
            raise DeviceError(f"{device.path} fits {len(fitting)} rules: "
                              f"{', '.join(rule.role for rule in fitting)}")
        if not fitting:
            unclassified.append(device)
            continue
        classified.append((device, fitting[0]))
    if unclassified:
        listed = "; ".join(f"{device.path} (d {device.drain}, g {device.gate}, s {device.source}, b {device.body})"
                           for device in unclassified)
        raise DeviceError(f"{len(unclassified)} devices fit no rule: {listed}")
    for prefix in within:
        if not any(device.path.startswith(prefix) for device, _ in classified):
            raise DeviceError(f"no device under {prefix}")
    return classified
