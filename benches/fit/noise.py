import numpy as np

from measure import MeasureError, crossings

from .blocks import BAND_BITS, DAC_BITS, GAIN_BITS, bias, bus, code_sources, held_dac, instance
from .common import control_input, muted_front, v2i_at_code
from .proportional import ring_load
from .ring import GAIN_MID, oscillator
from .ring import held_dac as held_dac_mirror
from .run import TRANSIENT_OPTIONS, data, simulate

KICKS = 20
KICK_CYCLES = 4
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
SETTLE = 12e-9
INSTANTS = 8
SWEEP = "dec 10 1e3 1e9"
OFFSET_LIMIT_HZ = 1e8
STAGES = ("p1", "p2", "p3")
SHARED_NODES = {"ctl": "ctl", "vpg": "xring.vpg"}
OPEN_LINK = 1e15
# a 1 mohm link passes a negligible share of its own noise into the hold
HOLD_LINK = 1e-3
QUIET_A2_PER_HZ = 1e-30


def kick_times(period, part=0, parts=1):
    """Kick instants of one part of the run, KICK_CYCLES apart.

    Kick number k of all KICKS lands (k + 0.5) / KICKS of a period into its
    cycle; part p of the parts takes kicks p, p + parts, ... in turn.
    """
    return [SETTLE + order * KICK_CYCLES * period + (index + 0.5) / KICKS * period
            for order, index in enumerate(range(part, KICKS, parts))]


def kick_pwl(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + KICK_WIDTH / 2, peak), (time + KICK_WIDTH, 0.0)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


# the kicks run in this many decks side by side: the run is the noise fit's longest path
ISF_PARTS = 2


def isf_run(corner, band, code, f_estimate, part=0, parts=1):
    """Kicked and unkicked copies of the oscillator side by side, both written out; one part of the kicks."""
    period = 1 / f_estimate
    times = kick_times(period, part, parts)
    stop = times[-1] + KICK_CYCLES * period
    body = []
    for prefix in ("a_", "b_"):
        body += oscillator(corner, band, held_dac_mirror(code, prefix),
                           f"v{prefix}vdd {prefix}vdd 0 {corner.vdd}", prefix=prefix)
    body += ["* charge kicks into the first stage of copy a", f"iisf 0 a_p1 pwl({kick_pwl(times)})"]
    label = f"_{part}" if parts > 1 else ""
    control = [f"tran 20p {stop:.4e} 0 10p",
               f"wrdata ring_isf{label}.txt v(a_p1) v(b_p1) v(b_p2) v(b_p3)"]
    _, seconds = simulate(corner, f"fit_ring_isf{label}.sp", "mixlock fit ring impulse sensitivity",
                          body, control, TRANSIENT_OPTIONS)
    wave = data(corner, f"ring_isf{label}.txt")
    half = corner.vdd / 2
    kicked = crossings(wave["time"], wave["v(a_p1)"], half, "rise", 0.1 * half)
    still = crossings(wave["time"], wave["v(b_p1)"], half, "rise", 0.1 * half)
    phase, sensitivity = impulse_sensitivity(kicked, still, times, KICK_CHARGE)
    instants, voltages, delays = bias_points(wave, still, half)
    return {"phase": phase, "isf_s_per_c": sensitivity, "instants": instants,
            "voltages": voltages, "delays": delays, "f_hz": 1 / np.mean(np.diff(still[-8:])),
            "seconds": seconds}


def merged_sensitivity(parts):
    """The parts' impulse sensitivities as one, in phase order; bias points and frequency from the first.

    Every part starts the same oscillator from the same state, so their bias
    points before the first kick agree; the parts differ only in their kicks.
    """
    phase = np.concatenate([part["phase"] for part in parts])
    value = np.concatenate([part["isf_s_per_c"] for part in parts])
    if np.unique(phase).size != phase.size:
        raise MeasureError("impulse sensitivity: two parts kicked at the same phase")
    order = np.argsort(phase)
    return {**parts[0], "phase": phase[order], "isf_s_per_c": value[order],
            "seconds": sum(part["seconds"] for part in parts)}


def impulse_sensitivity(kicked, still, times, charge):
    """Edge delay per injected charge (s/C) against the kick's phase in the cycle (0 to 1).

    Edges of the two copies are paired by index. The delay a kick adds is read
    on the last edge before the next kick, less the delay that was there before it.
    """
    kicked = np.asarray(kicked, dtype=float)
    still = np.asarray(still, dtype=float)
    count = min(kicked.size, still.size)
    if count < 4:
        raise MeasureError("impulse sensitivity: too few edges")
    kicked, still = kicked[:count], still[:count]
    lag = kicked - still
    period = np.median(np.diff(still))
    if np.any(np.abs(lag) > period / 4):
        raise MeasureError("impulse sensitivity: a kick moved an edge by more than a quarter period")
    bounds = [*times, still[-1] + period]
    phases, values = [], []
    previous = 0.0
    for index, time in enumerate(times):
        before = np.flatnonzero(still < time)
        settled = np.flatnonzero(still < bounds[index + 1] - period / 4)
        if before.size == 0 or settled.size == 0 or settled[-1] <= before[-1] + 1:
            raise MeasureError(f"impulse sensitivity: no settled edge after kick {index}")
        start = still[before[-1]]
        phases.append(((time - start) / period) % 1.0)
        values.append((lag[settled[-1]] - previous) / charge)
        previous = lag[settled[-1]]
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(values)[order]


def bias_points(wave, still, threshold):
    """Stage voltages at INSTANTS evenly spaced over the cycle before the first kick, and stage delays."""
    period = np.median(np.diff(still))
    first = still[still < SETTLE - period][-1]
    instants = first + np.arange(INSTANTS) / INSTANTS * period
    voltages = [[float(np.interp(instant, wave["time"], wave[f"v(b_{stage})"])) for stage in STAGES]
                for instant in instants]
    delays = []
    for stage in STAGES:
        edges = crossings(wave["time"], wave[f"v(b_{stage})"], threshold, "rise", 0.1 * threshold)
        after = edges[edges >= first]
        delays.append(float(((after[0] - first) / period) % 1.0))
    return [float(value) for value in (instants - first) / period], voltages, delays


def shared_holds():
    """Sources that hold ctl and vpg, each joined through a link left open for the first operating point.

    vpg is the ring's own pmos mirror node, reached by its flattened name.
    """
    lines = []
    for name, net in SHARED_NODES.items():
        lines += [f"vhold_{name} hold_{name} 0 dc 0", f"rhold_{name} {net} hold_{name} {OPEN_LINK:g}"]
    return lines


def close_holds():
    """Control lines that set each hold to its node's operating voltage and close the link."""
    lines = ["op"]
    for name, net in SHARED_NODES.items():
        lines += [f"let level_{name} = v({net})", f"alter vhold_{name} dc = $&level_{name}",
                  f"alter rhold_{name} = {HOLD_LINK:g}"]
    return lines


def sensitivity_at(phase, isf_phase, isf_value):
    """Impulse sensitivity interpolated at a cycle phase, periodic."""
    return float(np.interp(phase % 1.0, isf_phase, isf_value, period=1.0))


def ring_at_bias_point(corner, band, held_current):
    """The ring in a band with the DAC and v2i replaced by their bias-point current, without their noise."""
    band_nets = bus("band", BAND_BITS)
    return [
        f"vdd vdd 0 {corner.vdd}",
        *code_sources(corner.vdd, "band", band, BAND_BITS),
        bias(),
        "* bias-point current of the dac and v2i, without their noise",
        f"iheld 0 ctl dc {held_current:.6e}",
        instance("ring", "ring", {"ctl": "ctl", **{f"band{index}": net for index, net in enumerate(band_nets)},
                                  "p1": "p1", "p2": "p2", "p3": "p3"}),
    ]


def stage_noise_run(corner, band, held_current, isf, label):
    """Noise current of each stage's node with the ring held at each bias point, weighted by its sensitivity.

    The DAC and v2i are replaced by their bias-point current, since their own
    noise is given separately. ctl and vpg are held at their operating
    voltages, so only the stage's own devices are weighted, and the shared
    sources are left to the control node's run.
    """
    body = [
        *ring_at_bias_point(corner, band, held_current),
        instance("outbuf", "outbuf", {"p1": "p1", "p2": "p2", "p3": "p3", "clk_dcc": "clk_dcc",
                                      "clk_div": "clk_div"}),
        "cclk_dcc clk_dcc 0 5f",
        "cclk_div clk_div 0 5f",
        *shared_holds(),
        *[f"vhold_{stage} hold_{stage} 0 dc 0" for stage in STAGES],
        *[f"vsense_{stage} {stage} hold_{stage} 0" for stage in STAGES],
        "* weighted sum of the stage currents",
        "hweight_p1 weighted w2 vsense_p1 0",
        "hweight_p2 w2 w3 vsense_p2 0",
        "hweight_p3 w3 0 vsense_p3 0",
        "rweighted weighted 0 1g",
        *NOISE_INPUT,
    ]
    control = close_holds()
    analysis = 0
    for instant, (phase, voltages) in enumerate(zip(isf["instants"], isf["voltages"])):
        control += [f"alter vhold_{stage} dc = {voltage:.6f}" for stage, voltage in zip(STAGES, voltages)]
        for active in range(len(STAGES)):
            for stage, delay in enumerate(isf["delays"]):
                weight = sensitivity_at(phase - delay, isf["phase"], isf["isf_s_per_c"]) if stage == active else 0.0
                control.append(f"alter @hweight_{STAGES[stage]}[gain] = {weight:.6e}")
            analysis += 1
            control += [f"noise v(weighted) vnoise_input {SWEEP}",
                        f"setplot noise{2 * analysis - 1}",
                        f"wrdata ring_noise_{instant}_{active}.txt onoise_spectrum"]
    _, seconds = simulate(corner, f"fit_ring_noise{label}.sp", "mixlock fit ring device noise",
                          body, control, "gminsteps=0")
    spectra = {}
    for instant in range(len(isf["instants"])):
        for active in range(len(STAGES)):
            table = data(corner, f"ring_noise_{instant}_{active}.txt")
            spectra[(instant, active)] = (table["time"], table["onoise_spectrum"] ** 2)
    return spectra, seconds


def ring_phase_noise(isf, spectra, f0):
    """Free-running phase noise (dBc/Hz) against offset, from sensitivity-weighted stage noise.

    Each stage's weighted noise is a rate of excess delay. Its low-frequency part
    is the square of its mean over the bias points, each taken with the sign of
    the sensitivity there; what the mean leaves of the highest-frequency value
    is white. The stages add in power, which holds only for devices inside one
    stage. Sources that all stages share are held out of the stage runs and
    enter as the control node's current.
    """
    instants = len(isf["instants"])
    frequency = spectra[(0, 0)][0]
    total = np.zeros_like(frequency)
    for active in range(len(STAGES)):
        signs = np.array([np.sign(sensitivity_at(phase - isf["delays"][active], isf["phase"],
                                                  isf["isf_s_per_c"])) for phase in isf["instants"]])
        density = np.array([spectra[(instant, active)][1] for instant in range(instants)])
        amplitude = signs[:, None] * np.sqrt(density)
        low = np.mean(amplitude, axis=0) ** 2
        white = np.mean(density[:, -1]) - low[-1]
        total += low + max(white, 0.0)
    return frequency, 10 * np.log10(f0 ** 2 * total / (2 * frequency ** 2))


NOISE_INPUT = ["* input source that noise analysis asks for, joined to nothing else",
               "vnoise_input noise_input 0 dc 0 ac 1", "rnoise_input noise_input 0 1meg"]


def output_noise_run(corner, name, body, output, control_before=()):
    body = [*body, *NOISE_INPUT]
    control = [*control_before, f"noise {output} vnoise_input {SWEEP}", "setplot noise1",
               f"wrdata {name}.txt onoise_spectrum"]
    _, seconds = simulate(corner, f"fit_{name}.sp", f"mixlock fit {name}", body, control, "gminsteps=0")
    table = data(corner, f"{name}.txt")
    return {"freq_hz": table["time"], "value": table["onoise_spectrum"] ** 2, "seconds": seconds}


def detector_noise_run(corner):
    """Noise at the v2i input from the mixer, its level shift and the amplifier, the mixer in one switch state."""
    body = [
        f"vdd vdd 0 {corner.vdd}",
        bias(),
        f"vrefo refo 0 {corner.vdd}",
        "vrefo_b refo_b 0 0",
        f"vdiv div 0 {corner.vdd}",
        "vdiv_b div_b 0 0",
        "vmute mute 0 0",
        instance("mixer", "mixer", {"refo": "refo", "refo_b": "refo_b", "div": "div", "div_b": "div_b",
                                    "mute": "mute", "trim_p": "0", "trim_m": "0",
                                    "mixp": "mixp", "mixn": "mixn"}),
        instance("amp", "amp", {"inp": "mixp", "inn": "mixn", "outp": "ampp", "outn": "ampn"}),
        *v2i_at_code(corner.vdd, GAIN_MID, "ctl"),
        *ring_load(corner.vdd),
    ]
    return output_noise_run(corner, "detector_noise", body, "v(ampp,ampn)")


def current_probe(output):
    return [f"vsense {output} ctl 0", "hprobe probe 0 vsense 1", "rprobe probe 0 1g"]


def v2i_noise_run(corner):
    """v2i output current noise at gain 16, its inputs held at the amplifier's output levels."""
    body = [
        f"vdd vdd 0 {corner.vdd}",
        bias(),
        *muted_front(corner.vdd),
        "* the amplifier sets the input levels and its noise stays out",
        "vinp inp 0 dc 0",
        "vinn inn 0 dc 0",
        *code_sources(corner.vdd, "gain", GAIN_MID, GAIN_BITS),
        instance("v2i", "v2i", {"inp": "inp", "inn": "inn",
                                **{f"g{index}": f"gain{index}" for index in range(GAIN_BITS)},
                                "iout": "iout"}),
        *current_probe("iout"),
        *ring_load(corner.vdd),
    ]
    before = ["op", "let levelp = v(ampp)", "let leveln = v(ampn)",
              "alter vinp dc = $&levelp", "alter vinn dc = $&leveln"]
    return output_noise_run(corner, "v2i_noise", body, "v(probe)", before)


def dac_noise_run(corner):
    """DAC output current noise at mid-code into the ring's control input, the DAC itself held."""
    mid = 1 << (DAC_BITS - 1)
    body = [
        f"vdd vdd 0 {corner.vdd}",
        bias(),
        *held_dac(corner.vdd, mid, "iout"),
        *current_probe("iout"),
        *control_input(corner.vdd),
    ]
    return output_noise_run(corner, "dac_noise", body, "v(probe)")


def control_noise_run(corner, band, held_current):
    """Short-circuit noise current into ctl and into vpg, each held at its operating voltage.

    ctl carries the base current with the bias line behind it and the control
    diode, vpg the pmos-side mirror. The DAC and v2i are their bias-point
    current here as in the stage runs.
    """
    body = [
        *ring_at_bias_point(corner, band, held_current),
        f"vp1 p1 0 {corner.vdd / 2}",
        *shared_holds(),
        *[f"hprobe_{name} probe_{name} 0 vhold_{name} 1" for name in SHARED_NODES],
        *[f"rprobe_{name} probe_{name} 0 1g" for name in SHARED_NODES],
        *NOISE_INPUT,
    ]
    control = close_holds()
    for analysis, name in enumerate(SHARED_NODES):
        control += [f"noise v(probe_{name}) vnoise_input {SWEEP}", f"setplot noise{2 * analysis + 1}",
                    f"wrdata control_noise_{name}.txt onoise_spectrum"]
    _, seconds = simulate(corner, "fit_control_noise.sp", "mixlock fit control node noise",
                          body, control, "gminsteps=0")
    tables = {name: data(corner, f"control_noise_{name}.txt") for name in SHARED_NODES}
    frequency = tables["ctl"]["time"]
    if any(table["time"].size != frequency.size for table in tables.values()):
        raise MeasureError("control noise: the ctl and vpg sweeps differ")
    # a node missing from the ring leaves its hold on a net of its own, which carries no noise
    for name, table in tables.items():
        if np.all(table["onoise_spectrum"] ** 2 < QUIET_A2_PER_HZ):
            raise MeasureError(f"control noise: no noise current into {name}, is the node in the ring?")
    return {"freq_hz": frequency, **{f"{name}_a2_per_hz": table["onoise_spectrum"] ** 2
                                     for name, table in tables.items()}, "seconds": seconds}


def control_density(control, vpg_per_ctl):
    """Noise current into ctl that moves the ring as both held nodes' currents do.

    The two nodes' currents come from separate devices and add in power, the
    vpg current referred to ctl by the ratio of the ring's gains from the two
    nodes.
    """
    return np.asarray(control["ctl_a2_per_hz"]) + vpg_per_ctl ** 2 * np.asarray(control["vpg_a2_per_hz"])
