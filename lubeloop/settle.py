"""Settling error of a clocked step, and the closed-form step of a two-pole loop to check it with."""

import math

import numpy as np

SETTLE_LIMIT_PCT = 0.5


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


def step_error_pct(time, value, start, read, hold):
    """Error left at time read, in % of the step, against the value at time hold.

    The step is taken from the value at time start to the value at the end of the hold, so a
    falling step is measured like a rising one. Every time must lie inside the record."""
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
    begin, at, end = np.interp([start, read, hold], time, value)
    step = end - begin
    if abs(step) <= 1e-9 * max(1.0, abs(end)):
        raise SettleError("the record has no step to measure")
    return abs(end - at) / abs(step) * 100
