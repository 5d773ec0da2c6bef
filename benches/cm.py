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
from costel.spice import deck, flatten, load_held, simulate  # noqa: E402

TITLE   = "Costel output common mode, held states"
DRIVERS = {"high": {"tr": "trh", "rp": "rph"}, "low": {"tr": "trl", "rp": "rpl"}}
LOADED  = 1.2e-9

# Table column and vector of each driver
VECTORS = {
    "outp":  "v({d}p)",
    "outn":  "v({d}n)",
    "dnp":   "v(x{d}.xcore.dnp)",
    "dnn":   "v(x{d}.xcore.dnn)",
    "dpp":   "v(x{d}.xcore.dpp)",
    "dpn":   "v(x{d}.xcore.dpn)",
    "mqp":   "v(x{d}.xcore.xret.mqp)",
    "mqn":   "v(x{d}.xcore.xret.mqn)",
    "vtrim": "v(x{d}.vtrim)",
}


def starting_guess(driver: str, state: str) -> str:
    """Node guesses near the held state for the transient's starting point.

    Without them the starting point of some ss_cold samples fails every gmin and
    source stepping and the transient operating point. They are guesses, not
    clamps: the clock edges still write every latch, and the operating point that
    gives the figures is seeded from the transient alone.
    """
    core = f"x{driver}.xcore"
    if state == "rp":
        legs = "d={vdd} db=0 p={vdd} pb=0 gpa=0.43 gpb={vdd} gna=0 gnb=0.70 xout.top=1.05 xout.bot=0.11"
        latches = "dnp={vdd} dnn={vdd-0.4} xdly.mqp={vdd} xdly.mqn={vdd-0.4} dpp={vdd} dpn={vdd-0.4}"
    else:
        legs = "d={vdd} db=0 p=0 pb={vdd} gpa=0 gpb={vdd} gna=0 gnb={vdd} xout.top=0.82 xout.bot=0.42"
        latches = "dnp={vdd} dnn={vdd-0.4} xdly.mqp={vdd} xdly.mqn={vdd-0.4} dpp={vdd-0.4} dpn={vdd}"
    guesses = [f"v({core}.{pair.replace('=', ')=')}" for pair in f"{latches} {legs} ct={{vdd/2}}".split()]
    guesses += [f"v(x{driver}.vtrim)=0.58", f"v(x{driver}.vlpf)=0.97", f"v(x{driver}.vlnf)=0.16"]
    return "\n".join(f".nodeset {guess}" for guess in guesses)


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    body   = "\n".join(flatten(ROOT / "benches" / "cm.sp"))

    guesses = "\n".join(starting_guess(driver, state)
                         for drivers in DRIVERS.values() for state, driver in drivers.items())
    start   = load_held(folder, "cm_hold", TITLE, body, LOADED, "cm", guesses)

    control = ["set wr_vecnames", "set wr_singlescale", "op"]
    for label, drivers in DRIVERS.items():
        columns = []
        for state, driver in drivers.items():
            for column, vector in VECTORS.items():
                name = f"{state}_{column}"
                control.append(f"let {name} = {vector.format(d=driver)}")
                columns.append(name)
        control.append(f"wrdata cm_{label} {' '.join(columns)}")
    simulate(folder, "cm_op", deck(TITLE, body + "\n" + start, "\n".join(control)), "cm")

    points = [f"{folder / ('cm_' + label)}:{label}" for label in DRIVERS]
    return measure(["cm", "--point", *points, "--vdd", os.environ["SIGNOFF_VDD"]])


if __name__ == "__main__":
    sys.exit(main())
