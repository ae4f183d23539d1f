"""The sign-off's loop bench at one corner: the specification's two runs.

The whole transistor loop takes over 30 minutes a corner (benches/whole_loop.py,
make whole-loop, results in doc/loop_bench.rst). In its place, as the
specification allows, this bench makes two runs at the corner, and every figure
it prints names the run that made it:

- the settling run: the analog top on transistors with the oscillator and
  dividers behavioural and fitted at this corner (benches/behavioural.py) and
  the logic in co-simulation, from the presets and a 1 ns phase error, through
  settling, the 20-cycle lock window and a 1 ns reference step;
- the transistor run: the whole top on transistors, started in lock 0.5 ns
  from the lock point that the settling run found, which shows the divider's
  count and a correction of the right sign over the five cycles after the loop
  closes, and then the reference spurs and the supply power over 13 cycles.

The presets are the codes that the calibration logic sets when it runs from
reset around the model fitted at this corner (the logic bench's cold start).
"""

import json
import sys
import time
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from measure import (MeasureError, average_current, counts_per_period, edges_from_phase, phase_errors,
                     preset_error_mhz, spur_dbc)

from .behavioural import SUBCKT, control_current_ua, frequency_poly, settling_top
from .closed_loop import (CLOSING_EDGE, FIRST_EDGE, LOCK_CYCLES, NSEL, SETTLE_TIME, START_ERROR,
                          STEP_CYCLES, closing_run, closing_time, closing_window, edges_of, lock_window,
                          loop_run, model_step_error, phase_run, ratio_from_arguments, reference_shift,
                          require_cosim, sample_at, start_error, write_step_response)
from .deck import (FREF, TREF, Corner, code_sources, code_width, reference_pwl, require, simulate,
                   supplies, top_guess, top_instance)

COLD_START_SEED = 1
FIT_WORKERS = 6
FIT_NICENESS = 5
SETTLING_MAX_STEP = "50p"
TRANSISTOR_START_ERROR = -0.5e-9
CORRECTION_CYCLES = 5
CORRECTION_SHARE = 0.75
# the shortest window whose spurs read within 1 dB of a 16-cycle window on the
# transistor run at tt, where the loop is still settling from its closing error
SPUR_CYCLES = 13
GUESS_CODES = {"band": 8, "dac": 1024, "gain": 16}
LAST_COUNT_START = 120e-9
LAST_COUNT_STOP = 280e-9
STARTED = time.monotonic()

SETTLING = "settling run (behavioural oscillator and dividers)"
TRANSISTORS = "transistor run (whole top, started in lock from the settling run's lock point)"


def log(text):
    print(f"# {time.monotonic() - STARTED:6.0f} s  {text}", flush=True)


def say(name, value, run, digits=4):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"#   {name}: {run}")


@dataclass
class Codes:
    band: int
    dac: int
    gain: int
    nsel: int
    guess: list = field(default_factory=list, repr=False)


def corner_fit(corner):
    """The loop model's parameters from this corner's block benches, FIT_WORKERS simulations at a time.

    The noise runs are left out, because this bench reads no noise: its cold
    start runs the model without noise. The fit's runs give way to the starting
    state's run beside them and to the transistor runs of the other corners,
    which set the sign-off's longest path.
    """
    from benches.fit import run
    from benches.fits import fit_corner

    run.niceness = FIT_NICENESS

    folder = corner.folder / "fit"
    folder.mkdir(exist_ok=True)
    started = time.monotonic()
    result = fit_corner(replace(corner, folder=folder), with_noise=False, workers=FIT_WORKERS)
    path = folder / "fit.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    log(f"fit at {corner.name} in {time.monotonic() - started:.0f} s")
    return path


def presets_from_logic(fit_path, ndiv, folder):
    """The band, DAC and gain codes that the logic closes the loop at, calibrating around the model."""
    from benches.cocotb_logic.cold_start import cold_start

    result = cold_start(fit_path, ndiv, COLD_START_SEED, folder / "cold_start", noise=False)
    if result.cal_fail or not result.locked:
        raise MeasureError(f"the logic's calibration around the fitted model did not lock at N = {ndiv}"
                           f" (cal_fail {int(result.cal_fail)}, locked {int(result.locked)})")
    log(f"logic's calibration around the model: band {result.band}, dac {result.dac}, "
        f"gain {result.gain}, {result.cold_start_us:.1f} us")
    return Codes(result.band, result.dac, result.gain, NSEL[ndiv])


def control_voltage(guess):
    for line in guess:
        if line.startswith(".ic v(ctl)="):
            return float(line.split("=", 1)[1])
    raise MeasureError("the operating point of the top gives no voltage on ctl")


def dac_lsb_hz(fit, codes):
    poly = frequency_poly(fit, codes.band)
    current = control_current_ua(fit, [codes.dac])[0]
    slope_ghz_per_ua = np.polyval(np.polyder(poly), current)
    return float(slope_ghz_per_ua * 1e9 * fit.dac.lsb_a * 1e6)


def settling_lines(corner, ndiv, fit, codes, ctl_v):
    return [*settling_top(fit, codes.band, ndiv, corner.vdd, ctl_v),
            *[line.replace(" mixlock", f" {SUBCKT}") if line.startswith("xtop ") else line
              for line in top_instance(corner)]]


def settling_tran(stop):
    return f"tran 20p {stop:.5e} 0 {SETTLING_MAX_STEP}"


def last_count(corner, ndiv, fit, codes, ctl_v):
    """The DAC preset corrected by the last count, on the muted top of the settling run.

    The logic's own last count, after the gain trim (DR-16), counts the
    oscillator on the muted top with the reference running; here the
    oscillator's frequency is read from its excess phase from 120 to 280 ns.
    The fit behind the logic's presets takes a muted mixer level that the
    muted top does not show (doc/failures.rst); this count sees the top's
    own, as the logic's count sees the circuit's.
    """
    stop = LAST_COUNT_STOP
    vdd = corner.vdd
    target = ndiv * FREF
    reference = [5e-9 + index * TREF for index in range(int(stop / TREF) + 2)]
    body = [
        *settling_lines(corner, ndiv, fit, codes, ctl_v),
        *reference_pwl(reference, stop, vdd),
        *code_sources(corner, "band", codes.band),
        *code_sources(corner, "dac", codes.dac),
        *code_sources(corner, "gain", codes.gain),
        *code_sources(corner, "nsel", codes.nsel),
        f"vmute mute 0 {vdd}",
        "vtrim_p trim_p 0 0",
        "vtrim_m trim_m 0 0",
    ]
    control = [settling_tran(stop),
               f"meas tran ex_start find v(xtop.excess) at={LAST_COUNT_START:.4e}",
               f"meas tran ex_stop find v(xtop.excess) at={LAST_COUNT_STOP - 1e-12:.4e}",
               f"let f_count = {target:.10g} + (ex_stop - ex_start) / "
               f"{LAST_COUNT_STOP - 1e-12 - LAST_COUNT_START:.6e}",
               'echo "f_count_hz = $&f_count"']
    figures = simulate(corner, "settling_count.sp", "mixlock settling top, last count", body, control)
    counted = require(figures, "f_count_hz")[0]
    lsb_hz = dac_lsb_hz(fit, codes)
    full = (1 << code_width("dac")) - 1
    code = min(full, max(0, round(codes.dac + (target - counted) / lsb_hz)))
    log(f"last count on the muted settling top: {counted / 1e9:.6f} GHz at dac {codes.dac}, "
        f"{lsb_hz / 1e3:.1f} kHz/LSB, dac set to {code}")
    return replace(codes, dac=code), counted


def settling(corner, ndiv, fit, codes, ctl_v):
    """The settling run, from its own closing-phase run: its figures, its lock point and any
    failure to settle."""
    top = settling_lines(corner, ndiv, fit, codes, ctl_v)
    tran = settling_tran

    error, _ = phase_run(corner, codes, log, top, tran, "settling_phase")
    first = reference_shift(error, START_ERROR)
    closing_nominal = first + (CLOSING_EDGE - 1) * TREF
    lock_start = closing_nominal + SETTLE_TIME
    step_at = lock_start + (LOCK_CYCLES + 0.5) * TREF
    stop = step_at + (STEP_CYCLES + 1) * TREF
    saves = ["v(refo)", "v(xtop.div)", "v(cmp)", "v(tracking)", "code", "v(xtop.excess)"]
    started = time.monotonic()
    _, wave = loop_run(corner, codes, [], "settling", first, step_at, stop, saves, None, top, tran)
    log(f"settling run of {stop * 1e6:.3f} us in {time.monotonic() - started:.0f} s")

    window = lock_window(wave, corner.vdd, lock_start, step_at)

    # the oscillator's edges from its phase, for the spurs
    phase = ndiv * FREF * wave["time"] + wave["v(xtop.excess)"]
    out = edges_from_phase(wave["time"], phase)
    spur_50 = spur_dbc(out, 50e6, window.start, window.stop)
    spur_100 = spur_dbc(out, 100e6, window.start, window.stop)

    settled_codes = window.codes
    lsb_hz = dac_lsb_hz(fit, codes)
    step_relative = window.step_relative
    step_error, model_errors = model_step_error(fit, ndiv, codes, int(round(settled_codes.mean())),
                                                step_relative)
    write_step_response(corner.folder, window, model_errors)

    figures = {
        "start_error_ps": window.initial * 1e12,
        "lock_error_ps": window.lock_ps,
        "quadrature_offset_ps": window.offset_ps,
        "settling_spur_50_dbc": spur_50,
        "settling_spur_100_dbc": spur_100,
        "up_share_pct": 100.0 * window.decisions.mean(),
        "dac_mean": settled_codes.mean(),
        "dac_pp_lsb": settled_codes.max() - settled_codes.min(),
        "dac_lsb_khz": lsb_hz / 1e3,
        "preset_error_mhz": preset_error_mhz(codes.dac, settled_codes, lsb_hz),
        "step_peak_ps": float(np.max(np.abs(step_relative)) * 1e12),
        "step_error_pct": step_error,
        "settling_run_us": stop * 1e6,
    }
    figures["preset_error_abs_mhz"] = abs(figures["preset_error_mhz"])
    if window.settle_ns is not None:
        figures["settle_ns"] = window.settle_ns
    return figures, window.offset_ps * 1e-12, window.unsettled


def transistors(corner, ndiv, codes, lock_file):
    """The transistor run, closing 0.5 ns early of the settling run's lock point: its figures and
    any failed check.

    It starts beside the settling run and places its closing edge once that
    run has written the lock point to lock_file (closing_run), and every error
    of the run is taken from the lock point.
    """
    vdd = corner.vdd
    latest = FIRST_EDGE + closing_window()[1]
    stop = latest + (CORRECTION_CYCLES + SPUR_CYCLES + 0.75) * TREF
    currents = [f"i(vs_{supply})" for supply in supplies()]
    saves = ["v(refo)", "v(xtop.div)", "v(xtop.clk_div)", "v(clk_out)", "v(cmp)", "v(tracking)", "code",
             *currents]
    started = time.monotonic()
    wave = closing_run(corner, codes, "transistors", stop, saves, lock_file, TRANSISTOR_START_ERROR)
    log(f"transistor run of {stop * 1e6:.3f} us in {time.monotonic() - started:.0f} s")
    lock_point = float(Path(lock_file).read_text())

    closing, initial = start_error(wave, vdd, closing_time(wave, vdd))
    if not FIRST_EDGE + closing_window()[0] < closing < latest + TREF / 4:
        raise MeasureError(f"the loop closed at {closing * 1e9:.3f} ns, outside the closing window")

    # spur window after the correction check
    spur_start = closing + (CORRECTION_CYCLES + 0.25) * TREF
    spur_stop = spur_start + SPUR_CYCLES * TREF
    ref = edges_of(wave, "refo", vdd)
    div = edges_of(wave, "xtop.div", vdd)
    fast = edges_of(wave, "xtop.clk_div", vdd)
    out = edges_of(wave, "clk_out", vdd)
    cycles = CORRECTION_CYCLES + SPUR_CYCLES
    edges, errors = phase_errors(ref, div, TREF, closing - 1e-12, spur_stop + 0.25 * TREF)
    if edges.size < cycles:
        raise MeasureError(f"{edges.size} cycles after the loop closed, {cycles} expected")
    errors = errors - lock_point
    divided = div[(div >= closing) & (div <= stop)]
    counts = counts_per_period(fast, divided)
    code_start, code_after = sample_at(wave, "code", [closing + TREF / 4,
                                                      closing + (CORRECTION_CYCLES + 0.25) * TREF])
    ratio = errors[CORRECTION_CYCLES] / errors[0]
    supply_ua = {supply: average_current(wave["time"], wave[current], spur_start, spur_stop) * 1e6
                 for supply, current in zip(supplies(), currents)}
    result = {
        "lock_point_ps": lock_point * 1e12,
        "transistor_start_error_ps": (initial - lock_point) * 1e12,
        "transistor_count_min": int(counts.min()),
        "transistor_count_max": int(counts.max()),
        "transistor_error_ratio": float(ratio),
        "transistor_code_move_lsb": float(round(code_after - code_start)),
        "spur_50_dbc": spur_dbc(out, 50e6, spur_start, spur_stop),
        "spur_100_dbc": spur_dbc(out, 100e6, spur_start, spur_stop),
        "transistor_run_us": stop * 1e6,
        **{f"i_{supply}_ua": current for supply, current in supply_ua.items()},
        "power_mw": vdd * sum(supply_ua.values()) * 1e-3,
    }
    failures = []
    if counts.min() != ndiv or counts.max() != ndiv:
        failures.append(f"the divider counted {counts.min()} to {counts.max()} oscillator cycles a "
                        f"divided cycle, {ndiv} wanted")
    if not abs(ratio) < CORRECTION_SHARE:
        failures.append(f"the phase error from the lock point went from {errors[0] * 1e12:.1f} ps to "
                        f"{errors[CORRECTION_CYCLES] * 1e12:.1f} ps in {CORRECTION_CYCLES} cycles")
    # a divided edge early of the lock point (a negative error) means the oscillator
    # runs fast, so the code must fall: the code moves with the error's sign
    if not np.sign(code_after - code_start) == np.sign(errors[0]):
        failures.append(f"the DAC code moved {code_after - code_start:+.0f} LSB after a "
                        f"{errors[0] * 1e12:+.1f} ps error, the wrong way or not at all")
    return result, failures


def main(ndiv):
    corner = Corner.from_environment()
    require_cosim()
    from model import load_fit

    # the starting state of the transistor runs, found beside the fit at mid-codes:
    # at fast the operating point gives way to a power-up run of several minutes
    with ThreadPoolExecutor(max_workers=1) as pool:
        guessing = pool.submit(top_guess, corner, "guess", {**GUESS_CODES, "nsel": NSEL[ndiv]})
        fit_path = corner_fit(corner)
        fit = load_fit(fit_path)
        codes = presets_from_logic(fit_path, ndiv, corner.folder)
        codes.guess = guessing.result()
    ctl_v = control_voltage(codes.guess)
    log(f"operating point of the top at mid-codes: ctl at {ctl_v:.4f} V")
    logic_dac = codes.dac
    codes, counted = last_count(corner, ndiv, fit, codes, ctl_v)

    # the transistor run starts beside the settling run and waits, paused before its
    # closing edge, for the lock point that the settling run finds
    lock_file = corner.folder / "lock_point.txt"
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_job = pool.submit(transistors, corner, ndiv, codes, lock_file)
        try:
            settled, lock_point, unsettled = settling(corner, ndiv, fit, codes, ctl_v)
        except BaseException as error:
            lock_file.with_suffix(".failed").write_text(f"{type(error).__name__}: {error}\n")
            raise
        written = lock_file.with_suffix(".part")
        written.write_text(f"{lock_point:.6e}\n")
        written.replace(lock_file)
        checked, failures = transistor_job.result()

    for name, value in [("preset_band", codes.band), ("logic_dac", logic_dac),
                        ("preset_gain", codes.gain)]:
        say(name, value, "the logic's calibration around the model fitted at this corner")
    say("counted_f_ghz", counted / 1e9, "last count on the muted top of the settling run", 6)
    say("preset_dac", codes.dac, "the logic's DAC code corrected by that count")
    say("ctl_v", ctl_v, "operating point of the muted transistor top at mid-codes")
    for name, value in settled.items():
        say(name, value, SETTLING)
    for name, value in checked.items():
        say(name, value, TRANSISTORS)
    print(f"ndiv = {ndiv}")
    print(f"dac_bits = {code_width('dac')}")
    print(f"wall_s = {time.monotonic() - STARTED:.0f}")

    # figures first, so that a failed check still shows them
    if unsettled is not None:
        raise MeasureError(f"settling run: lock window taken before the loop settled: {unsettled}")
    if failures:
        raise MeasureError("transistor run: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main(ratio_from_arguments("the loop bench's two runs at one corner"))
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
