from measure import MeasureError
from model.logic import COARSE_TOP, TRACK_CELLS, load_split

DAC_BITS = 11
COARSE_BITS = 6
TRACK_PART = 32
GAIN_BITS = 5
BAND_BITS = 4

# subcircuit ports, in instance order
PORTS = {
    "bias": ["vbn", "vbp", "vbt", "vdd", "vss"],
    "refbuf": ["ref", "refo", "refo_b", "refc", "vdd", "vss"],
    "mixer": ["refo", "refo_b", "div", "div_b", "mute", "trim_p", "trim_m", "vbn",
              "mixp", "mixn", "vdd", "vss"],
    "amp": ["inp", "inn", "outp", "outn", "vbn", "vbp", "vdd", "vss"],
    "v2i": ["inp", "inn", *[f"g{index}" for index in range(GAIN_BITS)], "iout",
            "vbn", "vbp", "vdd", "vss"],
    "intdump": ["inp", "inn", "clk", "clk_b", "vbn", "outp", "outn", "vdd", "vss"],
    "comparator": ["inp", "inn", "clk", "cmp", "vdd", "vss"],
    "dac": [*[f"c{index}" for index in range(COARSE_BITS)], *[f"cb{index}" for index in range(COARSE_BITS)],
            "iout", "dump", "vbf", "vbt", "vdd", "vss"],
    "dactrack": [*[f"t{index}" for index in range(TRACK_PART)], *[f"tb{index}" for index in range(TRACK_PART)],
                 "iout", "dump", "vbf", "vdd"],
    "ring": ["ctl", *[f"band{index}" for index in range(BAND_BITS)], "p1", "p2", "p3",
             "vbt", "vdd", "vss"],
    "outbuf": ["p1", "p2", "p3", "clk_dcc", "clk_div", "vdd", "vss"],
    "div2": ["clk", "q", "qb", "vdd", "vss"],
    "div456": ["clk", "nsel0", "nsel1", "div", "div_b", "vdd", "vss"],
    "dcc": ["clk_in", "out", "vbn", "vbp", "vdd", "vss"],
}

# nets that keep their port's name unless a deck says otherwise
SHARED = {"vbn": "vbn", "vbp": "vbp", "vbt": "vbt", "vdd": "vdd", "vss": "0"}


def instance(block, name, nets=None, prefix=""):
    """One subcircuit instance, nets given by port name, shared nets by default.

    A prefix is put in front of every shared net, so that two copies of a
    setup in one deck stay apart.
    """
    nets = dict(nets or {})
    ports = PORTS[block]
    unknown = set(nets) - set(ports)
    if unknown:
        raise MeasureError(f"{block} has no port {', '.join(sorted(unknown))}")
    wired = []
    for port in ports:
        if port in nets:
            wired.append(nets[port])
        elif port in SHARED:
            net = SHARED[port]
            wired.append(net if net == "0" else prefix + net)
        else:
            raise MeasureError(f"{block} port {port} is not wired")
    return f"x{name} {' '.join(wired)} {block}"


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


def code_bits(value, width):
    if not 0 <= value < 1 << width:
        raise MeasureError(f"code {value} does not fit {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def bit_pwl(vdd, schedule, index, width, stop, edge):
    """PWL text of one code bit over a schedule of (time, code) pairs, each change an edge long."""
    points = [(0.0, code_bits(schedule[0][1], width)[index] * vdd)]
    for time, code in schedule[1:]:
        level = code_bits(code, width)[index] * vdd
        points += [(time, points[-1][1]), (time + edge, level)]
    points.append((stop, points[-1][1]))
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def code_sources(vdd, prefix, value, width):
    """Constant digital inputs as supply-level sources, LSB first."""
    return [f"v{prefix}{index} {prefix}{index} 0 {bit * vdd}"
            for index, bit in enumerate(code_bits(value, width))]


def dac(output, prefix=""):
    """The DAC, its coarse part and two tracking parts, on the lines of dac_lines, current into output."""
    lines = dac_line_names(prefix)
    coarse = {**{f"c{index}": net for index, net in enumerate(lines["coarse"])},
              **{f"cb{index}": net for index, net in enumerate(lines["coarse_b"])}}
    inner = {"iout": output, "dump": f"{prefix}dac_dump", "vbf": f"{prefix}dac_vbf"}
    parts = [instance("dac", f"{prefix}dac", {**coarse, **inner}, prefix)]
    for part in range(TRACK_CELLS // TRACK_PART):
        cells = range(part * TRACK_PART, (part + 1) * TRACK_PART)
        track = {**{f"t{index}": lines["track"][cell] for index, cell in enumerate(cells)},
                 **{f"tb{index}": lines["track_b"][cell] for index, cell in enumerate(cells)}}
        parts.append(instance("dactrack", f"{prefix}track{part}", {**track, **inner}, prefix))
    return parts


def dac_line_names(prefix=""):
    return {"coarse": bus(f"{prefix}dacc", COARSE_BITS), "coarse_b": bus(f"{prefix}daccb", COARSE_BITS),
            "track": bus(f"{prefix}dact", TRACK_CELLS), "track_b": bus(f"{prefix}dactb", TRACK_CELLS)}


def line_levels(state):
    """Logic level of every DAC line at a state (coarse, track), by line group."""
    coarse, track = state
    if not 0 <= coarse <= COARSE_TOP or not 0 <= track <= TRACK_CELLS:
        raise MeasureError(f"DAC state ({coarse}, {track}) is out of range")
    bits = code_bits(coarse, COARSE_BITS)
    cells = [int(cell < track) for cell in range(TRACK_CELLS)]
    return {"coarse": bits, "coarse_b": [1 - bit for bit in bits],
            "track": cells, "track_b": [1 - cell for cell in cells]}


def dac_lines(vdd, schedule, stop, edge, prefix=""):
    """Sources of the 140 DAC lines over a schedule of (time, (coarse, track)), each change an edge long.

    A line that never changes is a constant source.
    """
    names = dac_line_names(prefix)
    levels = [line_levels(state) for _, state in schedule]
    sources = []
    for group, nets in names.items():
        for index, net in enumerate(nets):
            values = [level[group][index] * vdd for level in levels]
            if len(set(values)) == 1:
                sources.append(f"v{net} {net} 0 {values[0]:.4g}")
                continue
            points = [(0.0, values[0])]
            for (time, _), value in zip(schedule[1:], values[1:]):
                if value != points[-1][1]:
                    points += [(time, points[-1][1]), (time + edge, value)]
            points.append((stop, points[-1][1]))
            text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
            sources.append(f"v{net} {net} 0 pwl({text})")
    return sources


def held_dac(vdd, code, output, prefix=""):
    """The DAC itself held at an 11-bit code split as the logic loads it."""
    state = tuple(int(value) for value in load_split(code))
    return [*dac_lines(vdd, [(0.0, state)], 1.0, 1e-12, prefix), *dac(output, prefix)]


def bias(prefix=""):
    return instance("bias", f"{prefix}bias", prefix=prefix)
