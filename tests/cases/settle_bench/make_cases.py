"""Writes the synthetic records and run decks of tests/test_settle_bench.py into this folder."""
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
RISE2 = 7.8125e-9
FALL2 = 15.375e-9
EDGE = 0.05e-9
STOP = FALL2 + 30e-9
VCM = 0.6


def times(stop=STOP):
    # 20 ps through phase 2 up to the read, 100 ps elsewhere
    fine = np.arange(7.0e-9, 16.0e-9, 20e-12)
    coarse = np.arange(0, stop, 100e-12)
    return np.unique(np.round(np.concatenate([coarse, fine, [stop]]), 15))


def exponential(time, error_pct, first, last):
    """outp - outn from first to last, an exponential that leaves error_pct at FALL2."""
    tau = (FALL2 - RISE2) / math.log(100 / error_pct)
    moving = np.clip(time - RISE2, 0, None)
    return last - (last - first) * np.exp(-moving / tau)


def ringing(time, amplitude_pct, first, last):
    """outp - outn that rings about last with a zero of the error exactly at FALL2."""
    tau = 4e-9
    period = 2e-9
    moving = np.clip(time - RISE2, 0, None)
    shape = -amplitude_pct / 100 * np.exp(-(time - FALL2) / tau) * np.sin(2 * math.pi * (time - FALL2) / period)
    # the fast part reaches the ringing smoothly well before the read
    fast = np.exp(-moving / 0.3e-9)
    value = last - (last - first) * (fast + (1 - fast) * shape)
    return np.where(time < RISE2, first, value)


def phi2(time, falls=None):
    level = np.interp(time, [0, RISE2, RISE2 + EDGE], [0, 0, 1.2])
    if falls is not None:
        level = np.where(time >= falls + EDGE, 0.0, np.where(time > falls, 1.2 * (1 - (time - falls) / EDGE), level))
    return level


def write(name, time, diff, clock=None, body=None):
    outp = VCM + diff / 2
    outn = VCM - diff / 2
    clock = phi2(time) if clock is None else clock
    lines = [" time            v(outp)         v(outn)         v(phi2)"]
    lines += [f" {t:.12e} {p:.12e} {n:.12e} {c:.12e}" for t, p, n, c in zip(time, outp, outn, clock)]
    text = "\n".join(lines) + "\n"
    if body is not None:
        text = body(text)
    (HERE / name).write_text(text)


def deck(name, fall2="15.375n", stops=("45.375n", "45.375n")):
    lines = ["* settle case", ".param rise2 = 7.8125n", f".param fall2 = {fall2}", ".param hold = 30n",
             ".control"] + [f"tran 5p {stop} 0 20p" for stop in stops] + [".endc", ".end"]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    time = times()
    up, down = (-0.3, 0.3), (0.3, -0.3)
    write("inside_up.txt", time, exponential(time, 0.49, *up))
    write("inside_down.txt", time, exponential(time, 0.49, *down))
    write("past_up.txt", time, exponential(time, 0.51, *up))
    write("past_down.txt", time, exponential(time, 0.51, *down))
    write("small_up.txt", time, exponential(time, 0.30, *up))
    write("small_down.txt", time, exponential(time, 0.30, *down))
    write("ringing_up.txt", time, ringing(time, 1.0, *up))

    # a slow tail of 0.05 % of the step over the last 10 ns of the hold
    slow = exponential(time, 0.30, *down) - 0.6 * 0.0005 * np.clip((time - (STOP - 10e-9)) / 10e-9, 0, 1)
    write("unsettled_down.txt", time, slow)

    # 2 % of the step on a 20 ns tail: 1.08 % read against the end of the hold, which still moves
    # away from the read by 0.2 % of the step over the last 10 ns
    fast = exponential(time, 0.01, *up)
    slow = 0.6 * 0.02 * np.exp(-np.clip(time - RISE2, 0, None) / 20e-9)
    write("slow_past_up.txt", time, np.where(time < RISE2, -0.3, fast - slow))

    # 1 % left at the read against a hold end that creeps back towards the read by 0.3 % of the step
    back = exponential(time, 1.0, *up) - 0.6 * 0.003 * np.clip((time - (STOP - 10e-9)) / 10e-9, 0, 1)
    write("returning_up.txt", time, back)

    # a fast step that leaves 0.8 % or 0.6 % short at the read, with an overshoot of 0.3 % of the
    # step that decays over 20 ns back towards the read
    for name, left in (("returning_miss_down.txt", 0.8), ("returning_close_down.txt", 0.6)):
        moving = np.clip(time - RISE2, 0, None)
        fast = exponential(time, left, *down)
        over = -0.6 * 0.003 * np.exp(-moving / 20e-9) * (time >= RISE2)
        write(name, time, fast + over)

    # phi2 falls at the read: a clocked run, not a hold
    write("clocked_up.txt", time, exponential(time, 0.30, *up), clock=phi2(time, falls=FALL2))

    write("garbled_up.txt", time, exponential(time, 0.30, *up),
          body=lambda text: text.replace("\n", "\n 1.0e-9 nan-ish 0.6 0.0\n", 1))
    write("ragged_up.txt", time, exponential(time, 0.30, *up),
          body=lambda text: text[:text.index("\n", len(text) // 2) + 1] + " 1.374e-08 7.468\n")
    short = times(stop=30e-9)
    write("short_up.txt", short, exponential(short, 0.30, *up))

    deck("run_nominal.sp")
    deck("run_read_early.sp", fall2="15.0n", stops=("45n", "45n"))
    deck("run_one_tran.sp", stops=("45.375n",))


if __name__ == "__main__":
    main()
