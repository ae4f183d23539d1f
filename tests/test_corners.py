import tomllib

import pytest

from scripts.corners import CROSSINGS, CornersError, crossing_config, load_config, main, to_toml

CASES = "tests/cases/corners"


def crossing():
    return crossing_config(load_config(f"{CASES}/config.toml"))


def test_crossings_pit_transistors_against_supply_temperature_and_passives():
    corners = {corner["name"]: corner for corner in CROSSINGS}
    assert corners["slow_cold"] == {"name": "slow_cold", "process": "ss", "vdd": 1.71, "temp": -40,
                                    "res": "high", "cap": "high"}
    assert corners["fast_hot_low"] == {"name": "fast_hot_low", "process": "ff", "vdd": 1.71,
                                       "temp": 125, "res": "low", "cap": "low"}
    assert corners["slow_passive_low"]["process"] == "ss"
    assert (corners["slow_passive_low"]["res"], corners["slow_passive_low"]["cap"]) == ("low", "low")
    assert corners["fast_passive_high"]["process"] == "ff"
    assert (corners["fast_passive_high"]["res"], corners["fast_passive_high"]["cap"]) == ("high", "high")


def test_block_ring_and_detector_benches_only():
    names = [bench["name"] for bench in crossing()["bench"]]
    assert names == ["ring", "bias", "dcc", "detector"]


def test_rows_follow_their_benches_at_one_point():
    rows = {row["name"]: row for row in crossing()["spec"]}
    assert sorted(rows) == ["bias_start_temp", "duty"]
    assert rows["duty"] == {"name": "duty", "figure": "dcc.duty_pct", "min": 47, "max": 53,
                            "unit": "%", "about": "duty", "at": {"fclk": 1.2e9, "din": 0.58}}
    assert "at" not in rows["bias_start_temp"]
    assert "corners" not in rows["bias_start_temp"]


def test_written_configuration_reads_back():
    config = crossing()
    again = tomllib.loads(to_toml(config))
    assert again["corner"] == CROSSINGS
    assert again["spec"] == config["spec"]
    assert again["library"]["cells"] == ["bias", "ring", "dcc"]
    assert again["kind"] == "models"


def test_missing_bench_fails():
    with pytest.raises(CornersError, match="detector"):
        crossing_config(load_config(f"{CASES}/no_detector.toml"))


def test_missing_configuration_fails():
    with pytest.raises(CornersError):
        load_config(f"{CASES}/absent.toml")
    assert main(["--config", f"{CASES}/absent.toml", "--write-only"]) == 2


def test_garbled_configuration_fails():
    with pytest.raises(CornersError, match="garbled"):
        load_config(f"{CASES}/garbled.toml")
    assert main(["--config", f"{CASES}/garbled.toml", "--write-only"]) == 2
