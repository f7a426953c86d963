from .loop import PH_ERR_WINDOW, Cycle, Filter, Loop, Run, settling_time
from .openloop import open_loop, open_loop_gain
from .params import FitError, LoopParams

__all__ = ["Cycle", "Filter", "FitError", "Loop", "LoopParams", "PH_ERR_WINDOW", "Run",
           "open_loop", "open_loop_gain", "settling_time"]
