"""Clock measurement for rhotick: periods, frequency, lock time, loop gain and period deviation.

Reads the waveform that a bench writes with ngspice's `wrdata` (with `wr_singlescale` and
`wr_vecnames` set: a header line of names, then rows of `time value [value ...]`), finds the
clock's threshold crossings by linear interpolation, and computes the figures of the
specification. Every error figure is an absolute value. A record that is missing, garbled, has
a broken time axis or too few edges raises MeasureError: it never yields a figure. A locked
frequency is read only from a settled window (the plan's design review, DR-24): one whose two
halves agree within SETTLE_TOL.
"""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass

# A settled window: the mean frequency of its second half within 0.05 % of its first half's (DR-24).
SETTLE_TOL = 5e-4
# The loop gain per cycle is fitted over the periods whose error |T_n/T_final - 1| lies in [GAIN_LOW,
# GAIN_HIGH]: under 1.5 % the loop is in its small-signal range, and under 0.01 % the final period's own
# uncertainty and the loop's residual ringing are a sizeable part of the error (the starts of the sign-off run
# of commit ad11a6a, 2026-12-24, left tails of 0.002 to 0.006 % after they had settled). Row loop_g reaches
# g = 0.8, where the error falls by 5 a cycle, so the band holds about three periods (ln 150 / ln 5): three
# are the least run that the fit takes.
GAIN_HIGH = 0.015
GAIN_LOW = 0.0001
GAIN_POINTS = 3      # least run of settling periods for the fit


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


def window_drift(pers: list[tuple[float, float]], last: int) -> float:
    """Signed drift inside the window of the last `last` periods: the mean frequency of its second half
    (the last last//2 periods) over that of its first half, minus 1."""
    need(pers, last, "periods")
    if last < 2:
        raise MeasureError(f"a window of {last} periods has no halves")
    half = last // 2
    return frequency(pers, half) / frequency(pers[:-half], last - half) - 1.0


def settled_frequency(pers: list[tuple[float, float]], last: int, tol: float = SETTLE_TOL) -> float:
    """Mean frequency of the last `last` periods, in Hz, from a settled window only.

    Raises MeasureError when the window's second half differs from its first by more than `tol` in mean
    frequency: the clock is still moving, and its mean is no locked frequency.
    """
    drift = window_drift(pers, last)
    if abs(drift) > tol:
        raise MeasureError(
            f"the window of the last {last} periods has not settled: its second half's mean frequency is "
            f"{100 * drift:+.4f}% against its first half's (at most {100 * tol:.2f}%)")
    return frequency(pers, last)


def supply_sensitivity(f_low: float, f_high: float) -> float:
    """The locked frequency's move over the supply range: |f_high - f_low| over the mean of the two, the
    frequencies at the range's ends. Absolute, whichever way the clock moves (DR-4)."""
    if not (f_low > 0 and f_high > 0 and math.isfinite(f_low) and math.isfinite(f_high)):
        raise MeasureError(f"locked frequencies {f_low:.6g} and {f_high:.6g} Hz: not both positive")
    return abs(f_high - f_low) / (0.5 * (f_low + f_high))


def loop_gain(pers: list[tuple[float, float]], final_period: float, band: float) -> float:
    """The loop gain per cycle g, read from the record's settling (the architecture, Loop gain per cycle).

    g is the fraction of the period error e_n = T_n/final_period - 1 that the loop removes a cycle. A first-order
    loop shrinks it as e_{n+1} = (1 - g) e_n; with the vco's input filter the loop has a second, faster pole,
    and its error may overshoot and ring while it decays. So the error's envelope is fitted: env_n, the largest
    |e_m| of the periods from n on, which never rises. After the clock first comes within `band`, the periods
    whose env_n lies in [GAIN_LOW, GAIN_HIGH] (a run, since env never rises), from the first at which env_n is
    |e_n| itself (past an overshoot's peak), are fitted, ln env_n against n by least squares: g = 1 - exp(slope). The run must hold at least GAIN_POINTS periods, and g must lie in (0, 2):
    an error that stays (a constant offset, a ringing that does not decay) or grows gives g = 0 and fails.
    """
    errors = [p / final_period - 1.0 for _, p in pers]
    entry = next((i for i, e in enumerate(errors) if abs(e) <= band), None)
    if entry is None:
        raise MeasureError("the clock never comes within the lock band")
    envelope = [0.0] * len(errors)
    largest = 0.0
    for i in range(len(errors) - 1, -1, -1):
        largest = max(largest, abs(errors[i]))
        envelope[i] = largest
    # The fit starts where the envelope is the error itself: past an overshoot's peak, whose hump would
    # otherwise hold the envelope flat for a few periods and read g low.
    start = next((i for i in range(entry, len(errors))
                  if GAIN_LOW <= envelope[i] <= GAIN_HIGH and abs(errors[i]) == envelope[i]), len(errors))
    run = [env for env in envelope[start:] if GAIN_LOW <= env <= GAIN_HIGH]
    if len(run) < GAIN_POINTS:
        raise MeasureError(
            f"too few settling periods: {len(run)} with an error envelope from {100 * GAIN_HIGH:g}% to "
            f"{100 * GAIN_LOW:g}% after the clock comes within the lock band, where at least {GAIN_POINTS} "
            f"are needed")
    n = len(run)
    xs = range(n)
    ys = [math.log(env) for env in run]
    x_mean, y_mean = (n - 1) / 2, sum(ys) / n
    slope = (sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys))
             / sum((x - x_mean) ** 2 for x in xs))
    g = 1.0 - math.exp(slope)
    if not 1e-9 < g < 2.0:
        raise MeasureError(f"the record does not settle geometrically: fitted g = {g:.4g}, outside (0, 2)")
    return g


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


def value_at(time: list[float], value: list[float], t: float) -> float:
    """value at time t, linearly interpolated between the record's samples."""
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"time {t:.6g} s lies outside the record")
    i = bisect.bisect_left(time, t)
    if time[i] == t:
        return value[i]
    t0, t1 = time[i - 1], time[i]
    return value[i - 1] + (value[i] - value[i - 1]) * (t - t0) / (t1 - t0)


def peak_to_peak(time: list[float], value: list[float], start: float, stop: float) -> float:
    """max - min of the samples in [start, stop]."""
    window = [v for t, v in zip(time, value) if start <= t <= stop]
    need(window, 2, "samples in the peak-to-peak window")
    return max(window) - min(window)


def period_means(time: list[float], value: list[float], pers: list[tuple[float, float]]) -> list[float]:
    """Time average of value over each period (from the edge that starts it to the edge that ends it)."""
    return [mean_over(time, value, end - period, end) for end, period in pers]


def charge_samples(time: list[float], phase: list[float], value: list[float],
                   threshold: float) -> list[tuple[float, float, float]]:
    """(end, value at the end, length) of each whole phase pulse: a rise of `phase` through `threshold`
    and its next fall. The end is the fall's crossing, where `value` is interpolated."""
    rises = crossings(time, phase, threshold, rising=True)
    falls = crossings(time, phase, threshold, rising=False)
    out = []
    for fall in falls:
        i = bisect.bisect_left(rises, fall)
        if i == 0:
            continue                      # the record starts inside this pulse
        out.append((fall, value_at(time, value, fall), fall - rises[i - 1]))
    return out


def plateau_step(time: list[float], value: list[float], first: float, period: float, edge: float,
                 start: float, stop: float) -> float:
    """Mean step between the plateaus of a square wave that starts high at `first`, with edges of `edge`.

    For each whole cycle of the square inside [start, stop], the means of value over the middle half of its
    high plateau (first + k·period + edge to first + k·period + period/2) and of its low plateau (a half
    period later); returns the mean of the high plateaus' means minus the mean of the low ones'.
    """
    plateau = period / 2 - edge
    highs, lows = [], []
    k = max(0, math.ceil((start - first) / period - 1e-9))
    while first + (k + 1) * period <= stop:
        for offset, out in ((0.0, highs), (period / 2, lows)):
            a = first + k * period + offset + edge + plateau / 4
            out.append(mean_over(time, value, a, a + plateau / 2))
        k += 1
    need(highs, 1, "whole cycles of the square wave")
    return sum(highs) / len(highs) - sum(lows) / len(lows)
