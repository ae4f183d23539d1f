"""Row table of the datasheet, from the folders that a sign-off run leaves.

Usage: python3 scripts/datasheet_rows.py RUN_TREE OUTPUT.rst [--run NAME] [--config FILE ...] [--pending FILE]
RUN_TREE holds one folder per configuration (mixlock/, ring/), each with
report.json and spec/ as signoff left them.
"""

import argparse
import csv
import fnmatch
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/mixlock.toml", "signoff/ring.toml")
PENDING = "signoff/pending"

# units in which a margin as a share of the limit says nothing more
NO_SHARE = {"", "%", "dB", "dBc", "deg"}
LISTED_VALUES = 4
DECIMALS = {"GHz": 3}

ESTIMATES = {
    "model.jitter_ps": "estimate from simulated sensitivities and device noise",
    "model.ripple_pp_ps": "from the ring's supply sensitivity",
}
NO_NETLIST = {
    "logic.failures": "RTL in Icarus under cocotb, closed around the model fitted at each corner",
    "logic.unknown_outputs": "RTL in Icarus, reset test",
    "flow.route_violations": "logic routed by the OpenROAD flow on sky130hd",
    "flow.setup_slack_ns": "routed logic with the flow's extracted parasitics, ss_100C_1v60 and ff_n40C_1v95",
    "flow.hold_slack_ns": "routed logic with the flow's extracted parasitics, ss_100C_1v60 and ff_n40C_1v95",
    "flow.power_lock_1v8_mw": "routed logic with the flow's extracted parasitics and its simulated activity in lock",
    "flow.dac_skew_ps": "routed logic with the flow's extracted parasitics, ss_100C_1v60 and ff_n40C_1v95",
    "flow.dac_coarse_skew_ps": "routed logic with the flow's extracted parasitics, ss_100C_1v60 and ff_n40C_1v95",
}
CELL_LINE = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$")
ANNOTATION = re.compile(r"^#\s+(\w+): (.+)$")


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    config: str
    group: str
    low: float | None
    high: float | None
    unit: str
    about: str
    corners: list
    stretch: bool = False
    samples: int = 0


@dataclass
class Run:
    name: str
    verdict: str
    corners: list
    figures: dict
    items: dict
    notes: list
    values: dict = field(default_factory=dict)
    folder: Path = None


@dataclass
class Judged:
    row: Row
    cells: dict
    margin: str
    status: str
    source: str


# configuration

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def number(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{where}: {key} is not a number")
    return float(value)


def spec_rows(data, config, group, corners, where):
    rows = []
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{where}: a [[spec]] row without name or figure")
        low, high = number(entry, "min", where), number(entry, "max", where)
        if low is None and high is None:
            raise DatasheetError(f"{where}: row {entry['name']} has no limit")
        about = entry.get("about", "").removeprefix("printed: ").split("; ")[0]
        rows.append(Row(name=entry["name"], figure=entry["figure"], config=config, group=group,
                        low=low, high=high, unit=entry.get("unit", ""), about=about,
                        corners=list(entry.get("corners", corners)),
                        stretch=bool(entry.get("stretch", False)),
                        samples=int(entry.get("samples", 0))))
    return rows


def load_config(path, root):
    """The rows of one configuration, its included files' rows first, and its corner names."""
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    data = read_toml(path)
    name = data.get("name", path.stem)
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(root / include, read_toml(root / include)) for include in includes]
    corners = [corner["name"] for _, part in parts + [(path, data)] for corner in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corner")
    rows = []
    for include, part in parts:
        rows += spec_rows(part, name, f"{name} configuration, locked limits", corners, include)
    rows += spec_rows(data, name, f"{name} configuration, project rows", corners, path)
    return name, corners, rows


def load_pending(path):
    """Key and reason of every line of the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no pending list") from None
    pending = {}
    for line_number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{line_number}: a pending row without its reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending, row):
    key = f"{row.config}:spec:{row.name}"
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# run

def load_run(tree, name, corners):
    folder = Path(tree) / name
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no report") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        run = Run(name=name, verdict=report["verdict"], corners=corners, figures=report["figures"],
                  items=items, notes=list(spec.get("notes", [])), folder=folder)
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec check with its items ({error})") from None
    run.values = load_values(folder / "spec" / "values.csv")
    return run


def load_values(path):
    """Every figure of the run by row: (where, value, unit)."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no values") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path}: not a table of row, where, value and unit")
    values = {}
    for line, entry in enumerate(reader, 2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value) or not entry["where"]:
            raise DatasheetError(f"{path}:{line}: no finite value or no corner")
        values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    return values


def margin_of(row, value):
    """Distance inside the nearer limit, negative outside it."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def nearer_limit(row, value):
    if row.low is None:
        return row.high
    if row.high is None:
        return row.low
    return row.low if value - row.low < row.high - value else row.high


def worst(row, values):
    """The (where, value) with the least margin; the first of equals."""
    if not values:
        raise DatasheetError(f"row {row.name}: no value to take the worst of")
    return min(values, key=lambda entry: margin_of(row, entry[1]))


# text

def fmt(value, unit=""):
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    size = abs(value)
    if unit in DECIMALS:
        places = DECIMALS[unit]
    elif size >= 100:
        places = 0
    elif size >= 10:
        places = 1
    elif size >= 1:
        places = 2
    else:
        places = 2 - math.floor(math.log10(size))
    # rounded from the printed digits, so that 2.0885 reads 2.089 as signoff printed it
    return str(Decimal(repr(float(value))).quantize(Decimal(1).scaleb(-places), rounding=ROUND_HALF_UP))


def with_unit(value, unit):
    return f"{fmt(value, unit)} {unit}" if unit else fmt(value)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.high is not None:
        return f"at most {row.high:g}{unit}"
    return f"at least {row.low:g}{unit}"


def condition(token):
    key, _, text = token.partition("=")
    try:
        value = float(text)
    except ValueError:
        return f"{key} {text}"
    if key == "temp":
        return f"{value:g} °C"
    if abs(value) >= 1e9:
        return f"{key} {value / 1e9:g} GHz"
    if abs(value) >= 1e6:
        return f"{key} {value / 1e6:g} MHz"
    return f"{key} {value:g}"


def split_where(where):
    """Corner name and the conditions of one run, as signoff names it ("slow temp=-40")."""
    corner, *rest = where.split()
    conditions = []
    tokens = iter(rest)
    for token in tokens:
        if token == "sample":
            conditions.append(f"sample {next(tokens, '?')}")
        else:
            conditions.append(condition(token))
    return corner, conditions


def where_text(where):
    corner, conditions = split_where(where)
    return ", ".join([corner, *conditions])


def corner_cell(values, unit):
    if not values:
        return ""
    if len(values) > LISTED_VALUES:
        numbers = [value for _, value in values]
        return f"{fmt(min(numbers), unit)} to {fmt(max(numbers), unit)} ({len(values)} runs)"
    parts = []
    for where, value in values:
        _, conditions = split_where(where)
        text = fmt(value, unit)
        parts.append(f"{text} at {', '.join(conditions)}" if conditions else text)
    return ", ".join(parts)


def margin_text(row, where, value):
    margin = margin_of(row, value)
    limit = nearer_limit(row, value)
    text = with_unit(margin, row.unit)
    if row.unit not in NO_SHARE and limit != 0 and abs(margin) <= abs(limit):
        text += f" ({100 * margin / abs(limit):.0f} %)"
    return f"{text} at {where_text(where)}"


# sources

def cells_view(path):
    """What a bench's cells file holds: None without a netlist, else schematic or extracted."""
    lines = path.read_text().splitlines()
    cells = [match for match in map(CELL_LINE.match, lines[1:]) if match]
    if not cells:
        return None
    extracted = [match[1] for match in cells if match[2]]
    if not extracted:
        return "schematic"
    if len(extracted) == len(cells):
        return f"extracted {', '.join(extracted)}"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


def annotations(path):
    if not path.is_file():
        return {}
    return {match[1]: match[2] for match in map(ANNOTATION.match, path.read_text().splitlines()) if match}


def source_of(run, row):
    bench, _, figure = row.figure.partition(".")
    folders = sorted(path for path in (run.folder / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{run.folder / 'spec' / bench}: no run folder of bench {bench}")
    views = set()
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"{cells}: no cells file")
        views.add(cells_view(cells))
    if len(views) != 1:
        raise DatasheetError(f"bench {bench}: its runs hold different netlists")
    (view,) = views
    label = f"{bench} bench"
    if row.samples:
        label += f", {row.samples} fixed-seed mismatch samples"

    run_name = annotations(folders[0] / "command.log").get(figure)
    if view is None:
        detail = NO_NETLIST.get(row.figure)
        if detail is None:
            raise DatasheetError(f"bench {bench}: no netlist, and no source known for {row.figure}")
        return f"{label}: {detail}"
    if all((folder / "fit.json").is_file() for folder in folders):
        estimate = ESTIMATES.get(row.figure)
        kind = f"model {estimate}" if estimate else "model"
        return f"{label}: {kind}, fitted to block benches ({view})"
    if run_name and "behavioural oscillator" in run_name:
        return f"{label}, {run_name.split(' (')[0]}: schematic, oscillator and dividers behavioural"
    if run_name:
        return f"{label}, {run_name.split(' (')[0]}: {view}"
    return f"{label}: {view}"


# rows

def verdict_of(run, row, margin):
    """Status of a row that ran, as signoff gave it, checked against its margin."""
    item = run.items.get(row.name)
    if item is not None:
        status = item.get("status")
        if status not in ("pass", "fail"):
            raise DatasheetError(f"row {row.name}: status {status!r}")
        met = status == "pass"
    else:
        note = next((note for note in run.notes if note.startswith(f"stretch row {row.name}, ")), None)
        if note is None:
            raise DatasheetError(f"row {row.name}: figures but no verdict in the report")
        met = note.startswith(f"stretch row {row.name}, met")
    if met != (margin >= 0):
        raise DatasheetError(f"row {row.name}: the report's verdict disagrees with its own figures")
    if row.stretch:
        return "stretch, met" if met else "stretch, missed"
    if met:
        return "met"
    return "missed, on the pending list" if item.get("pending") else "missed"


def judge(run, row, pending):
    values = [(where, value) for where, value, unit in run.values.get(row.name, [])]
    units = {unit for _, _, unit in run.values.get(row.name, [])}
    figure = run.figures.get(f"spec.{row.name}")
    if not values:
        if figure is not None:
            raise DatasheetError(f"row {row.name}: a figure in the report but none in the values")
        reason = pending_reason(pending, row)
        if reason is None:
            item = run.items.get(row.name)
            reason = item["text"] if item else "the row is not in this run"
        return Judged(row, {}, "", f"not run: {reason}", "")
    if units != {row.unit}:
        raise DatasheetError(f"row {row.name}: unit {sorted(units)} in the values, {row.unit!r} in the row")
    if figure is None:
        raise DatasheetError(f"row {row.name}: values but no figure in the report")
    where, value = worst(row, values)
    if not math.isclose(value, figure, rel_tol=1e-4, abs_tol=1e-9):
        raise DatasheetError(f"row {row.name}: worst value {value} against the report's {figure}")
    cells = {}
    for corner in row.corners:
        cells[corner] = [(point, amount) for point, amount in values if point.split()[0] == corner]
        if not cells[corner]:
            raise DatasheetError(f"row {row.name}: no value at corner {corner}")
    strays = {point.split()[0] for point, _ in values} - set(row.corners)
    if strays:
        raise DatasheetError(f"row {row.name}: values at corners it does not hold, {sorted(strays)}")
    margin = margin_of(row, value)
    return Judged(row, {corner: corner_cell(cells[corner], row.unit) for corner in cells},
                  margin_text(row, where, value), verdict_of(run, row, margin), source_of(run, row))


def cell(text):
    lines = str(text).splitlines() or [""]
    return "\n".join(["     - " + lines[0].rstrip(), *("       " + line for line in lines[1:])]).rstrip()


def table(title, corners, judged):
    header = ["Row", "Measures", "Limit", *corners, "Margin at the worst run", "Status", "Source"]
    widths = [11, 20, 9, *([9] * len(corners)), 14, 10, 18]
    body = [[f"``{entry.row.name}``", entry.row.about, limit_text(entry.row),
             *(entry.cells.get(corner, "") for corner in corners), entry.margin, entry.status, entry.source]
            for entry in judged]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header, *body]:
        first, *rest = (cell(text) for text in entries)
        lines += ["   * " + first[5:], *rest]
    return "\n".join(lines) + "\n"


def render(run_name, sections):
    lines = [f".. Generated by scripts/datasheet_rows.py from the run tree of {run_name}.",
             ".. Do not edit: run the script again on the run tree of a later run.", ""]
    for run, corners, groups in sections:
        lines += [f"The {run.name} configuration ended ``SIGNOFF {run.verdict}`` in {run_name}.", ""]
        for title, judged in groups:
            lines += [table(f"{title}, {run_name}", corners, judged)]
    return "\n".join(lines)


def run_label(tree):
    """The run's commit, where the run tree lies inside a clone."""
    try:
        commit = subprocess.run(["git", "-C", str(tree), "log", "-1", "--format=%h"],
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(tree), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{tree}: not inside a clone, so the run must be named with --run") from None
    return f"the sign-off run on commit {commit}" + (" with local changes" if dirty else "")


def build(tree, configs, pending_path, root, run_name):
    pending = load_pending(pending_path)
    sections = []
    for config in configs:
        name, corners, rows = load_config(config, root)
        run = load_run(tree, name, corners)
        groups = {}
        for row in rows:
            groups.setdefault(row.group, []).append(judge(run, row, pending))
        sections.append((run, corners, list(groups.items())))
    return render(run_name, sections), sections


def main(argv=None):
    parser = argparse.ArgumentParser(description="Row table of the datasheet from a sign-off run tree.")
    parser.add_argument("tree", help="folder holding one folder per configuration (mixlock/, ring/)")
    parser.add_argument("output")
    parser.add_argument("--run", help="name of the run in the table's captions (default: its commit)")
    parser.add_argument("--config", action="append", help="configuration, repeatable")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--root", default=str(ROOT), help="project root for configurations and includes")
    args = parser.parse_args(argv)
    root = Path(args.root)
    pending = Path(args.pending) if Path(args.pending).is_absolute() else root / args.pending
    try:
        if not Path(args.tree).is_dir():
            raise DatasheetError(f"{args.tree}: no run tree")
        run_name = args.run or run_label(args.tree)
        text, sections = build(args.tree, args.config or list(CONFIGS), pending, root, run_name)
    except DatasheetError as error:
        print(f"datasheet rows: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    judged = [entry for _, _, groups in sections for _, entries in groups for entry in entries]
    not_run = sum(entry.status.startswith("not run") for entry in judged)
    print(f"wrote {args.output}: {len(judged)} rows, {not_run} not run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
