"""Write the synthetic current records of tests/test_supply.py.

Run from the project root: python tests/cases/supply/make_records.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 15.625e-9
POINTS = 400                # samples a period, 39 ps apart
PERIODS = 4
METER_C = 1e-11


def current_record(name, average, periods=PERIODS):
    """Meter record of a vdd current of average A over periods 2 on, with a ripple that cancels
    over each period and 1 mA more in the first two periods, which the measure must skip."""
    time = np.linspace(0, periods * PERIOD, periods * POINTS + 1)
    # charge delivered since the start, in closed form
    charge = average * time + 200e-6 * PERIOD / (2 * np.pi) * (1 - np.cos(2 * np.pi * time / PERIOD))
    charge = charge + 1e-3 * np.minimum(time, 2 * PERIOD)
    # the meter holds the integral of i(v), the current into the source's positive terminal,
    # over its 10 pF
    lines = [f"{'time':>14} {'v(qsupply)':>20}"]
    lines += [f"{t:14.6e} {-q / METER_C:20.12e}" for t, q in zip(time, charge)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    current_record("idd_599_9.txt", 599.9e-6)
    current_record("idd_600_1.txt", 600.1e-6)
    # three periods where the measure asks for four
    current_record("idd_short.txt", 500e-6, periods=3)
    text = (HERE / "idd_599_9.txt").read_text().splitlines()
    (HERE / "idd_garbled.txt").write_text("\n".join(text[:100] + ["  1.0e-09 nan(ind)"] + text[101:200]) + "\n")
    (HERE / "idd_truncated.txt").write_text("\n".join(text[:300]) + "\n" + text[300].split()[0] + "\n")


if __name__ == "__main__":
    main()
