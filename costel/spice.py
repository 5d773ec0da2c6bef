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
                    r"solution failed|no such command", re.I | re.M)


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


def with_params(lines: list[str], values: dict[str, float], where: Path) -> list[str]:
    """The deck's lines with each named `.param NAME = VALUE` line, found exactly once, set."""
    lines = list(lines)
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s+=\s+)\S+$")
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            sys.exit(f"{where}: {len(found)} lines '.param {name} = ...', expected one")
        lines[found[0]] = pattern.sub(rf"\g<1>{value:g}", lines[found[0]])
    return lines


def with_range(lines: list[str], value: int, where: Path) -> list[str]:
    """The deck's lines with its one `.param range = ...` line set to value."""
    return with_params(lines, {"range": value}, where)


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

def run_problem(folder: Path, name: str, command: list[str], who: str, timeout: int,
                failed: re.Pattern | None = None) -> str | None:
    """Run a tool in folder into NAME.log; what went wrong (an exit code or a line
    matching failed), or None."""
    if shutil.which(command[0]) is None:
        sys.exit(f"{who}: {command[0]} not found on PATH")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = failed.search(log) if failed else None
    if problem:
        return problem[0].strip()
    return f"exit {done.returncode}" if done.returncode != 0 else None


def run_logged(folder: Path, name: str, command: list[str], who: str, timeout: int,
               failed: re.Pattern | None = None) -> None:
    """run_problem, where any problem stops the bench with a non-zero exit."""
    stop_on(run_problem(folder, name, command, who, timeout, failed), folder, name, who)


def stop_on(problem: str | None, folder: Path, name: str, who: str) -> None:
    """Stop the bench with a non-zero exit if a run had a problem."""
    if problem:
        sys.exit(f"{who}: {name} failed ({problem}); see {folder / (name + '.log')}")


def run_deck(folder: Path, name: str, text: str, who: str, timeout: int = 1800) -> str | None:
    """Write one deck to folder and run it with ngspice; what went wrong, or None."""
    (folder / f"{name}.sp").write_text(text)
    return run_problem(folder, name, ["ngspice", "-b", f"{name}.sp"], who, timeout, FAILED)


def simulate(folder: Path, name: str, text: str, who: str, timeout: int = 1800) -> None:
    """Run one deck in folder with ngspice; any problem stops the bench."""
    stop_on(run_deck(folder, name, text, who, timeout), folder, name, who)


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


def join_tables(paths: list[Path], joined: Path, who: str) -> Path:
    """Join wrdata tables that share their first column (an op's first node, or an
    AC run's frequency) into one table with that column once."""
    header, rows = [], []
    for path in paths:
        if not path.is_file():
            sys.exit(f"{who}: {path}: table not found")
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(lines) < 2 or any(len(line) != len(lines[0]) for line in lines):
            sys.exit(f"{who}: {path}: garbled table")
        if not header:
            header, rows = lines[0], lines[1:]
            continue
        if len(lines) - 1 != len(rows) or any(
                abs(float(line[0]) - float(row[0])) > 1e-9 * max(1.0, abs(float(row[0])))
                for line, row in zip(lines[1:], rows)):
            sys.exit(f"{who}: {path}: first column differs from {paths[0]}")
        header += lines[0][1:]
        rows = [row + line[1:] for row, line in zip(rows, lines[1:])]
    joined.write_text("\n".join(" ".join(row) for row in [header, *rows]) + "\n")
    return joined


# ngspice's transient operating point switched off (a zero step)
NO_OPTRAN = "optran 1 1 1 0 1n 0"

# No figure is read from a loading transient, only the basin that its last point
# lies in, so it runs at ngspice's default tolerance rather than the figures' 1e-4,
# and with 10 Gohm from every node to ground, which let the starting points of
# mismatch samples converge where every start had failed without it
LOADING = "option reltol=1e-3 rshunt=1e10"

STEPPED = re.compile(r"starting (dynamic |true )?gmin stepping|starting source stepping", re.I)


class HeldFailure(RuntimeError):
    """Every start of a held state failed."""


def solve_held(folder: Path, name: str, title: str, loading: str, final: str, control: str,
               stop: float, who: str, start: str | list = "", seed: dict[str, float] | None = None) -> None:
    """Load a held state by the transient of circuit loading to stop, then run
    control on circuit final with .nodeset on every node of its last point.

    start holds starting guesses for the transient alone (one text, or a list of
    (label, text) tried in turn), and seed the node
    voltages of an operating point of the same circuit in a state with the same
    static inputs at t = 0, tried first. A start fails when the transient fails, or
    when the operating point does not converge directly from the seeds: gmin
    stepping from a seed far from the solution can leave a latch balanced, so the
    next start is tried. Only the last 10 ps of the transient are written, with
    TMAX given so that the short output window does not shrink ngspice's largest
    step.
    """
    # Starts in turn: each set of guesses, then none, each without the transient
    # operating point, and last each set with that fallback, which integrates
    # 10 us and is slow
    sets = ([("guesses", start)] if start else []) if isinstance(start, str) else list(start)
    starts = [(label, text, NO_OPTRAN) for label, text in sets]
    starts.append(("no guesses", "", NO_OPTRAN))
    starts += [(f"{label} and transient operating point", text, "") for label, text in sets] \
        or [("transient operating point", "", "")]
    if seed:
        starts.insert(0, ("the seed point", nodesets(seed), NO_OPTRAN))
    hold, tried = f"{name}_hold", []
    for attempt, (label, guesses, optran) in enumerate(starts, 1):
        loading_control = "\n".join(line for line in (
            "set filetype=ascii", LOADING, optran,
            f"tran 10p {stop:.6g} {stop - 10e-12:.6g} 10p", f"write {hold}.raw") if line)
        problem, log = run_deck(folder, hold, deck(
            title, loading + ("\n" + guesses if guesses else ""), loading_control), who), hold
        if not problem:
            seeds = nodesets(last_point(folder / f"{hold}.raw", who))
            problem, log = run_deck(folder, name, deck(title, final + "\n" + seeds, control),
                                    who), name
            if not problem and STEPPED.search((folder / f"{name}.log").read_text()):
                problem = "its operating point needed stepping from the loaded state"
        if not problem:
            if tried:
                print(f"{who}: {name}: loaded from {label} after {'; '.join(tried)}",
                      file=sys.stderr)
            return
        kept = next(f"{log}_{index}.log" for index in range(attempt, 100)
                    if not (folder / f"{log}_{index}.log").exists())
        (folder / f"{log}.log").rename(folder / kept)
        tried.append(f"{label} failed ({problem}, log {kept})")
    raise HeldFailure(f"{who}: {name}: every start failed: {'; '.join(tried)}")


def repeat_seed(case: tuple[str, str], points: dict, repeat: str, labels) -> dict | None:
    """Seed of a held-state case (KIND, RANGE): the repeat case is the state at t = 0
    of every case of its range, so its point in the same range seeds best, then
    its point in another range. A case is never its own seed."""
    _, label = case
    ranked = [(repeat, label), *[(repeat, other) for other in labels if other != label]]
    return next((points[key] for key in ranked if key in points and key != case), None)


def in_turn(cases: list, run, seed_for) -> dict:
    """Run each case as run(case, seed), with seed_for(case, points) choosing a
    seed among the points of the cases done so far, and run returning (results,
    point). A case whose every start failed is run once more after the others if
    a seed other than its first is then at hand. The results of every case are
    returned."""
    done, points, failed, first = {}, {}, {}, {}
    for case in [*cases, *cases]:
        if case in done:
            continue
        seed = seed_for(case, points)
        if case in failed and (seed is None or seed is first[case]):
            continue
        first.setdefault(case, seed)
        try:
            done[case], points[case] = run(case, seed)
            failed.pop(case, None)
        except HeldFailure as error:
            failed[case] = f"{failed[case]}; then, from another seed: {error}" if case in failed \
                else str(error)
    if failed:
        sys.exit("; ".join(failed.values()))
    return done
