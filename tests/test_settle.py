import math

import numpy as np
import pytest

from lubeloop.settle import SETTLE_LIMIT_PCT, SettleError, step_error_pct, two_pole_error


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
