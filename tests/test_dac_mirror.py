import pytest

from benches import dac_mirror
from benches.dac_mirror import held_dac_lines
from measure import MeasureError


def counts(lines):
    found = {}
    for line in lines:
        fields = line.split()
        found[fields[0]] = int(next(field for field in fields if field.startswith("m="))[2:]) \
            if any(field.startswith("m=") for field in fields) else 1
    return found


def test_code_zero_holds_nothing():
    assert held_dac_lines(0, "out") == []


def test_split_as_the_logic_loads():
    # 1040 loads as coarse 32, track 16; a coarse unit is two devices
    found = counts(held_dac_lines(1040, "out"))
    assert found["xhdc"] == 64
    assert found["xhdt"] == 16
    assert found["xhdpf"] == 32


def test_low_code_is_tracking_only():
    found = counts(held_dac_lines(15, "out"))
    assert "xhdc" not in found
    assert found["xhdt"] == 15


def test_top_code():
    found = counts(held_dac_lines(2047, "out"))
    assert (found["xhdc"], found["xhdt"]) == (126, 31)


def test_nodes_and_mult_follow():
    lines = held_dac_lines(1040, "ctl", vbt="bias_t", vdd="vd", vss="gnd", prefix="q")
    coarse = next(line for line in lines if line.startswith("xqc "))
    assert coarse.split()[1:5] == ["ctl", "bias_t", "vd", "vd"]
    assert "mult=64" in coarse
    assert any(line.startswith("xqnr qnr qnr gnd gnd ") for line in lines)


@pytest.mark.parametrize("code", [-1, 2048, 3.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(MeasureError):
        held_dac_lines(code, "out")


def test_garbled_netlist_fails(tmp_path, monkeypatch):
    broken = tmp_path / "dac.spice"
    broken.write_text(dac_mirror.COARSE.read_text().replace("xsc0 sc0 vbt vdd vdd", "xsc9 sc0 vbt vdd vdd"))
    monkeypatch.setattr(dac_mirror, "COARSE", broken)
    dac_mirror.geometry.cache_clear()
    try:
        with pytest.raises(MeasureError):
            held_dac_lines(40, "out")
    finally:
        dac_mirror.geometry.cache_clear()


def test_unreadable_parameter_fails(tmp_path, monkeypatch):
    broken = tmp_path / "dactrack.spice"
    broken.write_text(dac_mirror.TRACKING.read_text().replace("xst0 st0 vbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42",
                                                              "xst0 st0 vbf vdd vdd sky130_fd_pr__pfet_01v8 w={wide}"))
    monkeypatch.setattr(dac_mirror, "TRACKING", broken)
    dac_mirror.geometry.cache_clear()
    try:
        with pytest.raises(MeasureError):
            held_dac_lines(40, "out")
    finally:
        dac_mirror.geometry.cache_clear()


def test_switched_mirror_puts_a_switch_on_each_source():
    lines = held_dac_lines(1040, "ctl", switch_gate="0")
    found = counts(lines)
    assert (found["xhdscw"], found["xhdstw"]) == (64, 16)
    coarse_switch = next(line for line in lines if line.startswith("xhdscw "))
    assert coarse_switch.split()[1:5] == ["ctl", "0", "hdsc", "vdd"]
    assert "mult=" not in coarse_switch
    source = next(line for line in lines if line.startswith("xhdc "))
    assert source.split()[1] == "hdsc"
    # unswitched, the sources drive the output straight
    assert "xhdscw" not in counts(held_dac_lines(1040, "ctl"))
