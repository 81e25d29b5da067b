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


def read_mos(words, where):
    """(drain, gate, source, body, model, parameters) of one extracted MOS line."""
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) != 5:
        raise FingerError(f"{where}: a MOS needs four terminals and a model, found {' '.join(nets)!r}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = parse_number(value, f"{where} {key}")
    missing = [key for key in ("w", "l") + SUMMED[1:] if key not in parameters]
    if missing:
        raise FingerError(f"{where}: no {', '.join(missing)}")
    if "nf" in parameters or "m" in parameters:
        raise FingerError(f"{where}: already carries nf or m, so it is not one finger")
    return (*nets, parameters)


def merge(text):
    """Magic's netlist with every set of parallel fingers as one device, and the count of fingers merged.

    Fingers join when model, gate, body, L and the pair of drain and source agree. A finger drawn
    the other way round has its source and drain areas swapped into place.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingerError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise FingerError("no .ends in the netlist")

    # JOIN CONTINUATION LINES
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    devices, order, output = {}, [], []
    fingers = 0
    for number, line in enumerate(joined, 1):
        words = line.split()
        model = next((word for word in words[1:] if MOS.match(word)), None)
        if not words or words[0][0].upper() != "X" or model is None:
            output.append(line)
            continue
        drain, gate, source, body, model, parameters = read_mos(words, f"line {number} ({words[0]})")
        key = (model, gate, body, frozenset((drain, source)), parameters["l"])
        if key not in devices:
            devices[key] = {"name": words[0], "drain": drain, "source": source, "nf": 0,
                            **{name: 0.0 for name in SUMMED}}
            order.append(key)
            output.append(key)
        device = devices[key]
        if drain != device["drain"]:
            parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
            parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
        device["nf"] += 1
        for name in SUMMED:
            device[name] += parameters[name]
        fingers += 1
    if not fingers:
        raise FingerError("no MOS in the netlist")

    text_lines = []
    for item in output:
        if isinstance(item, str):
            text_lines.append(item)
            continue
        model, gate, body, _, length = item
        device = devices[item]
        text_lines.append(
            f"{device['name']} {device['drain']} {gate} {device['source']} {body} {model} "
            f"w={device['w']:.6g} l={length:.6g} "
            f"nf={device['nf']} as={device['as']:.6g} ad={device['ad']:.6g} "
            f"ps={device['ps']:.6g} pd={device['pd']:.6g}")
    return "\n".join(text_lines) + "\n", fingers, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.fingers",
                                     description="Merge the parallel fingers of a Magic extraction.")
    parser.add_argument("extracted", help="Magic's netlist, for example build/extracted/mbf_ota.spice")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    try:
        text, fingers, merged = merge(Path(arguments.extracted).read_text())
    except (FingerError, OSError) as error:
        print(f"mbf.fingers: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"{arguments.out}: {fingers} fingers merged into {merged} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
