import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import MeasureError

from .deck import FREF, Corner
from .fit import detector, integral, noise, proportional, ring
from .fit.blocks import BAND_BITS, DAC_BITS
from .fit.run import WORKERS

GENERATED_BY = "benches/fits.py from block benches; regenerate, do not edit"
REFERENCE_FLOOR_DBC = -150.0


def log(text):
    print(f"# {text}", flush=True)


def corner_record(corner):
    return {"name": corner.name, "process": os.environ.get("SIGNOFF_PROCESS", corner.name),
            "vdd": corner.vdd, "temp": corner.temp,
            "res": os.environ.get("SIGNOFF_RES", ""), "cap": os.environ.get("SIGNOFF_CAP", "")}


def dac_current(dac, code):
    return sum(current for bit, current in enumerate(dac["bit_a"]) if (code >> bit) & 1)


def fit_corner(corner, with_noise=True):
    """Every parameter of the loop model from block benches at one corner, as the fit file's dict."""
    start = time.monotonic()
    times = {}

    def timed(label, function, *arguments):
        def job():
            result = function(*arguments)
            times[label] = result[1] if isinstance(result, tuple) else result["seconds"]
            return result
        return job

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # longest first, the comparator runs wait for the intdump's common mode
        v2i = pool.submit(timed("v2i", proportional.v2i_run, corner))
        intdump = pool.submit(timed("intdump", integral.intdump_run, corner))
        bands = [pool.submit(timed(f"band{band}", ring.band_run, corner, band))
                 for band in range(1 << BAND_BITS)]
        mixers = [pool.submit(timed(f"mixer{index}", detector.mixer_run, corner, index, plan))
                  for index, plan in enumerate(detector.mixer_plan())]
        amp = pool.submit(timed("amp", proportional.amp_run, corner))
        dac = pool.submit(timed("dac", integral.dac_run, corner))
        if with_noise:
            densities = {name: pool.submit(timed(name, function, corner)) for name, function in (
                ("detector_v2_per_hz", noise.detector_noise_run), ("v2i_a2_per_hz", noise.v2i_noise_run),
                ("dac_a2_per_hz", noise.dac_noise_run))}
        common = intdump.result()["cm_v"]
        comparators = [pool.submit(timed(f"seed{seed}", integral.comparator_run, corner, seed, common))
                       for seed in integral.SEEDS]
        f_hz = [future.result()["f_hz"] for future in bands]
        band, code = ring.nearest(f_hz, ring.dac_codes())
        log(f"band {band}, code {code} nearest {ring.TARGET_HZ / 1e9:.2f} GHz")
        f_near = float(np.interp(code, ring.dac_codes(), f_hz[band]))
        isf = pool.submit(timed("isf", noise.isf_run, corner, band, code, f_near)) if with_noise else None
        supply = pool.submit(timed("supply", ring.supply_run, corner, band, code))
        pole = pool.submit(timed("pole", ring.pole_run, corner, band, code))
        if with_noise:
            held = dac_current(dac.result(), code) + v2i.result()["offset_a"][ring.GAIN_MID]
            sensitivity = isf.result()
            spectra, _ = pool.submit(timed("ring_noise", noise.stage_noise_run, corner, band, held,
                                           sensitivity, "")).result()

        mixer = detector.mixer_figures([future.result()[0] for future in mixers])
        fit = {
            "generated_by": GENERATED_BY,
            "corner": corner_record(corner),
            "view": "schematic",
            "fref_hz": FREF,
            "mixer": mixer,
            "amp": {key: amp.result()[key] for key in ("gain", "poles_hz")},
            "v2i": {key: v2i.result()[key] for key in ("gm_a_per_v", "offset_a", "limit_a")},
            "ring": {
                "dac_code": ring.dac_codes(),
                "f_hz": f_hz,
                "kf_hz_per_a": [future.result()["kf_hz_per_a"] for future in bands],
                "supply_hz_per_v": supply.result()["supply_hz_per_v"],
                "pole_hz": pole.result()["pole_hz"],
                "near_target": {"band": band, "dac_code": code},
            },
            "dac": {key: dac.result()[key] for key in ("bits", "lsb_a", "bit_a")},
            "comparator": {"offset_v": [future.result()["offset_v"] for future in comparators],
                           "seeds": list(integral.SEEDS)},
            "intdump": {"gain": intdump.result()["gain"]},
        }
        if with_noise:
            offsets, dbc = noise.ring_phase_noise(sensitivity, spectra, sensitivity["f_hz"])
            keep = offsets <= noise.OFFSET_LIMIT_HZ
            fit["noise"] = {
                "ring_dbc_per_hz": {"offset_hz": offsets[keep], "value": dbc[keep]},
                **{name: {"freq_hz": future.result()["freq_hz"], "value": future.result()["value"]}
                   for name, future in densities.items()},
                "reference_dbc_per_hz": REFERENCE_FLOOR_DBC,
                "estimate": "ring phase noise from simulated impulse sensitivity and .noise of its"
                            " devices at eight bias points of the cycle",
                "ring_f_hz": sensitivity["f_hz"],
                "isf_phase": sensitivity["phase"],
                "isf_s_per_c": sensitivity["isf_s_per_c"],
            }
    fit["wall_s"] = time.monotonic() - start
    fit["run_s"] = times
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
        "comparator_worst_offset_v": max(offsets, key=abs),
        "intdump_gain": fit["intdump"]["gain"],
        "fit_wall_s": fit["wall_s"],
    }
    return figures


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
