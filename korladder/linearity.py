"""End-point INL and DNL of a full code sweep.

The sweep file holds one row per point, as ngspice's wrdata writes it: the swept
index and the output voltage. Every index from 0 to 1023 must be present once
and in order; anything else is an error, since a partial sweep would hide the
codes that matter most. A sweep taken in Gray order applies code i ^ (i >> 1)
at index i.
"""

import argparse
import sys
from pathlib import Path

from korladder.wrdata import bench_file, print_figures, read_pairs

CODES = 1024


class SweepError(ValueError):
    """The sweep file is missing, short, out of order or unreadable."""


def gray(index):
    return index ^ (index >> 1)


def read_sweep(path, codes=CODES, gray_order=False):
    """Output voltages indexed by code."""
    volts = []
    for number, index, volt in read_pairs(path, SweepError, "sweep"):
        if abs(index - len(volts)) > 1e-6:
            raise SweepError(f"{path}:{number}: index {index:g} where {len(volts)} was due")
        volts.append(volt)
    if len(volts) != codes:
        raise SweepError(f"{path}: {len(volts)} codes, {codes} expected")
    if not gray_order:
        return volts
    by_code = [0.0] * codes
    for index, volt in enumerate(volts):
        by_code[gray(index)] = volt
    return by_code


def endpoint(volts):
    """INL, DNL and steps in LSB against the line through the first and last codes."""
    last = len(volts) - 1
    lsb = (volts[last] - volts[0]) / last
    if lsb <= 0:
        raise SweepError("the output does not rise from the first code to the last")
    inl = [(v - (volts[0] + k * lsb)) / lsb for k, v in enumerate(volts)]
    steps = [(b - a) / lsb for a, b in zip(volts, volts[1:])]
    dnl = [s - 1.0 for s in steps]
    return {"lsb": lsb, "inl": inl, "dnl": dnl, "steps": steps}


def worst(values):
    """Index and value of the largest magnitude; the first such index on a tie."""
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return index, values[index]


def figures(volts):
    result = endpoint(volts)
    inl_code, inl = worst(result["inl"])
    dnl_code, dnl = worst(result["dnl"])
    step_code = min(range(len(result["steps"])), key=lambda i: result["steps"][i])
    return {
        "lsb_mv": result["lsb"] * 1e3,
        "inl_max_lsb": abs(inl),
        "inl_code": inl_code,
        "dnl_max_lsb": abs(dnl),
        "dnl_code": dnl_code + 1,
        "step_min_lsb": result["steps"][step_code],
        "step_min_code": step_code + 1,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", nargs="?", help="wrdata file; default $SIGNOFF_DIR/linearity.dat")
    parser.add_argument("--gray", action="store_true", help="the sweep applied code i ^ (i >> 1) at index i")
    args = parser.parse_args(argv)
    path = bench_file(args.sweep, "linearity.dat")
    try:
        result = figures(read_sweep(path, gray_order=args.gray))
    except SweepError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
