import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
COSIM_SOURCES = ["mixlock_cosim.sv", "mixlock_ctrl.sv", "regs.sv", "accumulator.sv"]


def run(command, cwd, timeout=300):
    result = subprocess.run(
        command, cwd=cwd, capture_output=True, text=True, timeout=timeout
    )
    return result.returncode, result.stdout + result.stderr


def run_icarus(tmp_path, bench, sources):
    image = tmp_path / f"{bench}.vvp"
    files = [str(RTL / name) for name in sources] + [str(BENCHES / f"{bench}.sv")]
    status, log = run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + files, tmp_path)
    assert status == 0 and "error" not in log.lower(), log
    status, log = run(["vvp", "-n", str(image)], tmp_path)
    assert status == 0, log
    assert "FAIL" not in log and "error" not in log.lower(), log
    assert f"PASS {bench}" in log, log


def test_accumulator(tmp_path):
    run_icarus(tmp_path, "accumulator_tb", ["accumulator.sv"])


def test_mixlock_ctrl(tmp_path):
    run_icarus(
        tmp_path, "mixlock_ctrl_tb", ["accumulator.sv", "regs.sv", "mixlock_ctrl.sv"]
    )


@pytest.mark.parametrize("top", ["mixlock_ctrl", "mixlock_cosim"])
def test_lint(tmp_path, top):
    files = [str(RTL / name) for name in COSIM_SOURCES]
    status, log = run(
        ["verilator", "--lint-only", "-Wall", "--top-module", top] + files, tmp_path
    )
    assert status == 0 and "%Warning" not in log and "%Error" not in log, log


def test_cosim_smoke(tmp_path):
    # vlnggen names the library after a .v source, so with .sv sources it
    # writes a bare ".so" that has to be renamed
    build = tmp_path / "build" / "cosim"
    build.mkdir(parents=True)
    sources = [str(RTL / name) for name in COSIM_SOURCES]
    status, log = run(["ngspice", "vlnggen"] + sources, build, timeout=600)
    assert status == 0 and (build / ".so").exists(), log
    (build / ".so").rename(build / "mixlock_cosim.so")

    deck = tmp_path / "cosim_smoke.sp"
    shutil.copy(ROOT / "tests" / "cases" / "cosim_smoke.sp", deck)
    status, log = run(["ngspice", "-b", str(deck)], tmp_path)
    assert status == 0, log
    assert "cosim_smoke PASS" in log, log
