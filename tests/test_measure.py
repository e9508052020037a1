import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
CLOCK = 20e-9


def square(period, cycles, duty=0.5, step=0.1e-9, high=1.2, delay=3e-9):
    time = np.arange(0, delay + period * cycles, step)
    phase = ((time - delay) % period) / period
    value = np.where((time >= delay) & (phase < duty), high, 0.0)
    return time, value


# SQUARE WAVE OF KNOWN PERIOD

def test_square_period_in_clocks():
    time, value = square(27 * CLOCK, 12, duty=1 / 27)
    edges = measure.crossings(time, value, 0.6, rising=True)
    assert measure.period_range(edges, CLOCK, 3, 10) == (27, 27)


def test_square_period_catches_factor_of_two():
    time, value = square(2 * 27 * CLOCK, 12, duty=1 / 54)
    edges = measure.crossings(time, value, 0.6, rising=True)
    assert measure.period_range(edges, CLOCK, 3, 10) == (54, 54)


def test_rising_and_falling_edges_differ():
    time, value = square(30 * CLOCK, 5, duty=0.2)
    rising = measure.crossings(time, value, 0.6, rising=True)
    falling = measure.crossings(time, value, 0.6, rising=False)
    assert rising[0] == pytest.approx(3e-9, abs=0.1e-9)
    assert falling[0] == pytest.approx(3e-9 + 6 * CLOCK, abs=0.1e-9)


def test_unequal_periods_give_min_and_max_in_either_order():
    edges = np.cumsum([0, 40, 41, 39, 42, 40, 40, 43, 38, 40, 41, 40]) * CLOCK
    assert measure.period_range(edges, CLOCK, 3, 10) == (38, 43)
    reversed_gaps = np.cumsum([0] + list(np.diff(edges)[::-1]))
    assert measure.period_range(reversed_gaps, CLOCK, 2, 9) == (38, 43)


def test_too_few_periods_fail():
    time, value = square(27 * CLOCK, 5, duty=0.1)
    edges = measure.crossings(time, value, 0.6)
    with pytest.raises(measure.MeasureError, match="complete periods"):
        measure.period_range(edges, CLOCK, 3, 10)


def test_fractional_clock_interval_fails():
    edges = np.array([0, 27.5, 55]) * CLOCK
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.whole_clocks(edges, CLOCK)


# BOWED LINE IN BOTH ORDERS

def test_bowed_line_error():
    x = np.linspace(1.3, 1.5, 9)
    bow = 2e-9 * (1 - ((x - 1.4) / 0.1) ** 2)
    y = 25e-6 * (x - 1.1) + bow
    error = measure.line_error_pct(x, y)
    fitted = measure.line_error_pct(x, 25e-6 * (x - 1.1))
    assert fitted < 1e-6
    # a parabola's largest residual from its own fit is 2/3 of its height over a symmetric set
    expected = 100 * 2e-9 * (2 / 3) / (25e-6 * 0.2)
    assert error == pytest.approx(expected, rel=0.15)
    assert measure.line_error_pct(x[::-1], y[::-1]) == pytest.approx(error)


def test_falling_line_has_positive_span():
    x = np.linspace(1.3, 1.5, 9)
    y = -3e-6 * x + 1e-9 * np.sin(9 * x)
    assert measure.line_error_pct(x, y) > 0


def test_flat_line_fails():
    with pytest.raises(measure.MeasureError, match="span"):
        measure.line_error_pct([1, 2, 3], [5, 5, 5])


# OVERLAP AND SETTLING

def test_overlap_counts_cycles():
    time = np.arange(0, 200e-9, 1e-9)
    a = np.where((time > 30e-9) & (time < 50e-9), 3.3, 0)
    b = np.where((time > 45e-9) & (time < 65e-9), 3.3, 0)
    assert measure.overlap_cycles(time, a, b, 1.65, CLOCK) == 1
    assert measure.overlap_cycles(time, a, np.zeros_like(time), 1.65, CLOCK) == 0


def test_settle_time():
    time = np.linspace(0, 10e-6, 10001)
    value = 10e-6 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.2e-6))
    value[time < 1e-6] = 0
    expected = 0.2e-6 * np.log(100)
    assert measure.settle_time(time, value, 1e-6, 0.01) == pytest.approx(expected, rel=0.02)


def test_unsettled_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settle_time(time, time * 1e-3 + 1e-9, 0, 0.01)


# TRUNCATED OR GARBLED FILES

def test_read_good_table():
    time, (value,) = measure.read_table(CASES / "square_27clk.dat", 1)
    edges = measure.crossings(time, value, 0.6)
    assert measure.whole_clocks(edges, CLOCK).tolist() == [27, 27, 27]


@pytest.mark.parametrize("name, message", [
    ("truncated_row.dat", "fields"),
    ("garbled_number.dat", "not a number"),
    ("time_backwards.dat", "not increasing"),
    ("empty.dat", "no data"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(CASES / name, 1)


def test_missing_table_fails():
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_table(CASES / "absent.dat", 1)


def test_ramp_crossings_ignore_a_kick_back_across_the_level():
    # a triangle from 0.5 V, with a 3 mV dip just after it first passes 0.75 V
    time = np.arange(0, 4e-6, 1e-9)
    vint = 0.5 + 0.5 * np.abs(((time / 2e-6) + 0.5) % 1 * 2 - 1)
    vint = np.where((time > 1.0e-6) & (time < 1.0e-6 + 2e-9) & (vint > 0.75), vint - 0.003, vint)
    plain = measure.crossings(time, vint, 0.75, rising=True)
    counted = measure.ramp_crossings(time, vint, 0.75, 0.02)
    assert len(plain) >= len(counted)
    assert np.all(np.diff(counted) > 1.5e-6)


def test_ramp_crossings_count_each_period_once():
    time = np.arange(0, 3e-6, 1e-9)
    vint = 0.75 + 0.25 * np.sin(2 * np.pi * time / 1e-6 - np.pi / 2)
    counted = measure.ramp_crossings(time, vint, 0.75, 0.02)
    assert np.allclose(np.diff(counted), 1e-6, rtol=1e-3)
