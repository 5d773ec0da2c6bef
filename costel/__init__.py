# ==============================================================================
# __init__.py -- Costel waveform measurements
# ==============================================================================

from .measure import (Eye, Levels, check_pattern, classify, find_latency, measure_eye,
                      measure_levels, measure_ranges)
from .wave import MeasureError, Trace, Wave, read_bits, read_wave

__all__ = [
    "Eye", "Levels", "MeasureError", "Trace", "Wave",
    "check_pattern", "classify", "find_latency", "measure_eye", "measure_levels",
    "measure_ranges", "read_bits", "read_wave",
]
