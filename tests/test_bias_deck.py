import subprocess
from pathlib import Path

import pytest

from measure import MeasureError, check_log, parse_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "bias.sp"
GAIN = 1.21
BASE = 300e-6


def deck_lines(first, stop):
    """The deck's lines from the one starting with `first` up to the one starting with `stop`."""
    lines = DECK.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(first))
    end = next(number for number, line in enumerate(lines) if line.startswith(stop))
    return lines[start:end]


def control_block():
    text = DECK.read_text()
    start = text.index("\n.control") + 1
    end = text.index("\n.endc") + len("\n.endc")
    return text[start:end]


def ring_current(bumps, first=BASE):
    """PWL source of the ring current: BASE, with (start_us, stop_us, offset) plateaus."""
    changes = {}
    for start, stop, offset in bumps:
        changes.setdefault(stop, BASE)
        changes[start] = BASE + offset
    points = [(0.0, first), (0.01, BASE)]
    level = BASE
    for time in sorted(changes):
        points += [(time, level), (time + 0.005, changes[time])]
        level = changes[time]
    pwl = " ".join(f"{time:.6g}u {value:.9g}" for time, value in points)
    return f"ir 0 dr pwl({pwl})"


def stand_in(ring, dac=True):
    lines = [".param vdd=1.8", *deck_lines(".param tramp", "vblock"),
             "vblock vdd vddb 0", "rblock vddb 0 18k",
             "emid mid 0 vdd 0 0.5",
             "vn mid dn 0", "rn dn 0 90k",
             "vp dp mid 0", "rp vdd dp 90k",
             "vt dt mid 0", "rt vdd dt 90k",
             "vr dr 0 0", ring]
    if dac:
        lines += ["vd dd 0 0", "id 0 dd dc 100u"]
    return lines


def run(tmp_path, lines):
    deck = tmp_path / "bias.sp"
    deck.write_text("\n".join(["bias measurement on ideal currents", *lines,
                               control_block(), ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, check=False)
    return done.returncode, done.stdout


def dip_and_cycle(first_worst, second_worst):
    # before band search, at its start, two bumps inside the counts and one after them
    dip = [(10.04, 11.3, 5e-6), (11.3, 11.42, -0.5e-6),
           (15.0, 15.2, first_worst), (18.0, 18.2, second_worst), (21.7, 21.9, 3e-6)]
    cycle = [(32.04, 33.3, -5e-6), (33.3, 33.42, 0.3e-6),
             (37.0, 37.2, 0.2e-6), (40.0, 40.2, -0.6e-6), (43.7, 43.9, -3e-6)]
    return ring_current(dip + cycle)


def test_restart_read_at_band_search_start(tmp_path):
    code, log = run(tmp_path, stand_in(dip_and_cycle(0.7e-6, -0.4e-6)))
    assert code == 0
    check_log(log)
    figures = parse_figures(log)
    assert figures["restart_dip_ua"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["restart_cycle_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["restart_dip_mhz"] == pytest.approx(0.5 * GAIN, rel=1e-3)
    assert figures["restart_cycle_mhz"] == pytest.approx(0.3 * GAIN, rel=1e-3)
    assert figures["restart_dip_worst_mhz"] == pytest.approx(0.7 * GAIN, rel=1e-3)
    assert figures["restart_cycle_worst_mhz"] == pytest.approx(0.6 * GAIN, rel=1e-3)
    assert figures["i_ring_ua"] == pytest.approx(400, rel=1e-3)


def test_worst_in_the_other_order(tmp_path):
    code, log = run(tmp_path, stand_in(dip_and_cycle(-0.4e-6, 0.7e-6)))
    assert code == 0
    figures = parse_figures(log)
    assert figures["restart_dip_worst_mhz"] == pytest.approx(0.7 * GAIN, rel=1e-3)
    assert figures["restart_dip_mhz"] == pytest.approx(0.5 * GAIN, rel=1e-3)


def test_unit_currents_and_supply(tmp_path):
    code, log = run(tmp_path, stand_in(ring_current([])))
    assert code == 0
    figures = parse_figures(log)
    assert figures["i_unit_n_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["i_unit_p_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["i_unit_t_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["i_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["i_ring_base_ua"] == pytest.approx(300, rel=1e-3)
    assert figures["restart_dip_mhz"] == pytest.approx(0, abs=1e-3)
    assert figures["start_ok"] == 1


def test_operating_point_away_from_the_level_before_the_dip_fails(tmp_path):
    code, log = run(tmp_path, stand_in(ring_current([], first=330e-6)))
    assert code != 0
    with pytest.raises(MeasureError):
        check_log(log)
    assert "restart_dip_mhz" not in parse_figures(log)


def test_ring_without_current_fails(tmp_path):
    code, log = run(tmp_path, stand_in("ir 0 dr dc 0"))
    assert code != 0
    with pytest.raises(MeasureError):
        check_log(log)


def test_missing_dac_current_fails(tmp_path):
    code, log = run(tmp_path, stand_in(ring_current([]), dac=False))
    assert code != 0
    with pytest.raises(MeasureError):
        check_log(log)
    assert "restart_cycle_mhz" not in parse_figures(log)
