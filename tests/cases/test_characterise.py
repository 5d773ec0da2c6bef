# ==============================================================================
# test_characterise.py -- model parameters from synthetic pin currents
# ==============================================================================

import math

import numpy as np
import pytest

from costel.characterise import Load, characterise, output_load
from costel.patterns import levels_pattern
from costel.wave import MeasureError, Wave

UI, T0, STEP = 200e-12, 1e-9, 0.5e-12
LOAD   = Load(49.0, 0.35e-12)
PINS   = ("v(pinp)", "v(pinn)")
SENSE  = ("i(vsp)", "i(vsn)")
CENTRE = "v(ct)"

KNOWN = {
    "p": dict(transition=6.0e-3, steady=4.0e-3, release=30e-15, release_tau=40e-12,
              edge_charge=60e-15, tail=150e-15, tail_tau=100e-12),
    "n": dict(transition=5.4e-3, steady=3.7e-3, release=20e-15, release_tau=40e-12,
              edge_charge=35e-15, tail=110e-15, tail_tau=100e-12),
}
LATENCY, EDGE, VCM = 450e-12, 20e-12, 0.6
RUN_SHIFT = 9e-12


# ------------------------------------------------------------------------------
# Synthetic driver: the model's own equations at a fine step
# ------------------------------------------------------------------------------

def synthetic(halves=KNOWN, swap_pins=False, stop_bits=None, run_shift=RUN_SHIFT) -> Wave:
    bits = np.array(levels_pattern())
    count = len(bits) if stop_bits is None else stop_bits
    time = np.arange(0.0, T0 + (len(bits) + 3) * UI, STEP)
    crossing = T0 + UI / 2 + LATENCY + np.arange(len(bits)) * UI

    # Transitions after two equal bits cross later by the shift
    run_end = np.r_[False, False, (bits[2:] != bits[1:-1]) & (bits[1:-1] == bits[:-2])]
    crossing[run_end] += run_shift
    ramp = EDGE / 0.6

    # Polarity ramp and bit state
    polarity = np.full(time.size, float(bits[0]))
    state = np.zeros(time.size, dtype=int)                 # 1 on transition bits
    edge  = np.zeros(time.size, dtype=bool)                # first step of a transition bit
    for k in range(1, len(bits)):
        after = time >= crossing[k]
        state[after] = int(bits[k] != bits[k - 1])
        if bits[k] != bits[k - 1]:
            edge[np.argmax(after)] = True
        if bits[k] != bits[k - 1]:
            share = np.clip((time - crossing[k] + ramp / 2) / ramp, 0, 1)
            moving = time >= crossing[k] - ramp / 2
            polarity[moving] = share[moving] if bits[k] else 1 - share[moving]

    magnitude = {}
    for side, half in halves.items():
        settle, fresh, values = 1.0, 0.0, np.empty(time.size)
        decay = math.exp(-STEP / half["release_tau"])
        for j in range(time.size):
            fresh = 1.0 if edge[j] else fresh * decay
            extra = half["edge_charge"] / half["release_tau"] * fresh
            if state[j]:
                settle *= decay
                values[j] = half["transition"] + half["release"] / half["release_tau"] * settle + extra
            else:
                settle = 1 - (1 - settle) * math.exp(-STEP / half["tail_tau"])
                values[j] = half["steady"] + half["tail"] / half["tail_tau"] * (1 - settle) + extra
        magnitude[side] = values

    plus  = polarity * magnitude["p"] - (1 - polarity) * magnitude["n"]
    minus = (1 - polarity) * magnitude["p"] - polarity * magnitude["n"]
    if swap_pins:
        plus, minus = minus, plus

    # Pin voltages with ripple, so the termination and capacitance terms count
    ripple = 0.05 * np.sin(2 * np.pi * time / 130e-12)
    vplus, vminus = VCM + 0.2 + ripple, VCM - 0.2 - ripple
    probe = []
    for current, voltage in ((plus, vplus), (minus, vminus)):
        probe.append(current - (voltage - VCM) / LOAD.resistance
                     - LOAD.capacitance * np.gradient(voltage, time))
    data = np.column_stack([time, vplus, vminus, probe[0], probe[1], np.full(time.size, VCM)])
    if stop_bits is not None:
        data = data[time < T0 + LATENCY + count * UI]
    return Wave("synthetic", ["time", *PINS, *SENSE, CENTRE], data)


def measured(wave: Wave):
    return characterise(wave, np.array(levels_pattern()), UI, T0, "high", PINS, SENSE, CENTRE, LOAD)


@pytest.fixture(scope="module")
def drive():
    return measured(synthetic())


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["p", "n"])
def test_levels(drive, side):
    half = getattr(drive, side)
    assert half.transition == pytest.approx(KNOWN[side]["transition"], rel=0.01)
    assert half.steady == pytest.approx(KNOWN[side]["steady"], rel=0.01)


@pytest.mark.parametrize("side", ["p", "n"])
def test_charges(drive, side):
    half = getattr(drive, side)
    assert half.tail == pytest.approx(KNOWN[side]["tail"], rel=0.1)
    assert half.tail_tau == pytest.approx(KNOWN[side]["tail_tau"], rel=0.15)
    assert half.release == pytest.approx(KNOWN[side]["release"], abs=8e-15)
    shared = (KNOWN["p"]["edge_charge"] + KNOWN["n"]["edge_charge"]) / 2
    assert half.edge_charge == pytest.approx(shared, abs=5e-15)


def test_timing(drive):
    assert drive.latency == pytest.approx(LATENCY, abs=2e-12)
    assert drive.run_shift == pytest.approx(RUN_SHIFT, abs=1e-12)
    assert drive.edge == pytest.approx(EDGE, abs=2e-12)
    assert drive.common == pytest.approx(VCM, abs=1e-6)


def test_earlier_run_end():
    early = measured(synthetic(run_shift=-RUN_SHIFT))
    assert early.run_shift == pytest.approx(-RUN_SHIFT, abs=1e-12)
    assert early.latency == pytest.approx(LATENCY, abs=2e-12)
    assert early.p.release == pytest.approx(KNOWN["p"]["release"], abs=8e-15)


def test_halves_in_both_orders():
    swapped = measured(synthetic({"p": KNOWN["n"], "n": KNOWN["p"]}))
    assert swapped.p.transition == pytest.approx(KNOWN["n"]["transition"], rel=0.01)
    assert swapped.n.transition == pytest.approx(KNOWN["p"]["transition"], rel=0.01)
    assert swapped.p.tail == pytest.approx(KNOWN["n"]["tail"], rel=0.1)
    assert swapped.n.tail == pytest.approx(KNOWN["p"]["tail"], rel=0.1)


def test_slow_release_keeps_levels():
    # A release twice as slow as a bit leaves the edge charge in the level
    slow = {side: {**half, "release_tau": 400e-12} for side, half in KNOWN.items()}
    found = measured(synthetic(slow))
    for side in ("p", "n"):
        half = getattr(found, side)
        assert half.transition == pytest.approx(KNOWN[side]["transition"], rel=0.05)
        assert half.steady == pytest.approx(KNOWN[side]["steady"], rel=0.01)
        assert half.edge_charge == 0.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_swapped_pins_fail():
    with pytest.raises(MeasureError, match="polarity"):
        measured(synthetic(swap_pins=True))


def test_truncated_wave_fails():
    with pytest.raises(MeasureError):
        measured(synthetic(stop_bits=40))


# ------------------------------------------------------------------------------
# Output load from an AC run
# ------------------------------------------------------------------------------

def ac_wave(resistance, capacitance):
    frequency = np.linspace(10e6, 4e9, 41)
    impedance = 1 / (1 / resistance + 2j * np.pi * frequency * capacitance)
    return Wave("ac", ["frequency", "zr", "zi"],
                np.column_stack([frequency, impedance.real, impedance.imag]))


def test_output_load():
    load = output_load(ac_wave(49.8, 0.37e-12), "zr", "zi", 10e6, 2.5e9)
    assert load.resistance == pytest.approx(49.8, rel=1e-3)
    assert load.capacitance == pytest.approx(0.37e-12, rel=1e-3)


def test_output_load_not_rc_fails():
    with pytest.raises(MeasureError, match="parallel RC"):
        output_load(ac_wave(49.8, -0.37e-12), "zr", "zi", 10e6, 2.5e9)


def test_output_load_short_sweep_fails():
    with pytest.raises(MeasureError, match="needs"):
        output_load(ac_wave(49.8, 0.37e-12), "zr", "zi", 10e6, 5e9)
