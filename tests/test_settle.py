import math

import numpy as np
import pytest

from lubeloop.settle import SETTLE_LIMIT_PCT, SettleError, step_error_max_pct, step_error_pct, two_pole_error


# closed-form two-pole step, the plan's numbers (design review E4)

def test_two_pole_step_at_60_degrees():
    assert two_pole_error(160e6, 60, 5.71e-9) * 100 == pytest.approx(0.76, abs=0.005)


def test_two_pole_step_at_65_degrees():
    assert two_pole_error(160e6, 65, 5.71e-9) * 100 == pytest.approx(0.22, abs=0.005)


def test_two_pole_step_starts_at_one_and_overshoots_at_60_degrees():
    assert two_pole_error(160e6, 60, 0.0) == pytest.approx(1.0)
    times = np.linspace(0, 10e-9, 2001)
    assert min(two_pole_error(160e6, 60, t) for t in times) < -0.05


def test_two_pole_step_refuses_a_margin_outside_0_to_90():
    for margin in (0, 90, -5):
        with pytest.raises(SettleError):
            two_pole_error(160e6, margin, 1e-9)


# the measure on synthetic records

def _record(error_at_read, rising=True, start=1e-9, read=8e-9, hold=500e-9):
    """A step from 0.3 to 0.9 V (or back) at start, that leaves error_at_read of it at read and
    settles by hold."""
    time = np.linspace(0, 600e-9, 60001)
    tau = (read - start) / math.log(1 / error_at_read)
    rise = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    low, high = (0.3, 0.9) if rising else (0.9, 0.3)
    return time, low + (high - low) * rise, start, read, hold


@pytest.mark.parametrize("rising", [True, False])
def test_measure_reads_the_error_left(rising):
    time, value, start, read, hold = _record(0.004, rising)
    assert step_error_pct(time, value, start, read, hold) == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_measure_just_inside_and_just_past_the_limit(rising):
    inside = step_error_pct(*_record(0.00499, rising))
    past = step_error_pct(*_record(0.00501, rising))
    assert inside <= SETTLE_LIMIT_PCT < past


def test_measure_against_the_closed_form_step():
    fc, margin, read = 160e6, 65, 5.71e-9
    time = np.linspace(0, 400e-9, 400001)
    value = np.array([0.3 + 0.6 * (1 - two_pole_error(fc, margin, t)) for t in time])
    assert step_error_pct(time, value, 0.0, read, 390e-9) == pytest.approx(0.22, abs=0.005)


def test_measure_refuses_a_read_time_outside_the_record():
    time, value, start, _, hold = _record(0.004)
    with pytest.raises(SettleError):
        step_error_pct(time, value, start, 700e-9, hold)


def test_measure_refuses_times_out_of_order():
    time, value, start, read, hold = _record(0.004)
    with pytest.raises(SettleError):
        step_error_pct(time, value, read, start, hold)


def test_measure_refuses_a_record_with_no_step():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(SettleError):
        step_error_pct(time, np.full(101, 0.6), 1e-9, 8e-9, 500e-9)


def test_measure_refuses_a_garbled_record():
    time, value, start, read, hold = _record(0.004)
    value[100] = np.nan
    with pytest.raises(SettleError):
        step_error_pct(time, value, start, read, hold)
    with pytest.raises(SettleError):
        step_error_pct(time[::-1], value, start, read, hold)


# largest error over the last 0.5 ns before the read (design review F3)

def _ringing(amplitude, start=1e-9, read=8e-9, hold=500e-9, period=1e-9):
    """A step from 0.3 to 0.9 V at start that rings about its final value with the given part of
    the step, crossing zero at read, and stops ringing two periods later."""
    time = np.arange(600001) * 1e-12
    ring = amplitude * np.sin(2 * math.pi * (time - read) / period)
    ring[time >= read + 2 * period] = 0.0
    value = np.where(time <= start, 0.3, 0.9 - 0.6 * ring)
    return time, value, start, read, hold


def test_ringing_that_crosses_zero_at_the_read_shows_in_the_max():
    record = _ringing(0.003)
    assert step_error_pct(*record) == pytest.approx(0.0, abs=1e-9)
    # the window spans half a 1 ns period, so it holds one whole peak of the ringing
    assert step_error_max_pct(*record) == pytest.approx(0.3, rel=1e-6)


def test_max_just_inside_and_just_past_the_limit():
    inside = step_error_max_pct(*_ringing(0.00499))
    past = step_error_max_pct(*_ringing(0.00501))
    assert inside <= SETTLE_LIMIT_PCT < past


def test_max_refuses_a_window_that_starts_before_the_record():
    time, value, start, read, hold = _ringing(0.003)
    with pytest.raises(SettleError, match="before the record"):
        step_error_max_pct(time, value, start, read, hold, window=read + 1e-9)


def test_max_refuses_a_window_that_starts_before_the_step():
    time, value, _, read, hold = _ringing(0.003, start=7.8e-9)
    with pytest.raises(SettleError, match="before the step"):
        step_error_max_pct(time, value, 7.8e-9, read, hold)


def test_max_refuses_a_value_that_is_not_a_number_in_the_window():
    time, value, start, read, hold = _ringing(0.003)
    value[np.searchsorted(time, read - 0.2e-9)] = np.nan
    with pytest.raises(SettleError):
        step_error_max_pct(time, value, start, read, hold)


@pytest.mark.parametrize("first, last, at_read", [(0.002, 0.008, 0.6), (0.008, 0.002, 0.4)])
def test_max_takes_the_larger_end_of_the_window(first, last, at_read):
    # error linear from first at 7 ns to last at 8.5 ns, no sample inside the window of 7.5 to
    # 8 ns: 0.4 and 0.6 % at its ends, the larger at the read or at the start of the window
    time = np.array([0, 1, 1.01, 7, 8.5, 9.5, 600]) * 1e-9
    error = np.array([1, 1, 0.01, first, last, 0, 0])
    value = 0.9 - 0.6 * error
    assert step_error_pct(time, value, 1e-9, 8e-9, 500e-9) == pytest.approx(at_read, rel=1e-9)
    assert step_error_max_pct(time, value, 1e-9, 8e-9, 500e-9) == pytest.approx(0.6, rel=1e-9)


def test_max_against_the_closed_form_step():
    fc, margin, read = 160e6, 60, 5.71e-9
    time = np.arange(240001) * 0.5e-12
    value = 0.3 + 0.6 * (1 - np.vectorize(two_pole_error)(fc, margin, time))
    # the closed form on its own grid of 10 fs over the window; it peaks inside, near 5.59 ns
    window = np.linspace(read - 0.5e-9, read, 50001)
    expected = 100 * np.max(np.abs(np.vectorize(two_pole_error)(fc, margin, window)))
    assert step_error_max_pct(time, value, 0.0, read, 110e-9) == pytest.approx(expected, rel=1e-3)
