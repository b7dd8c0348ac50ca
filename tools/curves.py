"""Datasheet figures in doc/ from the waveforms that `make curves` leaves in build/curves,
and the model's two from `make model_records`."""

import argparse
import io
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korladder import linearity, model, settling, wake  # noqa: E402

CONFIG = ROOT / "signoff/korladder.toml"
LIMITS = ROOT / "signoff/korladder.limits.toml"
SEQUENCER = ROOT / "rtl/sequencer.sv"
TOP_DECK = ROOT / "benches/top.sp"

WIDTH = 9.0
DPI = 100
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
NETLISTS = "fine_core extracted, other blocks schematics"
CAPTION_SPACE = 0.05
SETTLE_STEPS = {"rise": settling.RISE, "fall": settling.FALL}
SETTLE_BAND = 0.5e-3
SYNCHRONISER_STAGES = 2

plt.rcParams.update({
    "font.size": 8.5,
    "axes.titlesize": 9,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.6,
    "legend.fontsize": 7.5,
    "legend.framealpha": 0.9,
})


def command(bench, corner, extra=""):
    text = f"signoff sim signoff/korladder.toml {bench} --corner {corner} {extra}"
    return text.strip()


def caption(figure, text, target="make curves"):
    lines = textwrap.wrap(f"tools/curves.py ({target}): {text}", 170)
    figure.text(0.01, 0.006, "\n".join(lines), fontsize=7, color="0.35", va="bottom")


def save(figure, path):
    # Noisy thin traces make a full-colour PNG three times larger, so the
    # picture is written with a palette of 128 colours.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    picture = Image.open(buffer).convert("RGB").quantize(colors=128, dither=Image.Dither.NONE)
    picture.save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def run_folder(runs, bench, corner):
    folder = runs / f"{bench}-{corner}" / "spec" / bench
    if not folder.is_dir():
        raise SystemExit(f"curves: no {bench} run at {corner} in {runs}; run make curves")
    return folder


def post_options(bench):
    """The options of a bench's post line in the configuration, by name."""
    config = tomllib.loads(CONFIG.read_text())
    post = next(entry["post"] for entry in config["bench"] if entry["name"] == bench)
    words = shlex.split(post)
    return {word[2:]: value for word, value in zip(words, words[1:]) if word.startswith("--")}


def limit(row, bound="max"):
    limits = tomllib.loads(LIMITS.read_text())
    return next(spec for spec in limits["spec"] if spec["name"] == row)[bound]


def inl_dnl(runs, out):
    corner = "ff_hot"
    folder = run_folder(runs, "linearity", corner)
    curves = {}
    for path in folder.glob(f"{corner}_sample_*/linearity.dat"):
        volts = linearity.read_sweep(path, gray_order=True)
        curves[int(path.parent.name.rsplit("_", 1)[1])] = (linearity.endpoint(volts), linearity.figures(volts))
    if not curves:
        raise SystemExit(f"curves: no linearity samples in {folder}")
    worst_inl = max(curves, key=lambda sample: curves[sample][1]["inl_max_lsb"])
    worst_dnl = max(curves, key=lambda sample: curves[sample][1]["dnl_max_lsb"])

    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, 5.6))
    codes = np.arange(linearity.CODES)
    for sample in sorted(curves):
        result = curves[sample][0]
        inl_axes.plot(codes, result["inl"], color="0.65", linewidth=0.4)
        dnl_axes.plot(codes[1:], result["dnl"], color="0.65", linewidth=0.4)
    inl_axes.plot(codes, curves[worst_inl][0]["inl"], color="tab:red", linewidth=0.8)
    dnl_axes.plot(codes[1:], curves[worst_dnl][0]["dnl"], color="tab:blue", linewidth=0.6)

    inl = curves[worst_inl][1]["inl_max_lsb"]
    dnl = curves[worst_dnl][1]["dnl_max_lsb"]
    inl_axes.set_title(f"End-point INL, worst {inl:.3f} LSB in sample {worst_inl} (red); limit {limit('inl'):g} LSB",
                       loc="left")
    dnl_axes.set_title(f"DNL, worst {dnl:.4f} LSB in sample {worst_dnl} (blue); limit {limit('dnl'):g} LSB",
                       loc="left")
    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("Code")
    dnl_axes.set_xlim(0, linearity.CODES - 1)
    dnl_axes.set_xticks(range(0, linearity.CODES + 1, 128))
    figure.suptitle(f"korladder linearity at {corner}, {len(curves)} fixed-seed mismatch samples (grey)", x=0.01,
                    ha="left", fontsize=10)
    figure.tight_layout(rect=(0, CAPTION_SPACE, 1, 1))
    caption(figure, f"{command('linearity', corner, f'--samples {len(curves)}')}, DC sweep in Gray order; "
                    f"{NETLISTS}")
    save(figure, out / "inl_dnl.png")


def settle(runs, out):
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(WIDTH, 5.8), gridspec_kw={"height_ratios": (1, 1.1)})
    for corner in CORNERS:
        path = run_folder(runs, "settle", corner) / corner / "settle.dat"
        times, volts = settling.read_waveform(path)
        result = settling.step_figures(times, volts, SETTLE_STEPS["rise"], SETTLE_STEPS["fall"], SETTLE_BAND)
        time, vout = np.array(times), np.array(volts)
        colour = CORNER_COLOURS[corner]
        for column, edge in enumerate(("rise", "fall")):
            start, end = SETTLE_STEPS[edge]
            settle_time, final = settling.settling_time(times, volts, start, end, SETTLE_BAND)
            shown = (time >= start - 0.2e-6) & (time <= start + 1.3e-6)
            relative = (time[shown] - start) * 1e9
            axes[0, column].plot(relative, vout[shown], color=colour, linewidth=1.0,
                                 label=f"{corner}: worse edge {result['full_scale_ns']:.0f} ns")
            axes[1, column].plot(relative, (vout[shown] - final) * 1e3, color=colour, linewidth=1.0,
                                 label=f"{corner}: {result[f'settle_{edge}_ns']:.0f} ns")
            axes[1, column].axvline(settle_time * 1e9, color=colour, linewidth=0.8, linestyle="--")

    band = SETTLE_BAND * 1e3
    for column, heading in enumerate(("rising, code 0 to 1023", "falling, code 1023 to 0")):
        top, bottom = axes[0, column], axes[1, column]
        top.set_title(f"Full-scale step, {heading}", loc="left")
        bottom.axhspan(-band, band, color="tab:green", alpha=0.15, linewidth=0, label="0.5 LSB band")
        bottom.set_ylim(-2, 2)
        bottom.set_xlim(-200, 1300)
        bottom.set_xlabel("Time after the code edge (ns)")
        bottom.set_title("Error against the final value; settled at the dashed line", loc="left")
        bottom.legend(loc="lower right" if column == 0 else "upper right")
    axes[0, 0].legend(loc="lower right")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("VOUT - final (mV)")
    figure.suptitle("korladder full-scale settling into 2 pF, settle bench at three corners", x=0.01, ha="left",
                    fontsize=10)
    figure.tight_layout(rect=(0, CAPTION_SPACE, 1, 1))
    caption(figure, f"{command('settle', 'C')} for C = {', '.join(CORNERS)}; code bits driven without the "
                    f"sequencer; {NETLISTS}")
    save(figure, out / "settle.png")


def wake_plot(runs, out):
    corner = "tt"
    columns = wake.read(run_folder(runs, "top", corner) / corner / "top.dat")
    options = post_options("top")
    start, period = float(options["start"]), float(options.get("period", 1e-6))
    codes = [int(code) for code in options["codes"].split(",")]
    result = wake.figures(columns, start, period, codes, code_change_wakes=(int(options["code-change-wake"]),))

    # Event times as the extractor finds them, with its default guard and hold
    half = 0.5 * max(columns["ready"])
    ends = wake.code_list(columns, start, period, codes, 5e-9)
    lsb, _ = wake.endpoint_errors(ends, codes)
    events = wake.wakes(columns, ends, lsb, half, 1e-6)

    time = np.array(columns["time"])
    dvdd = max(columns["ready"])
    register = sum((np.array(columns[f"q{bit}"]) > half).astype(int) << bit for bit in range(wake.BITS))
    windows = [(events[0]["t_en"] - 0.3e-6, start + 0.6e-6), (events[1]["t_en"] - 1.1e-6, time[-1])]
    figure, axes = plt.subplots(3, 2, sharey="row", sharex="col", figsize=(WIDTH, 6.4),
                                gridspec_kw={"width_ratios": [end - begin for begin, end in windows],
                                             "height_ratios": (1.1, 1, 1.2)})
    figure.subplots_adjust(left=0.08, right=0.99, top=0.88, bottom=0.14, wspace=0.05, hspace=0.22)

    for column, ((begin, end), event) in enumerate(zip(windows, events)):
        shown = (time >= begin) & (time <= end)
        micro = time[shown] * 1e6
        logic, code_axes, vout_axes = axes[:, column]
        for offset, name in enumerate(("ready", "buf_en", "en")):
            logic.plot(micro, offset * 1.4 + np.array(columns[name])[shown] / dvdd, color="black", linewidth=1.0)
        code_axes.plot(micro, np.array(columns["code"])[shown], color="0.55", linewidth=1.0, label="CODE at the pins")
        code_axes.plot(micro, register[shown], color="tab:blue", linewidth=1.0, linestyle="--",
                       label="code_q, registered")
        vout_axes.plot(micro, np.array(columns["vout"])[shown], color="black", linewidth=1.0)
        settled = (event["t_ready"] - result[f"ready_margin{column + 1}_ns"] * 1e-9) * 1e6
        vout_axes.axvline(settled, color="tab:green", linewidth=0.9, linestyle="--",
                          label="VOUT within 0.5 LSB of the held code")

        for row in axes[:, column]:
            row.axvspan(event["t_buf_en"] * 1e6, event["t_ready"] * 1e6, color="tab:orange", alpha=0.13,
                        linewidth=0, label="register holds, buf_en to READY")
            for moment in (event["t_en"], event["t_buf_en"], event["t_ready"]):
                row.axvline(moment * 1e6, color="0.6", linewidth=0.6, linestyle=":")
        number = column + 1
        logic.set_title(f"Wake {number}, code {event['code']}: wake-up {result[f'wake{number}_us']:.2f} us, "
                        f"READY margin {result[f'ready_margin{number}_ns']:.0f} ns", loc="left")
        vout_axes.set_xlabel("Time (us)")
        vout_axes.set_xlim(begin * 1e6, end * 1e6)
        if event["t_change"] is not None:
            code_axes.annotate("CODE moves while\nthe register holds", xy=(event["t_change"] * 1e6, 600),
                               xytext=(-10, 0), textcoords="offset points", ha="right", va="center", fontsize=7.5,
                               arrowprops={"arrowstyle": "->", "linewidth": 0.7})

    # Broken time axis
    for left_axes, right_axes in axes:
        left_axes.spines["right"].set_visible(False)
        right_axes.spines["left"].set_visible(False)
        right_axes.tick_params(left=False)
        for side, x in ((left_axes, 1), (right_axes, 0)):
            for y in (0, 1):
                side.plot([x - 0.006, x + 0.006], [y - 0.03, y + 0.03], transform=side.transAxes, color="black",
                          linewidth=0.8, clip_on=False)

    axes[0, 0].set_yticks([0.5, 1.9, 3.3], ["READY", "buf_en", "EN"])
    axes[0, 0].set_ylim(-0.2, 4.2)
    axes[1, 0].set_ylabel("Code")
    axes[1, 0].set_ylim(-60, 1100)
    axes[1, 0].legend(loc="center", bbox_to_anchor=(0.55, 0.5))
    axes[2, 0].set_ylabel("VOUT (V)")
    axes[2, 1].legend(handles=axes[2, 1].lines[1:2], loc="upper left")
    figure.suptitle(f"korladder wake-up at {corner}, top bench: both wakes; the code list at 1 MS/s from "
                    f"{windows[0][1] * 1e6:.1f} to {windows[1][0] * 1e6:.1f} us is left out", x=0.01, ha="left",
                    fontsize=10)
    caption(figure, f"{command('top', corner)}; sequencer in d_cosim, {NETLISTS}")
    save(figure, out / "wake.png")


def sequencer_counts():
    text = SEQUENCER.read_text()
    counts = {}
    for name in ("BUFFER_CYCLES", "READY_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise SystemExit(f"curves: no {name} in {SEQUENCER}")
        counts[name] = int(match.group(1))
    return counts


def clock_period():
    match = re.search(r"^Vclk .*pulse\(([^)]*)\)", TOP_DECK.read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"curves: no CLK source in {TOP_DECK}")
    period = match.group(1).split()[-1]
    scale = {"n": 1e-9, "u": 1e-6}[period[-1]]
    return float(period[:-1]) * scale


class Axis:
    """Idealised time in clock periods to drawn position, with breaks where nothing moves."""

    def __init__(self, pieces, gap=1.2):
        self.pieces, self.gap = pieces, gap

    def __call__(self, t):
        position = 0.0
        for begin, end in self.pieces:
            if t <= end:
                return position + max(t, begin) - begin
            position += end - begin + self.gap
        return position

    def breaks(self):
        return [self(end) + 0.5 * self.gap for _, end in self.pieces[:-1]]


def timing(out):
    counts = sequencer_counts()
    buffer_cycles, ready_cycles = counts["BUFFER_CYCLES"], counts["READY_CYCLES"]
    period = clock_period()
    wake_limit = limit("wake")

    # Idealised events in clock periods; rising CLK edges fall on whole numbers
    en_rise = 0.6
    bias_en = np.ceil(en_rise) + SYNCHRONISER_STAGES - 1
    bias_ok = bias_en + 5.4
    bias_sync = np.ceil(bias_ok) + SYNCHRONISER_STAGES - 1
    buf_en = bias_sync + buffer_cycles
    ready = buf_en + ready_cycles
    code_change = ready - 1.6
    en_fall = ready + 12.6
    axis = Axis([(-0.6, bias_en + 2.4), (bias_ok - 1.4, buf_en + 3.5), (ready - 3.5, ready + 9.5),
                 (en_fall - 2.5, en_fall + 2.5)])

    traces = [
        ("EN", [(en_rise, 1), (en_fall, 0)], 0),
        ("CLK", None, 0),
        ("bias_en", [(bias_en, 1), (en_fall, 0)], 0),
        ("bias_ok", [(bias_ok, 1), (en_fall + 1.3, 0)], 0),
        ("bias_ok, synchronised", [(bias_sync, 1), (en_fall, 0)], 0),
        ("buf_en", [(buf_en, 1), (en_fall, 0)], 0),
        ("CODE", [(code_change, "B")], "A"),
        ("code_q", [(3, "A"), (ready + 1, "B"), (en_fall, "0")], "0"),
        ("READY", [(ready, 1), (en_fall, 0)], 0),
    ]
    internal = {"bias_en", "bias_ok", "bias_ok, synchronised", "buf_en", "code_q"}
    rows = len(traces)
    figure, axes = plt.subplots(figsize=(WIDTH, 5.4))
    axes.grid(False)
    left, right = axis(-0.6), axis(en_fall + 2.5)
    level = {}
    for row, (name, changes, initial) in enumerate(traces):
        base = (rows - 1 - row) * 1.7
        level[name] = base
        colour = "0.45" if name in internal else "black"
        if changes is None:
            for begin, end in axis.pieces:
                xs, ys = [axis(begin)], [base + (0.8 if begin % 1 < 0.5 else 0.0)]
                for edge in np.arange(np.ceil(begin * 2) / 2, end, 0.5):
                    xs += [axis(edge), axis(edge)]
                    ys += [ys[-1], base + (0.8 if edge % 1 == 0 else 0.0)]
                xs.append(axis(end))
                ys.append(ys[-1])
                axes.plot(xs, ys, color=colour, linewidth=1.0)
        elif isinstance(initial, str):
            segments = [(axis.pieces[0][0], initial)] + changes + [(axis.pieces[-1][1], None)]
            for (begin, value), (end, _) in zip(segments, segments[1:]):
                x0, x1 = axis(begin), axis(end)
                slant = 0.12 if begin > axis.pieces[0][0] else 0.0
                axes.plot([x0, x0 + slant, x1 - 0.12, x1, x1 - 0.12, x0 + slant, x0],
                          [base + 0.4, base + 0.8, base + 0.8, base + 0.4, base, base, base + 0.4],
                          color=colour, linewidth=1.0)
                for piece_begin, piece_end in axis.pieces:
                    shown = (axis(max(begin, piece_begin)), axis(min(end, piece_end)))
                    if shown[1] - shown[0] > 0.8:
                        axes.text(sum(shown) / 2, base + 0.4, value, ha="center", va="center", fontsize=7.5)
        else:
            xs, ys = [left], [base + 0.8 * initial]
            for moment, value in changes:
                xs += [axis(moment), axis(moment)]
                ys += [ys[-1], base + 0.8 * value]
            xs.append(right)
            ys.append(ys[-1])
            axes.plot(xs, ys, color=colour, linewidth=1.2 if colour == "black" else 1.0)
        axes.text(left - 0.4, base + 0.4, name, ha="right", va="center", color=colour, fontsize=8)

    # Axis breaks
    for position in axis.breaks():
        axes.axvspan(position - 0.35, position + 0.35, color="white", zorder=3)
        for edge in (position - 0.35, position + 0.35):
            axes.plot([edge - 0.12, edge + 0.12], [-0.4, -0.1], color="0.3", linewidth=0.8, zorder=4)
            axes.plot([edge - 0.12, edge + 0.12], [level["EN"] + 1.0, level["EN"] + 1.3], color="0.3",
                      linewidth=0.8, zorder=4)

    # Counts from the RTL
    def span(begin, end, row, text, colour="tab:blue"):
        height = level[row] + 1.1
        axes.annotate("", xy=(axis(end), height), xytext=(axis(begin), height),
                      arrowprops={"arrowstyle": "<->", "color": colour, "linewidth": 0.8, "shrinkA": 0,
                                  "shrinkB": 0})
        axes.text(0.5 * (axis(begin) + axis(end)), height + 0.08, text, ha="center", va="bottom", fontsize=7.5,
                  color=colour, zorder=5)

    span(en_rise, bias_en, "bias_en", f"{SYNCHRONISER_STAGES} edges")
    span(bias_en, bias_ok, "bias_ok", "bias start-up (analog)", colour="0.4")
    span(bias_ok, bias_sync, "bias_ok, synchronised", f"{SYNCHRONISER_STAGES} edges")
    span(bias_sync, buf_en, "buf_en", f"{buffer_cycles} periods")
    span(buf_en, ready, "READY", f"{ready_cycles} periods")
    axes.axvspan(axis(buf_en), axis(ready), ymin=0, ymax=1, color="tab:orange", alpha=0.10, linewidth=0)
    axes.text(axis(buf_en) + 0.3, level["code_q"] + 1.15, "code_q holds from the buf_en edge to the READY edge",
              fontsize=7, va="center", color="tab:orange")
    axes.text(axis(en_fall) + 0.35, level["bias_ok"] + 1.1, "EN low clears\nevery register at once", fontsize=7,
              va="bottom", ha="left", color="0.3")
    for moment in (en_rise, en_fall):
        axes.axvline(axis(moment), color="0.6", linewidth=0.6, linestyle=":")

    # Wake-up limit
    wake_end = ready + 1.6
    top = level["EN"] + 1.6
    axes.annotate("", xy=(axis(wake_end), top), xytext=(axis(en_rise), top),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 0.9, "shrinkA": 0, "shrinkB": 0})
    axes.plot([axis(wake_end)] * 2, [-0.3, top + 0.2], color="tab:red", linewidth=0.9, linestyle="--")
    axes.text(axis(wake_end) + 0.25, level["code_q"] - 0.45, "code_q takes the new code\non the first edge after READY",
              fontsize=7, va="center", ha="left", color="tab:orange", linespacing=1.0)
    most = 2 * SYNCHRONISER_STAGES + buffer_cycles + ready_cycles
    axes.text(axis(en_rise) + 0.3, top + 0.1,
              f"wake-up limit {wake_limit:.1f} us from EN to READY high and VOUT within 1 LSB; READY comes at most "
              f"{most} periods ({most * period * 1e6:.2f} us) plus the bias start-up after EN",
              fontsize=7.5, color="tab:red", va="bottom")

    axes.set_xlim(left - 4.2, right + 0.2)
    axes.set_ylim(-0.6, top + 0.7)
    axes.set_xticks([])
    axes.set_yticks([])
    for side in axes.spines.values():
        side.set_visible(False)
    axes.set_title(f"korladder sequencer wake-up, CLK {1e-6 / period:g} MHz; time not to scale, breaks where no "
                   "signal moves", loc="left", fontsize=10)
    figure.tight_layout(rect=(0, CAPTION_SPACE, 1, 1))
    caption(figure, f"idealised; counts from rtl/sequencer.sv (BUFFER_CYCLES = {buffer_cycles}, "
                    f"READY_CYCLES = {ready_cycles}, two-flop synchronisers), CLK from benches/top.sp; "
                    "internal signals grey")
    save(figure, out / "timing.png")


def model_spectrum(records, out):
    path = records / "draws" / "spectrum_10k.csv"
    if not path.is_file():
        raise SystemExit(f"curves: no {path}; run make model_records")
    power = np.loadtxt(path)
    cycles = model.TONE_CYCLES
    samples = 2 * (len(power) - 1)
    frequency = np.arange(len(power)) / samples * 1e3
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[cycles])
    spur = np.delete(level, [0, cycles]).max()

    figure, axes = plt.subplots(figsize=(WIDTH, 3.8))
    axes.plot(frequency[1:], level[1:], color="tab:blue", linewidth=0.6)
    axes.axhline(spur, color="tab:red", linewidth=0.8, linestyle="--", label=f"largest spur, SFDR {-spur:.1f} dB")
    axes.axhline(-limit("sfdr", "min"), color="0.3", linewidth=0.8, linestyle=":",
                 label=f"stretch row {limit('sfdr', 'min'):g} dB")
    axes.set_xlim(0, 500)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_title(f"Model output for a {cycles / samples * 1e3:.2f} kHz tone at 1 MS/s, {samples} update periods, "
                   "nominal parameters at tt", loc="left")
    axes.legend(loc="upper right")
    figure.tight_layout(rect=(0, CAPTION_SPACE + 0.02, 1, 1))
    caption(figure, "runs/model.txt, the Verilog-A model with its block runs at tt (fine_core extracted), "
                    "output sampled at the end of each update period", target="make model_records")
    save(figure, out / "model_spectrum.png")


def model_inl(out):
    path = ROOT / "runs" / "model_draws.csv"
    if not path.is_file():
        raise SystemExit(f"curves: no {path}; run make model_records")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    table = np.genfromtxt(lines, delimiter=",", names=True)
    if table.size == 0 or np.isnan(table["inl_lsb"]).any():
        raise SystemExit(f"curves: {path} is empty or garbled")
    figure, (inl_axes, dnl_axes) = plt.subplots(1, 2, figsize=(WIDTH, 3.6))
    for axes, name, row, colour in ((inl_axes, "inl_lsb", "inl", "tab:red"), (dnl_axes, "dnl_lsb", "dnl", "tab:blue")):
        values = table[name]
        axes.hist(values, bins=40, color=colour, alpha=0.8)
        axes.axvline(limit(row), color="0.3", linestyle=":", label=f"limit {limit(row):g} LSB")
        axes.set_xlabel(f"Worst |{row.upper()}| over every code (LSB)")
        axes.set_title(f"{row.upper()}: median {np.median(values):.3f}, worst {values.max():.3f} LSB", loc="left")
        axes.legend(loc="upper right")
    inl_axes.set_ylabel("Model samples")
    figure.suptitle(f"Model linearity over {table.size} mismatch samples at tt", x=0.01, ha="left", fontsize=10)
    figure.tight_layout(rect=(0, CAPTION_SPACE + 0.02, 1, 1))
    caption(figure, "runs/model.txt and runs/model_draws.csv, unit and offset sigmas from 30 mismatch block "
                    "runs at tt, 1000 model draws", target="make model_records")
    save(figure, out / "model_inl.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="?", default=ROOT / "build/curves", help="the --out root of the runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--model", type=Path, metavar="RECORDS",
                        help="draw the model's two figures from this make model_records folder instead")
    args = parser.parse_args(argv)

    if args.model:
        model_spectrum(args.model, args.doc)
        model_inl(args.doc)
        return 0
    inl_dnl(args.runs, args.doc)
    settle(args.runs, args.doc)
    wake_plot(args.runs, args.doc)
    timing(args.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
