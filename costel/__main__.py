# ==============================================================================
# __main__.py -- command line for signoff post scripts
# ==============================================================================

from __future__ import annotations

import argparse
import math
import sys

from .held import (check_point_held, cml_swing, common_mode_offset, read_point, settle_time,
                   value, worst)
from .loop import loop_gain, phase_margin
from .measure import measure_eye, measure_ranges
from .wave import MeasureError, read_bits, read_wave


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def run_eye(args) -> dict:
    bits = read_bits(args.bits)
    wave = read_wave(args.wave)
    pins = None
    if (args.pin_pos is None) != (args.pin_neg is None):
        raise MeasureError("--pin-pos and --pin-neg go together")
    if args.pin_pos is not None:
        pins = (args.pin_pos, args.pin_neg)
    eye  = measure_eye(wave, bits, args.ui, args.t0, args.pos, args.neg, args.vdd, args.skip,
                       pins)
    return eye.figures()


def run_levels(args) -> dict:
    bits    = read_bits(args.bits)
    waves   = [read_wave(path) for path in args.wave]
    figures = {}
    for result in measure_ranges(waves, bits, args.ui, args.t0, args.pos, args.neg,
                                 args.range_column, args.vdd):
        figures.update(result.figures())
    return figures


def labelled(text: str) -> tuple[str, str]:
    path, _, label = text.rpartition(":")
    if not path or not label:
        raise MeasureError(f"{text!r}: expected FILE:LABEL")
    return path, label


def run_cm(args) -> dict:
    offsets, trims = [], {}
    for text in args.point:
        path, label = labelled(text)
        point = read_point(path)
        for state, prefix in (("transition", "tr_"), ("repeat", "rp_")):
            case  = f"{state}_{label}"
            swing = cml_swing(point, prefix, path)
            offsets.append(common_mode_offset(case, point, prefix, state, args.vdd, swing, path))
            trims[case] = value(point, f"{prefix}vtrim", path)
    figures = {"offset_mv": worst(offsets, lambda item: item.offset).offset * 1e3}
    for item in offsets:
        figures[f"offset_{item.case}_mv"] = item.offset * 1e3
    for case, trim in trims.items():
        figures[f"vtrim_{case}_v"] = trim
    return figures


def run_loops(args) -> dict:
    cases = []
    for text in args.case:
        parts = text.split(":")
        if len(parts) != 3:
            raise MeasureError(f"{text!r}: expected FIGURE:PREFIX:STATE")
        cases.append(parts)
    points = dict(labelled(text)[::-1] for text in args.point)
    margins: dict[str, list] = {}
    figures = {}
    for text in args.wave:
        path, label = labelled(text)
        if label not in points:
            raise MeasureError(f"{path}: no operating-point file labelled {label!r}")
        wave  = read_wave(path)
        point = read_point(points[label])
        frequency = wave.time
        for figure, prefix, state in cases:
            case = f"{prefix}_{label}"
            swing = cml_swing(point, f"{prefix}_", points[label])
            check_point_held(case, point, f"{prefix}_", state, swing, points[label])
            margin = phase_margin(case, frequency, loop_gain(wave, f"{prefix}_d", f"{prefix}_r"))
            margins.setdefault(figure, []).append(margin)
            figures[f"{case}_pm_deg"] = margin.phase
            figures[f"{case}_fc_mhz"] = margin.crossover / 1e6
    worst_margins = {f"{figure}_pm_deg": min(margin.phase for margin in found)
                     for figure, found in margins.items()}
    return {**worst_margins, **figures}


def run_startup(args) -> dict:
    figures, times = {}, []
    for text in args.wave:
        path, label = labelled(text)
        wave = read_wave(path)
        end  = {name: wave.column(name)[-1] for name in ("dnp", "dnn", "dpp", "dpn")}
        check_point_held(f"startup_{label}", end, "", args.state, args.swing, path)
        settle = settle_time(wave, "supply", args.vdd, ["vtrim", "vlpf", "vlnf"], "ct")
        times.append(settle.time)
        figures[f"settle_{label}_ns"] = settle.time * 1e9
    return {"settle_ns": max(times) * 1e9, **figures}


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="python3 -m costel",
                                     description="Measure Costel driver waveforms.")
    commands = parser.add_subparsers(dest="command", required=True)

    eye = commands.add_parser("eye", help="eye height, jitter, errors and common mode")
    eye.add_argument("--wave", required=True, help="ngspice wrdata file")
    eye.add_argument("--skip", type=int, default=0, help="preamble bits left out")
    eye.add_argument("--pin-pos", help="positive output pin vector, for the common-mode swing")
    eye.add_argument("--pin-neg", help="negative output pin vector, for the common-mode swing")
    eye.set_defaults(run=run_eye)

    levels = commands.add_parser("levels", help="transition swing and de-emphasis per range")
    levels.add_argument("--wave", required=True, nargs="+", help="one wrdata file per range")
    levels.add_argument("--range", dest="range_column", required=True,
                        help="range control vector, above VDD/2 for the high range")
    levels.set_defaults(run=run_levels)

    cm = commands.add_parser("cm", help="output common mode in both held states")
    cm.add_argument("--point", required=True, nargs="+", help="operating-point files, FILE:LABEL")
    cm.set_defaults(run=run_cm)

    loops = commands.add_parser("loops", help="phase margin of each broken loop")
    loops.add_argument("--wave", required=True, nargs="+", help="AC files, FILE:LABEL")
    loops.add_argument("--point", required=True, nargs="+", help="operating-point files, FILE:LABEL")
    loops.add_argument("--case", required=True, nargs="+", help="FIGURE:PREFIX:STATE")
    loops.set_defaults(run=run_loops)

    startup = commands.add_parser("startup", help="settling after the supply ramp")
    startup.add_argument("--wave", required=True, nargs="+", help="transient files, FILE:LABEL")
    startup.add_argument("--state", default="repeat", help="held state after the clock edges")
    startup.set_defaults(run=run_startup)

    for command in (cm, loops, startup):
        command.add_argument("--vdd", type=float, required=True, help="supply in V")
    startup.add_argument("--swing", type=float, default=0.4, help="CML swing in V")

    for command in (eye, levels):
        add_bit_arguments(command)
    return parser


def add_bit_arguments(command) -> None:
    command.add_argument("--bits", required=True, help="bit file, bit 0 first")
    command.add_argument("--ui", type=float, required=True, help="unit interval in s")
    command.add_argument("--t0", type=float, required=True, help="start of bit 0 in s")
    command.add_argument("--pos", required=True, help="positive output vector")
    command.add_argument("--neg", required=True, help="negative output vector")
    command.add_argument("--vdd", type=float, required=True, help="supply in V")


def format_value(value) -> str:
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    try:
        if getattr(args, "ui", 1) <= 0:
            raise MeasureError("--ui must be positive")
        if args.command == "eye" and args.skip < 0:
            raise MeasureError("--skip must not be negative")
        figures = args.run(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"costel {args.command}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
