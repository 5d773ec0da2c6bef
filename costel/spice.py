# ==============================================================================
# spice.py -- decks and ngspice runs for command benches
# ==============================================================================

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"dc solution failed|no such command", re.I | re.M)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def flatten(path: Path, top: bool = True) -> list[str]:
    lines = path.read_text().splitlines()
    if top:
        lines = lines[1:]
    body = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            body += flatten(path.parent / match[1], top=False)
        elif line.strip().lower() != ".end":
            body.append(line)
    return body


def with_range(lines: list[str], value: int, where: Path) -> list[str]:
    """The deck's lines with its one `.param range = 1` line set to value."""
    pattern = re.compile(r"^\.param range = 1$")
    found = sum(1 for line in lines if pattern.match(line))
    if found != 1:
        sys.exit(f"{where}: {found} lines '.param range = 1', expected one")
    return [pattern.sub(f".param range = {value}", line) for line in lines]


def deck(title: str, body: str, control: str | None = None, cells: bool = True) -> str:
    """A deck with signoff's corner header and, unless cells is False, its netlist.
    With no control, the body brings its own .control block."""
    included = [f".include {os.environ['SIGNOFF_HEADER']}"]
    if cells:
        included.append(f".include {os.environ['SIGNOFF_NETLIST']}")
    closing = [] if control is None else [".control", control, ".endc"]
    return "\n".join([title, *included, body, *closing, ".end", ""])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_logged(folder: Path, name: str, command: list[str], who: str, timeout: int,
               failed: re.Pattern | None = None) -> None:
    """Run a tool in folder into NAME.log; an exit code or a line matching
    failed stops the bench with a non-zero exit."""
    if shutil.which(command[0]) is None:
        sys.exit(f"{who}: {command[0]} not found on PATH")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = failed.search(log) if failed else None
    if done.returncode != 0 or problem:
        what = problem[0].strip() if problem else f"exit {done.returncode}"
        sys.exit(f"{who}: {name} failed ({what}); see {folder / (name + '.log')}")


def simulate(folder: Path, name: str, text: str, who: str, timeout: int = 1800) -> None:
    """Run one deck in folder with ngspice."""
    (folder / f"{name}.sp").write_text(text)
    run_logged(folder, name, ["ngspice", "-b", f"{name}.sp"], who, timeout, FAILED)


# ------------------------------------------------------------------------------
# Held states by clock edges
# ------------------------------------------------------------------------------

def last_point(path: Path, who: str) -> dict[str, float]:
    """Node voltages at the last point of a real ASCII raw file."""
    if not path.is_file():
        sys.exit(f"{who}: {path}: raw file not found")
    lines = path.read_text().splitlines()
    counts, names, rows, reading = {}, [], [], None
    for line in lines:
        if reading is None and ":" in line and not line.startswith(("Variables:", "Values:")):
            key, _, text = line.partition(":")
            if key in ("No. Variables", "No. Points"):
                if not text.strip().isdigit():
                    sys.exit(f"{who}: {path}: garbled header line {line!r}")
                counts[key] = int(text)
            continue
        if line.startswith("Variables:"):
            reading = "names"
        elif line.startswith("Values:"):
            reading = "values"
        elif reading == "names" and line.strip():
            fields = line.split()
            if len(fields) < 3:
                sys.exit(f"{who}: {path}: garbled variable line {line!r}")
            names.append((fields[1], fields[2]))
        elif reading == "values" and line.strip():
            fields = line.split()
            if len(fields) == 2 and fields[0].isdigit():
                rows.append([fields[1]])
            elif len(fields) == 1 and rows:
                rows[-1].append(fields[0])
            else:
                sys.exit(f"{who}: {path}: garbled value line {line!r}")

    if not names or len(names) != counts.get("No. Variables"):
        sys.exit(f"{who}: {path}: {len(names)} vectors, header says {counts.get('No. Variables')}")
    if not rows or len(rows) != counts.get("No. Points"):
        sys.exit(f"{who}: {path}: {len(rows)} points, header says {counts.get('No. Points')}")
    if len(rows[-1]) != len(names):
        sys.exit(f"{who}: {path}: last point has {len(rows[-1])} values for {len(names)} vectors")
    try:
        values = [float(text) for text in rows[-1]]
    except ValueError:
        sys.exit(f"{who}: {path}: last point is not real numbers")
    return {name: value for (name, kind), value in zip(names, values) if kind == "voltage"}


def nodesets(point: dict[str, float]) -> str:
    lines = []
    for name, value in point.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or node.lower() in ("0", "gnd"):
            continue
        lines.append(f".nodeset v({node})={value:.9g}")
    return "\n".join(lines)


def load_held(folder: Path, name: str, title: str, body: str, stop: float, who: str,
              start: str = "") -> str:
    """Run body's transient to stop and return .nodeset lines for every node of its
    last point. start holds starting guesses for the transient alone. Only the last
    10 ps are written, with TMAX given so that the short output window does not
    shrink ngspice's largest step."""
    control = (f"set filetype=ascii\ntran 10p {stop:.6g} {stop - 10e-12:.6g} 10p\n"
               f"write {name}.raw")
    simulate(folder, name, deck(title, body + "\n" + start, control), who)
    return nodesets(last_point(folder / f"{name}.raw", who))
