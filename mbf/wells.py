import argparse
import os
import shlex
import subprocess
import sys
from pathlib import Path

# Magic's sky130A tech lists (pwell,isosub), dnwell and nwell as its first three resistance classes,
# and a node's .ext line gives an area and a perimeter for each class.
PWELL, DNWELL, NWELL = 0, 1, 2
PWELL_SHEET_MOHM = 4400000
EXT_UNIT_UM = 1e-8          # per count of lscale: Magic writes 500000 for its 5 nm grid
DNWELL_LAYER = (64, 18)
AREA_TOLERANCE = 0.005
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"
PS2NW = "sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor"
MAGIC_TIMEOUT_S = 300


class WellError(Exception):
    pass


# EXT FILE

def read_ext(text, where="ext"):
    """(unit in um, substrate net, {net: [(area, perimeter), ...] per class}) of a flat .ext file."""
    unit, classes, substrate, nodes = None, None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = shlex.split(line)
        if not words:
            continue
        if words[0] == "scale":
            try:
                unit = float(words[3]) * EXT_UNIT_UM
            except (IndexError, ValueError):
                raise WellError(f"{where}:{number}: unreadable scale line") from None
        elif words[0] == "resistclasses":
            classes = words[1:]
            if len(classes) <= NWELL or classes[PWELL] != str(PWELL_SHEET_MOHM):
                raise WellError(f"{where}:{number}: resistance classes are not sky130A's (pwell first)")
        elif words[0] in ("node", "substrate"):
            if classes is None:
                raise WellError(f"{where}:{number}: a node comes before the resistance classes")
            values = words[7:]
            if len(values) % 2:
                values = values[:-1]                       # attribute list
            if len(values) != 2 * len(classes):
                raise WellError(f"{where}:{number}: {words[1]} has {len(values)} area and perimeter values, "
                                f"{2 * len(classes)} expected")
            try:
                counts = [float(value) for value in values]
            except ValueError:
                raise WellError(f"{where}:{number}: {words[1]} has a value that is not a number") from None
            nodes[words[1]] = [(counts[2 * index], counts[2 * index + 1]) for index in range(len(classes))]
            if words[0] == "substrate":
                substrate = words[1]
    if unit is None or unit <= 0:
        raise WellError(f"{where}: no scale line")
    if not nodes:
        raise WellError(f"{where}: no node")
    if substrate is None:
        raise WellError(f"{where}: no substrate node")
    return unit, substrate, nodes


def well_geometry(unit, nodes):
    """{net: {kind: (area um2, perimeter um)}} for every net that holds a well."""
    found = {}
    for net, values in nodes.items():
        for kind, index in (("pwell", PWELL), ("dnwell", DNWELL), ("nwell", NWELL)):
            area, perimeter = values[index]
            if area > 0:
                found.setdefault(net, {})[kind] = (area * unit * unit, perimeter * unit)
    return found


# NET NAMES

def _devices(text):
    return [line.split() for line in text.splitlines() if line[:1].upper() == "X"]


def net_names(own, reference):
    """Magic's generated net names mapped to those of the reference extraction of the same layout.

    Both netlists come from one GDS through the same extractor, so their devices come in one order.
    """
    mine, theirs = _devices(own), _devices(reference)
    if not mine:
        raise WellError("the own extraction holds no device")
    if len(mine) != len(theirs):
        raise WellError(f"the own extraction has {len(mine)} devices, the reference {len(theirs)}")
    names = {}
    for index, (one, other) in enumerate(zip(mine, theirs)):
        split = next((at for at, word in enumerate(one) if word.startswith("sky130_fd_pr__")), None)
        if split is None or one[split:] != other[split:] or len(one) != len(other):
            raise WellError(f"device {index} differs: {' '.join(one)} against {' '.join(other)}")
        for net, name in zip(one[1:split], other[1:split]):
            if names.setdefault(net, name) != name:
                raise WellError(f"net {net} is both {names[net]} and {name} in the reference")
    if len(set(names.values())) != len(names):
        raise WellError("two nets of the own extraction take one reference name")
    return names


# DIODES

def diode_lines(geometry, names, substrate):
    """D lines of every well junction: p-well to deep n-well and p-substrate to n-well."""
    deep = [net for net, kinds in geometry.items() if "dnwell" in kinds]
    if len(deep) != 1:
        raise WellError(f"the deep n-wells sit on {len(deep)} nets ({', '.join(sorted(deep))}), one expected")
    deep_net = names.get(deep[0], deep[0])
    substrate_net = names.get(substrate, substrate)
    lines = []
    for net in sorted(geometry, key=lambda item: names.get(item, item)):
        name = names.get(net)
        if name is None:
            raise WellError(f"the well net {net} has no name in the reference extraction")
        kinds = geometry[net]
        if name in (deep_net, substrate_net):
            continue                                           # supply wells leak between the rails
        if "pwell" in kinds:
            area, perimeter = kinds["pwell"]
            lines.append(f"DWP{name} {name} {deep_net} {PW2DN} area={area:.6g} pj={perimeter:.6g}")
        if "nwell" in kinds:
            area, perimeter = kinds["nwell"]
            lines.append(f"DWN{name} {substrate_net} {name} {PS2NW} area={area:.6g} pj={perimeter:.6g}")
    if not lines:
        raise WellError("no well junction found")
    return lines


# LAYOUT

def dnwell_area(gds):
    """Deep n-well area of the top cell of a GDS, in um2."""
    import gdstk

    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise WellError(f"{gds} has {len(tops)} top cells, one expected")
    polygons = tops[0].get_polygons(layer=DNWELL_LAYER[0], datatype=DNWELL_LAYER[1])
    merged = gdstk.boolean(polygons, [], "or") if polygons else []
    return tops[0].name, sum(polygon.area() for polygon in merged) * (library.unit / 1e-6) ** 2


def check_unit(unit, nodes, gds_area):
    ext_area = sum(values[DNWELL][0] for values in nodes.values()) * unit * unit
    if gds_area <= 0:
        raise WellError("the layout has no deep n-well to check the extraction's unit against")
    if abs(ext_area - gds_area) > AREA_TOLERANCE * gds_area:
        raise WellError(f"the extraction gives {ext_area:.1f} um2 of deep n-well, the GDS {gds_area:.1f} um2")


MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o {cell}.spice
quit -noprompt
"""


def run_magic(gds, cell, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WellError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    rcfile = Path(root, "sky130A/libs.tech/magic/sky130A.magicrc")
    if not rcfile.is_file():
        raise WellError(f"{rcfile} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / f"{cell}.ext", folder / f"{cell}.spice"):
        stale.unlink(missing_ok=True)
    script = folder / "wells.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise WellError(f"Magic ran past {MAGIC_TIMEOUT_S} s") from None
    (folder / "wells.log").write_text(result.stdout + result.stderr)
    ext, spice = folder / f"{cell}.ext", folder / f"{cell}.spice"
    if result.returncode != 0 or not ext.is_file() or not spice.is_file():
        raise WellError(f"Magic did not extract {cell}, see {folder / 'wells.log'}")
    return ext.read_text(), spice.read_text()


def write_wells(gds, reference, out, folder):
    cell, gds_area = dnwell_area(gds)
    ext, own = run_magic(gds, cell, Path(folder))
    unit, substrate, nodes = read_ext(ext, f"{folder}/{cell}.ext")
    check_unit(unit, nodes, gds_area)
    names = net_names(own, Path(reference).read_text())
    lines = diode_lines(well_geometry(unit, nodes), names, substrate)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(f"* well junctions of {cell}, from {gds}\n" + "\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.wells",
                                     description="Well junction diodes of a layout, per net, from Magic's extraction.")
    parser.add_argument("gds")
    parser.add_argument("reference", help="the layout's extraction with schematic net names, build/extracted/CELL.spice")
    parser.add_argument("out")
    parser.add_argument("--work", default="build/wells", help="folder for Magic's files")
    arguments = parser.parse_args(argv)
    try:
        lines = write_wells(arguments.gds, arguments.reference, arguments.out, arguments.work)
    except (WellError, OSError) as error:
        print(f"mbf.wells: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {len(lines)} well junctions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
