"""Reading ngspice's wrdata files of one swept vector."""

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


def bench_file(path, name):
    """The given file, or the bench's output of that name in $SIGNOFF_DIR."""
    return Path(path) if path else Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
