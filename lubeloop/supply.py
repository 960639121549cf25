"""Supply bench of the integrator: current from vdd and the charge the clock and bit inputs
deliver on their rising edges, both over whole periods of a code sequence from the loop."""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from lubeloop import balance, first_transient, integrator
from lubeloop.balance import BalanceError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "supply.sp"
CODES = ROOT / "tests" / "cases" / "supply" / "codes.toml"
RECORD = "supply.txt"


class SupplyError(Exception):
    pass


# Port timing as in the first transient. The bits and the inputs change 0.5 ns after phi1 falls,
# when both the input switches and the reference switches of every unit are open. The bits of a
# period are set in the same period, before phi2 rises, and its input one period ahead, so that
# phase 1 samples it.
PERIOD, RISE2, EDGE, CHANGE = (first_transient.PERIOD, first_transient.RISE2, first_transient.EDGE,
                               first_transient.CHANGE)

# levels, V
VDD = 1.2
VCM = first_transient.VCM
VREF = 0.6          # full-scale differential peak, refp - refn

# The first periods hold the start from the initial conditions and are not counted.
SKIP = 2
# A rising edge's window runs from the start of its ramp for 1 ns, which is 20 ramps and ends
# well before the next edge of any input (the bits change 6.3 ns into a period, phi2 rises at 7.8 ns).
WINDOW = 1e-9
# largest spacing of the samples, the deck's ceiling on the timestep
MAX_GAP = 200e-12

CLOCKS = ("phi1", "phi1d", "phi2", "phi2d")
# start of each clock's rising ramp within a period
CLOCK_RISE = {"phi1": 0.0, "phi1d": 0.0, "phi2": RISE2, "phi2d": RISE2}
SUPPLY_NET = "supply"
# Each counted source has a meter: a current-controlled current source that copies i(v) into a
# capacitor, which ngspice integrates with the circuit's own method, so a timestep ceiling far
# longer than a clock edge still gives each edge its whole charge.
METER_C = 1e-11
# The balance's operating point ignores .ic, so each meter needs a DC path. Over the 94 ns run
# 1 GOhm against 10 pF leaks under 1e-5 of the charge.
METER_R = 1e9


def bit_net(k):
    return f"d{k}"


# code sequence
def load_codes(path=CODES):
    """(codes, inputs, bits) of the committed sequence; bits[p][k] is d[k] in period p."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SupplyError(f"cannot read {path}: {error}") from None
    try:
        codes, inputs, bits = data["codes"], data["inputs"], data["bits"]
    except KeyError as error:
        raise SupplyError(f"{path} has no {error.args[0]}") from None
    if not (len(codes) == len(inputs) == len(bits)) or len(codes) <= SKIP:
        raise SupplyError(f"{path}: {len(codes)} codes, {len(inputs)} inputs and {len(bits)} bit "
                          f"patterns, at least {SKIP + 1} of each needed")
    for period, (code, pattern) in enumerate(zip(codes, bits)):
        if len(pattern) != integrator.BITS or set(pattern) - {"0", "1"}:
            raise SupplyError(f"{path}: the bits of period {period} are not {integrator.BITS} of 0 and 1")
        if pattern.count("1") != code:
            raise SupplyError(f"{path}: period {period} has code {code} and {pattern.count('1')} bits high")
    return list(codes), [float(value) for value in inputs], list(bits)


def hand_steps(codes, inputs, ci_units=10, units=integrator.BITS):
    """Differential output step of each period in V from ideal charge transfer, as in
    first_transient.hand_steps with inp - inn = VREF u."""
    return [(units * VREF * u + (units - 2 * code) * VREF) / ci_units for code, u in zip(codes, inputs)]


# bench lines
def _ns(seconds):
    return f"{seconds * 1e9:.10g}n"


def _pwl(levels, ahead=0):
    points = [f"0 {levels[0]}"]
    for period in range(1, len(levels)):
        if levels[period] != levels[period - 1]:
            start = (period - ahead) * PERIOD + CHANGE
            points += [f"{_ns(start)} {levels[period - 1]}", f"{_ns(start + EDGE)} {levels[period]}"]
    return f"pwl({' '.join(points)})"


def meter_node(net):
    return f"q{net}"


def deck_lines(codes, inputs, bits):
    """Generated lines of the deck: the held input samples, one source a bit, the instance and a
    charge meter on every source that the figures count."""
    lines = [f"vinp inp 0 {_pwl([f'{VCM + VREF * u / 2:.6f}' for u in inputs], ahead=1)}",
             f"vinn inn 0 {_pwl([f'{VCM - VREF * u / 2:.6f}' for u in inputs], ahead=1)}"]
    for k in range(integrator.BITS):
        levels = ["{vdd}" if pattern[k] == "1" else "0" for pattern in bits]
        lines.append(f"v{bit_net(k)} {bit_net(k)} 0 {_pwl(levels)}")
    nets = {port: port for port in integrator.PORTS}
    for k in range(integrator.BITS):
        nets[f"d[{k}]"] = bit_net(k)
    lines.append("xdut " + " ".join(nets[port] for port in integrator.PORTS) + " integrator")
    for net in metered_nets():
        lines += [f"f{meter_node(net)} 0 {meter_node(net)} v{net} 1",
                  f"c{meter_node(net)} {meter_node(net)} 0 {METER_C:g}",
                  f"r{meter_node(net)} {meter_node(net)} 0 {METER_R:g}"]
    # a meter has no DC path, so the operating point holds it at zero
    lines.append(".ic " + " ".join(f"v({meter_node(net)})=0" for net in metered_nets()))
    return lines


def metered_nets():
    return [SUPPLY_NET, *CLOCKS, *(bit_net(k) for k in range(integrator.BITS))]


OUTPUTS = ("v(outp)", "v(outn)")


def record_columns():
    return [f"v({meter_node(net)})" for net in metered_nets()]


def rising_edges(bits, periods):
    """{net: [start of each rising ramp]} of every clock and bit over the periods counted."""
    edges = {net: [period * PERIOD + CLOCK_RISE[net] for period in periods] for net in CLOCKS}
    for k in range(integrator.BITS):
        edges[bit_net(k)] = [period * PERIOD + CHANGE for period in periods
                             if period > 0 and bits[period][k] == "1" and bits[period - 1][k] == "0"]
    return edges


# record and measures
def read_record(path, columns):
    """{column: array} of the deck's wrdata file, each time kept once; SupplyError when it is
    missing, garbled or short of a column."""
    try:
        return first_transient.read_record(path, ["time", *columns])
    except first_transient.FirstTransientError as error:
        raise SupplyError(str(error)) from None


def check_span(record, start, stop, max_gap=MAX_GAP):
    time = record["time"]
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise SupplyError(f"the record spans {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                          f"the periods counted {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    inside = time[(time >= start) & (time <= stop)]
    gaps = np.diff(np.concatenate([[start], inside, [stop]]))
    # the record prints times to a few digits, so a gap at the ceiling can read a little over it
    if np.max(gaps) > max_gap + 1e-12:
        raise SupplyError(f"too few points: {np.max(gaps) * 1e12:.0f} ps between two samples")


def delivered(record, net, start, stop):
    """Charge out of the source of net into the circuit from start to stop, C. The meter's
    capacitor holds the integral of i(v), the current into the source's positive terminal."""
    check_span(record, start, stop)
    time, level = record["time"], record[f"v({meter_node(net)})"]
    return -METER_C * float(np.interp(stop, time, level) - np.interp(start, time, level))


def average_current(record, net, periods, period=PERIOD, skip=SKIP):
    """Average current out of the source of net into the circuit over whole periods skip ..
    periods - 1, A."""
    if periods <= skip:
        raise SupplyError(f"{periods} periods simulated, {skip} of them skipped, none left")
    start, stop = skip * period, periods * period
    return delivered(record, net, start, stop) / (stop - start)


def rising_charge(record, net, starts, window=WINDOW):
    """Charge out of the source of net into the circuit over each rising edge's window, summed
    over the edges, C."""
    return sum(delivered(record, net, start, start + window) for start in starts)


def figures(record, bits, period=PERIOD, skip=SKIP):
    """{name: value} that the post script prints."""
    periods = len(bits)
    idd = average_current(record, SUPPLY_NET, periods, period, skip)
    counted = range(skip, periods)
    charge = sum(rising_charge(record, net, starts)
                 for net, starts in rising_edges(bits, counted).items())
    return {"idd_ua": 1e6 * idd, "input_ua": 1e6 * charge / ((periods - skip) * period)}


def cm_drift(record, start, periods, period=PERIOD, skip=SKIP):
    """The balance the run started from, the output common mode where phi2 falls in the last
    period less that balance, and how far that read moves over the counted periods, mV. They are
    printed only, because a clocked run has no held read."""
    time = record["time"]
    common = (record["v(outp)"] + record["v(outn)"]) / 2
    reads = [float(np.interp(k * period + first_transient.FALL2, time, common)) for k in range(skip - 1, periods)]
    return {"balance_v": start["out_balance"],
            "cm_end_offset_mv": 1e3 * (reads[-1] - start["out_balance"]),
            "cm_drift_mv": 1e3 * (reads[-1] - reads[0])}


def post(argv=None):
    """Print the figures of supply.txt in $SIGNOFF_DIR (or the folder given); exit 1 with the
    reason when it cannot be read."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        _, _, bits = load_codes()
        record = read_record(folder / RECORD, record_columns() + list(OUTPUTS))
        values = figures(record, bits)
        values.update(cm_drift(record, balance.read(folder / balance.RECORD), len(bits)))
    except (SupplyError, BalanceError) as failure:
        print(f"supply: FAIL: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    print("\n".join(deck_lines(*load_codes())))
