"""Output phase noise of the locked loop by source, from a model bench run.

Usage: python3 -m scripts.plot_noise RUN_FOLDER OUTPUT.png
RUN_FOLDER is the model bench's $SIGNOFF_DIR, which holds noise_by_source.csv,
noise_by_source.json and fit.json.
"""

import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import load_fit

LABELS = {
    "ring": "ring stages",
    "control": "control node",
    "detector": "mixer, level shift and amplifier",
    "v2i": "v2i",
    "dac": "DAC",
    "reference": "reference floor",
}


def main(folder, output):
    folder = Path(folder)
    with open(folder / "noise_by_source.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    summary = json.loads((folder / "noise_by_source.json").read_text())
    fit = load_fit(folder / "fit.json")
    freq = np.array([float(row["freq_hz"]) for row in rows])

    figure, axes = plt.subplots(figsize=(7, 4.5))
    total = np.zeros(freq.size)
    for name, label in LABELS.items():
        level = np.array([float(row[name]) for row in rows])
        total += 10 ** (level / 10)
        axes.semilogx(freq, level, label=label, linewidth=1.2)
    axes.semilogx(freq, 10 * np.log10(total), "k", label="sum", linewidth=1.8)
    axes.set_xlabel("offset from 1.2 GHz (Hz)")
    axes.set_ylabel("output phase noise (dBc/Hz)")
    axes.set_ylim(-160, -60)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    limit_cycle = summary["limit_cycle_s"] * 1e12
    source = "block benches" if fit.generated_by.startswith("benches/fits.py") else "figures by hand"
    axes.set_title(f"loop model estimate, {fit.corner.name} corner, fit from {source}\n{fit.view}\n"
                   f"integral limit cycle {limit_cycle:.2f} ps rms (not shown), last step "
                   f"1/{round(1 / summary['step_lsb'])} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
