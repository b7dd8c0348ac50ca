"""Settling time of the full-scale steps of a transient.

The waveform file holds time and output voltage, as ngspice's wrdata writes
it. Each step is given by the time its code changes and the end of its hold;
the final value is the output averaged over the last part of the hold, and the
settling time is the last moment the output lies outside the band around it.
"""

import argparse
import sys
from pathlib import Path

from korladder.wrdata import bench_file, print_figures, read_pairs


# The settle bench's steps, each from the edge that samples its code to the
# next such edge.
RISE = (3.95e-6, 6.95e-6)
FALL = (6.95e-6, 10e-6)


class WaveformError(ValueError):
    """The waveform file is missing, short, garbled or does not cover a step."""


def read_waveform(path):
    times, volts = [], []
    for number, t, v in read_pairs(path, WaveformError, "waveform"):
        if times and t < times[-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        times.append(t)
        volts.append(v)
    if len(times) < 2:
        raise WaveformError(f"{path}: too few points")
    return times, volts


def settling_time(times, volts, start, end, band, final_window=0.1):
    """Seconds from start until the output stays within band of its final value.

    The final value is the mean over the last final_window share of the hold.
    A step whose hold is not covered by the waveform is an error.
    """
    if start < times[0] or end > times[-1] or end <= start:
        raise WaveformError(f"the waveform ({times[0]:g} to {times[-1]:g} s) does not cover {start:g} to {end:g} s")
    tail_start = end - final_window * (end - start)
    tail = [v for t, v in zip(times, volts) if tail_start <= t <= end]
    if not tail:
        raise WaveformError("no points in the final window")
    final = sum(tail) / len(tail)
    last_out = start
    for t, v in zip(times, volts):
        if start <= t <= end and abs(v - final) > band:
            last_out = t
    return last_out - start, final


def step_figures(times, volts, rise, fall, band):
    """Rise and fall are (start, end) pairs; returns both times and the worse."""
    rise_time, rise_final = settling_time(times, volts, *rise, band)
    fall_time, fall_final = settling_time(times, volts, *fall, band)
    if rise_final <= fall_final:
        raise WaveformError("the rising step does not end above the falling one")
    return {
        "settle_rise_ns": rise_time * 1e9,
        "settle_fall_ns": fall_time * 1e9,
        "full_scale_ns": max(rise_time, fall_time) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file; default $SIGNOFF_DIR/settle.dat")
    parser.add_argument("--rise", nargs=2, type=float, default=RISE, metavar=("START", "END"))
    parser.add_argument("--fall", nargs=2, type=float, default=FALL, metavar=("START", "END"))
    parser.add_argument("--band", type=float, default=0.5e-3, help="volts, 0.5 LSB")
    args = parser.parse_args(argv)
    path = bench_file(args.waveform, "settle.dat")
    try:
        times, volts = read_waveform(path)
        result = step_figures(times, volts, args.rise, args.fall, args.band)
    except WaveformError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
