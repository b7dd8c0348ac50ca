"""Code-change glitch of the whole-circuit transient.

The waveform file is ngspice's wrdata with a single time column and a header
of vector names holding at least vout and the bench's code number. Every
change of the code starts a step that lasts until the next change or the end
of the file. The old level is the output averaged over the window before the
change, the new level the output averaged over the last window of the step.
The glitch is the part of the output that lies outside the interval between
the two levels: its peak in LSB and its area in nV*s, worst over the steps.
"""

import argparse
import sys

from korladder.wrdata import bench_file, print_figures, read_columns


class WaveformError(ValueError):
    """The waveform is missing, garbled, short or has no code change to judge."""


def read(path):
    return read_columns(path, ["vout", "code"], WaveformError)


def code_changes(time, code, merge):
    """(time, old code, new code) at each change of the rounded code number.

    The code source passes through other values on its edge, so changes less
    than merge seconds after the one before belong to the same step.
    """
    changes = []
    level = round(code[0])
    for t, value in zip(time, code):
        new = round(value)
        if new == level:
            continue
        if changes and t - changes[-1][0] < merge:
            start, old, _ = changes[-1]
            changes[-1] = (start, old, new)
        else:
            changes.append((t, level, new))
        level = new
    return [change for change in changes if change[1] != change[2]]


def mean_over(time, volts, start, end):
    """Time-weighted mean over start to end, by the trapezoid rule."""
    if start < time[0] or end > time[-1] or end <= start:
        raise WaveformError(f"the waveform ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {end:g} s")
    area = 0.0
    for i in range(1, len(time)):
        t0, t1 = max(time[i - 1], start), min(time[i], end)
        if t1 <= t0:
            continue
        v0 = _at(time, volts, i, t0)
        v1 = _at(time, volts, i, t1)
        area += (v0 + v1) / 2 * (t1 - t0)
    return area / (end - start)


def _at(time, volts, i, t):
    """Linear interpolation inside the segment that ends at index i."""
    t0, t1 = time[i - 1], time[i]
    if t1 == t0:
        return volts[i]
    return volts[i - 1] + (volts[i] - volts[i - 1]) * (t - t0) / (t1 - t0)


def excursion(v, low, high):
    return max(0.0, v - high) + max(0.0, low - v)


def step_glitch(time, volts, start, end, window):
    """Peak (V) and area (V*s) outside the interval of one step."""
    old = mean_over(time, volts, start - window, start)
    new = mean_over(time, volts, end - window, end)
    low, high = min(old, new), max(old, new)
    peak = area = 0.0
    for i in range(1, len(time)):
        t0, t1 = max(time[i - 1], start), min(time[i], end)
        if t1 <= t0:
            continue
        e0 = excursion(_at(time, volts, i, t0), low, high)
        e1 = excursion(_at(time, volts, i, t1), low, high)
        peak = max(peak, e0, e1)
        area += (e0 + e1) / 2 * (t1 - t0)
    return peak, area, old, new


def figures(columns, window=100e-9, lsb=1e-3, end=None):
    time, volts = columns["time"], columns["vout"]
    changes = code_changes(time, columns["code"], window)
    if not changes:
        raise WaveformError("the code never changes")
    stop = time[-1] if end is None else end
    if stop > time[-1]:
        raise WaveformError(f"the waveform ends at {time[-1]:g} s, before {stop:g} s")
    result = {}
    worst_peak = worst_area = 0.0
    for k, (start, old_code, new_code) in enumerate(changes):
        step_end = changes[k + 1][0] if k + 1 < len(changes) else stop
        if step_end - start < 2 * window:
            raise WaveformError(f"the step from code {old_code} to {new_code} at {start:g} s is too short")
        peak, area, old, new = step_glitch(time, volts, start, step_end, window)
        if (new - old) * (new_code - old_code) <= 0:
            raise WaveformError(f"the output does not move with the code from {old_code} to {new_code}")
        name = f"step_{old_code}_{new_code}"
        result[f"{name}_peak_lsb"] = peak / lsb
        result[f"{name}_area_nvs"] = area * 1e9
        worst_peak = max(worst_peak, peak / lsb)
        worst_area = max(worst_area, area * 1e9)
    result["peak_lsb"] = worst_peak
    result["area_nvs"] = worst_area
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file; default $SIGNOFF_DIR/glitch.dat")
    parser.add_argument("--window", type=float, default=100e-9, help="seconds averaged for each level")
    parser.add_argument("--lsb", type=float, default=1e-3, help="volts")
    parser.add_argument("--end", type=float, required=True, help="seconds, end of the last step")
    args = parser.parse_args(argv)
    path = bench_file(args.waveform, "glitch.dat")
    try:
        result = figures(read(path), args.window, args.lsb, args.end)
    except WaveformError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
