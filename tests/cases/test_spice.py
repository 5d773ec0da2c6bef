# ==============================================================================
# test_spice.py -- deck edits shared by the command benches
# ==============================================================================

from pathlib import Path

import pytest

from costel.spice import with_range

DECK = Path("bench.sp")


def test_with_range_sets_the_one_range_line():
    lines = ["* bench", ".param range = 1", "vrng RANGE VSS {range*vdd}"]
    assert with_range(lines, 0, DECK) == ["* bench", ".param range = 0", "vrng RANGE VSS {range*vdd}"]


@pytest.mark.parametrize("lines", [["* bench"], [".param range = 1", ".param range = 1"],
                                   [".param range=1"]])
def test_with_range_stops_without_exactly_one_range_line(lines):
    with pytest.raises(SystemExit, match="expected one"):
        with_range(lines, 0, DECK)
