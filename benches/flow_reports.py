"""Readers of the OpenROAD flow's reports and of the project's STA results."""

import math
import re

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
VIOLATION = re.compile(r"^violation type:", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
STA_KEYS = ("setup_slack_ns", "hold_slack_ns", "unclocked_register_pins", "check_setup_clean", "dac_lines",
            "dac_skew_ps", "dac_earliest_ns", "dac_latest_ns", "dac_coarse_lines", "dac_coarse_skew_ps")
# coarse and tracking lines of the DAC, each with its complement
DAC_COARSE_LINES = 2 * 6
DAC_LINES = DAC_COARSE_LINES + 2 * 64
# OpenSTA reports a slack of about 1e30 when no path is constrained
NO_PATH_NS = 1e6
CELL_ROW = re.compile(r"^\s{2}(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$")
PHYSICAL_CELLS = ("Fill cell", "Tap cell")
POWER_SECTION = "finish report_power"
POWER_CORNER = re.compile(r"^Corner: (\w+)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[0-9.]+%\s*$")
ANNOTATION_ROW = re.compile(r"^\s*([a-z_]+)\s+(\d+)\s*$")
# a share of pins left at default activity that a renamed net or two could explain, and no more
ANNOTATED_SHARE = 0.99


class ReportError(ValueError):
    pass


def route_violations(log_text, report_text):
    """Violations left by the detailed router: its last count in the log, which must agree
    with the entries of its final DRC report."""
    if ROUTER_DONE not in log_text:
        raise ReportError("detailed routing did not complete")
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the router's log has no violation count")
    last = int(counts[-1])
    listed = len(VIOLATION.findall(report_text))
    if listed != last:
        raise ReportError(f"router log ends with {last} violations, its DRC report lists {listed}")
    return last


def sta_figures(text, name="STA result"):
    """The figures of one corner's STA result file, each exactly once."""
    figures = read_figures(text, STA_KEYS, name)
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[key]) >= NO_PATH_NS:
            raise ReportError(f"{name}: {key} = {figures[key]:g}, so no path was timed")
    if figures["unclocked_register_pins"] != 0:
        raise ReportError(f"{name}: {figures['unclocked_register_pins']:g} register clock pins have no clock")
    if figures["check_setup_clean"] != 1:
        raise ReportError(f"{name}: check_setup found unclocked, unconstrained or looped paths")
    if figures["dac_lines"] != DAC_LINES:
        raise ReportError(f"{name}: {figures['dac_lines']:g} DAC lines timed, {DAC_LINES} expected")
    if not 0 <= figures["dac_skew_ps"] <= 1000 * (figures["dac_latest_ns"] - figures["dac_earliest_ns"]) + 0.1:
        raise ReportError(f"{name}: a DAC line spread of {figures['dac_skew_ps']:g} ps does not fit its arrivals "
                          f"from {figures['dac_earliest_ns']:g} to {figures['dac_latest_ns']:g} ns")
    if figures["dac_coarse_lines"] != DAC_COARSE_LINES:
        raise ReportError(f"{name}: {figures['dac_coarse_lines']:g} coarse DAC lines timed, "
                          f"{DAC_COARSE_LINES} expected")
    # the coarse lines are some of all the lines, so their spread cannot be wider
    if not 0 <= figures["dac_coarse_skew_ps"] <= figures["dac_skew_ps"]:
        raise ReportError(f"{name}: a coarse line spread of {figures['dac_coarse_skew_ps']:g} ps does not fit "
                          f"the spread of all lines, {figures['dac_skew_ps']:g} ps")
    return figures


def worst(by_corner, key):
    """The smallest value of `key` over the corners, and the corner that gives it."""
    if not by_corner:
        raise ReportError("no corner to compare")
    corner = min(by_corner, key=lambda name: by_corner[name][key])
    return by_corner[corner][key], corner


def largest(by_corner, key):
    """The largest value of `key` over the corners, and the corner that gives it."""
    if not by_corner:
        raise ReportError("no corner to compare")
    corner = max(by_corner, key=lambda name: by_corner[name][key])
    return by_corner[corner][key], corner


def cell_usage(log_text):
    """Count and area (um2) of the logic's cells in the final report's cell type table,
    fill and tap cells left out."""
    lines = log_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise ReportError(f"{len(starts)} cell type reports in the final log, one expected")
    rows = {}
    total = None
    for line in lines[starts[0] + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        kind, count, area = match.group(1), int(match.group(2)), float(match.group(3))
        if kind == "Total":
            total = (count, area)
            break
        rows[kind] = (count, area)
    if total is None or not rows:
        raise ReportError("the cell type report has no rows or no total")
    if sum(count for count, _ in rows.values()) != total[0] or \
            not math.isclose(sum(area for _, area in rows.values()), total[1], abs_tol=0.05 * len(rows)):
        raise ReportError("the cell type report's rows do not add up to its total")
    logic = [value for kind, value in rows.items() if kind not in PHYSICAL_CELLS]
    return sum(count for count, _ in logic), sum(area for _, area in logic)


def power(report_text):
    """Total power (W) of each corner in the power section of the flow's final report."""
    lines = report_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == POWER_SECTION]
    if len(starts) != 1:
        raise ReportError(f"{len(starts)} power sections in the final report, one expected")
    totals = {}
    corner = None
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        match = POWER_CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        if not line.startswith("Total"):
            continue
        match = POWER_TOTAL.match(line)
        if not match or corner is None:
            raise ReportError(f"unreadable power total: {line!r}")
        if corner in totals:
            raise ReportError(f"two power totals for corner {corner}")
        try:
            internal, switching, leakage, total = (float(value) for value in match.groups())
        except ValueError:
            raise ReportError(f"unreadable power total: {line!r}") from None
        # the report rounds each column to three digits
        if not math.isclose(internal + switching + leakage, total, rel_tol=0.02):
            raise ReportError(f"power total of corner {corner} is not the sum of its parts")
        totals[corner] = total
        corner = None
    if not totals:
        raise ReportError("the final report's power section has no total")
    return totals


def power_total(report_text, name="power report"):
    """Total power (W) of a report_power output that covers one corner."""
    totals = [line for line in report_text.splitlines() if line.startswith("Total")]
    if len(totals) != 1:
        raise ReportError(f"{name}: {len(totals)} total lines, one expected")
    match = POWER_TOTAL.match(totals[0])
    if not match:
        raise ReportError(f"{name}: unreadable total {totals[0]!r}")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError:
        raise ReportError(f"{name}: unreadable total {totals[0]!r}") from None
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise ReportError(f"{name}: total {totals[0]!r} is not a power")
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.02):
        raise ReportError(f"{name}: the total is not the sum of its parts")
    return total


def annotation(report_text, name="activity annotation"):
    """Pins by the origin of their activity, from report_activity_annotation."""
    counts = {}
    for line in report_text.splitlines():
        if not line.strip():
            continue
        match = ANNOTATION_ROW.match(line)
        if not match:
            raise ReportError(f"{name}: unreadable line {line!r}")
        origin, count = match.group(1), int(match.group(2))
        if origin in counts:
            raise ReportError(f"{name}: {origin} given twice")
        counts[origin] = count
    if "vcd" not in counts:
        raise ReportError(f"{name}: no pin took its activity from the dump")
    return counts


def check_annotation(counts, figures, name="activity"):
    """The dump must reach every register's clock pin and nearly every pin, so that a name
    mismatch cannot leave a figure at default activity; returns the share of pins annotated."""
    pins = sum(counts.values())
    share = counts.get("vcd", 0) / pins if pins else 0.0
    if share < ANNOTATED_SHARE:
        raise ReportError(f"{name}: {counts.get('vcd', 0)} of {pins} pins annotated from the dump")
    clock_pins, clock_pins_vcd = figures["register_clock_pins"], figures["register_clock_pins_vcd"]
    if clock_pins < 1 or clock_pins_vcd != clock_pins:
        raise ReportError(f"{name}: {clock_pins_vcd:g} of {clock_pins:g} register clock pins annotated from the dump")
    return share


def read_figures(text, keys, name="result"):
    """The figures `name = number` of a result file, each exactly once and all of `keys` present."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ReportError(f"{name}: unreadable line {line!r}")
        key, value = match.groups()
        if key in found:
            raise ReportError(f"{name}: {key} given twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name}: {key} is not a number ({value!r})") from None
        if not math.isfinite(number):
            raise ReportError(f"{name}: {key} is {value}")
        found[key] = number
    missing = [key for key in keys if key not in found]
    if missing:
        raise ReportError(f"{name}: missing {', '.join(missing)}")
    return found


def at_supply(power_by_corner, supply_by_corner, supply):
    """The larger of the corners' powers scaled to `supply` as the square of the voltage,
    and the corner that gives it."""
    if not power_by_corner or set(power_by_corner) != set(supply_by_corner):
        raise ReportError("power and supply are not given for the same corners")
    scaled = {corner: power * (supply / supply_by_corner[corner]) ** 2 for corner, power in power_by_corner.items()}
    corner = max(scaled, key=scaled.get)
    return scaled[corner], corner
