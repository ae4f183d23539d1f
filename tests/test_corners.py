import subprocess
import tomllib

import pytest

import scripts.corners
from scripts.corners import (CROSSINGS, PROCESS_CROSSINGS, CornersError, crossing_config, load_config, main,
                             to_toml)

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


def test_skewed_process_corners_at_both_temperature_ends():
    corners = {corner["name"]: corner for corner in PROCESS_CROSSINGS}
    assert sorted((corner["process"], corner["temp"]) for corner in PROCESS_CROSSINGS) == [
        ("fs", -40), ("fs", 125), ("sf", -40), ("sf", 125)]
    assert corners["fs_hot"] == {"name": "fs_hot", "process": "fs", "vdd": 1.71, "temp": 125}
    assert not {corner["name"] for corner in PROCESS_CROSSINGS} & {corner["name"] for corner in CROSSINGS}


def test_block_ring_detector_and_divider_benches_only():
    names = [bench["name"] for bench in crossing()["bench"]]
    assert names == ["ring", "bias", "dcc", "detector", "div2", "div456", "dividers"]
    assert crossing()["corner"] == CROSSINGS + PROCESS_CROSSINGS


def test_rows_follow_their_benches_at_one_point():
    rows = {row["name"]: row for row in crossing()["spec"]}
    assert sorted(rows) == ["bias_start_temp", "duty", "race"]
    assert rows["race"] == {"name": "race", "figure": "div456.race_margin_ps", "min": 10, "unit": "ps",
                            "about": "race"}
    assert rows["duty"] == {"name": "duty", "figure": "dcc.duty_pct", "min": 47, "max": 53,
                            "unit": "%", "about": "duty", "at": {"fclk": 1.2e9, "din": 0.58}}
    assert "at" not in rows["bias_start_temp"]
    assert "corners" not in rows["bias_start_temp"]


def test_written_configuration_reads_back():
    config = crossing()
    again = tomllib.loads(to_toml(config))
    assert again["corner"] == CROSSINGS + PROCESS_CROSSINGS
    assert again["spec"] == config["spec"]
    assert again["library"]["cells"] == ["bias", "ring", "dcc"]
    assert again["kind"] == "models"


def test_missing_bench_fails():
    with pytest.raises(CornersError, match="detector"):
        crossing_config(load_config(f"{CASES}/no_detector.toml"))
    with pytest.raises(CornersError, match="dividers"):
        crossing_config(load_config(f"{CASES}/no_dividers.toml"))


def run_main(tmp_path, monkeypatch, codes):
    commands = []

    def fake_run(command, stdout, stderr):
        commands.append(command)
        return subprocess.CompletedProcess(command, codes[len(commands) - 1])

    monkeypatch.setattr(scripts.corners.subprocess, "run", fake_run)
    status = main(["--config", f"{CASES}/config.toml", "--out", str(tmp_path)])
    return status, commands


def test_dividers_run_at_the_skewed_corners_alone(tmp_path, monkeypatch):
    status, commands = run_main(tmp_path, monkeypatch, [0, 0])
    assert status == 0
    crossings, skewed = commands
    assert crossings[3:crossings.index("--corner")] == ["ring", "bias", "dcc", "detector", "div2", "div456"]
    assert crossings[crossings.index("--corner") + 1] == "slow_cold,fast_hot_low,slow_passive_low,fast_passive_high"
    assert skewed[3:skewed.index("--corner")] == ["div2", "div456", "dividers"]
    assert skewed[skewed.index("--corner") + 1] == "sf_cold,sf_hot,fs_cold,fs_hot"
    assert crossings[crossings.index("--out") + 1] != skewed[skewed.index("--out") + 1]


def test_either_failing_run_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, [1, 0])[0] != 0
    assert run_main(tmp_path, monkeypatch, [0, 1])[0] != 0


def test_missing_configuration_fails():
    with pytest.raises(CornersError):
        load_config(f"{CASES}/absent.toml")
    assert main(["--config", f"{CASES}/absent.toml", "--write-only"]) == 2


def test_garbled_configuration_fails():
    with pytest.raises(CornersError, match="garbled"):
        load_config(f"{CASES}/garbled.toml")
    assert main(["--config", f"{CASES}/garbled.toml", "--write-only"]) == 2
