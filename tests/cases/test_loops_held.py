# ==============================================================================
# test_loops_held.py -- phase margin, held states, common mode and start-up
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from costel.held import check_held, read_point, settle_time
from costel.loop import phase_margin
from costel.wave import MeasureError, read_wave

VDD = 1.2


def costel(*args):
    return subprocess.run([sys.executable, "-m", "costel", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(done) -> dict:
    assert done.returncode == 0, done.stderr
    return {name: float(number) for name, number in
            (line.split(" = ") for line in done.stdout.splitlines())}


def fails(done, text):
    assert done.returncode != 0
    assert done.stdout == ""
    assert text in done.stderr, done.stderr


def write_table(path: Path, names, rows) -> Path:
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in np.atleast_2d(rows):
            handle.write(" " + " ".join(f"{x:.8e}".rjust(15) for x in row) + "\n")
    return path


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 10, 141)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    # |T| = 1 solved on a fine grid, then the phase there
    fine  = np.logspace(3, 10, 200001)
    value = two_pole(gain, first, second, fine)
    k     = np.argmin(np.abs(np.abs(value) - 1))
    return 180 + math.degrees(np.angle(value[k])), fine[k]


def test_two_pole_margin():
    gain = two_pole(1000, 1e4, 20e6)
    margin = phase_margin("two", FREQUENCY, gain)
    expected, crossing = exact_margin(1000, 1e4, 20e6)
    assert margin.phase == pytest.approx(expected, abs=0.5)
    assert margin.crossover == pytest.approx(crossing, rel=0.03)
    assert 55 < margin.phase < 70


def test_margin_tracks_second_pole():
    # A factor of 2 in the second pole moves the margin well beyond the tolerance
    low  = phase_margin("low", FREQUENCY, two_pole(1000, 1e4, 10e6)).phase
    high = phase_margin("high", FREQUENCY, two_pole(1000, 1e4, 20e6)).phase
    assert high - low > 10


def test_margin_wrong_sign():
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin("sign", FREQUENCY, -two_pole(1000, 1e4, 20e6))


def test_margin_no_crossover():
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin("flat", FREQUENCY[:40], two_pole(1000, 1e4, 20e6)[:40])


def test_margin_below_one():
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin("small", FREQUENCY, two_pole(0.5, 1e4, 20e6))


def loop_files(tmp_path, cases, labels=("high", "low"), dn=0.4, dp=-0.4):
    waves, points = [], []
    for label, (first, second) in zip(labels, cases):
        gain  = two_pole(1000, first, second)
        drive = np.ones_like(gain)
        names = ["frequency", "cm_d_re", "cm_d_im", "cm_r_re", "cm_r_im"]
        rows  = np.column_stack([FREQUENCY, drive.real, drive.imag, (-gain).real, (-gain).imag])
        waves.append(f"{write_table(tmp_path / f'ac_{label}.txt', names, rows)}:{label}")
        names = ["scale", "cm_dnp", "cm_dnn", "cm_dpp", "cm_dpn", "cm_mqp", "cm_mqn"]
        row   = [VDD, VDD, VDD - dn, VDD if dp > 0 else VDD + dp, VDD - dp if dp > 0 else VDD,
                 VDD, VDD - 0.4]
        points.append(f"{write_table(tmp_path / f'op_{label}.txt', names, row)}:{label}")
    return waves, points


@pytest.mark.parametrize("order", [(20e6, 8e6), (8e6, 20e6)])
def test_loops_cli_worst_in_both_orders(tmp_path, order):
    waves, points = loop_files(tmp_path, [(1e4, order[0]), (1e4, order[1])])
    result = figures(costel("loops", "--wave", *waves, "--point", *points,
                            "--case", "cm:cm:transition", "--vdd", VDD))
    worst, _ = exact_margin(1000, 1e4, 8e6)
    assert result["cm_pm_deg"] == pytest.approx(worst, abs=0.5)
    assert result["cm_pm_deg"] == min(result["cm_high_pm_deg"], result["cm_low_pm_deg"])


def test_loops_cli_latch_not_held(tmp_path):
    waves, points = loop_files(tmp_path, [(1e4, 20e6)], labels=("high",), dn=0.05)
    fails(costel("loops", "--wave", *waves, "--point", *points,
                 "--case", "cm:cm:transition", "--vdd", VDD), "latch not held")


def test_loops_cli_wrong_state(tmp_path):
    waves, points = loop_files(tmp_path, [(1e4, 20e6)], labels=("high",))
    fails(costel("loops", "--wave", *waves, "--point", *points,
                 "--case", "cm:cm:repeat", "--vdd", VDD), "Dp is")


# ------------------------------------------------------------------------------
# Held states and common mode
# ------------------------------------------------------------------------------

def test_check_held_signs():
    check_held("case", "transition", 0.35, -0.35, 0.4)
    check_held("case", "repeat", 0.35, 0.35, 0.4)
    with pytest.raises(MeasureError, match="Dp"):
        check_held("case", "repeat", 0.35, -0.35, 0.4)
    with pytest.raises(MeasureError, match="Dn"):
        check_held("case", "transition", 0.20, -0.35, 0.4)


def cm_point(path, offsets):
    names, row = ["scale"], [0.0]
    for prefix, offset, dp in (("tr_", offsets[0], -0.4), ("rp_", offsets[1], 0.4)):
        names += [f"{prefix}{n}" for n in ("outp", "outn", "dnp", "dnn", "dpp", "dpn",
                                            "mqp", "mqn", "vtrim")]
        row   += [VDD / 2 + offset + 0.15, VDD / 2 + offset - 0.15, VDD, VDD - 0.4,
                  VDD if dp > 0 else VDD - 0.4, VDD - 0.4 if dp > 0 else VDD,
                  VDD, VDD - 0.4, 0.55]
    return write_table(path, names, row)


@pytest.mark.parametrize("first", ["high", "low"])
def test_cm_worst_either_order(tmp_path, first):
    high = cm_point(tmp_path / "high.txt", (0.004, -0.012))
    low  = cm_point(tmp_path / "low.txt", (0.021, 0.002))
    order = [f"{high}:high", f"{low}:low"] if first == "high" else [f"{low}:low", f"{high}:high"]
    result = figures(costel("cm", "--point", *order, "--vdd", VDD))
    assert result["offset_mv"] == pytest.approx(21.0, abs=1e-3)
    assert result["offset_repeat_high_mv"] == pytest.approx(-12.0, abs=1e-3)


def test_point_takes_last_row(tmp_path):
    path = write_table(tmp_path / "held.txt", ["time", "tr_outp"], [[0.0, 0.5], [1e-9, 0.7]])
    assert read_point(path) == {"tr_outp": 0.7}


def test_cm_negative_worst(tmp_path):
    high = cm_point(tmp_path / "high.txt", (0.004, -0.032))
    result = figures(costel("cm", "--point", f"{high}:high", "--vdd", VDD))
    assert result["offset_mv"] == pytest.approx(-32.0, abs=1e-3)


def test_point_file_errors(tmp_path):
    good = cm_point(tmp_path / "good.txt", (0.0, 0.0))
    lines = good.read_text().splitlines()
    (tmp_path / "cut.txt").write_text(lines[0] + "\n")
    with pytest.raises(MeasureError, match="header without a row"):
        read_point(tmp_path / "cut.txt")
    (tmp_path / "short.txt").write_text(lines[0] + "\n" + " ".join(lines[1].split()[:-1]) + "\n")
    with pytest.raises(MeasureError, match="values in the last row, header has"):
        read_point(tmp_path / "short.txt")
    fails(costel("cm", "--point", f"{tmp_path / 'absent.txt'}:high", "--vdd", VDD), "not found")
    fails(costel("cm", "--point", str(good), "--vdd", VDD), "FILE:LABEL")


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_file(path, settle=300e-9, stop=1.2e-6, dn=0.4):
    time = np.linspace(0, stop, 2401)
    vdd  = np.clip(time / 10e-9, 0, 1) * VDD
    up   = 9e-9
    approach = np.where(time < up, 0.0, np.exp(-np.maximum(time - up, 0) / (settle / 6)))
    columns = {
        "supply": vdd,
        "vtrim": 0.45 * (1 - approach),
        "vlpf":  0.90 + 0.3 * approach,
        "vlnf":  0.20 * (1 - approach),
        "ct":    VDD / 2 - 0.3 * approach,
        "dnp":   vdd,
        "dnn":   vdd - dn,
        "dpp":   vdd,
        "dpn":   vdd - dn,
    }
    return write_table(path, ["time", *columns], np.column_stack([time, *columns.values()]))


def test_settle_known_time(tmp_path):
    wave = read_wave(startup_file(tmp_path / "start.txt"))
    settle = settle_time(wave, "supply", VDD, ["vtrim", "vlpf", "vlnf"], "ct")
    # vtrim's 1% band is crossed at tau * ln(100); tau = 50 ns
    assert settle.supply_up == pytest.approx(9e-9, abs=1e-9)
    assert settle.time == pytest.approx(50e-9 * math.log(100), rel=0.03)
    assert settle.last == "vtrim"


def test_startup_cli_worst(tmp_path):
    fast = startup_file(tmp_path / "fast.txt", settle=150e-9)
    slow = startup_file(tmp_path / "slow.txt", settle=450e-9)
    for order in ([f"{fast}:high", f"{slow}:low"], [f"{slow}:low", f"{fast}:high"]):
        result = figures(costel("startup", "--wave", *order, "--vdd", VDD))
        assert result["settle_ns"] == pytest.approx(75 * math.log(100), rel=0.03)


def test_startup_too_short(tmp_path):
    wave = startup_file(tmp_path / "short.txt", settle=900e-9, stop=0.5e-6)
    fails(costel("startup", "--wave", f"{wave}:high", "--vdd", VDD), "run too short")


def test_startup_latch_not_held(tmp_path):
    wave = startup_file(tmp_path / "meta.txt", dn=0.01)
    fails(costel("startup", "--wave", f"{wave}:high", "--vdd", VDD), "latch not held")
