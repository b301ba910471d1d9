"""Tests of the clock measurement on the waveforms in tests/cases (written by make_cases.py)."""

import os

import pytest

from measure import cli, clock

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.2


def case(name):
    return os.path.join(CASES, name)


def run(bench, name, *extra, capsys):
    status = cli.main([bench, "--file", case(name), "--vdd", str(VDD), *extra])
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return status, figures, out.err


def test_known_frequency(capsys):
    # 2.000 MHz: a factor of 2 (half periods, both edges) would read 4 or 1 MHz.
    status, fig, _ = run("loop", "settle_above_g35.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    assert fig["freq_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert fig["lock_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert fig["idd_ua"] == pytest.approx(50.0, rel=1e-6)


def test_lock_point_follows_cap_corner(capsys):
    # With C1 10 % large the lock point is 2/1.1 MHz, so the same 2 MHz clock is 10 % fast.
    status, fig, _ = run("loop", "settle_above_g35.txt", "--cmim-scale", "1.1", capsys=capsys)
    assert status == 0
    assert fig["lock_error_pct"] == pytest.approx(10.0, rel=1e-6)


def test_error_is_absolute_for_a_slow_clock(capsys):
    # 1.9 MHz against 2.0 MHz: +5 %, never -5 % (a signed figure would pass a lone max).
    status, fig, _ = run("loop", "slow_1p9mhz.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    assert fig["freq_mhz"] == pytest.approx(1.9, rel=1e-6)
    assert fig["lock_error_pct"] == pytest.approx(5.0, rel=1e-6)


def test_lock_time_on_rising_edges(capsys):
    # The first period within 2 % (1.9 % long) starts at the 21st rising edge: 100 ns + 20 * 600 ns =
    # 12.1 us. Falling edges would give 12.25 us.
    status, fig, _ = run("loop", "step_600_500.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    assert fig["lock_us"] == pytest.approx(12.1, abs=1e-3)
    assert fig["freq_mhz"] == pytest.approx(2.0, rel=1e-6)


def test_lock_time_counts_from_ramp_start(capsys):
    status, fig, _ = run("loop", "step_600_500.txt", "--cmim-scale", "1.0", "--start", "1e-6", capsys=capsys)
    assert status == 0
    assert fig["lock_us"] == pytest.approx(11.1, abs=1e-3)


@pytest.mark.parametrize("name", ["dev_long_short.txt", "dev_short_long.txt"])
def test_worst_deviation_in_both_orders(name, capsys):
    # Periods of 510 ns and 485 ns against 500 ns: the worst is 3 %, in either order.
    ripple_from = 100e-9 + 30 * 500e-9 + 1e-9
    status, fig, _ = run("ripple", name, "--ripple-from", repr(ripple_from), "--ripple-min", "10e-6", capsys=capsys)
    assert status == 0
    assert fig["f_quiet_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert fig["dev_pct"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("order", [(0.90, 1.0, 1.0, 0.97), (0.97, 1.0, 1.0, 0.90)])
def test_lock_time_takes_the_last_excursion(order):
    # Two excursions out of a 2 % band (10 % and 3 %), in both orders: the lock instant is the
    # start of the first period after the later one, whichever is larger.
    t, pers = 0.0, []
    for scale in order + (1.0,) * 5:
        t += scale
        pers.append((t, scale))
    assert clock.lock_time(pers, 1.0, 0.02, 0.0) == pytest.approx(pers[3][0])


def test_peak_deviation_both_orders_directly():
    a = [(1.0, 1.0), (2.02, 1.02), (2.99, 0.97), (3.99, 1.0)]
    b = [(1.0, 1.0), (1.97, 0.97), (2.99, 1.02), (3.99, 1.0)]
    assert clock.peak_deviation(a, 1.0, 0, 10) == pytest.approx(0.03)
    assert clock.peak_deviation(b, 1.0, 0, 10) == pytest.approx(0.03)


def test_crossings_interpolate_and_keep_direction():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.2, 1.2, 0.0]
    assert clock.crossings(t, v, 0.6, rising=True) == [pytest.approx(0.5)]
    assert clock.crossings(t, v, 0.6, rising=False) == [pytest.approx(2.5)]


def test_wrong_sign_supply_current_fails(capsys):
    status, fig, err = run("loop", "idd_wrong_sign.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 1
    assert "idd_ua" not in fig
    assert "not drawn from the supply" in err


@pytest.mark.parametrize(
    "name, reason",
    [
        ("too_few_edges.txt", "3 periods where at least 4"),
        ("garbled_text.txt", "not a number"),
        ("time_backwards.txt", "time runs backwards"),
        ("truncated_row.txt", "fields where the header has"),
        ("no_header.txt", "header must name time"),
        ("empty.txt", "empty waveform"),
        ("missing.txt", "no waveform file"),
    ],
)
def test_bad_records_fail(name, reason, capsys):
    status, fig, err = run("loop", name, "--cmim-scale", "1.0", capsys=capsys)
    assert status == 1
    assert fig == {}
    assert reason in err


def test_ripple_record_too_short_fails(capsys):
    ripple_from = 100e-9 + 30 * 500e-9 + 1e-9
    status, fig, err = run("ripple", "dev_long_short.txt", "--ripple-from", repr(ripple_from), capsys=capsys)
    assert status == 1
    assert "under 20 us" in err


def test_settling_never_reached_fails():
    pers = [(1.0, 1.0), (2.0, 1.0), (3.1, 1.1)]
    with pytest.raises(clock.MeasureError, match="never settles"):
        clock.lock_time(pers, 1.0, 0.02, 0.0)


def test_mc_window_drift(capsys):
    # A steady clock moves by nothing inside the averaged window; the last four periods of settled_0p03 are
    # 500.15, 500.15, 500 and 500 ns: the halves differ by 0.03 %, under the 0.05 % of a settled window.
    status, fig, _ = run("mc", "steady_2mhz.txt", capsys=capsys)
    assert status == 0
    assert fig["freq_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert fig["window_drift_pct"] == pytest.approx(0.0, abs=1e-6)
    status, fig, _ = run("mc", "settled_0p03.txt", capsys=capsys)
    assert status == 0
    assert fig["window_drift_pct"] == pytest.approx(0.03, rel=1e-6)
    assert fig["freq_mhz"] == pytest.approx(1e-6 * 4 / (2 * 500.15e-9 + 2 * 500e-9), rel=1e-6)


def test_mc_fails_a_window_that_has_not_settled(capsys):
    # In the 600 to 500 ns step a window of the last 48 periods holds periods of 600 ns in its first half.
    status, fig, err = run("mc", "step_600_500.txt", "--last", "48", capsys=capsys)
    assert status == 1
    assert fig == {}
    assert "has not settled" in err


# --- settled windows (the plan's design review, DR-24) --------------------------------------------------------


def window(halves):
    """(end, period) pairs of consecutive periods."""
    t, pers = 0.0, []
    for p in halves:
        t += p
        pers.append((t, p))
    return pers


@pytest.mark.parametrize("first, second", [(1.0007, 1.0), (1.0, 1.0007), (0.9993, 1.0), (1.0, 0.9993)])
def test_unequal_halves_fail_in_both_orders(first, second):
    # Halves 0.07 % apart, the first slower or faster than the second: over the 0.05 % of a settled window.
    pers = window([1.0] * 10 + [first, first, second, second])
    with pytest.raises(clock.MeasureError, match="has not settled"):
        clock.settled_frequency(pers, 4)
    assert abs(clock.window_drift(pers, 4)) == pytest.approx(0.0007, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1.0003, 1.0), (1.0, 1.0003)])
def test_halves_within_tolerance_pass_in_both_orders(first, second):
    pers = window([1.0] * 10 + [first, first, second, second])
    assert clock.settled_frequency(pers, 4) == pytest.approx(4 / (2 * first + 2 * second), rel=1e-12)


def test_settle_tolerance_is_five_hundredths_of_a_percent():
    assert clock.SETTLE_TOL == 5e-4


@pytest.mark.parametrize("name, sign", [("still_settling_above.txt", "+"), ("still_settling_below.txt", "-")])
def test_loop_still_settling_fails_from_both_sides(name, sign, capsys):
    # The last four periods 0.159, 0.103, 0.067 and 0.044 % off the final one, on the slow or the fast side:
    # the halves differ by 0.117 %. No figure is printed: lock_us would take its final period from them.
    status, fig, err = run("loop", name, "--cmim-scale", "1.0", capsys=capsys)
    assert status == 1
    assert fig == {}
    assert f"is {sign}0.11" in err and "has not settled" in err


def test_loop_prints_window_drift(capsys):
    status, fig, _ = run("loop", "settle_below_g35.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    assert fig["window_drift_pct"] == pytest.approx(0.0, abs=1e-6)


# --- the loop gain per cycle (the architecture, Loop gain per cycle) -----------------------------------------


@pytest.mark.parametrize("g", [0.35, 0.55])
@pytest.mark.parametrize("side", ["above", "below"])
def test_loop_gain_of_a_geometric_settling(g, side, capsys):
    # Periods T_final (1 + e_n), e_{n+1} = (1 - g) e_n, from 5 % (g = 0.35) or 6.42 % (g = 0.55) long or
    # short. A fit off by a factor of 2 (or reading 1 - g) is far outside the tolerance.
    status, fig, _ = run("loop", f"settle_{side}_g{round(100 * g)}.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    assert fig["g"] == pytest.approx(g, abs=1e-4)
    assert fig["freq_mhz"] == pytest.approx(2.0, rel=1e-6)


def test_loop_gain_lock_time_is_inside_the_record(capsys):
    # From 5 % long with g = 0.35 the periods are 5, 3.25, 2.11 and 1.37 % long: the fourth is the first
    # within 2 %, and the lock instant is the rising edge that starts it.
    status, fig, _ = run("loop", "settle_above_g35.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    start = 100e-9 + sum(500e-9 * (1 + 0.05 * 0.65 ** k) for k in range(3))
    assert fig["lock_us"] == pytest.approx(1e6 * start, abs=1e-5)


@pytest.mark.parametrize(
    "name, reason",
    [
        ("gain_constant_offset.txt", "does not settle geometrically"),
        ("gain_growing.txt", "too few settling periods: 1"),
        ("gain_ringing.txt", "does not settle geometrically"),
        ("gain_too_fast.txt", "too few settling periods: 2"),
        ("steady_2mhz.txt", "too few settling periods: 0"),
    ],
)
def test_records_without_geometric_settling_fail(name, reason, capsys):
    status, fig, err = run("loop", name, "--cmim-scale", "1.0", capsys=capsys)
    assert status == 1
    assert fig == {}
    assert reason in err


def test_loop_gain_of_a_decaying_ringing(capsys):
    # The loop's second pole (the vco's input filter) lets the error overshoot: e_n = 1.4 % x (-0.5)^n. Its
    # envelope falls by half a cycle, g = 0.5; a fit of the signed error or of 1 - g would be far off.
    status, fig, _ = run("loop", "gain_sign_change.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    assert fig["g"] == pytest.approx(0.5, abs=1e-4)


def test_loop_gain_after_an_overshoot():
    # A near-lock start that overshoots once: 8 %, 2 %, 0.1 %, then -0.33 % and a tail that falls by 0.6 a
    # cycle (g = 0.4). Fitting from the overshoot's peak reads 0.4; an envelope held flat by the hump would read
    # about 0.17.
    tail = [-0.0033 * 0.6 ** k for k in range(10)]
    pers = window([1.08, 1.02, 1.001, 0.9968] + [1.0 + e for e in tail] + [1.0] * 6)
    assert clock.loop_gain(pers, 1.0, 0.02) == pytest.approx(0.4, abs=1e-9)


def test_loop_gain_directly():
    # Two points in range are too few; three give g; a fitted g at the edge of (0, 2) is refused.
    final = 1.0
    pers = window([1.0 + 0.012 * 0.5 ** k for k in range(3)] + [1.0] * 4)
    assert clock.loop_gain(pers, final, 0.02) == pytest.approx(0.5, abs=1e-9)
    pers = window([1.0 + 0.012 * 0.5 ** k for k in range(2)] + [1.0] * 4)
    with pytest.raises(clock.MeasureError, match="too few settling periods: 2"):
        clock.loop_gain(pers, final, 0.02)
    with pytest.raises(clock.MeasureError, match="never comes within the lock band"):
        clock.loop_gain(window([1.05] * 5), final, 0.02)


def test_loop_gain_at_the_rows_upper_bound(capsys):
    # g = 0.8, row loop_g's upper bound: the error falls from 1 % to 0.04 % in three periods, and is read.
    status, fig, _ = run("loop", "gain_0p8.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    assert fig["g"] == pytest.approx(0.8, abs=1e-3)


# --- the ripple's split figures (the plan's design review, DR-18) ----------------------------------------------

RIPPLE_FROM = repr(100e-9 + 30 * 500e-9 + 1e-9)


def test_ripple_split_figures(capsys):
    # vctl: a 20 mV square whose periods' means are 4 mV low and 2 mV high in turn; C1 at the end of each
    # charge window follows the window (253 ns: +4.8 mV, 247.5 ns: -4 mV), so the converter's own error is
    # nothing; the pin: a 30 mV square whose edges overshoot by 8 mV.
    status, fig, _ = run("ripple", "ripple_split.txt", "--ripple-from", RIPPLE_FROM, "--ripple-min", "10e-6",
                         capsys=capsys)
    assert status == 0
    assert fig["f_quiet_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert fig["dev_pct"] == pytest.approx(0.0, abs=1e-6)
    assert fig["vctl_pp_mv"] == pytest.approx(20.0, rel=1e-6)
    assert fig["vctl_mean_mv"] == pytest.approx(4.0, rel=1e-6)
    assert fig["c1_dev_mv"] == pytest.approx(4.8, rel=1e-6)
    assert fig["conv_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert fig["pin_ripple_mv"] == pytest.approx(30.0, rel=1e-6)


def test_ripple_vco_gate_figures(tmp_path, capsys):
    # The same record with its control column named as the vco's gate behind the input filter: the figures
    # come out under vg_ and none under vctl_.
    text = open(case("ripple_split.txt"), encoding="ascii").read()
    assert "v(xdut.vctl)" in text
    path = tmp_path / "ripple_vg.txt"
    path.write_text(text.replace("v(xdut.vctl)", "v(xdut.xvco.vg)"), encoding="ascii")
    status = cli.main(["ripple", "--file", str(path), "--vdd", str(VDD), "--ripple-from", RIPPLE_FROM,
                       "--ripple-min", "10e-6"])
    out = capsys.readouterr().out
    fig = {k: float(v) for k, _, v in (line.partition(" = ") for line in out.splitlines())}
    assert status == 0
    assert fig["vg_pp_mv"] == pytest.approx(20.0, rel=1e-6)
    assert fig["vg_mean_mv"] == pytest.approx(4.0, rel=1e-6)
    assert "vctl_mean_mv" not in fig


def test_ripple_converter_error(capsys):
    # The same record with 2 mV more on C1 at the end of one 250 ns window: 0.5 % of its 400 mV.
    status, fig, _ = run("ripple", "ripple_split_conv.txt", "--ripple-from", RIPPLE_FROM, "--ripple-min", "10e-6",
                         capsys=capsys)
    assert status == 0
    assert fig["conv_err_pct"] == pytest.approx(0.5, rel=1e-6)
    assert fig["c1_dev_mv"] == pytest.approx(4.8, rel=1e-6)


def test_ripple_without_split_columns_prints_the_old_figures(capsys):
    status, fig, _ = run("ripple", "dev_long_short.txt", "--ripple-from", RIPPLE_FROM, "--ripple-min", "10e-6",
                         capsys=capsys)
    assert status == 0
    assert set(fig) == {"f_quiet_mhz", "dev_pct"}


def test_plateau_step_skips_the_overshoot():
    # A square of 1 and 0 with spikes of a tenth of a half period after its edges: the middle halves of its
    # plateaus read 1 - 0 exactly, where its max - min is 5.
    time = [0.0, 0.05, 0.1, 0.5, 0.55, 0.6, 1.0, 1.05, 1.1, 1.5, 1.55, 1.6, 2.0]
    value = [1.0, 3.0, 1.0, 1.0, -2.0, 0.0, 0.0, 3.0, 1.0, 1.0, -2.0, 0.0, 0.0]
    assert clock.plateau_step(time, value, 0.0, 1.0, 0.0, 0.0, 2.0) == pytest.approx(1.0)


# --- the loop's sensitivity to the shared supply (bench supply) ------------------------------------------------


@pytest.mark.parametrize("low, high", [(1.99e6, 2.01e6), (2.01e6, 1.99e6)])
def test_supply_sensitivity_is_absolute_over_the_mean(low, high):
    # 1.99 against 2.01 MHz, the clock rising or falling with the supply: 0.02 over the mean 2.00 MHz, 1 %,
    # never -1 % (a signed figure would pass a lone max); over either end it would read 1.005 or 0.995 %.
    assert clock.supply_sensitivity(low, high) == pytest.approx(0.01, rel=1e-12)


def test_supply_sensitivity_of_a_steady_clock_is_nothing():
    assert clock.supply_sensitivity(1.97e6, 1.97e6) == 0.0


@pytest.mark.parametrize("low, high", [(0.0, 2e6), (2e6, -2e6), (float("nan"), 2e6), (2e6, float("inf"))])
def test_supply_sensitivity_refuses_a_frequency_that_is_none(low, high):
    with pytest.raises(clock.MeasureError, match="not both positive"):
        clock.supply_sensitivity(low, high)


def test_tighter_settling_refuses_what_the_default_passes():
    # The supply bench reads its windows at 0.01 %: halves 0.03 % apart pass the default 0.05 % and fail there,
    # in both orders; halves 0.008 % apart pass both.
    for first, second in ((1.0003, 1.0), (1.0, 1.0003)):
        pers = window([1.0] * 10 + [first, first, second, second])
        clock.settled_frequency(pers, 4)
        with pytest.raises(clock.MeasureError, match=r"at most 0\.01%"):
            clock.settled_frequency(pers, 4, 1e-4)
    pers = window([1.0] * 10 + [1.00008] * 2 + [1.0] * 2)
    assert clock.settled_frequency(pers, 4, 1e-4) == pytest.approx(4 / (2 * 1.00008 + 2), rel=1e-12)


def test_supply_bench_deck_sets_the_supply_and_the_start():
    # The supply bench's deck: the corner header's one '.param vdd' becomes the run's supply, and the start and
    # record are set after the mc deck's own (.param before .end, the last one wins).
    import sys
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
    import supply
    header = "* typical\n.temp 27\n.param vdd=1.2\n.param cmim_scale=1.0\n"
    text = supply.deck(header, "/cells.spice", supply.body(), 1.32)
    lines = text.splitlines()
    assert ".param vdd=1.32" in lines and ".param vdd=1.2" not in lines
    assert lines[-2] == f".param vctl0={supply.VCTL_START[1.32]} nper={supply.NPER}" and lines[-1] == ".end"
    assert any(line.startswith("wrdata clk.txt") and line.endswith("v(xdut.vctl)") for line in lines)
    assert supply.label(1.08) == "1v08"
