"""Command line: read a bench's waveform and print its figures as `name = number`.

    python3 -m measure loop   [--file F] [--vdd V] [--cmim-scale S] [--iref A] [--vref V] [--start T]
    python3 -m measure mc     [--file F] [--vdd V] [--last N]
    python3 -m measure ripple [--file F] [--vdd V] [--last N] --ripple-from T

Defaults come from the environment that signoff sets for a bench's post script: the waveform is
$SIGNOFF_DIR/clk.txt, vdd is $SIGNOFF_VDD and the cap corner's factor is $SIGNOFF_CMIM_SCALE.
The waveform holds `v(clk)` and, for the supply current, `i(vsup)` (ngspice's sign: negative when
the source delivers current). The ripple bench's record may also hold vctl, the converter's C1 node and
phc, and the supply pin v(vdd): their figures are printed when their columns are there. Every locked
frequency is the mean of a settled window (clock.settled_frequency). Exit status 1, with the reason on
stderr, when a figure can't be had.

    loop    freq_mhz, window_drift_pct, lock_error_pct, lock_us, g (the loop gain per cycle), idd_ua
    mc      freq_mhz, window_drift_pct
    ripple  f_quiet_mhz, dev_pct; vctl_pp_mv, vctl_mean_mv (with vctl); vg_pp_mv, vg_mean_mv (with the vco's gate vg); c1_dev_mv, conv_err_pct (with C1
            and phc); pin_ripple_mv (with v(vdd))
"""

from __future__ import annotations

import argparse
import os
import sys

from measure import clock

C1_NOMINAL = 1e-12   # the specification's C1
LAST = 4             # settled periods averaged for the locked frequency and current (loop; --last for mc and
                     # ripple): a transient run carries no device noise, and a settled loop repeats its period
LOCK_BAND = 0.02     # lock: every later period within 2 % of final
# The ripple bench's record (bench/ripple.sp) and its source (bench/fixture.sp): a 3.3 MHz square with 2 ns
# edges that starts high at the ripple start.
VCTL = "v(xdut.vctl)"
VG = "v(xdut.xvco.vg)"          # the vco's V-to-I gate, behind its input filter
C1 = "v(xdut.xcore.xfvc_c1)"   # the converter's C1 in the extracted core
PHC = "v(xdut.phc)"
PIN = "v(vdd)"
RIPPLE_HZ = 3.3e6
RIPPLE_EDGE = 2e-9
VCTL_FROM = 0.5e-6   # vctl's peak to peak from the ripple start + 0.5 us
PIN_FROM = 1e-6      # the pin's plateau step from the ripple start + 1 us


def env_float(name: str) -> float | None:
    value = os.environ.get(name)
    return float(value) if value not in (None, "") else None


def parse(argv: list[str]) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="measure", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["loop", "mc", "ripple"])
    parser.add_argument("--file", default=None, help="waveform (default $SIGNOFF_DIR/clk.txt)")
    parser.add_argument("--vdd", type=float, default=env_float("SIGNOFF_VDD"))
    parser.add_argument("--cmim-scale", type=float, default=env_float("SIGNOFF_CMIM_SCALE"))
    parser.add_argument("--iref", type=float, default=1.6e-6)
    parser.add_argument("--vref", type=float, default=0.4)
    parser.add_argument("--last", type=int, default=LAST,
                        help="settled periods averaged (mc, ripple's quiet reference)")
    parser.add_argument("--start", type=float, default=0.0, help="start of the supply ramp, s")
    parser.add_argument("--ripple-from", type=float, default=None, help="ripple start, s")
    parser.add_argument("--ripple-min", type=float, default=20e-6, help="least ripple record, s")
    args = parser.parse_args(argv)
    if args.file is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no --file and no $SIGNOFF_DIR")
        args.file = os.path.join(folder, "clk.txt")
    if args.vdd is None:
        parser.error("no --vdd and no $SIGNOFF_VDD")
    return args


def ripple_figures(args: argparse.Namespace, record: clock.Record,
                   pers: list[tuple[float, float]]) -> list[tuple[str, float]]:
    if args.ripple_from is None:
        raise clock.MeasureError("ripple needs --ripple-from")
    quiet = [p for p in pers if p[0] <= args.ripple_from]
    t_quiet = 1.0 / clock.settled_frequency(quiet, args.last)
    q_start, q_stop = quiet[-args.last][0] - quiet[-args.last][1], quiet[-1][0]   # the quiet reference window
    time, stop = record.time, record.time[-1]
    if stop - args.ripple_from < args.ripple_min:
        raise clock.MeasureError(
            f"ripple record {1e6 * (stop - args.ripple_from):.1f} us, under {1e6 * args.ripple_min:.0f} us")
    dev = clock.peak_deviation(pers, t_quiet, args.ripple_from, stop)
    out = [("f_quiet_mhz", 1e-6 / t_quiet), ("dev_pct", 100.0 * dev)]
    rippled = [p for p in pers if args.ripple_from <= p[0] <= stop]   # the periods that dev_pct reads
    for column, name in ((VCTL, "vctl"), (VG, "vg")):
        if column not in record.columns:
            continue
        # The control's plain peak to peak under the ripple, and its largest move in mean over one clock period
        # against its mean over the quiet reference window: at the op-amp's output (vctl) and at the vco's
        # V-to-I gate behind its input filter (vg).
        wave = record.columns[column]
        out.append((f"{name}_pp_mv", 1e3 * clock.peak_to_peak(time, wave, args.ripple_from + VCTL_FROM, stop)))
        ref = clock.mean_over(time, wave, q_start, q_stop)
        out.append((f"{name}_mean_mv", 1e3 * max(abs(m - ref) for m in clock.period_means(time, wave, rippled))))
    if C1 in record.columns or PHC in record.columns:
        # V_C1 at the end of each charge phase (phc's fall) and that phase's length, against their quiet means:
        # c1_dev_mv is V_C1's largest move; conv_err_pct the converter's own error, V_C1 against its window.
        cycles = clock.charge_samples(time, record.column(PHC), record.column(C1), args.vdd / 2)
        quiet_c = [c for c in cycles if q_start <= c[0] <= q_stop]
        clock.need(quiet_c, 1, "charge phases in the quiet reference window")
        rippled_c = [c for c in cycles if args.ripple_from <= c[0]]
        clock.need(rippled_c, 2, "charge phases under the ripple")
        v_quiet = sum(v for _, v, _ in quiet_c) / len(quiet_c)
        t_low = sum(w for _, _, w in quiet_c) / len(quiet_c)
        if v_quiet <= 0:
            raise clock.MeasureError(f"C1 holds {v_quiet:.3g} V at the end of its quiet charge phases")
        out.append(("c1_dev_mv", 1e3 * max(abs(v - v_quiet) for _, v, _ in rippled_c)))
        out.append(("conv_err_pct", 100.0 * max(abs(v / v_quiet - w / t_low) for _, v, w in rippled_c)))
    if PIN in record.columns:
        # The ripple at the supply pin, plateau to plateau (its edges overshoot, so max - min reads more).
        step = clock.plateau_step(time, record.columns[PIN], args.ripple_from, 1.0 / RIPPLE_HZ, RIPPLE_EDGE,
                                  args.ripple_from + PIN_FROM, stop)
        out.append(("pin_ripple_mv", 1e3 * step))
    return out


def figures(args: argparse.Namespace) -> list[tuple[str, float]]:
    record = clock.read_record(args.file)
    clk = record.column("v(clk)")
    edges = clock.crossings(record.time, clk, args.vdd / 2, rising=True)
    pers = clock.periods(edges)
    if args.bench == "ripple":
        return ripple_figures(args, record, pers)
    last = LAST if args.bench == "loop" else args.last
    freq = clock.settled_frequency(pers, last)
    # How far the clock still moved inside the averaged window: the second half's mean frequency against
    # the first half's, at most clock.SETTLE_TOL, or the figure above has failed.
    out = [("freq_mhz", freq * 1e-6), ("window_drift_pct", 100.0 * abs(clock.window_drift(pers, last)))]
    if args.bench == "loop":
        if args.cmim_scale is None:
            raise clock.MeasureError("loop needs --cmim-scale or $SIGNOFF_CMIM_SCALE")
        ideal = args.iref / (2 * C1_NOMINAL * args.cmim_scale * args.vref)
        out.append(("lock_error_pct", 100.0 * abs(freq / ideal - 1.0)))
        out.append(("lock_us", 1e6 * clock.lock_time(pers, 1.0 / freq, LOCK_BAND, args.start)))
        out.append(("g", clock.loop_gain(pers, 1.0 / freq, LOCK_BAND)))
        start, stop = pers[-LAST][0] - pers[-LAST][1], pers[-1][0]
        drawn = -clock.mean_over(record.time, record.column("i(vsup)"), start, stop)
        if drawn <= 0:
            raise clock.MeasureError(f"supply current {drawn:.3g} A is not drawn from the supply")
        out.append(("idd_ua", 1e6 * drawn))
    return out


def main(argv: list[str] | None = None) -> int:
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        rows = figures(args)
    except clock.MeasureError as error:
        print(f"measure {args.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0
