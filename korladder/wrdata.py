"""Reading ngspice's wrdata files."""

import math
import os
from pathlib import Path


def read_pairs(path, error, what):
    """(x, y) rows of a two-column wrdata file; error is the exception to raise."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no {what} file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise error(f"{path}:{number}: expected two columns, got {line!r}")
        try:
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise error(f"{path}:{number}: not a finite number in {line!r}")
        rows.append((number, x, y))
    return rows


def read_columns(path, names, error):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames.

    Every name in names must have a column; the scale is also given as "time".
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise error(f"{path}: too few lines")
    header = [vector_name(x) for x in lines[0].split()]
    missing = [n for n in names if n not in header]
    if missing:
        raise error(f"{path}: no column for {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(x) for x in values):
            raise error(f"{path}:{number}: not a finite number in {line!r}")
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns[header[0]]
    if any(b < a for a, b in zip(time, time[1:])):
        raise error(f"{path}: time runs backwards")
    columns["time"] = time
    return columns


def vector_name(field):
    """v(vout) or v(xdac.q0_pin) to vout or q0."""
    name = field.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    name = name.split(".")[-1]
    return name[:-4] if name.endswith("_pin") else name


def bench_file(path, name):
    """The given file, or the bench's output of that name in $SIGNOFF_DIR."""
    return Path(path) if path else Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
