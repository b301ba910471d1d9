"""Writes the measurement test cases in this folder (generated files: rerun this to remake them).

Each case is a waveform in the form that a bench writes with ngspice's wrdata (header, then
`time v(clk) i(vsup)` rows): a clock of 0 to 1.2 V with 1 ns linear edges built from a list of
rising-edge times and a high time, and a constant supply current.
"""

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


def main():
    # 1. A steady 2.000 MHz clock, 30 % high: 60 rising edges.
    rises = regular(500e-9, 60)
    write("steady_2mhz.txt", clock_rows(rises, 150e-9, rises[-1] + 400e-9))

    # 2. A frequency step: 20 periods of 600 ns, then 40 of 500 ns. The lock instant is the rising
    #    edge that starts the first 500 ns period; falling edges would put it 150 ns later.
    rises = regular(600e-9, 21)
    rises += [rises[-1] + 500e-9 * k for k in range(1, 41)]
    write("step_600_500.txt", clock_rows(rises, 150e-9, rises[-1] + 400e-9))

    # 3. and 4. Ripple-like records: 30 quiet 500 ns periods, then two disturbed periods, long then
    #    short (510 ns, 485 ns) and short then long, then 30 quiet periods again. The worst
    #    deviation is 3 % in both orders.
    for name, pair in (("dev_long_short.txt", (510e-9, 485e-9)), ("dev_short_long.txt", (485e-9, 510e-9))):
        rises = regular(500e-9, 31)
        for p in pair:
            rises.append(rises[-1] + p)
        rises += [rises[-1] + 500e-9 * k for k in range(1, 31)]
        write(name, clock_rows(rises, 200e-9, rises[-1] + 400e-9))

    # 5. A clock 5 % slow against the lock point: 1.900 MHz.
    rises = regular(1 / 1.9e6, 40)
    write("slow_1p9mhz.txt", clock_rows(rises, 200e-9, rises[-1] + 400e-9))

    # 6. Supply current of the wrong sign (the source absorbs current).
    rises = regular(500e-9, 40)
    write("idd_wrong_sign.txt", clock_rows(rises, 250e-9, rises[-1] + 400e-9, idd=+50e-6))

    # Garbled and short records, which must fail.
    rises = regular(500e-9, 8)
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
