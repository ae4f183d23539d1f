import numpy as np

from measure import MeasureError

from ..deck import TREF, reference_pwl
from model.logic import COARSE_TOP, TRACK_CELLS

from .blocks import bias, dac, dac_lines, instance
from .common import control_input, held_v2i, muted_front
from .run import require, simulate

SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]
# the sign-off's fixed-seed samples
DAC_SEEDS = [1, 2, 3, 4, 5]
HELD_V = 0.05
OFFSET_SPAN_V = 0.04
BISECTIONS = 12
READ_DELAY = 1e-9
DAC_FIRST_HOLD = 400e-9
DAC_HOLD = 100e-9
DAC_READ = 30e-9
DAC_EDGE = 100e-12
# the two sweeps read the state they share within this many LSB: they were 0.35 apart at tt and
# slow, and another mismatch draw would put them several apart
SWEEP_AGREEMENT = 1.0
# the tracking sweep's coarse code, the one nearest mid-code
TRACK_HELD = 31


def dac_states(part):
    """The coarse sweep's states at tracking code 0, or the tracking sweep's at coarse code TRACK_HELD."""
    if part == "coarse":
        return [(coarse, 0) for coarse in range(COARSE_TOP + 1)]
    if part == "track":
        return [(TRACK_HELD, track) for track in range(TRACK_CELLS + 1)]
    raise MeasureError(f"dac: no sweep {part!r}")


def dac_run(corner, part, seed=None):
    """DAC output current into the ring's control input at every state of one sweep.

    The states follow one another in one transient, each held DAC_HOLD and read
    as the mean over its last DAC_READ. A separate operating point per code
    put some codes of the fast corner on a wrong state. The tracking cells'
    reference line settles slowly, hence the first state's longer hold. With a
    seed the kit's mismatch is on, drawn from that seed; both sweeps of a seed
    run the same netlist, so they draw the same devices.
    """
    states = dac_states(part)
    starts = [DAC_FIRST_HOLD + step * DAC_HOLD for step in range(len(states) - 1)]
    stop = starts[-1] + DAC_HOLD
    schedule = list(zip([0.0, *starts], states))
    body = [
        f"vdd vdd 0 {corner.vdd}",
        bias(),
        *dac_lines(corner.vdd, schedule, stop, DAC_EDGE),
        *dac("iout"),
        "viout iout ctl 0",
        "* real load: the ring's control input, with the v2i's output at gain 16",
        *held_v2i("ctl"),
        *control_input(corner.vdd),
    ]
    preamble = []
    if seed is not None:
        # as the comparator's runs: the seed ahead of the header, the switch after it
        preamble = [f".option seed={seed}"]
        body = ["* mismatch on", ".param MC_MM_SWITCH=1", *body]
    control = [f"tran 1n {stop:.4e} 0 1n"]
    for step, end in enumerate([*starts, stop]):
        control += [f"meas tran dac_state{step}_a avg i(viout) from={end - DAC_READ:.5e} to={end:.5e}"]
    label = f"_{part}" + ("" if seed is None else f"_seed{seed}")
    title = f"mixlock fit dac {part} sweep" + ("" if seed is None else f" seed {seed}")
    figures, seconds = simulate(corner, f"fit_dac{label}.sp", title, body, control, "gminsteps=0",
                                preamble=preamble)
    currents = require(figures, *[f"dac_state{step}_a" for step in range(len(states))])
    return {"part": part, "seed": seed, "currents": currents, "seconds": seconds}


def dac_table(coarse_run, track_run):
    """The DAC's tables from its two sweeps, which must agree where they share a state."""
    if coarse_run["seed"] != track_run["seed"]:
        raise MeasureError("dac: the two sweeps come from different seeds")
    result = dac_figures(coarse_run["currents"], track_run["currents"])
    shared = coarse_run["currents"][TRACK_HELD] - track_run["currents"][0]
    if abs(shared) > SWEEP_AGREEMENT * result["lsb_a"]:
        raise MeasureError(f"dac: the sweeps differ by {shared / result['lsb_a']:.2f} LSB at coarse"
                           f" code {TRACK_HELD}, tracking code 0")
    result["seconds"] = coarse_run["seconds"] + track_run["seconds"]
    if coarse_run["seed"] is not None:
        result["seed"] = coarse_run["seed"]
    return result


def dac_figures(coarse, track):
    """The DAC section from the currents of the coarse sweep and the tracking sweep.

    Each table is taken relative to its own first state; the tracking sweep's
    coarse code is recorded beside it. lsb_a is the mean tracking cell.
    """
    coarse = np.asarray(coarse, dtype=float)
    track = np.asarray(track, dtype=float)
    if coarse.size != COARSE_TOP + 1 or track.size != TRACK_CELLS + 1:
        raise MeasureError(f"dac: {coarse.size} coarse and {track.size} tracking currents,"
                           f" {COARSE_TOP + 1} and {TRACK_CELLS + 1} expected")
    coarse_a = coarse - coarse[0]
    track_a = track - track[0]
    lsb = track_a[-1] / TRACK_CELLS
    if not lsb > 0 or not coarse_a[-1] > 0:
        raise MeasureError(f"dac: the current does not rise with the code (full tracking part"
                           f" {track_a[-1]:.4e} A, full coarse part {coarse_a[-1]:.4e} A)")
    steps = np.diff(track_a) / lsb
    return {"zero_a": float(coarse[0]), "lsb_a": float(lsb), "coarse_a": coarse_a.tolist(),
            "track_a": track_a.tolist(), "track_coarse": TRACK_HELD, "coarse_track": 0,
            "largest_step_lsb": float(np.max(steps)), "smallest_step_lsb": float(np.min(steps))}


def dac_section(nominal, seeds):
    """The fit's dac section: the nominal table and each seed's, with the worst seed named."""
    keys = ("zero_a", "lsb_a", "coarse_a", "track_a", "track_coarse", "coarse_track",
            "largest_step_lsb", "smallest_step_lsb")
    section = {key: nominal[key] for key in keys}
    if seeds:
        section["seeds"] = [{"seed": run["seed"], **{key: run[key] for key in keys}} for run in seeds]
        section["worst_seed"] = max(seeds, key=lambda run: run["largest_step_lsb"])["seed"]
    return section


def clock_lines(corner, periods):
    stop = (periods + 1.1) * TREF
    rising = [TREF * (period + 0.5) for period in range(periods + 1)]
    return stop, [*reference_pwl(rising, stop, corner.vdd),
                  instance("refbuf", "refbuf", {"ref": "ref", "refo": "refo", "refo_b": "refo_b",
                                                "refc": "refc"})]


def intdump_run(corner):
    """Comparator input per volt of mixer output held over a period, and the comparator's common mode."""
    block = 4
    stop, clock = clock_lines(corner, 1 + 2 * block)
    flip = (1 + block) * TREF
    held = (f"vheld held 0 pwl(0 {HELD_V} {flip:.5e} {HELD_V} {flip + 50e-12:.5e} {-HELD_V}"
            f" {stop:.5e} {-HELD_V})")
    body = [
        f"vdd vdd 0 {corner.vdd}",
        bias(),
        *clock,
        *muted_front(corner.vdd),
        "* held differential input in series with the muted mixer outputs",
        held,
        "esp inp mixp held 0 0.5",
        "esn inn mixn held 0 -0.5",
        instance("intdump", "intdump", {"inp": "inp", "inn": "inn", "clk": "refc", "clk_b": "0",
                                        "outp": "intp", "outn": "intn"}),
        "* real load",
        instance("comparator", "comparator", {"inp": "intp", "inn": "intn", "clk": "refc",
                                              "cmp": "cmp"}),
        "ccmp cmp 0 5f",
    ]
    # the last two closing edges of each held block
    reads = {"plus": [(block - 0.5) * TREF, (block + 0.5) * TREF],
             "minus": [(2 * block + 0.5) * TREF, (2 * block + 1.5) * TREF]}
    control = [f"tran 20p {stop:.4e} 0 50p"]
    for sign, times in reads.items():
        for number, time in enumerate(times):
            at = time + READ_DELAY
            control += [f"meas tran {sign}{number}_p find v(intp) at={at:.5e}",
                        f"meas tran {sign}{number}_n find v(intn) at={at:.5e}",
                        f"let {sign}{number}_d = {sign}{number}_p - {sign}{number}_n",
                        f"let {sign}{number}_c = ({sign}{number}_p + {sign}{number}_n) / 2",
                        f'echo "{sign}{number}_diff_v = $&{sign}{number}_d"',
                        f'echo "{sign}{number}_cm_v = $&{sign}{number}_c"']
    figures, seconds = simulate(corner, "fit_intdump.sp", "mixlock fit intdump gain", body, control,
                                "method=trap gminsteps=0")
    plus = require(figures, "plus0_diff_v", "plus1_diff_v")
    minus = require(figures, "minus0_diff_v", "minus1_diff_v")
    common = require(figures, "plus0_cm_v", "plus1_cm_v", "minus0_cm_v", "minus1_cm_v")
    gain = (np.mean(plus) - np.mean(minus)) / (2 * HELD_V)
    return {"gain": float(gain), "cm_v": float(np.mean(common)), "seconds": seconds}


def comparator_run(corner, seed, common):
    """Input offset of one mismatch draw, by bisection on a held input decided at one clock edge."""
    stop, clock = clock_lines(corner, 1)
    read = 0.5 * TREF + 4e-9
    # ngspice takes the first seed option it meets, so this one goes ahead of the
    # header's; the mismatch switch must come after it, since the last .param wins
    preamble = [f".option seed={seed}"]
    body = [
        "* mismatch on",
        ".param MC_MM_SWITCH=1",
        f"vdd vdd 0 {corner.vdd}",
        *clock,
        f"vinn inn 0 {common:.5f}",
        f"vinp inp 0 {common:.5f}",
        instance("comparator", "comparator", {"inp": "inp", "inn": "inn", "clk": "refc",
                                              "cmp": "cmp"}),
        "ccmp cmp 0 5f",
    ]
    half = corner.vdd / 2
    # bisection state is kept in variables, because each tran starts a new plot
    # and the vectors of the last one drop out of reach
    run = [f"tran 20p {read + 1e-9:.4e} 0 20p", "let level = -1",
           f"meas tran level find v(cmp) at={read:.4e}"]
    control = [
        f"alter vinp dc = {common - OFFSET_SPAN_V:.6f}", *run, 'echo "low_end_v = $&level"',
        f"alter vinp dc = {common + OFFSET_SPAN_V:.6f}", *run, 'echo "high_end_v = $&level"',
        f"set low = {-OFFSET_SPAN_V}",
        f"set high = {OFFSET_SPAN_V}",
        f"repeat {BISECTIONS}",
        "  let middle = ($low + $high) / 2",
        '  set middle = "$&middle"',
        f"  let input = {common:.6f} + middle",
        "  alter vinp dc = $&input",
        *[f"  {line}" for line in run],
        "  if level < -0.5",
        '    echo "error: no decision read"',
        "    quit 1",
        "  end",
        f"  if level > {half}",
        '    set high = "$middle"',
        "  else",
        '    set low = "$middle"',
        "  end",
        "end",
        "let offset = ($low + $high) / 2",
        'echo "offset_v = $&offset"',
    ]
    figures, seconds = simulate(corner, f"fit_comparator_seed{seed}.sp",
                                f"mixlock fit comparator offset seed {seed}", body, control,
                                "method=trap", preamble=preamble)
    low_end, high_end, offset = require(figures, "low_end_v", "high_end_v", "offset_v")
    if not (low_end < half < high_end):
        raise MeasureError(f"comparator seed {seed}: offset beyond ±{OFFSET_SPAN_V * 1e3:.0f} mV"
                           f" or wrong sign (cmp {low_end:.2f} V low, {high_end:.2f} V high)")
    return {"seed": seed, "offset_v": offset, "seconds": seconds}
