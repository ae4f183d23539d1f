from pathlib import Path

import pytest

from benches import flow as flow_bench
from benches.flow_reports import (ReportError, annotation, at_supply, cell_usage, check_annotation, largest, power,
                                  power_total, read_figures, route_violations, sta_figures, worst)

FIXTURES = Path(__file__).parent / "fixtures" / "flow"
CASES = Path(__file__).parent / "cases" / "flow"
# figures of the run kept as fixtures
SLOW_SETUP_NS = "0.1421"
SLOW_HOLD_NS = "0.2609"
FAST_SETUP_NS = "1.1584"
FAST_HOLD_NS = "0.1165"
SLOW_SKEW_PS = 175.1
FAST_SKEW_PS = 75.6
SLOW_COARSE_SKEW_PS = 94.7
FAST_COARSE_SKEW_PS = 46.8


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
    assert slow["setup_slack_ns"] == pytest.approx(float(SLOW_SETUP_NS))
    assert slow["hold_slack_ns"] == pytest.approx(float(SLOW_HOLD_NS))
    assert fast["setup_slack_ns"] == pytest.approx(float(FAST_SETUP_NS))
    assert fast["hold_slack_ns"] == pytest.approx(float(FAST_HOLD_NS))


def test_sta_dac_spread_of_a_real_run():
    slow = sta_figures(text(FIXTURES, "sta_slow.txt"))
    fast = sta_figures(text(FIXTURES, "sta_fast.txt"))
    assert slow["dac_lines"] == fast["dac_lines"] == 140
    assert slow["dac_skew_ps"] == pytest.approx(SLOW_SKEW_PS)
    assert fast["dac_skew_ps"] == pytest.approx(FAST_SKEW_PS)
    assert slow["dac_coarse_lines"] == fast["dac_coarse_lines"] == 12
    assert slow["dac_coarse_skew_ps"] == pytest.approx(SLOW_COARSE_SKEW_PS)
    assert fast["dac_coarse_skew_ps"] == pytest.approx(FAST_COARSE_SKEW_PS)
    assert 0 < fast["dac_earliest_ns"] < fast["dac_latest_ns"] < slow["dac_latest_ns"]


def test_sta_dac_lines_missing_or_spread_beyond_their_arrivals_fail():
    good = text(CASES, "sta_setup_negative.txt")
    with pytest.raises(ReportError, match="139 DAC lines"):
        sta_figures(good.replace("dac_lines = 140", "dac_lines = 139"))
    with pytest.raises(ReportError, match="missing dac_skew_ps"):
        sta_figures("\n".join(line for line in good.splitlines() if not line.startswith("dac_skew")))
    # 180 ps between arrivals 250 ps apart is possible, 300 ps or a negative spread is not
    assert sta_figures(good)["dac_skew_ps"] == pytest.approx(180.0)
    with pytest.raises(ReportError, match="does not fit"):
        sta_figures(good.replace("dac_skew_ps = 180.0", "dac_skew_ps = 300.0"))
    with pytest.raises(ReportError, match="does not fit"):
        sta_figures(good.replace("dac_skew_ps = 180.0", "dac_skew_ps = -5.0"))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_largest_dac_spread_is_the_wider_corner(order):
    wide = sta_figures(text(CASES, "sta_setup_negative.txt"))
    narrow = sta_figures(text(CASES, "sta_setup_negative.txt").replace("dac_skew_ps = 180.0", "dac_skew_ps = 90.0"))
    for bad in order:
        by_corner = {corner: wide if corner == bad else narrow for corner in order}
        assert largest(by_corner, "dac_skew_ps") == (pytest.approx(180.0), bad)
    with pytest.raises(ReportError):
        largest({}, "dac_skew_ps")


def test_sta_coarse_spread_within_the_spread_of_all_lines():
    good = text(CASES, "sta_setup_negative.txt")
    assert sta_figures(good)["dac_coarse_skew_ps"] == pytest.approx(40.0)
    assert sta_figures(good.replace("dac_coarse_skew_ps = 40.0", "dac_coarse_skew_ps = 180.0"))[
        "dac_coarse_skew_ps"] == pytest.approx(180.0)
    # twelve lines cannot spread wider than all 140, nor by a negative time
    with pytest.raises(ReportError, match="coarse line spread of 180.5 ps"):
        sta_figures(good.replace("dac_coarse_skew_ps = 40.0", "dac_coarse_skew_ps = 180.5"))
    with pytest.raises(ReportError, match="coarse line spread of -1 ps"):
        sta_figures(good.replace("dac_coarse_skew_ps = 40.0", "dac_coarse_skew_ps = -1.0"))


def test_sta_coarse_lines_missing_or_garbled_fail():
    good = text(CASES, "sta_setup_negative.txt")
    with pytest.raises(ReportError, match="6 coarse DAC lines"):
        sta_figures(good.replace("dac_coarse_lines = 12", "dac_coarse_lines = 6"))
    with pytest.raises(ReportError, match="missing dac_coarse_skew_ps"):
        sta_figures("\n".join(line for line in good.splitlines() if not line.startswith("dac_coarse_skew")))
    with pytest.raises(ReportError, match="missing dac_coarse_lines"):
        sta_figures("\n".join(line for line in good.splitlines() if not line.startswith("dac_coarse_lines")))
    with pytest.raises(ReportError, match="not a number"):
        sta_figures(good.replace("dac_coarse_skew_ps = 40.0", "dac_coarse_skew_ps = 40.0.1"))
    with pytest.raises(ReportError, match="twice"):
        sta_figures(good + "dac_coarse_skew_ps = 20.0\n")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_largest_coarse_spread_is_the_wider_corner(order):
    wide = sta_figures(text(CASES, "sta_setup_negative.txt"))
    narrow = sta_figures(text(CASES, "sta_setup_negative.txt").replace("dac_coarse_skew_ps = 40.0",
                                                                        "dac_coarse_skew_ps = 15.0"))
    for bad in order:
        by_corner = {corner: wide if corner == bad else narrow for corner in order}
        assert largest(by_corner, "dac_coarse_skew_ps") == (pytest.approx(40.0), bad)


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
        sta_figures(good.replace(SLOW_SETUP_NS, SLOW_SETUP_NS + ".1"))
    with pytest.raises(ReportError, match="is INF"):
        sta_figures(good.replace(SLOW_SETUP_NS, "INF"))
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
    assert worst(by_corner, "setup_slack_ns") == (pytest.approx(float(SLOW_SETUP_NS)), "slow")
    assert worst(by_corner, "hold_slack_ns") == (pytest.approx(float(FAST_HOLD_NS)), "fast")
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


# power from simulated activity

def test_power_total_of_a_real_session():
    assert power_total(text(FIXTURES, "power_lock_slow.rpt")) == pytest.approx(1.0521e-3)


def test_power_total_missing_or_garbled_fails():
    report = text(FIXTURES, "power_lock_slow.rpt")
    with pytest.raises(ReportError, match="0 total lines"):
        power_total("")
    with pytest.raises(ReportError, match="2 total lines"):
        power_total(report + report)
    with pytest.raises(ReportError, match="unreadable total"):
        power_total(report.replace("1.0521e-03 100.0%", "nan"))
    with pytest.raises(ReportError, match="not a power"):
        power_total(report.replace("1.0521e-03 100.0%", "inf 100.0%"))
    with pytest.raises(ReportError, match="not the sum"):
        power_total(report.replace("1.0521e-03 100.0%", "2.1042e-03 100.0%"))


def test_annotation_of_a_real_session():
    counts = annotation(text(FIXTURES, "annotation_lock_slow.rpt"))
    assert counts == {"vcd": 14333, "unannotated": 0}
    pins = read_figures(text(CASES, "power_pins.txt"), flow_bench.POWER_KEYS)
    assert check_annotation(counts, pins) == pytest.approx(1.0)


def test_annotation_missing_or_garbled_fails():
    report = text(FIXTURES, "annotation_lock_slow.rpt")
    with pytest.raises(ReportError, match="no pin took its activity"):
        annotation("")
    with pytest.raises(ReportError, match="no pin took its activity"):
        annotation(text(CASES, "annotation_none.rpt"))
    with pytest.raises(ReportError, match="unreadable line"):
        annotation(report + "Error: power.tcl, 20 no clocks defined\n")
    with pytest.raises(ReportError, match="twice"):
        annotation(report + "vcd 12\n")


def test_too_few_pins_annotated_fails():
    pins = read_figures(text(CASES, "power_pins.txt"), flow_bench.POWER_KEYS)
    with pytest.raises(ReportError, match="120 of 13665 pins"):
        check_annotation(annotation(text(CASES, "annotation_few.rpt")), pins)


def test_register_clock_pins_left_at_default_fail():
    counts = annotation(text(FIXTURES, "annotation_lock_slow.rpt"))
    with pytest.raises(ReportError, match="341 of 342 register clock pins"):
        check_annotation(counts, {"register_clock_pins": 342, "register_clock_pins_vcd": 341})
    with pytest.raises(ReportError, match="0 of 0 register clock pins"):
        check_annotation(counts, {"register_clock_pins": 0, "register_clock_pins_vcd": 0})


def test_power_figures_missing_fails():
    with pytest.raises(ReportError, match="missing register_clock_pins_vcd"):
        read_figures("register_clock_pins = 342\n", flow_bench.POWER_KEYS)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_power_at_supply_takes_the_larger_scaled_corner(order):
    supply = {"slow": 1.6, "fast": 2.0}
    power = {"slow": 1.0e-3, "fast": 1.5e-3}
    # 1.0 mW at 1.6 V is 1.266 mW at 1.8 V, 1.5 mW at 2.0 V is 1.215 mW
    assert at_supply({corner: power[corner] for corner in order}, supply, 1.8) == \
        (pytest.approx(1.265625e-3), "slow")
    power = {"slow": 1.0e-3, "fast": 1.7e-3}
    assert at_supply({corner: power[corner] for corner in order}, supply, 1.8) == \
        (pytest.approx(1.377e-3), "fast")


def test_power_at_supply_needs_every_corner():
    with pytest.raises(ReportError):
        at_supply({"slow": 1e-3}, {"slow": 1.6, "fast": 1.95}, 1.8)
    with pytest.raises(ReportError):
        at_supply({}, {}, 1.8)
