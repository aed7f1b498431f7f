"""Phase-domain model of the DLL, sampled once a reference cycle."""

from . import sequence
from .analysis import (ModelError, bandwidth_ratio, duty_error_pct, exact_bandwidth, lock_points,
                       period_step_response, search_band, worst_lock_cycles)
from .core import CONTROLS, FLAGS, Core
from .params import ParameterError, Params, load_corner

__all__ = ["CONTROLS", "FLAGS", "Core", "ModelError", "ParameterError", "Params", "bandwidth_ratio",
           "duty_error_pct", "exact_bandwidth", "load_corner", "lock_points", "period_step_response",
           "search_band", "sequence", "worst_lock_cycles"]
