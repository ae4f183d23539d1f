"""Whole transistor loop at one corner, from presets found on the same corner's blocks.

It runs over 30 minutes a corner, so it is a make target (make whole-loop) whose
results are recorded in doc/loop_bench.rst; the loop bench of the sign-off
(benches/loop.py) runs the specification's two runs in its place.
"""

import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from measure import MeasureError, preset_error_mhz, spur_dbc

from .closed_loop import (BALANCE_SPAN, CLOSING_EDGE, FIRST_EDGE, LOCK_CYCLES, NSEL, SETTLE_TIME,
                          START_ERROR, STEP_CYCLES, edges_of, fine_step_cycle, lock_window, loop_run,
                          model_step_error, opening, phase_run, ratio_from_arguments,
                          reference_shift, require_cosim, write_step_response)
from .deck import TREF, Corner, code_width, require, supplies
from .presets import find_presets, last_count

STARTED = time.monotonic()

# The lock window opens once the decisions read balanced, no earlier than the
# settling time and no later than this many cycles after the closing edge. 160
# cycles let the accumulator walk about 2 LSB at its last step of 1/64 LSB.
EARLIEST_WINDOW = round(SETTLE_TIME / TREF)
LATEST_WINDOW = 160


def log(text):
    print(f"# {time.monotonic() - STARTED:6.0f} s  {text}", flush=True)


def corner_fit(corner):
    """The loop model fitted to this corner's block benches, run in a folder of its own.

    It runs beside the loop run, so its block benches go one at a time, and it
    leaves out the noise, which the step comparison does not read.
    """
    from benches.fits import fit_corner
    from model import load_fit

    folder = corner.folder / "fit"
    folder.mkdir(exist_ok=True)
    started = time.monotonic()
    fit = fit_corner(replace(corner, folder=folder), with_noise=False, workers=1)
    path = folder / "fit.json"
    path.write_text(json.dumps(fit, indent=1) + "\n")
    log(f"fit at {corner.name} in {time.monotonic() - started:.0f} s")
    return load_fit(path)


def run_times(first):
    """Step time, power window and end of the loop run from its first reference edge.

    The run holds the latest lock window and the cycles that judge it before
    the step, which falls half a cycle after a reference edge.
    """
    closing = first + (CLOSING_EDGE - 1) * TREF
    step_at = closing + (LATEST_WINDOW + LOCK_CYCLES + BALANCE_SPAN + 0.5) * TREF
    power_window = (step_at - (LOCK_CYCLES + 0.5) * TREF, step_at - 0.5 * TREF)
    return step_at, power_window, step_at + (STEP_CYCLES + 1) * TREF


def main(ndiv):
    corner = Corner.from_environment()
    require_cosim()
    vdd = corner.vdd

    # The phase run starts on the first DAC code, side by side with the last
    # count, and its divided edge is then moved to the corrected code's frequency.
    draft = find_presets(corner, ndiv, NSEL[ndiv], log)
    with ThreadPoolExecutor(max_workers=2) as pool:
        counting = pool.submit(last_count, corner, draft, log)
        phasing = pool.submit(phase_run, corner, draft, log)
        presets = counting.result()
        error, divided = phasing.result()
    preset_s = time.monotonic() - STARTED
    print(f"preset_band = {presets.band}")
    print(f"preset_dac = {presets.dac}")
    print(f"preset_gain = {presets.gain}")
    print(f"gain_exact = {presets.gain_exact:.2f}")
    print(f"kpd_v_per_rad = {presets.kpd_v_per_rad:.5g}")
    print(f"trim_rad = {presets.trim_rad:.5g}")
    print(f"dac_lsb_khz = {presets.dac_slope_hz / 1e3:.5g}")
    print(f"first_dac = {presets.first_dac}")
    print(f"counted_f_ghz = {presets.counted_hz / 1e9:.6g}")
    print(f"count_drift_mhz = {presets.count_drift_hz / 1e6:.3f}")

    # reference shift for the start error
    corrected = presets.counted_hz + (presets.dac - presets.first_dac) * presets.dac_slope_hz
    error -= divided * (1 - presets.counted_hz / corrected)
    first = reference_shift(error, START_ERROR)
    log(f"closing edge {error * 1e12:.1f} ps from quadrature at the corrected code, "
        f"reference moved {(first - FIRST_EDGE) * 1e9:.3f} ns")

    step_at, power_window, stop = run_times(first)
    saves = ["v(refo)", "v(xtop.div)", "v(clk_out)", "v(cmp)", "v(tracking)", "code"]
    with ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(corner_fit, corner)
        # every node of the top over 4.9 us took 7.9 GB a run, and three corners side
        # by side ran the machine out of memory
        figures, wave = loop_run(corner, presets, presets.guess, "loop", first, step_at, stop,
                                 saves, power_window)
        loop_s = time.monotonic() - STARTED - preset_s
        fit, fit_failure = None, None
        try:
            fit = fitting.result()
        except Exception as error:
            fit_failure = error
    log(f"loop run of {stop * 1e6:.3f} us")

    # lock window from the decisions
    opened = opening(wave, vdd, step_at, EARLIEST_WINDOW, LATEST_WINDOW)
    decisions = opened.decisions
    fine_cycle = fine_step_cycle(decisions)
    fixed_share = 100.0 * decisions[EARLIEST_WINDOW:EARLIEST_WINDOW + LOCK_CYCLES].mean()
    window = lock_window(wave, vdd, opened.start, step_at, before_step=True)
    out = edges_of(wave, "clk_out", vdd)
    spur_50 = spur_dbc(out, 50e6, window.start, window.stop)
    spur_100 = spur_dbc(out, 100e6, window.start, window.stop)
    codes = window.codes
    preset_error = preset_error_mhz(presets.dac, codes, presets.dac_slope_hz)
    step_relative = window.step_relative
    step_error, model_errors = None, np.full(STEP_CYCLES, np.nan)
    if fit is not None:
        try:
            step_error, model_errors = model_step_error(fit, ndiv, presets, int(round(codes.mean())),
                                                        step_relative)
        except Exception as error:
            fit_failure = error
    write_step_response(corner.folder, window, model_errors)

    # power over the 20 cycles before the step
    currents = {supply: require(figures, f"i_{supply}_ua")[0] for supply in supplies()}
    power = vdd * sum(currents.values()) * 1e-3
    fine = require(figures, "i_fine_ua")[0]

    print(f"start_error_ps = {window.initial * 1e12:.2f}")
    if window.settle_ns is not None:
        print(f"settle_ns = {window.settle_ns:.2f}")
    print(f"lock_error_ps = {window.lock_ps:.3f}")
    print(f"quadrature_offset_ps = {window.offset_ps:.3f}")
    print(f"spur_50_dbc = {spur_50:.2f}")
    print(f"spur_100_dbc = {spur_100:.2f}")
    print(f"up_share_pct = {100.0 * window.decisions.mean():.1f}")
    print(f"window_cycle = {opened.cycle}")
    print(f"up_share_fixed_pct = {fixed_share:.1f}")
    if fine_cycle is not None:
        print(f"fine_step_cycle = {fine_cycle}")
    print(f"dac_mean = {codes.mean():.2f}")
    print(f"dac_pp_lsb = {codes.max() - codes.min():.0f}")
    print(f"dac_net_lsb = {codes[-1] - codes[0]:.0f}")
    print(f"preset_error_mhz = {preset_error:.3f}")
    print(f"preset_error_abs_mhz = {abs(preset_error):.3f}")
    print(f"v2i_mean_ua = {fine:.3f}")
    print(f"step_peak_ps = {np.max(np.abs(step_relative)) * 1e12:.2f}")
    print(f"step_last_ps = {step_relative[-1] * 1e12:.2f}")
    if step_error is None:
        log(f"step_error_pct not measured: {fit_failure}")
    else:
        print(f"step_error_pct = {step_error:.2f}")
    for supply, current in currents.items():
        print(f"i_{supply}_ua = {current:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"ndiv = {ndiv}")
    print(f"dac_bits = {code_width('dac')}")
    print(f"preset_s = {preset_s:.0f}")
    print(f"loop_run_s = {loop_s:.0f}")
    print(f"loop_run_us = {stop * 1e6:.4f}")
    print(f"wall_s = {time.monotonic() - STARTED:.0f}")

    # figures first, so that a loop still settling in the lock window shows them
    if opened.unbalanced is not None:
        raise MeasureError(f"integral path not settled by cycle {LATEST_WINDOW}: {opened.unbalanced}")
    if window.unsettled is not None:
        raise MeasureError(f"lock window taken before the loop settled: {window.unsettled}")
    if fit_failure is not None:
        raise MeasureError(f"model comparison failed: {fit_failure}")


if __name__ == "__main__":
    try:
        main(ratio_from_arguments("the whole transistor loop at one corner"))
    except MeasureError as error:
        print(f"whole-loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
