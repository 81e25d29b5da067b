import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "as", "ad", "ps", "pd")


class FingerError(Exception):
    pass


def parse_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise FingerError(f"{where}: {text!r} is not a number") from None


def split_instance(words):
    """Nets, model and lower-case parameters of an X line."""
    nets = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return nets[:-1], nets[-1] if nets else "", parameters


def read_mos(words, where):
    """(drain, gate, source, body, model, parameters) of one extracted MOS line."""
    nets, model, values = split_instance(words)
    if len(nets) != 4:
        raise FingerError(f"{where}: a MOS needs four terminals and a model, found {' '.join(nets + [model])!r}")
    parameters = {key: parse_number(value, f"{where} {key}") for key, value in values.items()}
    missing = [key for key in ("w", "l") + SUMMED[1:] if key not in parameters]
    if missing:
        raise FingerError(f"{where}: no {', '.join(missing)}")
    if "nf" in parameters or "m" in parameters:
        raise FingerError(f"{where}: already carries nf or m, so it is not one finger")
    return (*nets, model, parameters)


def mos_key(model, drain, gate, source, body, length):
    return (model, gate.lower(), body.lower(), frozenset((drain.lower(), source.lower())), length)


def other_key(nets, model, parameters, where):
    values = tuple(sorted((key, parse_number(value, f"{where} {key}")) for key, value in parameters.items()))
    return (model, tuple(sorted(net.lower() for net in nets)), values)


def read_schematic(text):
    """Each schematic device by its key, with its name, drain and source, in netlist order."""
    found = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0][0].upper() != "X":
            continue
        nets, model, parameters = split_instance(words)
        if MOS.match(model):
            if len(nets) != 4 or "l" not in parameters:
                raise FingerError(f"schematic {words[0]}: cannot read its terminals and L")
            drain, gate, source, body = nets
            key = mos_key(model, drain, gate, source, body, parse_number(parameters["l"], words[0]))
        else:
            key = other_key(nets, model, parameters, f"schematic {words[0]}")
        found.setdefault(key, []).append((words[0], nets[0].lower() if nets else ""))
    return found


def merge(text, schematic=""):
    """Magic's netlist with every set of parallel fingers as one device, and the count of fingers merged.

    Fingers join when model, gate, body, L and the pair of drain and source agree. A finger drawn
    the other way round has its source and drain areas swapped into place.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingerError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise FingerError("no .ends in the netlist")
    reference = read_schematic(schematic)
    order = {name: index for index, (name, _) in
             enumerate(sorted((entry for entries in reference.values() for entry in entries),
                              key=lambda entry: schematic.find(entry[0] + " ")))}

    # JOIN CONTINUATION LINES
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    devices, output, placed = {}, [], []
    fingers = 0
    for number, line in enumerate(joined, 1):
        words = line.split()
        if not words or words[0][0].upper() != "X":
            output.append(line)
            continue
        nets, model, values = split_instance(words)
        if not MOS.match(model):
            # A resistor or capacitor keeps its line and, given the schematic, takes its name.
            candidates = reference.get(other_key(nets, model, values, f"line {number} ({words[0]})"), [])
            name = candidates.pop(0)[0] if candidates else words[0]
            placed.append((name, line.replace(words[0], name, 1)))
            continue

        drain, gate, source, body, model, parameters = read_mos(words, f"line {number} ({words[0]})")
        key = mos_key(model, drain, gate, source, body, parameters["l"])
        if key not in devices:
            # Parallel devices of the schematic stay apart, and share the fingers in turn.
            devices[key] = []
            for name, reference_drain in reference.get(key) or [(words[0], drain.lower())]:
                first, second = (drain, source) if reference_drain == drain.lower() else (source, drain)
                devices[key].append({"name": name, "drain": first, "source": second, "gate": gate,
                                     "body": body, "model": model, "l": parameters["l"], "nf": 0,
                                     **{parameter: 0.0 for parameter in SUMMED}})
                placed.append((name, (key, len(devices[key]) - 1)))
        device = min(devices[key], key=lambda entry: entry["nf"])
        if drain != device["drain"]:
            parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
            parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
        device["nf"] += 1
        for parameter in SUMMED:
            device[parameter] += parameters[parameter]
        fingers += 1
    if not fingers:
        raise FingerError("no MOS in the netlist")

    # Devices follow the schematic's order. ngspice numbers the nodes in order of appearance, and
    # with gmin at 1e-15 the OTA's operating point was found in one node order and not in another.
    placed.sort(key=lambda entry: order.get(entry[0], len(order)))
    device_lines = []
    for name, item in placed:
        if isinstance(item, str):
            device_lines.append(item)
            continue
        key, index = item
        device = devices[key][index]
        device_lines.append(
            f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['body']} "
            f"{device['model']} w={device['w']:.6g} l={device['l']:.6g} nf={device['nf']} "
            f"as={device['as']:.6g} ad={device['ad']:.6g} ps={device['ps']:.6g} pd={device['pd']:.6g}")

    start = next(index for index, line in enumerate(output) if line.lower().startswith(".subckt")) + 1
    text_lines = output[:start] + device_lines + output[start:]
    return "\n".join(text_lines) + "\n", fingers, sum(1 for _, item in placed if not isinstance(item, str))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.fingers",
                                     description="Merge the parallel fingers of a Magic extraction.")
    parser.add_argument("extracted", help="Magic's netlist, for example build/extracted/mbf_ota.spice")
    parser.add_argument("out")
    parser.add_argument("--schematic", help="netlist whose device names, drain-source order and device order are kept")
    arguments = parser.parse_args(argv)
    try:
        schematic = Path(arguments.schematic).read_text() if arguments.schematic else ""
        text, fingers, merged = merge(Path(arguments.extracted).read_text(), schematic)
    except (FingerError, OSError) as error:
        print(f"mbf.fingers: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"{arguments.out}: {fingers} fingers merged into {merged} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
