"""Switching activity of the routed netlist under the logic bench's harness, in calibration and in lock."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cocotb_tools.runner import Icarus, get_results

from measure.places import place

from .harness import OUTPUTS
from .runner import ROOT, TOP, SimulationError, run_jobs

DUMP = Path(__file__).with_name("activity_dump.v")
DUMP_TOP = "activity_dump"
FIT = ROOT / "tests" / "cases" / "fit_tt.json"
NDIV = 24
SEED = 20261222
CALIBRATION_LIMIT = 3000
# the lock dump starts once the accumulator's step has come down to its last value
SETTLE_CYCLES = 200
LOCK_CYCLES = 1000
# The kit's models delay only their flip-flops and latches. One picosecond there
# keeps every clock edge ahead of the data it samples, whatever the depth of the
# tree, and the codes are read once it has passed.
FLOP_DELAY = "#0.001"
READ_DELAY_PS = 5
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")


def jobs():
    """The calibration job ends on the first locked cycle, the lock job holds lock a while longer."""
    base = {"kind": "activity", "fit": str(FIT), "ndiv": NDIV, "seed": SEED, "gate_shift_s": 7.3e-9,
            "max_cycles": CALIBRATION_LIMIT}
    return {"calibration": {**base, "name": "calibration", "lock_cycles": 0},
            "lock": {**base, "name": "lock", "lock_cycles": SETTLE_CYCLES + LOCK_CYCLES}}


class DumpingIcarus(Icarus):
    """The stock runner passes -none to vvp, which silences $dumpfile; this one keeps VCD output."""

    def _test_command(self):
        return [["-vcd" if part == "-none" else part for part in command] for command in super()._test_command()]


def cell_models(pdk_root):
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise SimulationError(f"no cell models: {', '.join(missing)}")
    return paths


def build(folder, netlist, pdk_root):
    """Compile the netlist with the kit's functional cell models."""
    if not Path(netlist).exists():
        raise SimulationError(f"no netlist {netlist}")
    runner = DumpingIcarus()
    log = folder / "build.log"
    try:
        runner.build(sources=[*cell_models(pdk_root), Path(netlist), DUMP], hdl_toplevel=TOP,
                     build_dir=folder / "sim", timescale=("1ns", "1ps"),
                     defines={"FUNCTIONAL": 1, "UNIT_DELAY": FLOP_DELAY},
                     build_args=["-g2012", "-s", DUMP_TOP], always=True, log_file=log)
    except SystemExit as error:
        raise SimulationError(f"netlist build failed ({error}), see {log}") from None
    return runner


def run_one(folder, job, plusargs):
    """One job on the compiled netlist in its own folder; returns its result."""
    runner = DumpingIcarus()
    folder.mkdir(parents=True, exist_ok=True)
    job_file = folder / "jobs.json"
    result_file = folder / "results.json"
    job_file.write_text(json.dumps([job], indent=1))
    result_file.unlink(missing_ok=True)
    log = folder / "sim.log"
    try:
        with place():
            xml = runner.test(test_module="benches.cocotb_logic.scenarios", hdl_toplevel=TOP,
                              hdl_toplevel_lang="verilog", build_dir=folder.parent / "sim", test_dir=folder,
                              results_xml=str(folder / "results.xml"), timescale=("1ns", "1ps"), log_file=log,
                              plusargs=plusargs,
                              extra_env={"MIXLOCK_JOBS": str(job_file), "MIXLOCK_RESULTS": str(result_file)})
    except SystemExit as error:
        raise SimulationError(f"{job['name']}: simulation failed ({error}), see {log}") from None
    tests, failed = get_results(xml) if Path(xml).exists() else (0, 0)
    if tests != 1 or failed or not result_file.exists():
        raise SimulationError(f"{job['name']}: cocotb reported {failed} of {tests} failed, see {log}")
    (result,) = json.loads(result_file.read_text())
    return result


def check(name, netlist_result, rtl_result, lock_cycles):
    """The netlist must lock, hold lock over the stretch and drive the RTL's codes on every cycle.

    A netlist without real delays can race where the clock tree is deeper at one
    flip-flop than at the one that feeds it, so any difference from the RTL voids
    the activity.
    """
    locked = netlist_result["trace"]["locked"]
    if 1 not in locked:
        raise SimulationError(f"{name}: the netlist never locked in {len(locked)} cycles")
    held = locked[locked.index(1):]
    if len(held) < lock_cycles or 0 in held:
        raise SimulationError(f"{name}: lock did not hold for {lock_cycles} cycles")
    for output in OUTPUTS:
        ours, theirs = netlist_result["trace"][output], rtl_result["trace"][output]
        if len(ours) != len(theirs):
            raise SimulationError(f"{name}: {len(ours)} netlist cycles against {len(theirs)} of the RTL")
        differ = [index for index, (a, b) in enumerate(zip(ours, theirs)) if a != b]
        if differ:
            raise SimulationError(f"{name}: {output} differs from the RTL from cycle {differ[0]} on")


def record(folder, netlist, pdk_root):
    """Simulate the netlist and write calibration.vcd and lock.vcd in folder; returns their paths.

    The RTL runs the same jobs alongside, and the netlist's outputs must match it cycle by cycle.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build(folder, netlist, pdk_root)
    work = jobs()
    files = {name: folder / f"{name}.vcd" for name in work}
    for path in files.values():
        path.unlink(missing_ok=True)
    plusargs = {"calibration": [f"+calibration={files['calibration']}"],
                "lock": [f"+lock={files['lock']}", f"+settle={SETTLE_CYCLES}"]}
    # the runner hands its own sys.path to the simulator as PYTHONPATH, so it is set once for all threads
    saved = list(sys.path)
    sys.path[:] = [str(ROOT), *(entry for entry in saved if entry and entry != str(ROOT))]
    try:
        with ThreadPoolExecutor(max_workers=3) as pool:
            netlist_runs = {name: pool.submit(run_one, folder / name, {**job, "read_delay_ps": READ_DELAY_PS},
                                              plusargs[name])
                            for name, job in work.items()}
            rtl_run = pool.submit(counted_rtl, folder / "rtl", list(work.values()))
            rtl_results = {result["name"]: result for result in rtl_run.result()}
            netlist_results = {name: future.result() for name, future in netlist_runs.items()}
    finally:
        sys.path[:] = saved
    for name, job in work.items():
        check(name, netlist_results[name], rtl_results[name], job["lock_cycles"])
    missing = [str(path) for path in files.values() if not path.exists() or path.stat().st_size == 0]
    if missing:
        raise SimulationError(f"no activity written: {', '.join(missing)}")
    return files


def counted_rtl(folder, job_list):
    with place():
        return run_jobs(folder, job_list)
