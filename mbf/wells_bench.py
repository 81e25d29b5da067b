import argparse
import math
import re
import sys
from pathlib import Path

from mbf.model_bench import BenchError, compose, environment, run_spice
from mbf.spicedata import SpiceDataError, read
from mbf.wells import PS2NW, PW2DN

ROOT = Path(__file__).resolve().parent.parent
DECK = "benches/wells.spice"
OTA_WELLS = "build/layout/mbf_ota_wells.spice"
SCHEMATIC_WELLS = ("mbf_bias", "mbf_servo")
KIT_CARDS = "sky130A/libs.tech/ngspice/parasitics/{model}.model.spice"
# The cards take their capacitance from corner multipliers that the combined library does not
# define. They are set to zero, because the extraction and the schematics already carry each
# well's capacitance, so the diodes add junction current only.
CAPACITANCE_OFF = [f".param sky130_fd_pr__model__parasitic__diode_{kind}__{side}junction_mult=0"
                   for kind in ("pw2dn", "ps2nw") for side in ("a", "p")]
INPUT_NODES = ("innn", "inpn", "innp", "inpp")
NODES = ("vdd", "vcm", "vs", "out") + INPUT_NODES
WELL_CAPACITOR = re.compile(r"^(CJ\w+)\s+(\S+)\s+(\S+)\s+\S+\s*;\s*(p-well|n-well),\s*([0-9.]+)\s*um2,"
                            r"\s*([0-9.]+)\s*um\b")


# WELL DIODES

def schematic_wells(text, cell):
    """D lines beside every well capacitor of a schematic, from the geometry in its comment."""
    lines = []
    for line in text.splitlines():
        if not line.startswith("CJ"):
            continue
        match = WELL_CAPACITOR.match(line)
        if not match:
            raise BenchError(f"{cell}: {line.split()[0]} gives no well kind, area in um2 and perimeter in um")
        name, well, other, kind, area, perimeter = match.groups()
        if kind == "p-well":
            if other != "VDD":
                raise BenchError(f"{cell}: {name} puts a p-well on {other}, its deep n-well sits on VDD")
            lines.append(f"DW{name[2:]} {well} {other} {PW2DN} area={area} pj={perimeter}")
        else:
            if other != "VSS":
                raise BenchError(f"{cell}: {name} puts an n-well on {other}, the substrate is VSS")
            lines.append(f"DW{name[2:]} {other} {well} {PS2NW} area={area} pj={perimeter}")
    if not lines:
        raise BenchError(f"{cell}: no well capacitor")
    return lines


def subcircuit_nets(text, cell):
    inside, nets = False, set()
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", cell]:
            inside, nets = True, {word for word in words[2:] if "=" not in word}
        elif inside and words and words[0].lower() == ".ends":
            return nets
        elif inside and words and words[0][0] in "XMCRDxmcrd":
            nets.update(word for word in words[1:] if "=" not in word)
    raise BenchError(f"the netlist has no subcircuit {cell}")


def insert_diodes(text, cell, lines):
    """The netlist with lines placed at the end of subcircuit cell, each on nets that it holds."""
    nets = subcircuit_nets(text, cell)
    for line in lines:
        words = line.split()
        if len(words) != 6 or words[3] not in (PW2DN, PS2NW):
            raise BenchError(f"{cell}: {line!r} is not a well diode")
        for net in words[1:3]:
            if net not in nets:
                raise BenchError(f"{cell}: {words[0]} is on {net}, which {cell} does not hold")
    out, inside, placed = [], False, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            out.extend(lines)
            inside, placed = False, True
        out.append(line)
    if not placed:
        raise BenchError(f"subcircuit {cell} has no .ends")
    return "\n".join(out) + "\n"


def diode_names(cells):
    """ngspice names of every well diode of the channel."""
    paths = {"mbf_ota": "xdut.xota", "mbf_bias": "xdut.xbias", "mbf_servo": "xdut.xservo"}
    return [f"d.{paths[cell]}.{line.split()[0].lower()}" for cell, lines in cells.items() for line in lines]


# DECK

def wells_deck(deck, header, netlist, cards, currents):
    text = compose(deck, header, netlist)
    lines = text.splitlines()
    if cards:
        lines[3:3] = CAPACITANCE_OFF + [f".include {card}" for card in cards]
    probes = [f"let i{index} = @{name}[id]" for index, name in enumerate(currents)]
    if probes:
        probes.append("wrdata currents.dat " + " ".join(f"i{index}" for index in range(len(currents))))
    marker = lines.index("* WELL CURRENTS")
    lines[marker:marker + 1] = probes
    return "\n".join(lines) + "\n"


# FIGURES

def _single(data, name):
    values = data.real(name)
    if len(values) != 1:
        raise BenchError(f"{data.path}: {name} has {len(values)} rows, one is expected")
    return float(values[0])


def figures(without, with_wells, currents, names):
    """Shifts that the well junctions make at the input nodes and at VS, and their currents."""
    before = {node: _single(without, f"{node}_dc") for node in NODES}
    after = {node: _single(with_wells, f"{node}_dc") for node in NODES}
    shift = {node: 1e3 * (after[node] - before[node]) for node in NODES}

    values = {"vs_offset_mv": 1e3 * abs(after["vs"] - after["vcm"]), "vs_shift_mv": abs(shift["vs"]),
              "out_shift_mv": shift["out"]}
    for node in INPUT_NODES:
        values[f"{node}_shift_mv"] = shift[node]
    values["body_forward_mv"] = 1e3 * max(after["innn"], after["inpn"], after["vdd"] - after["innp"],
                                          after["vdd"] - after["inpp"])
    values["nmos_body_offset_mv"] = shift["innn"] - shift["inpn"]
    values["pmos_body_offset_mv"] = shift["innp"] - shift["inpp"]

    # Current into the node: a p-well diode has the node as its anode, an n-well diode as its cathode
    for node in INPUT_NODES:
        anode = [index for index, name in enumerate(names) if name.endswith(f".dwp{node}")]
        cathode = [index for index, name in enumerate(names) if name.endswith(f".dwn{node}")]
        if len(anode) + len(cathode) != 1:
            raise BenchError(f"input node {node} has {len(anode) + len(cathode)} well diodes, one expected")
        current = _single(currents, f"i{(anode + cathode)[0]}")
        values[f"{node}_well_pa"] = 1e12 * (-current if anode else current)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.wells_bench",
                                     description="The channel's operating point with the well junction diodes.")
    parser.add_argument("--ota-wells", default=OTA_WELLS, help="well diodes of the drawn OTA (make extracted)")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist_path = Path(environment("SIGNOFF_NETLIST"))
        kit = Path(environment("PDK_ROOT"))
        cards = [kit / KIT_CARDS.format(model=model) for model in (PW2DN, PS2NW)]
        for card in cards:
            if not card.is_file():
                raise BenchError(f"{card} does not exist")

        ota = Path(arguments.ota_wells)
        if not ota.is_file():
            raise BenchError(f"{ota} does not exist; make extracted writes it")
        cells = {"mbf_ota": [line for line in ota.read_text().splitlines() if line and not line.startswith("*")]}
        for cell in SCHEMATIC_WELLS:
            cells[cell] = schematic_wells((ROOT / "circuit" / f"{cell}.spice").read_text(), cell)

        plain = netlist_path.read_text()
        text = plain
        for cell, lines in cells.items():
            text = insert_diodes(text, cell, lines)
        wells_netlist = folder / "cells_wells.spice"
        wells_netlist.write_text(text)
        names = diode_names(cells)

        without = run_spice(wells_deck(DECK, header, str(netlist_path), [], []), folder / "without")
        with_wells = run_spice(wells_deck(DECK, header, str(wells_netlist), cards, names), folder / "with")
        values = figures(read(without / "nodes.dat"), read(with_wells / "nodes.dat"),
                         read(with_wells / "currents.dat"), names)
    except (BenchError, SpiceDataError, OSError) as error:
        print(f"mbf.wells_bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if not math.isfinite(value):
            print(f"mbf.wells_bench: {name} is not a finite number ({value})", file=sys.stderr)
            return 1
    for name, value in values.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
