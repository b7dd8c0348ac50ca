"""DNL at the 31 coarse boundaries of Gray-order linearity sweeps, and the
largest difference between two sweeps at any boundary."""

import argparse
import sys

from korladder.linearity import SweepError, endpoint, read_sweep

FINE = 32
CODES = 1024


def boundaries(path):
    """DNL (LSB) of the step into each code 32k, k = 1 to 31, and the INL of every code."""
    result = endpoint(read_sweep(path, gray_order=True))
    return [result["dnl"][code - 1] for code in range(FINE, CODES, FINE)], result["inl"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", nargs="+", metavar="NAME=FILE", help="linearity.dat of a run, under a name")
    args = parser.parse_args(argv)
    named = [item.split("=", 1) for item in args.sweeps]
    if any(len(pair) != 2 for pair in named) or len(named) > 2:
        parser.error("give one or two NAME=FILE")
    try:
        data = {name: boundaries(path) for name, path in named}
    except SweepError as error:
        print(f"boundaries: {error}", file=sys.stderr)
        return 1

    for name, (dnl, _) in data.items():
        print(f"{name}_boundary_dnl_mean_lsb = {sum(dnl) / len(dnl):.5f}")
        print(f"{name}_boundary_dnl_min_lsb = {min(dnl):.5f}")
        print(f"{name}_boundary_dnl_max_lsb = {max(dnl):.5f}")
    if len(data) == 2:
        (first, second), (dnl_a, inl_a), (dnl_b, inl_b) = data, *data.values()
        step = max(range(len(dnl_a)), key=lambda k: abs(dnl_a[k] - dnl_b[k]))
        code = max(range(CODES), key=lambda k: abs(inl_a[k] - inl_b[k]))
        print(f"{first}_minus_{second}_boundary_dnl_max_lsb = {abs(dnl_a[step] - dnl_b[step]):.5f}")
        print(f"{first}_minus_{second}_boundary_dnl_code = {(step + 1) * FINE}")
        print(f"{first}_minus_{second}_inl_max_lsb = {abs(inl_a[code] - inl_b[code]):.5f}")
        print(f"{first}_minus_{second}_inl_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
