# ==============================================================================
# measure.py -- eye and level figures from driver waveforms
# ==============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .wave import MeasureError, Trace, Wave

LATENCY_SPAN  = 12.0     # UI
LATENCY_STEPS = 50       # per UI
EYE_PHASES    = 100
LEVEL_WINDOW  = (0.3, 0.7)
CM_WINDOW     = 1e-9     # s
CM_STEP       = 1e-12    # s


# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------

def find_latency(trace: Trace, bits: np.ndarray, ui: float, t0: float,
                 skip: int = 0, minimum: int = 8) -> float:
    signed = 2.0 * bits - 1.0
    index  = np.arange(skip, len(bits))
    delays = np.arange(int(LATENCY_SPAN * LATENCY_STEPS) + 1) * (ui / LATENCY_STEPS)

    start  = t0 + delays[:, None] + index[None, :] * ui
    stop   = start + ui
    fits   = (start >= trace.time[0]) & (stop <= trace.time[-1])
    counts = fits.sum(axis=1)
    usable = counts >= minimum
    if not usable.any():
        best = int(counts.max(initial=0))
        raise MeasureError(f"waveform covers at most {best} bits after the skip, "
                           f"need {minimum}")

    # Whole-bit means give a score that peaks sharply at the bit centre, where
    # point samples would give a flat top wherever the eye is open.
    first  = trace.time[0]
    means  = trace.mean(np.where(fits, start, first), np.where(fits, stop, first + ui))
    score  = np.where(fits, means * signed[index], 0.0).sum(axis=1) / np.maximum(counts, 1)
    score  = np.where(usable, score, -np.inf)
    best   = int(np.argmax(score))

    latency = delays[best]
    if 0 < best < len(delays) - 1 and usable[best - 1] and usable[best + 1]:
        left, middle, right = score[best - 1:best + 2]
        curve = left - 2 * middle + right
        if curve < 0:
            latency += 0.5 * (left - right) / curve * (ui / LATENCY_STEPS)
    return float(latency)


def covered_bits(wave: Wave, count: int, ui: float, origin: float, skip: int = 0) -> np.ndarray:
    index = np.arange(skip, count)
    fits  = (origin + index * ui >= wave.start) & (origin + (index + 1) * ui <= wave.stop)
    return index[fits]


def differential(wave: Wave, pos: str, neg: str) -> tuple[Trace, Trace]:
    plus, minus = wave.column(pos), wave.column(neg)
    return Trace(wave.time, plus - minus), Trace(wave.time, (plus + minus) / 2)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

@dataclass
class CommonModeSwing:
    low:  float
    high: float

    @property
    def span(self) -> float:
        return self.high - self.low

    def figures(self) -> dict:
        return {
            "cm_ac_mvpp":    self.span * 1e3,
            "cm_ac_low_mv":  self.low * 1e3,
            "cm_ac_high_mv": self.high * 1e3,
        }


@dataclass
class Eye:
    latency:   float
    phase:     float
    height:    float
    jitter:    float
    errors:    int
    cm_offset: float
    bits:      int
    cm_ac:     CommonModeSwing | None = None

    def figures(self) -> dict:
        figures = {
            "height_mv":    self.height * 1e3,
            "jitter_ps":    self.jitter * 1e12,
            "errors":       self.errors,
            "cm_offset_mv": self.cm_offset * 1e3,
            "bits":         self.bits,
        }
        if self.cm_ac is not None:
            figures.update(self.cm_ac.figures())
        return figures


def fold_spread(times: np.ndarray, origin: float, ui: float) -> float:
    phase    = ((times - origin) / ui) % 1.0
    centre   = np.angle(np.exp(2j * np.pi * phase).mean()) / (2 * np.pi)
    offset   = (phase - centre + 0.5) % 1.0 - 0.5
    return float((offset.max() - offset.min()) * ui)


def running_mean_swing(common: Trace, start: float, stop: float, vdd: float,
                       window: float = CM_WINDOW, step: float = CM_STEP) -> CommonModeSwing:
    if stop - start < window:
        raise MeasureError(f"{(stop - start) * 1e9:.3g} ns of judged bits is shorter than the "
                           f"{window * 1e9:.3g} ns common-mode window")
    count = int(math.floor((stop - start - window) / step)) + 1
    first = start + np.arange(count) * step
    means = common.mean(first, first + window) - vdd / 2
    return CommonModeSwing(low=float(means.min()), high=float(means.max()))


def judged_bits(wave: Wave, diff: Trace, bits: np.ndarray, ui: float, t0: float, skip: int,
                minimum: int, label: str = "") -> tuple[float, np.ndarray]:
    """The latency of diff and the indices of the judged bits that the wave covers."""
    try:
        latency = find_latency(diff, bits, ui, t0, skip, minimum)
    except MeasureError as error:
        raise MeasureError(f"{wave.path}: {label}{error} (file truncated?)") from None
    origin = t0 + latency
    index  = covered_bits(wave, len(bits), ui, origin, skip)
    if len(index) < minimum:
        raise MeasureError(f"{wave.path}: {label}covers {len(index)} of {len(bits) - skip} bits "
                           f"after the skip, need {minimum}")
    return latency, index


def pin_common_mode(wave: Wave, bits: np.ndarray, ui: float, t0: float, pins: tuple[str, str],
                    vdd: float, skip: int, minimum: int) -> CommonModeSwing:
    # The pins lead the far end by the channel delay, so they get their own latency
    diff, common = differential(wave, *pins)
    latency, index = judged_bits(wave, diff, bits, ui, t0, skip, minimum, "output pins: ")
    origin = t0 + latency
    return running_mean_swing(common, origin + index[0] * ui, origin + (index[-1] + 1) * ui, vdd)


def measure_eye(wave: Wave, bits: np.ndarray, ui: float, t0: float, pos: str, neg: str,
                vdd: float, skip: int = 0, pins: tuple[str, str] | None = None) -> Eye:
    judged = len(bits) - skip
    if judged < 8:
        raise MeasureError(f"pattern has {judged} bits after skipping {skip}, need at least 8")
    minimum = max(8, math.ceil(judged / 2))

    diff, common   = differential(wave, pos, neg)
    latency, index = judged_bits(wave, diff, bits, ui, t0, skip, minimum)
    origin = t0 + latency
    ones = bits[index] == 1
    if ones.all() or not ones.any():
        raise MeasureError("measured bits must hold both ones and zeros")

    # Vertical opening at each phase
    phases  = (np.arange(EYE_PHASES) + 0.5) / EYE_PHASES
    samples = diff.at(origin + (index[None, :] + phases[:, None]) * ui)
    heights = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    best    = int(np.argmax(heights))
    chosen  = samples[best]
    errors  = int(np.count_nonzero(chosen[ones] <= 0) + np.count_nonzero(chosen[~ones] >= 0))

    # Crossing spread, edges bounding the measured bits
    start, stop = origin + index[0] * ui, origin + (index[-1] + 1) * ui
    crossings = diff.crossings(start - ui / 2, stop + ui / 2)
    if len(crossings) < 2:
        raise MeasureError(f"{wave.path}: fewer than two zero crossings in the measured bits")

    return Eye(
        latency   = latency,
        phase     = float(phases[best] * ui),
        height    = float(heights[best]),
        jitter    = fold_spread(crossings, origin, ui),
        errors    = errors,
        cm_offset = float(common.mean(start, stop)) - vdd / 2,
        bits      = len(index),
        cm_ac     = None if pins is None else pin_common_mode(wave, bits, ui, t0, pins, vdd,
                                                               skip, minimum),
    )


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

RANGES  = ("high", "low")
NOMINAL = {"high": 0.600, "low": 0.300}     # transition swing, Vppd


@dataclass
class BitClasses:
    run_start: np.ndarray
    plain:     np.ndarray
    steady:    np.ndarray


def classify(bits: np.ndarray) -> BitClasses:
    count    = len(bits)
    previous = np.r_[-1, bits[:-1]]
    before   = np.r_[-1, -1, bits[:-2]] if count > 1 else np.array([-1])
    after    = np.r_[bits[1:], -1]
    k        = np.arange(count)

    # Bit 1 is left out: nothing says what came before bit 0
    change    = (k >= 2) & (bits != previous)
    run_start = change & (previous == before)
    plain     = change & (previous != before)
    steady    = (k >= 1) & (bits == previous) & (after != bits)
    return BitClasses(run_start, plain, steady)


def check_pattern(bits: np.ndarray) -> BitClasses:
    classes = classify(bits)
    for name, mask in (("steady", classes.steady), ("run-start transition", classes.run_start),
                       ("plain transition", classes.plain)):
        for value in (1, 0):
            if not (mask & (bits == value)).any():
                what = "no two equal bits in a row" if name == "steady" else "check the lead-in and runs"
                raise MeasureError(f"pattern has no {name} {value} bit ({what})")
    return classes


@dataclass
class Levels:
    range:          str
    latency:        float
    swing:          float
    emphasis:       float
    swing_plain:    float
    emphasis_plain: float
    swing_steady:   float

    @property
    def swing_worst(self) -> float:
        nominal = NOMINAL[self.range]
        return max(self.swing, self.swing_plain, key=lambda swing: abs(swing - nominal))

    def figures(self) -> dict:
        r = self.range
        return {
            f"swing_{r}_mvppd":       self.swing_worst * 1e3,
            f"emph_{r}_db":           self.emphasis,
            f"swing_{r}_run_mvppd":   self.swing * 1e3,
            f"swing_{r}_plain_mvppd": self.swing_plain * 1e3,
            f"swing_{r}_steady_mvppd": self.swing_steady * 1e3,
            f"emph_{r}_plain_db":     self.emphasis_plain,
        }


def wave_range(wave: Wave, column: str, vdd: float, t0: float) -> str:
    values = wave.column(column)
    inside = values[wave.time >= t0]
    if inside.size == 0:
        inside = values[-1:]
    if (inside > vdd / 2).all():
        return "high"
    if (inside < vdd / 2).all():
        return "low"
    raise MeasureError(f"{wave.path}: range column {column!r} changes inside the file "
                       f"({inside.min():.3g} to {inside.max():.3g} V)")


def measure_levels(wave: Wave, bits: np.ndarray, ui: float, t0: float, pos: str, neg: str,
                   range_column: str, vdd: float) -> Levels:
    classes = check_pattern(bits)
    which   = wave_range(wave, range_column, vdd, t0)
    diff, _ = differential(wave, pos, neg)

    try:
        latency = find_latency(diff, bits, ui, t0, 0, max(8, math.ceil(len(bits) / 2)))
    except MeasureError as error:
        raise MeasureError(f"{wave.path}: {error} (file truncated?)") from None
    origin = t0 + latency
    index  = covered_bits(wave, len(bits), ui, origin)
    if len(index) < len(bits):
        raise MeasureError(f"{wave.path}: covers {len(index)} of {len(bits)} bits after a "
                           f"latency of {latency * 1e12:.1f} ps; the whole pattern is needed")

    k     = np.arange(len(bits))
    level = diff.mean(origin + (k + LEVEL_WINDOW[0]) * ui, origin + (k + LEVEL_WINDOW[1]) * ui)

    def swing(mask: np.ndarray) -> float:
        return float(level[mask & (bits == 1)].mean() - level[mask & (bits == 0)].mean())

    def emphasis(transition: float, steady: float, name: str) -> float:
        if transition <= 0 or steady <= 0:
            raise MeasureError(f"{wave.path}: {name} swing {transition * 1e3:.1f} mV over steady "
                               f"{steady * 1e3:.1f} mV is not positive (polarity?)")
        return 20 * math.log10(transition / steady)

    steady = swing(classes.steady)
    run    = swing(classes.run_start)
    plain  = swing(classes.plain)
    return Levels(
        range          = which,
        latency        = latency,
        swing          = run,
        emphasis       = emphasis(run, steady, "run-start transition"),
        swing_plain    = plain,
        emphasis_plain = emphasis(plain, steady, "plain transition"),
        swing_steady   = steady,
    )


def measure_ranges(waves: list[Wave], bits: np.ndarray, ui: float, t0: float, pos: str,
                   neg: str, range_column: str, vdd: float) -> list[Levels]:
    check_pattern(bits)
    found: dict[str, Levels] = {}
    for wave in waves:
        result = measure_levels(wave, bits, ui, t0, pos, neg, range_column, vdd)
        if result.range in found:
            raise MeasureError(f"{wave.path}: second run at the {result.range} range")
        found[result.range] = result
    return [found[name] for name in RANGES if name in found]
