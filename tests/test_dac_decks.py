import re
from pathlib import Path

import pytest

from benches.deck import subckt_ports

ROOT = Path(__file__).resolve().parents[1]
DAC_PORTS = subckt_ports(ROOT / "circuits" / "dac.spice", "dac")
TRACK_PORTS = subckt_ports(ROOT / "circuits" / "dactrack.spice", "dactrack")


def instances(deck):
    """Each DAC instance of a deck as {port: net}."""
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / deck).read_text())
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("xdac", "xtrack0", "xtrack1"):
            ports = DAC_PORTS if fields[-1] == "dac" else TRACK_PORTS
            assert len(fields) == len(ports) + 2, f"{deck}: {fields[0]} has {len(fields) - 2} nodes"
            found[fields[0]] = dict(zip(ports, fields[1:-1]))
    assert sorted(found) == ["xdac", "xtrack0", "xtrack1"], deck
    return found


def decoded(deck, levels):
    """The code a deck's tied lines stand for, with the nets' levels given as 0 or 1."""
    found = instances(deck)
    coarse_part = {port: levels[net] for port, net in found["xdac"].items() if net in levels}
    coarse = sum(coarse_part[f"c{bit}"] << bit for bit in range(6))
    assert all(coarse_part[f"cb{bit}"] == 1 - coarse_part[f"c{bit}"] for bit in range(6))
    cells = []
    for name in ("xtrack0", "xtrack1"):
        part = {port: levels[net] for port, net in found[name].items() if net in levels}
        assert all(part[f"tb{cell}"] == 1 - part[f"t{cell}"] for cell in range(32))
        cells += [part[f"t{cell}"] for cell in range(32)]
    track = sum(cells)
    assert cells == [1] * track + [0] * (64 - track), f"{deck}: tracking lines not a thermometer code"
    for name, part in found.items():
        assert part["dump"] == "dump" and part["vbf"] == "vbf", f"{deck}: {name} off the shared lines"
    return 32 * coarse + track


@pytest.mark.parametrize("deck, code", [("ring_drift.sp", 1024), ("blocks/bias.sp", 1024),
                                        ("ring_settle.sp", 800)])
def test_held_decks_stand_for_their_code(deck, code):
    assert decoded(deck, {"dhi": 1, "dlo": 0}) == code


@pytest.mark.parametrize("high, code", [(1, 2047), (0, 0)])
def test_ring_deck_at_both_ends(high, code):
    assert decoded("ring.sp", {"dhi": 1, "dlo": 0, "don": high, "doff": 1 - high}) == code


def test_temperature_deck_splits_as_the_logic():
    found = instances("temperature.sp")
    text = (ROOT / "benches" / "temperature.sp").read_text()
    assert ".param dcoarse={min(max(floor((daccode - 16) / 32), 0), 63)}" in text
    assert ".param dtrack={daccode - 32 * dcoarse}" in text
    assert [found["xdac"][f"c{bit}"] for bit in range(6)] == [f"c{bit}" for bit in range(6)]
    assert found["xtrack1"]["t0"] == "t32" and found["xtrack1"]["tb31"] == "tb63"
    for cell in (0, 17, 63):
        assert f"vt{cell} t{cell} 0 {{vdd * (dtrack > {cell})}}" in text
        assert f"vtb{cell} tb{cell} 0 {{vdd * (dtrack <= {cell})}}" in text
