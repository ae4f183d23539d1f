from types import SimpleNamespace

import numpy as np
import pytest

from benches import closed_loop, deck
from benches.closed_loop import dac_codes, read_run, read_vcd, vcd_parts
from benches.deck import (code_sources, dac_instance, dac_levels, dac_nets, held_guess, line_nets,
                          top_instance)
from measure import MeasureError

CORNER = SimpleNamespace(vdd=1.8)
NETS = [f"q_{net}" for net in dac_nets()]


def levels_of(lines):
    return {line.split()[1]: float(line.split()[3]) for line in lines}


@pytest.mark.parametrize("code, coarse, track", [(1300, 40, 20), (1040, 32, 16), (15, 0, 15),
                                                 (2047, 63, 31), (0, 0, 0), (47, 0, 47)])
def test_lines_follow_the_load_split(code, coarse, track):
    levels = levels_of(code_sources(CORNER, "dac", code))
    assert len(levels) == 140
    assert sum(levels[f"dacc{bit}"] / 1.8 * (1 << bit) for bit in range(6)) == coarse
    assert [levels[f"dact{cell}"] for cell in range(64)] == [1.8] * track + [0.0] * (64 - track)
    for net, value in levels.items():
        if net.startswith(("dacc", "dact")) and not net.startswith(("daccb", "dactb")):
            complement = net[:4] + "b" + net[4:]
            assert levels[complement] == pytest.approx(1.8 - value)


def test_preset_keeps_eleven_bits():
    lines = code_sources(CORNER, "dac", 1300, "pdac")
    assert [line.split()[1] for line in lines] == [f"pdac{bit}" for bit in range(11)]
    assert sum((1 << bit) for bit, line in enumerate(lines) if line.endswith(" 1.8")) == 1300


@pytest.mark.parametrize("code", [-1, 2048])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(MeasureError):
        dac_levels(code)


def test_wrapper_order_top_bit_first():
    nets = line_nets("dac", msb_first=True)
    assert nets[:7] == ["dacc5", "dacc4", "dacc3", "dacc2", "dacc1", "dacc0", "daccb5"]
    assert nets[12] == "dact63" and nets[75] == "dact0" and nets[76] == "dactb63" and nets[-1] == "dactb0"
    assert line_nets("band", msb_first=True) == ["band3", "band2", "band1", "band0"]


def test_dac_beside_the_top():
    coarse, first, second = dac_instance()
    assert coarse.split()[0] == "xdac" and coarse.split()[-1] == "dac"
    assert coarse.split()[13:19] == ["ctl", "dump", "vbf", "vbt", "vdd_dac", "0"]
    assert first.split()[1] == "dact0" and first.split()[33] == "dactb0"
    assert second.split()[1] == "dact32" and second.split()[64] == "dactb63"
    for part in (first, second):
        assert part.split()[-5:] == ["ctl", "dump", "vbf", "vdd_dac", "dactrack"]
    lines = top_instance(CORNER)
    assert "vs_dac vdd vdd_dac 0" in lines
    assert sum(line.startswith(("xdac ", "xtrack0 ", "xtrack1 ")) for line in lines) == 3


def test_held_top_has_no_dac_lines():
    lines = top_instance(CORNER, held_dac=1300)
    assert not any(line.startswith(("xdac ", "xtrack")) for line in lines)
    # each source drives ctl through a copy of the DAC's output switch, held on
    assert any(line.startswith("xhdc hdsc vbt vdd_dac vdd_dac ") and "m=80 " in line for line in lines)
    assert any(line.startswith("xhdscw ctl 0 hdsc vdd_dac ") and "m=80 " in line for line in lines)
    assert any(line.startswith("xhdt hdst hdvbf vdd_dac vdd_dac ") and "m=20 " in line for line in lines)
    assert any(line.startswith("xhdstw ctl 0 hdst vdd_dac ") and " m=20" in line for line in lines)


def test_held_guess_moves_the_reference_chain():
    guess = [".ic v(ctl)=0.8", ".ic v(xdac.nr)=0.61", ".ic v(vbf)=1.02", ".ic v(dump)=0.7",
             ".ic v(xdac.sc3)=1.5", ".ic v(xtrack1.st4)=1.2", ".ic v(vbt)=1.1"]
    assert held_guess(guess) == [".ic v(ctl)=0.8", ".ic v(vbt)=1.1", ".ic v(hdnr)=0.61",
                                 ".ic v(hdvbf)=1.02"]
    with pytest.raises(MeasureError):
        held_guess([".ic v(ctl)=0.8", ".ic v(vbf)=1.02"])


# the code read back from the logic's lines

def vcd(changes, names=NETS, scale="1 fs"):
    """A VCD file as ngspice's eprvcd writes it: changes is a list of (time_fs, {net: bit})."""
    codes = {name: f"s{index}" for index, name in enumerate(names)}
    text = ["$date today $end", "$version ngspice 45 $end", f"$timescale {scale} $end"]
    text += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    text += ["$enddefinitions $end", "$dumpvars"]
    text += [f"0{codes[name]}" for name in names]
    text.append("$end")
    for time, values in changes:
        text.append(f"#{time}")
        text += [f"{value}{codes[name]}" for name, value in values.items() if name in codes]
    return "\n".join(text) + "\n"


def state(code):
    return {f"q_{net}": level for net, level in dac_levels(code).items()}


def test_codes_read_back(tmp_path):
    path = tmp_path / "run_dac.vcd"
    # 1300 from 10 ps, 1301 at 60 ns, a re-centring to coarse 41, track -11 + 32 at 80 ns
    recentred = state(1300)
    recentred.update({"q_dacc0": 1, "q_daccb0": 0})
    recentred.update({f"q_dact{cell}": int(cell < 8) for cell in range(64)})
    recentred.update({f"q_dactb{cell}": int(cell >= 8) for cell in range(64)})
    path.write_text(vcd([(10000, state(1300)), (60041080, state(1301)), (80036000, recentred)]))
    times, states = read_vcd(path, NETS)
    assert times == pytest.approx([0.0, 10e-12, 60.04108e-9, 80.036e-9])
    assert list(dac_codes(times, states)[1:]) == [1300, 1301, 32 * 41 + 8]


def write_parts(folder, changes):
    for number, nets in enumerate(vcd_parts()):
        (folder / f"run_dac{number}.vcd").write_text(
            vcd([(time, {net: values[net] for net in nets}) for time, values in changes], names=nets))


def test_parts_cover_every_line_once():
    parts = vcd_parts()
    assert all(len(part) <= 93 for part in parts)
    assert sum(parts, []) == NETS


def test_codes_on_the_waveform_times(tmp_path, monkeypatch):
    # 700 is coarse 21 and track 28; 701 moves cell 28, whose line and complement sit in different parts
    write_parts(tmp_path, [(10000, state(700)), (50000000, state(701)), (60000000, state(1300))])
    time = np.array([0.0, 20e-9, 49.9e-9, 50.1e-9, 70e-9])
    monkeypatch.setattr(closed_loop, "read_wrdata", lambda *args, **kwargs: {"time": time})
    assert list(read_run(tmp_path, "run")["code"]) == [0, 700, 700, 701, 1300]


def test_missing_part_fails(tmp_path, monkeypatch):
    write_parts(tmp_path, [(10000, state(700))])
    (tmp_path / "run_dac1.vcd").unlink()
    monkeypatch.setattr(closed_loop, "read_wrdata", lambda *args, **kwargs: {"time": np.array([0.0, 1e-9])})
    with pytest.raises(MeasureError, match="no such file"):
        read_run(tmp_path, "run")


def test_track_lines_not_a_thermometer_fail(tmp_path):
    broken = state(1300)
    broken.update({"q_dact3": 0, "q_dactb3": 1})
    (tmp_path / "run_dac.vcd").write_text(vcd([(10000, state(1300)), (20000000, broken)]))
    times, states = read_vcd(tmp_path / "run_dac.vcd", NETS)
    with pytest.raises(MeasureError, match="thermometer.*20.000 ns"):
        dac_codes(times, states)


@pytest.mark.parametrize("net", ["q_dactb5", "q_daccb2"])
def test_complement_not_inverse_fails(tmp_path, net):
    broken = state(1300)
    broken[net] = 1 - broken[net]
    (tmp_path / "run_dac.vcd").write_text(vcd([(10000, state(1300)), (30000000, broken)]))
    times, states = read_vcd(tmp_path / "run_dac.vcd", NETS)
    with pytest.raises(MeasureError, match="inverse.*30.000 ns"):
        dac_codes(times, states)


def test_lines_never_driven_fail(tmp_path):
    (tmp_path / "run_dac.vcd").write_text(vcd([]))
    times, states = read_vcd(tmp_path / "run_dac.vcd", NETS)
    with pytest.raises(MeasureError, match="inverse"):
        dac_codes(times, states)


def test_unknown_value_fails(tmp_path):
    path = tmp_path / "run_dac.vcd"
    text = vcd([(10000, state(1300))])
    at = text.index("#10000\n") + len("#10000\n")
    path.write_text(text[:at] + "x" + text[at + 1:])
    with pytest.raises(MeasureError, match="is x"):
        read_vcd(path, NETS)


def test_missing_net_or_file_fails(tmp_path):
    path = tmp_path / "run_dac.vcd"
    path.write_text(vcd([(10000, state(1300))], names=NETS[:-1]))
    with pytest.raises(MeasureError, match="missing"):
        read_vcd(path, NETS)
    with pytest.raises(MeasureError, match="no such file"):
        read_vcd(tmp_path / "other.vcd", NETS)
    path.write_text("garbled\n")
    with pytest.raises(MeasureError, match="not a VCD"):
        read_vcd(path, NETS)


def test_timescale_is_read(tmp_path):
    path = tmp_path / "run_dac.vcd"
    path.write_text(vcd([(25, state(900))], scale="1 ns"))
    times, _ = read_vcd(path, NETS)
    assert times[-1] == pytest.approx(25e-9)


def test_wrapper_vectors_match_the_deck():
    widths = deck.cosim_widths()
    assert widths["response"] == 4 + 140 + 5 + 2 + 1 + 2 + 1 + 1
    assert widths["stimulus"] == 3 + 4 + 11 + 5 + 2


def wrapper_widths(tmp_path, monkeypatch, ports):
    path = tmp_path / "mixlock_cosim.sv"
    path.write_text("module mixlock_cosim (\n" + ",\n".join(ports) + "\n);\nendmodule\n")
    monkeypatch.setattr(deck, "COSIM_SOURCE", path)
    deck.cosim_widths.cache_clear()
    try:
        return deck.cosim_widths()
    finally:
        deck.cosim_widths.cache_clear()


def test_wrapper_ports_split_in_parts(tmp_path, monkeypatch):
    ports = ["    input  logic [24:0] stimulus", "    output logic [25:0] response_1",
             "    output logic [29:0] response_0", "    output logic [3:0] other"]
    assert wrapper_widths(tmp_path, monkeypatch, ports) == {"stimulus": 25, "response": 56}


@pytest.mark.parametrize("ports", [["    input  logic [24:0] stimulus", "    output logic [31:0] response"],
                                   ["    input  logic [24:0] stimulus", "    output logic [155:0] response"],
                                   ["    input  logic [24:0] stimulus"]])
def test_wrapper_port_too_wide_or_missing_fails(tmp_path, monkeypatch, ports):
    with pytest.raises(MeasureError):
        wrapper_widths(tmp_path, monkeypatch, ports)
