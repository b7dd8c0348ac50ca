"""Device sizes from gm/ID targets.

A plan lists each device of a block with its type, length, gm/ID and drain
current. The width follows from the current density that the kit's table gives
at that gm/ID and length; W*L and the threshold mismatch it implies are printed
beside it, since offset sets the area of the matched devices.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from korladder import gmid

# threshold mismatch of sg13_hv devices, mV*um
AVT_MV_UM = {"nmos": 7.0, "pmos": 4.5}


def interpolate(x, xs, ys):
    pairs = sorted(zip(xs, ys))
    if not pairs or x < pairs[0][0] or x > pairs[-1][0]:
        raise ValueError(f"{x} lies outside the table ({pairs[0][0]:.3g} to {pairs[-1][0]:.3g})")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pairs[-1][1]


def operating_point(table, length_um, gm_id):
    """Current density and the rest of the row at one gm/ID, strong-inversion side."""
    rows = [r for r in table if r["l_um"] == length_um]
    if not rows:
        lengths = sorted({r["l_um"] for r in table})
        raise ValueError(f"no table at L = {length_um} um; the tables hold {lengths}")
    peak = max(range(len(rows)), key=lambda i: rows[i]["gm_id"])
    branch = rows[peak:]
    xs = [r["gm_id"] for r in branch]
    return {key: interpolate(gm_id, xs, [r[key] for r in branch]) for key in ("id_per_um", "vgs", "vdsat", "gm_gds", "ft_hz", "vth")}


def size(table, kind, length_um, gm_id, current_a):
    point = operating_point(table, length_um, gm_id)
    width = current_a / point["id_per_um"]
    area = width * length_um
    return dict(point, w_um=width, area_um2=area, sigma_vth_mv=AVT_MV_UM[kind] / math.sqrt(area))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan", type=Path)
    parser.add_argument("--corner", default="tt", choices=sorted(gmid.CORNERS))
    parser.add_argument("--tables", default="build/gmid", type=Path)
    args = parser.parse_args(argv)

    plan = tomllib.loads(args.plan.read_text())
    tables = {kind: gmid.read(args.tables / f"{kind}_{args.corner}.csv") for kind in ("nmos", "pmos")}
    print(f"{'device':<12} {'type':<5} {'L/um':>6} {'gm/ID':>6} {'ID/uA':>7} {'W/um':>8} {'WL/um2':>8} {'VGS':>6} {'Vdsat':>6} {'gm/gds':>7} {'sVth/mV':>8}")
    for name, row in plan["device"].items():
        kind = row["type"]
        result = size(tables[kind], kind, row["l"], row["gm_id"], row["id_ua"] * 1e-6)
        print(f"{name:<12} {kind:<5} {row['l']:>6.2f} {row['gm_id']:>6.1f} {row['id_ua']:>7.2f} "
              f"{result['w_um']:>8.2f} {result['area_um2']:>8.1f} {result['vgs']:>6.3f} {result['vdsat']:>6.3f} "
              f"{result['gm_gds']:>7.1f} {result['sigma_vth_mv']:>8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
