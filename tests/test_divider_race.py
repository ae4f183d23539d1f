import subprocess
from pathlib import Path

import pytest

from measure import MeasureError, check_log, parse_figures

ROOT = Path(__file__).resolve().parents[1]
DIV456 = ROOT / "benches" / "blocks" / "div456.sp"
DIV2 = ROOT / "benches" / "blocks" / "div2.sp"
EDGE = 20e-12


def race_section(deck, first, last):
    text = deck.read_text()
    start = text.index("\n.control") + 1
    begin = text.index(first, start)
    end = text.index(last, begin)
    head = text[start:text.index("\n", text.index("set num_threads", start)) + 1]
    return head + "let vh = vsup / 2\n" + text[begin:end] + ".endc"


def pulse(node, start_ps, period, low="0", high="{vdd}"):
    """A square wave whose edge starts start_ps after the period's beginning, 20 ps ramps."""
    return (f"v{node.replace('.', '_')} {node} 0 pulse({low} {high} {{{start_ps}e-12}} 20p 20p "
            f"{{{period} / 2 - 20p}} {{{period}}})")


def run(tmp_path, deck, first, last, lines):
    path = tmp_path / "race.sp"
    path.write_text("\n".join(["race margin on ideal waveforms", ".param vdd=1.8", *lines,
                               race_section(deck, first, last), ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, check=False)
    return done.returncode, done.stdout


def div456_waveforms(ck=100, ckb=50, d0=200, d1=150, d2=300, n2=40, feedback=120, ratio=None, skip=()):
    """Counter clock edges 200 ps into each 2 ns period; the 20 ps ramps put a departure 2 ps
    and a clock's or n2's settling 18 ps after its ramp starts."""
    period = "(1 / fclk)"
    ratio = ratio or "(4 + sel0 + 2 * sel1)"
    sources = {
        "half": pulse("half", 40, "(0.5 / fclk)"),
        "quarter_b": pulse("quarter_b", 40 + feedback, period),
        "xdiv2.n2": pulse("xdiv2.n2", 40 + n2, period, low="{vdd}", high="0"),
        "cnt_clk": pulse("cnt_clk", 190, period),
        "xdut.ck": pulse("xdut.ck", 190 + ck, period),
        "xdut.ckb": pulse("xdut.ckb", 190 + ckb, period, low="{vdd}", high="0"),
        "xdut.d0": pulse("xdut.d0", 190 + d0, f"(2 * {period})"),
        "xdut.d1": pulse("xdut.d1", 190 + d1, f"(2 * {period})"),
        "xdut.d2": pulse("xdut.d2", 190 + d2, f"(2 * {period})"),
        "div": pulse("div", 600, f"({ratio} * {period})"),
    }
    lines = [".param fclk=500e6 sel0=0 sel1=0", ".csparam vsup = {vdd}", ".csparam fring_top = 2e9"]
    lines += [source for node, source in sources.items() if node not in skip]
    return lines


def run_div456(tmp_path, **settings):
    return run(tmp_path, DIV456, "* race margin at the top", "* ratio and duty for each select code",
               div456_waveforms(**settings))


def test_known_margins(tmp_path):
    # d1 leaves its rail at 152 ps, ck is settled at 118 ps and ckb at 68 ps; quarter_b leaves at 122 ps after n2 settles at 58 ps
    code, log = run_div456(tmp_path)
    assert code == 0
    check_log(log)
    figures = parse_figures(log)
    assert figures["race_div456_ps"] == pytest.approx(34, abs=0.5)
    assert figures["race_div2_ps"] == pytest.approx(64, abs=0.5)
    assert figures["race_margin_ps"] == pytest.approx(34, abs=0.5)


def test_rising_input_is_timed_from_ckb(tmp_path):
    # ckb settles at 148 ps, 4 ps before d1 rises; against ck the rise would read 34 ps
    code, log = run_div456(tmp_path, ckb=130)
    assert code == 0
    figures = parse_figures(log)
    assert figures["race_div456_ps"] == pytest.approx(4, abs=0.5)


def test_divide_by_2_worse_than_flip_flops(tmp_path):
    code, log = run_div456(tmp_path, feedback=66)
    assert code == 0
    figures = parse_figures(log)
    assert figures["race_div2_ps"] == pytest.approx(10, abs=0.5)
    assert figures["race_div456_ps"] == pytest.approx(34, abs=0.5)
    assert figures["race_margin_ps"] == pytest.approx(10, abs=0.5)


def test_input_changing_before_the_clock_settles_is_negative(tmp_path):
    # d2 leaves at 52 ps, 66 ps before ck is settled
    code, log = run_div456(tmp_path, d2=50)
    assert code == 0
    figures = parse_figures(log)
    assert figures["race_div456_ps"] == pytest.approx(-66, abs=0.5)
    assert figures["race_margin_ps"] == pytest.approx(-66, abs=0.5)


def test_wrong_count_at_the_top_fails_the_margin(tmp_path):
    code, log = run_div456(tmp_path, ratio="(5 + sel0 + 2 * sel1)")
    assert code == 0
    figures = parse_figures(log)
    assert figures["race_div456_ps"] == pytest.approx(34, abs=0.5)
    assert figures["race_margin_ps"] == -1000


def test_missing_input_fails(tmp_path):
    code, log = run_div456(tmp_path, skip=("xdut.d2",))
    with pytest.raises(MeasureError):
        check_log(log)


def test_no_input_change_fails(tmp_path):
    held = ["vheld0 xdut.d0 0 0", "vheld1 xdut.d1 0 0", "vheld2 xdut.d2 0 {vdd}"]
    code, log = run(tmp_path, DIV456, "* race margin at the top", "* ratio and duty for each select code",
                    div456_waveforms(skip=("xdut.d0", "xdut.d1", "xdut.d2")) + held)
    assert code != 0
    with pytest.raises(MeasureError):
        check_log(log)


def div2_waveforms(n2=(40, 40), feedback=(120, 120), skip=()):
    """Input clock edges 40 ps into each period of fin, the second stage's clock q1 at half that rate."""
    sources = {
        "clk": pulse("clk", 40, "(1 / fin)"),
        "q1": pulse("q1", 60, "(2 / fin)"),
        "xd1.n2": pulse("xd1.n2", 40 + n2[0], "(1 / fin)", low="{vdd}", high="0"),
        "qb1": pulse("qb1", 40 + feedback[0], "(2 / fin)"),
        "xd2.n2": pulse("xd2.n2", 60 + n2[1], "(2 / fin)", low="{vdd}", high="0"),
        "qb2": pulse("qb2", 60 + feedback[1], "(4 / fin)"),
    }
    lines = [".param fin=1e9", ".csparam vsup = {vdd}", ".csparam fring_top = 1e9"]
    lines += [source for node, source in sources.items() if node not in skip]
    return lines


def run_div2(tmp_path, **settings):
    return run(tmp_path, DIV2, "* race margin of each stage", "* supply current of the pair",
               div2_waveforms(**settings))


def test_divide_by_2_known_margin(tmp_path):
    # qb1 leaves at 122 ps, n2 settles at 58 ps, 64 ps apart; the second stage 100 ps apart
    code, log = run_div2(tmp_path, feedback=(120, 156))
    assert code == 0
    check_log(log)
    assert parse_figures(log)["race_margin_ps"] == pytest.approx(64, abs=0.5)


def test_divide_by_2_worse_stage_in_both_orders(tmp_path):
    _, log = run_div2(tmp_path, feedback=(120, 86))
    assert parse_figures(log)["race_margin_ps"] == pytest.approx(30, abs=0.5)
    _, log = run_div2(tmp_path, feedback=(86, 120))
    assert parse_figures(log)["race_margin_ps"] == pytest.approx(30, abs=0.5)


def test_divide_by_2_node_that_never_settles_is_negative(tmp_path):
    # n2 falls only to 0.3 V, so its settling is never seen and the margin must not pass
    lines = div2_waveforms(skip=("xd1.n2",))
    lines.append("vn2 xd1.n2 0 pulse({vdd} 0.3 {80e-12} 20p 20p {0.5 / fin - 20p} {1 / fin})")
    code, log = run(tmp_path, DIV2, "* race margin of each stage", "* supply current of the pair", lines)
    figures = parse_figures(log)
    assert figures["race_margin_ps"] < 0


def test_divide_by_2_missing_node_fails(tmp_path):
    code, log = run_div2(tmp_path, skip=("qb2",))
    with pytest.raises(MeasureError):
        check_log(log)
