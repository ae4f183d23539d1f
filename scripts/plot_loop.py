"""Lock transient of a loop run: phase error and DAC code against time.

Usage: python3 -m scripts.plot_loop RUN_FOLDER OUTPUT.png
RUN_FOLDER is a loop bench's $SIGNOFF_DIR: the sign-off loop bench's holds the
settling run's settling.dat, the whole-loop bench's holds loop.dat.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.closed_loop import read_run
from benches.deck import netlist_view
from measure import crossings, phase_errors

TREF = 20e-9


RUNS = [("settling", "settling run, behavioural oscillator and dividers"),
        ("loop", "whole transistor loop")]


def main(folder, output):
    name, label = next(((name, label) for name, label in RUNS if (Path(folder) / f"{name}.dat").is_file()),
                       (None, None))
    if name is None:
        sys.exit(f"{folder}: no settling.dat or loop.dat")
    # the DAC code comes from the logic's lines beside the waveforms (settling_dac.vcd)
    wave = read_run(Path(folder), name)
    time = wave["time"]
    vdd = np.max(wave["v(refo)"])
    ref = crossings(time, wave["v(refo)"], vdd / 2, "rise", 0.1 * vdd)
    div = crossings(time, wave["v(xtop.div)"], vdd / 2, "rise", 0.1 * vdd)
    closed = crossings(time, wave["v(tracking)"], vdd / 2, "rise", 0.1 * vdd)[0]
    edges, errors = phase_errors(ref, div, TREF, closed - 1e-9, time[-1] - TREF)

    figure, (phase, code) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    phase.plot((edges - closed) * 1e6, errors * 1e12, ".-", markersize=3)
    phase.set_ylabel("divided edge from\nquadrature (ps)")
    phase.grid(True, alpha=0.3)
    after = time >= closed
    code.plot((time[after] - closed) * 1e6, wave["code"][after], linewidth=0.8)
    code.set_ylabel("DAC code")
    code.set_xlabel("time after the loop closes (us)")
    code.grid(True, alpha=0.3)
    view = netlist_view(Path(folder) / "cells.spice")
    figure.suptitle(f"{label}, 1.2 GHz, {Path(folder).resolve().name}\n{view}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
