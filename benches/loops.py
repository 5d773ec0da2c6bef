#!/usr/bin/env python3
# ==============================================================================
# loops.py -- held-state loop-gain runs of benches/loops.sp
# ==============================================================================
# An .op with .nodeset on the latches alone falls into either latch state, or
# fails.  So each range runs twice: a 3 ns transient from the latch states held
# by .ic, whose last point gives a .nodeset for every node, then the .op and
# .ac from there.  The held state is checked again on the .op result.

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from costel.__main__ import main as measure  # noqa: E402
from costel.spice import deck, flatten, simulate, with_range  # noqa: E402

CASES  = [("cm", "cmtp", "transition"), ("cm", "cmrp", "repeat"), ("cm", "cmtc", "transition"),
          ("cm", "cmrc", "repeat"), ("emp", "emp", "transition"), ("emn", "emn", "transition")]
RANGES = {"high": 1, "low": 0}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def circuit(range_value: int, held: bool) -> str:
    source = ROOT / "benches" / "loops.sp"
    lines = with_range(flatten(source), range_value, source)
    if held:
        # The 1 GH breaks and 1 F injection caps stall a transient, and the
        # loops are closed at DC either way
        lines = [re.sub(r"^(l\w+\s+\S+\s+\S+\s+)1G$", r"\g<1>1p", line) for line in lines]
        lines = [re.sub(r"^(c\w+\s+\S+\s+\S+\s+)1$", r"\g<1>1f", line) for line in lines]
    else:
        lines = [line for line in lines if not line.startswith(".ic ")]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Last point of an ASCII raw file
# ------------------------------------------------------------------------------

def last_point(path: Path) -> dict[str, float]:
    text = path.read_text().splitlines()
    names, values, reading = [], [], None
    for line in text:
        if line.startswith("Variables:"):
            reading = "names"
            continue
        if line.startswith("Values:"):
            reading = "values"
            continue
        if reading == "names" and line.strip():
            fields = line.split()
            names.append((fields[1], fields[2]))
        elif reading == "values" and line.strip():
            fields = line.split()
            if len(fields) == 2 and fields[0].isdigit():
                values = [float(fields[1])]
            else:
                values.append(float(fields[0]))
    if not names or len(values) != len(names):
        sys.exit(f"loops: {path}: raw file has {len(values)} values for {len(names)} vectors")
    return {name: value for (name, kind), value in zip(names, values) if kind == "voltage"}


def nodesets(point: dict[str, float]) -> str:
    lines = []
    for name, value in point.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or node.lower() in ("0", "gnd"):
            continue
        lines.append(f".nodeset v({node})={value:.9g}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    title  = "Costel loop gains, held states"
    waves, points = [], []
    for label, value in RANGES.items():
        simulate(folder, f"hold_{label}", deck(title, circuit(value, True),
                 f"set filetype=ascii\ntran 10p 3n\nwrite hold_{label}.raw"), "loops")
        start = nodesets(last_point(folder / f"hold_{label}.raw"))

        held = [f"v(x{prefix}.{node})" for _, prefix, _ in CASES for node in ("dnp", "dnn", "dpp", "dpn")]
        keep = [f"{prefix}_{node}" for _, prefix, _ in CASES for node in ("dnp", "dnn", "dpp", "dpn")]
        lets = "\n".join(f"let {name} = {vector}" for name, vector in zip(keep, held))
        parts = [f"{prefix}_{side}" for _, prefix, _ in CASES for side in ("d", "r")]
        acs = "\n".join(f"let {part}_re = real(v({part}))\nlet {part}_im = imag(v({part}))"
                        for part in parts)
        columns = " ".join(f"{part}_re {part}_im" for part in parts)
        control = (f"set wr_vecnames\nset wr_singlescale\nop\n{lets}\n"
                   f"wrdata loops_op_{label} {' '.join(keep)}\n"
                   f"ac dec 20 1k 10G\n{acs}\nwrdata loops_ac_{label} {columns}")
        simulate(folder, f"loops_{label}", deck(title, circuit(value, False) + "\n" + start, control), "loops")
        waves.append(f"{folder / ('loops_ac_' + label)}:{label}")
        points.append(f"{folder / ('loops_op_' + label)}:{label}")

    cases = [f"{figure}:{prefix}:{state}" for figure, prefix, state in CASES]
    return measure(["loops", "--wave", *waves, "--point", *points, "--case", *cases,
                    "--vdd", os.environ["SIGNOFF_VDD"]])


if __name__ == "__main__":
    sys.exit(main())
