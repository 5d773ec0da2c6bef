#!/usr/bin/env python3
# ==============================================================================
# loops.py -- held-state loop-gain runs of benches/loops.sp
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

TITLE  = "Costel loop gains, held states"
SOURCE = ROOT / "benches" / "loops.sp"
RANGES = {"high": 1, "low": 0}
LOADED = 1.2e-9
HELD   = ("dnp", "dnn", "dpp", "dpn")
MASTER = {"mqp": "xret.mqp", "mqn": "xret.mqn"}
RETURN = {1: "trim", 2: "lpf", 3: "lnf"}
LINES  = {"vtrim": ["trim_r", "trim_d"], "vlpf": ["lpf_r", "lpf_d"], "vlnf": ["lnf_r", "lnf_d"]}

# Figure, case, held state, broken loop and load; the first case's operating
# point starts the others, because its repeat state is the state at t = 0 of all
CASES = [
    ("cm",  "cmrp", "repeat",     1, "pads"),
    ("cm",  "cmtp", "transition", 1, "pads"),
    ("cm",  "cmtc", "transition", 1, "channel"),
    ("cm",  "cmrc", "repeat",     1, "channel"),
    ("emp", "emp",  "transition", 2, "pads"),
    ("emn", "emn",  "transition", 3, "pads"),
]


def circuit(range_value: int, state: str, loop: int, load: str, loading: bool) -> str:
    """One case's circuit. The 1 GH break and 1 F injection stall a transient,
    and the loops are closed at DC either way, so the loading run shorts them. The
    loading run starts the clock at its crossing, the .op and .ac hold it low."""
    values = {"range": range_value, "transition": int(state == "transition"), "loop": loop,
              "lbreak": 1e-12 if loading else 1e9, "cinject": 1e-15 if loading else 1,
              "cross": int(loading)}
    dropped = "pads only" if load == "channel" else "channel only"
    lines = [line for line in flatten(SOURCE) if not line.rstrip().endswith(f"$ {dropped}")]
    return "\n".join(with_params(lines, values, SOURCE))


def case_run(folder: Path, label: str, prefix: str, state: str, loop: int, load: str,
             seed: dict | None) -> tuple[tuple[Path, Path], dict]:
    """Load one case's held state, then write its operating point and loop gain.
    Returns the two tables, and the node voltages at that point. A seed from a case
    with the other load sets a few nodes that this one lacks, which ngspice ignores."""
    name  = f"loops_{prefix}_{label}"
    vectors = {node: f"xdut.{node}" for node in HELD} | {k: f"xdut.{v}" for k, v in MASTER.items()}
    lets = [f"let {prefix}_{column} = v({node})" for column, node in vectors.items()]
    side = RETURN[loop]
    gains = [f"let {prefix}_{part}_re = real(v({side}_{part}))\n"
             f"let {prefix}_{part}_im = imag(v({side}_{part}))" for part in ("d", "r")]
    control = "\n".join([
        "set wr_vecnames", "set wr_singlescale", "set filetype=ascii", NO_OPTRAN, "op",
        f"write {name}.raw", *lets,
        f"wrdata {name}_op {' '.join(f'{prefix}_{column}' for column in vectors)}",
        "ac dec 20 1k 10G", *gains,
        f"wrdata {name}_ac {' '.join(f'{prefix}_{part}_{x}' for part in ('d', 'r') for x in ('re', 'im'))}"])
    solve_held(folder, name, TITLE, circuit(RANGES[label], state, loop, load, True),
               circuit(RANGES[label], state, loop, load, False), control, LOADED, "loops",
               guess_sets("xdut", state, LINES), seed)
    return (folder / f"{name}_op", folder / f"{name}_ac"), last_point(folder / f"{name}.raw", "loops")


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    settings = {prefix: (state, loop, load) for _, prefix, state, loop, load in CASES}
    cases = [(prefix, label) for label in RANGES for _, prefix, _, _, _ in CASES]
    runs = in_turn(cases, lambda case, seed: case_run(folder, case[1], case[0], *settings[case[0]], seed),
                   lambda case, points: repeat_seed(case, points, CASES[0][1], RANGES))

    waves, points = [], []
    for label in RANGES:
        ops = [runs[prefix, label][0] for _, prefix, _, _, _ in CASES]
        acs = [runs[prefix, label][1] for _, prefix, _, _, _ in CASES]
        points.append(f"{join_tables(ops, folder / f'loops_op_{label}', 'loops')}:{label}")
        waves.append(f"{join_tables(acs, folder / f'loops_ac_{label}', 'loops')}:{label}")

    cases = [f"{figure}:{prefix}:{state}" for figure, prefix, state, _, _ in CASES]
    return measure(["loops", "--wave", *waves, "--point", *points, "--case", *cases,
                    "--vdd", os.environ["SIGNOFF_VDD"]])


if __name__ == "__main__":
    sys.exit(main())
