# ==============================================================================
# test_merge.py -- equal extracted fingers written once with m
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "merge.py"

ROW = """\
.subckt row D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.51p ps=3.68u w=2u l=0.13u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 S G D VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 D VSS S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
C0 D S 1.5f
.ends
"""


def merged(tmp_path, text):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)
    return done, (target.read_text() if target.exists() else "")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_equal_fingers_in_either_direction_share_one_line(tmp_path):
    done, text = merged(tmp_path, ROW)
    assert done.returncode == 0, done.stderr
    found = devices(text)
    assert len(found) == 3
    many = [fields for fields in found if "m=2" in fields]
    assert len(many) == 2 and all(fields[1:5] == ["D", "G", "S", "VSS"] for fields in many)


def test_turned_finger_takes_its_junction_sizes_with_it(tmp_path):
    _, text = merged(tmp_path, ROW)
    ends = [fields for fields in devices(text) if "as=5.1e-13" in fields]
    assert len(ends) == 1
    assert "m=2" in ends[0] and "ad=3.8e-13" in ends[0] and "ps=3.68e-06" in ends[0]


def test_gate_on_another_net_stays_apart(tmp_path):
    _, text = merged(tmp_path, ROW)
    assert any(fields[2] == "VSS" for fields in devices(text))
    assert "C0 D S 1.5f" in text


def test_finger_with_ng_fails(tmp_path):
    done, _ = merged(tmp_path, ROW.replace("l=0.13u pre_layout=0\nX2", "l=0.13u ng=2 pre_layout=0\nX2"))
    assert done.returncode != 0 and "ng or m" in done.stderr


def test_missing_ends_fails(tmp_path):
    done, _ = merged(tmp_path, ROW.replace(".ends\n", ""))
    assert done.returncode != 0
