from pathlib import Path

import pytest

from benches import flow as flow_bench
from benches.flow_reports import ReportError, cell_usage, power, route_violations, sta_figures, worst

FIXTURES = Path(__file__).parent / "fixtures" / "flow"
CASES = Path(__file__).parent / "cases" / "flow"


def text(folder, name):
    return (folder / name).read_text()


# detailed routing

def test_route_clean_run_reads_zero():
    assert route_violations(text(FIXTURES, "route_log.txt"), "") == 0


def test_route_violations_are_counted_in_the_report():
    report = text(FIXTURES, "route_drc_three.rpt")
    assert route_violations(text(CASES, "route_three.txt"), report) == 3


def test_route_count_must_agree_with_the_report():
    report = text(FIXTURES, "route_drc_three.rpt")
    with pytest.raises(ReportError, match="lists 3"):
        route_violations(text(FIXTURES, "route_log.txt"), report)
    with pytest.raises(ReportError, match="lists 0"):
        route_violations(text(CASES, "route_three.txt"), "")


def test_route_unfinished_or_empty_log_fails():
    with pytest.raises(ReportError, match="did not complete"):
        route_violations(text(CASES, "route_unfinished.txt"), "")
    with pytest.raises(ReportError, match="did not complete"):
        route_violations("", "")
    with pytest.raises(ReportError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# timing at one corner

def test_sta_figures_of_a_real_run():
    slow = sta_figures(text(FIXTURES, "sta_slow.txt"))
    fast = sta_figures(text(FIXTURES, "sta_fast.txt"))
    assert slow["setup_slack_ns"] == pytest.approx(0.1221)
    assert slow["hold_slack_ns"] == pytest.approx(0.2899)
    assert fast["setup_slack_ns"] == pytest.approx(1.1533)
    assert fast["hold_slack_ns"] == pytest.approx(0.1275)


def test_sta_negative_slack_keeps_its_sign():
    assert sta_figures(text(CASES, "sta_setup_negative.txt"))["setup_slack_ns"] == pytest.approx(-0.251)
    assert sta_figures(text(CASES, "sta_hold_negative.txt"))["hold_slack_ns"] == pytest.approx(-0.083)


def test_sta_untimed_results_fail():
    with pytest.raises(ReportError, match="no path was timed"):
        sta_figures(text(CASES, "sta_no_path.txt"))
    with pytest.raises(ReportError, match="12 register clock pins"):
        sta_figures(text(CASES, "sta_unclocked.txt"))


def test_sta_missing_or_garbled_result_fails():
    good = text(FIXTURES, "sta_slow.txt")
    with pytest.raises(ReportError, match="missing"):
        sta_figures("")
    with pytest.raises(ReportError, match="missing hold_slack_ns"):
        sta_figures("\n".join(line for line in good.splitlines() if not line.startswith("hold")))
    with pytest.raises(ReportError, match="unreadable line"):
        sta_figures(good + "Error: sta.tcl, 12 invalid command name\n")
    with pytest.raises(ReportError, match="not a number"):
        sta_figures(good.replace("0.1221", "0.12.21"))
    with pytest.raises(ReportError, match="is INF"):
        sta_figures(good.replace("0.1221", "INF"))
    with pytest.raises(ReportError, match="twice"):
        sta_figures(good + "setup_slack_ns = 2.0\n")


# the worse corner

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_is_the_violating_corner(order):
    violating = sta_figures(text(CASES, "sta_setup_negative.txt"))
    clean = sta_figures(text(FIXTURES, "sta_fast.txt"))
    for bad in order:
        by_corner = {corner: violating if corner == bad else clean for corner in order}
        assert worst(by_corner, "setup_slack_ns") == (pytest.approx(-0.251), bad)
        assert worst(by_corner, "hold_slack_ns") == (pytest.approx(0.042), bad)


def test_worst_of_a_real_run_takes_each_figure_from_its_own_corner():
    by_corner = {"slow": sta_figures(text(FIXTURES, "sta_slow.txt")),
                 "fast": sta_figures(text(FIXTURES, "sta_fast.txt"))}
    assert worst(by_corner, "setup_slack_ns") == (pytest.approx(0.1221), "slow")
    assert worst(by_corner, "hold_slack_ns") == (pytest.approx(0.1275), "fast")
    with pytest.raises(ReportError):
        worst({}, "setup_slack_ns")


# cells and power

def test_cell_usage_leaves_out_fill_and_tap_cells():
    count, area = cell_usage(text(FIXTURES, "cell_types.txt"))
    assert count == 59 + 239 + 221 + 32 + 359 + 2908
    assert area == pytest.approx(1286.23 + 1769.20 + 829.55 + 252.74 + 9017.40 + 20809.96)


def test_cell_usage_missing_or_garbled_fails():
    with pytest.raises(ReportError, match="0 cell type reports"):
        cell_usage("")
    with pytest.raises(ReportError, match="do not add up"):
        cell_usage(text(CASES, "cell_types_garbled.txt"))
    cut = "\n".join(text(FIXTURES, "cell_types.txt").splitlines()[:-1])
    with pytest.raises(ReportError, match="no total"):
        cell_usage(cut)


def test_power_by_corner():
    totals = power(text(FIXTURES, "finish_power.rpt"))
    assert totals == {"slow": pytest.approx(4.59e-3), "fast": pytest.approx(6.66e-3)}


def test_power_missing_or_garbled_fails():
    report = text(FIXTURES, "finish_power.rpt")
    with pytest.raises(ReportError, match="0 power sections"):
        power("")
    with pytest.raises(ReportError, match="unreadable power total"):
        power(report.replace("6.66e-03 100.0%", "nan"))
    with pytest.raises(ReportError, match="not the sum"):
        power(report.replace("4.59e-03", "9.18e-03"))
    with pytest.raises(ReportError, match="no total"):
        power("finish report_power\n")


# the bench itself

def test_bench_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow_bench.main(["--out", str(tmp_path)]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
