"""Full-code INL and DNL of the model under mismatch, and its spectra.

The mismatch sigmas are those of the model's block runs under the kit's
mismatch models: the coarse string's unit resistors, and each buffer's
offset. Each model sample draws its units and offsets from them around the
nominal parameters of the same corner, and sweeps every code.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy

from korladder import model
from korladder.linearity import figures as linearity_figures

DISTRIBUTION_SEED = 1024  # model samples drawn for the record
INL_LIMIT = 1.5
DNL_LIMIT = 0.5
BUFFERS = ("even", "odd", "out")


class RecordError(ValueError):
    """A block run's parameter file is missing or incomplete."""


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no parameter file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    needed = [f"tap{k}" for k in range(33)] + [f"{b}_offset_low" for b in BUFFERS]
    missing = [name for name in needed if not isinstance(params.get(name), (int, float))]
    if missing:
        raise RecordError(f"{path}: no value for {', '.join(missing)}")
    return params


def units(params):
    taps = numpy.array([params[f"tap{k}"] for k in range(33)])
    return numpy.diff(taps)


def sigmas(samples):
    """Relative sigma of a coarse unit, and each buffer's offset sigma in volts."""
    if len(samples) < 2:
        raise RecordError(f"{len(samples)} mismatch samples; at least two are needed")
    relative = numpy.array([u / u.mean() - 1 for u in map(units, samples)])
    result = {"unit": float(relative.std(ddof=1))}
    for buffer in BUFFERS:
        offsets = numpy.array([s[f"{buffer}_offset_low"] for s in samples])
        result[buffer] = float(offsets.std(ddof=1))
    return result


def draw(nominal, sigma, rng):
    """One model sample: drawn units between the nominal end taps, drawn offsets."""
    params = dict(nominal)
    drawn = units(nominal) * (1 + sigma["unit"] * rng.standard_normal(32))
    taps = nominal["tap0"] + numpy.concatenate([[0.0], numpy.cumsum(drawn)])
    taps = nominal["tap0"] + (taps - taps[0]) * (nominal["tap32"] - nominal["tap0"]) / (taps[-1] - taps[0])
    params.update({f"tap{k}": float(v) for k, v in enumerate(taps)})
    for buffer in BUFFERS:
        shift = sigma[buffer] * rng.standard_normal()
        params[f"{buffer}_offset_low"] = nominal[f"{buffer}_offset_low"] + shift
        params[f"{buffer}_offset_high"] = nominal[f"{buffer}_offset_high"] + shift
    return params


def linearity(params, run):
    return linearity_figures(model.dc_transfer(params, run))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nominal", type=Path, help="model.json of the nominal block run")
    parser.add_argument("samples", type=Path, nargs="+", help="model.json of each mismatch block run")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--tone-draws", type=int, default=20, help="mismatch draws that also get the 10 kHz tone")
    parser.add_argument("--work", type=Path, default=Path("build/model_records"))
    parser.add_argument("--table", type=Path, help="write each draw's INL and DNL here (CSV)")
    args = parser.parse_args(argv)

    try:
        nominal = read_parameters(args.nominal)
        sigma = sigmas([read_parameters(path) for path in args.samples])
    except RecordError as error:
        print(f"distribution: {error}", file=sys.stderr)
        return 1
    args.work.mkdir(parents=True, exist_ok=True)
    print(f"mismatch block runs = {len(args.samples)}")
    print(f"unit_sigma_pct = {sigma['unit'] * 100:.4g}")
    for buffer in BUFFERS:
        print(f"{buffer}_offset_sigma_mv = {sigma[buffer] * 1e3:.4g}")

    try:
        # NOMINAL MODEL AND ITS SPECTRA
        static = linearity(nominal, args.work)
        print(f"nominal inl_lsb = {static['inl_max_lsb']:.4g}, dnl_lsb = {static['dnl_max_lsb']:.4g}")
        for label, cycles in (("10k", model.TONE_CYCLES), ("500k", 2047)):
            tone, power = model.model_tone(nominal, args.work, cycles=cycles, name=f"tone_{label}")
            numpy.savetxt(args.work / f"spectrum_{label}.csv", power, fmt="%.6e")
            frequency = cycles / model.TONE_SAMPLES * 1e3
            print(f"nominal tone {frequency:.2f} kHz: sfdr_db = {tone['sfdr_db']:.2f}, sinad_db = {tone['sinad_db']:.2f}")

        # MISMATCH DRAWS
        rng = numpy.random.default_rng(DISTRIBUTION_SEED)
        rows, sfdr = [], []
        for index in range(args.draws):
            params = draw(nominal, sigma, rng)
            static = linearity(params, args.work)
            rows.append((index, static["inl_max_lsb"], static["dnl_max_lsb"]))
            if index < args.tone_draws:
                tone, _ = model.model_tone(params, args.work, name="tone_draw")
                sfdr.append(tone["sfdr_db"])
    except (model.ModelError, ValueError) as error:
        print(f"distribution: {error}", file=sys.stderr)
        return 1

    inl = numpy.array([row[1] for row in rows])
    dnl = numpy.array([row[2] for row in rows])
    good = numpy.sum((inl <= INL_LIMIT) & (dnl <= DNL_LIMIT))
    print(f"draws = {len(rows)} (seed {DISTRIBUTION_SEED})")
    for name, values in (("inl_lsb", inl), ("dnl_lsb", dnl)):
        p50, p99, top = numpy.percentile(values, [50, 99]).tolist() + [values.max()]
        print(f"{name}: mean = {values.mean():.4g}, sigma = {values.std(ddof=1):.4g}, "
              f"median = {p50:.4g}, p99 = {p99:.4g}, max = {top:.4g}")
    print(f"yield = {good / len(rows) * 100:.2f} % ({good} of {len(rows)} within INL {INL_LIMIT} and DNL {DNL_LIMIT} LSB)")
    if sfdr:
        print(f"tone 10.01 kHz over {len(sfdr)} draws: sfdr_db min = {min(sfdr):.2f}, median = {numpy.median(sfdr):.2f}")
    edges = numpy.arange(0, max(INL_LIMIT, math.ceil(inl.max() * 10) / 10) + 0.1, 0.1)
    counts, _ = numpy.histogram(inl, edges)
    print("inl histogram (LSB, draws): " + ", ".join(f"{a:.1f}-{b:.1f}: {n}" for a, b, n in zip(edges, edges[1:], counts)))
    if args.table:
        args.table.write_text("# written by make model_records (korladder/distribution.py)\ndraw,inl_lsb,dnl_lsb\n" + "".join(f"{i},{a:.5f},{b:.5f}\n" for i, a, b in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
