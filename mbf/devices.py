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
