"""Wake-up, READY and code-error figures of the whole-circuit transient.

The waveform file is ngspice's wrdata with a single time column and a header
of vector names: time, vout, ready, en, buf_en, the bench's code number and
the registered code bits q0 to q9 at DVDD level. Each code of the list is read
at the end of its update period, and the end-point line through codes 0 and
1023 of the same run is the reference for the code error. For each rise of EN,
the output's final value is that of the code held in the register when READY
rises, and the output must lie within 0.5 LSB of it from before READY rises
until the register next changes. A wake named with --code-change-wake must
see the code move while the register holds, between buf_en and READY.
"""

import argparse
import math
import sys

from korladder.wrdata import bench_file, print_figures, read_columns

BITS = 10
NAMES = ["vout", "ready", "en", "buf_en", "code"] + [f"q{k}" for k in range(BITS)]


class WaveformError(ValueError):
    """The waveform is missing, garbled, short or lacks an event it needs."""


def read(path):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames."""
    return read_columns(path, NAMES, WaveformError)


def value_at(time, values, t):
    if t < time[0] or t > time[-1]:
        raise WaveformError(f"{t:g} s lies outside the waveform")
    for i in range(1, len(time)):
        if time[i] >= t:
            t0, t1 = time[i - 1], time[i]
            if t1 == t0:
                return values[i]
            return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)
    return values[-1]


def crossings(time, values, level, rising=True, after=None):
    """Times where values cross level in the given sense, after a time."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1], values[i]
        if after is not None and time[i] <= after:
            continue
        if (rising and a < level <= b) or (not rising and a > level >= b):
            t = time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a)
            found.append(t)
    return found


def code_at(columns, t, half):
    return sum(1 << k for k in range(BITS) if value_at(columns["time"], columns[f"q{k}"], t) > half)


def code_list(columns, start, period, codes, guard):
    """Output at the end of each update period, by code."""
    time, vout = columns["time"], columns["vout"]
    ends = {}
    for k, code in enumerate(codes):
        ends.setdefault(code, []).append(value_at(time, vout, start + (k + 1) * period - guard))
    return ends


def endpoint_errors(ends, codes):
    if 0 not in ends or (1 << BITS) - 1 not in ends:
        raise WaveformError("the code list must hold codes 0 and 1023 for the end-point line")
    bottom, top = ends[0][0], ends[(1 << BITS) - 1][0]
    lsb = (top - bottom) / ((1 << BITS) - 1)
    if lsb <= 0:
        raise WaveformError("code 1023 does not lie above code 0")
    errors = {code: max(abs((v - (bottom + code * lsb)) / lsb) for v in ends[code]) for code in set(codes)}
    return lsb, errors


def last_outside(time, vout, final, band, start, end):
    """The time in [start, end] that vout last enters final +- band; start if it never lies outside.

    The entry is interpolated between the last point outside and the next one,
    so the figure does not move with the simulator's step.
    """
    last = None
    for i, (t, v) in enumerate(zip(time, vout)):
        if start <= t <= end and abs(v - final) > band:
            last = i
    if last is None:
        return start
    if last + 1 == len(time) or time[last + 1] > end:
        return time[last]
    outside, inside = abs(vout[last] - final), abs(vout[last + 1] - final)
    return time[last] + (outside - band) / (outside - inside) * (time[last + 1] - time[last])


def first_change(time, code, start, end):
    """The first time in (start, end) that the code number leaves its value at start; None if it holds."""
    before = value_at(time, code, start)
    for i in range(1, len(time)):
        if time[i] <= start:
            continue
        if time[i] >= end:
            return None
        if abs(code[i] - before) > 0.5:
            level = before + math.copysign(0.5, code[i] - before)
            a, b = code[i - 1], code[i]
            t = time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a)
            return max(t, start)
    return None


def wakes(columns, ends, lsb, half, hold_limit):
    time, vout = columns["time"], columns["vout"]
    results = []
    for t_en in crossings(time, columns["en"], half, rising=True):
        rises = crossings(time, columns["ready"], half, rising=True, after=t_en)
        if not rises:
            raise WaveformError(f"READY never rises after EN at {t_en * 1e6:.3f} us")
        t_ready = rises[0]
        releases = [t for t in crossings(time, columns["buf_en"], half, rising=True, after=t_en) if t < t_ready]
        if not releases:
            raise WaveformError(f"buf_en does not rise between EN at {t_en * 1e6:.3f} us and READY")
        t_buf_en = releases[0]
        held = code_at(columns, t_ready, half)
        if held not in ends:
            raise WaveformError(f"code {held} held at READY is not in the code list")
        final = ends[held][0]
        changes = []
        for k in range(BITS):
            for rising in (True, False):
                changes += crossings(time, columns[f"q{k}"], half, rising=rising, after=t_ready)
        window_end = min(changes + [t_ready + hold_limit, time[-1]])
        settled = last_outside(time, vout, final, 0.5 * lsb, t_en, window_end)
        within = last_outside(time, vout, final, 1.0 * lsb, t_en, window_end)
        results.append({
            "t_en": t_en,
            "t_buf_en": t_buf_en,
            "t_ready": t_ready,
            "t_change": first_change(time, columns["code"], t_buf_en, t_ready),
            "code": held,
            "code_at_buf_en": code_at(columns, t_buf_en, half),
            "ready_margin_ns": (t_ready - settled) * 1e9,
            "wake_us": (max(t_ready, within) - t_en) * 1e6,
        })
    if not results:
        raise WaveformError("EN never rises")
    return results


def figures(columns, start, period, codes, guard=5e-9, hold_limit=1e-6, code_change_wakes=()):
    half = 0.5 * max(columns["ready"])
    if half <= 0:
        raise WaveformError("READY never leaves 0 V")
    ends = code_list(columns, start, period, codes, guard)
    lsb, errors = endpoint_errors(ends, codes)
    worst_code = max(errors, key=lambda c: errors[c])
    wake_list = wakes(columns, ends, lsb, half, hold_limit)
    result = {
        "lsb_mv": lsb * 1e3,
        "error_max_lsb": errors[worst_code],
        "error_code": worst_code,
        "wake_us": max(w["wake_us"] for w in wake_list),
        "ready_margin_ns": min(w["ready_margin_ns"] for w in wake_list),
    }
    for i, w in enumerate(wake_list, 1):
        result[f"wake{i}_us"] = w["wake_us"]
        result[f"ready_margin{i}_ns"] = w["ready_margin_ns"]
        result[f"ready{i}_code"] = w["code"]

    # CODE CHANGE WHILE THE REGISTER HOLDS
    for i in code_change_wakes:
        if not 1 <= i <= len(wake_list):
            raise WaveformError(f"wake {i} asked for, {len(wake_list)} found")
        w = wake_list[i - 1]
        if w["t_change"] is None:
            raise WaveformError(
                f"wake {i}: the code does not change between buf_en at {w['t_buf_en'] * 1e6:.3f} us"
                f" and READY at {w['t_ready'] * 1e6:.3f} us")
        if w["code_at_buf_en"] != w["code"]:
            raise WaveformError(f"wake {i}: the register moved from code {w['code_at_buf_en']} to {w['code']} while holding")
        result[f"change_after_buf_en{i}_ns"] = (w["t_change"] - w["t_buf_en"]) * 1e9
        result[f"change_before_ready{i}_ns"] = (w["t_ready"] - w["t_change"]) * 1e9
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file; default $SIGNOFF_DIR/top.dat")
    parser.add_argument("--start", type=float, required=True, help="seconds, the first code's register edge")
    parser.add_argument("--period", type=float, default=1e-6)
    parser.add_argument("--codes", required=True, help="comma-separated code list")
    parser.add_argument("--code-change-wake", type=int, action="append", default=[], metavar="N",
                        help="wake (1 for the first rise of EN) whose code must change while the register holds")
    args = parser.parse_args(argv)
    path = bench_file(args.waveform, "top.dat")
    try:
        codes = [int(x) for x in args.codes.split(",")]
        result = figures(read(path), args.start, args.period, codes, code_change_wakes=args.code_change_wake)
    except (WaveformError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
