"""Settling error of a clocked step, and the closed-form step of a two-pole loop to check it with."""

import math

import numpy as np

SETTLE_LIMIT_PCT = 0.5
ERROR_WINDOW = 0.5e-9           # s before the read over which the largest error is taken


class SettleError(ValueError):
    pass


def two_pole_error(fc, margin_deg, t):
    """Part of a unit step still missing at time t in a loop L(s) = w1 / (s (1 + s/w2)) that
    crosses unity at fc with the given phase margin. Negative when the step overshoots."""
    if not fc > 0 or not 0 < margin_deg < 90 or t < 0:
        raise SettleError(f"need fc > 0, a margin between 0 and 90 degrees and t >= 0, "
                          f"not {fc}, {margin_deg}, {t}")
    wc = 2 * math.pi * fc
    w2 = wc * math.tan(math.radians(margin_deg))
    w1 = wc * math.sqrt(1 + (wc / w2) ** 2)
    wn = math.sqrt(w1 * w2)
    zeta = w2 / (2 * wn)
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta ** 2)
        return math.exp(-zeta * wn * t) * (math.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * t))
    if zeta == 1:
        return math.exp(-wn * t) * (1 + wn * t)
    root = wn * math.sqrt(zeta ** 2 - 1)
    fast, slow = zeta * wn + root, zeta * wn - root
    return (fast * math.exp(-slow * t) - slow * math.exp(-fast * t)) / (fast - slow)


def _checked(time, value, start, read, hold):
    """(time, value, value at hold, step) of a record with a step to measure; SettleError when
    the record is garbled, a time lies outside it or the times are out of order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise SettleError("time and value must be two records of the same length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise SettleError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise SettleError("the time record does not rise")
    for name, moment in (("start", start), ("read", read), ("hold", hold)):
        if not time[0] <= moment <= time[-1]:
            raise SettleError(f"{name} time {moment:g} s lies outside the record "
                              f"({time[0]:g} to {time[-1]:g} s)")
    if not start < read < hold:
        raise SettleError("the times must run start, read, hold")
    begin, end = np.interp([start, hold], time, value)
    step = end - begin
    if abs(step) <= 1e-9 * max(1.0, abs(end)):
        raise SettleError("the record has no step to measure")
    return time, value, end, step


def step_error_pct(time, value, start, read, hold):
    """Error left at time read, in % of the step, against the value at time hold.

    The step is taken from the value at time start to the value at the end of the hold, so a
    falling step is measured like a rising one. Every time must lie inside the record."""
    time, value, end, step = _checked(time, value, start, read, hold)
    return abs(end - np.interp(read, time, value)) / abs(step) * 100


def step_error_max_pct(time, value, start, read, hold, window=ERROR_WINDOW):
    """Largest error over the window that ends at time read, in % of the step and against the
    value at time hold, as step_error_pct reads it at one instant.

    The window must lie inside the record and after start. Between samples the record is taken
    as linear, so its largest error lies at a sample or at an end of the window."""
    time, value, end, step = _checked(time, value, start, read, hold)
    first = read - window
    if not window > 0:
        raise SettleError(f"the window must be longer than 0 s, not {window:g} s")
    if first < time[0]:
        raise SettleError(f"the window starts at {first:g} s, before the record ({time[0]:g} s)")
    if first < start:
        raise SettleError(f"the window starts at {first:g} s, before the step ({start:g} s)")
    inside = value[(time > first) & (time < read)]
    edges = np.interp([first, read], time, value)
    return float(np.max(np.abs(end - np.concatenate([edges, inside])))) / abs(step) * 100
