import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
CTRL_SOURCES = [
    "mixlock_ctrl.sv",
    "regs.sv",
    "sequencer.sv",
    "freq_counter.sv",
    "clock_gate.sv",
    "accumulator.sv",
    "dac_lines.sv",
    "gain_trim.sv",
    "divider.sv",
    "lock_detect.sv",
]
COSIM_SOURCES = ["mixlock_cosim.sv"] + CTRL_SOURCES

sys.path.insert(0, str(RTL))
import gain_table  # noqa: E402
from model import Accumulator  # noqa: E402
from model.logic import DacLines, load_split  # noqa: E402


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def compile_icarus(tmp_path, bench, sources):
    image = tmp_path / f"{bench}.vvp"
    files = [str(RTL / name) for name in sources] + [str(BENCHES / f"{bench}.sv")]
    status, log = run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + files, tmp_path)
    assert status == 0 and log.strip() == "", log
    return image


def run_icarus(tmp_path, bench, sources, passed=None):
    image = compile_icarus(tmp_path, bench, sources)
    status, log = run(["vvp", "-n", str(image)], tmp_path)
    assert status == 0, log
    assert "FAIL" not in log and "error" not in log.lower(), log
    assert (passed or f"PASS {bench}") in log, log
    return log


def test_accumulator(tmp_path):
    run_icarus(tmp_path, "accumulator_tb", ["accumulator.sv"])


def test_freq_counter(tmp_path):
    log = run_icarus(tmp_path, "freq_counter_tb", ["freq_counter.sv"])
    assert "largest_count = 2560" in log, log


def test_gain_trim(tmp_path):
    run_icarus(tmp_path, "gain_trim_tb", ["gain_trim.sv"])


def test_regs(tmp_path):
    run_icarus(tmp_path, "regs_tb", CTRL_SOURCES)


def test_sequencer(tmp_path):
    log = run_icarus(tmp_path, "sequencer_tb", CTRL_SOURCES)
    assert "band = 7, gain = 20" in log, log


def test_reset(tmp_path):
    image = compile_icarus(tmp_path, "reset_tb", CTRL_SOURCES)
    status, log = run(["vvp", "-n", str(image)], tmp_path)
    assert status == 0, log
    lines = log.strip().splitlines()
    assert len(lines) == 1, log
    match = re.fullmatch(r"unknown_outputs = (\d+)", lines[0])
    assert match, log
    assert int(match.group(1)) == 0, log


def test_reset_netlist(tmp_path):
    # the same reset test on the Yosys netlist, so that synthesis cannot
    # rely on an initial value that the RTL simulation gives for free
    netlist = tmp_path / "netlist.v"
    files = " ".join(str(RTL / name) for name in CTRL_SOURCES)
    status, log = run(
        ["yosys", "-q", "-p", f"read_slang {files}; synth -top mixlock_ctrl; "
         f"write_verilog -noattr {netlist}"], tmp_path
    )
    assert status == 0 and netlist.exists(), log[-4000:]
    status, datdir = run(["yosys-config", "--datdir"], tmp_path)
    assert status == 0, datdir
    cells = Path(datdir.strip()) / "simcells.v"
    image = tmp_path / "reset_netlist.vvp"
    status, log = run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(netlist), str(cells),
         str(BENCHES / "reset_tb.sv")], tmp_path
    )
    assert status == 0, log
    status, log = run(["vvp", "-n", str(image)], tmp_path)
    assert status == 0, log
    lines = log.strip().splitlines()
    assert lines == ["unknown_outputs = 0"], log


def test_gain_table():
    assert gain_table.replace_table((RTL / "gain_trim.sv").read_text()) == (
        RTL / "gain_trim.sv"
    ).read_text()


def formula_code(ratio, difference):
    if difference <= 0:
        return 31
    wanted = 2 * 0.21 * ratio * 2.2e6 * 256 * 20e-9 / 4
    code = 16 + math.floor(math.log(wanted / difference) / math.log(1.07) + 0.5)
    return min(31, max(0, code))


def test_gain_table_values():
    # D_24 = 2 * 0.21 * 24 * 2.2 MHz * 256 * 20 ns / 4 = 28.385 counts
    assert gain_table.wanted_difference(24) == pytest.approx(28.385, abs=1e-3)
    assert formula_code(24, 28) == 16
    assert formula_code(24, 21.66) == 20
    assert formula_code(16, 28) == 10
    for code, ratio in gain_table.RATIOS.items():
        thresholds = gain_table.thresholds(ratio)
        assert thresholds == sorted(thresholds, reverse=True)
        assert max(thresholds) < 2**14
        for difference in range(-5, 401):
            above = sum(1 for value in thresholds if gain_table.SCALE * difference < value)
            assert above == formula_code(ratio, difference), (ratio, difference)


def test_gain_table_markers():
    with pytest.raises(ValueError):
        gain_table.replace_table("module gain_trim; endmodule\n")


@pytest.mark.parametrize("top", ["mixlock_ctrl", "mixlock_cosim"])
def test_lint(tmp_path, top):
    sources = CTRL_SOURCES if top == "mixlock_ctrl" else COSIM_SOURCES
    files = [str(RTL / name) for name in sources]
    status, log = run(
        ["verilator", "--lint-only", "-Wall", "--top-module", top] + files, tmp_path
    )
    assert status == 0 and "%Warning" not in log and "%Error" not in log, log


def test_synthesis(tmp_path):
    files = " ".join(str(RTL / name) for name in CTRL_SOURCES)
    status, log = run(
        ["yosys", "-p", f"read_slang {files}; synth -top mixlock_ctrl"], tmp_path
    )
    assert status == 0 and "ERROR" not in log, log[-4000:]


def test_cosim_smoke(tmp_path):
    # vlnggen names the library after a .v source, so with .sv sources it
    # writes a bare ".so" that has to be renamed
    build = tmp_path / "build" / "cosim"
    build.mkdir(parents=True)
    sources = [str(RTL / name) for name in COSIM_SOURCES]
    status, log = run(["ngspice", "vlnggen"] + sources, build)
    assert status == 0 and (build / ".so").exists(), log
    (build / ".so").rename(build / "mixlock_cosim.so")

    deck = tmp_path / "cosim_smoke.sp"
    shutil.copy(ROOT / "tests" / "cases" / "cosim_smoke.sp", deck)
    status, log = run(["ngspice", "-b", str(deck)], tmp_path)
    assert status == 0, log
    assert "cosim_smoke PASS" in log, log


def accumulator_stimulus(seed):
    """Seeded segments, each a preset load then decisions with some idle cycles.

    The first walks about the middle on the fine step, the others run into
    the lower and upper ends and back, one on each step size.
    """
    generator = np.random.default_rng(seed)
    segments = [(1000, True, 0.5), (3, True, 0.3), (2044, False, 0.7), (700, False, 0.5),
                (2045, True, 0.8), (1, False, 0.2)]
    lines = []
    for preset, fine, up_share in segments:
        lines.append((1, preset, int(fine), 0, 0))
        for _ in range(300):
            step = int(generator.random() < 0.8)
            up = int(generator.random() < up_share)
            lines.append((0, preset, int(fine), step, up))
    return lines


def model_codes(lines):
    codes = []
    accumulator = None
    for load, preset, fine, step, up in lines:
        if load:
            accumulator = Accumulator(preset, fine_step=bool(fine))
            codes.append(int(accumulator.code[0]))
        else:
            decision = np.array([bool(up)]) if step else None
            codes.append(int(accumulator.clock(decision)[0]))
    return codes


def test_accumulator_follows_the_model(tmp_path):
    lines = accumulator_stimulus(20261222)
    (tmp_path / "stimulus.txt").write_text("".join(" ".join(map(str, line)) + "\n" for line in lines))
    log = run_icarus(tmp_path, "accumulator_trace_tb", ["accumulator.sv"],
                     passed=f"DONE accumulator_trace_tb {len(lines)} cycles")
    rtl = [int(match) for match in re.findall(r"^code \d+ (\d+)$", log, re.MULTILINE)]
    expected = model_codes(lines)
    assert len(rtl) == len(expected)
    first = next((index for index, (a, b) in enumerate(zip(rtl, expected)) if a != b), None)
    assert first is None, f"cycle {first}: logic {rtl[first]}, model {expected[first]}"
    assert min(rtl) == 0 and max(rtl) == 2047


def lines_of(log, kind, fields):
    rows = [tuple(map(int, match)) for match in
            re.findall(rf"^{kind}" + r" (\d+)" * fields + "$", log, re.MULTILINE)]
    assert rows, f"no {kind} lines"
    return np.array(rows, dtype=np.int64)


def test_dac_lines_split_every_code(tmp_path):
    log = run_icarus(tmp_path, "dac_lines_tb", ["dac_lines.sv"])

    follow = lines_of(log, "follow", 6)
    held, up, if_up, if_down, coarse, track = follow.T
    code = np.where(up == 1, if_up, if_down)
    pairs = set(zip(held.tolist(), code.tolist()))
    assert len(pairs) == len(follow)
    assert all((coarse_held, value) in pairs for coarse_held in range(64)
               for value in range(max(0, coarse_held * 32 - 64), min(2048, coarse_held * 32 + 160)))
    lines = DacLines(held * 32 + 16, batch=len(held))
    expected_coarse, expected_track = lines.follow(code)
    wrong = np.flatnonzero((coarse != expected_coarse) | (track != expected_track))
    assert wrong.size == 0, f"held {held[wrong[0]]} code {code[wrong[0]]}: logic {coarse[wrong[0]]}, " \
                            f"{track[wrong[0]]}, model {expected_coarse[wrong[0]]}, {expected_track[wrong[0]]}"
    assert np.array_equal(coarse * 32 + track, code)

    load = lines_of(log, "load", 5)
    up, if_up, if_down, coarse, track = load.T
    code = np.where(up == 1, if_up, if_down)
    assert sorted(code.tolist()) == list(range(2048))
    expected_coarse, expected_track = load_split(code)
    assert np.array_equal(coarse, expected_coarse) and np.array_equal(track, expected_track)


BOUNDARY_LOADS = (0, 15, 16, 17, 31, 32, 33, 47, 48, 49, 63, 64, 65, 1007, 1008, 1009, 1023, 1024, 1025,
                  2015, 2016, 2030, 2031, 2032, 2033, 2046, 2047)


def dac_stimulus(seed):
    """Runs in one direction across several coarse steps, both ends of the range, loads at
    codes about the split's boundaries, and dither about a re-centring threshold."""
    generator = np.random.default_rng(seed)
    lines = []

    def segment(preset, fine, up_share, cycles):
        lines.append((1, preset, int(fine), 0, 0))
        for _ in range(cycles):
            step = int(generator.random() < 0.9)
            up = int(generator.random() < up_share)
            lines.append((0, preset, int(fine), step, up))

    for preset, up_share, cycles in ((1000, 1.0, 120), (1500, 0.0, 120), (60, 0.0, 90), (5, 1.0, 70),
                                     (1990, 1.0, 90), (2047, 0.0, 70)):
        segment(preset, False, up_share, cycles)
    for preset in BOUNDARY_LOADS:
        segment(preset, False, 0.5, 6)
    for preset in (1040, 1072, 23, 2000):
        segment(preset, True, 0.5, 400)
    return lines


def model_lines(lines):
    rows = []
    accumulator = dac = None
    for load, preset, fine, step, up in lines:
        if load:
            accumulator = Accumulator(preset, fine_step=bool(fine))
            dac = DacLines(preset)
            code = preset
            coarse, track = dac.load(preset)
        else:
            code = int(accumulator.clock(np.array([bool(up)]) if step else None)[0])
            coarse, track = dac.follow(code)
        rows.append((code, int(coarse[0]), int(track[0])))
    return rows


def test_dac_lines_follow_the_model(tmp_path):
    lines = dac_stimulus(20261223)
    (tmp_path / "stimulus.txt").write_text("".join(" ".join(map(str, line)) + "\n" for line in lines))
    log = run_icarus(tmp_path, "dac_trace_tb", ["accumulator.sv", "dac_lines.sv"],
                     passed=f"DONE dac_trace_tb {len(lines)} cycles")
    assert lines_of(log, "reset", 2).tolist() == [list(load_split(1024))]
    rtl = lines_of(log, "lines", 5)
    assert rtl[:, 0].tolist() == list(range(len(lines)))
    expected = model_lines(lines)
    for index, ((code, coarse, track), row) in enumerate(zip(expected, rtl[:, 1:4].tolist())):
        assert row == [code, coarse, track], f"cycle {index}: logic {row}, model {[code, coarse, track]}"

    # every line that moves, moves on one edge: the coarse bits that change and the
    # tracking cells between the old and new code, each with its complement
    coarse, track, moved = rtl[:, 2], rtl[:, 3], rtl[:, 4]
    flips = np.array([bin(a ^ b).count("1") for a, b in zip(coarse[:-1], coarse[1:])])
    assert np.array_equal(moved[1:], 2 * flips + 2 * np.abs(np.diff(track)))

    loads = np.array([line[0] for line in lines], dtype=bool)
    step = np.diff(coarse)
    following = ~loads[1:]
    assert np.sum(following & (step == 1)) >= 6 and np.sum(following & (step == -1)) >= 6
    assert np.all(np.abs(step[following]) <= 1)
    # a re-centring moves the tracking code back by 32 with every coarse step
    recentred = following & (step != 0)
    assert np.all(np.abs(np.diff(track)[recentred] + 32 * step[recentred]) <= 8)
    assert np.any((coarse == 0) & (track < 16)) and np.any((coarse == 0) & (track == 0))
    assert np.any(coarse == 63) and np.any(rtl[:, 1] == 2047)
    loaded = {line[1] for line in lines if line[0]}
    assert set(BOUNDARY_LOADS) <= loaded


def test_cosim_response_order(tmp_path):
    log = run_icarus(tmp_path, "cosim_tb", COSIM_SOURCES, passed="DONE cosim_tb")
    rows = {label: lines_of(log, label, 9) for label in ("preset", "writing", "tracking")}
    assert len(rows["preset"]) == len(rows["writing"]) == len(rows["tracking"]) == 13
    for label in ("preset", "writing"):
        for preset, band, coarse, cells, valid, gain, nsel, mute, tracking in rows[label].tolist():
            assert (coarse, cells) == tuple(int(value) for value in load_split(preset)), (label, preset)
            assert (band, valid, gain, nsel, mute, tracking) == (5, 1, 17, 1, 1, 0), (label, preset)
    for preset, band, coarse, cells, valid, gain, nsel, mute, tracking in rows["tracking"].tolist():
        assert (band, valid, gain, nsel, mute, tracking) == (5, 1, 17, 1, 0, 1), preset
        assert abs(coarse * 32 + cells - preset) <= 16, preset
