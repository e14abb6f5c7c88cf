from .calibration import (LARGEST_STEP_PS, LIMIT_RESET, TRIM_RESET, Calibrated, Calibration, Decision, PhaseMap,
                          SelfTest, Sensor, calibrate, decide, largest_step, limit_steps, offset_bits, offset_value,
                          search_offset, self_test)
from .fit import Fit, FitError
from .linear import LinearLoop, pole_time_constant_s
from .oscillator import ConstantOscillator, CurveOscillator, LinearOscillator
from .startup import (Lock, LockDetector, Ramp, Search, band_search, cal_clk_levels, count_slips, lock_time,
                      paired_errors, power_up, start_errors, temperature_ramp)
from .timeloop import Circuit, Loop, ModelError, agreement_pct, nearest_errors, step_response

__all__ = [
    "LARGEST_STEP_PS", "LIMIT_RESET", "TRIM_RESET", "Calibrated", "Calibration", "Decision", "PhaseMap", "SelfTest",
    "Sensor", "calibrate", "decide", "largest_step", "limit_steps", "offset_bits", "offset_value", "search_offset",
    "self_test",
    "Fit", "FitError", "LinearLoop", "pole_time_constant_s",
    "ConstantOscillator", "CurveOscillator", "LinearOscillator",
    "Lock", "LockDetector", "Ramp", "Search", "band_search", "cal_clk_levels", "count_slips", "lock_time",
    "paired_errors", "power_up", "start_errors", "temperature_ramp",
    "Circuit", "Loop", "ModelError", "agreement_pct", "nearest_errors", "step_response",
]
