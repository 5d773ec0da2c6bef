# ==============================================================================
# loop.py -- phase margin from a broken-loop AC run
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .wave import MeasureError, Wave


@dataclass
class Margin:
    name:      str
    crossover: float
    phase:     float
    dc_gain:   float


def phase_margin(name: str, frequency: np.ndarray, gain: np.ndarray) -> Margin:
    if len(frequency) < 3:
        raise MeasureError(f"{name}: fewer than three frequency points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{name}: frequencies must be positive and rising")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"{name}: loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is "
                           "not above 1 (loop broken or sign wrong)")
    if gain[0].real <= 0:
        raise MeasureError(f"{name}: loop gain at {frequency[0]:.3g} Hz has phase "
                           f"{np.degrees(np.angle(gain[0])):.1f} deg, so the loop is not negative "
                           "feedback there")

    # Each fall through unity counts, and the worst margin stands
    phase = np.unwrap(np.angle(gain))
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if falls.size == 0:
        raise MeasureError(f"{name}: loop gain stays above 1 up to {frequency[-1]:.3g} Hz")

    worst = None
    for k in falls:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossing = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
        margin = 180.0 + np.degrees(phase[k] + share * (phase[k + 1] - phase[k]))
        if worst is None or margin < worst.phase:
            worst = Margin(name, float(crossing), float(margin), float(magnitude[0]))
    return worst


def loop_gain(wave: Wave, drive: str, back: str) -> np.ndarray:
    """T = -v(back)/v(drive) from the real and imaginary columns NAME_re and NAME_im."""
    def column(name):
        return wave.column(f"{name}_re") + 1j * wave.column(f"{name}_im")

    driven = column(drive)
    if np.any(np.abs(driven) == 0):
        raise MeasureError(f"{wave.path}: drive {drive!r} is zero at some frequency")
    return -column(back) / driven
