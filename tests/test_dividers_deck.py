import subprocess
from pathlib import Path

import pytest

from measure import MeasureError, check_log, parse_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dividers.sp"
RATIOS = (16, 20, 24)
LIST_LOW = 0.35
LIST_HIGH = 2.6


def control_block():
    text = DECK.read_text()
    start = text.index("\n.control") + 1
    end = text.index("\n.endc") + len("\n.endc")
    return text[start:end]


def clock(node, ratio, high="{vdd}"):
    return (f"v{node} {node} 0 pulse(0 {high} {{0.3 / fin}} 20p 20p "
            f"{{0.5 * {ratio} / fin - 20p}} {{{ratio} / fin}})")


def stand_in(**faults):
    """Ideal chain outputs, each dividing exactly, with the named nodes replaced."""
    lines = [".param vdd=1.8", ".param fin=1.2e9", ".csparam vsup = {vdd}"]
    for ratio in RATIOS:
        for node, division in ((f"half{ratio}", 2), (f"cnt{ratio}", 4), (f"div{ratio}", ratio)):
            source = faults.get(node, clock(node, division))
            if source:
                lines.append(source)
    return lines


def run(tmp_path, lines):
    deck = tmp_path / "dividers.sp"
    deck.write_text("\n".join(["dividers measurement on ideal chain outputs", *lines,
                               control_block(), ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, check=False)
    return done.returncode, done.stdout


def test_exact_division_passes_the_whole_list(tmp_path):
    code, log = run(tmp_path, stand_in())
    assert code == 0
    check_log(log)
    figures = parse_figures(log)
    for ratio in RATIOS:
        assert figures[f"f_low_{ratio}_ghz"] == LIST_LOW
        assert figures[f"f_high_{ratio}_ghz"] == LIST_HIGH
    assert figures["f_low_ghz"] == LIST_LOW
    assert figures["f_high_ghz"] == LIST_HIGH
    assert figures["fail_points"] == 0


def test_worst_ratio_sets_the_range(tmp_path):
    # N = 20 divides by 16 above 1.7 GHz, the N = 24 counter clock by 5 below 0.6 GHz
    code, log = run(tmp_path, stand_in(
        div20=clock("div20", "(fin > 1.7e9 ? 16 : 20)"),
        cnt24=clock("cnt24", "(fin < 0.6e9 ? 5 : 4)")))
    assert code == 0
    figures = parse_figures(log)
    assert figures["f_high_20_ghz"] == 1.6
    assert figures["f_low_24_ghz"] == 0.62
    assert figures["f_low_16_ghz"] == LIST_LOW
    assert figures["f_high_24_ghz"] == LIST_HIGH
    assert figures["f_low_ghz"] == 0.62
    assert figures["f_high_ghz"] == 1.6
    assert figures["fail_points"] == 5 + 6


def test_worst_ratio_in_the_other_order(tmp_path):
    # N = 16 swings to 80 % above 2 GHz, N = 20 divides by 21 below 0.45 GHz, N = 24 by 25 above 1.5 GHz
    code, log = run(tmp_path, stand_in(
        div16=clock("div16", 16, high="{fin > 2.0e9 ? 0.8 * vdd : vdd}"),
        div20=clock("div20", "(fin < 0.45e9 ? 21 : 20)"),
        div24=clock("div24", "(fin > 1.5e9 ? 25 : 24)")))
    assert code == 0
    figures = parse_figures(log)
    assert figures["f_high_16_ghz"] == 1.93
    assert figures["f_low_20_ghz"] == 0.465
    assert figures["f_high_24_ghz"] == 1.45
    assert figures["f_low_ghz"] == 0.465
    assert figures["f_high_ghz"] == 1.45


def test_failure_at_1g2_fails_both_range_figures(tmp_path):
    # half the counter clock's edges missing at 1.2 GHz alone
    code, log = run(tmp_path, stand_in(
        cnt16=clock("cnt16", "(fin > 1.1e9 ? (fin < 1.3e9 ? 8 : 4) : 4)")))
    assert code == 0
    figures = parse_figures(log)
    assert figures["f_low_16_ghz"] == 99
    assert figures["f_high_16_ghz"] == 0
    assert figures["f_low_ghz"] == 99
    assert figures["f_high_ghz"] == 0
    assert figures["fail_points"] == 1


def test_output_with_one_edge_in_the_window_fails(tmp_path):
    # one rising edge in the window leaves no period to compare
    code, log = run(tmp_path, stand_in(div20=clock("div20", "(fin > 2.0e9 ? 80 : 20)")))
    assert code == 0
    figures = parse_figures(log)
    assert figures["f_high_20_ghz"] == 1.93
    assert figures["f_high_ghz"] == 1.93
    assert figures["fail_points"] == 3


def test_periods_are_read_between_rising_edges(tmp_path):
    # falling edges 16 input periods apart, rising edges 15 and 17 apart
    edge = "20p"
    points = [("0", "0"), ("{0.3 / fin}", "0"), (f"{{0.3 / fin + {edge}}}", "{vdd}"),
              ("{8.3 / fin}", "{vdd}"), (f"{{8.3 / fin + {edge}}}", "0"),
              ("{15.3 / fin}", "0"), (f"{{15.3 / fin + {edge}}}", "{vdd}"),
              ("{24.3 / fin}", "{vdd}"), (f"{{24.3 / fin + {edge}}}", "0"), ("{32.3 / fin}", "0")]
    pwl = " ".join(f"{time} {value}" for time, value in points)
    code, log = run(tmp_path, stand_in(div16=f"vdiv16 div16 0 pwl({pwl}) r={{0.3 / fin}}"))
    assert code == 0
    figures = parse_figures(log)
    assert figures["f_low_16_ghz"] == 99
    assert figures["f_high_16_ghz"] == 0
    assert figures["f_low_20_ghz"] == LIST_LOW
    assert figures["fail_points"] == 22


def test_missing_output_fails(tmp_path):
    code, log = run(tmp_path, stand_in(div24=""))
    with pytest.raises(MeasureError):
        check_log(log)
    figures = parse_figures(log)
    assert figures["f_low_24_ghz"] == 99
    assert figures["f_high_24_ghz"] == 0
    assert figures["fail_points"] == 22
