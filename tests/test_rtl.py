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
    "gain_trim.sv",
    "divider.sv",
    "lock_detect.sv",
]
COSIM_SOURCES = ["mixlock_cosim.sv"] + CTRL_SOURCES

sys.path.insert(0, str(RTL))
import gain_table  # noqa: E402
from model import Accumulator  # noqa: E402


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
