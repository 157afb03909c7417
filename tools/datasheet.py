#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py   builds the damsac datasheet from the last sign-off
# ----------------------------------------------------------------------------
"""Fill doc/datasheet.in.md with the figures of the last `signoff run` and
write doc/datasheet.md with its plots.

    datasheet.py                      the datasheet
    datasheet.py power-blocks         doc/power_blocks.csv from the power_blocks run
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Netlist behind each bench's figures. The conversion, loop and start-up benches
# take the core and bias cell from their extracted layout (capacitance only)
# and every other block from its schematic. cmfb_loop and preamp_loop open
# their loops inside the core or beside it, so they keep the schematics.
SOURCES = {
    "convert":           "extracted core",
    "gain8":             "extracted core",
    "ota_loop":          "extracted core",
    "ota_sampling_loop": "extracted core",
    "startup":           "extracted core",
    "power_blocks":      "extracted core",
    "comparator":        "schematic",
    "latch_check":       "schematic",
    "phasedrv_check":    "schematic",
    "halving":           "extracted core",
    "cmfb_loop":         "schematic",
    "preamp_loop":       "schematic",
    "model":             "model",
    "ctrl":              "controller bench",
    "ctrl_reset":        "controller bench",
    "flow":              "controller flow",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LINEARITY_HEADER = ["seed", "inl_min_lsb", "inl_max_lsb", "dnl_min_lsb", "dnl_max_lsb",
                    "missing_codes", "sndr_db", "enob"]
UNITS = {"uW": "µW", "us": "µs", "ns": "ns", "deg": "°", "uA": "µA"}
POWER_COMMAND = "signoff sim signoff/damsac.toml power_blocks --corner tt_1v80_27c"
POWER_LOG = "build/signoff/damsac.sim.power_blocks/spec/power_blocks/tt_1v80_27c/run.log"
BLOCK_NAMES = {
    "i_bias_ua":     "bias cell",
    "i_core_ua":     "core (OTA, CMFB)",
    "i_preamp_ua":   "preamplifier",
    "i_latch_ua":    "latch",
    "i_switches_ua": "switches",
    "i_ibias_ua":    "ibias pin",
    "i_phasedrv_ua": "phase driver (dvdd)",
}
SUPPLY_FIGURES = ["i_mean_ua", "i_peak_ua", "peak_10ns_ratio", "peak_50ns_ratio", "peak_250ns_ratio"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    """An input that is missing or cannot be read."""


@dataclass
class Row:
    name: str
    about: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool = False
    own: bool = False
    run: str = "damsac.toml"
    status: str = "not measured"
    values: list = field(default_factory=list)
    worst: tuple | None = None
    source: str = ""
    pending: str = ""
    shares: str = ""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def number(text, what):
    if not re.fullmatch(NUMBER, text.strip()):
        raise DatasheetError(f"cannot read {what}: {text!r}")
    return float(text)


def read_config(path, root=ROOT):
    """Spec rows of a configuration and its include, the include's first, with the own rows marked."""
    config = tomllib.loads(read_text(path))
    included = []
    if "include" in config:
        included = tomllib.loads(read_text(Path(root) / config["include"])).get("spec", [])
    rows = [dict(spec, own=False) for spec in included]
    rows += [dict(spec, own=True) for spec in config.get("spec", [])]
    return rows


def parse_limit(text):
    """(low, high) from signoff's 'at least A, at most B'."""
    low = high = None
    for part in [piece.strip() for piece in text.split(",")]:
        found = re.fullmatch(rf"at (least|most) ({NUMBER})", part)
        if not found:
            raise DatasheetError(f"cannot read the limit {text!r}")
        if found[1] == "least":
            low = float(found[2])
        else:
            high = float(found[2])
    return low, high


def read_table(path):
    """{about: cells} from signoff's spec/table.md, in its order."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} does not start with signoff's table header")
    table = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: a row of {len(cells)} cells: {line}")
        entry = dict(zip(TABLE_HEADER, cells))
        entry["Row"] = entry["Row"].replace(r"\|", "|")
        found = re.fullmatch(r"(met|missed|not measured)( on the \w+)?( \(stretch\))?", entry["Status"])
        if not found:
            raise DatasheetError(f"{path}: cannot read the status {entry['Status']!r}")
        entry["status"] = found[1]
        entry["limits"] = parse_limit(entry["Limit"])
        for column in ("Worst", "Least", "Greatest"):
            entry[column] = number(entry[column], f"{column} in {path}") if entry[column] else None
        if (entry["Worst"] is None) != (entry["status"] == "not measured"):
            raise DatasheetError(f"{path}: row {entry['Row']!r} has a status that does not fit its figures")
        table[entry["Row"]] = entry
    return table


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"not a table line: {line}")
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_values(path):
    """{row: [(value, where, netlist)]} from signoff's spec/values.csv."""
    reader = csv.reader(read_text(path).splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    values = {}
    for line in reader:
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: cannot read the line {','.join(line)}")
        row, where, value, _, netlist = line
        values.setdefault(row, []).append((number(value, f"a value of {row} in {path}"), where, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def read_pending(path):
    """[(key, reason)] from signoff/pending."""
    items = []
    for line in read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            items.append((key, reason.strip()))
    return items


def read_report(path):
    import json
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def read_power(path):
    """[(name, microamps)] and the command line from doc/power_blocks.csv."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path} does not name the run that made it")
    reader = csv.reader(lines[1:])
    if next(reader, None) != ["name", "value", "unit"]:
        raise DatasheetError(f"{path} lacks the header name,value,unit")
    figures = [(name, number(value, f"{name} in {path}")) for name, value, _ in reader]
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures, lines[0].lstrip("# ").strip()


def read_linearity(path):
    lines = [line for line in read_text(path).splitlines() if not line.startswith("#")]
    reader = csv.reader(lines)
    if next(reader, None) != LINEARITY_HEADER:
        raise DatasheetError(f"{path} does not start with {','.join(LINEARITY_HEADER)}")
    seeds = []
    for line in reader:
        if len(line) != len(LINEARITY_HEADER):
            raise DatasheetError(f"{path}: cannot read the line {','.join(line)}")
        seed = {name: number(text, f"{name} in {path}") for name, text in zip(LINEARITY_HEADER, line)}
        seeds.append(seed)
    if not seeds:
        raise DatasheetError(f"{path} holds no seed")
    return seeds


def read_supply(path):
    """{corner: {figure: value}} from doc/supply_current.csv"""
    lines = [line for line in read_text(path).splitlines() if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if not header or header[0] != "corner" or not set(SUPPLY_FIGURES) <= set(header[1:]):
        raise DatasheetError(f"{path} does not start with corner,{','.join(SUPPLY_FIGURES)}")
    corners = {}
    for line in reader:
        if len(line) != len(header):
            raise DatasheetError(f"{path}: cannot read the line {','.join(line)}")
        corners[line[0]] = {name: number(text, f"{name} in {path}") for name, text in zip(header[1:], line[1:])}
    if not corners:
        raise DatasheetError(f"{path} holds no corner")
    return corners


def supply_table(corners):
    lines = ["The table below gives the mean avdd current of the conversion and the highest average over "
             "windows of 10, 50 and 250 ns, as a ratio to the mean.", "",
             "| Corner | Mean | Peak | 10 ns | 50 ns | 250 ns |", "|---|---|---|---|---|---|"]
    for corner, found in corners.items():
        lines.append(f"| {corner} | {show_current(found['i_mean_ua'])} | {show_current(found['i_peak_ua'])} | "
                     f"{found['peak_10ns_ratio']:.2f} | {found['peak_50ns_ratio']:.2f} | "
                     f"{found['peak_250ns_ratio']:.2f} |")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------

def worst(values, low=None, high=None):
    """The (value, ...) entry nearest to failing its limits, the first of equals."""
    if low is None and high is None:
        raise DatasheetError("a row without a limit has no worst value")
    if not values:
        raise DatasheetError("no value to judge")

    def margin(entry):
        return min(entry[0] - low if low is not None else math.inf,
                   high - entry[0] if high is not None else math.inf)

    return min(values, key=margin)


def worst_magnitude(pairs):
    """The (value, label) of largest magnitude, the first of equals."""
    if not pairs:
        raise DatasheetError("no value to judge")
    return max(pairs, key=lambda pair: abs(pair[0]))


def linearity_summary(seeds):
    inl = worst_magnitude([(seed[key], seed["seed"]) for seed in seeds for key in ("inl_min_lsb", "inl_max_lsb")])
    dnl = worst_magnitude([(seed[key], seed["seed"]) for seed in seeds for key in ("dnl_min_lsb", "dnl_max_lsb")])
    sndr = [seed["sndr_db"] for seed in seeds]
    enob = [seed["enob"] for seed in seeds]
    return {
        "seeds":         len(seeds),
        "inl":           inl,
        "dnl":           dnl,
        "missing_max":   max(seed["missing_codes"] for seed in seeds),
        "missing_seeds": sum(seed["missing_codes"] > 0 for seed in seeds),
        "sndr":          (min(sndr), max(sndr)),
        "enob":          (min(enob), max(enob)),
    }


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def join_rows(specs, table, values, pending, config="damsac"):
    """Rows of one run in table order, each with its figures, source and pending reason."""
    by_about = {spec.get("about") or spec["name"]: spec for spec in specs}
    if unknown := [about for about in table if about not in by_about]:
        raise DatasheetError(f"table.md has rows that signoff/{config}.toml lacks: {unknown[0]!r}")
    if missing := [spec["name"] for about, spec in by_about.items() if about not in table]:
        raise DatasheetError(f"table.md lacks the row {missing[0]} of signoff/{config}.toml")
    reasons = {key.split(":")[-1]: reason for key, reason in pending if key.startswith(f"{config}:spec:")}

    rows = []
    for about, entry in table.items():
        spec = by_about[about]
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"row {spec['name']}: bench {bench} has no entry in SOURCES of tools/datasheet.py")
        low, high = entry["limits"]
        row = Row(spec["name"], about, bench, entry["Unit"], low, high, bool(spec.get("stretch")),
                  spec["own"], f"{config}.toml", entry["status"], source=SOURCES[bench])
        row.values = [(value, where) for value, where, _ in values.get(row.name, [])]
        if row.status == "not measured":
            if row.values:
                raise DatasheetError(f"row {row.name} is not measured in table.md but has values in values.csv")
            row.pending = reasons.get(row.name, "")
        else:
            check_figures(row, entry)
        rows.append(row)

    # An unmeasured row outside signoff/pending, a stretch row, names its bench's pending row.
    for row in rows:
        if row.status == "not measured" and not row.pending:
            row.shares = next((other.name for other in rows if other.bench == row.bench and other.pending), "")
    return rows


def check_figures(row, entry):
    """Take the worst value and make sure that table.md and values.csv come from one run."""
    if not row.values:
        raise DatasheetError(f"row {row.name} is measured in table.md but has no values in values.csv")
    row.worst = worst(row.values, row.low, row.high)
    numbers = [value for value, _ in row.values]
    for label, mine in (("Least", min(numbers)), ("Greatest", max(numbers))):
        if not same(mine, entry[label]):
            raise DatasheetError(f"row {row.name}: table.md gives {label} {entry[label]:g}, values.csv {mine:g}; "
                                 "are they from one run?")
    if not same(row.worst[0], entry["Worst"]):
        raise DatasheetError(f"row {row.name}: the worst value {row.worst[0]:g} differs from signoff's "
                             f"{entry['Worst']:g}")


def same(value, printed):
    """Whether a value agrees with signoff's 5-digit print of it."""
    return math.isclose(float(f"{value:.5g}"), printed, rel_tol=1e-9, abs_tol=1e-12)


def core_rows(specs, values):
    """Rows of the core's run, from its values.csv alone."""
    rows = []
    for spec in specs:
        entries = values.get(spec["name"])
        if not entries:
            raise DatasheetError(f"core values.csv has no value of {spec['name']}")
        if any(netlist != "layout" for _, _, netlist in entries):
            raise DatasheetError(f"core row {spec['name']} was not simulated on the layout")
        row = Row(spec["name"], spec.get("about") or spec["name"], spec["figure"].split(".")[0], spec.get("unit", ""),
                  spec.get("min"), spec.get("max"), bool(spec.get("stretch")), False, "core.toml",
                  source="extracted core alone")
        row.values = [(value, where) for value, where, _ in entries]
        row.worst = worst(row.values, row.low, row.high)
        within = (row.low is None or row.worst[0] >= row.low) and (row.high is None or row.worst[0] <= row.high)
        row.status = "met" if within else "missed"
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def show(value, unit=""):
    text = f"{value:.4g}".replace("-", "−")
    shown = UNITS.get(unit, unit)
    if not shown:
        return text
    return f"{text}{shown}" if shown == "°" else f"{text} {shown}"


def show_current(microamps):
    if abs(microamps) >= 0.1:
        return f"{microamps:.2f} µA".replace("-", "−")
    return f"{microamps * 1e3:.2g} nA".replace("-", "−")


def show_limit(row):
    unit = UNITS.get(row.unit, row.unit)
    tail = f" {unit}" if unit and unit != "°" else unit
    if row.low is not None and row.high is not None:
        return f"{show(row.low)} to {show(row.high)}{tail}"
    if row.low is not None:
        return f"≥ {show(row.low)}{tail}"
    return f"≤ {show(row.high)}{tail}"


def electrical_table(rows):
    lines = ["| Row | Condition | Limit | Least | Greatest | Worst at | From | Run | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = f"{row.name}{' (own)' * row.own}{' (stretch)' * row.stretch}"
        if row.values:
            numbers = [value for value, _ in row.values]
            figures = [show(min(numbers), row.unit), show(max(numbers), row.unit), row.worst[1],
                       row.source, f"signoff run, {row.run}"]
            status = row.status + " (stretch, gates nothing)" * row.stretch
        else:
            figures = ["", "", "", row.source, "not run"]
            status = "not measured" + " (stretch)" * row.stretch
            if row.pending:
                status = f"pending, {row.pending}"
            elif row.shares:
                status += f", bench of {row.shares}"
        cells = [name, row.about, show_limit(row), *figures, status]
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return "\n".join(lines)


def open_items(pending):
    """The lines of signoff/pending as sentences."""
    if not pending:
        return "Nothing is open, as signoff/pending is empty."
    lines = []
    for key, reason in pending:
        subject = key.split(":")[-1]
        state, _, detail = reason.partition(": ")
        if ":spec:" in key and state == "bench not built yet":
            detail = f"it {detail}" if detail.startswith("needs ") else detail
            text = f"Row {subject} is not measured yet, because its bench is not built: {detail}."
        elif ":spec:" in key:
            text = f"Row {subject} is open: {reason}."
        elif detail:
            text = f"The {detail} ({subject}) is {state}."
        else:
            text = f"{subject} is open: {reason}."
        lines.append(f"- {text}")
    return "\n".join(lines)


def figure_or_note(path, alt, note, warnings):
    if Path(path).is_file():
        return f"![{alt}]({Path(path).name})"
    warnings.append(f"{relative(path, ROOT)} is missing ({note})")
    return f"*This figure is not available yet: {Path(path).name} is made by `{note}`, which has not been run.*"


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def where_fields(where):
    """Corner and settings of a values.csv 'where', for example 'ss_1v62_0c vin=0.01'."""
    words = where.split()
    if not words:
        raise DatasheetError("an empty 'where' in values.csv")
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], settings


def codes_points(rows):
    """{corner: [(vin, error)]} from codes_typ and codes_corners, each point once."""
    points = {}
    for row in rows:
        if row.name not in ("codes_typ", "codes_corners"):
            continue
        for value, where in row.values:
            corner, settings = where_fields(where)
            if "vin" not in settings:
                raise DatasheetError(f"row {row.name}: no vin in {where!r}")
            points.setdefault(corner, {})[number(settings["vin"], "vin")] = value
    if not points:
        raise DatasheetError("values.csv has no value of codes_typ or codes_corners")
    return {corner: sorted(found.items()) for corner, found in points.items()}


def plot_codes(points, limit, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    markers = "osD^v<>"
    # Corners that give equal codes would hide each other, so each is shifted by a few mV.
    for index, (corner, found) in enumerate(points.items()):
        shift = 0.008 * (index - (len(points) - 1) / 2)
        axes.plot([vin + shift for vin, _ in found], [error for _, error in found],
                  marker=markers[index % len(markers)], linewidth=0.8, label=corner)
    for level in limit:
        if level is not None:
            axes.axhline(level, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("Differential input (V), each corner offset by 8 mV")
    axes.set_ylabel("Conversion error (LSB)")
    axes.set_title("Conversion error at gain ×1, 10 bits (extracted core)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=9)
    save(plt, figure, path)


def plot_power(figures, path):
    plt = pyplot()
    shown = [(BLOCK_NAMES.get(name, name), value, name) for name, value in figures if name.startswith("i_")
             and name != "i_total_ua"]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    labels = [label for label, _, _ in shown]
    heights = [value for _, value, _ in shown]
    colours = ["#bbbbbb" if name == "i_phasedrv_ua" else "#3b6ea5" for _, _, name in shown]
    bars = axes.barh(labels, heights, color=colours)
    for bar, value in zip(bars, heights):
        axes.text(max(bar.get_width(), 0) + 0.1, bar.get_y() + bar.get_height() / 2, show_current(value),
                  va="center", fontsize=9)
    axes.invert_yaxis()
    axes.set_xlim(0, max(heights) * 1.2)
    axes.set_xlabel("Average supply current over one conversion (µA)")
    axes.set_title("Supply current by block, tt_1v80_27c (extracted core)")
    axes.grid(True, axis="x", alpha=0.3)
    save(plt, figure, path)


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

@dataclass
class Inputs:
    root: Path = ROOT
    build: Path = ROOT / "build" / "signoff"
    source: Path = ROOT / "doc" / "datasheet.in.md"
    output: Path = ROOT / "doc" / "datasheet.md"

    @property
    def doc(self):
        return self.output.parent


def fill(template, snippets):
    def replace(match):
        if match[1] not in snippets:
            raise DatasheetError(f"unknown placeholder {{{{{match[1]}}}}} in the source")
        return snippets[match[1]]

    return re.sub(r"\{\{\s*([\w.]+)\s*\}\}", replace, template)


def build(inputs, warnings):
    damsac_run, core_run = inputs.build / "damsac", inputs.build / "core"
    table = read_table(damsac_run / "spec" / "table.md")
    values = read_values(damsac_run / "spec" / "values.csv")
    core_values = read_values(core_run / "spec" / "values.csv")
    damsac_report = read_report(damsac_run / "report.json")
    core_report = read_report(core_run / "report.json")
    pending = read_pending(inputs.root / "signoff" / "pending")
    rows = join_rows(read_config(inputs.root / "signoff" / "damsac.toml", inputs.root), table, values, pending)
    rows += core_rows(read_config(inputs.root / "signoff" / "core.toml", inputs.root), core_values)
    named = {(row.run, row.name): row for row in rows}
    used = [damsac_run / "spec" / "table.md", damsac_run / "spec" / "values.csv", core_run / "spec" / "values.csv",
            damsac_run / "report.json", core_run / "report.json", inputs.root / "signoff" / "pending"]

    # Curves
    codes_png = inputs.doc / "datasheet_codes.png"
    corners_row = named.get(("damsac.toml", "codes_corners"))
    if corners_row is None:
        raise DatasheetError("signoff/damsac.toml has no row codes_corners")
    plot_codes(codes_points(rows), (corners_row.low, corners_row.high), codes_png)

    power_csv = inputs.doc / "power_blocks.csv"
    if power_csv.is_file():
        power, command = read_power(power_csv)
        plot_power(power, inputs.doc / "datasheet_power.png")
        power_text = power_section(power, command)
        power_snippets = {f"power.{name}": show_current(value) for name, value in power if name.startswith("i_")}
        used.append(power_csv)
    else:
        warnings.append(f"{relative(power_csv, ROOT)} is missing ({POWER_COMMAND}, then datasheet.py power-blocks)")
        power_text = "*This figure is not available yet: doc/power_blocks.csv has not been recorded.*"
        power_snippets = {}

    linearity_texts = {}
    for stem, command in (("linearity", "make linearity"), ("linearity12", "make linearity BITS=12")):
        linearity_csv = inputs.doc / f"{stem}.csv"
        text = figure_or_note(inputs.doc / f"{stem}.png", "INL and DNL", command, warnings)
        if linearity_csv.is_file():
            summary = linearity_summary(read_linearity(linearity_csv))
            text = linearity_table(summary, linearity_csv.name) + "\n\n" + text
            used.append(linearity_csv)
        else:
            warnings.append(f"{relative(linearity_csv, ROOT)} is missing ({command})")
        linearity_texts[stem] = text

    supply_csv = inputs.doc / "supply_current.csv"
    supply_text = figure_or_note(inputs.doc / "supply_current.png", "avdd current", "make supply", warnings)
    if supply_csv.is_file():
        supply_text = supply_table(read_supply(supply_csv)) + "\n\n" + supply_text
        used.append(supply_csv)
    else:
        warnings.append(f"{relative(supply_csv, ROOT)} is missing (make supply)")

    # Inline figures
    snippets = {
        "electrical":      electrical_table(rows),
        "codes_plot":      f"![conversion error against input]({codes_png.name})",
        "linearity":       linearity_texts["linearity"],
        "linearity12":     linearity_texts["linearity12"],
        "supply":          supply_text,
        "spectrum":        figure_or_note(inputs.doc / "spectrum.png", "output spectrum", "make sndr", warnings),
        "power":           power_text,
        "open_items":      open_items(pending),
        "signoff_version": str(damsac_report.get("version", "")),
        "damsac_verdict":  f"SIGNOFF {damsac_report.get('verdict', '')}",
        "core_verdict":    f"SIGNOFF {core_report.get('verdict', '')}",
        "layout_checks":   layout_checks(core_report),
        **power_snippets,
    }
    for (run, name), row in named.items():
        if row.values:
            prefix = "core." if run == "core.toml" else ""
            numbers = [value for value, _ in row.values]
            snippets[f"{prefix}{name}.least"] = show(min(numbers), row.unit)
            snippets[f"{prefix}{name}.greatest"] = show(max(numbers), row.unit)
            snippets[f"{prefix}{name}.worst"] = f"{show(row.worst[0], row.unit)} ({row.worst[1]})"
    for name, value in core_report.get("figures", {}).items():
        if name.endswith("area_um2"):
            snippets[name] = f"{value:,.0f} µm²" if value >= 1000 else f"{value:.1f} µm²"

    text = fill(read_text(inputs.source), snippets)
    header = ["<!--",
              f"Generated by tools/datasheet.py (make datasheet) from {relative(inputs.source, inputs.root)} and",
              *[f"  {relative(path, inputs.root)}" for path in used],
              "Edit the source, not this file.",
              "-->", ""]
    inputs.output.write_text("\n".join(header) + text)


def relative(path, root):
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def power_section(power, command):
    lines = ["The figures below are averages over one conversion of +10 mV at gain ×1, "
             f"from `{command}`, with the core and bias cell extracted and the other blocks as schematics.", "",
             "| Block | Current | Supply |", "|---|---|---|"]
    for name, value in power:
        if name.startswith("i_") and name != "i_total_ua":
            supply = "dvdd, not counted" if name == "i_phasedrv_ua" else "avdd"
            lines.append(f"| {BLOCK_NAMES.get(name, name)} | {show_current(value)} | {supply} |")
    figures = dict(power)
    if "i_total_ua" in figures:
        lines.append(f"| total on avdd, ibias included | {show_current(figures['i_total_ua'])} | avdd |")
    if "power_uw" in figures:
        lines += ["", f"The analog supply power of that run is {show(figures['power_uw'], 'uW')}."]
    return "\n".join(lines + ["", "![supply current by block](datasheet_power.png)"])


def linearity_table(summary, name="linearity.csv"):
    inl, dnl = summary["inl"], summary["dnl"]
    return "\n".join([
        f"The table below sums up doc/{name}, {summary['seeds']} mismatch seeds of the model.", "",
        "| Figure | Value |", "|---|---|",
        f"| Worst INL | {show(inl[0], 'LSB')} (seed {inl[1]:.0f}) |",
        f"| Worst DNL | {show(dnl[0], 'LSB')} (seed {dnl[1]:.0f}) |",
        f"| Missing codes | at most {summary['missing_max']:.0f} in one seed, "
        f"{summary['missing_seeds']} of {summary['seeds']} seeds with any |",
        f"| SNDR | {show(summary['sndr'][0], 'dB')} to {show(summary['sndr'][1], 'dB')} |",
        f"| ENOB | {show(summary['enob'][0], 'bit')} to {show(summary['enob'][1], 'bit')} |"])


def layout_checks(report):
    checks = report.get("checks", {})
    lines = ["| Check | Cell | Result |", "|---|---|---|"]
    for check in ("drc", "lvs"):
        for item in checks.get(check, {}).get("items", []):
            lines.append(f"| {check.upper()} | {item['name']} | {item['status']}: {item['text']} |")
    if len(lines) == 2:
        raise DatasheetError("the core's report.json holds no DRC or LVS item")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Power by block
# ----------------------------------------------------------------------------

def record_power(log, output):
    """Write the 'name = number' lines of the power_blocks run to doc/power_blocks.csv."""
    found = re.findall(rf"^\s*((?:i_\w+_ua|power_uw))\s*=\s*({NUMBER})\s*$", read_text(log), re.M)
    names = [name for name, _ in found]
    if "i_total_ua" not in names or len(names) != len(set(names)):
        raise DatasheetError(f"{log} does not print each block current once")
    lines = [f"# {POWER_COMMAND}", "name,value,unit"]
    lines += [f"{name},{float(value):.6g},{'uW' if name == 'power_uw' else 'uA'}" for name, value in found]
    Path(output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", nargs="?", default="datasheet", choices=["datasheet", "power-blocks"])
    parser.add_argument("--build", type=Path, default=Inputs.build, help="signoff's output folder")
    parser.add_argument("--output", type=Path, default=Inputs.output)
    args = parser.parse_args(argv)
    warnings = []
    try:
        if args.what == "power-blocks":
            record_power(ROOT / POWER_LOG, ROOT / "doc" / "power_blocks.csv")
        else:
            build(Inputs(build=args.build, output=args.output), warnings)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for warning in warnings:
        print(f"datasheet: warning: {warning}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
