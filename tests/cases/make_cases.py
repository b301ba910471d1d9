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


def ripple_split(name, extra):
    """A ripple record with the split columns: 70 clock periods of 500 ns from 100 ns, the ripple from the
    31st edge + 1 ns (15.101 us) on, where the clock's periods stay 500 ns.

    vctl: 660 mV, from 15.5 us 650 mV, and in each period from the 32nd on 670 mV for 150 ns and 300 ns in
    turn from 5 ns after its rising edge: the square's peak to peak is 20 mV and a period's mean is 4 mV low
    (150 ns) or 2 mV high (300 ns), the one from 15.1 to 15.6 us 2 mV low.
    phc: a charge window 260 ns after each rising edge, 250 ns long, and under the ripple 253, 247.5, 250
    and 251 ns in turn from the 32nd period on. C1 rises at 1.6 V/us (Iref/C1) from phc's rise to its fall,
    holds for 40 ns and is emptied: 400 mV at the end of a quiet window, 404.8 mV at 253 ns and 396 mV at
    247.5 ns. `extra`: V_C1 added at the end of the 34th period's window (one of 250 ns).
    vdd: 1.2 V, from the ripple start a 3.3 MHz square of 1.215 and 1.185 V with 2 ns edges, each edge
    overshooting by 8 mV for 6 ns: 30 mV plateau to plateau, 46 mV peak to peak.
    """
    t_ripple = 100e-9 + 30 * 500e-9 + 1e-9
    rises = regular(500e-9, 71)
    stop = rises[-1] + 400e-9
    clk = pulses([(r, r + 200e-9) for r in rises], 0.0, VDD)
    vctl = [(0.0, 0.66), (rises[30] + 400e-9 - EDGE / 2, 0.66), (rises[30] + 400e-9 + EDGE / 2, 0.65)]
    for k in range(31, 70):
        a = rises[k] + 5e-9
        b = a + (150e-9 if k % 2 else 300e-9)
        vctl += [(a - EDGE / 2, 0.65), (a + EDGE / 2, 0.67), (b - EDGE / 2, 0.67), (b + EDGE / 2, 0.65)]
    windows, c1 = [], [(0.0, 0.0)]
    for k in range(70):
        width = 250e-9 if k < 31 else (253e-9, 247.5e-9, 250e-9, 251e-9)[(k - 31) % 4]
        a = rises[k] + 260e-9
        b = a + width
        windows.append((a, b))
        top = 1.6e6 * width + (extra if k == 33 else 0.0)
        c1 += [(a, 0.0), (b, top), (b + 40e-9, top), (b + 42e-9, 0.0)]
    phc = pulses(windows, 0.0, VDD)
    period = 1 / 3.3e6
    vdd = [(0.0, 1.2), (t_ripple, 1.2)]
    k = 0
    while t_ripple + (k + 1) * period < stop:
        t0 = t_ripple + k * period
        for t_edge, level, over in ((t0, 1.215, 0.008), (t0 + period / 2, 1.185, -0.008)):
            vdd += [(t_edge + 2e-9, level), (t_edge + 4e-9, level + over), (t_edge + 8e-9, level)]
            vdd.append((t_edge + period / 2, level))
        k += 1
    write_pwl(name, {"v(clk)": clk, "v(xdut.vctl)": vctl, "v(xdut.xcore.xfvc_c1)": c1, "v(xdut.phc)": phc,
                     "v(vdd)": vdd}, stop)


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

    # Records that reach lock, each ending in 30 periods of 500 ns; all but the ringing one without a decaying
    # envelope or with too few periods to fit:
    #   constant offset: 5 periods 5 % long, then 10 periods 0.5 % long;
    #   growing: 3 periods 5 % long, then 0.15, 0.3, 0.6 and 1.2 %;
    #   sign change: 3 periods 5 % long, then e_n = 1.4 % x (-0.5)^n, 20 periods (a decaying ringing, g = 0.5);
    #   ringing: 3 periods 5 % long, then e_n = 0.5 % x (-1)^n, 20 periods (a ringing that does not decay);
    #   too fast: g = 0.9 from 5 % (5, 0.5, 0.05, 0.005 %: two periods in the fitted range);
    #   fastest readable: g = 0.8 from 5 % (5, 1, 0.2, 0.04, 0.008 %: three periods in the fitted range).
    tail = [500e-9] * 30
    cases = {
        "gain_constant_offset.txt": [525e-9] * 5 + [502.5e-9] * 10,
        "gain_growing.txt": [525e-9] * 3 + [500e-9 * (1 + e) for e in (0.0015, 0.003, 0.006, 0.012)],
        "gain_sign_change.txt": [525e-9] * 3 + [500e-9 * (1 + 0.014 * (-0.5) ** n) for n in range(20)],
        "gain_ringing.txt": [525e-9] * 3 + [500e-9 * (1 + 0.005 * (-1) ** n) for n in range(20)],
        "gain_too_fast.txt": geometric(500e-9, 0.05, 0.9, 20),
        "gain_0p8.txt": geometric(500e-9, 0.05, 0.8, 20),
    }
    for name, pers in cases.items():
        rises = from_periods(pers + tail)
        write(name, clock_rows(rises, 200e-9, rises[-1] + 400e-9))

    # The ripple split records: the converter following its window exactly, and with 2 mV (0.5 % of V_C1)
    # of its own in one cycle.
    ripple_split("ripple_split.txt", 0.0)
    ripple_split("ripple_split_conv.txt", 0.002)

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
