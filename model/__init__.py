from .fit import Fit, FitError, load_fit, parse_fit, worst_index
from .plant import Cycle, Engine, Plant
from .logic import Accumulator
from .closed import ClosedLoop, LockError, settle, step_response

__all__ = [
    "Fit",
    "FitError",
    "load_fit",
    "parse_fit",
    "worst_index",
    "Cycle",
    "Engine",
    "Plant",
    "Accumulator",
    "ClosedLoop",
    "LockError",
    "settle",
    "step_response",
]
