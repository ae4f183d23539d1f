import json
import math
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, wait
from pathlib import Path

import numpy as np

from measure import MeasureError
from model.logic import load_split

from .deck import FREF, Corner, netlist_view
from .fit import detector, integral, noise, proportional, ring
from .fit import shared as fit_runs
from .fit.blocks import BAND_BITS, GAIN_BITS
from .fit.run import Scheduler

GENERATED_BY = "benches/fits.py from block benches; regenerate, do not edit"
REFERENCE_FLOOR_DBC = -150.0


def log(text):
    print(f"# {text}", flush=True)


def corner_record(corner):
    return {"name": corner.name, "process": os.environ.get("SIGNOFF_PROCESS", corner.name),
            "vdd": corner.vdd, "temp": corner.temp,
            "res": os.environ.get("SIGNOFF_RES", ""), "cap": os.environ.get("SIGNOFF_CAP", "")}


def dac_current(dac, code):
    """Current of the DAC table at a code split as the logic loads it."""
    coarse, track = (int(value) for value in load_split(code))
    return dac["zero_a"] + dac["coarse_a"][coarse] + dac["track_a"][track]


# bands near 1.2 GHz at every corner go first, so the noise runs can start early
BAND_ORDER = [2, 3, 4, 5, 1, 6, 7, 0, 8, 9, 10, 11, 12, 13, 14, 15]
V2I_PARTS = 4


def fit_corner(corner, with_noise=True, workers=None, with_seeds=None):
    """Every parameter of the loop model from block benches at one corner, as the fit file's dict.

    workers limits the simulations run side by side (three by default). Without
    noise the impulse-sensitivity and noise runs are left out, and the fit has no
    noise section. The DAC's tables at the fixed-seed mismatch samples are run
    with the noise unless with_seeds says otherwise.
    """
    if with_seeds is None:
        with_seeds = with_noise
    start = time.monotonic()
    times = {}
    borrowed = {}

    def timed(label, function, corner, *arguments):
        def job():
            shared = fit_runs.run(function, corner, *arguments)
            result = shared.value
            times[label] = result[1] if isinstance(result, tuple) else result["seconds"]
            if Path(shared.folder) != Path(corner.folder):
                borrowed[label] = shared.folder
                log(f"{label} taken from the same run in {shared.folder}")
            return result
        return job

    with (Scheduler(workers) if workers else Scheduler()) as pool:
        # longest first, the comparator runs wait for the intdump's common mode
        size = (1 << GAIN_BITS) // V2I_PARTS
        v2i_parts = [pool.submit(1, timed(f"v2i_{first}", proportional.v2i_run, corner,
                                          list(range(first, first + size))))
                     for first in range(0, 1 << GAIN_BITS, size)]
        intdump = pool.submit(1, timed("intdump", integral.intdump_run, corner))
        bands = {band: pool.submit(2, timed(f"band{band}", ring.band_run, corner, band))
                 for band in BAND_ORDER}
        mixers = [pool.submit(3, timed(f"mixer{index}", detector.mixer_run, corner, index, plan))
                  for index, plan in enumerate(detector.mixer_plan())]
        amp = pool.submit(3, timed("amp", proportional.amp_run, corner))
        dac_parts = [pool.submit(1, timed(f"dac_{part}", integral.dac_run, corner, part))
                     for part in ("coarse", "track")]
        dac_seeds = [[pool.submit(3, timed(f"dac_{part}_seed{seed}", integral.dac_run, corner, part, seed))
                      for part in ("coarse", "track")]
                     for seed in (integral.DAC_SEEDS if with_seeds else [])]
        if with_noise:
            densities = {name: pool.submit(3, timed(name, function, corner)) for name, function in (
                ("detector_v2_per_hz", noise.detector_noise_run), ("v2i_a2_per_hz", noise.v2i_noise_run),
                ("dac_a2_per_hz", noise.dac_noise_run))}
        common = intdump.result()["cm_v"]
        comparators = [pool.submit(3, timed(f"seed{seed}", integral.comparator_run, corner, seed, common))
                       for seed in integral.SEEDS]

        # band and code nearest 1.2 GHz, as soon as the bands run so far settle it
        band = None
        while band is None:
            pending = [future for future in bands.values() if not future.done()]
            if pending:
                wait(pending, return_when=FIRST_COMPLETED)
            middle = {number: future.result()["f_hz"][1] for number, future in bands.items()
                      if future.done()}
            band = ring.nearest_band(middle)
            if band is None and not pending:
                raise MeasureError("no band settles the one nearest 1.2 GHz")
        code = ring.code_for(bands[band].result()["f_hz"], ring.dac_codes())
        f_near = float(np.interp(code, ring.dac_codes(), bands[band].result()["f_hz"]))
        log(f"band {band}, code {code} nearest {ring.TARGET_HZ / 1e9:.2f} GHz")
        if with_noise:
            isf_parts = [pool.submit(0, timed(f"isf{part}", noise.isf_run, corner, band, code, f_near, part,
                                              noise.ISF_PARTS))
                         for part in range(noise.ISF_PARTS)]
        supply = pool.submit(2, timed("supply", ring.supply_run, corner, band, code))
        pole = pool.submit(2, timed("pole", ring.pole_run, corner, band, code))
        dac = integral.dac_table(*[part.result() for part in dac_parts])
        if with_noise:
            held = dac_current(dac, code) + v2i_parts[ring.GAIN_MID // size].result()[
                "offset_a"][ring.GAIN_MID]
            node_gain = pool.submit(2, timed("node_gain", ring.node_gain_run, corner, band, code))
            control = pool.submit(2, timed("control_noise", noise.control_noise_run, corner, band, held))
            sensitivity = noise.merged_sensitivity([part.result() for part in isf_parts])
            spectra, _ = pool.submit(0, timed("ring_noise", noise.stage_noise_run, corner, band, held,
                                              sensitivity, "")).result()

        f_hz = [bands[number].result()["f_hz"] for number in range(1 << BAND_BITS)]
        if ring.nearest(f_hz, ring.dac_codes())[0] != band:
            raise MeasureError(f"band {band} was taken as nearest 1.2 GHz, the full set disagrees")
        mixer = detector.mixer_figures([future.result()[0] for future in mixers])
        fit = {
            "generated_by": GENERATED_BY,
            "corner": corner_record(corner),
            "view": netlist_view(corner.netlist),
            "fref_hz": FREF,
            "mixer": mixer,
            "amp": {key: amp.result()[key] for key in ("gain", "poles_hz", "quality", "ripple_100mhz_db")},
            "v2i": proportional.v2i_figures([future.result() for future in v2i_parts]),
            "ring": {
                "dac_code": ring.dac_codes(),
                "f_hz": f_hz,
                "kf_hz_per_a": [bands[number].result()["kf_hz_per_a"] for number in range(1 << BAND_BITS)],
                "supply_hz_per_v": supply.result()["supply_hz_per_v"],
                "pole_hz": pole.result()["pole_hz"],
                "near_target": {"band": band, "dac_code": code},
                "pole_ctl_hz": pole.result()["pole_ctl_hz"],
                "pole_vpg_hz": pole.result()["pole_vpg_hz"],
            },
            "dac": integral.dac_section(dac, [integral.dac_table(*[part.result() for part in parts])
                                              for parts in dac_seeds]),
            "comparator": {"offset_v": [future.result()["offset_v"] for future in comparators],
                           "seeds": list(integral.SEEDS)},
            "intdump": {"gain": intdump.result()["gain"]},
        }
        if with_noise:
            offsets, dbc = noise.ring_phase_noise(sensitivity, spectra, sensitivity["f_hz"])
            keep = offsets <= noise.OFFSET_LIMIT_HZ
            gains = node_gain.result()
            vpg_per_ctl = gains["vpg_hz_per_a"] / gains["ctl_hz_per_a"]
            shared = control.result()
            fit["noise"] = {
                "ring_dbc_per_hz": {"offset_hz": offsets[keep], "value": dbc[keep]},
                **{name: {"freq_hz": future.result()["freq_hz"], "value": future.result()["value"]}
                   for name, future in densities.items()},
                "control_a2_per_hz": {"freq_hz": shared["freq_hz"],
                                      "value": noise.control_density(shared, vpg_per_ctl)},
                "reference_dbc_per_hz": REFERENCE_FLOOR_DBC,
                "estimate": "ring phase noise from simulated impulse sensitivity and .noise of each"
                            " stage's own devices at eight bias points of the cycle, ctl and vpg held;"
                            " shared sources as the short-circuit current into ctl and vpg, vpg"
                            " referred to ctl by the ratio of the ring's gains from the two nodes",
                "control_parts": {"ctl_a2_per_hz": shared["ctl_a2_per_hz"],
                                  "vpg_a2_per_hz": shared["vpg_a2_per_hz"],
                                  "ctl_hz_per_a": gains["ctl_hz_per_a"],
                                  "vpg_hz_per_a": gains["vpg_hz_per_a"]},
                "ring_f_hz": sensitivity["f_hz"],
                "isf_phase": sensitivity["phase"],
                "isf_s_per_c": sensitivity["isf_s_per_c"],
            }
    fit["wall_s"] = time.monotonic() - start
    fit["run_s"] = times
    fit["shared_runs"] = borrowed
    return plain(fit)


def plain(value):
    """Numbers as Python floats and ints, every one finite."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, np.ndarray):
        value = value.tolist()
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, (bool, str)) or value is None:
        return value
    if isinstance(value, int):
        return value
    number = float(value)
    if not math.isfinite(number):
        raise MeasureError(f"fit: a figure is {number}")
    return number


def key_figures(fit):
    mixer, ring_fit = fit["mixer"], fit["ring"]
    kpd = detector.detector_gain(mixer["delay_s"], mixer["mean_v"], fit["fref_hz"])
    band = ring_fit["near_target"]["band"]
    offsets = fit["comparator"]["offset_v"]
    figures = {
        "kpd_v_per_rad": kpd,
        "trim_rad": mixer["trim_v"] / kpd,
        "mute_v": mixer["mute_v"],
        "amp_gain": fit["amp"]["gain"],
        "amp_pole_low_hz": fit["amp"]["poles_hz"][0],
        "amp_pole_high_hz": fit["amp"]["poles_hz"][1],
        "gm16_a_per_v": fit["v2i"]["gm_a_per_v"][16],
        "offset16_a": fit["v2i"]["offset_a"][16],
        "v2i_limit_a": fit["v2i"]["limit_a"],
        "kf_hz_per_a": ring_fit["kf_hz_per_a"][band],
        "kf_band": band,
        "supply_hz_per_v": ring_fit["supply_hz_per_v"],
        "ring_pole_hz": ring_fit["pole_hz"],
        "f_lowest_hz": min(min(row) for row in ring_fit["f_hz"]),
        "f_highest_hz": max(max(row) for row in ring_fit["f_hz"]),
        "dac_lsb_a": fit["dac"]["lsb_a"],
        "dac_largest_step_lsb": fit["dac"]["largest_step_lsb"],
        "comparator_worst_offset_v": max(offsets, key=abs),
        "intdump_gain": fit["intdump"]["gain"],
        "fit_wall_s": fit["wall_s"],
    }
    if "worst_seed" in fit["dac"]:
        worst = fit["dac"]["worst_seed"]
        figures["dac_worst_seed"] = worst
        figures["dac_worst_seed_step_lsb"] = next(
            row["largest_step_lsb"] for row in fit["dac"]["seeds"] if row["seed"] == worst)
    if "noise" in fit:
        section = fit["noise"]
        ring_noise = section["ring_dbc_per_hz"]
        figures["ring_pn_1mhz_dbc"] = at_frequency(ring_noise["offset_hz"], ring_noise["value"], 1e6)
        figures["ring_pn_100khz_dbc"] = at_frequency(ring_noise["offset_hz"], ring_noise["value"], 1e5)
        for name, key in (("detector_1mhz_v_rthz", "detector_v2_per_hz"),
                          ("v2i_1mhz_a_rthz", "v2i_a2_per_hz"), ("dac_1mhz_a_rthz", "dac_a2_per_hz"),
                          ("control_1mhz_a_rthz", "control_a2_per_hz")):
            density = section[key]
            figures[name] = math.sqrt(at_frequency(density["freq_hz"], density["value"], 1e6))
    return figures


def at_frequency(frequency, value, where):
    """A spectrum's value at one frequency, interpolated on a log frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasureError(f"{where:.3g} Hz is outside the spectrum")
    return float(np.interp(np.log(where), np.log(frequency), np.asarray(value, dtype=float)))


def main():
    corner = Corner.from_environment()
    try:
        fit = fit_corner(corner)
    except MeasureError as error:
        print(f"fits: {error}", file=sys.stderr)
        return 1
    (corner.folder / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    for name, value in key_figures(fit).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
