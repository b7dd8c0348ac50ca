"""The Verilog-A model of korladder at one corner, against the transistors.

The model's parameters come from three block runs at the corner (the coarse
string's taps, the interstage pair with the fine string and its load, and the
output buffer into 2 pF). The model's full-scale step is then compared with
the transistors' own, which none of its parameters was taken from, and so are
four small steps on which nothing was fitted: 511 to 512 and back at
mid-scale, and 31 to 32 and back at a coarse boundary. The SFDR is that of the
nominal model, with no mismatch.
"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from korladder.linearity import SweepError, figures as linearity_figures, read_sweep
from korladder.settling import FALL, RISE, WaveformError, read_waveform, settling_time, step_figures
from korladder.wrdata import print_figures

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "korladder.osdi"

LEVEL_LOW = 0.400
LEVEL_HIGH = 1.424
BAND = 0.5e-3
LARGE_RISE = 1e-6
LARGE_FALL = 2.5e-6
SMALL_RISE = 5e-6
SMALL_FALL = 6e-6
SLEW_RANGE = (1e4, 1e10)

TONE_SAMPLES = 4096
TONE_CYCLES = 41        # 10.01 kHz at 1 MS/s, prime to the record length
TONE_AMPLITUDE = 511.0

# Small steps of benches/model_steps*.sp, each from the edge that samples its
# code to the next such edge.
SMALL_STEPS = {
    "mid_rise": (3.95e-6, 4.95e-6),
    "mid_fall": (4.95e-6, 5.95e-6),
    "boundary_rise": (6.95e-6, 7.95e-6),
    "boundary_fall": (7.95e-6, 8.95e-6),
}

# Track strobes of the settle bench and of the small-step deck, for the
# model's output switch (high while it tracks).
STEP_TRACK = ("pwl(0 {dvdd} 3.95u {dvdd} 3.951u 0 4.2u 0 4.201u {dvdd}"
              " 6.95u {dvdd} 6.951u 0 7.2u 0 7.201u {dvdd})")
STEPS_TRACK = "pwl(0 {dvdd}" + "".join(
    f" {edge}u {{dvdd}} {edge + 0.001:g}u 0 {edge + 0.25:g}u 0 {edge + 0.251:g}u {{dvdd}}"
    for edge in (3.95, 4.95, 5.95, 6.95, 7.95)) + ")"
HOLD_TAU = 8e-9         # about 4 kOhm of fine tree into the 2 pF hold capacitor

FIGURE = re.compile(r"^\s*([A-Za-z_][\w()]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


class ModelError(RuntimeError):
    """A block run failed or left a figure out, or a parameter is unusable."""


# NGSPICE

def read_figures(text):
    """Every 'name = number' line of an ngspice log, the first value on a line."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def compose(deck, run, includes=(), drop=(), substitutions=None):
    """A deck's text with its run-time paths filled in and includes put after the title."""
    lines = Path(deck).read_text().splitlines()
    kept = [line for line in lines[1:] if not any(name in line for name in drop)]
    text = "\n".join([lines[0], *(f".include {path}" for path in includes), *kept]) + "\n"
    values = {"$ROOT": str(ROOT), "$RUN": str(run), **(substitutions or {})}
    for key, value in values.items():
        text = text.replace(key, value)
    return text


def run_deck(text, run, name):
    """Runs one deck in batch mode in the run folder; returns the figures of its log."""
    run = Path(run)
    (run / f"{name}.sp").write_text(text)
    log = run / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=run,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited {result.returncode}; see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "failed" in lowered:
            raise ModelError(f"{name}: {line.strip()} ({log})")
    return read_figures(output)


# PARAMETERS

def need(figures, names, block):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{block}: no figure for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise ModelError(f"{block}: not a finite number for {', '.join(bad)}")
    return [figures[name] for name in names]


def tap_names():
    return ["v(refbot)", *(f"v(t{k})" for k in range(1, 32)), "v(reftop)"]


def offset_at_ends(level_low, offset_low, level_high, offset_high):
    """The offset line through two measured points, taken at the model's two levels."""
    slope = (offset_high - offset_low) / (level_high - level_low)
    return (offset_low + slope * (LEVEL_LOW - level_low),
            offset_low + slope * (LEVEL_HIGH - level_low))


def log_sinh(x):
    return x + math.log1p(-math.exp(-2 * x)) - math.log(2)


def tanh_settling(swing, slew, tau, band=BAND):
    """Time for dv/dt = slew * tanh(error / (slew * tau)) to bring an error of swing within band."""
    knee = slew * tau
    return tau * (log_sinh(swing / knee) - log_sinh(band / knee))


def large_signal_slew(swing, settle, tau):
    """The slew rate with which the model's step of swing settles in settle seconds.

    A step that settles as fast as the small-signal response alone allows
    gets the top of the range, which leaves the model linear.
    """
    low, high = SLEW_RANGE
    if tanh_settling(swing, high, tau) >= settle:
        return high
    if tanh_settling(swing, low, tau) <= settle:
        raise ModelError(f"a {swing:.3g} V step settling in {settle * 1e9:.4g} ns is slower than {low:g} V/s")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if tanh_settling(swing, middle, tau) > settle:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def buffer_parameters(figures, prefix, block):
    """Offsets, slew rates and time constants of one buffer from its step run.

    The time constants come from the 16 mV steps. The slew rates are those
    with which the model's own full step settles when the block's did; the
    20 to 80 % rates are kept for the record only, because the interstage
    buffers' rising edge dips after its fast first part.
    """
    names = [f"{prefix}_{field}" for field in (
        "in_low", "out_low", "in_high", "out_high", "out_end",
        "rise_20", "rise_80", "fall_80", "fall_20", "large_rise", "large_fall",
        "mid", "up", "down", "small_rise", "small_fall")]
    (in_low, out_low, in_high, out_high, out_end, rise_20, rise_80, fall_80, fall_20,
     large_rise, large_fall, mid, up, down, small_rise, small_fall) = need(figures, names, block)

    rise_swing, fall_swing = out_high - out_low, out_high - out_end
    if rise_swing <= 0 or fall_swing <= 0 or rise_80 <= rise_20 or fall_20 <= fall_80:
        raise ModelError(f"{block}: the {prefix} step does not rise and fall in order")
    step_up, step_down = up - mid, up - down
    if step_up <= BAND or step_down <= BAND:
        raise ModelError(f"{block}: the {prefix} small step is within the band")
    if small_rise <= SMALL_RISE or small_fall <= SMALL_FALL or large_rise <= LARGE_RISE or large_fall <= LARGE_FALL:
        raise ModelError(f"{block}: a {prefix} step settles before it starts")

    tau_rise = (small_rise - SMALL_RISE) / math.log(step_up / BAND)
    tau_fall = (small_fall - SMALL_FALL) / math.log(step_down / BAND)
    low, high = offset_at_ends(in_low, out_low - in_low, in_high, out_high - in_high)
    return {
        f"{prefix}_offset_low": low,
        f"{prefix}_offset_high": high,
        f"{prefix}_slew_rise": large_signal_slew(rise_swing, large_rise - LARGE_RISE, tau_rise),
        f"{prefix}_slew_fall": large_signal_slew(fall_swing, large_fall - LARGE_FALL, tau_fall),
        f"{prefix}_tau_rise": tau_rise,
        f"{prefix}_tau_fall": tau_fall,
    }, {
        f"{prefix}_slew_2080_rise_vus": 0.6 * rise_swing / (rise_80 - rise_20) / 1e6,
        f"{prefix}_slew_2080_fall_vus": 0.6 * fall_swing / (fall_20 - fall_80) / 1e6,
        f"{prefix}_large_rise_ns": (large_rise - LARGE_RISE) * 1e9,
        f"{prefix}_large_fall_ns": (large_fall - LARGE_FALL) * 1e9,
    }


def parameters(coarse, interstage, output):
    """The model's parameters from the figures of the three block runs."""
    taps = need(coarse, tap_names(), "coarse string")
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise ModelError("coarse string: the taps do not rise from REFBOT to REFTOP")
    result = {f"tap{k}": v for k, v in enumerate(taps)}
    record = {}
    for figures, prefix, block in ((interstage, "even", "interstage pair"), (interstage, "odd", "interstage pair"),
                                   (output, "out", "output buffer")):
        params, measured = buffer_parameters(figures, prefix, block)
        result.update(params)
        record.update(measured)
    return result, record


def model_card(params, name="korladder_model"):
    lines = [f".model {name} korladder level_low={LEVEL_LOW} level_high={LEVEL_HIGH}"]
    lines += [f"+ {key}={value:.9g}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


# MODEL RUNS

def dvdd():
    return float(os.environ.get("SIGNOFF_DVDD", 1.2))


def run_model(params, run, deck, name, substitutions=None):
    """Runs one of the model's decks with params as its model card; returns the run folder.

    The model's decks need no kit, only DVDD, which comes from the corner.
    """
    run = Path(run).resolve()
    (run / "model.card").write_text(model_card(params))
    (run / "model_params.sp").write_text(f".param dvdd={dvdd()}\n")
    text = compose(BENCHES / deck, run, includes=[run / "model_params.sp"], substitutions=substitutions)
    run_deck(text, run, name)
    return run


def dc_transfer(params, run, name="model_transfer"):
    """The model's output at every code, from a DC sweep."""
    run = run_model(params, run, "model_transfer.sp", name)
    return read_sweep(run / "model_transfer.dat")


def model_step(params, run):
    run = run_model(params, run, "model_step.sp", "model_step", {"$TRACK": STEP_TRACK})
    times, volts = read_waveform(run / "model_step.dat")
    return step_figures(times, volts, RISE, FALL, BAND)


def small_step_figures(times, volts, band=BAND):
    """Settling time in ns of each of SMALL_STEPS."""
    return {name: settling_time(times, volts, *window, band)[0] * 1e9 for name, window in SMALL_STEPS.items()}


def model_small_steps(params, run):
    run = run_model(params, run, "model_steps.sp", "model_steps", {"$TRACK": STEPS_TRACK})
    return small_step_figures(*read_waveform(run / "model_steps.dat"))


def tone_codes(samples=TONE_SAMPLES, cycles=TONE_CYCLES, amplitude=TONE_AMPLITUDE):
    phase = 2 * math.pi * cycles / samples
    return [min(1023, max(0, round(511.5 + amplitude * math.sin(phase * k)))) for k in range(samples)]


def bit_sources(codes, high, period=1e-6, edge=1e-9):
    """PWL sources d0 to d9 that apply codes[k] from k periods on."""
    lines = []
    for bit in range(10):
        levels = [(code >> bit) & 1 for code in codes]
        points = [f"0 {levels[0] * high:g}"]
        for k in range(1, len(codes)):
            if levels[k] != levels[k - 1]:
                points.append(f"{k * period:.9g} {levels[k - 1] * high:g}")
                points.append(f"{k * period + edge:.9g} {levels[k] * high:g}")
        lines.append(f"Vd{bit} d{bit} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def spectrum_figures(volts, cycles):
    """SFDR and SINAD in dB of a coherently sampled tone in bin `cycles`."""
    samples = numpy.asarray(volts, dtype=float)
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    rest = numpy.delete(power, [0, cycles])
    if signal <= 0 or rest.max() <= 0:
        raise ModelError("tone: no signal or no spur in the spectrum")
    return {
        "sfdr_db": 10 * math.log10(signal / rest.max()),
        "sinad_db": 10 * math.log10(signal / rest.sum()),
    }, power


def model_tone(params, run, samples=TONE_SAMPLES, cycles=TONE_CYCLES, name="model_tone"):
    """Output at the end of every update period for a sine code, and its spectrum."""
    run = Path(run).resolve()
    (run / "tone_code.sp").write_text(bit_sources(tone_codes(samples, cycles), dvdd()))
    run_model(params, run, "model_tone.sp", name, {"$STOP": f"{samples}u", "model_tone.dat": f"{name}.dat"})
    times, volts = read_waveform(run / f"{name}.dat")
    ends = [v for t, v in zip(times, volts) if t > 0.5e-6][:samples]
    if len(ends) != samples:
        raise ModelError(f"tone: {len(ends)} update periods in the output, {samples} expected")
    return spectrum_figures(ends, cycles)


# TRANSISTOR RUNS

CELLS_IN_NETLIST = ("spice/fine_core.spice", "spice/buffer_interstage.spice", "spice/fine_string.spice")


def block_runs(run, header, netlist):
    """Figures of the three block runs at the corner of the header."""
    includes = [header, netlist]
    coarse = run_deck(compose(BENCHES / "model_coarse.sp", run, includes), run, "model_coarse")
    interstage = run_deck(compose(BENCHES / "model_interstage.sp", run, includes), run, "model_interstage")
    output = run_deck(compose(BENCHES / "model_output.sp", run, includes), run, "model_output")
    return coarse, interstage, output


def transistor_step(run, header, netlist):
    """The settle bench's full-scale step on the netlist of this run."""
    text = compose(BENCHES / "settle.sp", run, [header, netlist], drop=CELLS_IN_NETLIST)
    run_deck(text, run, "transistor_step")
    times, volts = read_waveform(Path(run) / "settle.dat")
    return step_figures(times, volts, RISE, FALL, BAND)


def transistor_small_steps(run, header, netlist):
    """The small steps of benches/model_steps_transistors.sp on the netlist of this run."""
    text = compose(BENCHES / "model_steps_transistors.sp", run, [header, netlist], drop=CELLS_IN_NETLIST)
    run_deck(text, run, "transistor_steps")
    return small_step_figures(*read_waveform(Path(run) / "transistor_steps.dat"))


def small_step_error_pct(model, transistors):
    """The worst small step's settling-time difference, in percent of the transistors' time."""
    errors = []
    for name in SMALL_STEPS:
        if transistors[name] <= 0:
            raise ModelError(f"transistor steps: {name} settles at once")
        errors.append(abs(model[name] - transistors[name]) / transistors[name] * 100)
    return max(errors)


def settle_error_pct(model, transistors):
    """The worse edge's settling-time difference, in percent of the transistors' time."""
    errors = []
    for edge in ("settle_rise_ns", "settle_fall_ns"):
        if transistors[edge] <= 0:
            raise ModelError(f"transistor step: {edge} is not positive")
        errors.append(abs(model[edge] - transistors[edge]) / transistors[edge] * 100)
    return max(errors)


def summary(params):
    taps = [params[f"tap{k}"] for k in range(33)]
    ideal = [taps[0] + k * (taps[-1] - taps[0]) / 32 for k in range(33)]
    result = {"tap_error_max_mv": max(abs(a - b) for a, b in zip(taps, ideal)) * 1e3}
    for prefix in ("even", "odd", "out"):
        result[f"{prefix}_offset_mv"] = params[f"{prefix}_offset_low"] * 1e3
        result[f"{prefix}_slew_rise_vus"] = params[f"{prefix}_slew_rise"] / 1e6
        result[f"{prefix}_slew_fall_vus"] = params[f"{prefix}_slew_fall"] / 1e6
        result[f"{prefix}_tau_rise_ns"] = params[f"{prefix}_tau_rise"] * 1e9
        result[f"{prefix}_tau_fall_ns"] = params[f"{prefix}_tau_fall"] * 1e9
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true",
                        help="run the block benches and write the parameters, nothing else")
    args = parser.parse_args(argv)

    try:
        header, netlist, run = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1
    # The transistor decks take nothing from the block runs, so they run
    # beside them; they set the bench's time at ss_cold.
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=2)
    transistor_runs = None if args.blocks_only else (
        pool.submit(transistor_step, run, header, netlist),
        pool.submit(transistor_small_steps, run, header, netlist))
    try:
        params, measured = parameters(*block_runs(run, header, netlist))
        params["hold_tau"] = HOLD_TAU
        (Path(run) / "model.json").write_text(json.dumps(params, indent=1) + "\n")
        print_figures({**summary(params), **measured})
        if args.blocks_only:
            return 0
        if not OSDI.is_file():
            raise ModelError(f"{OSDI} is not built (make model)")

        model = model_step(params, run)
        model_small = model_small_steps(params, run)
        tone, _ = model_tone(params, run)
        static = linearity_figures(dc_transfer(params, run))
        transistors = transistor_runs[0].result()
        transistors_small = transistor_runs[1].result()
    except (ModelError, WaveformError, SweepError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(wait=True)

    print_figures({
        "model_rise_ns": model["settle_rise_ns"],
        "model_fall_ns": model["settle_fall_ns"],
        "transistor_rise_ns": transistors["settle_rise_ns"],
        "transistor_fall_ns": transistors["settle_fall_ns"],
        "settle_error_pct": settle_error_pct(model, transistors),
        **{f"model_{name}_ns": value for name, value in model_small.items()},
        **{f"transistor_{name}_ns": value for name, value in transistors_small.items()},
        "small_step_error_pct": small_step_error_pct(model_small, transistors_small),
        "inl_lsb": static["inl_max_lsb"],
        "dnl_lsb": static["dnl_max_lsb"],
        **tone,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
