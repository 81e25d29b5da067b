import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# GRID AND DEVICES
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff")
TEMPS = (0, 27, 70)
LENGTHS = (0.5, 1, 2, 4, 8)  # um
WIDTH = 4.0  # um
DIFFUSION = 0.29  # um, source and drain extension
VDS = 0.25
VGS_STEPS = (0.0, 0.5, 0.025)
VBS_STEPS = (-0.3, 0.4, 0.025)   # forward to 0.4 V for the body-diode loads
GMIN = 1e-15

COLUMNS = ("L", "VGS", "VBS", "VDS", "ID", "GM", "GMB", "GDS", "GM_ID", "GMB_ID", "IB", "GJ")
PER_WIDTH = ("ID", "GM", "GMB", "GDS", "IB", "GJ")
RATIOS = ("GM_ID", "GMB_ID")
FORMAT = "mbf.tables"

# Only the transistor and diode parts of each kit section are loaded. Parsing the
# whole library through .lib costs about 12 s per run.
MODEL_FILES = (
    "continuous/parameters_fet_{corner}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_diodes.spice",
    "corners/{corner}.spice",
    "corners/{corner}/specialized_cells.spice",
)

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

LOG_PROBLEM = re.compile(
    r"error|fatal|abort|fail|singular|iteration limit|too small|not found|no such|can't|cannot|"
    r"unable|undefined|unknown|out of range|not a valid|ignored", re.I)


class TableError(Exception):
    pass


def grid(start, stop, step):
    count = round((stop - start) / step)
    return np.round(start + step * np.arange(count + 1), 9)


VGS_GRID = grid(*VGS_STEPS)
VBS_GRID = grid(*VBS_STEPS)


def junctions(width=WIDTH):
    """Stated junction geometry in um and um^2, as written on each instance."""
    area = round(width * DIFFUSION, 9)
    perimeter = round(2 * (width + DIFFUSION), 9)
    return {"AS": area, "AD": area, "PS": perimeter, "PD": perimeter}


def polarity(device):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    return 1 if device.startswith("nfet") else -1


def file_name(device, corner, temp):
    return f"{device}_{corner}_{temp:g}C.csv"


# DECK
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    if not Path(root, "sky130A").is_dir():
        raise TableError(f"PDK_ROOT={root} holds no sky130A folder")
    return Path(root)


def model_lines(corner, root=None):
    """The parameter and include cards of the kit's .lib section for this corner, transistors and diodes only."""
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    folder = (root or pdk_root()) / "sky130A/libs.tech/combined"
    library = folder / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"{library} is missing")
    section = re.search(rf"^\.lib {corner}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not section:
        raise TableError(f"{library} has no section {corner}")

    wanted = [name.format(corner=corner) for name in MODEL_FILES]
    params, includes = [], {}
    for line in section[1].splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".param":
            params.append(line.strip())
        elif words[0] == ".include":
            includes[words[1].strip("\"'")] = folder / words[1].strip("\"'")
        else:
            raise TableError(f"{library} section {corner}: unexpected card {line.strip()!r}")

    lines = list(params)
    for name in wanted:
        if name not in includes:
            raise TableError(f"{library} section {corner} no longer includes {name}")
        if not includes[name].is_file():
            raise TableError(f"model file {includes[name]} is missing")
        lines.append(f".include {includes[name]}")
    return lines


def volts(value):
    return f"{value + 0.0:g}"


def deck(device, corner, temp, root=None):
    sign = polarity(device)
    model = f"sky130_fd_pr__{device}"
    geometry = junctions()
    lines = [f"* body sweep of {model} at {corner} {temp:g} C"]
    lines += model_lines(corner, root)
    lines += [f".option gmin={GMIN:g}", f".temp {temp:g}", ""]

    # Source at ground, so PMOS terminals sit at negative voltages
    lines += [f"VG g 0 {volts(sign * VGS_GRID[-1])}", "VB b 0 0", f"VD d 0 {volts(sign * VDS)}", ""]
    for index, length in enumerate(LENGTHS, 1):
        lines += [
            f"VD{index} d d{index} 0",
            f"VB{index} b b{index} 0",
            f"XM{index} d{index} g 0 b{index} {model} w={WIDTH:g} l={length:g} nf=1 "
            + " ".join(f"{key.lower()}={value:g}" for key, value in geometry.items()),
        ]

    vectors = " ".join(sweep_vectors(device))
    start, stop, step = VBS_STEPS
    gate_start, gate_stop, gate_step = VGS_STEPS
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # Operating-point vectors must be saved before the sweep, or wrdata repeats the last point
        f"save {vectors}",
        f"dc VB {volts(sign * start)} {volts(sign * stop)} {volts(sign * step)} "
        f"VG {volts(sign * gate_start)} {volts(sign * gate_stop)} {volts(sign * gate_step)}",
        f"wrdata sweep.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_vector(device, index, parameter):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{parameter}]"


OPERATING_POINT = ("id", "gm", "gmbs", "gds", "ibd", "ibs", "gbd", "gbs")


def sweep_vectors(device):
    vectors = ["v(g)", "v(b)"]
    for index in range(1, len(LENGTHS) + 1):
        vectors += [f"i(vd{index})", f"i(vb{index})"]
        vectors += [device_vector(device, index, parameter) for parameter in OPERATING_POINT]
    return vectors


# RUN AND PARSE
def read_sweep(path, device):
    """Columns of ngspice's wrdata output by vector name, checked against the deck."""
    expected = ["v-sweep"] + sweep_vectors(device)
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read ngspice output ({error.strerror})") from None
    if not lines:
        raise TableError(f"{path}: ngspice wrote no data")
    names = lines[0].split()
    if names != expected:
        missing = [name for name in expected if name not in names]
        raise TableError(f"{path}: unexpected vector header; missing {missing or 'none'}, got {names[:4]}...")

    # Data rows
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed line {line.strip()[:80]!r}") from None
        if len(values) != len(names):
            raise TableError(f"{path}:{number}: {len(values)} values for {len(names)} vectors")
        rows.append(values)

    expected_rows = len(VGS_GRID) * len(VBS_GRID)
    if len(rows) != expected_rows:
        raise TableError(f"{path}: {len(rows)} sweep points, expected {expected_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: NaN or infinite value in ngspice output")
    return {name: data[:, column] for column, name in enumerate(names)}


def grid_index(values, axis, what, path):
    position = (values - axis[0]) / (axis[1] - axis[0])
    index = np.rint(position).astype(int)
    if np.any(np.abs(position - index) > 1e-6) or index.min() < 0 or index.max() >= len(axis):
        raise TableError(f"{path}: {what} values off the sweep grid")
    return index


def agree(measured, expected, what):
    error = np.abs(measured - expected)
    if np.any(error > 1e-3 * (np.abs(measured) + np.abs(expected)) + 1e-14):
        worst = np.argmax(error)
        raise TableError(f"{what}: sense source {measured[worst]:.4e} A against {expected[worst]:.4e} A "
                         "from the operating point")


def assemble(vectors, device, path):
    """Table rows from one run's vectors, in the table's sign convention."""
    sign = polarity(device)
    gate = grid_index(sign * vectors["v(g)"], VGS_GRID, "gate", path)
    body = grid_index(sign * vectors["v(b)"], VBS_GRID, "body", path)
    order = gate * len(VBS_GRID) + body
    if len(set(order.tolist())) != len(order):
        raise TableError(f"{path}: sweep points repeat")

    blocks = []
    for index, length in enumerate(LENGTHS, 1):
        point = {parameter: vectors[device_vector(device, index, parameter)] for parameter in OPERATING_POINT}

        # A vector that stays flat over the sweep was evaluated once, not saved per point
        for parameter, values in point.items():
            if np.ptp(values) == 0:
                raise TableError(f"{path}: {parameter} of L={length:g} is constant over the sweep")

        # The sense sources must agree with the device's own currents, which also proves the naming
        drain = sign * vectors[f"i(vd{index})"]
        body_current = sign * vectors[f"i(vb{index})"]
        agree(drain, point["id"] - point["ibd"], f"{path}: drain current of L={length:g}")
        agree(body_current, point["ibd"] + point["ibs"], f"{path}: body current of L={length:g}")
        if np.any(point["id"] <= 0):
            raise TableError(f"{path}: channel current of L={length:g} is not positive everywhere")

        block = np.empty((len(order), len(COLUMNS)))
        block[:, COLUMNS.index("L")] = length * 1e-6
        block[:, COLUMNS.index("VGS")] = VGS_GRID[gate]
        block[:, COLUMNS.index("VBS")] = VBS_GRID[body]
        block[:, COLUMNS.index("VDS")] = VDS
        block[:, COLUMNS.index("ID")] = point["id"]
        block[:, COLUMNS.index("GM")] = point["gm"]
        block[:, COLUMNS.index("GMB")] = point["gmbs"]
        block[:, COLUMNS.index("GDS")] = point["gds"]
        block[:, COLUMNS.index("GM_ID")] = point["gm"] / point["id"]
        block[:, COLUMNS.index("GMB_ID")] = point["gmbs"] / point["id"]
        block[:, COLUMNS.index("IB")] = body_current
        block[:, COLUMNS.index("GJ")] = point["gbd"] + point["gbs"]
        blocks.append(block[np.argsort(order)])

    table = np.vstack(blocks)
    if not np.all(np.isfinite(table)):
        raise TableError(f"{path}: NaN or infinite value in the table")
    return table


def check_log(path):
    text = Path(path).read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if LOG_PROBLEM.search(line)]
    if problems:
        raise TableError(f"{path}: ngspice reported: {'; '.join(problems[:3])}")


def header(device, corner, temp):
    geometry = junctions()
    meta = {
        "format": FORMAT,
        "device": device,
        "model": f"sky130_fd_pr__{device}",
        "corner": corner,
        "temp": f"{temp:g}",
        "W": f"{WIDTH * 1e-6:g}",
        "AS": f"{geometry['AS'] * 1e-12:g}",
        "AD": f"{geometry['AD'] * 1e-12:g}",
        "PS": f"{geometry['PS'] * 1e-6:g}",
        "PD": f"{geometry['PD'] * 1e-6:g}",
        "VDS": f"{VDS:g}",
        "gmin": f"{GMIN:g}",
        "units": "SI; VGS, VBS and VDS are magnitudes, positive VBS is forward body bias",
        "ID": "channel current from the BSIM4 operating point; the drain pin also carries the drain junction current",
        "IB": "body pin current, source and drain junctions together, positive when they conduct forward",
    }
    lines = ["# generated by mbf.tables from ngspice DC sweeps; rebuild with python3 -m mbf.tables"]
    lines += [f"# {key} = {value}" for key, value in meta.items()]
    return lines


def write_table(path, device, corner, temp, table):
    lines = header(device, corner, temp) + [",".join(COLUMNS)]
    lines += [",".join(f"{value:.9g}" for value in row) for row in table]
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def build_one(device, corner, temp, out, root):
    # Run folder
    name = file_name(device, corner, temp)
    folder = out / "runs" / name.removesuffix(".csv")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(device, corner, temp, root))

    # Simulation
    started = time.monotonic()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise TableError(f"ngspice exited with code {done.returncode}; see {folder / 'ngspice.log'}")
    check_log(folder / "ngspice.log")

    # Table
    table = assemble(read_sweep(folder / "sweep.txt", device), device, folder / "sweep.txt")
    write_table(out / name, device, corner, temp, table)
    return out / name, len(table), time.monotonic() - started


def cases(only):
    if not only:
        return [(device, corner, temp) for device in DEVICES for corner in CORNERS for temp in TEMPS]
    chosen = []
    for text in only:
        parts = text.split(":")
        if len(parts) != 3:
            raise TableError(f"--only {text!r}: write it as device:corner:temp, e.g. nfet_01v8:tt:27")
        device, corner, temp = parts
        polarity(device)
        if corner not in CORNERS:
            raise TableError(f"--only {text!r}: corner is one of {', '.join(CORNERS)}")
        if not re.fullmatch(r"-?\d+", temp) or int(temp) not in TEMPS:
            raise TableError(f"--only {text!r}: temp is one of {', '.join(map(str, TEMPS))}")
        chosen.append((device, corner, int(temp)))
    return chosen


def build(out, jobs=None, only=None):
    """Run every case, write its table and return the number of failed runs."""
    chosen = cases(only)
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    root = pdk_root()
    for corner in sorted({corner for _, corner, _ in chosen}):
        model_lines(corner, root)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # Parallel runs
    failures = 0
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        futures = {pool.submit(build_one, *case, out, root): case for case in chosen}
        for future in concurrent.futures.as_completed(futures):
            device, corner, temp = futures[future]
            try:
                path, rows, seconds = future.result()
            except TableError as error:
                failures += 1
                print(f"FAILED {file_name(device, corner, temp)}: {error}", flush=True)
                continue
            table = read(path)
            current = table.lookup("ID", 1, VGS_GRID[-1], 0.0)
            junction = table.lookup("IB", 1, 0.0, VBS_GRID[-1])
            print(f"{path}: {rows} rows in {seconds:.1f} s, L=1 um: ID(0.5 V, 0 V) {current:.3e} A/um, "
                  f"IB(VBS {VBS_GRID[-1]:+g} V) {junction:.3e} A/um", flush=True)
    print(f"{len(chosen) - failures} of {len(chosen)} tables in {time.monotonic() - started:.1f} s", flush=True)
    return failures


# LOADER
class Table:
    """One device, corner and temperature. Values come back per um of width, ratios as stored.

    IB and GJ scale with width only as far as the junction perimeter does, because PS and PD
    carry a fixed 2 x 0.29 um end term.
    """

    def __init__(self, path, meta, lengths, vgs, vbs, data):
        self.path = path
        self.meta = meta
        self.device = meta["device"]
        self.corner = meta["corner"]
        self.temp = float(meta["temp"])
        self.width_um = float(meta["W"]) * 1e6
        self.lengths_um = lengths
        self.vgs = vgs
        self.vbs = vbs
        self.data = data  # column -> array[length, vgs, vbs]

    def _length_index(self, L):
        matches = np.flatnonzero(np.isclose(self.lengths_um, L, rtol=1e-6, atol=0))
        if len(matches) != 1:
            raise TableError(f"{self.path}: no length L={L:g} um; lengths are "
                             f"{', '.join(f'{value:g}' for value in self.lengths_um)} um")
        return matches[0]

    def _scale(self, column):
        if column in PER_WIDTH:
            return 1 / self.width_um
        if column in RATIOS:
            return 1.0
        raise TableError(f"{self.path}: no column {column!r}; columns are {', '.join(PER_WIDTH + RATIOS)}")

    def _check_range(self, name, value, axis):
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise TableError(f"{self.path}: {name}={value:g} V is outside {axis[0]:g} to {axis[-1]:g} V")

    def _along_vgs(self, column, L, vbs):
        """The column at one length and VBS, interpolated in VBS, for every VGS of the grid."""
        self._check_range("vbs", vbs, self.vbs)
        values = self.data[column][self._length_index(L)]
        return np.array([np.interp(vbs, self.vbs, row) for row in values])

    def lookup(self, column, L, vgs, vbs):
        """Bilinear in VGS and VBS on the grid, at a tabulated length (um) only."""
        scale = self._scale(column)
        self._check_range("vgs", vgs, self.vgs)
        return float(np.interp(vgs, self.vgs, self._along_vgs(column, L, vbs))) * scale

    def vgs_for(self, L, vbs, id_per_um):
        """VGS at which lookup('ID', L, vgs, vbs) gives id_per_um (A/um)."""
        current = self._along_vgs("ID", L, vbs) / self.width_um
        if np.any(np.diff(current) <= 0):
            raise TableError(f"{self.path}: ID does not rise with VGS at L={L:g} um, VBS={vbs:g} V")
        if not current[0] <= id_per_um <= current[-1]:
            raise TableError(f"{self.path}: ID={id_per_um:.3e} A/um is outside {current[0]:.3e} to "
                             f"{current[-1]:.3e} A/um at L={L:g} um, VBS={vbs:g} V")
        return float(np.interp(id_per_um, current, self.vgs))


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read table ({error.strerror}); build it with python3 -m mbf.tables") from None

    meta, rows, columns = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if equals:
                meta[key.strip()] = value.strip()
            continue
        fields = [field.strip() for field in line.split(",")]
        if columns is None:
            if tuple(fields) != COLUMNS:
                raise TableError(f"{path}:{number}: expected the column line {','.join(COLUMNS)}")
            columns = fields
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed row {line[:80]!r}") from None
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise TableError(f"{path}:{number}: row needs {len(COLUMNS)} finite values")
        rows.append(values)

    # Metadata and grid
    if columns is None or not rows:
        raise TableError(f"{path}: empty table")
    for key in ("format", "device", "corner", "temp", "W", "VDS"):
        if key not in meta:
            raise TableError(f"{path}: metadata {key} is missing")
    if meta["format"] != FORMAT:
        raise TableError(f"{path}: format is {meta['format']!r}, not {FORMAT}")

    data = np.array(rows)
    lengths, vgs, vbs = (np.unique(data[:, COLUMNS.index(name)]) for name in ("L", "VGS", "VBS"))
    shape = (len(lengths), len(vgs), len(vbs))
    if len(data) != math.prod(shape) or len(np.unique(data[:, :3], axis=0)) != len(data):
        raise TableError(f"{path}: rows do not fill the L, VGS, VBS grid once each")
    if min(len(vgs), len(vbs)) < 2:
        raise TableError(f"{path}: the grid needs at least two VGS and two VBS points")
    data = data[np.lexsort((data[:, 2], data[:, 1], data[:, 0]))]
    by_column = {name: data[:, index].reshape(shape) for index, name in enumerate(COLUMNS)}
    return Table(path, meta, lengths * 1e6, vgs, vbs, by_column)


def load(device, corner, temp, folder="build/tables"):
    """The table of one device (short name), corner and temperature (C)."""
    path = Path(folder) / file_name(device, corner, temp)
    table = read(path)
    if (table.device, table.corner, table.temp) != (device, corner, float(temp)):
        raise TableError(f"{path}: holds {table.device} {table.corner} {table.temp:g} C, "
                         f"not {device} {corner} {temp:g} C")
    return table


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.tables", description="Build body-sweep gm/ID tables.")
    parser.add_argument("--out", default="build/tables", help="output folder (default build/tables)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs (default: cores)")
    parser.add_argument("--only", action="append", metavar="DEVICE:CORNER:TEMP", help="build only this case")
    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        failures = build(arguments.out, arguments.jobs, arguments.only)
    except TableError as error:
        print(f"mbf.tables: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
