# ==============================================================================
# test_held_load.py -- raw last point, seeds and measured CML swing
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from costel.held import check_point_held, cml_swing
from costel.spice import last_point, nodesets
from costel.wave import MeasureError

VDD = 1.2

RAW = """Title: held
Date: Wed Dec 23 12:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\txdut.dnp\tvoltage
\t2\txdut.xm1#dbody\tvoltage
\t3\tvdd#branch\tcurrent
Values:
 0\t6.9e-10
\t1.1
\t0.3
\t-1e-3

 1\t7.0e-10
\t1.19845
\t0.31
\t-2e-3
"""


def raw(tmp_path, text=RAW) -> Path:
    path = tmp_path / "hold.raw"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Last point and seeds
# ------------------------------------------------------------------------------

def test_last_point_known_answer(tmp_path):
    point = last_point(raw(tmp_path), "test")
    assert point == {"xdut.dnp": 1.19845, "xdut.xm1#dbody": 0.31}


def test_nodesets_leave_out_device_nodes():
    lines = nodesets({"xdut.dnp": 1.19845, "v(out)": 0.6, "xdut.xm1#dbody": 0.31, "0": 0.0})
    assert lines.splitlines() == [".nodeset v(xdut.dnp)=1.19845", ".nodeset v(out)=0.6"]


def test_last_point_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="raw file not found"):
        last_point(tmp_path / "absent.raw", "test")


@pytest.mark.parametrize("broken, message", [
    (RAW.replace("\t-2e-3\n", ""), "last point has 3 values"),
    (RAW.replace("No. Points: 2", "No. Points: 3"), "2 points, header says 3"),
    (RAW.replace("No. Variables: 4", "No. Variables: four"), "garbled header"),
    (RAW.replace("\t0.31\n", "\tnan x\n"), "garbled value line"),
    (RAW.replace("\t1.19845\n", "\tnone\n"), "not real numbers"),
    (RAW.split("Values:")[0], "0 points"),
])
def test_last_point_garbled(tmp_path, broken, message):
    with pytest.raises(SystemExit, match=message):
        last_point(raw(tmp_path, broken), "test")


# ------------------------------------------------------------------------------
# Measured CML swing
# ------------------------------------------------------------------------------

def held_point(swing, dn, dp):
    return {"mqp": VDD, "mqn": VDD - swing, "dnp": VDD, "dnn": VDD - dn,
            "dpp": VDD - max(-dp, 0), "dpn": VDD - max(dp, 0)}


def test_swing_is_read_on_the_point():
    assert cml_swing(held_point(0.39, 0.38, -0.38), "") == pytest.approx(0.39)


def test_small_swing_holds_against_its_own_reference():
    # Best-case resistors: 0.39 V of swing and a latch at 0.315 V hold, where a
    # fixed 0.4 V reference would ask for 0.32 V
    point = held_point(0.39, 0.38, -0.315)
    check_point_held("bcs", point, "", "transition", cml_swing(point, ""))
    with pytest.raises(MeasureError, match="latch not held"):
        check_point_held("bcs", point, "", "transition", 0.4)


def test_balanced_latch_fails_against_measured_swing():
    point = held_point(0.39, 0.38, -0.02)
    with pytest.raises(MeasureError, match="Dp is"):
        check_point_held("meta", point, "", "transition", cml_swing(point, ""))


def test_swing_without_master_columns():
    point = held_point(0.39, 0.38, -0.38)
    del point["mqn"]
    with pytest.raises(MeasureError, match="no value 'mqn'"):
        cml_swing(point, "")


def test_cm_prints_vtrim_and_needs_it(tmp_path):
    names, row = ["scale"], [0.0]
    for prefix, dp in (("tr_", -0.4), ("rp_", 0.4)):
        names += [f"{prefix}{n}" for n in ("outp", "outn", "dnp", "dnn", "dpp", "dpn", "mqp", "mqn",
                                            "vtrim")]
        row   += [0.75, 0.45, VDD, VDD - 0.4, VDD - max(-dp, 0), VDD - max(dp, 0), VDD, VDD - 0.4,
                  0.567 if dp < 0 else 0.583]
    path = tmp_path / "cm_high"
    path.write_text(" ".join(names) + "\n" + " ".join(f"{x:.6e}" for x in row) + "\n")
    done = subprocess.run([sys.executable, "-m", "costel", "cm", "--point", f"{path}:high",
                           "--vdd", str(VDD)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "vtrim_transition_high_v = 0.567" in done.stdout
    assert "vtrim_repeat_high_v = 0.583" in done.stdout

    path.write_text(" ".join(names[:-1]) + "\n" + " ".join(f"{x:.6e}" for x in row[:-1]) + "\n")
    done = subprocess.run([sys.executable, "-m", "costel", "cm", "--point", f"{path}:high",
                           "--vdd", str(VDD)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no value 'rp_vtrim'" in done.stderr
