# ==============================================================================
# characterise.py -- model parameters from transistor driver runs
# ==============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .measure import LEVEL_WINDOW, classify, find_latency
from .wave import MeasureError, Trace, Wave

FULL_RUN  = 8            # bits of a full run
TAU_SPAN  = (2e-12, 3.0)  # s, and UI: the range searched for a time constant
EDGE_APART = 0.1          # least relative difference of the edge charge's two weights


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Half:
    transition:  float   # A
    steady:      float   # A
    release:     float   # C, above the transition current after a full run
    release_tau: float   # s
    edge_charge: float   # C, above the transition current on every transition
    tail:        float   # C, above the steady current after a change to repeated bits
    tail_tau:    float   # s


@dataclass
class Drive:
    range:   str
    p:       Half
    n:       Half
    latency: float       # s, clock edge to the output crossing
    run_shift: float     # s, later crossing of a transition that ends a run
    edge:    float       # s, 20-80% of the differential current
    common:  float       # V

    def figures(self) -> dict:
        figures = {}
        for side, half in (("p", self.p), ("n", self.n)):
            r = f"{side}_{self.range}"
            figures.update({
                f"it_{r}_ma":  half.transition * 1e3,
                f"is_{r}_ma":  half.steady * 1e3,
                f"qr_{r}_fc":  half.release * 1e15,
                f"tr_{r}_ps":  half.release_tau * 1e12,
                f"qe_{r}_fc":  half.edge_charge * 1e15,
                f"qf_{r}_fc":  half.tail * 1e15,
                f"tf_{r}_ps":  half.tail_tau * 1e12,
            })
        figures[f"latency_{self.range}_ps"] = self.latency * 1e12
        figures[f"run_shift_{self.range}_ps"] = self.run_shift * 1e12
        figures[f"edge_{self.range}_ps"]    = self.edge * 1e12
        figures[f"vcm_{self.range}_mv"]     = self.common * 1e3
        return figures


@dataclass
class Load:
    resistance:  float   # ohm, each pin to the centre tap
    capacitance: float   # F, each pin to ground


# ------------------------------------------------------------------------------
# Output impedance of the stage
# ------------------------------------------------------------------------------

def output_load(wave: Wave, real: str, imag: str, low: float, high: float) -> Load:
    """Each pin's parallel R and C from an AC run driven by 1 A into that pin."""
    frequency = wave.time
    impedance = wave.column(real) + 1j * wave.column(imag)
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise MeasureError(f"{wave.path}: needs {low:.3g} to {high:.3g} Hz, "
                           f"has {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    admittance = 1 / impedance
    conductance = float(np.interp(low, frequency, admittance.real))
    susceptance = float(np.interp(high, frequency, admittance.imag))
    if conductance <= 0 or susceptance <= 0:
        raise MeasureError(f"{wave.path}: output admittance {conductance:.3g} S, "
                           f"{susceptance:.3g} S is not a parallel RC")
    return Load(1 / conductance, susceptance / (2 * math.pi * high))


# ------------------------------------------------------------------------------
# Pin currents
# ------------------------------------------------------------------------------

def pin_currents(wave: Wave, pins: tuple[str, str], sense: tuple[str, str], centre: str,
                 load: Load) -> tuple[np.ndarray, np.ndarray]:
    """Current each pin pushes into its termination, capacitance and pad."""
    time, middle = wave.time, wave.column(centre)
    currents = []
    for pin, probe in zip(pins, sense):
        voltage = wave.column(pin)
        currents.append(wave.column(probe) + (voltage - middle) / load.resistance
                        + load.capacitance * np.gradient(voltage, time))
    return currents[0], currents[1]


# ------------------------------------------------------------------------------
# Ramp weighting of a release
# ------------------------------------------------------------------------------

def ramp_moments(tau: float, ramp: float, length: float) -> tuple[float, float]:
    """Share of a release e^(-t/tau)/tau seen through the second half of the
    polarity ramp (2w - 1 = min(1, 2t/ramp)) over a bit, and its mean time."""
    t = np.linspace(0.0, length, 4001)
    weight = np.minimum(1.0, 2 * t / ramp) * np.exp(-t / tau) / tau
    share  = np.trapezoid(weight, t)
    return float(share), float(np.trapezoid(weight * t, t) / share)


def fit_tau(mean_time: float, ramp: float, length: float, weighted: bool) -> float:
    """Time constant whose (ramp-weighted) release has the measured mean time."""
    low, high = TAU_SPAN[0], TAU_SPAN[1] * length

    def moment(tau):
        if weighted:
            return ramp_moments(tau, ramp, length)[1]
        t = np.linspace(0.0, length, 4001)
        shape = np.exp(-t / tau)
        return float(np.trapezoid(shape * t, t) / np.trapezoid(shape, t))

    if not math.isfinite(mean_time) or mean_time <= moment(low):
        return low
    if mean_time >= moment(high):
        return high
    for _ in range(60):
        middle = math.sqrt(low * high)
        if moment(middle) < mean_time:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ------------------------------------------------------------------------------
# One range
# ------------------------------------------------------------------------------

def run_lengths(bits: np.ndarray) -> np.ndarray:
    """Length of the run that ends at each bit."""
    length = np.ones(len(bits), dtype=int)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            length[k] = length[k - 1] + 1
    return length


def characterise(wave: Wave, bits: np.ndarray, ui: float, t0: float, which: str,
                 pins: tuple[str, str], sense: tuple[str, str], centre: str, load: Load) -> Drive:
    classes = classify(bits)
    lengths = run_lengths(bits)
    k       = np.arange(len(bits))
    after_run = classes.run_start & (np.r_[0, lengths[:-1]] >= FULL_RUN)
    plain     = classes.plain
    steady    = classes.steady & (lengths >= FULL_RUN)
    for name, mask in (("plain transition", plain), ("transition after a full run", after_run),
                       ("steady bit after a full run", steady)):
        if not mask.any():
            raise MeasureError(f"pattern has no {name}")

    plus, minus = pin_currents(wave, pins, sense, centre, load)
    sign        = 2.0 * bits - 1.0
    difference  = Trace(wave.time, plus - minus)     # (2w - 1)(mP + mN)
    common      = Trace(wave.time, plus + minus)     # mP - mN, whatever the polarity

    # Bit boundaries at the output crossings
    rough = find_latency(difference, bits, ui, t0, 0, max(8, len(bits) // 2))
    for name, mask in (("plain transitions", plain), ("transitions after a run", after_run),
                       ("steady bits", steady)):
        where = t0 + rough + np.flatnonzero(mask) * ui
        level = difference.mean(where + LEVEL_WINDOW[0] * ui, where + LEVEL_WINDOW[1] * ui)
        if np.mean(level * sign[mask]) <= 0:
            raise MeasureError(f"{wave.path}: differential current of the {name} has the "
                               "wrong sign (polarity?)")
    def crossings(mask: np.ndarray) -> float:
        times = []
        for index in np.flatnonzero(mask):
            found = difference.crossings(t0 + rough + (index - 0.5) * ui, t0 + rough + (index + 0.5) * ui)
            if len(found) != 1:
                raise MeasureError(f"{wave.path}: bit {index}: {len(found)} crossings of the "
                                   "differential current near the transition")
            times.append(found[0] - t0 - index * ui)
        return float(np.median(times))

    # A transition that ends a run starts from the limit level, so its crossing
    # moves against that of a plain transition, by a corner-dependent amount
    delay = crossings(plain)
    run_shift = crossings(after_run) - delay
    start = t0 + delay + k * ui
    if start[-1] + ui > wave.stop:
        raise MeasureError(f"{wave.path}: ends at {wave.stop * 1e9:.3f} ns, before the last bit "
                           "(file truncated?)")

    def middle(trace: Trace, mask: np.ndarray, signed: bool) -> float:
        values = trace.mean(start[mask] + LEVEL_WINDOW[0] * ui, start[mask] + LEVEL_WINDOW[1] * ui)
        return float(np.mean(values * sign[mask] if signed else values))

    sum_transition, diff_transition = middle(difference, plain, True), middle(common, plain, False)
    sum_steady, diff_steady = middle(difference, steady, True), middle(common, steady, False)
    if sum_transition <= 0 or sum_steady <= 0:
        raise MeasureError(f"{wave.path}: differential current {sum_transition * 1e3:.2f} mA on "
                           f"transitions, {sum_steady * 1e3:.2f} mA steady (polarity?)")

    # Edge, 20-80% of the transition swing
    edges = []
    for index in np.flatnonzero(plain):
        level = 0.6 * sum_transition * sign[index]
        shifted = Trace(wave.time, (difference.value - level) * sign[index])
        early = Trace(wave.time, (difference.value + level) * sign[index])
        late_cross  = shifted.crossings(start[index] - ui / 2, start[index] + ui / 2)
        early_cross = early.crossings(start[index] - ui / 2, start[index] + ui / 2)
        if len(late_cross) == 0 or len(early_cross) == 0:
            raise MeasureError(f"{wave.path}: bit {index}: edge does not reach 20% and 80%")
        edges.append(late_cross[0] - early_cross[0])
    edge = float(np.median(edges))
    ramp = edge / 0.6

    # Release after a full run, over the bit up to the end of its level window
    # because the next edge starts before the bit ends
    window = LEVEL_WINDOW[1] * ui
    t = np.linspace(0.0, window, 401)

    def shape(trace: Trace, mask: np.ndarray, signed: bool, shift: float = 0.0) -> np.ndarray:
        return np.mean([trace.at(start[i] + shift + t) * (sign[i] if signed else 1.0)
                        for i in np.flatnonzero(mask)], axis=0)

    # Each release is taken from its own crossing, so the shift is not read as charge
    excess = shape(difference, after_run, True, run_shift) - shape(difference, plain, True)
    seen = float(np.trapezoid(excess, t))
    mean_time = float(np.trapezoid(excess * t, t)) / seen if seen != 0 else math.nan
    release_tau = fit_tau(mean_time, ramp, window, True)
    release_sum = seen / ramp_moments(release_tau, ramp, window)[0]
    release_diff = float(np.trapezoid(shape(common, after_run, False, run_shift)
                                      - shape(common, plain, False), t))

    # Edge charge: what a whole transition bit carries above its flat level,
    # whose mid-bit mean also holds part of the edge charge's decay.  The flat
    # level loses a quarter ramp at each end of the bit.  It is shared equally
    # by the halves, since the common-mode current at an edge is ruled by the
    # skew between the P and N legs' switching, not by either half's charge.
    charge = float(np.mean([(difference.integral(start[i] + ui) - difference.integral(start[i]))
                            * sign[i] for i in np.flatnonzero(plain)]))
    in_window = (math.exp(-LEVEL_WINDOW[0] * ui / release_tau)
                 - math.exp(-LEVEL_WINDOW[1] * ui / release_tau)) \
        / ((LEVEL_WINDOW[1] - LEVEL_WINDOW[0]) * ui)
    # A release as slow as a bit weighs the edge charge in the bit's integral
    # almost as it weighs it in the level window, so the two cannot be told
    # apart and the edge charge is left in the level
    weight = ramp_moments(release_tau, ramp, ui)[0]
    apart = weight - in_window * (ui - ramp / 2)
    edge_sum = (charge - sum_transition * (ui - ramp / 2)) / apart \
        if apart > EDGE_APART * weight else 0.0
    sum_transition -= edge_sum * in_window

    # Tail after a change to repeated bits.  It is taken against the level of
    # the run's bits 4 to 6, since the last bit already carries the next edge's
    # first movement, which would swamp the tail's mean time.
    tails, moments, tails_common, spans = [], [], [], []
    for index in np.flatnonzero(classes.run_start | plain):
        stop = index + 1
        while stop < len(bits) and bits[stop] == bits[index]:
            stop += 1
        if stop - index < FULL_RUN:
            continue
        first, settled, last = start[index + 1], start[stop - 4], start[stop - 1]
        base = float(difference.mean(settled, last)) * sign[index]
        base_common = float(common.mean(settled, last))
        t = np.linspace(0.0, settled - first, 1601)
        excess = difference.at(first + t) * sign[index] - base
        tails.append(float(np.trapezoid(excess, t)))
        moments.append(float(np.trapezoid(excess * t, t)))
        tails_common.append(float(np.trapezoid(common.at(first + t) - base_common, t)))
        spans.append(settled - first)
    span = float(np.mean(spans))
    tail_sum = float(np.mean(tails))
    tail_mean = float(np.mean(moments)) / tail_sum if tail_sum != 0 else math.nan
    tail_tau = fit_tau(tail_mean, ramp, span, False)
    kept = 1 - math.exp(-span / tail_tau)
    tail_sum /= kept
    tail_diff = float(np.mean(tails_common)) / kept

    def half(side: float) -> Half:
        return Half(
            transition  = (sum_transition + side * diff_transition) / 2,
            steady      = (sum_steady + side * diff_steady) / 2,
            release     = (release_sum + side * release_diff) / 2,
            release_tau = release_tau,
            edge_charge = edge_sum / 2,
            tail        = (tail_sum + side * tail_diff) / 2,
            tail_tau    = tail_tau,
        )

    level = wave.column(centre)
    inside = (wave.time >= start[0]) & (wave.time <= start[-1] + ui)
    return Drive(range=which, p=half(+1), n=half(-1), latency=delay - ui / 2, run_shift=run_shift,
                 edge=edge, common=float(level[inside].mean()))


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def parameters(drives: dict[str, Drive], load: Load, timing: str = "high") -> dict[str, float]:
    """Parameter values of model/costel_tx.sv, by name."""
    values = {}
    for which, drive in drives.items():
        for side, half in (("P", drive.p), ("N", drive.n)):
            suffix = f"{side}_{which.upper()}"
            values.update({
                f"IT_{suffix}": half.transition,
                f"IS_{suffix}": half.steady,
                f"QR_{suffix}": half.release,
                f"TR_{suffix}": half.release_tau,
                f"QE_{suffix}": half.edge_charge,
                f"QF_{suffix}": half.tail,
                f"TF_{suffix}": half.tail_tau,
            })
        values[f"RUN_SHIFT_{which.upper()}"] = drive.run_shift
    chosen = drives[timing]
    values.update({"EDGE": chosen.edge, "LATENCY": chosen.latency, "VCM": chosen.common,
                   "R_TERM": load.resistance, "C_OUT": load.capacitance})
    return values
