"""Writes the measurement test cases in this folder (generated files: rerun this to remake them).

Each case is a waveform in the form that a bench writes with ngspice's wrdata (header, then
`time v(clk) i(vsup)` rows): a clock of 0 to 1.2 V with 1 ns linear edges built from a list of
rising-edge times and a high time, and a constant supply current. The loop's settling records have
periods T_n = T_final (1 + e_n) with e_{n+1} = (1 - g) e_n, the first order loop of the architecture
(Loop gain per cycle). The ripple split records (`time v(clk) v(xdut.vctl) v(xdut.xcore.xfvc_c1)
v(xdut.phc) v(vdd)`) are piecewise linear in every column, sampled at every corner.
"""

import bisect
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2
EDGE = 1e-9


def clock_rows(rises, high, stop, idd=-50e-6, step=50e-9):
    """Samples at every edge corner plus a coarse grid: the crossings are exactly where the edges say."""
    corners = {0.0, stop}
    for r in rises:
        for t in (r - EDGE / 2, r + EDGE / 2, r + high - EDGE / 2, r + high + EDGE / 2):
            if 0 <= t <= stop:
                corners.add(t)
    t = 0.0
    while t < stop:
        corners.add(t)
        t += step
    times = sorted(corners)

    def level(t):
        for r in rises:
            if r - EDGE / 2 <= t <= r + EDGE / 2:
                return VDD * (t - (r - EDGE / 2)) / EDGE
            f = r + high
            if f - EDGE / 2 <= t <= f + EDGE / 2:
                return VDD * (1 - (t - (f - EDGE / 2)) / EDGE)
            if r + EDGE / 2 < t < f - EDGE / 2:
                return VDD
        return 0.0

    return [(t, level(t), idd) for t in times]


def write(name, rows, header="time v(clk) i(vsup)"):
    with open(os.path.join(HERE, name), "w", encoding="ascii") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def regular(period, count, start=100e-9):
    return [start + k * period for k in range(count)]


def from_periods(periods, start=100e-9):
    """Rising edges of a clock whose successive periods are `periods`."""
    rises = [start]
    for p in periods:
        rises.append(rises[-1] + p)
    return rises


def geometric(final, e0, g, count):
    """count periods that settle onto `final` as e_{n+1} = (1 - g) e_n from e_0 = e0."""
    return [final * (1 + e0 * (1 - g) ** k) for k in range(count)]


def pwl_at(points, times):
    """A piecewise linear signal, given by its corners (time, value) in time order, at each of `times`."""
    ts = [t for t, _ in points]
    out = []
    for t in times:
        i = bisect.bisect_right(ts, t)
        if i == 0:
            out.append(points[0][1])
        elif i == len(points):
            out.append(points[-1][1])
        else:
            (t0, v0), (t1, v1) = points[i - 1], points[i]
            out.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return out


def pulses(windows, low, high, edge=EDGE):
    """Corners of a signal at `low` with a pulse to `high` in each (from, to) window, its edges of `edge`
    centred on the window's ends."""
    points = [(0.0, low)]
    for a, b in windows:
        points += [(a - edge / 2, low), (a + edge / 2, high), (b - edge / 2, high), (b + edge / 2, low)]
    return points


def write_pwl(name, columns, stop, step=50e-9):
    """A record of several piecewise linear columns ({name: corners}), sampled at every corner of every
    column and on a coarse grid."""
    times = {t for corners in columns.values() for t, _ in corners if 0 <= t <= stop}
    t = 0.0
    while t < stop:
        times.add(t)
        t += step
    times = sorted(times | {stop})
    values = [pwl_at(corners, times) for corners in columns.values()]
    write(name, zip(times, *values), header="time " + " ".join(columns))


def main():
    # 1. A steady 2.000 MHz clock, 30 % high: 60 rising edges.
    rises = regular(500e-9, 60)
    write("steady_2mhz.txt", clock_rows(rises, 150e-9, rises[-1] + 400e-9))

    # 2. A frequency step: 20 periods of 600 ns, then 40 that settle onto 500 ns from 1.9 % with g = 0.4
    #    (1.9, 1.14, 0.684, ... %). The lock instant is the rising edge that starts the first period within
    #    2 %; falling edges would put it 150 ns later.
    rises = from_periods([600e-9] * 20 + geometric(500e-9, 0.019, 0.4, 40))
    write("step_600_500.txt", clock_rows(rises, 150e-9, rises[-1] + 400e-9))

    # Loop records that settle geometrically onto 500 ns, 50 periods, 40 % high, from above and from below:
    # g = 0.35 from 5 % (seven periods from 1.37 to 0.103 % in the fitted run) and g = 0.55 from 6.42 %
    # (four, 1.30 to 0.118 %: the least run that a g this large leaves in the fitted range).
    for g, e0 in ((0.35, 0.05), (0.55, 0.0642)):
        for side, sign in (("above", 1), ("below", -1)):
            rises = from_periods(geometric(500e-9, sign * e0, g, 50))
            write(f"settle_{side}_g{round(100 * g)}.txt", clock_rows(rises, 200e-9, rises[-1] + 400e-9))

    # Records still settling when they end: g = 0.35 from 5 %, 11 periods (the last four at 0.159, 0.103,
    # 0.067 and 0.044 % off the final period), from above and from below.
    for side, sign in (("above", 1), ("below", -1)):
        rises = from_periods(geometric(500e-9, sign * 0.05, 0.35, 11))
        write(f"still_settling_{side}.txt", clock_rows(rises, 200e-9, rises[-1] + 400e-9))

    # A settled record whose last four periods move by 0.03 %: 36 of 500 ns, two of 500.15 ns, two of 500 ns.
    rises = from_periods([500e-9] * 36 + [500.15e-9] * 2 + [500e-9] * 2)
    write("settled_0p03.txt", clock_rows(rises, 200e-9, rises[-1] + 400e-9))

    # Records that reach lock without a geometric settling, each ending in 30 periods of 500 ns:
    #   constant offset: 5 periods 5 % long, then 10 periods 0.5 % long;
    #   growing: 3 periods 5 % long, then 0.15, 0.3, 0.6 and 1.2 %;
    #   sign change: 3 periods 5 % long, then e_n = 1.4 % x (-0.5)^n, 20 periods;
    #   too fast: g = 0.8 from 5 % (5, 1, 0.2, 0.04 %: two periods in the fitted range).
    tail = [500e-9] * 30
    cases = {
        "gain_constant_offset.txt": [525e-9] * 5 + [502.5e-9] * 10,
        "gain_growing.txt": [525e-9] * 3 + [500e-9 * (1 + e) for e in (0.0015, 0.003, 0.006, 0.012)],
        "gain_sign_change.txt": [525e-9] * 3 + [500e-9 * (1 + 0.014 * (-0.5) ** n) for n in range(20)],
        "gain_too_fast.txt": geometric(500e-9, 0.05, 0.8, 20),
    }
    for name, pers in cases.items():
        rises = from_periods(pers + tail)
        write(name, clock_rows(rises, 200e-9, rises[-1] + 400e-9))

    # 3. and 4. Ripple-like records: 30 quiet 500 ns periods, then two disturbed periods, long then
    #    short (510 ns, 485 ns) and short then long, then 30 quiet periods again. The worst
    #    deviation is 3 % in both orders.
    for name, pair in (("dev_long_short.txt", (510e-9, 485e-9)), ("dev_short_long.txt", (485e-9, 510e-9))):
        rises = regular(500e-9, 31)
        for p in pair:
            rises.append(rises[-1] + p)
        rises += [rises[-1] + 500e-9 * k for k in range(1, 31)]
        write(name, clock_rows(rises, 200e-9, rises[-1] + 400e-9))

    # 5. A clock 5 % slow against the lock point: 1.900 MHz, settled from 5 % with g = 0.35.
    rises = from_periods(geometric(1 / 1.9e6, 0.05, 0.35, 50))
    write("slow_1p9mhz.txt", clock_rows(rises, 200e-9, rises[-1] + 400e-9))

    # 6. Supply current of the wrong sign (the source absorbs current), on a record that settles as 5.
    rises = from_periods(geometric(500e-9, 0.05, 0.35, 50))
    write("idd_wrong_sign.txt", clock_rows(rises, 250e-9, rises[-1] + 400e-9, idd=+50e-6))

    # Garbled and short records, which must fail: too_few_edges has 3 periods, under the loop's 4.
    rises = regular(500e-9, 4)
    write("too_few_edges.txt", clock_rows(rises, 250e-9, rises[-1] + 400e-9))
    good = clock_rows(regular(500e-9, 30), 250e-9, 15.5e-6)
    garbled = [list(r) for r in good]
    with open(os.path.join(HERE, "garbled_text.txt"), "w", encoding="ascii") as handle:
        handle.write("time v(clk) i(vsup)\n")
        for i, row in enumerate(garbled):
            handle.write("1.0e-07 oops -5e-05\n" if i == len(garbled) // 2 else " ".join(f"{x:.10e}" for x in row) + "\n")
    backwards = [list(r) for r in good]
    mid = len(backwards) // 2
    backwards[mid][0] = backwards[mid - 2][0]
    write("time_backwards.txt", backwards)
    with open(os.path.join(HERE, "truncated_row.txt"), "w", encoding="ascii") as handle:
        handle.write("time v(clk) i(vsup)\n")
        for i, row in enumerate(good):
            fields = [f"{x:.10e}" for x in row]
            handle.write(" ".join(fields[:2] if i == len(good) // 3 else fields) + "\n")
    with open(os.path.join(HERE, "no_header.txt"), "w", encoding="ascii") as handle:
        for row in good[:50]:
            handle.write(" ".join(f"{x:.10e}" for x in row) + "\n")
    open(os.path.join(HERE, "empty.txt"), "w", encoding="ascii").close()


if __name__ == "__main__":
    main()
