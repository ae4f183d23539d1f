import math

import numpy as np
import pytest

from measure import (
    MeasureError,
    average_power_mw,
    block_power_mw,
    check_log,
    crossings,
    duty_percent,
    lock_error_ps,
    parse_figures,
    preset_error_mhz,
    quadrature_offset_ps,
    read_wrdata,
    run_deck,
    settle_ns,
    settled_lock_window_ns,
    spur_dbc,
    step_error_pct,
    worst_duty,
)

REF_PERIOD = 20e-9


# edges

def test_sine_crossings_rise_and_fall():
    frequency = 1e6
    rng = np.random.default_rng(1)
    time = np.sort(rng.uniform(0, 3e-6, 6000))
    value = np.sin(2 * np.pi * frequency * time)

    rise = crossings(time, value, 0.5, "rise")
    fall = crossings(time, value, 0.5, "fall")

    np.testing.assert_allclose(rise * frequency, [1 / 12, 13 / 12, 25 / 12], atol=1e-3)
    np.testing.assert_allclose(fall * frequency, [5 / 12, 17 / 12, 29 / 12], atol=1e-3)


def test_trapezoid_with_glitch():
    time = np.array([0, 1, 2, 2.9, 3.0, 3.1, 5, 6, 8]) * 1e-9
    value = np.array([0, 0, 1, 1, 0.45, 1, 1, 0, 0])

    assert crossings(time, value, 0.5, "rise", hysteresis=0.1) == pytest.approx([1.5e-9])
    assert crossings(time, value, 0.5, "fall", hysteresis=0.1) == pytest.approx([5.5e-9])
    assert len(crossings(time, value, 0.5, "rise")) == 2
    assert len(crossings(time, value, 0.5, "fall")) == 2


def test_crossings_reject_mismatched_arrays():
    with pytest.raises(MeasureError, match="time points"):
        crossings([0, 1, 2], [0, 1], 0.5)


# lock

def lock_edges(offset, deviation):
    ref = np.arange(100) * REF_PERIOD
    div = ref + REF_PERIOD / 4 + offset + deviation
    return ref, div


def alternating(size, amplitude):
    return amplitude * (-1.0) ** np.arange(size)


def test_lock_error_and_offset():
    deviation = alternating(100, 10e-12)
    deviation[95], deviation[96] = 25e-12, -25e-12
    deviation[50] = 200e-12
    ref, div = lock_edges(30e-12, deviation)
    stop = 100 * REF_PERIOD

    assert lock_error_ps(ref, div, REF_PERIOD, stop, 20) == pytest.approx(25, abs=1e-6)
    assert quadrature_offset_ps(ref, div, REF_PERIOD, stop, 20) == pytest.approx(30, abs=1e-6)


def test_offset_sign():
    zero = np.zeros(100)
    stop = 100 * REF_PERIOD
    late = quadrature_offset_ps(*lock_edges(40e-12, zero), REF_PERIOD, stop, 10)
    early = quadrature_offset_ps(*lock_edges(-40e-12, zero), REF_PERIOD, stop, 10)
    assert late == pytest.approx(40, abs=1e-6)
    assert early == pytest.approx(-40, abs=1e-6)


def test_settling_time():
    ref = np.arange(200) * REF_PERIOD
    div = ref + REF_PERIOD / 4 + 30e-12 + 500e-12 * np.exp(-ref / 200e-9)
    stop = 200 * REF_PERIOD

    assert settle_ns(ref, div, REF_PERIOD, stop, 20, 10e-12) == pytest.approx(800)
    assert settle_ns(ref, div, REF_PERIOD, stop, 20, 10e-12, start=100e-9) == pytest.approx(700)


def test_lock_failures():
    ref, div = lock_edges(0, np.zeros(100))
    stop = 100 * REF_PERIOD
    with pytest.raises(MeasureError, match="not settled"):
        settle_ns(*lock_edges(0, alternating(100, 10e-12)), REF_PERIOD, stop, 20, 5e-12)
    with pytest.raises(MeasureError, match="200 asked"):
        lock_error_ps(ref, div, REF_PERIOD, stop, 200)
    with pytest.raises(MeasureError, match="no divided edge"):
        lock_error_ps(ref, np.delete(div, 90), REF_PERIOD, stop, 20)


def stepped_edges():
    ref = np.arange(120) * REF_PERIOD
    error = np.where(ref < 1000e-9, 300e-12, 30e-12)
    return ref, ref + REF_PERIOD / 4 + error


def test_settled_before_lock_window():
    ref, div = stepped_edges()
    settle = settled_lock_window_ns(ref, div, REF_PERIOD, 100e-9, 1200e-9, 20, 50e-12)
    assert settle == pytest.approx(900)


def test_lock_window_before_settling_fails():
    ref, div = stepped_edges()
    with pytest.raises(MeasureError, match="after the lock window"):
        settled_lock_window_ns(ref, div, REF_PERIOD, 100e-9, 900e-9, 20, 100e-12)
    div[110] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        settled_lock_window_ns(ref, div, REF_PERIOD, 100e-9, 1200e-9, 20, 50e-12)


# codes and model agreement

def test_preset_error_known():
    codes = [385] * 10 + [386] * 10
    assert preset_error_mhz(413, codes, 166.7e3) == pytest.approx(27.5 * 0.1667)
    assert preset_error_mhz(380, codes, 166.7e3) == pytest.approx(-5.5 * 0.1667)


@pytest.mark.parametrize("preset, codes, lsb", [
    (413, [], 166.7e3),
    (413, [385, float("nan")], 166.7e3),
    (413, [385, 386], 0.0),
    (413, ["x"], 166.7e3),
])
def test_preset_error_garbled(preset, codes, lsb):
    with pytest.raises(MeasureError):
        preset_error_mhz(preset, codes, lsb)


def test_step_error_both_orders():
    model = np.zeros(30)
    transistor = np.zeros(30)
    transistor[3] = 150e-12
    transistor[20] = -100e-12
    assert step_error_pct(model, transistor, 1e-9) == pytest.approx(15)
    assert step_error_pct(transistor, model, 1e-9) == pytest.approx(15)
    assert step_error_pct(model[::-1], transistor[::-1], 1e-9) == pytest.approx(15)
    transistor[20] = -180e-12
    assert step_error_pct(model, transistor, 1e-9) == pytest.approx(18)


def test_step_error_garbled():
    with pytest.raises(MeasureError, match="29"):
        step_error_pct(np.zeros(30), np.zeros(29), 1e-9)
    with pytest.raises(MeasureError, match="NaN"):
        step_error_pct(np.full(30, np.nan), np.zeros(30), 1e-9)
    with pytest.raises(MeasureError, match="positive"):
        step_error_pct(np.zeros(30), np.zeros(30), 0)


# spur

def modulated_edges(beta, offset, carrier=1.2e9, count=1300):
    index = np.arange(1, count)
    times = index / carrier
    for _ in range(8):
        times = (index - beta / (2 * np.pi) * np.sin(2 * np.pi * offset * times + 0.7)) / carrier
    return times


@pytest.mark.parametrize("stop", [140e-9, 500e-9])
def test_spur_known_beta(stop):
    edges = modulated_edges(0.02, 50e6)
    assert spur_dbc(edges, 50e6, 100e-9, stop) == pytest.approx(20 * math.log10(0.01), abs=0.2)


def test_spur_other_offset_not_reported():
    edges = modulated_edges(0.04, 100e6)
    assert spur_dbc(edges, 100e6, 100e-9, 500e-9) == pytest.approx(20 * math.log10(0.02), abs=0.2)
    assert spur_dbc(edges, 50e6, 100e-9, 500e-9) < -80


def test_spur_pure_clock():
    assert spur_dbc(modulated_edges(0, 50e6), 50e6, 100e-9, 500e-9) < -100


def test_spur_decaying_start_error_kept_out():
    # a -60 dBc tone under a 170 ps start error decaying over 40 ns, as a loop's
    # correction leaves it; without the Hann weights this read -43.8 dBc
    index = np.arange(1, 1300)
    times = index / 1.2e9
    for _ in range(8):
        error = (0.002 / (2 * np.pi) * np.sin(2 * np.pi * 50e6 * times + 0.7) / 1.2e9
                 + 170e-12 * np.exp(-(times - 100e-9) / 40e-9))
        times = index / 1.2e9 - error
    assert spur_dbc(times, 50e6, 100e-9, 420e-9) == pytest.approx(-60.0, abs=0.5)


def test_spur_window_checks():
    edges = modulated_edges(0.02, 50e6)
    with pytest.raises(MeasureError, match="not a whole number"):
        spur_dbc(edges, 50e6, 100e-9, 510e-9)
    with pytest.raises(MeasureError, match="at least 2"):
        spur_dbc(edges, 50e6, 100e-9, 120e-9)


# duty

def test_duty_known():
    rise = np.arange(10) * 1e-9
    assert duty_percent(rise, rise + 0.4e-9) == pytest.approx(40)
    assert duty_percent(rise, rise + 0.6e-9) == pytest.approx(60)


def test_duty_from_waveform():
    period, high = 1e-9, 0.42e-9
    corners = np.array([0, 0.01e-9, high, high + 0.01e-9])
    time = np.concatenate([corners + k * period for k in range(8)])
    value = np.tile([0.0, 1.8, 1.8, 0.0], 8)
    rise = crossings(time, value, 0.9, "rise", hysteresis=0.2)
    fall = crossings(time, value, 0.9, "fall", hysteresis=0.2)
    assert duty_percent(rise, fall) == pytest.approx(42)


def test_duty_missing_falling_edge():
    rise = np.arange(10) * 1e-9
    with pytest.raises(MeasureError, match="falling edges"):
        duty_percent(rise, np.delete(rise + 0.5e-9, 4))


@pytest.mark.parametrize(
    "duties, expected",
    [
        ({"tt": 48.0, "ss": 53.0}, ("ss", 53.0)),
        ({"ss": 53.0, "tt": 48.0}, ("ss", 53.0)),
        ({"tt": 47.0, "ss": 52.0}, ("tt", 47.0)),
        ({"ss": 52.0, "tt": 47.0}, ("tt", 47.0)),
    ],
)
def test_worst_duty(duties, expected):
    assert worst_duty(duties) == expected


# power

def square_current(period=10e-9, high=3e-9, level=5e-3, periods=12):
    corners = np.array([0, 1e-12, high, high + 1e-12])
    time = np.concatenate([corners + k * period for k in range(periods)])
    current = np.tile([0.0, level, level, 0.0], periods)
    return time, current


def test_power_constant_and_square():
    time, square = square_current()
    constant = np.full(time.size, 2e-3)
    start, stop = 2e-9, 102e-9

    assert average_power_mw(time, constant, 1.8, start, stop) == pytest.approx(3.6)
    assert average_power_mw(time, square, 1.8, start, stop) == pytest.approx(2.7)

    powers, total = block_power_mw(time, {"ring": constant, "dcc": square}, 1.8, start, stop)
    assert powers == pytest.approx({"ring": 3.6, "dcc": 2.7})
    assert total == pytest.approx(6.3)


def test_power_failures():
    time, square = square_current()
    with pytest.raises(MeasureError, match="negative"):
        average_power_mw(time, -square, 1.8, 2e-9, 102e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        average_power_mw(time, square, 1.8, 2e-9, 1e-6)


# wave

def test_read_pairs_and_single_scale(tmp_path):
    pairs = tmp_path / "pairs.txt"
    pairs.write_text(" 0.0 0.0 0.0 1.8\n 1e-9 0.5 1e-9 1.7\n 3e-9 1.0 3e-9 1.6\n")
    data = read_wrdata(pairs, ["in", "out"])
    assert list(data) == ["time", "in", "out"]
    np.testing.assert_array_equal(data["time"], [0, 1e-9, 3e-9])
    np.testing.assert_array_equal(data["out"], [1.8, 1.7, 1.6])

    single = tmp_path / "single.txt"
    single.write_text(" time v(in) v(out)\n 0.0 0.0 1.8\n 1e-9 0.5 1.7\n")
    data = read_wrdata(single, single_scale=True)
    np.testing.assert_array_equal(data["v(in)"], [0.0, 0.5])
    np.testing.assert_array_equal(data["v(out)"], [1.8, 1.7])


@pytest.mark.parametrize(
    "text, cause",
    [
        ("", "empty file"),
        (" 0.0 0.0 0.0 1.8\n 1e-9 0.5 1e-9\n", "garbled"),
        (" 0.0 0.0 0.0 1.8\n 1e-9 0.5 1e-9 abc\n", "garbled"),
        (" 0.0 0.0 0.0 1.8\n 1e-9 0.5 2e-9 1.7\n", "time column"),
    ],
)
def test_read_bad_files(tmp_path, text, cause):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=cause):
        read_wrdata(path, ["in", "out"])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["in"])


# spice

RC_DECK = """rc delay
vin in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.options method=trap
.control
set num_threads=1
tran 10p 12n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
let delay_ns = delay * 1e9
echo "delay_ns = $&delay_ns"
set wr_vecnames
set wr_singlescale
wrdata rc.txt v(in) v(out)
{tail}
.endc
.end
"""


def test_rc_deck(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.format(tail=""))
    figures = run_deck("rc.sp", tmp_path)
    assert figures["delay_ns"] == pytest.approx(math.log(2), rel=0.01)
    assert (tmp_path / "rc.log").is_file()

    data = read_wrdata(tmp_path / "rc.txt", ["in", "out"], single_scale=True)
    rise = crossings(data["time"], data["out"], 0.5, "rise")
    assert rise[0] - 1.005e-9 == pytest.approx(figures["delay_ns"] * 1e-9, rel=1e-3)


def test_deck_exit_code(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.format(tail="quit 1"))
    with pytest.raises(MeasureError, match="exited with 1"):
        run_deck("rc.sp", tmp_path)


FAILED_LOG = """
No. of Data Rows : 1203
delay               =  6.931090e-10 targ=  1.698109e-09 trig=  1.005000e-09
 meas tran late trig v(in) val=0.5 rise=10 targ v(out) val=0.5 rise=10 failed!
late_ns = 6.93109E-01
"""


def test_log_failures():
    with pytest.raises(MeasureError, match="line 4: meas tran late .* failed"):
        check_log(FAILED_LOG)
    with pytest.raises(MeasureError, match="aborted"):
        check_log("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")
    with pytest.raises(MeasureError, match="figure f_ghz has no number"):
        parse_figures("f_ghz = \n")


def test_log_figures():
    figures = parse_figures("Doing analysis at TEMP = 27.000000\nf_ghz = 1.2\nduty_pct =  49.94 from= 1e-9\n")
    assert figures == {"f_ghz": 1.2, "duty_pct": 49.94}


def test_rc_deck_given_way(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.format(tail=""))
    figures = run_deck("rc.sp", tmp_path, niceness=5)
    assert figures["delay_ns"] == pytest.approx(math.log(2), rel=0.01)
