"""drift bench: the locked frequency at -40, 0, 27, 55 and 85 C at the corner's process and supply.

A command bench. For each temperature it writes a deck of the kit's corner header ($SIGNOFF_HEADER, with
its .temp replaced), the cells' netlist ($SIGNOFF_NETLIST) and the body of the mc bench (the IP in its
fixture, started near lock with the supply up, 12 clock periods), runs ngspice in a folder of its own under $SIGNOFF_DIR, and reads the
clock with the measurement code: the mean frequency of the last 4 periods, which fails when the window has
not settled. It prints freq_<T>_mhz for each temperature and
drift_pct = 100 * max |f(T)/f(27 C) - 1|, and exits non-zero when any simulation or measurement fails.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import clock  # noqa: E402

TEMPS = (-40, 0, 27, 55, 85)
JOBS = 1                     # ngspice runs at once: signoff counts this command as one job, one core
LAST = 4                     # settled periods averaged for each locked frequency, as in the mc bench
FATAL = re.compile(r"^(Error|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)", re.I | re.M)


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        sys.exit(f"drift: ${name} is not set (this bench runs under signoff)")
    return value


def label(temp: int) -> str:
    return f"m{-temp}" if temp < 0 else str(temp)


def compose(title: str, header: str, netlist: str, body: list[str], is_line, line: str, before_end: str,
            who: str, what: str) -> str:
    """A deck of its own: `title`, the corner header with its one line that `is_line` picks replaced by
    `line`, the cells' netlist, and `body` (an mc-style deck without its title line) with its relative
    .include paths made absolute and `before_end` set just before its .end (the last .param wins). `who` and
    `what` name the bench and the header line in its errors. bench/supply.py writes its decks with this too."""
    lines = [title]
    replaced = 0
    for text in header.splitlines():
        if is_line(text):
            text, replaced = line, replaced + 1
        lines.append(text)
    if replaced != 1:
        sys.exit(f"{who}: the corner header has {replaced} {what} lines, expected one")
    lines.append(f".include {netlist}")
    ended = 0
    for text in body:                                   # the deck runs in a folder of its own
        words = text.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            text = f".include {os.path.join(ROOT, words[1])}"
        if text.strip().lower() == ".end":
            lines.append(before_end)
            ended += 1
        lines.append(text)
    if ended != 1:
        sys.exit(f"{who}: the mc deck has {ended} .end lines, expected one")
    return "\n".join(lines) + "\n"


def deck(header: str, netlist: str, body: list[str], temp: int) -> str:
    # bench/near_lock.sp picks the start's vctl by the temperature tnl, so every start is within 0.3% of lock
    # (bench/lock_vctl.py): 5 cycles at g = 0.34 bring that within 0.05%, and 4 more are the settled window,
    # so 12 periods
    return compose(f"* rhotick drift bench at {temp} C", header, netlist, body,
                   lambda text: text.lower().startswith(".temp"), f".temp {temp}",
                   f".param tnl={temp} nper=12", "drift", ".temp")


def run(folder: str, text: str, vdd: float | None = None,
        tol: float = clock.SETTLE_TOL) -> tuple[float | None, str]:
    """Run one deck in `folder`; the settled frequency of its last LAST periods, read at vdd/2 (the corner's
    supply unless `vdd` is given) from a window that settled within `tol`, or None and the reason."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w", encoding="ascii") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as handle:
        handle.write(log)
    if result.returncode != 0:
        return None, f"ngspice exit status {result.returncode}"
    fatal = FATAL.search(log)
    if fatal:
        return None, f"ngspice: {fatal.group(0).strip()}"
    try:
        record = clock.read_record(os.path.join(folder, "clk.txt"))
        supply = float(env("SIGNOFF_VDD")) if vdd is None else vdd
        pers = clock.periods(clock.crossings(record.time, record.column("v(clk)"), supply / 2))
        return clock.settled_frequency(pers, LAST, tol), ""
    except clock.MeasureError as error:
        return None, str(error)


def main() -> int:
    header = open(env("SIGNOFF_HEADER"), encoding="utf-8").read()
    netlist = env("SIGNOFF_NETLIST")
    out = env("SIGNOFF_DIR")
    with open(os.path.join(ROOT, "bench", "mc.sp"), encoding="ascii") as handle:
        body = handle.read().splitlines()[1:]          # the mc deck without its title line
    decks = {t: deck(header, netlist, body, t) for t in TEMPS}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(TEMPS, pool.map(lambda t: run(os.path.join(out, f"t{label(t)}"), decks[t]), TEMPS)))
    failed = [f"{t} C: {why}" for t, (f, why) in results.items() if f is None]
    if failed:
        print("drift: " + "; ".join(failed), file=sys.stderr)
        return 1
    ref = results[27][0]
    for t in TEMPS:
        print(f"freq_{label(t)}_mhz = {results[t][0] * 1e-6:.6g}")
    print(f"drift_pct = {100 * max(abs(f / ref - 1) for f, _ in results.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
