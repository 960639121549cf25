"""Settle bench of the integrator: a full-scale step in one phase 2, read where phi2 would fall,
against the value at the end of a hold in which phi2 stays high."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from lubeloop import balance, first_transient
from lubeloop.balance import BalanceError
from lubeloop.first_transient import FirstTransientError
from lubeloop.settle import SETTLE_LIMIT_PCT, SettleError, step_error_max_pct, step_error_pct

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "settle.sp"
RECORDS = {"up": "settle_up.txt", "down": "settle_down.txt"}
RUN_DECK = "run.sp"
COLUMNS = ("time", "v(outp)", "v(outn)", "v(phi2)")

# port timing, s
RISE2 = first_transient.RISE2
FALL2 = first_transient.FALL2
EDGE = first_transient.EDGE
START = RISE2 - EDGE
HOLD = 60e-9
STOP = FALL2 + HOLD
TIME_TOLERANCE = 1e-12

# the output must have stopped moving over the end of the hold, to this share of the step
SETTLED_WINDOW = 10e-9
SETTLED_PCT = 0.01

# largest spacing of the samples around the read, the deck's ceiling on the timestep
MAX_GAP = 200e-12
VDD = 1.2


# deck timing
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _seconds(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise SettleError(f"'{text}' is no time")
    return float(match.group(1)) * _SCALE[match.group(2)]


def deck_times(text):
    """(read, rise, stop) in s from the deck's '.param fall2', '.param rise2' and '.param hold'
    lines and its tran lines; SettleError when one is missing or the tran lines disagree."""
    params = {}
    stops = []
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if words[:1] == [".param"] and len(words) == 4 and words[2] == "=":
            params[words[1].lower()] = words[3]
        elif words[:1] == ["tran"] and len(words) >= 3:
            stops.append(_seconds(words[2]))
    missing = [name for name in ("fall2", "rise2", "hold") if name not in params]
    if missing:
        raise SettleError(f"the deck sets no {', '.join(missing)}")
    read, rise, hold = (_seconds(params[name]) for name in ("fall2", "rise2", "hold"))
    if len(stops) != len(RECORDS):
        raise SettleError(f"the deck has {len(stops)} tran lines, not one a direction")
    for stop in stops:
        if abs(stop - (read + hold)) > TIME_TOLERANCE:
            raise SettleError(f"a tran line stops at {stop * 1e9:.6g} ns, not at fall2 plus the "
                              f"hold ({(read + hold) * 1e9:.6g} ns)")
    return read, rise, read + hold


def check_times(read, rise=RISE2, stop=STOP):
    """SettleError unless the read lies at the falling edge of phi2 of the port timing, phi2 rises
    where the port timing has it, and the hold leaves its settled window after the read."""
    if abs(read - FALL2) > TIME_TOLERANCE:
        raise SettleError(f"the read at {read * 1e9:.6g} ns is not the falling edge of phi2 "
                          f"({FALL2 * 1e9:.6g} ns in the port timing)")
    if abs(rise - RISE2) > TIME_TOLERANCE:
        raise SettleError(f"phi2 rises at {rise * 1e9:.6g} ns, not at {RISE2 * 1e9:.6g} ns")
    if not stop - 2 * SETTLED_WINDOW > read:
        raise SettleError(f"the hold ends at {stop * 1e9:.6g} ns, less than "
                          f"{2 * SETTLED_WINDOW * 1e9:g} ns after the read")


# records
def read_record(path):
    """{column: array} of one direction's wrdata file; SettleError when it is missing, garbled,
    cut short or lacks a column."""
    try:
        return first_transient.read_record(path, COLUMNS)
    except FirstTransientError as error:
        raise SettleError(str(error)) from None


def _check_record(record, read, stop):
    time = record["time"]
    if time[0] > 0 or time[-1] < stop - TIME_TOLERANCE:
        raise SettleError(f"the record spans {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns, "
                          f"the hold ends at {stop * 1e9:.6g} ns")
    after = int(np.searchsorted(time, read))
    gap = time[after] - time[max(after - 1, 0)]
    # times print to a few digits, so a gap at the ceiling can read a little over it
    if gap > MAX_GAP + 1e-12:
        raise SettleError(f"too few points: {gap * 1e12:.0f} ps between the samples around the "
                          f"read at {read * 1e9:.6g} ns")
    phi2 = record["v(phi2)"]
    if not np.interp(START, time, phi2) < VDD / 2:
        raise SettleError(f"phi2 is high before it rises at {RISE2 * 1e9:.6g} ns")
    held = phi2[time >= RISE2 + EDGE]
    if np.any(held < VDD / 2):
        raise SettleError("phi2 falls before the end of the hold")


def _undecided(time, diff, read_value, end, earlier, stop, step, error):
    """Why a figure read against a hold that still moves decides nothing, or "" when it is a
    sure miss. A tail that moves away from the read only adds to the error. A tail that moves
    back towards it must slow down from one window to the next, and the rest of its way, summed
    as a geometric series of the two windows, must still leave the error over the limit."""
    last = end - earlier
    if last * (end - read_value) > 0:
        if error > SETTLE_LIMIT_PCT:
            return ""
        return f"the {error:.4g} % read against it does not exceed the limit"
    before = earlier - float(np.interp(stop - 2 * SETTLED_WINDOW, time, diff))
    ratio = last / before if before else float("inf")
    if not 0 < ratio < 1:
        return "it moves back towards the read without slowing down"
    rest = abs(last) * ratio / (1 - ratio) / abs(step) * 100
    if error - rest > SETTLE_LIMIT_PCT:
        return ""
    return (f"it moves back towards the read by up to {rest:.4g} % more, which could bring the "
            f"{error:.4g} % read against it within the limit")


def direction(record, read=FALL2, stop=STOP):
    """{error_pct, envelope_pct, step_v, drift_pct} of one direction's record against the value at
    stop. When the output still moves over the last SETTLED_WINDOW of the hold, the figure stands
    only as a sure miss (see _undecided), and otherwise SettleError is raised."""
    _check_record(record, read, stop)
    time = record["time"]
    # the deck's stop time can lie a rounding error past the last sample
    stop = min(stop, float(time[-1]))
    diff = record["v(outp)"] - record["v(outn)"]
    end = float(np.interp(stop, time, diff))
    step = end - float(np.interp(START, time, diff))
    error = step_error_pct(time, diff, START, read, stop)

    # settled hold
    read_value = float(np.interp(read, time, diff))
    window = (time >= stop - SETTLED_WINDOW) & (time <= stop)
    earlier = float(np.interp(stop - SETTLED_WINDOW, time, diff))
    tail = np.append(diff[window], earlier)
    drift = float(np.max(np.abs(tail - end))) / abs(step) * 100 if step else float("inf")
    if not drift < SETTLED_PCT:
        why = _undecided(time, diff, read_value, end, earlier, stop, step, error)
        if why:
            raise SettleError(f"the output still moves by {drift:.4f} % of the step over the last "
                              f"{SETTLED_WINDOW * 1e9:g} ns of the hold (at most {SETTLED_PCT} %), "
                              f"and {why}")

    return {"error_pct": error,
            "envelope_pct": step_error_max_pct(time, diff, START, read, stop),
            "step_v": step, "drift_pct": drift}


def cm_offset(record, start, read=FALL2):
    """Output common mode at the read less the balance it started from, V."""
    time = record["time"]
    common = (record["v(outp)"] + record["v(outn)"]) / 2
    return float(np.interp(read, time, common)) - start["out_balance"]


def figures(records, start, read=FALL2, rise=RISE2, stop=STOP):
    """{name: value} that the post script prints: the worse of the two directions, then each.
    cm_offset_mv is the larger distance of the output common mode at the read from the balance
    (start, a balance record), which the settling_cm_offset row holds to 20 mV."""
    check_times(read, rise, stop)
    each = {name: direction(records[name], read, stop) for name in RECORDS}
    offsets = {name: cm_offset(records[name], start, read) for name in RECORDS}
    values = {"error_pct": max(each[name]["error_pct"] for name in RECORDS),
              "envelope_pct": max(each[name]["envelope_pct"] for name in RECORDS),
              "cm_offset_mv": max(abs(offset) for offset in offsets.values()) * 1e3,
              "balance_v": start["out_balance"], "cmc_balance_v": start["cmc_balance"]}
    for name in RECORDS:
        for key in ("error", "envelope", "drift"):
            values[f"{key}_{name}_pct"] = each[name][f"{key}_pct"]
        values[f"step_{name}_v"] = each[name]["step_v"]
        values[f"cm_offset_{name}_mv"] = offsets[name] * 1e3
    return values


def held_misses(values, limit=balance.HELD_LIMIT):
    """Reasons why the held read lies too far from the balance, one a direction."""
    misses = []
    for name in RECORDS:
        offset = values[f"cm_offset_{name}_mv"] * 1e-3
        if not abs(offset) <= limit:
            misses.append(f"{name}: the output common mode at the read is {offset * 1e3:+.1f} mV "
                          f"from the balance (at most {limit * 1e3:g} mV)")
    return misses


def post(argv=None):
    """Print the figures of the records and run.sp in $SIGNOFF_DIR (or the folder given); exit 1
    with the reason when they cannot be read."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        deck = folder / RUN_DECK
        if not deck.is_file():
            raise SettleError(f"no {RUN_DECK} to take the read time from")
        read, rise, stop = deck_times(deck.read_text())
        records = {name: read_record(folder / file) for name, file in RECORDS.items()}
        start = balance.read(folder / balance.RECORD)
        values = figures(records, start, read, rise, stop)
    except (SettleError, BalanceError) as failure:
        print(f"settle: FAIL: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for miss in held_misses(values):
        print(f"settle: {miss}", file=sys.stderr)
    return 0
