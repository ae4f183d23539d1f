import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, read_wrdata
from measure.phase_step import phase_step_ps

EVENTS = ("track", "lead", "lag", "even")
RECENTRINGS = ("lead", "lag", "even")

# the deck runs 40 ns before the event and 40 ns after it
SETTLE = 10e-9
WINDOW = 25e-9


def read_setup(folder):
    path = Path(folder) / "dac_ring_setup.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    fields = path.read_text().split()
    try:
        vdd, event = (float(field) for field in fields)
    except ValueError:
        raise MeasureError(f"{path}: expected the supply and the event time, found {fields}") from None
    if not (1.0 < vdd < 2.5 and 0 < event < 1e-6):
        raise MeasureError(f"{path}: supply {vdd} V or event time {event} s out of range")
    return vdd, event


def event_edges(folder, event_name, vdd):
    wave = read_wrdata(Path(folder) / f"dac_ring_{event_name}.txt", single_scale=True)
    if "v(clk_div)" not in wave:
        raise MeasureError(f"dac_ring_{event_name}.txt: no v(clk_div) column")
    return crossings(wave["time"], wave["v(clk_div)"], vdd / 2, "rise", hysteresis=vdd / 10)


def frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two edges from {start:.4g} to {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def figures(folder):
    vdd, event = read_setup(folder)
    result = {}
    shift = {}
    for name in EVENTS:
        edges = event_edges(folder, name, vdd)
        result[f"phase_{name}_ps"] = phase_step_ps(edges, event, SETTLE, WINDOW)
        before = frequency(edges, event - WINDOW, event)
        after = frequency(edges, event + SETTLE, event + SETTLE + WINDOW)
        shift[name] = after - before
        if name == "track":
            result["f_ghz"] = before / 1e9
    if shift["track"] <= 0:
        raise MeasureError(f"the tracking step moved the ring by {shift['track'] / 1e3:.1f} kHz, not up")

    result["phase_track_abs_ps"] = abs(result["phase_track_ps"])
    result["phase_recentre_abs_ps"] = max(abs(result[f"phase_{name}_ps"]) for name in RECENTRINGS)
    result["recentre_step_lsb"] = shift["even"] / shift["track"]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except MeasureError as exc:
        print(f"dac_ring: {exc}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
