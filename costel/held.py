# ==============================================================================
# held.py -- held data states, common mode and start-up
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .wave import MeasureError, Trace, Wave, _is_number, _read_lines

STATES = {"transition": (1, -1), "repeat": (1, 1)}     # signs of Dn and Dp
HELD_SHARE = 0.8


# ------------------------------------------------------------------------------
# Operating-point tables
# ------------------------------------------------------------------------------

def read_point(path) -> dict[str, float]:
    """The last row of a wrdata table; its first column (a scale, or none after an .op) is left out."""
    path  = str(path)
    lines = [line.split() for line in _read_lines(path, "operating-point file") if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty operating-point file")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header without a row of values")
    names, values = lines[0], lines[-1]
    if len(names) != len(values):
        raise MeasureError(f"{path}: {len(values)} values in the last row, header has {len(names)}")
    bad = [text for text in values if not _is_number(text)]
    if bad:
        raise MeasureError(f"{path}: not a number: {bad[0]!r}")
    numbers = [float(text) for text in values]
    if not all(np.isfinite(numbers)):
        raise MeasureError(f"{path}: value is not finite")
    return dict(zip(names[1:], numbers[1:]))


def value(point: dict, name: str, path: str = "") -> float:
    if name in point:
        return point[name]
    folded = {key.lower(): number for key, number in point.items()}
    if name.lower() in folded:
        return folded[name.lower()]
    raise MeasureError(f"{path}: no value {name!r} (has: {' '.join(point)})")


# ------------------------------------------------------------------------------
# Held states
# ------------------------------------------------------------------------------

def starting_guess(core: str, state: str, lines: dict[str, list[str]],
                   logic_only: bool = False) -> str:
    """.nodeset guesses near a held state for a loading transient's starting point.

    core is the costel_core instance, lines the nodes of each loop line (vtrim, vlpf,
    vlnf). They are guesses, not clamps: the clock edges still write every latch,
    and the operating point that gives the figures is seeded from the transient
    alone. Without them the starting point of some ss_cold cases fails every gmin
    and source stepping and falls back to the slow transient operating point.
    logic_only keeps the latches, rails and decoded levels and leaves out the
    analog nodes (leg gates, TOP, BOT, CT and the loop lines), a second start for
    the few samples that the analog guesses lead astray.
    """
    if state not in STATES:
        raise MeasureError(f"unknown held state {state!r}")
    latches = "dnp={vdd} dnn={vdd-0.4} xdly.mqp={vdd} xdly.mqn={vdd-0.4}"
    if state == "repeat":
        latches += " dpp={vdd} dpn={vdd-0.4}"
        legs = "d={vdd} db=0 p={vdd} pb=0 gpa=0.43 gpb={vdd} gna=0 gnb=0.70 xout.top=1.05 xout.bot=0.11"
    else:
        latches += " dpp={vdd-0.4} dpn={vdd}"
        legs = "d={vdd} db=0 p=0 pb={vdd} gpa=0 gpb={vdd} gna=0 gnb={vdd} xout.top=0.82 xout.bot=0.42"
    if logic_only:
        legs = " ".join(pair for pair in legs.split() if pair.split("=")[0] in RAILS)
    analog = "" if logic_only else " ct={vdd/2}"
    guesses = [f"v({core}.{node})={level}" for node, level in
               (pair.split("=") for pair in f"{latches} {legs}{analog}".split())]
    guesses += [f"v({core}.{node})={level}" for node, level in decoded_levels(state)]
    levels = {"vtrim": "0.58", "vlpf": "0.97", "vlnf": "0.16"}
    for line, nodes in ({} if logic_only else lines).items():
        guesses += [f"v({node})={levels[line]}" for node in nodes]
    return "\n".join(f".nodeset {guess}" for guess in guesses)


RAILS = ("d", "db", "p", "pb")

# Leg drivers: the rails on A and S of each instance, as costel_core wires them
LEG_DRIVERS = {"xlpa": ("p", "d", "p"), "xlpb": ("p", "db", "pb"),
               "xlna": ("n", "db", "pb"), "xlnb": ("n", "d", "p")}


def decoded_levels(state: str) -> list[tuple[str, str]]:
    """The decode-gate outputs of each leg driver in a held state (D high, P as the state)."""
    rails = {"d": True, "db": False, "p": state == "repeat", "pb": state != "repeat"}
    level = {True: "{vdd}", False: "0"}
    nodes = []
    for name, (kind, a_rail, s_rail) in LEG_DRIVERS.items():
        on, previous = rails[a_rail], rails[s_rail]
        if kind == "p":
            decoded = {"data": on, "fullon": on and not previous, "limitb": not (on and previous)}
        else:
            decoded = {"datab": not on, "fullonb": not (on and not previous), "limit": on and previous}
        nodes += [(f"{name}.{node}", level[high]) for node, high in decoded.items()]
    return nodes


def guess_sets(core: str, state: str, lines: dict[str, list[str]]) -> list[tuple[str, str]]:
    """The starting guesses of a loading transient in the order they are tried."""
    return [("guesses", starting_guess(core, state, lines)),
            ("logic-level guesses", starting_guess(core, state, lines, logic_only=True))]


def check_held(case: str, state: str, current: float, previous: float, swing: float) -> None:
    """Dn and Dp must each lie beyond 80% of the CML swing with the state's signs."""
    if state not in STATES:
        raise MeasureError(f"{case}: unknown held state {state!r}")
    if swing <= 0:
        raise MeasureError(f"{case}: CML swing must be positive")
    for label, level, sign in (("Dn", current, STATES[state][0]), ("Dp", previous, STATES[state][1])):
        if level * sign < HELD_SHARE * swing:
            raise MeasureError(f"{case}: {label} is {level * 1e3:+.0f} mV, not beyond "
                               f"{sign * HELD_SHARE * swing * 1e3:+.0f} mV as the {state} state "
                               "needs (latch not held?)")


def cml_swing(point: dict, prefix: str, path: str = "") -> float:
    """The CML swing of this corner and sample, read on the same point.

    The reference is the retiming flip-flop's master, which the static data steer
    through its track pair. Its swing is the tail current times the rppd load, so it
    follows the resistor corner (about 0.39 V with bcs) and the sample, where a fixed
    0.4 V would fail a held latch for its resistors alone.
    """
    return abs(value(point, f"{prefix}mqp", path) - value(point, f"{prefix}mqn", path))


@dataclass
class Offset:
    case:   str
    offset: float


def check_point_held(case: str, point: dict, prefix: str, state: str, swing: float,
                     path: str = "") -> None:
    """check_held on the latch outputs PREFIX dnp, dnn, dpp and dpn of a point."""
    def get(name):
        return value(point, f"{prefix}{name}", path)

    check_held(case, state, get("dnp") - get("dnn"), get("dpp") - get("dpn"), swing)


def common_mode_offset(case: str, point: dict, prefix: str, state: str, vdd: float,
                       swing: float, path: str = "") -> Offset:
    check_point_held(case, point, prefix, state, swing, path)
    return Offset(case, (value(point, f"{prefix}outp", path) + value(point, f"{prefix}outn", path)) / 2
                  - vdd / 2)


def worst(values, key):
    return max(values, key=lambda item: abs(key(item)))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

@dataclass
class Settle:
    supply_up: float
    settled:   float
    last:      str

    @property
    def time(self) -> float:
        return self.settled - self.supply_up


def settle_time(wave: Wave, supply: str, vdd: float, levels: list[str], common: str,
                share: float = 0.01, window: float = 0.040, tail: float = 0.1) -> Settle:
    """From the supply at 90% to the last time a level leaves its band about its final value.

    The final value is the mean over the last `tail` of the run. Each level must stay in
    its band there and drift by less than half the band, or the run was too short to tell.
    """
    time  = wave.time
    power = wave.column(supply)
    above = np.flatnonzero(power >= 0.9 * vdd)
    if above.size == 0:
        raise MeasureError(f"{wave.path}: supply {supply!r} never reaches 90% of {vdd:g} V")
    supply_up = float(time[above[0]])

    tail_start = time[-1] - tail * (time[-1] - supply_up)
    late = time >= tail_start
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"{wave.path}: too few points in the last part of the run")

    bands = [(name, wave.column(name), None) for name in levels]
    bands.append((common, wave.column(common), vdd / 2))
    settled, last = supply_up, ""
    for name, trace, target in bands:
        final = float(Trace(time[late], trace[late]).mean(time[late][0], time[late][-1])) \
            if target is None else target
        width = share * abs(final) if target is None else window
        if width <= 0:
            raise MeasureError(f"{wave.path}: {name} settles at zero, no relative band")
        outside = np.abs(trace - final) > width
        drift = abs(trace[late][-1] - trace[late][0])
        if np.any(outside[late]) or drift > width / 2:
            raise MeasureError(f"{wave.path}: {name} is still outside {final:.4g} +/- {width:.3g} "
                               "in the last part of the run (run too short, or it never settles)")
        after = outside & (time >= supply_up)
        if np.any(after):
            k = np.flatnonzero(after)[-1]
            when = float(time[k + 1])
            if when > settled:
                settled, last = when, name
    return Settle(supply_up, settled, last)
