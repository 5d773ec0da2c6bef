# ==============================================================================
# test_spice.py -- deck edits shared by the command benches
# ==============================================================================

from pathlib import Path

import pytest

from costel.spice import join_tables, with_params, with_range

DECK = Path("bench.sp")


def test_with_range_sets_the_one_range_line():
    lines = ["* bench", ".param range = 1", "vrng RANGE VSS {range*vdd}"]
    assert with_range(lines, 0, DECK) == ["* bench", ".param range = 0", "vrng RANGE VSS {range*vdd}"]


@pytest.mark.parametrize("lines", [["* bench"], [".param range = 1", ".param range = 1"],
                                   [".param range=1"]])
def test_with_range_stops_without_exactly_one_range_line(lines):
    with pytest.raises(SystemExit, match="expected one"):
        with_range(lines, 0, DECK)


def test_with_params_sets_each_named_line_and_keeps_its_alignment():
    lines = [".param range      = 1", ".param transition = 1", ".param lbreak     = 1G"]
    assert with_params(lines, {"transition": 0, "lbreak": 1e-12}, DECK) == [
        ".param range      = 1", ".param transition = 0", ".param lbreak     = 1e-12"]


@pytest.mark.parametrize("lines", [[".param range = 1"], [".param loop = 1", ".param loop = 2"]])
def test_with_params_stops_without_exactly_one_line_per_name(lines):
    with pytest.raises(SystemExit, match="expected one"):
        with_params(lines, {"loop": 3}, DECK)


# ------------------------------------------------------------------------------
# Joined tables
# ------------------------------------------------------------------------------

def table(path: Path, header: str, *rows: str) -> Path:
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_join_tables_keeps_the_shared_first_column_once(tmp_path):
    first  = table(tmp_path / "a", "freq a_re a_im", "1e3 1.0 -0.5", "1e4 0.9 -0.6")
    second = table(tmp_path / "b", "freq b_re b_im", "1e3 2.0 -1.5", "1e4 1.9 -1.6")
    joined = join_tables([first, second], tmp_path / "ab", "test")
    assert joined.read_text().splitlines() == ["freq a_re a_im b_re b_im",
                                               "1e3 1.0 -0.5 2.0 -1.5", "1e4 0.9 -0.6 1.9 -1.6"]


def test_join_tables_stops_on_a_different_first_column(tmp_path):
    first  = table(tmp_path / "a", "freq a_re", "1e3 1.0", "1e4 0.9")
    second = table(tmp_path / "b", "freq b_re", "1e3 2.0", "2e4 1.9")
    with pytest.raises(SystemExit, match="first column differs"):
        join_tables([first, second], tmp_path / "ab", "test")


def test_join_tables_stops_on_a_missing_or_garbled_table(tmp_path):
    good = table(tmp_path / "a", "vss a_outp", "0 0.6")
    with pytest.raises(SystemExit, match="not found"):
        join_tables([good, tmp_path / "absent"], tmp_path / "ab", "test")
    short = table(tmp_path / "b", "vss b_outp b_outn", "0 0.6")
    with pytest.raises(SystemExit, match="garbled"):
        join_tables([good, short], tmp_path / "ab", "test")
    rows = table(tmp_path / "c", "vss c_outp", "0 0.6", "0 0.7")
    with pytest.raises(SystemExit, match="first column differs"):
        join_tables([good, rows], tmp_path / "ab", "test")


def test_failed_catches_a_transient_solution_that_did_not_converge():
    from costel.spice import FAILED
    assert FAILED.search("Note: Starting dynamic gmin stepping\nTransient solution failed -\n")
    assert not FAILED.search("Warning: Dynamic gmin stepping failed\nNote: Transient op finished successfully\n")
