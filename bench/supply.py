"""supply bench: the loop's locked frequency at 1.08 and 1.32 V of the shared supply, at the typical corner.

A command bench. For each supply it writes a deck of the kit's corner header ($SIGNOFF_HEADER, with its
.param vdd replaced), the cells' netlist ($SIGNOFF_NETLIST) and the body of the mc bench (the IP in its
fixture, started near lock with the supply up, bench/near_lock.sp), with vctl started at the loop's lock at
that supply (VCTL_START) and vctl written beside the clock; it runs ngspice in a folder of its own under
$SIGNOFF_DIR and reads the clock with the measurement code. It prints, for each supply:
    freq_<V>_mhz    the mean frequency of the last 4 periods, from a window settled within SETTLE
    vctl_<V>_mv     vctl's mean over those 4 periods (the lock, for VCTL_START)
    start_<V>_pct   100 |T_1/T_lock - 1| of the record's first whole period: how near lock the start was
and supply_pct = 100 |f(1.32 V) - f(1.08 V)| / mean of the two (measure.clock.supply_sensitivity). It exits
non-zero when a simulation fails, a window has not settled, or the corner is not the one whose lock
VCTL_START holds.
"""

from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drift  # noqa: E402
from measure import clock  # noqa: E402

SUPPLIES = (1.08, 1.32)      # the shared supply's range (the specification: 1.2 V +-10%)
# vctl at lock at the typical corner (tt, 27 C) and each supply, in V: vctl_1v08_mv and vctl_1v32_mv of a
# design run of this bench on the extracted core with the enlarged mirrors (doc/notes.md, "Lock vctl table read
# again for the matched branch").
VCTL_START = {1.08: 0.54235, 1.32: 0.53059}
# Record, in periods of the corner's ideal clock (0.5 us x cmim_scale each), as bench/drift.py's: from that
# design run, the loop removes about half its error a cycle (0.53 at 1.32 V from 3%; at 1.08 V it overshoots
# once to +0.03% and falls by 0.5 a cycle), so a start within 0.3% of lock is within 0.005% after 6 cycles
# and the last 4 periods are the window.
NPER = 12
# The window's halves must agree within 0.01%, a tenth of the row's 0.1%: each frequency's residual error
# from lock is then of that order, where the 0.05% of a settled window (measure.clock.SETTLE_TOL) could
# leave up to half the row's bound in the difference of the two.
SETTLE = 1e-4
JOBS = int(os.environ.get("SUPPLY_JOBS", "1"))   # signoff counts a command as one job, one core


def label(vdd: float) -> str:
    return f"{vdd:.2f}".replace(".", "v")


def body() -> list[str]:
    """The mc deck without its title line, writing vctl too, with the start and record set before .end."""
    with open(os.path.join(drift.ROOT, "bench", "mc.sp"), encoding="ascii") as handle:
        lines = handle.read().splitlines()[1:]
    out, edits = [], 0
    for line in lines:
        if line.startswith("save ") or line.startswith("wrdata clk.txt"):
            line, edits = line + " v(xdut.vctl)", edits + 1
        out.append(line)
    if edits != 2:
        sys.exit("supply: bench/mc.sp has no save or wrdata line to edit")
    return out


def deck(header: str, netlist: str, lines: list[str], vdd: float) -> str:
    # bench/near_lock.sp picks vctl's start by the corner's process, typical here at both supplies; the lock
    # moves with the supply, so each supply's start is set outright (the last .param wins)
    return drift.compose(f"* rhotick supply bench at {vdd} V", header, netlist, lines,
                         lambda text: text.lower().replace(" ", "").startswith(".paramvdd="), f".param vdd={vdd}",
                         f".param vctl0={VCTL_START[vdd]} nper={NPER}", "supply", "'.param vdd'")


def run(folder: str, text: str, vdd: float) -> tuple[float, float, float] | str:
    freq, why = drift.run(folder, text, vdd=vdd, tol=SETTLE)
    if freq is None:
        return why
    try:
        record = clock.read_record(os.path.join(folder, "clk.txt"))
        edges = clock.crossings(record.time, record.column("v(clk)"), vdd / 2)
        pers = clock.periods(edges)
        vctl = clock.mean_over(record.time, record.column("v(xdut.vctl)"), edges[-1 - drift.LAST], edges[-1])
    except clock.MeasureError as error:
        return str(error)
    return freq, vctl, abs(pers[0][1] * freq - 1.0)


def main() -> int:
    if os.environ.get("SIGNOFF_PROCESS") != "tt" or float(drift.env("SIGNOFF_TEMP")) != 27:
        print("supply: VCTL_START holds the lock at the typical corner (tt, 27 C) alone", file=sys.stderr)
        return 1
    header = open(drift.env("SIGNOFF_HEADER"), encoding="utf-8").read()
    netlist = drift.env("SIGNOFF_NETLIST")
    out = drift.env("SIGNOFF_DIR")
    lines = body()
    decks = {v: deck(header, netlist, lines, v) for v in SUPPLIES}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(SUPPLIES, pool.map(
            lambda v: run(os.path.join(out, f"v{label(v)}"), decks[v], v), SUPPLIES)))
    failed = [f"{v} V: {r}" for v, r in results.items() if isinstance(r, str)]
    for v, r in results.items():
        if not isinstance(r, str):
            freq, vctl, start = r
            print(f"freq_{label(v)}_mhz = {freq * 1e-6:.6g}")
            print(f"vctl_{label(v)}_mv = {vctl * 1e3:.2f}")
            print(f"start_{label(v)}_pct = {100 * start:.4g}")
    if failed:
        print("supply: " + "; ".join(failed), file=sys.stderr)
        return 1
    low, high = (results[v][0] for v in SUPPLIES)
    print(f"supply_pct = {100 * clock.supply_sensitivity(low, high):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
