"""Logic bench: the calibration logic in Icarus closed around the loop model, and the reset test."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from measure.places import place

from .cocotb_logic.cases import Cases
from .cocotb_logic.cold_start import ColdStart, cold_start
from .cocotb_logic.runner import ROOT, SimulationError, rtl_sources, run_jobs

__all__ = ["ColdStart", "cold_start", "main"]

UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
# Icarus processes side by side, each running a share of the jobs
PARTS = 4


class BenchError(RuntimeError):
    pass


def reset_test(folder):
    """Run the Icarus reset test; returns its unknown_outputs figure."""
    image = folder / "reset_tb.vvp"
    bench = ROOT / "tests" / "rtl" / "reset_tb.sv"
    if not bench.exists():
        raise BenchError("tests/rtl/reset_tb.sv is missing")
    command = ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, rtl_sources()), str(bench)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_run.log").write_text(run.stdout + run.stderr)
    figures = UNKNOWN.findall(run.stdout)
    if run.returncode != 0 or len(figures) != 1:
        raise BenchError(f"reset test exited {run.returncode} with {len(figures)} unknown_outputs lines")
    return int(figures[0])


def counted_jobs(folder, jobs):
    """run_jobs holding one of the machine's places (measure/places.py)."""
    with place():
        return run_jobs(folder, jobs)


def run_parts(folder, jobs, parts=PARTS):
    """The jobs in up to `parts` Icarus processes side by side; results in job order, and the cycles
    with an unknown output summed over the processes.

    Every job resets the logic and builds its own plant, so a job's result does
    not depend on the jobs run before it in the same process. The shares are
    interleaved, so that the long cold starts of each corner spread over the
    processes.
    """
    groups = [jobs[index::parts] for index in range(parts)]
    groups = [group for group in groups if group]
    with ProcessPoolExecutor(max_workers=len(groups)) as pool:
        futures = [pool.submit(counted_jobs, folder / f"cocotb_{index}", group)
                   for index, group in enumerate(groups)]
        outputs = [future.result() for future in futures]
    by_name = {result["name"]: result for output in outputs for result in output}
    if len(by_name) != len(jobs):
        raise SimulationError(f"{len(by_name)} distinct results for {len(jobs)} jobs")
    return [by_name[job["name"]] for job in jobs], sum(output[-1]["unknown_cycles"] for output in outputs)


def plant_factory(fit_path, ndiv):
    from model import Plant, load_fit
    return Plant(load_fit(fit_path), ndiv, seed=1, noise=False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fits", type=Path, default=ROOT / "tests" / "cases",
                        help="folder holding fit_slow.json, fit_tt.json and fit_fast.json")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    options = parser.parse_args(argv)
    folder = options.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        unknown = reset_test(folder)
    except (BenchError, subprocess.TimeoutExpired, SimulationError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")

    fits = {corner: options.fits / f"fit_{corner}.json" for corner in ("slow", "tt", "fast")}
    missing = [str(path) for path in fits.values() if not path.exists()]
    if missing:
        print(f"missing fit files: {', '.join(missing)}", file=sys.stderr)
        return 1
    from model import FitError, load_fit
    try:
        for path in fits.values():
            load_fit(path)
    except FitError as error:
        print(f"fit file refused: {error}", file=sys.stderr)
        return 1
    cases = Cases({corner: path.resolve() for corner, path in fits.items()}, folder, plant_factory)
    jobs = cases.build()
    try:
        results, unknown_cycles = run_parts(folder, jobs)
    except SimulationError as error:
        print(f"cocotb run failed: {error}", file=sys.stderr)
        return 1
    outcomes = cases.judge(results, unknown_cycles)

    for outcome in outcomes:
        print(f"case {outcome.name} {'pass' if outcome.passed else 'FAIL'}: {outcome.detail}")
    # a run that never locked has no finite figure and is shown on its case line
    for name, value in cases.figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.3f}")
    print(f"failures = {sum(not outcome.passed for outcome in outcomes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
