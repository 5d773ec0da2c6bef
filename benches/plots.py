#!/usr/bin/env python3
# ==============================================================================
# plots.py -- datasheet plots from a model bench run
# ==============================================================================
# Generates doc/plots/eye_5g_tt.png and doc/plots/levels_tt.png from the
# waveforms that the model bench leaves in its run folder (make plots):
#   python3 benches/plots.py RUN_FOLDER doc/plots

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from costel.measure import measure_eye  # noqa: E402
from costel.wave import read_bits, read_wave  # noqa: E402

UI, T0, SKIP = 200e-12, 1e-9, 16
STAMP = {"Software": "benches/plots.py"}
TRANSISTOR = "transistors (schematic blocks, extracted outstage)"
MODEL = "SystemVerilog model"


# ------------------------------------------------------------------------------
# Corner supply
# ------------------------------------------------------------------------------

def supply(folder: Path) -> float:
    match = re.search(r"^\.param vdd=(\S+)", (folder / "header.spice").read_text(), re.M)
    if match is None:
        sys.exit(f"plots: no supply in {folder / 'header.spice'}")
    return float(match[1])


# ------------------------------------------------------------------------------
# Eye plot
# ------------------------------------------------------------------------------

def eye_plot(folder: Path, out: Path) -> None:
    bits = read_bits(ROOT / "benches" / "patterns" / "prbs7.bits")
    vdd = supply(folder)
    figure, axes = plt.subplots(figsize=(7.0, 4.2))
    for name, colour, label, width in (("eye5.txt", "tab:blue", TRANSISTOR, 0.6),
                                       ("model_eye.txt", "tab:orange", MODEL, 0.6)):
        wave = read_wave(folder / name)
        eye = measure_eye(wave, bits, UI, T0, "v(farp)", "v(farn)", vdd, SKIP)
        origin = T0 + eye.latency + eye.phase - UI
        diff = wave.column("v(farp)") - wave.column("v(farn)")
        first = origin + SKIP * UI
        for start in np.arange(first, wave.stop - 2 * UI, UI):
            inside = (wave.time >= start) & (wave.time <= start + 2 * UI)
            axes.plot((wave.time[inside] - start) * 1e12, diff[inside] * 1e3, color=colour,
                      lw=width, alpha=0.35)
        axes.plot([], [], color=colour, label=f"{label}, {eye.height * 1e3:.0f} mV")
    axes.set_xlabel("time (ps), sampling phase at 200 ps")
    axes.set_ylabel("far-end differential voltage (mV)")
    axes.set_title("Far-end eye, PRBS7 at 5 Gb/s through the channel, tt, high range")
    axes.set_xlim(0, 2 * UI * 1e12)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100, metadata=STAMP)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Levels in both ranges
# ------------------------------------------------------------------------------

def levels_plot(folder: Path, out: Path) -> None:
    figure, axes = plt.subplots(2, 1, figsize=(7.0, 5.6), sharex=True)
    for axis, label in zip(axes, ("high", "low")):
        for name, colour, legend in ((f"drive_{label}.txt", "tab:blue", TRANSISTOR),
                                     (f"model_levels_{label}.txt", "tab:orange", MODEL)):
            wave = read_wave(folder / name)
            diff = wave.column("v(lp)") - wave.column("v(ln)")
            axis.plot(wave.time * 1e9, diff * 1e3, color=colour, lw=1.0, label=legend)
        axis.set_ylabel("differential (mV)")
        axis.set_title(f"RANGE {label}: 1010, runs of eight, 1010 into pads, package and 100 ohm",
                       fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].legend(loc="center", fontsize=8)
    axes[1].set_xlabel("time (ns)")
    axes[1].set_xlim(1.5, 11.5)
    figure.suptitle("Transition and steady levels at tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=100, metadata=STAMP)
    plt.close(figure)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        sys.exit("usage: python3 benches/plots.py RUN_FOLDER OUT_FOLDER")
    folder, out = Path(argv[1]), Path(argv[2])
    for name in ("eye5.txt", "model_eye.txt", "drive_high.txt", "drive_low.txt",
                 "model_levels_high.txt", "model_levels_low.txt"):
        if not (folder / name).is_file():
            sys.exit(f"plots: {folder / name} missing; run the model bench at tt first")
    out.mkdir(parents=True, exist_ok=True)
    eye_plot(folder, out / "eye_5g_tt.png")
    levels_plot(folder, out / "levels_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
