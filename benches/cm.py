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


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    body   = "\n".join(flatten(ROOT / "benches" / "cm.sp"))

    start = load_held(folder, "cm_hold", TITLE, body, LOADED, "cm")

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
