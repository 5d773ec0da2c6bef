# ==============================================================================
# test_sweeps.py -- RANGE step and held-data measurements
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from costel import MeasureError, Wave
from costel import sweeps

UI      = 200e-12
T0      = 1e-9
VDD     = 1.2
LATENCY = 150e-12
TAU     = 60e-9
HELD_TAU = 10e-9


# ------------------------------------------------------------------------------
# Synthetic driver output
# ------------------------------------------------------------------------------

def driver_wave(bits, amplitude, common, control=None, flip=(), swap=False):
    """Flat bit levels: 0.3 V on a transition, 0.2 V on a repeat, scaled by amplitude(t)."""
    bits = np.asarray(bits)
    previous = np.r_[bits[0], bits[:-1]]
    times, plus, minus, ranges = [], [], [], []
    for k, bit in enumerate(bits):
        start = T0 + LATENCY + k * UI
        size = (0.3 if bit != previous[k] else 0.2) * amplitude(start + UI / 2)
        sign = 1 if bit else -1
        if k in flip:
            sign = -sign
        level = sign * size * (-1 if swap else 1)
        middle = common(start + UI / 2)
        for share in (0.05, 0.95):
            times.append(start + share * UI)
            plus.append(middle + level / 2)
            minus.append(middle - level / 2)
            ranges.append(control(start + share * UI) if control else VDD)
    data = np.column_stack([times, plus, minus, ranges])
    return Wave("synthetic", ["time", "v(lp)", "v(ln)", "v(range)"], data)


BITS  = np.array(sweeps.range_step_pattern())
DOWN  = T0 + (16 + 2 * 127) * UI
UP    = DOWN + 20 * 127 * UI


def range_control(t):
    return VDD if t < DOWN or t >= UP else 0.0


def range_amplitude(t):
    if t < DOWN:
        return 1.0
    if t < UP:
        return 0.5 + 0.2 * math.exp(-(t - DOWN) / TAU)
    return 1.0 - 0.2 * math.exp(-(t - UP) / TAU)


def range_common(t):
    return VDD / 2 + (0.03 * math.exp(-(t - DOWN) / TAU) if DOWN <= t < UP else 0.0)


def range_wave(**changes):
    return driver_wave(BITS, changes.pop("amplitude", range_amplitude), changes.pop("common", range_common),
                       changes.pop("control", range_control), **changes)


def range_figures(**changes):
    wave = range_wave(**changes)
    return sweeps.measure_range_step(wave, BITS, UI, T0, "v(lp)", "v(ln)", "v(range)", VDD)


# ------------------------------------------------------------------------------
# RANGE steps
# ------------------------------------------------------------------------------

def test_range_step_levels_and_settling():
    figures = range_figures()
    assert figures["errors"] == 0
    assert figures["swing_before_mvppd"] == pytest.approx(600, rel=1e-3)
    assert figures["swing_low_mvppd"] == pytest.approx(300, rel=1e-3)
    assert figures["emph_low_db"] == pytest.approx(20 * math.log10(1.5), abs=0.01)
    # Level error 0.4 exp(-t/tau) after the fall, 0.2 exp(-t/tau) after the rise, 2% band
    assert figures["settle_swing_low_ns"] == pytest.approx(TAU * math.log(20) * 1e9, abs=0.5)
    assert figures["settle_swing_back_ns"] == pytest.approx(TAU * math.log(10) * 1e9, abs=0.5)
    assert figures["settle_cm_low_ns"] == pytest.approx(TAU * math.log(6) * 1e9, abs=0.5)
    assert figures["settle_cm_back_ns"] == 0
    assert figures["settled_low"] == figures["settled_back"] == 1
    assert figures["cm_peak_low_mv"] == pytest.approx(30, abs=0.5)
    assert figures["swing_peak_low_pct"] == pytest.approx(40, abs=1)
    assert figures["swing_peak_back_pct"] == pytest.approx(-20, abs=1)


def test_range_step_counts_wrong_bits():
    figures = range_figures(flip={400, 3000})
    assert figures["errors"] == 2
    assert (figures["errors_high"], figures["errors_low"], figures["errors_back"]) == (0, 1, 1)
    # A swapped pair is found one bit late in the 0101 preamble, so about half fail
    swapped = range_figures(swap=True)
    assert swapped["errors"] > swapped["bits"] // 4


# Bit k ends at T0 + LATENCY + (k + 1) UI; the fall is at bit 270, the rise at bit 2810
def bit_end(k):
    return T0 + LATENCY + (k + 1) * UI


def test_range_step_valid_data():
    clean = range_figures()
    assert clean["valid_low_ns"] == clean["valid_back_ns"] == 0

    # Edges as found on the sampled RANGE column
    (down, _), (up, _) = sweeps.range_edges(range_wave(), "v(range)", VDD)
    figures = range_figures(flip={300, 400, 100, 2900, 3000})
    assert figures["valid_low_ns"] == pytest.approx((bit_end(400) - down) * 1e9, abs=1e-3)
    assert figures["valid_back_ns"] == pytest.approx((bit_end(3000) - up) * 1e9, abs=1e-3)
    assert figures["settled_low"] == figures["settled_back"] == 1

    # An error late in the window is not trusted
    late = range_figures(flip={2700})
    assert late["valid_low_ns"] == pytest.approx((bit_end(2700) - down) * 1e9, abs=1e-3)
    assert late["settled_low"] == 0


def test_range_step_common_mode_window():
    def common(t):
        if DOWN <= t < UP:
            return VDD / 2 + 0.1 * math.exp(-(t - DOWN) / TAU)
        if t >= UP:
            return VDD / 2 - 0.08 * math.exp(-(t - UP) / TAU)
        return VDD / 2

    figures = range_figures(common=common)
    # 0.1 exp(-t/tau) falls to 40 mV after tau ln 2.5, 0.08 exp(-t/tau) after tau ln 2
    assert figures["cm_within_low_ns"] == pytest.approx(TAU * math.log(2.5) * 1e9, abs=0.3)
    assert figures["cm_within_back_ns"] == pytest.approx(TAU * math.log(2) * 1e9, abs=0.3)
    assert figures["cm_peak_low_mv"] == pytest.approx(100, abs=1)
    assert figures["cm_peak_back_mv"] == pytest.approx(-80, abs=1)

    # The plain case stays within 30 mV
    clean = range_figures()
    assert clean["cm_within_low_ns"] == clean["cm_within_back_ns"] == 0


def test_common_mode_window_of_a_step():
    time = np.array([0.0, 10e-9, 10e-9, 30e-9])
    trace = sweeps.Trace(time, np.array([0.7, 0.7, 0.6, 0.6]))
    # The centred 1 ns mean leaves 0.6 +/- 0.04 until 0.1 ns after the step
    assert sweeps.time_within(trace, 0.6, 0.04, 5e-9, 25e-9) == pytest.approx(5.1e-9, abs=1e-12)
    assert sweeps.time_within(trace, 0.6, 0.04, 12e-9, 25e-9) == 0
    # Never inside: the whole span
    assert sweeps.time_within(trace, 0.5, 0.04, 5e-9, 25e-9) == pytest.approx(20e-9)
    with pytest.raises(MeasureError, match="running mean"):
        sweeps.time_within(trace, 0.6, 0.04, 5e-9, 29.8e-9)


def test_range_step_truncated_wave_fails():
    wave = range_wave()
    cut = wave.time < UP + 100 * UI
    short = Wave("truncated", wave.names, wave.data[cut])
    with pytest.raises(MeasureError):
        sweeps.measure_range_step(short, BITS, UI, T0, "v(lp)", "v(ln)", "v(range)", VDD)


def test_range_step_garbled_wave_fails(tmp_path):
    wave = range_wave()
    lines = [" ".join(wave.names)] + [" ".join(f"{x:.6e}" for x in row) for row in wave.data]
    lines[5000] = lines[5000].rsplit(" ", 1)[0] + " 1.2O"
    path = tmp_path / "range_step.txt"
    path.write_text("\n".join(lines) + "\n")
    bits = tmp_path / "range_step.bits"
    bits.write_text("".join(map(str, BITS)) + "\n")
    done = subprocess.run([sys.executable, "-m", "costel.sweeps", "range-step", "--wave", str(path),
                           "--bits", str(bits), "--range", "v(range)", "--ui", "200e-12", "--t0", "1e-9",
                           "--pos", "v(lp)", "--neg", "v(ln)", "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert " = " not in done.stdout


def test_range_step_run_too_short():
    def slow(t):
        if DOWN <= t < UP:
            return 0.5 + 0.2 * math.exp(-(t - DOWN) / (20 * TAU))
        return range_amplitude(t)

    figures = range_figures(amplitude=slow)
    assert figures["settled_low"] == 0
    assert figures["settled_back"] == 1


def test_range_step_needs_both_edges():
    with pytest.raises(MeasureError, match="fall once and rise once"):
        range_figures(control=lambda t: VDD)


# ------------------------------------------------------------------------------
# Held data
# ------------------------------------------------------------------------------

HELD_BITS = np.array([1] * 500 + sweeps.prbs7() * 4 + [0, 1, 0, 1])
FIRST     = 500 + 7
HELD_END  = T0 + LATENCY + FIRST * UI


def held_amplitude(t):
    return 1.0 if t < HELD_END else 1.0 - 0.1 * math.exp(-(t - HELD_END) / HELD_TAU)


def held_figures(**changes):
    wave = driver_wave(HELD_BITS, changes.pop("amplitude", held_amplitude),
                       lambda t: VDD / 2 - 0.01, **changes)
    return sweeps.measure_held(wave, HELD_BITS, UI, T0, "v(lp)", "v(ln)", VDD, 500)


def test_held_first_transitions():
    figures = held_figures()
    assert figures["errors"] == 0
    assert figures["settled_swing_mvppd"] == pytest.approx(600, rel=1e-3)
    assert -10 < figures["first_swing_error_pct"] < -6
    assert figures["cm_held_mv"] == pytest.approx(-10, abs=0.01)
    assert figures["level_held_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["settle_swing_ns"] == pytest.approx(HELD_TAU * math.log(5) * 1e9, abs=0.5)
    assert figures["swing_peak_pct"] < 0
    assert figures["settled"] == 1


def test_held_counts_wrong_bits():
    assert held_figures(flip={FIRST + 3})["errors"] == 1


def test_held_needs_a_held_run():
    wave = driver_wave(HELD_BITS, held_amplitude, lambda t: VDD / 2)
    with pytest.raises(MeasureError, match="must all be equal"):
        sweeps.measure_held(wave, HELD_BITS, UI, T0, "v(lp)", "v(ln)", VDD, 520)


# ------------------------------------------------------------------------------
# Inputs and signoff output
# ------------------------------------------------------------------------------

def test_missing_wave_fails(tmp_path):
    bits = tmp_path / "held.bits"
    bits.write_text("".join(map(str, HELD_BITS)) + "\n")
    done = subprocess.run([sys.executable, "-m", "costel.sweeps", "held", "--wave", str(tmp_path / "none.txt"),
                           "--bits", str(bits), "--held", "500", "--ui", "200e-12", "--t0", "1e-9",
                           "--pos", "v(lp)", "--neg", "v(ln)", "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not found" in done.stderr
    assert " = " not in done.stdout


def test_garbled_wave_fails(tmp_path):
    wave = tmp_path / "held.txt"
    wave.write_text(" time v(lp) v(ln)\n 0 0.6 0.6\n 1e-9 0.6 oops\n")
    bits = tmp_path / "held.bits"
    bits.write_text("".join(map(str, HELD_BITS)) + "\n")
    done = subprocess.run([sys.executable, "-m", "costel.sweeps", "held", "--wave", str(wave),
                           "--bits", str(bits), "--held", "500", "--ui", "200e-12", "--t0", "1e-9",
                           "--pos", "v(lp)", "--neg", "v(ln)", "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_read_summary():
    text = ("levels ff_hot_low: swing_high_mvppd=552.71, emph_high_db=3.6817, swing_low_mvppd=-1.5e-3\n"
            "Not a sign-off.\n")
    figures, fault = sweeps.read_summary(text, "levels", "ff_hot_low")
    assert fault == ""
    assert figures == {"swing_high_mvppd": 552.71, "emph_high_db": 3.6817, "swing_low_mvppd": -1.5e-3}

    text = ("cm ss_cold_bcs: the post of bench cm exited with 1: costel cm: error: Dn is +12 mV\n"
            "Not a sign-off.\n")
    figures, fault = sweeps.read_summary(text, "cm", "ss_cold_bcs")
    assert figures == {}
    assert fault.startswith("the post of bench cm exited with 1")

    text = "levels sf: ngspice: Error: unknown subckt: xdut.xcore.xcm.xrz\nNot a sign-off.\n"
    figures, fault = sweeps.read_summary(text, "levels", "sf")
    assert figures == {}
    assert fault.startswith("ngspice: Error")

    figures, fault = sweeps.read_summary("SIGNOFF ERROR: no such corner\n", "cm", "sf")
    assert figures == {}
    assert "SIGNOFF ERROR" in fault


def test_limit_text():
    assert sweeps.limit_text({"min": 255, "max": 345}) == "255 to 345"
    assert sweeps.limit_text({"max": 1000}) == "at most 1000"
    assert sweeps.limit_text({"min": 55}) == "at least 55"


def test_netlists_names_the_drawn_cells():
    from costel.sweeps import netlists
    settings = {"cell": [{"name": "outstage", "layout": "a.gds"}, {"name": "predrv"},
                         {"name": "cmota", "layout": "b.gds"}]}
    assert netlists(settings) == "schematic blocks, extracted outstage and cmota"
    assert netlists({"cell": [{"name": "outstage", "layout": "a.gds"}]}) == \
        "schematic blocks, extracted outstage"
    assert netlists({}) == "schematic blocks"
