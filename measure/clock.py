"""Clock measurement for rhotick: periods, frequency, lock time and period deviation.

Reads the waveform that a bench writes with ngspice's `wrdata` (with `wr_singlescale` and
`wr_vecnames` set: a header line of names, then rows of `time value [value ...]`), finds the
clock's threshold crossings by linear interpolation, and computes the figures of the
specification. Every error figure is an absolute value. A record that is missing, garbled, has
a broken time axis or too few edges raises MeasureError: it never yields a figure.
"""

from __future__ import annotations

import math
from dataclasses import dataclass


class MeasureError(Exception):
    """The record cannot give the figure asked for."""


@dataclass
class Record:
    names: list[str]
    time: list[float]
    columns: dict[str, list[float]]

    def column(self, name: str) -> list[float]:
        if name not in self.columns:
            raise MeasureError(f"record has no column {name!r} (it has {', '.join(self.names[1:])})")
        return self.columns[name]


def read_record(path: str) -> Record:
    """Read a wrdata file with a header; check every number and the time axis."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"no waveform file {path}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text waveform") from None
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasureError(f"{path}: header must name time and at least one vector, got {lines[0]!r}")
    time: list[float] = []
    cols: list[list[float]] = [[] for _ in names[1:]]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if any(not math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        if time and values[0] < time[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards ({values[0]} after {time[-1]})")
        time.append(values[0])
        for col, value in zip(cols, values[1:]):
            col.append(value)
    if len(time) < 3:
        raise MeasureError(f"{path}: only {len(time)} samples")
    return Record(names, time, dict(zip(names[1:], cols)))


def crossings(time: list[float], value: list[float], threshold: float, rising: bool = True) -> list[float]:
    """Times at which value crosses threshold in one direction, linearly interpolated."""
    out = []
    for i in range(1, len(time)):
        a, b = value[i - 1], value[i]
        if rising and a < threshold <= b or not rising and a > threshold >= b:
            t0, t1 = time[i - 1], time[i]
            out.append(t0 + (threshold - a) * (t1 - t0) / (b - a))
    return out


def periods(edges: list[float]) -> list[tuple[float, float]]:
    """(end time, period) of each pair of successive edges."""
    return [(edges[i], edges[i] - edges[i - 1]) for i in range(1, len(edges))]


def need(items: list, count: int, what: str) -> None:
    if len(items) < count:
        raise MeasureError(f"{len(items)} {what} where at least {count} are needed")


def frequency(pers: list[tuple[float, float]], last: int) -> float:
    """Mean frequency of the last `last` periods, in Hz."""
    need(pers, last, "periods")
    window = [p for _, p in pers[-last:]]
    return len(window) / sum(window)


def lock_time(pers: list[tuple[float, float]], final_period: float, band: float, start: float) -> float:
    """Time from `start` until every later period lies within `band` of final_period.

    The lock instant is the start of the first period of the settled run (the edge before it).
    """
    need(pers, 2, "periods")
    settled_from = None
    for index in range(len(pers) - 1, -1, -1):
        if abs(pers[index][1] / final_period - 1.0) > band:
            break
        settled_from = index
    if settled_from is None:
        raise MeasureError("the last period is outside the lock band: the clock never settles")
    end, period = pers[settled_from]
    return end - period - start


def peak_deviation(pers: list[tuple[float, float]], reference: float, start: float, stop: float) -> float:
    """Largest |T_i/reference - 1| of the periods that end in [start, stop]."""
    window = [p for end, p in pers if start <= end <= stop]
    need(window, 2, "periods in the deviation window")
    return max(abs(p / reference - 1.0) for p in window)


def mean_over(time: list[float], value: list[float], start: float, stop: float) -> float:
    """Time average of value over [start, stop] by the trapezoid rule."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    total = 0.0
    for i in range(1, len(time)):
        t0, t1 = max(time[i - 1], start), min(time[i], stop)
        if t1 <= t0:
            continue
        span = time[i] - time[i - 1]
        v0 = value[i - 1] + (value[i] - value[i - 1]) * (t0 - time[i - 1]) / span
        v1 = value[i - 1] + (value[i] - value[i - 1]) * (t1 - time[i - 1]) / span
        total += 0.5 * (v0 + v1) * (t1 - t0)
    covered = min(stop, time[-1]) - max(start, time[0])
    if covered < 0.99 * (stop - start):
        raise MeasureError("averaging window lies outside the record")
    return total / (stop - start)
