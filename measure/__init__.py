from .base import MeasureError
from .wave import read_wrdata
from .edges import crossings
from .lock import phase_errors, lock_error_ps, quadrature_offset_ps, settle_ns, settled_lock_window_ns
from .codes import preset_error_mhz, step_error_pct
from .spur import SPUR_FLOOR_DBC, spur_dbc
from .phase import counts_per_period, edges_from_phase
from .duty import duty_percent, worst_duty
from .power import average_current, average_power_mw, block_power_mw
from .spice import check_log, parse_figures, run_deck

__all__ = [
    "MeasureError",
    "read_wrdata",
    "crossings",
    "phase_errors",
    "lock_error_ps",
    "quadrature_offset_ps",
    "settle_ns",
    "settled_lock_window_ns",
    "preset_error_mhz",
    "step_error_pct",
    "SPUR_FLOOR_DBC",
    "spur_dbc",
    "counts_per_period",
    "edges_from_phase",
    "duty_percent",
    "worst_duty",
    "average_current",
    "average_power_mw",
    "block_power_mw",
    "check_log",
    "parse_figures",
    "run_deck",
]
