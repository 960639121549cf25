"""Common-mode loop bench measurement: reads what benches/cmloop.sp wrote and gives the loop
gain at low frequency, the unity-gain frequency and the phase margin of the loop through cmc.

The deck breaks the loop between the CMFB divider's sense node (b side) and cmc (a side) with a
0 V source vx and a current source into cmc. Run 1 drives Vx = 1 and run 2 injects Ix = 1, and
Tian's method (lubeloop.loopgain.tian) combines them, here on one node instead of two.
"""

import math
import sys
from pathlib import Path

import numpy as np

from lubeloop.loopgain import BenchError, RAIL_MARGIN, ac_runs, crossings, pick, post_main, read_table, tian

OP_FILE = "cmloop_op.txt"
VOLTAGE_FILE = "cmloop_v.txt"
CURRENT_FILE = "cmloop_i.txt"


def measure(folder):
    folder = Path(folder)
    op = read_table(folder / OP_FILE)
    if len(next(iter(op.values()))) != 1:
        raise BenchError(f"{OP_FILE} must hold exactly one operating point")
    vdd = pick(op, "v(vdd)", OP_FILE)[0]
    for node in ("outp", "outn"):
        v = pick(op, f"v({node})", OP_FILE)[0]
        if v < RAIL_MARGIN or v > vdd - RAIL_MARGIN:
            raise BenchError(f"output {node} is stuck at {v:.3f} V, within {RAIL_MARGIN} V of a rail")

    freq, run1, run2 = ac_runs(folder, VOLTAGE_FILE, CURRENT_FILE)

    v1 = pick(run1, "v(cmc)", VOLTAGE_FILE)
    i2 = pick(run2, "i(vx)", CURRENT_FILE)
    if not (np.iscomplexobj(v1) and np.iscomplexobj(i2)):
        raise BenchError("the AC data are not complex")
    if np.any(np.abs(1 + v1 - i2) == 0):
        raise BenchError("the probe saw no signal")
    t = tian(v1, i2)
    if abs(np.angle(t[0], deg=True)) > 90:
        raise BenchError(f"loop gain at {freq[0]:.3g} Hz has phase {np.angle(t[0], deg=True):.1f} deg, "
                         "so the common-mode feedback is not negative")
    found = crossings(freq, t)
    falling = [c for c in found if c[2]]
    if not falling:
        raise BenchError("the common-mode loop gain never crosses 0 dB")
    return {"t0_db": 20 * math.log10(abs(t[0])), "ugf_hz": falling[0][0], "pm_deg": min(c[1] for c in found)}


def main(argv=None):
    return post_main(measure, "cmloop", argv)


if __name__ == "__main__":
    sys.exit(main())
