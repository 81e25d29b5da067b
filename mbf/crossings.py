import argparse
import re
import sys
from pathlib import Path

SCALED_BODIES = ("INNN", "INNP")   # the inverting side's input bodies
JUNCTION_KEYS = ("AS", "AD", "PS", "PD")
PARAMETER = re.compile(r"\b(AS|AD|PS|PD)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.IGNORECASE)


class CrossingError(Exception):
    pass


def scale_junctions(text, bodies=SCALED_BODIES, factor=1.02):
    """The netlist with AS, AD, PS and PD of every MOS whose body is one of bodies scaled by factor."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        is_mos = bool(words) and words[0][0].upper() == "X" and any("fet_01v8" in word.lower() for word in words)
        if is_mos and len(words) > 5 and words[4].upper() in bodies:
            found = {match[1].upper() for match in PARAMETER.finditer(line)}
            missing = [key for key in JUNCTION_KEYS if key not in found]
            if missing:
                raise CrossingError(f"{words[0]} has no {', '.join(missing)}")
            line = PARAMETER.sub(lambda match: f"{match[1]}={float(match[2]) * factor:.6g}", line)
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def write_netlist(source, out, factor=1.02):
    """Copy one netlist with the inverting side's input junctions scaled; the count of devices scaled."""
    source, out = Path(source), Path(out)
    if not source.is_file():
        raise CrossingError(f"{source} does not exist")
    text, count = scale_junctions(source.read_text(), factor=factor)
    if count == 0:
        raise CrossingError(f"no device of {source} has its body on {' or '.join(SCALED_BODIES)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.crossings",
                                     description="Copy a netlist with one side's input junction areas scaled.")
    parser.add_argument("source", help="netlist of mbf_ota, for example the merged extraction")
    parser.add_argument("out")
    parser.add_argument("--factor", type=float, default=1.02)
    arguments = parser.parse_args(argv)
    try:
        count = write_netlist(arguments.source, arguments.out, arguments.factor)
    except (CrossingError, OSError) as error:
        print(f"mbf.crossings: {error}", file=sys.stderr)
        return 1
    print(f"{count} devices on {' and '.join(SCALED_BODIES)} scaled by {arguments.factor:g} in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
