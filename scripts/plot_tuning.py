"""Ring tuning curves by band and DAC code, from the fit files of model bench runs.

Usage: python3 -m scripts.plot_tuning RUN_FOLDER OUTPUT.png
RUN_FOLDER is the model bench's $SIGNOFF_DIR at one corner (it holds fit.json
and cold_start_NN/), or the bench's folder holding one such folder per corner.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.cocotb_logic.cold_start import TraceError, cold_start_result
from model import FitError, load_fit
from model.fit import CODE_TOP
from model.logic import load_split
from model.plant import Engine
from scripts.plot_cold_start import read_result

ORDER = ("tt", "slow", "fast")
TARGETS_GHZ = {16: 0.8, 20: 1.0, 24: 1.2}


def corner_folders(folder):
    folder = Path(folder)
    if (folder / "fit.json").is_file():
        return [folder]
    found = [path.parent for path in folder.glob("*/fit.json")]
    rank = {name: index for index, name in enumerate(ORDER)}
    return sorted(found, key=lambda path: (rank.get(path.name, len(ORDER)), path.name))


def closing_codes(folder):
    """Band and DAC code at which the logic's cold start closed the loop, at each N."""
    codes = {}
    for ndiv in TARGETS_GHZ:
        result = cold_start_result(read_result(folder / f"cold_start_{ndiv}"))
        codes[ndiv] = (result.band, result.dac)
    return codes


def draw(axes, fit, codes):
    engine = Engine(fit, 24, 1, 1, False)
    code = np.arange(CODE_TOP + 1)
    table = engine.frequency(np.arange(engine.band_table.shape[0])[:, None],
                             tuple(value[None, :] for value in load_split(code))) / 1e9
    colours = plt.cm.viridis(np.linspace(0, 0.95, table.shape[0]))
    for band, row in enumerate(table):
        axes.plot(code, row, color=colours[band], linewidth=1)
        axes.plot(fit.ring.dac_code, fit.ring.f_hz[band] / 1e9, ".", color=colours[band], markersize=3)
    for ndiv, target in TARGETS_GHZ.items():
        axes.axhline(target, color="k", linestyle="--", linewidth=0.7)
        band, dac = codes[ndiv]
        axes.plot(dac, table[band, dac], "x", color="crimson", markersize=6, markeredgewidth=1.5)
        axes.annotate(f"N = {ndiv}, band {band}", (dac, table[band, dac]), xytext=(4, -10),
                      textcoords="offset points", fontsize=7, color="crimson")
    for band in (0, table.shape[0] - 1):
        axes.annotate(f"band {band}", (0, table[band, 0]), xytext=(3, 4 if band == 0 else -10),
                      textcoords="offset points", fontsize=7)
    axes.set_title(f"{fit.corner.name} ({fit.corner.process}, {fit.corner.vdd:g} V, {fit.corner.temp:g} °C)",
                   fontsize=9)
    axes.set_xlabel("integral DAC code")
    axes.set_xlim(0, code[-1])
    axes.grid(True, alpha=0.3)


def main(folder, output):
    folders = corner_folders(folder)
    if not folders:
        sys.exit(f"{folder}: no fit.json in it or in a folder below it")
    try:
        fits = [load_fit(path / "fit.json") for path in folders]
        codes = [closing_codes(path) for path in folders]
    except (FitError, TraceError, OSError, ValueError, KeyError) as error:
        sys.exit(f"{folder}: {error}")

    figure, axes = plt.subplots(1, len(fits), sharey=True, figsize=(3.1 * len(fits) + 0.6, 3.8), squeeze=False)
    for axis, fit, closing in zip(axes[0], fits, codes):
        draw(axis, fit, closing)
    axes[0][0].set_ylabel("ring frequency (GHz)")
    views = sorted({fit.view for fit in fits})
    figure.suptitle("ring frequency by band, model fitted to block benches; dots: fitted codes, "
                    f"x: cold start's closing codes\n{'; '.join(views)}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=66)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2])
