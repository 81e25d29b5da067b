import math
import re
from collections.abc import Mapping

import numpy as np


class SpiceDataError(Exception):
    pass


class SpiceData(Mapping):
    """Vectors of one wrdata file, keyed by name, with the scale kept apart.

    The first column is always the scale. In a plot without a natural scale
    (op, or a plot made with setplot new) ngspice uses the plot's first
    vector, so the scale name can repeat a vector name further along the
    header. Lookup prefers the vectors and falls back to the scale.
    """

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def __getitem__(self, name):
        if name in self.vectors:
            return self.vectors[name]
        if name == self.scale_name:
            return self.scale
        have = ", ".join([self.scale_name, *self.vectors])
        raise SpiceDataError(f"{self.path}: no vector '{name}' (has {have})")

    def __iter__(self):
        return iter(self.vectors)

    def __len__(self):
        return len(self.vectors)

    def __contains__(self, name):
        return name in self.vectors or name == self.scale_name

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise SpiceDataError(f"{self.path}: vector '{name}' is complex, a real one is expected")
        return values

    def complex(self, name):
        values = self[name]
        if not np.iscomplexobj(values):
            raise SpiceDataError(f"{self.path}: vector '{name}' is real, a complex one is expected")
        return values

    def expect_scale(self, name):
        if self.scale_name != name:
            raise SpiceDataError(f"{self.path}: scale is '{self.scale_name}', expected '{name}'")
        return self.scale


def _columns(path, names):
    # Two equal names side by side are one complex vector (real, imaginary).
    columns = []
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns.append((name, index, index + 1))
            index += 2
        else:
            columns.append((name, index, None))
            index += 1

    seen = set()
    for name, _, _ in columns:
        if name in seen:
            raise SpiceDataError(f"{path}: vector '{name}' appears twice in the header")
        seen.add(name)
    return columns


def read(path, names=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Every name in names must be present, else SpiceDataError.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise SpiceDataError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceDataError(f"{path}: cannot read ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SpiceDataError(f"{path}: file is empty")

    header = lines[0].split()
    if not header:
        raise SpiceDataError(f"{path}: first line holds no vector names")
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise SpiceDataError(f"{path}: first line is not a header of names (wr_vecnames not set?)")
    if len(lines) < 2:
        raise SpiceDataError(f"{path}: header but no data rows")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise SpiceDataError(f"{path}:{number}: blank line inside the data (second plot or sweep?)")
        if len(fields) != len(header):
            raise SpiceDataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise SpiceDataError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise SpiceDataError(f"{path}:{number}: '{field}' is not a finite number")
            row.append(value)
        rows.append(row)
    table = np.array(rows, dtype=float)

    # VECTORS
    vectors = {}
    for name, first, second in _columns(path, header):
        if second is None:
            vectors[name] = table[:, first]
        else:
            vectors[name] = table[:, first] + 1j * table[:, second]
    data = SpiceData(str(path), header[0], table[:, 0], vectors)

    for name in names:
        data[name]
    return data


PRINTED_LINE = re.compile(r"\s*(\w+) = (\S+)\s*")


def printed(path, names=None):
    """{name: value} of the `name = value` lines that a deck or script echoed.

    With names, only those lines are read and each must be there. A name printed twice, a value
    that is not a number and a value that is not finite are refused.
    """
    try:
        text = open(path).read()
    except FileNotFoundError:
        raise SpiceDataError(f"{path}: file not found") from None
    except OSError as error:
        raise SpiceDataError(f"cannot read {path} ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = PRINTED_LINE.fullmatch(line)
        if not match or (names is not None and match[1] not in names):
            continue
        name, field = match[1], match[2]
        if name in found:
            raise SpiceDataError(f"{path}: {name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise SpiceDataError(f"{path}: {name}: '{field}' is not a number") from None
        if not math.isfinite(value):
            raise SpiceDataError(f"{path}: {name}: {field} is not a finite number")
        found[name] = value
    missing = [name for name in names or () if name not in found]
    if missing:
        raise SpiceDataError(f"{path}: no {', '.join(missing)}")
    return found
