import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
TOP = "mixlock_ctrl"
# the co-simulation wrapper is Verilator's top and takes no part here
SKIPPED = {"mixlock_cosim.sv"}


class SimulationError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name not in SKIPPED)
    if not sources:
        raise SimulationError("no RTL sources under rtl/")
    return sources


def build(folder):
    """Compile the RTL with Icarus into folder/sim; returns the runner."""
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=folder / "sim",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True, log_file=log)
    except SystemExit as error:
        raise SimulationError(f"Icarus build failed ({error}), see {log}") from None
    return runner


def run_jobs(folder, jobs, runner=None):
    """Run the jobs in one Icarus process; returns one result per job."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = runner or build(folder)
    job_file = folder / "jobs.json"
    result_file = folder / "results.json"
    job_file.write_text(json.dumps(jobs, indent=1))
    result_file.unlink(missing_ok=True)
    log = folder / "sim.log"
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    saved = list(sys.path)
    sys.path[:] = [str(ROOT), *(entry for entry in saved if entry and entry != str(ROOT))]
    try:
        xml = runner.test(test_module="benches.cocotb_logic.scenarios", hdl_toplevel=TOP,
                          build_dir=folder / "sim", test_dir=folder, results_xml=str(folder / "results.xml"),
                          timescale=("1ns", "1ps"), log_file=log,
                          extra_env={"MIXLOCK_JOBS": str(job_file), "MIXLOCK_RESULTS": str(result_file)})
    except SystemExit as error:
        raise SimulationError(f"simulation failed ({error}), see {log}") from None
    finally:
        sys.path[:] = saved
    if not Path(xml).exists():
        raise SimulationError(f"the simulation ended without results, see {log}")
    tests, failed = get_results(xml)
    if tests != 1 or failed or not result_file.exists():
        raise SimulationError(f"cocotb reported {failed} of {tests} failed, see {log}")
    results = json.loads(result_file.read_text())
    if len(results) != len(jobs):
        raise SimulationError(f"{len(results)} results for {len(jobs)} jobs")
    return results
