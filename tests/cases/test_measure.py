# ==============================================================================
# test_measure.py -- eye and level measurements on synthetic waveforms
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from costel import MeasureError, classify, measure_eye, measure_ranges, read_bits, read_wave

UI   = 200e-12
T0   = 1e-9
VDD  = 1.2
SKIP = 16


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def prbs7() -> list[int]:
    state, bits = 0x7F, []
    for _ in range(127):
        bit   = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


EYE_BITS   = [k % 2 for k in range(SKIP)] + prbs7()
LEVEL_BITS = [int(c) for c in "0101010" + "1111111100000000" * 3]


def write_bits(path: Path, bits) -> Path:
    text = "".join(map(str, bits))
    lines = [text[i:i + 40] for i in range(0, len(text), 40)]
    path.write_text("# synthetic pattern\n" + "\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def edges(levels, origin, rise, shift=None, shape="linear"):
    """Breakpoints of a waveform stepping between bit levels at the bit boundaries."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        before, after = levels[k - 1], levels[k]
        if before == after:
            continue
        boundary = origin + k * UI + (shift[k] if shift is not None else 0.0)
        # Put the zero crossing on the boundary; a same-sign step is centred on it
        share = -before / (after - before) if before * after < 0 else 0.5
        start = boundary - share * rise
        steps = np.linspace(0.0, 1.0, 17 if shape == "cosine" else 2)
        ramp  = (1 - np.cos(np.pi * steps)) / 2 if shape == "cosine" else steps
        times.extend(start + steps * rise)
        values.extend(before + (after - before) * ramp)
    end = origin + (len(levels) + 2) * UI
    times.append(end)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def sample(times, values, seed=1):
    """Resample on a non-uniform grid that keeps every breakpoint."""
    rng  = np.random.default_rng(seed)
    grid = np.cumsum(rng.uniform(2e-12, 9e-12, int(times[-1] / 2e-12)))
    grid = np.unique(np.concatenate([times, grid[grid < times[-1]]]))
    return grid, np.interp(grid, times, values)


def write_wave(path: Path, time, columns: dict) -> Path:
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names).rstrip() + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{x:.8e}".rjust(15) for x in row) + "\n")
    return path


def write_eye(path, levels, latency, common, rise=60e-12, shift=None, shape="cosine",
              names=("v(farp)", "v(farn)")):
    time, diff = sample(*edges(levels, T0 + latency, rise, shift, shape))
    cm = np.full_like(time, common)
    return write_wave(path, time, {names[0]: cm + diff / 2, names[1]: cm - diff / 2,
                                   "v(range)": np.full_like(time, VDD)})


def level_wave(path, bits, latency, level_of, range_volts):
    classes = classify(np.array(bits))
    levels  = []
    for k, bit in enumerate(bits):
        if classes.run_start[k]:
            size = level_of["run_start"]
        elif classes.plain[k] or k < 2:
            size = level_of["plain"]
        elif classes.steady[k]:
            size = level_of["steady"]
        else:
            size = level_of["inner"]
        levels.append(size if bit else -size)
    time, diff = sample(*edges(levels, T0 + latency, 30e-12, shape="linear"))
    return write_wave(path, time, {"v(outp)": VDD / 2 + diff / 2, "v(outn)": VDD / 2 - diff / 2,
                                   "v(range)": np.full_like(time, range_volts)})


HIGH = {"run_start": 0.30, "plain": 0.25, "steady": 0.20, "inner": 0.21}
LOW  = {"run_start": 0.175, "plain": 0.14, "steady": 0.10, "inner": 0.11}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def costel(*args):
    done = subprocess.run([sys.executable, "-m", "costel", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    return done


def figures(done) -> dict:
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    result = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def eye_cli(wave, bits, pos="v(farp)", neg="v(farn)"):
    return costel("eye", "--wave", wave, "--bits", bits, "--ui", UI, "--t0", T0,
                  "--skip", SKIP, "--pos", pos, "--neg", neg, "--vdd", VDD)


def levels_cli(waves, bits):
    return costel("levels", "--wave", *waves, "--bits", bits, "--ui", UI, "--t0", T0,
                  "--pos", "v(outp)", "--neg", "v(outn)", "--range", "v(range)", "--vdd", VDD)


def fails(done, text):
    assert done.returncode != 0
    assert done.stdout == ""
    assert text in done.stderr, done.stderr


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

@pytest.fixture
def eye_bits(tmp_path):
    return write_bits(tmp_path / "prbs7.bits", EYE_BITS)


@pytest.fixture
def clean_eye(tmp_path):
    levels = [0.2 if bit else -0.2 for bit in EYE_BITS]
    return write_eye(tmp_path / "clean.txt", levels, 3.37 * UI, VDD / 2 + 0.012)


def test_prbs7_period():
    text = "".join(map(str, prbs7()))
    assert text.count("1") == 64
    assert "1111111" in text and "11111111" not in text + text
    assert "000000" in text and "0000000" not in text + text


def test_clean_eye(clean_eye, eye_bits):
    eye = measure_eye(read_wave(clean_eye), read_bits(eye_bits), UI, T0, "v(farp)", "v(farn)",
                      VDD, SKIP)
    assert eye.latency == pytest.approx(3.37 * UI, abs=3e-12)
    assert eye.height == pytest.approx(0.400, abs=1e-3)
    assert eye.jitter < 0.5e-12
    assert eye.errors == 0
    assert eye.cm_offset == pytest.approx(0.012, abs=5e-5)
    assert eye.bits == 127


def test_clean_eye_cli(clean_eye, eye_bits):
    done = eye_cli(clean_eye, eye_bits)
    result = figures(done)
    assert list(result) == ["height_mv", "jitter_ps", "errors", "cm_offset_mv", "bits"]
    assert result["height_mv"] == pytest.approx(400.0, abs=1.0)
    assert result["jitter_ps"] < 0.5
    assert result["errors"] == 0
    assert result["cm_offset_mv"] == pytest.approx(12.0, abs=0.05)
    assert result["bits"] == 127


def test_isi_and_jitter(tmp_path, eye_bits):
    amplitude, tap, wobble = 0.2, -0.05, 6e-12
    signed = [2 * bit - 1 for bit in EYE_BITS]
    levels = [amplitude * b + tap * a for a, b in zip([signed[0]] + signed[:-1], signed)]
    # Rising edges late, falling edges early
    shift  = [wobble if (k and signed[k] > signed[k - 1]) else -wobble
              for k in range(len(signed))]
    wave   = write_eye(tmp_path / "isi.txt", levels, 5.5 * UI, VDD / 2 - 0.008, rise=40e-12,
                       shift=shift, shape="linear")

    eye = measure_eye(read_wave(wave), read_bits(eye_bits), UI, T0, "v(farp)", "v(farn)",
                      VDD, SKIP)
    assert eye.height == pytest.approx(2 * (amplitude - abs(tap)), abs=1e-3)
    assert eye.jitter == pytest.approx(2 * wobble, abs=0.3e-12)
    assert eye.errors == 0

    result = figures(eye_cli(wave, eye_bits))
    assert result["height_mv"] == pytest.approx(300.0, abs=1.0)
    assert result["jitter_ps"] == pytest.approx(12.0, abs=0.3)
    assert result["cm_offset_mv"] == pytest.approx(-8.0, abs=0.05)


def test_swapped_polarity(clean_eye, eye_bits):
    result = figures(eye_cli(clean_eye, eye_bits, pos="v(farn)", neg="v(farp)"))
    assert result["errors"] > 40
    assert result["height_mv"] < 0
    assert result["bits"] == 127


def test_column_names_fold_case(clean_eye, eye_bits):
    result = figures(eye_cli(clean_eye, eye_bits, pos="V(FARP)", neg="V(FARN)"))
    assert result["errors"] == 0


# ------------------------------------------------------------------------------
# Common mode at the output pins
# ------------------------------------------------------------------------------

PIN_LATENCY = 1.6 * UI
PINS        = ("v(outp)", "v(outn)")


def pin_eye(path, common_of):
    """Far-end and pin columns on one time grid, the pins carrying common_of(time)."""
    levels = [0.2 if bit else -0.2 for bit in EYE_BITS]
    far_time, far = edges(levels, T0 + 3.37 * UI, 60e-12, shape="cosine")
    pin_time, pin = edges(levels, T0 + PIN_LATENCY, 30e-12, shape="cosine")
    corners = np.unique(np.concatenate([far_time, pin_time]))
    time, _ = sample(corners, np.zeros_like(corners), seed=3)
    far  = np.interp(time, far_time, far)
    pin  = np.interp(time, pin_time, pin)
    cm   = common_of(time)
    return write_wave(path, time, {"v(farp)": VDD / 2 + far / 2, "v(farn)": VDD / 2 - far / 2,
                                   "v(outp)": cm + pin / 2, "v(outn)": cm - pin / 2,
                                   "v(range)": np.full_like(time, VDD)})


def pin_cli(wave, bits, *pins):
    return costel("eye", "--wave", wave, "--bits", bits, "--ui", UI, "--t0", T0,
                  "--skip", SKIP, "--pos", "v(farp)", "--neg", "v(farn)", "--vdd", VDD,
                  *(f"--pin-{side}={name}" for side, name in zip(("pos", "neg"), pins)))


def test_common_mode_step(tmp_path, eye_bits):
    # A 30 mV step halfway through the PRBS7 part, and a large excursion in the
    # preamble that the judged bits leave out
    middle  = T0 + PIN_LATENCY + (SKIP + 60) * UI
    pulse   = (T0 + 2 * UI, T0 + 10 * UI)
    def common(time):
        inside = (time > pulse[0]) & (time < pulse[1])
        return VDD / 2 - 0.010 + 0.030 * (time > middle) + 0.200 * inside
    wave = pin_eye(tmp_path / "step.txt", common)

    result = figures(pin_cli(wave, eye_bits, *PINS))
    assert list(result)[:5] == ["height_mv", "jitter_ps", "errors", "cm_offset_mv", "bits"]
    assert result["cm_ac_mvpp"] == pytest.approx(30.0, abs=0.05)
    assert result["cm_ac_low_mv"] == pytest.approx(-10.0, abs=0.05)
    assert result["cm_ac_high_mv"] == pytest.approx(20.0, abs=0.05)
    assert result["errors"] == 0


def test_common_mode_running_mean(tmp_path, eye_bits):
    # The 1 ns mean of a sine of period T has the amplitude times sin(pi W/T)/(pi W/T)
    amplitude, period = 0.020, 8e-9
    wave = pin_eye(tmp_path / "sine.txt",
                   lambda time: VDD / 2 + amplitude * np.sin(2 * np.pi * time / period))
    bits = read_bits(eye_bits)
    eye  = measure_eye(read_wave(wave), bits, UI, T0, "v(farp)", "v(farn)", VDD, SKIP, PINS)
    shrink = np.sinc(1e-9 / period)
    assert eye.cm_ac.span == pytest.approx(2 * amplitude * shrink, rel=2e-3)
    assert eye.cm_ac.high == pytest.approx(amplitude * shrink, rel=2e-3)
    assert eye.cm_offset == pytest.approx(0.0, abs=2e-3)


def test_common_mode_missing_column(clean_eye, eye_bits):
    fails(pin_cli(clean_eye, eye_bits, *PINS), "no column 'v(outp)'")
    fails(pin_cli(clean_eye, eye_bits, "v(farp)"), "--pin-pos and --pin-neg go together")


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_bit_classes():
    classes = classify(np.array([0, 1, 0, 1, 1, 1, 0, 0]))
    assert classes.plain.nonzero()[0].tolist() == [2, 3]
    assert classes.run_start.nonzero()[0].tolist() == [6]
    assert classes.steady.nonzero()[0].tolist() == [5, 7]


@pytest.fixture
def level_files(tmp_path):
    bits = write_bits(tmp_path / "levels.bits", LEVEL_BITS)
    high = level_wave(tmp_path / "high.txt", LEVEL_BITS, 2.6 * UI, HIGH, VDD)
    low  = level_wave(tmp_path / "low.txt", LEVEL_BITS, 2.9 * UI, LOW, 0.0)
    return bits, high, low


EXPECTED = {
    "swing_high_mvppd":        500.0,
    "emph_high_db":            20 * math.log10(600 / 400),
    "swing_high_run_mvppd":    600.0,
    "swing_high_plain_mvppd":  500.0,
    "swing_high_steady_mvppd": 400.0,
    "emph_high_plain_db":      20 * math.log10(500 / 400),
    "swing_low_mvppd":         350.0,
    "emph_low_db":             20 * math.log10(350 / 200),
    "swing_low_run_mvppd":     350.0,
    "swing_low_plain_mvppd":   280.0,
    "swing_low_steady_mvppd":  200.0,
    "emph_low_plain_db":       20 * math.log10(280 / 200),
}


@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_levels_both_orders(level_files, order):
    bits, high, low = level_files
    waves  = [high, low] if order == "high_first" else [low, high]
    result = figures(levels_cli(waves, bits))
    assert list(result) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, abs=0.02), name
    assert result["emph_high_db"] == pytest.approx(3.52, abs=0.01)


def test_levels_worst_swing_either_case(level_files):
    # High range: the 0101 swing is the farther from 600; low range: the run-end swing from 300
    bits, high, low = level_files
    results = measure_ranges([read_wave(high), read_wave(low)], read_bits(bits), UI, T0,
                             "v(outp)", "v(outn)", "v(range)", VDD)
    assert results[0].swing_worst == pytest.approx(results[0].swing_plain)
    assert results[1].swing_worst == pytest.approx(results[1].swing)


def test_levels_function(level_files):
    bits, high, low = level_files
    results = measure_ranges([read_wave(low), read_wave(high)], read_bits(bits), UI, T0,
                             "v(outp)", "v(outn)", "v(range)", VDD)
    assert [r.range for r in results] == ["high", "low"]
    assert results[0].latency == pytest.approx(2.6 * UI, abs=4e-12)
    assert results[1].latency == pytest.approx(2.9 * UI, abs=4e-12)
    assert results[0].swing_steady == pytest.approx(0.400, abs=1e-4)
    assert results[1].swing == pytest.approx(0.350, abs=1e-4)


def test_levels_single_file(level_files):
    bits, _, low = level_files
    result = figures(levels_cli([low], bits))
    assert list(result) == [name for name in EXPECTED if "_low_" in name]


def test_levels_same_range_twice(level_files):
    bits, high, _ = level_files
    fails(levels_cli([high, high], bits), "second run at the high range")


def test_levels_range_changes(tmp_path, level_files):
    bits, high, _ = level_files
    lines = high.read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[-1] = "0.00000000e+00"
    lines[middle] = " " + " ".join(fields)
    wave = tmp_path / "mixed.txt"
    wave.write_text("\n".join(lines) + "\n")
    fails(levels_cli([wave], bits), "changes inside the file")


def test_levels_no_steady_bit(tmp_path):
    bits = [k % 2 for k in range(40)]
    path = write_bits(tmp_path / "alternating.bits", bits)
    wave = level_wave(tmp_path / "alt.txt", bits, 2.0 * UI, HIGH, VDD)
    fails(levels_cli([wave], path), "no steady")


def test_levels_truncated(tmp_path, level_files):
    bits, high, _ = level_files
    cut  = T0 + 2.6 * UI + (len(LEVEL_BITS) - 3) * UI
    wave = read_wave(high)
    keep = wave.time <= cut
    short = write_wave(tmp_path / "short.txt", wave.time[keep],
                       {name: wave.column(name)[keep] for name in wave.names[1:]})
    fails(levels_cli([short], bits), "whole pattern")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_eye_truncated(tmp_path, clean_eye, eye_bits):
    wave  = read_wave(clean_eye)
    keep  = wave.time <= T0 + 3.37 * UI + (SKIP + 50) * UI
    short = write_wave(tmp_path / "short.txt", wave.time[keep],
                       {name: wave.column(name)[keep] for name in wave.names[1:]})
    fails(eye_cli(short, eye_bits), "truncated")


def rewrite(source: Path, target: Path, line: int, text: str) -> Path:
    lines = source.read_text().splitlines()
    lines[line] = text
    target.write_text("\n".join(lines) + "\n")
    return target


def test_garbled_row(tmp_path, clean_eye, eye_bits):
    wave = rewrite(clean_eye, tmp_path / "garbled.txt", 40,
                   " 1.00000000e-10  6.0000e-01  abc  1.2")
    fails(eye_cli(wave, eye_bits), "line 41: not a number: 'abc'")


def test_short_row(tmp_path, clean_eye, eye_bits):
    wave = rewrite(clean_eye, tmp_path / "short_row.txt", 40, " 1.00000000e-10  6.0e-01")
    fails(eye_cli(wave, eye_bits), "line 41: 2 fields, header has 4")


def test_empty_file(tmp_path, eye_bits):
    wave = tmp_path / "empty.txt"
    wave.write_text("")
    fails(eye_cli(wave, eye_bits), "empty waveform file")


def test_missing_file(tmp_path, eye_bits):
    fails(eye_cli(tmp_path / "absent.txt", eye_bits), "not found")


def test_file_errors(tmp_path, clean_eye):
    header = tmp_path / "header.txt"
    header.write_text(" time  v(farp)  v(farn)\n")
    with pytest.raises(MeasureError, match="header without data"):
        read_wave(header)

    headless = tmp_path / "headless.txt"
    headless.write_text(" 0.0 0.6 0.6\n 1e-12 0.6 0.6\n")
    with pytest.raises(MeasureError, match="header of vector names"):
        read_wave(headless)

    backwards = rewrite(clean_eye, tmp_path / "backwards.txt", 30,
                        " 0.00000000e+00  6.0e-01  6.0e-01  1.2")
    with pytest.raises(MeasureError, match="line 31: time goes backwards"):
        read_wave(backwards)

    with pytest.raises(MeasureError, match="no column 'v\\(outp\\)'"):
        read_wave(clean_eye).column("v(outp)")

    bits = tmp_path / "bad.bits"
    bits.write_text("# header\n0101 0121\n")
    with pytest.raises(MeasureError, match="line 2: unexpected character '2'"):
        read_bits(bits)
