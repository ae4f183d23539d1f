from .blocks import BAND_BITS, GAIN_BITS, bus, code_sources, instance


def muted_front(vdd, prefix="", amp_in=None, amp_out=None):
    """A muted mixer and the amplifier, which set the v2i's input common mode and source."""
    inp, inn = amp_in or (f"{prefix}mixp", f"{prefix}mixn")
    outp, outn = amp_out or (f"{prefix}ampp", f"{prefix}ampn")
    return [
        f"v{prefix}still_refo {prefix}still_refo 0 0",
        f"v{prefix}still_refo_b {prefix}still_refo_b 0 {vdd}",
        f"v{prefix}still_div {prefix}still_div 0 0",
        f"v{prefix}still_div_b {prefix}still_div_b 0 {vdd}",
        f"v{prefix}still_mute {prefix}still_mute 0 {vdd}",
        instance("mixer", f"{prefix}mixer", {
            "refo": f"{prefix}still_refo", "refo_b": f"{prefix}still_refo_b",
            "div": f"{prefix}still_div", "div_b": f"{prefix}still_div_b",
            "mute": f"{prefix}still_mute", "trim_p": "0", "trim_m": "0",
            "mixp": f"{prefix}mixp", "mixn": f"{prefix}mixn"}, prefix),
        instance("amp", f"{prefix}amp", {"inp": inp, "inn": inn, "outp": outp, "outn": outn},
                 prefix),
    ]


def v2i_at_code(vdd, gain, output, prefix=""):
    """The v2i at a fixed gain code with both inputs on the amplifier outputs."""
    gains = bus(f"{prefix}gain", GAIN_BITS)
    return [
        *code_sources(vdd, f"{prefix}gain", gain, GAIN_BITS),
        instance("v2i", f"{prefix}v2i", {
            "inp": f"{prefix}ampp", "inn": f"{prefix}ampn",
            **{f"g{index}": net for index, net in enumerate(gains)}, "iout": output}, prefix),
    ]


def ring_loads(prefix=""):
    """Output buffer and the first divide-by-2, with the gates behind them as capacitors.

    The ring sees its loads through the output buffer's input stage. Behind the
    buffer, the second divide-by-2 and the corrector load only the buffer's and
    the first divider's outputs, so they stand here as their clock-input gate
    capacitance: with them drawn in full (and the 500 fF spine behind the
    corrector) the fitted frequencies moved by at most 33 ppm and a band's run
    took 1.1 to 1.25 times as long (bands 0, 3, 8 and 15 at tt; Design failures,
    "Sign-off over an hour: where the CPU time goes").
    The divide-by-4/5/6 is left off for the same reason.
    """
    return [
        instance("outbuf", f"{prefix}outbuf", {
            "p1": f"{prefix}p1", "p2": f"{prefix}p2", "p3": f"{prefix}p3",
            "clk_dcc": f"{prefix}clk_dcc", "clk_div": f"{prefix}clk_div"}, prefix),
        instance("div2", f"{prefix}div2a", {"clk": f"{prefix}clk_div", "q": f"{prefix}half",
                                            "qb": f"{prefix}half_b"}, prefix),
        "* second divide-by-2's clock input: four 1 um by 0.15 um gates",
        f"c{prefix}half {prefix}half 0 6f",
        "* corrector's input: its first stage's three gates",
        f"c{prefix}clk_dcc {prefix}clk_dcc 0 5f",
    ]


def control_input(vdd, band=3):
    """The ring as a DC load on ctl, with p1 held at mid-rail.

    The balanced ring is a hard operating point, and without the hold every
    step of a sweep falls back to source stepping.
    """
    return [
        *code_sources(vdd, "band", band, BAND_BITS),
        instance("ring", "ring", {"ctl": "ctl", **{f"band{index}": f"band{index}" for index in range(BAND_BITS)},
                                  "p1": "p1", "p2": "p2", "p3": "p3"}),
        f"vhold p1 0 {vdd / 2}",
    ]
