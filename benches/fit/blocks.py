from measure import MeasureError

DAC_BITS = 11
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
    "dac": [*[f"d{index}" for index in range(DAC_BITS)], "iout", "vbt", "vdd", "vss"],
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


def dac(output):
    """The DAC with its code on the dac bus and its current into output."""
    code = {f"d{index}": net for index, net in enumerate(bus("dac", DAC_BITS))}
    return instance("dac", "dac", {**code, "iout": output})


def bias(prefix=""):
    return instance("bias", f"{prefix}bias", prefix=prefix)
