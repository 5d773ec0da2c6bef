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
