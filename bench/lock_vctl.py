"""lockv bench: the loop's locked vctl at -40, 0, 27, 55 and 85 C, the table that bench/near_lock.sp starts from.

A command bench with no row: `signoff sim signoff/rhotick.toml lockv --corner CORNER`. For each temperature it
writes the drift bench's deck (bench/drift.py: the corner header at that temperature, the cells' netlist and
the body of the mc bench, started near lock) with a 12 us record that also writes vctl, and runs the five in
parallel (LOCKV_JOBS, default 5). It prints vctl_<T>_mv, the mean of vctl over the last 4 clock periods, and
freq_<T>_mhz, their mean frequency, from a settled window only (the measurement code's settled_frequency). The loop removes 0.34 to 0.38 of its error a cycle (the ring's slope of 4.3 to 4.7 /V, bench vco),
so 12 us (24 cycles) leaves 5e-5 of the start's error: a start 20% off ends within 0.01%. The table of
bench/near_lock.sp was read by this bench from starts at the vco bench's lock point (doc/notes.md, "Lock vctl
table for the steeper ring").
"""

from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drift  # noqa: E402
from measure import clock  # noqa: E402

LAST = 4                  # periods of the vctl mean: the drift bench's settled window, where drift.run reads freq
RECORD = "12u"


def body() -> list[str]:
    with open(os.path.join(drift.ROOT, "bench", "mc.sp"), encoding="ascii") as handle:
        lines = handle.read().splitlines()[1:]
    out, edits = [], 0
    for line in lines:
        if line.startswith("tran "):
            line, edits = f"tran 0.25n {RECORD} 0 0.25n", edits + 1
        elif line.startswith("save "):
            line, edits = line + " v(xdut.vctl)", edits + 1
        elif line.startswith("wrdata clk.txt"):
            line, edits = line + " v(xdut.vctl)", edits + 1
        out.append(line)
    if edits != 3:
        sys.exit("lockv: bench/mc.sp has no tran, save or wrdata line to edit")
    return out


def run(folder: str, text: str) -> tuple[float, float] | str:
    freq, why = drift.run(folder, text)
    if freq is None:
        return why
    record = clock.read_record(os.path.join(folder, "clk.txt"))
    vdd = float(drift.env("SIGNOFF_VDD"))
    edges = clock.crossings(record.time, record.column("v(clk)"), vdd / 2)
    t0, t1 = edges[-1 - LAST], edges[-1]
    return freq, clock.mean_over(record.time, record.column("v(xdut.vctl)"), t0, t1)


def main() -> int:
    header = open(drift.env("SIGNOFF_HEADER"), encoding="utf-8").read()
    netlist = drift.env("SIGNOFF_NETLIST")
    out = drift.env("SIGNOFF_DIR")
    lines = body()
    decks = {t: drift.deck(header, netlist, lines, t) for t in drift.TEMPS}
    with ThreadPoolExecutor(max_workers=int(os.environ.get("LOCKV_JOBS", "5"))) as pool:
        results = dict(zip(drift.TEMPS, pool.map(
            lambda t: run(os.path.join(out, f"t{drift.label(t)}"), decks[t]), drift.TEMPS)))
    failed = [f"{t} C: {r}" for t, r in results.items() if isinstance(r, str)]
    if failed:
        print("lockv: " + "; ".join(failed), file=sys.stderr)
        return 1
    for t in drift.TEMPS:
        freq, vctl = results[t]
        print(f"freq_{drift.label(t)}_mhz = {freq * 1e-6:.6g}")
        print(f"vctl_{drift.label(t)}_mv = {vctl * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
