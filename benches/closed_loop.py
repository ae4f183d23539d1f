"""Runs of the closed loop with the logic in co-simulation, shared by the loop and whole-loop benches.

Every run holds one ratio N, given by the bench's --ndiv and passed to each
function that needs it, the model comparison included.
"""

import argparse
import csv
import re
import sys
from dataclasses import dataclass

import numpy as np

from measure import (MeasureError, crossings, lock_error_ps, phase_errors, quadrature_offset_ps,
                     read_wrdata, settled_lock_window_ns, step_error_pct)

from model.logic import COARSE_STEP

from . import deck
from .deck import (CODES, ROOT, TREF, code_nets, code_sources, cosim_widths, dac_nets, dac_shape,
                   line_nets, reference_pwl, simulate, supplies, top_instance)

NSEL = {16: 0, 20: 1, 24: 2}
START_ERROR = -1e-9
STEP = 1e-9
SETTLE_TIME = 0.8e-6
LOCK_CYCLES = 20
STEP_CYCLES = 30
SETTLE_BAND = 50e-12
BALANCE = (0.4, 0.6)
BALANCE_SPAN = 20
FINE_REVERSALS = 6
RESET_RELEASE = 5e-9
FIRST_EDGE = 20e-9
CLOSING_EDGE = 12
COSIM = ROOT / "build" / "cosim" / "mixlock_cosim.so"
LOGIC_DELAY = 10e-12
VCD_NETS = 93

# A run that places its closing edge pauses just after the edge before it falls, and
# moves the closing edge by -0.4 to 0.6 of a period, so that it always comes after the pause.
CLOSING_PAUSE = 0.1e-9
CLOSING_SHIFT = (-0.4, 0.6)


def ratio_from_arguments(description):
    """The bench's N from its command line, 24 unless given."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--ndiv", type=int, choices=sorted(NSEL), default=24)
    return parser.parse_args().ndiv


def require_cosim():
    if not COSIM.is_file():
        raise MeasureError(f"{COSIM.relative_to(ROOT)} missing: run make cosim")


def logic_lines(corner, presets):
    """The logic in co-simulation, with bridges of 10 ps or less."""
    half = corner.vdd / 2
    values = {"band": presets.band, "dac": presets.dac, "gain": presets.gain, "nsel": presets.nsel}
    constants = [line for code in CODES
                 for line in code_sources(corner, code, values[code], f"p{code}")]

    # vector order of the wrapper, top bit first
    preset_nets = [f"p{net}" for code in CODES for net in code_nets(code, msb_first=True)]
    analog_in = ["refc", "rst_n", "cmp", *preset_nets]
    analog_out = [*[net for code in CODES for net in line_nets(code, msb_first=True)],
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
        f'.model mixlock_logic d_cosim simulation="{COSIM}" delay={LOGIC_DELAY * 1e12:g}p',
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


def phase_run(corner, presets, log, top=None, tran=None, name="phase"):
    """Divided-edge error at the closing edge, and the divided edge's time, from a short run."""
    saves = ["v(refo)", "v(xtop.div)", "v(tracking)"]
    stop = FIRST_EDGE + (CLOSING_EDGE + 1) * TREF
    guess = [] if top else presets.guess
    _, wave = loop_run(corner, presets, guess, name, FIRST_EDGE, 1.0, stop, saves, None, top, tran)
    closed = closing_time(wave, corner.vdd)
    closing, error = start_error(wave, corner.vdd, closed)
    log(f"{name} run of {stop * 1e6:.3f} us: closing edge {error * 1e12:.1f} ps from quadrature")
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


def vcd_parts():
    """The logic's DAC lines in parts of at most 93 nets, as many as eprvcd takes."""
    nets = [f"q_{net}" for net in dac_nets()]
    count = -(-len(nets) // VCD_NETS)
    size = -(-len(nets) // count)
    return [nets[start:start + size] for start in range(0, len(nets), size)]


def write_lines(name, saves):
    """Control lines that write a run's analog waveforms and the logic's DAC lines.

    The DAC code is read from the logic's own outputs, which XSPICE keeps as
    events, so none of its 140 analog lines is saved.
    """
    analog = [vector for vector in saves if vector != "code"]
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {' '.join(analog)}",
            *[f"eprvcd {' '.join(part)} > {name}_dac{number}.vcd"
              for number, part in enumerate(vcd_parts())]]


def read_vcd(path, nets):
    """Times (s) and states (one row of 0 and 1 a time, one column a net) of an ngspice eprvcd file.

    The first row is the state before the first change.
    """
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale or "$enddefinitions" not in text:
        raise MeasureError(f"{path}: not a VCD file")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    codes = {}
    for match in re.finditer(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        codes[match[1]] = match[2]
    column = {net: index for index, net in enumerate(nets)}
    missing = set(nets) - set(codes.values())
    if missing:
        raise MeasureError(f"{path}: {len(missing)} nets missing, such as {sorted(missing)[0]}")

    state = np.full(len(nets), -1)
    times, states = [], []
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    time_now = 0.0
    for token in body.split():
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            if not times or time_now != times[-1] or not np.array_equal(state, states[-1]):
                times.append(time_now)
                states.append(state.copy())
            time_now = int(token[1:]) * unit
            continue
        value, code = token[0], token[1:]
        if code not in codes:
            raise MeasureError(f"{path}: unknown signal {code!r}")
        if value not in "01":
            raise MeasureError(f"{path}: {codes[code]} is {value} at {time_now * 1e9:.3f} ns")
        if codes[code] in column:
            state[column[codes[code]]] = int(value)
    times.append(time_now)
    states.append(state.copy())
    states = np.array(states)
    if np.any(states < 0):
        raise MeasureError(f"{path}: some nets have no first value")
    return np.array(times), states


def dac_codes(times, states):
    """The DAC code, 32 * coarse + track, at each state of its lines (columns in dac_nets order).

    Every state after the logic first drives its outputs must hold tracking
    lines that form a thermometer code (cells 0 to track - 1 on) and
    complements that are each line's inverse.
    """
    coarse_lines, cells = dac_shape()
    column = {net: index for index, net in enumerate(dac_nets())}
    group = {name: states[:, [column[f"{name}{index}"] for index in
                              range(coarse_lines if name.startswith("dacc") else cells)]]
             for name in ("dacc", "daccb", "dact", "dactb")}
    driven = np.ones(len(times), dtype=bool)
    if len(times) > 1 and times[1] <= LOGIC_DELAY * 1.5:
        driven[0] = False
    for line, complement in (("dacc", "daccb"), ("dact", "dactb")):
        wrong = np.flatnonzero(driven & np.any(group[line] + group[complement] != 1, axis=1))
        if wrong.size:
            raise MeasureError(f"DAC lines {complement} are not the inverse of {line} at "
                               f"{times[wrong[0]] * 1e9:.3f} ns")
    track = group["dact"].sum(axis=1)
    thermometer = group["dact"] == (np.arange(cells) < track[:, None])
    wrong = np.flatnonzero(driven & ~np.all(thermometer, axis=1))
    if wrong.size:
        raise MeasureError(f"tracking lines are not a thermometer code at {times[wrong[0]] * 1e9:.3f} ns: "
                           f"{''.join(str(bit) for bit in group['dact'][wrong[0]])}")
    coarse = group["dacc"] @ (1 << np.arange(coarse_lines))
    return COARSE_STEP * coarse + track


def read_dac_lines(folder, name):
    """Times and states of every DAC line of a run, its parts merged on their common times."""
    parts = [read_vcd(folder / f"{name}_dac{number}.vcd", nets) for number, nets in enumerate(vcd_parts())]
    times = np.unique(np.concatenate([part_times for part_times, _ in parts]))
    states = np.hstack([part_states[np.searchsorted(part_times, times, side="right") - 1]
                        for part_times, part_states in parts])
    return times, states


def read_run(folder, name):
    """A run's waveforms, with the DAC code on their time points from the logic's lines."""
    wave = read_wrdata(folder / f"{name}.dat", single_scale=True)
    times, states = read_dac_lines(folder, name)
    codes = dac_codes(times, states)
    at = np.searchsorted(times, wave["time"], side="right") - 1
    if np.any(at < 0):
        raise MeasureError(f"{name}: waveform starts before the DAC lines")
    wave["code"] = codes[at].astype(float)
    return wave


def loop_run(corner, presets, guess, name, first, step_at, stop, saves, window, top=None, tran=None):
    """One run of the loop; top replaces the transistor top's lines and tran the transient line.

    With a window (start, end), the mean current of every supply and of the
    fine current over it is printed as i_NAME_ua. The run keeps only the
    vectors it writes and measures: every node of the top over 4.9 us took
    7.9 GB a run.
    """
    body = [
        *(top or top_instance(corner)),
        *reference_pwl(reference_edges(first, step_at, stop), stop, corner.vdd),
        *logic_lines(corner, presets),
        *guess,
    ]
    kept = [vector for vector in saves if vector != "code"]
    if window:
        kept += [f"i(vs_{supply})" for supply in [*supplies(), "fine"]]
    body.append(".save " + " ".join(dict.fromkeys(kept)))
    control = [
        tran(stop) if tran else f"tran 20p {stop:.5e} 0 16p uic",
        *write_lines(name, saves),
    ]
    if window:
        start, end = window
        for supply in [*supplies(), "fine"]:
            control += [f"meas tran i_{supply} avg i(vs_{supply}) from={start:.5e} to={end:.5e}",
                        f"let i_{supply}_ua = i_{supply} * 1e6",
                        f'echo "i_{supply}_ua = $&i_{supply}_ua"']
    figures = simulate(corner, f"{name}.sp", f"mixlock whole loop {name}", body, control)
    return figures, read_run(corner.folder, name)


def closing_window():
    """Earliest and latest closing edge of a run that places it, from the first reference edge."""
    low, high = CLOSING_SHIFT
    return (CLOSING_EDGE - 1 + low) * TREF, (CLOSING_EDGE - 1 + high) * TREF


def closing_run(corner, presets, name, stop, saves, lock_file, wanted):
    """A transistor run that places its closing edge while it runs.

    The reference's edges before the closing edge come from a PWL source, and a
    pulse source of the same shape in series, held low, carries the closing
    edge and those after it. The run pauses after the last PWL edge has fallen,
    writes the divided clock's edges so far, and a helper (benches/closing.py)
    waits for the lock point in lock_file and returns the time of the closing
    edge that puts the divided edge at the error wanted from that lock point.
    The ring runs at its preset codes from the start, so the reference's timing
    before the closing edge does not move it.
    """
    vdd = corner.vdd
    reference = deck.REFERENCE
    held = [FIRST_EDGE + index * TREF for index in range(CLOSING_EDGE - 1)]
    pre, series = reference.pwl(held, stop, vdd)
    pause = held[-1] + reference.high + reference.lead + CLOSING_PAUSE
    earliest = FIRST_EDGE + closing_window()[0] - reference.lead
    if not pause < earliest:
        raise MeasureError(f"the run would pause at {pause * 1e9:.3f} ns, after the earliest closing edge "
                           f"starts at {earliest * 1e9:.3f} ns")
    body = [
        *top_instance(corner),
        pre.replace("vrefpin refpin 0 ", "vrefpin refpin refpost "),
        f"vrefpost refpost 0 pulse({reference.pulse(vdd, 10 * stop)})",
        series,
        *logic_lines(corner, presets),
        *presets.guess,
        ".save " + " ".join(dict.fromkeys([vector for vector in saves if vector != "code"]
                                          + ["v(refo)", "v(xtop.div)"])),
    ]
    helper = [sys.executable, "-m", "benches.closing", f"{name}_edges.dat", f"{name}_closing.raw",
              str(lock_file), f"{FIRST_EDGE:.6e}", f"{wanted:.6e}", f"{vdd}"]
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when time > {pause:.5e}",
        f"tran 20p {stop:.5e} 0 16p uic",
        f"wrdata {name}_edges.dat v(refo) v(xtop.div)",
        f"shell env PYTHONPATH={ROOT} {' '.join(helper)}",
        f"load {name}_closing.raw",
        "if closing < 0",
        '  echo "Error: the closing edge could not be placed"',
        "  quit 1",
        "end",
        f"let pulse_start = closing - {reference.lead:.6e}",
        'set closing_start = "$&pulse_start"',
        "setplot tran1",
        f"alter @vrefpost[pulse] = [ {reference.pulse(vdd, '$closing_start')} ]",
        "delete all",
        "resume",
        *write_lines(name, saves),
    ]
    # not counted among the machine's places: paused, it waits for the settling run, which needs one
    simulate(corner, f"{name}.sp", f"mixlock whole loop {name}", body, control, counted=False)
    return read_run(corner.folder, name)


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


def model_step_error(fit, ndiv, presets, settled_code, step_relative):
    """Step response of the model fitted at this corner against the loop run's.

    The model starts at the code the loop settled at, so both take the step
    from the same operating point.
    """
    from model import step_response

    errors = np.asarray(step_response(fit, ndiv, presets.band, settled_code, presets.gain,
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
    step_offset_ps: float
    settle_ns: float
    unsettled: Exception
    decisions: np.ndarray
    codes: np.ndarray
    step_edges: np.ndarray
    step_relative: np.ndarray


def lock_window(wave, vdd, lock_start, step_at, before_step=False):
    """Lock error, settling, decisions and codes over the 20 cycles from lock_start, and the step.

    The step's errors are taken from the window's mean, or with before_step
    from the mean over the 20 cycles before the step, for a window that does
    not end at the step. A phase error that has not settled before the window
    is kept in unsettled rather than raised, so that the run's figures can
    still be printed.
    """
    closed = closing_time(wave, vdd)
    closing, initial = start_error(wave, vdd, closed)
    ref = edges_of(wave, "refo", vdd)
    div = edges_of(wave, "xtop.div", vdd)

    # lock window of 20 cycles, which must start after settling and end before the step
    start = ref[ref >= lock_start - 0.25 * TREF][0]
    stop = start + LOCK_CYCLES * TREF
    if stop > step_at:
        raise MeasureError(f"lock window ends at {stop * 1e9:.3f} ns, after the step at {step_at * 1e9:.3f} ns")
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
    step_offset = offset
    if before_step:
        step_offset = quadrature_offset_ps(ref, div, TREF, step_at - 0.25 * TREF, LOCK_CYCLES)
    return LockWindow(closing, initial, start, stop, lock, offset, step_offset, settle, unsettled,
                      decisions, codes, step_edges, step_errors - step_offset * 1e-12)


def balanced_from(decisions, earliest, cycles=LOCK_CYCLES, span=BALANCE_SPAN, bounds=BALANCE):
    """First cycle, at or after earliest, from which the integral path reads settled.

    Each decision is the comparator's sign at one falling reference edge,
    counted from the closing edge. The path counts as settled at cycle c when
    the window of cycles decisions from c, and each window up to span cycles
    later, holds an up share within bounds: a walking path runs one sign for
    far longer than that.
    """
    values = np.asarray(decisions, dtype=float)
    if values.ndim != 1 or not np.all(np.isin(values, (0.0, 1.0))):
        raise MeasureError("decisions must be a sequence of 0 and 1")
    if int(earliest) != earliest or earliest < 0:
        raise MeasureError(f"earliest cycle must be a whole number from 0, not {earliest}")
    low, high = bounds
    if not 0 <= low < high <= 1:
        raise MeasureError(f"balance bounds {bounds} are not a range within 0 to 1")
    if values.size < earliest + span + cycles:
        raise MeasureError(f"{values.size} decisions, at least {int(earliest) + span + cycles} needed")
    share = np.convolve(values, np.ones(cycles), "valid") / cycles
    inside = (share >= low - 1e-9) & (share <= high + 1e-9)
    for start in range(int(earliest), share.size - span):
        if np.all(inside[start:start + span + 1]):
            return start
    raise MeasureError(f"no {cycles}-cycle window from cycle {int(earliest)} on holds {low:.0%} to "
                       f"{high:.0%} up decisions for {span} cycles after it; the last read "
                       f"{share[-1]:.0%}")


def fine_step_cycle(decisions, reversals=FINE_REVERSALS):
    """Cycle of the decision that changes sign for the given time, or None.

    The accumulator halves its step at each change of sign, so the sixth
    brings it to 1/64 LSB. The first decision after closing covers a muted
    period and is left out, as the logic leaves it out.
    """
    values = np.asarray(decisions, dtype=float)
    if values.ndim != 1 or not np.all(np.isin(values, (0.0, 1.0))):
        raise MeasureError("decisions must be a sequence of 0 and 1")
    changes = np.flatnonzero(np.diff(values[1:]) != 0) + 2
    return int(changes[reversals - 1]) if changes.size >= reversals else None


def closed_decisions(wave, vdd, closing, stop):
    """The comparator's sign at each falling reference edge from the closing edge up to stop."""
    if "v(cmp)" not in wave:
        raise MeasureError("waveform cmp not saved")
    falling = edges_of(wave, "refo", vdd, "fall")
    falling = falling[(falling > closing) & (falling < stop)]
    if falling.size == 0:
        raise MeasureError("no falling reference edge after the closing edge")
    if np.any(np.abs(np.diff(falling) - TREF) > 0.1 * TREF):
        raise MeasureError("falling reference edges are not one period apart")
    return sample_at(wave, "v(cmp)", falling) > vdd / 2


@dataclass
class Opening:
    """Where a run's lock window opens, judged by its decisions."""
    closing: float
    decisions: np.ndarray
    cycle: int
    start: float
    unbalanced: Exception


def opening(wave, vdd, step_at, earliest, latest):
    """The lock window's start: the closing edge plus the first cycle, from earliest to latest,
    from which the decisions read balanced (balanced_from).

    A run still unbalanced at latest keeps the error in unbalanced and opens
    the window there, so that its figures can still be printed.
    """
    closing, _ = start_error(wave, vdd, closing_time(wave, vdd))
    decisions = closed_decisions(wave, vdd, closing, step_at)
    try:
        cycle, unbalanced = balanced_from(decisions[:latest + LOCK_CYCLES + BALANCE_SPAN], earliest), None
    except MeasureError as error:
        cycle, unbalanced = latest, error
    return Opening(closing, decisions, cycle, closing + cycle * TREF, unbalanced)


def write_step_response(folder, window, model_errors):
    with open(folder / "step_response.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "error_ps", "relative_ps", "model_ps"])
        for edge, relative, model in zip(window.step_edges, window.step_relative, model_errors):
            error = relative + window.step_offset_ps * 1e-12
            writer.writerow([f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}",
                             f"{relative * 1e12:.3f}", f"{model * 1e12:.3f}"])
