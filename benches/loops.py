#!/usr/bin/env python3
# ==============================================================================
# loops.py -- held-state loop-gain runs of benches/loops.sp
# ==============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from costel.__main__ import main as measure  # noqa: E402
from costel.spice import deck, flatten, load_held, simulate, with_range  # noqa: E402

TITLE  = "Costel loop gains, held states"
CASES  = [("cm", "cmtp", "transition"), ("cm", "cmrp", "repeat"), ("cm", "cmtc", "transition"),
          ("cm", "cmrc", "repeat"), ("emp", "emp", "transition"), ("emn", "emn", "transition")]
RANGES = {"high": 1, "low": 0}
LOADED = 1.2e-9
HELD   = ("dnp", "dnn", "dpp", "dpn")
MASTER = {"mqp": "xret.mqp", "mqn": "xret.mqn"}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def circuit(range_value: int, loading: bool) -> str:
    source = ROOT / "benches" / "loops.sp"
    lines = with_range(flatten(source), range_value, source)
    if loading:
        # The 1 GH breaks and 1 F injection caps stall a transient, and the
        # loops are closed at DC either way
        lines = [re.sub(r"^(l\w+\s+\S+\s+\S+\s+)1G$", r"\g<1>1p", line) for line in lines]
        lines = [re.sub(r"^(c\w+\s+\S+\s+\S+\s+)1$", r"\g<1>1f", line) for line in lines]
    return "\n".join(lines)


def point_control(label: str) -> str:
    names, lets = [], []
    for _, prefix, _ in CASES:
        vectors = {node: node for node in HELD} | MASTER
        for column, node in vectors.items():
            names.append(f"{prefix}_{column}")
            lets.append(f"let {prefix}_{column} = v(x{prefix}.{node})")
    return "\n".join(lets) + f"\nwrdata loops_op_{label} {' '.join(names)}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    waves, points = [], []
    for label, value in RANGES.items():
        start = load_held(folder, f"hold_{label}", TITLE, circuit(value, True), LOADED, "loops")

        parts = [f"{prefix}_{side}" for _, prefix, _ in CASES for side in ("d", "r")]
        acs = "\n".join(f"let {part}_re = real(v({part}))\nlet {part}_im = imag(v({part}))"
                        for part in parts)
        columns = " ".join(f"{part}_re {part}_im" for part in parts)
        control = (f"set wr_vecnames\nset wr_singlescale\nop\n{point_control(label)}\n"
                   f"ac dec 20 1k 10G\n{acs}\nwrdata loops_ac_{label} {columns}")
        simulate(folder, f"loops_{label}", deck(TITLE, circuit(value, False) + "\n" + start, control),
                 "loops")
        waves.append(f"{folder / ('loops_ac_' + label)}:{label}")
        points.append(f"{folder / ('loops_op_' + label)}:{label}")

    cases = [f"{figure}:{prefix}:{state}" for figure, prefix, state in CASES]
    return measure(["loops", "--wave", *waves, "--point", *points, "--case", *cases,
                    "--vdd", os.environ["SIGNOFF_VDD"]])


if __name__ == "__main__":
    sys.exit(main())
