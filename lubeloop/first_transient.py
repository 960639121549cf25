"""First transient of the integrator: a fixed DAC code sequence with DC inputs, read at every
falling edge of phi2."""

import os
import sys
from pathlib import Path

import numpy as np

from lubeloop import balance, integrator
from lubeloop.balance import BalanceError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "integrator_first.sp"
RECORD = "first.txt"


class FirstTransientError(Exception):
    pass


# port timing, s
PERIOD = 15.625e-9
RISE2 = 7.8125e-9
FALL2 = 15.375e-9
EDGE = 0.05e-9
# The bits change 0.5 ns after phi1 falls, when the quantizer would have decided, and 1.5 ns
# before phi2 rises. Both reference switches of every unit are open then.
CHANGE = 6.3125e-9

# One code a cycle, for steps of 60 and 180 mV of both signs. No read lies beyond 120 mV, so
# that the leak through the OTA's finite gain stays under 1 mV a cycle.
CODES = (16, 14, 17, 15, 15, 16, 15)

# levels of the deck, V
VCM = 0.6
REFP = 0.9
REFN = 0.3
INP = 0.6
INN = 0.6

# largest spacing of the samples around a read; the deck's ceiling on the timestep is 20 ps
MAX_GAP = 50e-12
COLUMNS = ("time", "v(outp)", "v(outn)")


def read_times(codes=CODES):
    """The rise of phi2 in cycle 0, as the level before the first step, then the fall of phi2
    in every cycle."""
    return np.array([RISE2] + [cycle * PERIOD + FALL2 for cycle in range(len(codes))])


def stop_time(codes=CODES):
    return len(codes) * PERIOD


def hand_steps(ci_units, codes=CODES, units=integrator.BITS, refp=REFP, refn=REFN, inp=INP,
               inn=INN):
    """Differential step of each cycle in V from ideal charge transfer.

    A p-side unit samples inp against vcmi in phase 1 and drives its plate to refp (bit 1) or
    refn in phase 2, so it puts Cu (inp - plate) on Ci and outp moves by that over Ci. With n
    bits high that is (Cu/Ci) (units inp - n refp - (units - n) refn) on outp. The n side takes
    the inverted bits, and the difference is (Cu/Ci) (units (inp - inn) + (units - 2 n) (refp - refn)).
    Code 15 therefore raises outp - outn by (refp - refn) Cu/Ci, which is 60 mV with ten Ci units.
    """
    if ci_units <= 0:
        raise FirstTransientError(f"Ci of {ci_units} units")
    return [(units * (inp - inn) + (units - 2 * code) * (refp - refn)) / ci_units
            for code in codes]


# bench lines
def _ns(seconds):
    return f"{seconds * 1e9:.10g}n"


def bit_net(k, codes=CODES):
    """The bench net on d[k]: vdd or vss when its level never changes, else its own source."""
    levels = {code > k for code in codes}
    if levels == {True}:
        return "vdd"
    if levels == {False}:
        return "vss"
    return f"d{k}"


def bit_sources(codes=CODES):
    """PWL source lines of the bits whose level changes over the sequence."""
    lines = []
    for k in range(integrator.BITS):
        net = bit_net(k, codes)
        if net in ("vdd", "vss"):
            continue
        level = [code > k for code in codes]
        points = [f"0 {'{vdd}' if level[0] else '0'}"]
        for cycle in range(1, len(codes)):
            if level[cycle] != level[cycle - 1]:
                start = cycle * PERIOD + CHANGE
                old, new = ("{vdd}", "0") if level[cycle - 1] else ("0", "{vdd}")
                points += [f"{_ns(start)} {old}", f"{_ns(start + EDGE)} {new}"]
        lines.append(f"v{net} {net} 0 pwl({' '.join(points)})")
    return lines


def dut_line(codes=CODES):
    """The integrator's instance, its ports in the order of integrator.PORTS."""
    nets = {port: port for port in integrator.PORTS}
    for k in range(integrator.BITS):
        nets[f"d[{k}]"] = bit_net(k, codes)
    return "xdut " + " ".join(nets[port] for port in integrator.PORTS) + " integrator"


def deck_code(lines):
    """The code of each cycle as the deck's bit sources and instance give it."""
    ports = None
    sources = {}
    for line in lines:
        words = line.split()
        if words[:1] == ["xdut"]:
            ports = dict(zip(integrator.PORTS, words[1:-1]))
        elif words[:1] and words[0].startswith("vd") and "pwl(" in line:
            sources[words[1]] = line
    if ports is None:
        raise FirstTransientError("the deck has no xdut line")
    codes = []
    for cycle in range(len(CODES)):
        moment = cycle * PERIOD + RISE2
        high = 0
        for k in range(integrator.BITS):
            net = ports[f"d[{k}]"]
            if net == "vdd":
                high += 1
            elif net in sources:
                high += _pwl_high(sources[net], moment)
            elif net != "vss":
                raise FirstTransientError(f"d[{k}] is on {net}, which no bit source drives")
        codes.append(high)
    return tuple(codes)


def _pwl_high(line, moment):
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    pairs = list(zip(body[0::2], body[1::2]))
    level = None
    for time, value in pairs:
        seconds = 0.0 if time == "0" else float(time.rstrip("n")) * 1e-9
        if seconds <= moment:
            level = value
    return 1 if level == "{vdd}" else 0


# record and reads
def read_record(path, columns=COLUMNS):
    """{column: array} of a deck's wrdata file, each time kept once; FirstTransientError when
    it is missing, garbled or short of one of the columns."""
    path = Path(path)
    if not path.is_file():
        raise FirstTransientError(f"the deck wrote no {path.name}")
    with open(path) as handle:
        header = handle.readline().split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise FirstTransientError(f"{path.name} has no column {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise FirstTransientError(f"{path.name}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise FirstTransientError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} "
                                  f"columns under a header of {len(header)}")
    if not np.all(np.isfinite(data)):
        raise FirstTransientError(f"{path.name} holds values that are not finite")
    time = data[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        raise FirstTransientError(f"{path.name}: time runs backwards")
    # ngspice writes a breakpoint twice; keep the later of two equal times
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, column] for column, name in enumerate(header)}


def reads(record, codes=CODES):
    """(outp - outn, common mode) at every read time; FirstTransientError when the record does
    not cover a read or is sampled too coarsely around it."""
    time = record["time"]
    moments = read_times(codes)
    if time[0] > 0 or time[-1] < moments[-1]:
        raise FirstTransientError(f"the record spans {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} "
                                  f"ns, the reads {moments[0] * 1e9:.4g} to {moments[-1] * 1e9:.4g} ns")
    for moment in moments:
        after = int(np.searchsorted(time, moment))
        gap = time[after] - time[after - 1]
        if gap > MAX_GAP:
            raise FirstTransientError(f"too few points: {gap * 1e12:.0f} ps between the samples "
                                      f"around the read at {moment * 1e9:.4g} ns")
    outp = np.interp(moments, time, record["v(outp)"])
    outn = np.interp(moments, time, record["v(outn)"])
    return outp - outn, (outp + outn) / 2


def figures(record, codes=CODES, vcm=VCM):
    """{name: value} that the post script prints."""
    diff, common = reads(record, codes)
    values = {f"step{cycle + 1}_mv": 1e3 * step for cycle, step in enumerate(np.diff(diff))}
    # the level before the first step is no read of a phi2 fall
    values["cm_error_mv"] = 1e3 * float(np.max(np.abs(common[1:] - vcm)))
    values["cm_last_v"] = float(common[-1])
    return values


# comparison with the hand values
STEP_TOLERANCE = 0.05
# The switched-capacitor CMFB has no static error of its own, so the common mode moves only by
# the OTA's balance level of cmc against cmb and by charge injection. 10 mV is the least
# VDS - VDSAT left at the edges of the 0.15 V swing per side (design/ota_accept.txt, ss and ff
# at 125 C). A larger shift found at tt would take a device of the output stack out of
# saturation at those corners.
CM_TOLERANCE_MV = 10.0


def step_misses(values, ci_units, units=integrator.BITS, codes=CODES):
    """Each step of values (the printed figures, in mV) more than STEP_TOLERANCE from its hand value."""
    misses = []
    for cycle, expected in enumerate(hand_steps(ci_units, codes, units)):
        name = f"step{cycle + 1}_mv"
        if name not in values:
            misses.append(f"no {name}")
            continue
        measured = values[name] * 1e-3
        if not abs(measured - expected) <= STEP_TOLERANCE * abs(expected):
            misses.append(f"step {cycle + 1} (code {codes[cycle]}): {measured * 1e3:+.2f} mV, "
                          f"hand value {expected * 1e3:+.2f} mV")
    return misses


def cm_misses(values, vcm=VCM):
    """The common-mode figures of values that lie more than CM_TOLERANCE_MV from vcm."""
    misses = []
    if not values.get("cm_error_mv", float("nan")) <= CM_TOLERANCE_MV:
        misses.append(f"the common mode strays {values.get('cm_error_mv')} mV from vcm")
    last = 1e3 * abs(values.get("cm_last_v", float("nan")) - vcm)
    if not last <= CM_TOLERANCE_MV:
        misses.append(f"the common mode ends at {values.get('cm_last_v')} V, {last:.1f} mV from vcm")
    return misses


def post(argv=None):
    """Print the figures of first.txt in $SIGNOFF_DIR (or the folder given); exit 1 with the
    reason when it cannot be read."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_record(folder / RECORD))
        start = balance.read(folder / balance.RECORD)
        values["balance_v"] = start["out_balance"]
        values["cmc_balance_v"] = start["cmc_balance"]
    except (FirstTransientError, BalanceError) as failure:
        print(f"integrator_first: FAIL: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
