# ==============================================================================
# wave.py -- ngspice waveform and bit-file readers
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Piecewise-linear traces
# ------------------------------------------------------------------------------

@dataclass
class Trace:
    time:  np.ndarray
    value: np.ndarray
    area:  np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        pieces    = np.diff(self.time) * (self.value[:-1] + self.value[1:]) / 2
        self.area = np.concatenate([[0.0], np.cumsum(pieces)])

    def at(self, when):
        return np.interp(when, self.time, self.value)

    def integral(self, when):
        when = np.asarray(when, dtype=float)
        segment = np.searchsorted(self.time, when, side="right") - 1
        segment = np.clip(segment, 0, len(self.time) - 2)
        step = when - self.time[segment]
        return self.area[segment] + step * (self.value[segment] + self.at(when)) / 2

    def mean(self, start, stop):
        return (self.integral(stop) - self.integral(start)) / (np.asarray(stop) - np.asarray(start))

    def crossings(self, start, stop):
        above = self.value > 0
        edge = np.flatnonzero(above[:-1] != above[1:])
        t, v = self.time, self.value
        when = t[edge] - v[edge] * (t[edge + 1] - t[edge]) / (v[edge + 1] - v[edge])
        return when[(when >= start) & (when <= stop)]


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

@dataclass
class Wave:
    path:  str
    names: list[str]
    data:  np.ndarray

    @property
    def time(self) -> np.ndarray:
        return self.data[:, 0]

    @property
    def start(self) -> float:
        return float(self.data[0, 0])

    @property
    def stop(self) -> float:
        return float(self.data[-1, 0])

    def column(self, name: str) -> np.ndarray:
        if name in self.names:
            return self.data[:, self.names.index(name)]
        folded = [known.lower() for known in self.names]
        if name.lower() in folded:
            return self.data[:, folded.index(name.lower())]
        raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")


def _read_lines(path: str, what: str) -> list[str]:
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: {what} not found") from None
    except IsADirectoryError:
        raise MeasureError(f"{path}: is a directory, expected a {what}") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read {what}: {error.strerror}") from None


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wave(path) -> Wave:
    path  = str(path)
    lines = [(number, line.split()) for number, line in enumerate(_read_lines(path, "waveform file"), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    header_line, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: line {header_line}: expected a header of vector names "
                           "(write with 'set wr_vecnames')")
    if len(names) < 2:
        raise MeasureError(f"{path}: line {header_line}: header names no vector besides the scale")
    if len(lines) < 3:
        raise MeasureError(f"{path}: header without data (need at least two rows)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number}: {len(fields)} fields, "
                               f"header has {len(names)}")
        try:
            row = [float(text) for text in fields]
        except ValueError:
            bad = next(text for text in fields if not _is_number(text))
            raise MeasureError(f"{path}: line {number}: not a number: {bad!r}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}: line {number}: value is not finite")
        rows.append(row)
    data = np.array(rows)

    # Equal consecutive times are kept; ngspice can repeat a breakpoint
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        number = lines[backwards[0] + 2][0]
        raise MeasureError(f"{path}: line {number}: time goes backwards")
    if data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path}: time does not advance")

    return Wave(path, names, data)


# ------------------------------------------------------------------------------
# Bit files
# ------------------------------------------------------------------------------

def read_bits(path) -> np.ndarray:
    path = str(path)
    bits = []
    for number, line in enumerate(_read_lines(path, "bit file"), 1):
        for char in "".join(line.split("#", 1)[0].split()):
            if char not in "01":
                raise MeasureError(f"{path}: line {number}: unexpected character {char!r} "
                                   "(bits are 0 and 1)")
            bits.append(int(char))
    if not bits:
        raise MeasureError(f"{path}: no bits")
    return np.array(bits, dtype=int)
