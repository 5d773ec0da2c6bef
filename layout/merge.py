# ==============================================================================
# merge.py -- equal fingers of an extracted netlist as one device
# ==============================================================================

# Magic extracts every finger as a device of its own, so an extracted block has
# four to eight times the MOS instances of its schematic, and every transient
# evaluates each one. Fingers on the same four nets with the same model, sizes
# and junction areas and perimeters are written once with m, which the kit's
# MOS subcircuit multiplies exactly. A finger whose drain and source are the
# other way round is turned first, with its junction sizes swapped. The kit
# scales each device's mismatch by its m, so the fingers' threshold and
# mobility spread is kept, while a width offset is drawn once for the group.
# Capacitors, MOS lines without junction sizes and every other line are kept.
#   python3 layout/merge.py build/extracted/CELL.spice build/merged/CELL.spice

import re
import sys
from pathlib import Path

SIZES = ("w", "l", "ad", "as", "pd", "ps")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        sys.exit(f"merge.py: not a size: {text!r}")
    return float(match[1]) * UNITS[match[2]]


def finger(fields: list[str]):
    """(name, drain, gate, source, bulk, model, sizes, others) of an extracted MOS
    finger, turned so that its drain is the first of its two nets, or None."""
    if len(fields) < 6 or fields[0][0] not in "Xx" or not fields[5].startswith("sg13_") \
            or "mos" not in fields[5]:
        return None
    sizes, counts, others = {}, {}, []
    for item in fields[6:]:
        key, _, value = item.partition("=")
        if key.lower() in SIZES:
            sizes[key.lower()] = number(value)
        elif key.lower() in ("ng", "m"):
            counts[key.lower()] = number(value)
        else:
            others.append(item)
    if any(key not in sizes for key in SIZES):
        return None
    if any(count != 1 for count in counts.values()):
        sys.exit(f"merge.py: {fields[0]}: ng or m on an extracted finger")
    name, drain, gate, source, bulk, model = fields[:6]
    if source < drain:
        drain, source = source, drain
        sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
        sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
    return name, drain, gate, source, bulk, model, sizes, others


def merge(lines: list[str]) -> list[str]:
    out, groups = [], {}
    for line in lines:
        fields = line.split()
        found = finger(fields) if fields else None
        if found is None:
            if fields and fields[0].lower() == ".ends":
                out += [write(*group) for group in groups.values()]
                groups = {}
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, sizes, others = found
        key = (drain, gate, source, bulk, model, tuple(f"{sizes[size]:.6g}" for size in SIZES),
               tuple(others))
        if key in groups:
            groups[key][1] += 1
        else:
            groups[key] = [found, 1]
    if groups:
        sys.exit("merge.py: devices after the last .ends")
    return out


def write(found: tuple, count: int) -> str:
    name, drain, gate, source, bulk, model, sizes, others = found
    sized = " ".join(f"{size}={sizes[size]:.6g}" for size in SIZES)
    many = f" m={count}" if count > 1 else ""
    return f"{name} {drain} {gate} {source} {bulk} {model} {sized}{many} {' '.join(others)}".rstrip()


source, target = Path(sys.argv[1]), Path(sys.argv[2])
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text("\n".join(merge(source.read_text().splitlines())) + "\n")
