"""The analog top with a behavioural oscillator and dividers, for the settling run.

The specification lets two runs stand in for the whole transistor loop where
that takes over 30 minutes a corner: a settling run with the oscillator and
dividers behavioural, fitted to their benches at that corner, and ten
reference cycles on transistors alone. This module writes the first one's top.
It is circuits/mixlock.spice with the ring, output buffer, dividers and
corrector taken out and these put in their place:

* the ring's control node held at its voltage in the transistor top, through a
  1 ohm sense resistor, so that the DAC and the v2i deliver their own currents;
* the ring's frequency against that current, the quadratic through the fitted
  band's three DAC points, each at its DAC current plus the v2i's output at
  gain 16 with no input, as in the ring's fit bench;
* the ring's control pole as a first-order lag;
* the excess phase, in oscillator cycles, as the integral of the frequency's
  departure from N times the reference;
* the divided clock and its complement as tanh-edged square waves of the
  phase, with 10-90 % edges of about 70 ps.
"""

import math

import numpy as np

from measure import MeasureError

from .deck import FREF, TOP_NETLIST

REPLACED = ("xring", "xoutbuf", "xdiv2a", "xdiv2b", "xdiv456", "xdcc")
REPLACED_WIRES = ("cw_clk_div", "cw_clk_dcc", "cw_cnt_clk")
SUBCKT = "mixlock_settling"
EDGE_SHARPNESS = 100
SENSE_OHM = 1.0
EXCESS_FARAD = 1e-12


def control_current_ua(fit, codes):
    """Current into the control node (uA) at DAC codes split as on a load, with the v2i at gain 16
    and no input, as in the ring's fit bench."""
    codes = np.asarray(codes, dtype=np.int64)
    return (np.asarray(fit.held_current(codes), dtype=float) + fit.v2i.offset_a[16]) * 1e6


def frequency_poly(fit, band):
    """Ring frequency (GHz) against the current into the control node (uA), highest power first."""
    rows = np.asarray(fit.ring.f_hz, dtype=float)
    if not 0 <= band < rows.shape[0]:
        raise MeasureError(f"the fit has no band {band}")
    current = control_current_ua(fit, fit.ring.dac_code)
    frequency = rows[band] / 1e9
    if current.size < 2 or np.any(np.diff(current) <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"band {band}: the fitted frequency does not rise with the DAC current")
    return np.polyfit(current, frequency, min(2, current.size - 1))


def polynomial(coefficients, variable):
    terms = []
    for power, value in enumerate(reversed(list(coefficients))):
        factor = "*".join([variable] * power)
        terms.append(f"({value:.12g})" + (f"*{factor}" if factor else ""))
    return " + ".join(terms)


def settling_top(fit, band, ndiv, vdd, ctl_v):
    """Subcircuit lines of the settling run's top, with the ports of the analog top."""
    lines = TOP_NETLIST.read_text().splitlines()
    kept, removed, inside = [], set(), False
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == "mixlock":
            inside = True
            line = line.replace(".subckt mixlock", f".subckt {SUBCKT}", 1)
        elif fields and fields[0].lower() == ".ends":
            if not inside:
                raise MeasureError(f"{TOP_NETLIST.name}: .ends before .subckt mixlock")
            kept += behavioural_lines(fit, band, ndiv, vdd, ctl_v)
            kept.append(f".ends {SUBCKT}")
            inside = False
            continue
        if fields and fields[0] in REPLACED + REPLACED_WIRES:
            removed.add(fields[0])
            continue
        kept.append(line)
    missing = set(REPLACED + REPLACED_WIRES) - removed
    if missing:
        raise MeasureError(f"{TOP_NETLIST.name}: no {', '.join(sorted(missing))} to replace")
    return kept


def behavioural_lines(fit, band, ndiv, vdd, ctl_v):
    tau = 1 / (2 * math.pi * fit.ring.pole_hz)
    f0 = ndiv * FREF
    current_ua = f"((v(ctl) - v(ctl_held)) * {1e6 / SENSE_OHM:.6g})"
    phase = f"6.283185307179586 * ({FREF:.10g} * time + v(excess) / {ndiv})"
    return [
        "* behavioural oscillator and dividers of the settling run",
        "* the control node held at its voltage in the transistor top",
        f"rsense ctl ctl_held {SENSE_OHM}",
        f"vctl_held ctl_held vss {ctl_v:.6g}",
        "* frequency (GHz) against control current, band "
        f"{band} of the fit, and the control pole",
        f"bfreq fset vss v = {polynomial(frequency_poly(fit, band), current_ua)}",
        "rpole fset fring 1k",
        f"cpole fring vss {tau / 1e3:.6g}",
        "* excess phase in oscillator cycles against N times the reference, from the first time step",
        f"bexcess vss excess i = (time > 0 ? {EXCESS_FARAD:.3g} * (v(fring) * 1e9 - {f0:.10g}) : 0)",
        f"cexcess excess vss {EXCESS_FARAD:.3g}",
        "rexcess excess vss 1e15",
        "* divided clock, rising where the phase passes a whole divided cycle",
        f"bdiv div vss v = {vdd / 2:.6g} * (1 + tanh({EDGE_SHARPNESS} * sin({phase})))",
        f"bdiv_b div_b vss v = {vdd:.6g} - v(div)",
        "* the counter clock and output are not driven in this run",
        "rcnt_clk cnt_clk vss 1meg",
        "rclk_out clk_out vss 1meg",
    ]
