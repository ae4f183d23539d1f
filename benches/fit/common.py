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


def held_v2i(output, prefix=""):
    """The v2i's output at gain 16 and equal inputs, as kit-device mirrors from the bias.

    Each tail feeds a copy of the v2i's pmos load, one mirrored straight to
    the output and one through the nmos row, so the output keeps the v2i's
    own devices at the v2i's own currents. Its current then follows the
    control voltage as the v2i's does, within 0.03 uA from 0.3 to 1.1 V at
    tt, slow and fast, which matters because ctl moves with band and code.
    """
    unit = "w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    load = "w=0.5 l=2 m=42 ad=0.145 as=0.145 pd=1.58 ps=1.58"
    off_load = "w=0.5 l=2 m=28 ad=0.145 as=0.145 pd=1.58 ps=1.58"
    off_switch_p = "w=4 l=0.15 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    off_switch_n = "w=2 l=0.15 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
    vbn, vdd, held = f"{prefix}vbn", f"{prefix}vdd", f"{prefix}held"

    # the v2i's tails, 40 uA each from a stack of three bias units
    tails = []
    for side in "ab":
        top = f"{held}_{side}"
        tails += [f"x{held}_t{side}1 {top} {vbn} {top}1 0 {nfet} {unit}",
                  f"x{held}_t{side}2 {top}1 {vbn} {top}2 0 {nfet} {unit}",
                  f"x{held}_t{side}3 {top}2 {vbn} 0 0 {nfet} {unit}"]

    return [
        *tails,
        # the v2i's loads, its pmos mirror and its output rows at gain 16
        f"x{held}_pa {held}_a {held}_a {vdd} {vdd} {pfet} {load}",
        f"x{held}_pb {held}_b {held}_b {vdd} {vdd} {pfet} {load}",
        f"x{held}_pm {held}_n {held}_b {vdd} {vdd} {pfet} {load}",
        f"x{held}_nd {held}_n {held}_n 0 0 {nfet} {load}",
        f"x{held}_po {output} {held}_a {vdd} {vdd} {pfet} {load}",
        f"x{held}_no {output} {held}_n 0 0 {nfet} {load}",
        # the switched rows at gain 16, off at their sources, for their capacitance on the output
        f"x{held}_pos {output} {held}_a {held}_ps {vdd} {pfet} {off_load}",
        f"x{held}_ps {held}_ps {vdd} {vdd} {vdd} sky130_fd_pr__pfet_01v8 {off_switch_p}",
        f"x{held}_nos {output} {held}_n {held}_ns 0 {nfet} {off_load}",
        f"x{held}_ns {held}_ns 0 0 0 {nfet} {off_switch_n}",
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
