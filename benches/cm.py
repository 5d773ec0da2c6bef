#!/usr/bin/env python3
# ==============================================================================
# cm.py -- held-state common-mode runs of benches/cm.sp
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from costel.__main__ import main as measure  # noqa: E402
from costel.held import guess_sets  # noqa: E402
from costel.spice import (NO_OPTRAN, flatten, in_turn, join_tables, last_point,  # noqa: E402
                          repeat_seed, solve_held, with_params)

TITLE  = "Costel output common mode, held states"
SOURCE = ROOT / "benches" / "cm.sp"
RANGES = {"high": 1, "low": 0}
STATES = {"rp": "repeat", "tr": "transition"}
LOADED = 1.2e-9
LINES  = {"vtrim": ["xdut.vtrim"], "vlpf": ["xdut.vlpf"], "vlnf": ["xdut.vlnf"]}

# Table column and vector
VECTORS = {
    "outp":  "v(outp)",
    "outn":  "v(outn)",
    "dnp":   "v(xdut.xcore.dnp)",
    "dnn":   "v(xdut.xcore.dnn)",
    "dpp":   "v(xdut.xcore.dpp)",
    "dpn":   "v(xdut.xcore.dpn)",
    "mqp":   "v(xdut.xcore.xret.mqp)",
    "mqn":   "v(xdut.xcore.xret.mqn)",
    "vtrim": "v(xdut.vtrim)",
}


def held_point(folder: Path, state: str, label: str, seed: dict | None) -> tuple[Path, dict]:
    """Load one held state by clock edges, then write its operating point. Returns
    the table and the node voltages at that point."""
    name = f"cm_{state}_{label}"
    bodies = ["\n".join(with_params(flatten(SOURCE), {"range": RANGES[label], "cross": cross,
                                                     "transition": int(state == "tr")}, SOURCE))
              for cross in (1, 0)]
    lets = [f"let {state}_{column} = {vector}" for column, vector in VECTORS.items()]
    columns = " ".join(f"{state}_{column}" for column in VECTORS)
    control = "\n".join(["set wr_vecnames", "set wr_singlescale", "set filetype=ascii", NO_OPTRAN,
                         "op", f"write {name}.raw", *lets, f"wrdata {name} {columns}"])
    solve_held(folder, name, TITLE, *bodies, control, LOADED, "cm",
               guess_sets("xdut.xcore", STATES[state], LINES), seed)
    return folder / name, last_point(folder / f"{name}.raw", "cm")


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Repeat decks first: each one's point seeds the other decks
    cases = [(state, label) for label in RANGES for state in STATES]
    tables = in_turn(cases, lambda case, seed: held_point(folder, *case, seed),
                     lambda case, points: repeat_seed(case, points, "rp", RANGES))
    points = [f"{join_tables([tables['tr', label], tables['rp', label]], folder / f'cm_{label}', 'cm')}"
              f":{label}" for label in RANGES]
    return measure(["cm", "--point", *points, "--vdd", os.environ["SIGNOFF_VDD"]])


if __name__ == "__main__":
    sys.exit(main())
