# ==============================================================================
# __main__.py -- command line for signoff post scripts
# ==============================================================================

from __future__ import annotations

import argparse
import math
import sys

from .measure import measure_eye, measure_ranges
from .wave import MeasureError, read_bits, read_wave


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def run_eye(args) -> dict:
    bits = read_bits(args.bits)
    wave = read_wave(args.wave)
    eye  = measure_eye(wave, bits, args.ui, args.t0, args.pos, args.neg, args.vdd, args.skip)
    return eye.figures()


def run_levels(args) -> dict:
    bits    = read_bits(args.bits)
    waves   = [read_wave(path) for path in args.wave]
    figures = {}
    for result in measure_ranges(waves, bits, args.ui, args.t0, args.pos, args.neg,
                                 args.range_column, args.vdd):
        figures.update(result.figures())
    return figures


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
    eye.set_defaults(run=run_eye)

    levels = commands.add_parser("levels", help="transition swing and de-emphasis per range")
    levels.add_argument("--wave", required=True, nargs="+", help="one wrdata file per range")
    levels.add_argument("--range", dest="range_column", required=True,
                        help="range control vector, above VDD/2 for the high range")
    levels.set_defaults(run=run_levels)

    for command in (eye, levels):
        command.add_argument("--bits", required=True, help="bit file, bit 0 first")
        command.add_argument("--ui", type=float, required=True, help="unit interval in s")
        command.add_argument("--t0", type=float, required=True, help="start of bit 0 in s")
        command.add_argument("--pos", required=True, help="positive output vector")
        command.add_argument("--neg", required=True, help="negative output vector")
        command.add_argument("--vdd", type=float, required=True, help="supply in V")
    return parser


def format_value(value) -> str:
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    try:
        if args.ui <= 0:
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
