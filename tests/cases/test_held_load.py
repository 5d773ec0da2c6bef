# ==============================================================================
# test_held_load.py -- raw last point, seeds and measured CML swing
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from costel.held import check_point_held, cml_swing, starting_guess
from costel import spice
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


def test_starting_guess_writes_each_state_and_every_line_node():
    repeat = starting_guess("xdut.xcore", "repeat", {"vtrim": ["trim_r", "trim_d"], "vlpf": ["lpf"]})
    assert ".nodeset v(xdut.xcore.dpp)={vdd}" in repeat.splitlines()
    assert ".nodeset v(xdut.xcore.p)={vdd}" in repeat.splitlines()
    assert {".nodeset v(trim_r)=0.58", ".nodeset v(trim_d)=0.58", ".nodeset v(lpf)=0.97"} \
        <= set(repeat.splitlines())
    transition = starting_guess("xdut.xcore", "transition", {})
    assert ".nodeset v(xdut.xcore.dpp)={vdd-0.4}" in transition.splitlines()
    assert ".nodeset v(xdut.xcore.p)=0" in transition.splitlines()
    assert {".nodeset v(xdut.xcore.xlpa.fullon)={vdd}", ".nodeset v(xdut.xcore.xlnb.fullonb)=0",
            ".nodeset v(xdut.xcore.xlnb.limit)=0"} <= set(transition.splitlines())
    assert {".nodeset v(xdut.xcore.xlpa.limitb)=0", ".nodeset v(xdut.xcore.xlnb.limit)={vdd}"} \
        <= set(repeat.splitlines())
    with pytest.raises(MeasureError, match="unknown held state"):
        starting_guess("xdut.xcore", "idle", {})


def test_logic_guesses_leave_out_the_analog_nodes():
    logic = set(starting_guess("xdut.xcore", "repeat", {"vtrim": ["trim_r"]}, logic_only=True)
                .splitlines())
    assert {".nodeset v(xdut.xcore.d)={vdd}", ".nodeset v(xdut.xcore.xdly.mqp)={vdd}",
            ".nodeset v(xdut.xcore.xlnb.limit)={vdd}"} <= logic
    assert not any(node in line for line in logic
                   for node in ("xout.top", "gpa", "ct)", "trim_r"))


# ------------------------------------------------------------------------------
# Starting points of the loading transient
# ------------------------------------------------------------------------------

def fake_runs(monkeypatch, outcomes, calls):
    """run_problem stand-in: each call takes the next outcome (None, a problem, or
    "stepped" for an operating point that needed gmin stepping), writes a raw file
    after a loading transient that passes, and records for each loading transient
    whether its deck held the guesses and the optran line."""
    def run(folder, name, command, who, timeout, failed):
        text = (folder / f"{name}.sp").read_text()
        outcome = outcomes.pop(0)
        log = "Note: Starting dynamic gmin stepping\n" if outcome == "stepped" else "log\n"
        (folder / f"{name}.log").write_text(log)
        if name.endswith("_hold"):
            calls.append((".nodeset v(g)=1" in text, "optran 1 1 1 0 1n 0" in text))
            if outcome is None:
                (folder / f"{name}.raw").write_text(RAW)
        return None if outcome == "stepped" else outcome
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(spice, "run_problem", run)


def solve(tmp_path, start=".nodeset v(g)=1", seed=None):
    spice.solve_held(tmp_path, "cm", "t", "loading", "final", "op", 1.2e-9, "test", start, seed)


def test_solve_held_falls_back_to_no_guesses_then_the_transient_operating_point(tmp_path, monkeypatch,
                                                                               capsys):
    calls = []
    fake_runs(monkeypatch, ["Transient solution failed", None, "stepped", None, None], calls)
    solve(tmp_path)
    assert calls == [(True, True), (False, True), (True, False)]
    assert ".nodeset v(xdut.dnp)=1.19845" in (tmp_path / "cm.sp").read_text().splitlines()
    assert (tmp_path / "cm_hold_1.log").is_file() and (tmp_path / "cm_2.log").is_file()
    assert "loaded from guesses and transient operating point" in capsys.readouterr().err


def test_solve_held_takes_the_first_start_whose_operating_point_converges_directly(tmp_path,
                                                                                  monkeypatch):
    calls = []
    fake_runs(monkeypatch, [None, None], calls)
    solve(tmp_path)
    assert calls == [(True, True)]


def test_solve_held_tries_the_seed_first(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, [None, None], calls)
    solve(tmp_path, seed={"v(g)": 1.0})
    assert calls == [(True, True)]
    assert ".nodeset v(g)=1" in (tmp_path / "cm_hold.sp").read_text().splitlines()


def test_solve_held_without_guesses_does_not_run_the_same_start_twice(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, ["Transient solution failed", "Transient solution failed"], calls)
    with pytest.raises(spice.HeldFailure, match="every start failed"):
        solve(tmp_path, start="")
    assert calls == [(False, True), (False, False)]


# ------------------------------------------------------------------------------
# Cases in turn
# ------------------------------------------------------------------------------

def test_in_turn_runs_a_failed_case_again_once_another_seeds_it():
    calls = []

    def run(case, seed):
        calls.append((case, seed))
        if case == "first" and seed is None:
            raise spice.HeldFailure("first: every start failed")
        return f"{case} table", {"v(x)": case}

    def seed_for(case, points):
        return next((point for key, point in points.items() if key != case), None)

    done = spice.in_turn(["first", "second"], run, seed_for)
    assert done == {"first": "first table", "second": "second table"}
    assert calls == [("first", None), ("second", None), ("first", {"v(x)": "second"})]


def test_in_turn_stops_when_no_new_seed_carries_the_case():
    def run(case, seed):
        raise spice.HeldFailure(f"{case}: every start failed")

    with pytest.raises(SystemExit, match="only: every start failed"):
        spice.in_turn(["only"], run, lambda case, points: None)


def test_repeat_seed_prefers_the_same_range_then_another_and_never_the_case_itself():
    high, low = {"v(x)": 1.0}, {"v(x)": 2.0}
    ranges = {"high": 1, "low": 0}
    assert spice.repeat_seed(("tr", "low"), {("rp", "high"): high, ("rp", "low"): low}, "rp", ranges) is low
    assert spice.repeat_seed(("tr", "low"), {("rp", "high"): high}, "rp", ranges) is high
    assert spice.repeat_seed(("rp", "low"), {("rp", "low"): low, ("rp", "high"): high}, "rp", ranges) is high
    assert spice.repeat_seed(("rp", "high"), {("tr", "high"): low}, "rp", ranges) is None
