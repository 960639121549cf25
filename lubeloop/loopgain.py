"""Loop-gain bench measurement: reads what benches/loopgain.sp wrote and gives A0, UGF and phase margin.

The deck breaks the loop between each virtual-ground node (b side) and the OTA
input (a side) with a 0 V source vx (v(a) - v(b) = Vx) and a current source
that injects into a.  Run 1 drives Vx = 1 and run 2 injects Ix = 1, both
differentially, and Tian's method combines them into the exact loop gain.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

OP_FILE = "loopgain_op.txt"
VOLTAGE_FILE = "loopgain_v.txt"
CURRENT_FILE = "loopgain_i.txt"

VG_LIMIT = 10e-3
RAIL_MARGIN = 0.15
MIN_POINTS_PER_DECADE = 20


class BenchError(Exception):
    pass


# wrdata files

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under the same name (real, imaginary);
    it comes back as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path.name} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in values):
            raise BenchError(f"{path.name} line {number}: not finite: {line.strip()!r}")
        rows.append(values)
    data = np.array(rows)

    columns = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def pick(columns, name, source):
    if name not in columns:
        raise BenchError(f"{source} has no column {name}")
    return columns[name]


# Tian's loop gain
#
# Model each side of the break as a linear one-port: the a side takes
# i_a = Ya v_a, the b side is v_b = -A v_a + Zb i_b with i_b flowing into it.
# The return ratio is T = A / (1 + Ya Zb).  With Vx = 1 (run 1) the a side
# sits at v1 = 1 / (1 + A + Ya Zb); with Ix = 1 into a and Vx = 0 (run 2) the
# current through vx into the b side is i2 = (1 + A) / (1 + A + Ya Zb).  So
#
#     1 / (1 + T) = v1 + 1 - i2,   T = (i2 - v1) / (1 + v1 - i2)
#
# which is Middlebrook's 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) with Tv = -v_b/v_a and
# Ti = i_b/i_a.  Differentially, v1 = v(inp) - v(inn) and i2 = i(vxp) - i(vxn)
# for injections of +1/2 and -1/2 on the two sides.

def tian(v1, i2):
    return (i2 - v1) / (1 + v1 - i2)


def crossings(freq, t):
    """Frequencies where |T| passes 0 dB, with the phase margin at each.

    Magnitude in dB and unwrapped phase are interpolated linearly in log f.
    Returns a list of (frequency, pm_deg, falling).
    """
    gain_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    logf = np.log10(freq)

    found = []
    for k in range(len(freq) - 1):
        g0, g1 = gain_db[k], gain_db[k + 1]
        if (g0 >= 0) == (g1 >= 0):
            continue
        x = g0 / (g0 - g1)
        f = 10 ** (logf[k] + x * (logf[k + 1] - logf[k]))
        p = phase[k] + x * (phase[k + 1] - phase[k])
        margin = p % 360 - 180
        found.append((float(f), float(margin), g0 >= 0))
    return found


# operating point

def check_op(op):
    vdd = pick(op, "v(vdd)", OP_FILE)[0]
    vcmi = pick(op, "v(vcmi)", OP_FILE)[0]
    offsets = {}
    for side in ("vgp", "vgn"):
        offsets[side] = pick(op, f"v({side})", OP_FILE)[0] - vcmi

    worst = max(offsets, key=lambda side: abs(offsets[side]))
    if abs(offsets[worst]) > VG_LIMIT:
        raise BenchError(f"virtual ground {worst} is {offsets[worst] * 1e3:+.2f} mV from vcmi "
                         f"({vcmi:.3f} V); the limit is 10 mV")

    for node in ("outp", "outn"):
        v = pick(op, f"v({node})", OP_FILE)[0]
        if v < RAIL_MARGIN or v > vdd - RAIL_MARGIN:
            raise BenchError(f"output {node} is stuck at {v:.3f} V, within {RAIL_MARGIN} V of a rail")
    return offsets


# figures

def ac_runs(folder, voltage_file, current_file):
    """(frequencies, run 1, run 2) of the probe's two AC runs, with their frequency points checked."""
    run1 = read_table(Path(folder) / voltage_file)
    run2 = read_table(Path(folder) / current_file)
    freq = pick(run1, "frequency", voltage_file).real
    if len(freq) != len(pick(run2, "frequency", current_file)) or \
            not np.allclose(freq, run2["frequency"].real, rtol=1e-9, atol=0):
        raise BenchError("the two AC runs have different frequency points")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise BenchError("the frequency points do not rise")
    per_decade = (len(freq) - 1) / math.log10(freq[-1] / freq[0])
    if per_decade < MIN_POINTS_PER_DECADE - 1e-6:
        raise BenchError(f"{per_decade:.1f} points a decade, at least {MIN_POINTS_PER_DECADE} needed")
    return freq, run1, run2


def measure(folder):
    folder = Path(folder)
    op = read_table(folder / OP_FILE)
    if len(next(iter(op.values()))) != 1:
        raise BenchError(f"{OP_FILE} must hold exactly one operating point")
    offsets = check_op(op)

    freq, run1, run2 = ac_runs(folder, VOLTAGE_FILE, CURRENT_FILE)

    v1 = pick(run1, "v(inp)", VOLTAGE_FILE) - pick(run1, "v(inn)", VOLTAGE_FILE)
    out = pick(run1, "v(outp)", VOLTAGE_FILE) - pick(run1, "v(outn)", VOLTAGE_FILE)
    i2 = pick(run2, "i(vxp)", CURRENT_FILE) - pick(run2, "i(vxn)", CURRENT_FILE)
    if not (np.iscomplexobj(v1) and np.iscomplexobj(i2)):
        raise BenchError("the AC data are not complex")
    if np.any(np.abs(v1) == 0) or np.any(np.abs(1 + v1 - i2) == 0):
        raise BenchError("the probe saw no signal")

    t = tian(v1, i2)
    t0 = t[0]
    if abs(np.angle(t0, deg=True)) > 90:
        raise BenchError(f"loop gain at {freq[0]:.3g} Hz has phase {np.angle(t0, deg=True):.1f} deg, "
                         "so the feedback is not negative")

    found = crossings(freq, t)
    falling = [c for c in found if c[2]]
    if not falling:
        raise BenchError("the loop gain never crosses 0 dB")

    # When |T| comes back above 0 dB the worst crossing sets the margin.
    return {
        "a0_db": 20 * math.log10(abs(out[0] / v1[0])),
        "t0_db": 20 * math.log10(abs(t0)),
        "ugf_hz": falling[0][0],
        "pm_deg": min(c[1] for c in found),
        "vgp_offset_mv": offsets["vgp"] * 1e3,
        "vgn_offset_mv": offsets["vgn"] * 1e3,
    }


def report(figures):
    # Offsets are printed to 1 uV so that a clean zero is not read as a figure
    # missing its unit prefix.
    lines = []
    for name, value in figures.items():
        if name.endswith("_mv"):
            value = round(value, 3) + 0.0
            lines.append(f"{name} = {value:.3f}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def post_main(measure_folder, name, argv=None):
    """A bench's post script: the figures of measure_folder($SIGNOFF_DIR or the folder given),
    printed one a line; exit 1 with the reason when the bench's files cannot be judged."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure_folder(folder)
    except BenchError as error:
        print(f"{name}: FAIL: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


def main(argv=None):
    return post_main(measure, "loopgain", argv)


if __name__ == "__main__":
    sys.exit(main())
