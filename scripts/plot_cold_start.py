"""Cold start of the logic around the model: calibration steps, codes, frequency and phase against time.

Usage: python3 -m scripts.plot_cold_start RUN_FOLDER OUTPUT.png [N]
RUN_FOLDER is the model bench's $SIGNOFF_DIR at one corner, whose cold_start_N/
holds the logic bench's results.json of that calibration (N = 24 by default).
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.cocotb_logic.cold_start import FINAL_CYCLES, TraceError, cold_start_result
from benches.deck import netlist_view

STATUS_ADDRESS = 5
TREF_PS = 20000.0

# sequencer states (Logic document, section Registers) grouped into the steps of the sequence
STEPS = [((1,), "start-up"), ((2, 3), "band"), ((4, 5, 6), "DAC preset"), ((7, 8, 9), "gain trim"),
         ((10, 11), "final counts"), ((12, 13), "closed")]
SHADES = ["#f2f2f2", "#dde8f3", "#f6e6d0", "#e4f0dc", "#efe0ef", "#ffffff"]


def read_result(folder):
    path = Path(folder) / "results.json"
    try:
        results = json.loads(path.read_text())
    except FileNotFoundError:
        raise TraceError(f"{path}: no cold-start result") from None
    except json.JSONDecodeError as error:
        raise TraceError(f"{path}: not JSON ({error})") from None
    if not isinstance(results, list) or len(results) != 1 or "trace" not in results[0]:
        raise TraceError(f"{path}: not the result of one cold start")
    return results[0]


def step_spans(result):
    """Start and end (us from the reset release) of each step, from the status register's state field."""
    release = result["release_ps"]
    reads = [(time, (value >> 4) & 15) for time, address, value in result["reads"] if address == STATUS_ADDRESS]
    if not reads:
        raise TraceError("no status read in the cold start")
    spans = []
    for states, name in STEPS:
        times = [time for time, state in reads if state in states]
        if times:
            spans.append((name, (times[0] - release) / 1e6, (times[-1] - release) / 1e6))
    return spans


def main(folder, output, ndiv=24):
    folder = Path(folder)
    try:
        result = read_result(folder / f"cold_start_{ndiv}")
        summary = cold_start_result(result)
        spans = step_spans(result)
        view = netlist_view(folder / "cells.spice")
    except (TraceError, OSError, KeyError, ValueError) as error:
        sys.exit(f"{folder}: {error}")
    trace = result["trace"]
    release = result["release_ps"]
    ends = (np.asarray(trace["time_ps"], dtype=float) + TREF_PS - release) / 1e6
    after = ends > 0
    mute = np.asarray(trace["mute"])
    closed = after & (mute == 0)
    locked = np.flatnonzero(after & (np.asarray(trace["locked"]) == 1))

    figure = plt.figure(figsize=(7, 7))
    grid = figure.add_gridspec(4, 1, height_ratios=[1.2, 0.8, 0.8, 1.1], hspace=0.5)
    frequency = figure.add_subplot(grid[0])
    codes = figure.add_subplot(grid[1], sharex=frequency)
    dac = figure.add_subplot(grid[2], sharex=frequency)
    phase = figure.add_subplot(grid[3])
    for axis in (frequency, codes, dac):
        for (name, start, end), shade in zip(spans, SHADES):
            axis.axvspan(start, end, color=shade, linewidth=0)
        axis.grid(True, alpha=0.3)
    for axis in (frequency, codes):
        axis.tick_params(labelbottom=False)
    for name, start, end in spans:
        frequency.annotate(name, ((start + end) / 2, 1.01), xycoords=("data", "axes fraction"),
                           ha="center", va="bottom", fontsize=7)

    frequency.plot(ends[after], np.asarray(trace["f_vco_hz"])[after] / 1e9, linewidth=0.7)
    frequency.axhline(ndiv * 0.05, color="k", linestyle="--", linewidth=0.7)
    frequency.set_ylabel("ring (GHz)")
    codes.step(ends[after], np.asarray(trace["band"])[after], where="post", label="band")
    codes.step(ends[after], np.asarray(trace["gain"])[after], where="post", label="gain")
    codes.set_ylabel("code")
    codes.legend(loc="upper right", fontsize=7, ncol=2)
    dac.step(ends[after], np.asarray(trace["dac"])[after], where="post", linewidth=0.8)
    dac.set_ylabel("DAC code")
    dac.set_xlabel("time after reset release (us)")
    dac.set_xlim(0, ends[-1])

    error_ps = np.asarray(trace["error_s"]) * 1e12
    final = error_ps[-FINAL_CYCLES:].mean()
    start = ends[closed][0] - 0.3
    shown = ends >= start
    phase.plot(ends[shown & closed], error_ps[shown & closed], ".-", markersize=2, linewidth=0.5)
    phase.axhspan(final - 100, final + 100, color="tab:green", alpha=0.15, linewidth=0)
    phase.axvline(summary.cold_start_us, color="crimson", linewidth=0.9)
    phase.annotate(f"within 100 ps of the final phase ({final:.0f} ps) from {summary.cold_start_us:.2f} us",
                   (summary.cold_start_us, 0.94), xycoords=("data", "axes fraction"), xytext=(5, 0),
                   textcoords="offset points", va="top", fontsize=7, color="crimson")
    if locked.size:
        phase.axvline(ends[locked[0]], color="k", linestyle=":", linewidth=0.9)
    phase.set_xlim(start, ends[-1])
    phase.set_ylim(final - 600, final + 600)
    phase.grid(True, alpha=0.3)
    phase.set_ylabel("divided edge from\nquadrature (ps)")
    phase.set_xlabel("time after reset release (us), from the loop's closing; dotted: locked")

    corner = folder.resolve().name
    figure.suptitle(f"cold start at N = {ndiv}: logic RTL in Icarus around the model, {corner} fit\n"
                    f"fit from block benches, {view}", fontsize=9)
    figure.subplots_adjust(left=0.13, right=0.97, top=0.88, bottom=0.08)
    figure.savefig(output, dpi=80)
    print(f"wrote {output}: band {summary.band}, DAC {summary.dac}, gain {summary.gain}, "
          f"{summary.cold_start_us:.2f} us")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
