"""Whole transistor loop at one corner, from presets found on the same corner's blocks.

It runs over 30 minutes a corner, so it is a make target (make whole-loop) whose
results are recorded in doc/loop_bench.rst; the loop bench of the sign-off
(benches/loop.py) runs the specification's two runs in its place.
"""

import csv
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from measure import (MeasureError, crossings, lock_error_ps, phase_errors, preset_error_mhz,
                     quadrature_offset_ps, read_wrdata, settled_lock_window_ns, spur_dbc,
                     step_error_pct)

from .deck import (CODES, ROOT, TREF, Corner, code_nets, code_sources, code_width, cosim_widths,
                   reference_pwl, require, simulate, supplies, top_instance)
from .presets import find_presets, last_count

NDIV = 24
NSEL = 2
START_ERROR = -1e-9
STEP = 1e-9
SETTLE_TIME = 1.2e-6
LOCK_CYCLES = 20
STEP_CYCLES = 30
SETTLE_BAND = 50e-12
RESET_RELEASE = 5e-9
FIRST_EDGE = 20e-9
CLOSING_EDGE = 12
PRE_RUN_TIMEOUT = 1800
LOOP_TIMEOUT = 5400
COSIM = ROOT / "build" / "cosim" / "mixlock_cosim.so"
STARTED = time.monotonic()


def log(text):
    print(f"# {time.monotonic() - STARTED:6.0f} s  {text}", flush=True)


def logic_lines(corner, presets):
    """The logic in co-simulation, with bridges of 10 ps or less."""
    half = corner.vdd / 2
    values = {"band": presets.band, "dac": presets.dac, "gain": presets.gain, "nsel": presets.nsel}
    constants = [line for code in CODES
                 for line in code_sources(corner, code, values[code], f"p{code}")]

    # vector order of the wrapper, top bit first
    preset_nets = [f"p{net}" for code in CODES for net in code_nets(code, msb_first=True)]
    analog_in = ["refo", "rst_n", "cmp", *preset_nets]
    analog_out = [*[net for code in CODES for net in code_nets(code, msb_first=True)],
                  "mute", "trim_m", "trim_p", "tracking", "decision"]
    widths = cosim_widths()
    if (widths["stimulus"], widths["response"]) != (len(analog_in), len(analog_out)):
        raise MeasureError(f"co-simulation wrapper has {widths['stimulus']} inputs and "
                           f"{widths['response']} outputs, the analog top wants "
                           f"{len(analog_in)} and {len(analog_out)}")

    digital_in = [f"d_{net}" for net in analog_in]
    digital_out = [f"q_{net}" for net in analog_out]
    return [
        *constants,
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {corner.vdd})",
        f"alogic_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] logic_in",
        f".model logic_in adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] mixlock_logic",
        f'.model mixlock_logic d_cosim simulation="{COSIM}" delay=10p',
        f"alogic_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={corner.vdd} t_rise=50p t_fall=50p",
    ]


def reference_edges(first, step_at, stop):
    edges = []
    time_now = first
    while time_now < stop - TREF:
        edges.append(time_now + (STEP if time_now >= step_at else 0.0))
        time_now += TREF
    return edges


def phase_run(corner, presets, top=None, tran=None, name="phase"):
    """Divided-edge error at the closing edge, and the divided edge's time, from a short run."""
    saves = ["v(refo)", "v(xtop.div)", "v(tracking)"]
    stop = FIRST_EDGE + (CLOSING_EDGE + 2) * TREF
    guess = [] if top else presets.guess
    _, wave = loop_run(corner, presets, guess, name, FIRST_EDGE, 1.0, stop, PRE_RUN_TIMEOUT,
                       saves, None, top, tran)
    closed = closing_time(wave, corner.vdd)
    closing, error = start_error(wave, corner.vdd, closed)
    log(f"phase run of {stop * 1e6:.3f} us: closing edge {error * 1e12:.1f} ps from quadrature")
    return error, closing + TREF / 4 + error


def reference_shift(error, wanted):
    """First reference edge that puts the closing edge's error at the wanted value."""
    shift = error - wanted
    if shift > TREF / 2:
        shift -= TREF
    first = FIRST_EDGE + shift
    if first <= RESET_RELEASE + 1e-9:
        first += TREF
    return first


def loop_run(corner, presets, guess, name, first, step_at, stop, timeout, saves, window,
             top=None, tran=None):
    """One run of the loop; top replaces the transistor top's lines and tran the transient line."""
    body = [
        *(top or top_instance(corner)),
        *reference_pwl(reference_edges(first, step_at, stop), stop, corner.vdd),
        *logic_lines(corner, presets),
        *guess,
    ]
    dac_code = " + ".join(f"{1 << index}*v({net})" for index, net in enumerate(code_nets("dac")))
    control = [
        tran(stop) if tran else f"tran 20p {stop:.5e} 0 16p uic",
        f"let code = ({dac_code}) / {corner.vdd}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat {' '.join(saves)}",
    ]
    if window:
        start, end = window
        for supply in [*supplies(), "fine"]:
            control += [f"meas tran i_{supply} avg i(vs_{supply}) from={start:.5e} to={end:.5e}",
                        f"let i_{supply}_ua = i_{supply} * 1e6",
                        f'echo "i_{supply}_ua = $&i_{supply}_ua"']
    figures = simulate(corner, f"{name}.sp", f"mixlock whole loop {name}", body, control, timeout)
    wave = read_wrdata(corner.folder / f"{name}.dat", single_scale=True)
    return figures, wave


def edges_of(wave, net, vdd, edge="rise"):
    key = f"v({net})" if f"v({net})" in wave else net
    if key not in wave:
        raise MeasureError(f"waveform {net} not saved")
    return crossings(wave["time"], wave[key], vdd / 2, edge, hysteresis=0.1 * vdd)


def closing_time(wave, vdd):
    rising = edges_of(wave, "tracking", vdd)
    if rising.size == 0:
        raise MeasureError("the logic never entered the track state")
    return rising[0]


def start_error(wave, vdd, closed):
    """Quadrature error at the reference edge that closed the loop.

    The divided edge taken is the one nearest quadrature, within half a period
    either side, so that an edge just ahead of the reference edge counts.
    """
    ref = edges_of(wave, "refo", vdd)
    div = edges_of(wave, "xtop.div", vdd)
    closing = ref[ref <= closed + 1e-9][-1]
    quadrature = closing + TREF / 4
    near = div[np.abs(div - quadrature) <= TREF / 2]
    if near.size == 0:
        raise MeasureError(f"no divided edge within half a period of quadrature at {quadrature * 1e9:.3f} ns")
    return closing, near[np.argmin(np.abs(near - quadrature))] - quadrature


def sample_at(wave, key, times):
    return np.interp(times, wave["time"], wave[key])


def model_available():
    return (ROOT / "benches" / "fits.py").is_file() and (ROOT / "model" / "__init__.py").is_file()


def corner_fit(corner):
    """The loop model fitted to this corner's block benches, run in a folder of its own.

    It runs beside the loop run, so its block benches go one at a time.
    """
    from benches.fits import fit_corner
    from model import load_fit

    folder = corner.folder / "fit"
    folder.mkdir(exist_ok=True)
    started = time.monotonic()
    fit = fit_corner(replace(corner, folder=folder), workers=1)
    path = folder / "fit.json"
    if isinstance(fit, (str, Path)):
        path = Path(fit)
    else:
        path.write_text(json.dumps(fit, indent=1) + "\n")
    log(f"fit at {corner.name} in {time.monotonic() - started:.0f} s")
    return load_fit(path)


def model_step_error(fit, presets, settled_code, step_relative):
    """Step response of the model fitted at this corner against the transistor loop's.

    The model starts at the code the transistor loop settled at, so both take
    the step from the same operating point.
    """
    from model import step_response

    errors = np.asarray(step_response(fit, NDIV, presets.band, settled_code, presets.gain,
                                      step_s=STEP, cycles=STEP_CYCLES))
    return step_error_pct(errors, step_relative, STEP), errors


@dataclass
class LockWindow:
    """The phase error of a loop run around its lock window and after its step."""
    closing: float
    initial: float
    start: float
    stop: float
    lock_ps: float
    offset_ps: float
    settle_ns: float
    unsettled: Exception
    decisions: np.ndarray
    codes: np.ndarray
    step_edges: np.ndarray
    step_relative: np.ndarray


def lock_window(wave, vdd, lock_start, step_at):
    """Lock error, settling, decisions and codes over the 20 cycles before the step, and the step.

    A phase error that has not settled before the window is kept in unsettled
    rather than raised, so that the run's figures can still be printed.
    """
    closed = closing_time(wave, vdd)
    closing, initial = start_error(wave, vdd, closed)
    ref = edges_of(wave, "refo", vdd)
    div = edges_of(wave, "xtop.div", vdd)

    # lock window: the 20 cycles before the step, which must start after settling
    start = ref[ref >= lock_start - 0.25 * TREF][0]
    stop = start + LOCK_CYCLES * TREF
    lock = lock_error_ps(ref, div, TREF, stop + 0.25 * TREF, LOCK_CYCLES)
    offset = quadrature_offset_ps(ref, div, TREF, stop + 0.25 * TREF, LOCK_CYCLES)
    try:
        settle = settled_lock_window_ns(ref, div, TREF, closing, start, LOCK_CYCLES, SETTLE_BAND)
        unsettled = None
    except MeasureError as error:
        settle, unsettled = None, error

    # integral path over the lock window
    falling = edges_of(wave, "refo", vdd, "fall")
    falling = falling[(falling >= start) & (falling < stop)]
    decisions = sample_at(wave, "v(cmp)", falling) > vdd / 2
    if decisions.size != LOCK_CYCLES:
        raise MeasureError(f"{decisions.size} decisions in the lock window, {LOCK_CYCLES} expected")
    rising = ref[(ref >= start) & (ref < stop)]
    codes = np.round(sample_at(wave, "code", rising + TREF / 4))

    # step response: the phase error of the 30 cycles after the step, from the window's mean
    step_edges, step_errors = phase_errors(ref, div, TREF, step_at - 0.25 * TREF,
                                           step_at + (STEP_CYCLES + 0.75) * TREF)
    if step_edges.size != STEP_CYCLES:
        raise MeasureError(f"{step_edges.size} cycles after the step, {STEP_CYCLES} expected")
    return LockWindow(closing, initial, start, stop, lock, offset, settle, unsettled, decisions, codes,
                      step_edges, step_errors - offset * 1e-12)


def write_step_response(folder, window, model_errors):
    with open(folder / "step_response.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "error_ps", "relative_ps", "model_ps"])
        for edge, relative, model in zip(window.step_edges, window.step_relative, model_errors):
            error = relative + window.offset_ps * 1e-12
            writer.writerow([f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}",
                             f"{relative * 1e12:.3f}", f"{model * 1e12:.3f}"])


def main():
    corner = Corner.from_environment()
    if not COSIM.is_file():
        raise MeasureError(f"{COSIM.relative_to(ROOT)} missing: run make cosim")
    vdd = corner.vdd

    # The phase run starts on the first DAC code, side by side with the last
    # count, and its divided edge is then moved to the corrected code's frequency.
    draft = find_presets(corner, NDIV, NSEL, log)
    with ThreadPoolExecutor(max_workers=2) as pool:
        counting = pool.submit(last_count, corner, draft, log)
        phasing = pool.submit(phase_run, corner, draft)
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

    # the loop run: settling, lock window, step
    closing_nominal = first + (CLOSING_EDGE - 1) * TREF
    lock_start = closing_nominal + SETTLE_TIME
    step_at = lock_start + (LOCK_CYCLES + 0.5) * TREF
    lock_end = step_at - 0.5 * TREF
    stop = step_at + (STEP_CYCLES + 1) * TREF
    saves = ["v(refo)", "v(xtop.div)", "v(clk_out)", "v(cmp)", "v(tracking)", "code"]
    with ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(corner_fit, corner) if model_available() else None
        figures, wave = loop_run(corner, presets, presets.guess, "loop", first, step_at, stop,
                                 LOOP_TIMEOUT, saves, (lock_start, lock_end))
        loop_s = time.monotonic() - STARTED - preset_s
        fit, fit_failure = None, None
        if fitting:
            try:
                fit = fitting.result()
            except Exception as error:
                fit_failure = error
    log(f"loop run of {stop * 1e6:.3f} us")

    window = lock_window(wave, vdd, lock_start, step_at)
    out = edges_of(wave, "clk_out", vdd)
    spur_50 = spur_dbc(out, 50e6, window.start, window.stop)
    spur_100 = spur_dbc(out, 100e6, window.start, window.stop)
    codes = window.codes
    preset_error = preset_error_mhz(presets.dac, codes, presets.dac_slope_hz)
    step_relative = window.step_relative
    step_error, model_errors = None, np.full(STEP_CYCLES, np.nan)
    if fit is not None:
        try:
            step_error, model_errors = model_step_error(fit, presets, int(round(codes.mean())),
                                                        step_relative)
        except Exception as error:
            fit_failure = error
    write_step_response(corner.folder, window, model_errors)

    # power over the lock window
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
    print(f"dac_mean = {codes.mean():.2f}")
    print(f"dac_pp_lsb = {codes.max() - codes.min():.0f}")
    print(f"dac_net_lsb = {codes[-1] - codes[0]:.0f}")
    print(f"preset_error_mhz = {preset_error:.3f}")
    print(f"preset_error_abs_mhz = {abs(preset_error):.3f}")
    print(f"v2i_mean_ua = {fine:.3f}")
    print(f"step_peak_ps = {np.max(np.abs(step_relative)) * 1e12:.2f}")
    print(f"step_last_ps = {step_relative[-1] * 1e12:.2f}")
    if not model_available():
        log("step_error_pct not measured: the fits and the model are not in this tree")
    elif step_error is None:
        log(f"step_error_pct not measured: {fit_failure}")
    else:
        print(f"step_error_pct = {step_error:.2f}")
    for supply, current in currents.items():
        print(f"i_{supply}_ua = {current:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"dac_bits = {code_width('dac')}")
    print(f"preset_s = {preset_s:.0f}")
    print(f"loop_run_s = {loop_s:.0f}")
    print(f"loop_run_us = {stop * 1e6:.4f}")
    print(f"wall_s = {time.monotonic() - STARTED:.0f}")

    # figures first, so that a loop still settling in the lock window shows them
    if window.unsettled is not None:
        raise MeasureError(f"lock window taken before the loop settled: {window.unsettled}")
    if fit_failure is not None:
        raise MeasureError(f"model comparison failed: {fit_failure}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
