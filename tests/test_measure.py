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
    status, fig, _ = run("loop", "steady_2mhz.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    assert fig["freq_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert fig["lock_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert fig["idd_ua"] == pytest.approx(50.0, rel=1e-6)


def test_lock_point_follows_cap_corner(capsys):
    # With C1 10 % large the lock point is 2/1.1 MHz, so the same 2 MHz clock is 10 % fast.
    status, fig, _ = run("loop", "steady_2mhz.txt", "--cmim-scale", "1.1", capsys=capsys)
    assert status == 0
    assert fig["lock_error_pct"] == pytest.approx(10.0, rel=1e-6)


def test_error_is_absolute_for_a_slow_clock(capsys):
    # 1.9 MHz against 2.0 MHz: +5 %, never -5 % (a signed figure would pass a lone max).
    status, fig, _ = run("loop", "slow_1p9mhz.txt", "--cmim-scale", "1.0", capsys=capsys)
    assert status == 0
    assert fig["freq_mhz"] == pytest.approx(1.9, rel=1e-6)
    assert fig["lock_error_pct"] == pytest.approx(5.0, rel=1e-6)


def test_lock_time_on_rising_edges(capsys):
    # The first 500 ns period starts at the 21st rising edge: 100 ns + 20 * 600 ns = 12.1 us.
    # Falling edges would give 12.25 us.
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
        ("too_few_edges.txt", "periods where at least 20"),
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
    # A steady clock moves by nothing inside the averaged window. In the 600 to 500 ns step, a window of the
    # last 48 periods holds 8 of 600 ns and 16 of 500 ns in its first half and 24 of 500 ns in its second:
    # the halves' frequencies differ by 12800/12000 - 1 = 6.667 %, whose sign is dropped.
    status, fig, _ = run("mc", "steady_2mhz.txt", "--last", "8", capsys=capsys)
    assert status == 0
    assert fig["freq_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert fig["window_drift_pct"] == pytest.approx(0.0, abs=1e-6)
    status, fig, _ = run("mc", "step_600_500.txt", "--last", "48", capsys=capsys)
    assert status == 0
    assert fig["window_drift_pct"] == pytest.approx(100 * (12800 / 12000 - 1), rel=1e-6)
