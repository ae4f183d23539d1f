"""The integral DAC's current at a held code, as kit-device mirrors written in a deck.

Decks that hold the code for their whole run need the DAC's current but not
its 217 devices and 140 lines. The mirror copies the DAC's own sources: the
coarse units as one device on vbt, and the tracking cells as one device on a
copy of the tracking reference chain. Every size is read from the DAC's
netlists by instance name, so a resize there reaches every deck.
"""

import re
from functools import cache
from pathlib import Path

from measure import MeasureError
from model.logic import load_split

ROOT = Path(__file__).resolve().parent.parent
COARSE = ROOT / "circuits" / "dac.spice"
TRACKING = ROOT / "circuits" / "dactrack.spice"


def _instances(path):
    """Instance name to (nodes, device, parameters) for every kit device of a netlist."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        device = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        if device is None:
            continue
        at = fields.index(device)
        parameters = {}
        for field in fields[at + 1:]:
            match = re.fullmatch(r"([a-z]+)=([0-9.eE+-]+)", field)
            if not match:
                raise MeasureError(f"{path.name}: cannot read parameter {field!r} of {fields[0]}")
            parameters[match[1]] = match[2]
        found[fields[0]] = (fields[1:at], device, parameters)
    return found


@cache
def geometry():
    """The devices a mirror copies: coarse unit, reference chain and tracking cell."""
    coarse = _instances(COARSE)
    tracking = _instances(TRACKING)
    wanted = {"xsc0": coarse, "xsw0": coarse, "xref": coarse, "xnr": coarse, "xnf": coarse,
              "xpf": coarse, "xst0": tracking, "xtw0": tracking}
    missing = [name for name, table in wanted.items() if name not in table]
    if missing:
        raise MeasureError(f"DAC netlists lack {', '.join(missing)}")
    devices = {name: table[name] for name, table in wanted.items()}
    for name in ("xsc0", "xpf"):
        parameters = devices[name][2]
        if parameters.get("m") != parameters.get("mult"):
            raise MeasureError(f"DAC {name}: m and mult differ")
    return devices


def _line(name, nodes, device, parameters, count=None, matched=True):
    parameters = dict(parameters)
    if count is not None:
        parameters["m"] = str(count)
        if matched:
            parameters["mult"] = str(count)
    text = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{name} {' '.join(nodes)} {device} {text}"


def held_dac_lines(code, output, vbt="vbt", vdd="vdd", vss="0", prefix="hd", switch_gate=None):
    """Kit-device lines that source the DAC's current at code into output.

    The code splits as the logic loads it. A coarse code of c is 2c coarse
    unit devices in parallel, since a unit is the coarse part's bit 0, and a
    tracking code of t is t cells on a copy of the reference chain. With
    switch_gate a node near vss, each source drives output through a copy of
    the DAC's own output switch held on, so that its drain sits where the
    DAC's does: without it the coarse sources read about 0.6 % high at 0.8 V.
    """
    if not 0 <= code <= 2047 or int(code) != code:
        raise MeasureError(f"DAC code {code} outside 0..2047")
    devices = geometry()
    coarse, track = (int(value) for value in load_split(int(code)))
    lines = []

    def drain(name, count):
        if switch_gate is None:
            return output
        node = f"{prefix}{name}"
        _, device, parameters = devices["xsw0" if name == "sc" else "xtw0"]
        lines.append(_line(f"x{prefix}{name}w", [output, switch_gate, node, vdd], device, parameters,
                           int(parameters.get("m", "1")) * count, matched=False))
        return node

    if coarse:
        _, device, parameters = devices["xsc0"]
        units = int(parameters["m"])
        node = drain("sc", coarse)
        lines.append(_line(f"x{prefix}c", [node, vbt, vdd, vdd], device, parameters, units * coarse))

    if track:
        reference, chain = f"{prefix}nr", f"{prefix}vbf"
        names = {"nr": reference, "vbf": chain, "vbt": vbt, "vdd": vdd, "vss": vss}
        for name in ("xref", "xnr", "xnf", "xpf"):
            nodes, device, parameters = devices[name]
            lines.append(_line(f"x{prefix}{name[1:]}", [names[node] for node in nodes], device, parameters))
        _, device, parameters = devices["xst0"]
        node = drain("st", track)
        lines.append(_line(f"x{prefix}t", [node, chain, vdd, vdd], device, parameters, track))
    return lines
