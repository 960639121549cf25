"""Writes the synthetic cases of tests/test_first_transient.py (run from the project's root)."""

import csv
from pathlib import Path

import numpy as np

from lubeloop import first_transient as first

HERE = Path(__file__).resolve().parent
# the placeholder sizing's Ci of ten units
HAND = np.array(first.hand_steps(10))
MOMENTS = first.read_times()


def record(name, steps, cm, columns=("time", "v(outp)", "v(outn)"), spacing=20e-12, stop=None,
           extra=""):
    """A record with three samples around every read and the levels of steps and cm there."""
    levels = np.concatenate([[0.0], np.cumsum(steps)])
    cms = np.broadcast_to(np.asarray(cm, float), levels.shape)
    rows = [(0.0, first.VCM, first.VCM)]
    for moment, diff, common in zip(MOMENTS, levels, cms):
        for time in (moment - spacing, moment, moment + spacing):
            rows.append((time, common + diff / 2, common - diff / 2))
    # ngspice writes a breakpoint twice
    rows.insert(3, rows[2])
    if stop is not None:
        rows = [row for row in rows if row[0] <= stop]
    with open(HERE / name, "w") as handle:
        handle.write(" " + " ".join(f"{column:<19}" for column in columns) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row[:len(columns)]) + "\n")
        handle.write(extra)


def values(name, rows, netlist="layout", where="tt temp=27"):
    with open(HERE / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, value, unit in rows:
            writer.writerow([row, where, value, unit, netlist])


def table(steps, cm_error=2.0, cm_last=0.601):
    rows = [(f"first_step{k + 1}", f"{1e3 * step:.6g}", "mV") for k, step in enumerate(steps)]
    return rows + [("first_cm_error", f"{cm_error:.6g}", "mV"), ("first_cm_last", f"{cm_last:.6g}", "V")]


# records: 2 % short on every step and the common mode 3 mV high
record("nominal.txt", HAND * 0.98, first.VCM + 0.003)

# step 3 (code 17, -180 mV) 5.2 % and 4.8 % short
past = HAND * 0.98
past[2] = HAND[2] * 0.948
record("step_past.txt", past, first.VCM)
inside = HAND * 0.98
inside[2] = HAND[2] * 0.952
record("step_inside.txt", inside, first.VCM)

# the common mode 10.5 and 9.5 mV low at the fourth read, then 10.5 mV high at the last
cm = np.full(len(MOMENTS), first.VCM)
cm[4] = first.VCM - 0.0105
record("cm_past.txt", HAND, cm)
cm[4] = first.VCM - 0.0095
record("cm_inside.txt", HAND, cm)
cm = np.full(len(MOMENTS), first.VCM)
cm[-1] = first.VCM + 0.0105
record("cm_last_past.txt", HAND, cm)

# unreadable records
record("garbled.txt", HAND, first.VCM, extra=" 1.100000000000e-07 garbage 5.9e-01\n")
record("no_outn.txt", HAND, first.VCM, columns=("time", "v(outp)"))
record("coarse.txt", HAND, first.VCM, spacing=1e-9)
record("short.txt", HAND, first.VCM, stop=MOMENTS[5] + 1e-9)

# value tables of the sign-off
values("values_pass.csv", table(HAND * 0.98))
values("values_step_past.csv", table(past))
values("values_cm_past.csv", table(HAND * 0.98, cm_error=10.5, cm_last=0.5895))
values("values_missing.csv", table(HAND * 0.98)[:-1])
values("values_schematic.csv", table(HAND * 0.98), netlist="schematic")
garbled = table(HAND * 0.98)
garbled[3] = ("first_step4", "nan", "mV")
values("values_nan.csv", garbled)
