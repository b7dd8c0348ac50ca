import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- electrical table: written by tools/datasheet.py -->"
END = "<!-- end of electrical table -->"

LIMITS = {
    "korladder": ROOT / "signoff/korladder.limits.toml",
    "fine_core": ROOT / "signoff/fine_core.limits.toml",
}

# The project's own rows sit in the configuration beside the locked ones.
CONFIGS = {
    "korladder": ROOT / "signoff/korladder.toml",
    "fine_core": ROOT / "signoff/fine_core.toml",
}

# SOURCE OF EACH FIGURE, BY BENCH
# signoff writes "schematic" in values.csv whenever any block of a bench is a
# schematic, so it cannot tell these apart. The mapping follows the
# configurations' [[cell]] and [[bench]] entries.
MIXED = "extracted fine_core, schematic blocks"
SOURCE = {
    "linearity": MIXED,
    "settle": MIXED,
    "top": MIXED,
    "glitch": MIXED,
    "powerdown": MIXED,
    "stability": "schematic",
    "startup": "schematic",
    "core_settle": "extracted",
    "model": "model from block runs, extracted fine_core",
    "sequencer": "RTL",
    "flow": "routed netlist",
}

# The fine_core run must have simulated the drawn core.
NETLIST = {"core_settle": "layout"}

LABELS = {
    ("korladder", "dnl"): "DNL",
    ("korladder", "inl"): "End-point INL",
    ("korladder", "monotonic"): "Smallest step between adjacent codes",
    ("korladder", "settle"): "Full-scale settling to 0.5 LSB, whole circuit, worse edge",
    ("korladder", "wake"): "Wake-up, EN to VOUT within 1 LSB with READY high",
    ("korladder", "ready_after_settle"): "READY after VOUT within 0.5 LSB",
    ("korladder", "pm_even"): "Phase margin, even interstage buffer",
    ("korladder", "pm_odd"): "Phase margin, odd interstage buffer",
    ("korladder", "pm_out"): "Phase margin, output buffer",
    ("korladder", "startup"): "Bias start-up to 2 % of final current",
    ("korladder", "pd_current"): "Power-down current from AVDD",
    ("korladder", "pd_output"): "VOUT when powered down",
    ("korladder", "active_current"): "Active current from AVDD, 1 MS/s updates",
    ("korladder", "function_tt"): "Code error at the end of each update, typical",
    ("korladder", "function"): "Code error at the end of each update",
    ("korladder", "model_settle"): "Model against transistors, full-scale settling",
    ("korladder", "sfdr"): "SFDR, 10 kHz tone at 1 MS/s, nominal model without mismatch",
    ("korladder", "sequencer_bench"): "Sequencer testbench failures",
    ("korladder", "sequencer_reset"): "Sequencer outputs unknown after reset",
    ("korladder", "flow_routed"): "Sequencer routing violations",
    ("korladder", "flow_setup"): "Sequencer setup slack, slow and fast, 5 % derate",
    ("korladder", "flow_hold"): "Sequencer hold slack, slow and fast, 5 % derate",
    ("fine_core", "settle"): "Full-scale settling to 0.5 LSB, fine core alone, worse edge",
    ("korladder", "glitch_peak"): "Code-change glitch, peak outside the old-to-new interval, own row",
    ("korladder", "glitch_area"): "Code-change glitch, area outside the old-to-new interval, own row",
}

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?: [\w.+-]+=\S+)*(?: sample \d+)?")
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


class DatasheetError(Exception):
    pass


# LOCKED ROWS

def read_limits(config):
    path = LIMITS[config]
    if not path.is_file():
        raise DatasheetError(f"{path}: no limits file")
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    with open(CONFIGS[config], "rb") as stream:
        own = tomllib.load(stream).get("spec", [])
    rows = []
    entries = [(path, entry) for entry in limits.get("spec", [])] + [(CONFIGS[config], entry) for entry in own]
    for source, entry in entries:
        bench = entry["figure"].split(".", 1)[0]
        if bench not in SOURCE:
            raise DatasheetError(f"{source}: row {entry['name']} is measured by bench {bench}, which has no source")
        rows.append({
            "config": config,
            "name": entry["name"],
            "bench": bench,
            "min": entry.get("min"),
            "max": entry.get("max"),
            "unit": entry.get("unit", ""),
            "about": entry.get("about", entry["name"]),
            "stretch": entry.get("stretch", False),
            "corners": entry.get("corners", corners),
            "values": {},
        })
    return corners, rows


def margin(row, value):
    sides = []
    if row["min"] is not None:
        sides.append(value - row["min"])
    if row["max"] is not None:
        sides.append(row["max"] - value)
    return min(sides)


# SIGNOFF OUTPUT

def read_values(path, config, rows):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; run `signoff run signoff/{config}.toml` first")
    by_name = {row["name"]: row for row in rows}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(HEADER)}")

    for number, fields in enumerate(lines[1:], 2):
        place = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{place}: {len(fields)} fields, {len(HEADER)} expected: {','.join(fields)!r}")
        name, where, text, unit, netlist = fields
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{place}: {name!r} is no row of {LIMITS[config].name} or {CONFIGS[config].name}")
        found = WHERE.fullmatch(where)
        if not found:
            raise DatasheetError(f"{place}: cannot read the corner in {where!r}")
        corner = found["corner"]
        if corner not in row["corners"]:
            raise DatasheetError(f"{place}: row {name} has a value at {corner}, where its limit is not stated")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: {text!r} is not a finite number")
        if unit != row["unit"]:
            raise DatasheetError(f"{place}: unit {unit!r}, the limit is in {row['unit']!r}")
        wanted = NETLIST.get(row["bench"])
        if wanted and netlist != wanted:
            raise DatasheetError(f"{place}: row {name} was simulated on the {netlist!r} netlist, not {wanted!r}")
        row["values"].setdefault(corner, []).append(value)


def cells(line):
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0] or parts[-1]:
        return None
    return [part.strip().replace(r"\|", "|") for part in parts[1:-1]]


def check_table(path, config, rows):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; run `signoff run signoff/{config}.toml` first")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0].strip() != TABLE_HEADER:
        raise DatasheetError(f"{path}:1: header is not {TABLE_HEADER!r}")
    by_about = {row["about"]: row for row in rows}

    for number, line in enumerate(lines[2:], 3):
        place = f"{path}:{number}"
        found = cells(line)
        if found is None or len(found) != 8:
            raise DatasheetError(f"{place}: cannot read {line!r}")
        about, worst = found[0], found[2]
        row = by_about.get(about)
        if row is None:
            raise DatasheetError(f"{place}: {about!r} is no row of {LIMITS[config].name} or {CONFIGS[config].name}")
        values = [value for group in row["values"].values() for value in group]
        if not worst:
            if values:
                raise DatasheetError(f"{place}: row {row['name']} has no worst figure here but has values in values.csv")
            continue
        try:
            printed = float(worst)
        except ValueError:
            raise DatasheetError(f"{place}: worst figure {worst!r} is not a number") from None
        ours = min(values, key=lambda value: margin(row, value)) if values else None
        if ours is None or not math.isclose(printed, ours, rel_tol=1e-4, abs_tol=1e-12):
            raise DatasheetError(f"{place}: row {row['name']} reads {worst} here and {ours} in values.csv")


# TABLE

def figure(value):
    if value == 0:
        return "0"
    digits = min(12, max(0, 3 - math.floor(math.log10(abs(value)))))
    text = f"{value:.{digits}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text


def limit(row):
    bounds = []
    if row["min"] is not None:
        bounds.append(f"≥ {figure(row['min'])}")
    if row["max"] is not None:
        bounds.append(f"≤ {figure(row['max'])}")
    return ", ".join(bounds)


def label(row):
    text = LABELS.get((row["config"], row["name"]), row["about"])
    if row["unit"]:
        text += f" ({row['unit']})"
    if row["stretch"]:
        text += ", stretch"
    return text.replace("|", r"\|")


def table(corners, rows, runs, not_run):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Margin | Source | Run |",
             "|---" * (len(corners) + 5) + "|"]
    missing = {}
    for row in rows:
        key = f"{row['config']}:{row['name']}"
        figures = []
        worst_margin = None
        for corner in corners:
            if corner not in row["corners"]:
                figures.append("-")
            elif corner in row["values"]:
                worst = min(row["values"][corner], key=lambda value: margin(row, value))
                figures.append(figure(worst))
                if worst_margin is None or margin(row, worst) < worst_margin:
                    worst_margin = margin(row, worst)
            elif key in not_run:
                figures.append("not run")
            else:
                missing.setdefault(key, []).append(corner)
                figures.append("")
        if "" in figures:
            margin_text = ""
        elif "not run" in figures:
            margin_text = "not run"
        else:
            margin_text = figure(worst_margin) + " (missed)" * (worst_margin < 0)
        lines.append("| " + " | ".join([label(row), limit(row), *figures, margin_text,
                                        SOURCE[row["bench"]], runs[row["config"]].replace("|", r"\|")]) + " |")
    if missing:
        lacking = "; ".join(f"{key} at {', '.join(names)}" for key, names in missing.items())
        raise DatasheetError(f"no value for {lacking}; name a row that was not run with --not-run CONFIG:ROW")
    return lines


def write(path, lines):
    if not path.is_file():
        raise DatasheetError(f"{path}: no datasheet")
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{path}: needs one {BEGIN!r} line followed by one {END!r} line")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the electrical table of the datasheet from signoff runs.")
    parser.add_argument("--run", required=True, help="the korladder run, as printed in the table")
    parser.add_argument("--core-run", required=True, help="the fine_core run, as printed in the table")
    parser.add_argument("--korladder", type=Path, default=ROOT / "build/signoff/korladder/spec",
                        help="spec folder of the korladder run")
    parser.add_argument("--fine-core", type=Path, default=ROOT / "build/signoff/fine_core/spec",
                        help="spec folder of the fine_core run")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--not-run", action="append", default=[], metavar="CONFIG:ROW[,CONFIG:ROW]",
                        help="rows written as 'not run' where they have no value (korladder:model_settle)")
    args = parser.parse_args(argv)

    try:
        folders = {"korladder": args.korladder, "fine_core": args.fine_core}
        runs = {"korladder": args.run, "fine_core": args.core_run}
        corners, rows = None, []
        for config, folder in folders.items():
            stated, own = read_limits(config)
            if corners is None:
                corners = stated
            elif stated != corners:
                raise DatasheetError(f"{LIMITS[config]}: corners {stated}, against {corners} in {LIMITS['korladder'].name}")
            read_values(folder / "values.csv", config, own)
            check_table(folder / "table.md", config, own)
            rows += own

        keys = {f"{row['config']}:{row['name']}": row for row in rows}
        not_run = {key.strip() for words in args.not_run for key in words.split(",") if key.strip()}
        for key in sorted(not_run):
            if key not in keys:
                raise DatasheetError(f"--not-run {key}: no such row; rows are CONFIG:ROW, for example korladder:sfdr")
            row = keys[key]
            if all(corner in row["values"] for corner in row["corners"]):
                raise DatasheetError(f"--not-run {key}: the row has a value at every corner")

        lines = table(corners, rows, runs, not_run)
        write(args.datasheet, lines)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

    empty = sorted(key for key in not_run if not keys[key]["values"])
    partial = sorted(key for key in not_run if keys[key]["values"])
    print(f"datasheet: {len(rows)} rows written to {args.datasheet}")
    if empty:
        print(f"datasheet: not run: {', '.join(empty)}")
    if partial:
        print(f"datasheet: not run at some corners: {', '.join(partial)}")


if __name__ == "__main__":
    main()
