import math
import random
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .analysis import TraceError, falling_index, first_index, settle_time
from .harness import TREF_PS
from .runner import run_jobs

PHASE_TOLERANCE = 100e-12
FINAL_CYCLES = 100
HOLD_CYCLES = 200
MAX_CYCLES = 3000


@dataclass
class ColdStart:
    cold_start_us: float
    band: int
    dac: int
    gain: int
    cal_fail: bool
    locked: bool


def cold_start_job(name, fit_path, ndiv, seed, noise=True):
    """A calibration from reset that runs until lock has held, with a gate phase drawn from seed."""
    gate_shift = random.Random(seed).uniform(0, TREF_PS) * 1e-12
    return {"name": name, "kind": "calibrate", "fit": str(Path(fit_path).resolve()), "ndiv": ndiv,
            "seed": seed, "gate_shift_s": gate_shift, "max_cycles": MAX_CYCLES, "hold": HOLD_CYCLES,
            "noise": noise}


def cold_start_result(result):
    """Settling time from reset release to within 100 ps of the final phase, and the chosen codes.

    The final phase is the mean over the last 100 cycles of the run. A run
    that ends unlocked reads an infinite time.
    """
    trace = result["trace"]
    times = np.asarray(trace["time_ps"], dtype=float)
    start = first_index(list(times > result["release_ps"]), True)
    if start is None:
        raise TraceError("no cycle after reset release")
    cal_fail = 1 in trace["cal_fail"][start:]
    locked = trace["locked"][-1] == 1 and not cal_fail
    # each row's error is taken at the end of its period
    ends = (times[start:] + TREF_PS - result["release_ps"]) * 1e-12
    settle = settle_time(ends, trace["error_s"][start:], PHASE_TOLERANCE, FINAL_CYCLES) if locked else math.inf
    close = falling_index(trace["mute"], start)
    row = close if close is not None else len(times) - 1
    return ColdStart(cold_start_us=float(settle * 1e6), band=trace["band"][row], dac=trace["dac"][row],
                     gain=trace["gain"][row], cal_fail=cal_fail, locked=locked)


def cold_start(fit_path, ndiv, seed, folder=None, noise=True):
    """Calibrate the logic from reset around the plant of one fit file; runs Icarus in folder.

    Without a folder a temporary one is used and removed afterwards. The DAC
    code returned is the one the loop closes at. Without noise the plant runs
    noiseless, and the fit may then hold no noise section.
    """
    from model import load_fit

    # a bad fit file raises FitError here rather than inside the simulator
    load_fit(fit_path)
    scratch = folder is None
    folder = Path(tempfile.mkdtemp(prefix="cold_start_")) if scratch else Path(folder)
    try:
        (result,) = run_jobs(folder, [cold_start_job("cold_start", fit_path, ndiv, seed, noise)])
        return cold_start_result(result)
    finally:
        if scratch:
            shutil.rmtree(folder, ignore_errors=True)
