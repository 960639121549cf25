"""Hand figure of the integrator's supply current at one point: the OTA's own current and the
charge the block's gates draw from vdd, with the wiring of each toggled net from the extraction."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lubeloop import extraction, integrator, integrator_sizer, supply
from lubeloop.gmid import Table, TableError, TableRangeError

ROOT = Path(__file__).resolve().parent.parent
ACCEPT = ROOT / "design" / "ota_accept.txt"
CELL = "integrator"
COMMAND = "python3 -m lubeloop.supply_hand"

VDD = supply.VDD
PERIOD = supply.PERIOD
RAILS = ("vdd", "vss")
PHI2D = "phi2d"
PORT_BIT = re.compile(r"d\[(\d+)\]")
MODEL_PREFIX = "sky130_fd_pr__"
LOGIC_KINDS = (integrator.LOGIC_N, integrator.LOGIC_P)
# a gate output also drives the gate of a reference switch
GATE_KINDS = LOGIC_KINDS + (integrator.NFET, integrator.PFET)

# The hand figure is taken as agreeing with the bench within this share of the hand total.
# tests/after_signoff/check_supply_hand.py gives the reason for 8 %.
TOLERANCE = 0.08


class HandError(Exception):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    nets: int
    rises: int          # rising edges of its nets over the periods counted
    wiring: float       # F charged a period on average, extracted wiring
    devices: float      # F charged a period on average, gates and junctions

    @property
    def total(self):
        return self.wiring + self.devices

    @property
    def current(self):
        return self.total * VDD / PERIOD


@dataclass(frozen=True)
class Hand:
    point: tuple
    periods: int
    parts: list
    ota: float          # A, the OTA with its 10 uA reference

    @property
    def toggled(self):
        return sum(part.total for part in self.parts)

    @property
    def switching(self):
        return sum(part.current for part in self.parts)

    @property
    def total(self):
        return self.ota + self.switching


# OTA current

def ota_current(point, path=ACCEPT):
    """Supply current in A of the OTA with its bias at the point, from the acceptance table."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"cannot read {path}: {error}") from None
    header = next((line for line in lines if line.startswith("| point |")), None)
    if header is None:
        raise HandError(f"{path}: no table of the points")
    columns = [cell.strip() for cell in header.strip("|").split("|")]
    if "supply uA" not in columns:
        raise HandError(f"{path}: the table of the points has no supply uA column")
    column = columns.index("supply uA")
    name = f"{point[0]} {point[1]:g}"
    rows = [cells for line in lines if line.startswith("|")
            if (cells := [cell.strip() for cell in line.strip("|").split("|")])[0] == name]
    if len(rows) != 1:
        raise HandError(f"{path}: {len(rows)} rows for {name}, one expected")
    try:
        value = float(rows[0][column])
    except (IndexError, ValueError):
        raise HandError(f"{path}: the supply of {name} is not a number") from None
    if not value > 0:
        raise HandError(f"{path}: the supply of {name} is {value:g} uA")
    return value * 1e-6


# toggled nets of the extracted netlist

def model_kind(device):
    return device.model.removeprefix(MODEL_PREFIX)


def terminals(netlist):
    """{net: [(transistor, "gate" or "channel")]}, one entry a terminal (the body left out)."""
    index = {}
    for device in netlist.devices:
        if not device.kind:
            continue
        drain, gate, source, _ = device.nets
        index.setdefault(gate, []).append((device, "gate"))
        for net in (drain, source):
            index.setdefault(net, []).append((device, "channel"))
    return index


def channel_devices(index, net):
    return [device for device, where in index.get(net, []) if where == "channel"]


def gates_around(index, net):
    """Gate nets of the transistors whose drain or source is on net."""
    return {device.nets[1] for device in channel_devices(index, net)}


def other_side(device, net):
    drain, _, source, _ = device.nets
    return source if drain == net else drain


def switch_gates(index, rail, kind):
    nets = set()
    for device in channel_devices(index, rail):
        if model_kind(device) != kind:
            raise HandError(f"{device.name} ({device.model}) is on {rail}, where only {kind} switches belong")
        nets.add(device.nets[1])
    return sorted(nets)


def inverter_input(index, net):
    """k of the port d[k] whose inverter drives net, or None."""
    found = set()
    for device in channel_devices(index, net):
        match = PORT_BIT.fullmatch(device.nets[1])
        if match and other_side(device, net) in RAILS:
            found.add(int(match[1]))
    if len(found) > 1:
        raise HandError(f"{net} is driven from {len(found)} bit ports")
    return found.pop() if found else None


def bit_of(index, net):
    """(k, inverted) of a unit's bit net: d[k] itself, or the output of d[k]'s inverter."""
    if match := PORT_BIT.fullmatch(net):
        return int(match[1]), False
    k = inverter_input(index, net)
    if k is None:
        raise HandError(f"{net} is neither a port d[k] nor an inverter output of one")
    return k, True


def nand_inputs(index, net):
    """The other input than phi2d of the NAND2 whose output is net, and its middle node."""
    inputs = gates_around(index, net)
    if PHI2D not in inputs or len(inputs - {PHI2D}) != 1:
        raise HandError(f"{net}: the NAND2 inputs are {', '.join(sorted(inputs)) or 'not found'}, "
                        f"not {PHI2D} and one bit")
    middle = {other_side(device, net) for device in channel_devices(index, net)
              if model_kind(device) == integrator.LOGIC_N} - set(RAILS)
    if len(middle) != 1:
        raise HandError(f"{net}: {len(middle)} nodes between the NAND2 NMOS, one expected")
    return (inputs - {PHI2D}).pop(), middle.pop()


def find_nets(netlist, bits=integrator.BITS):
    """{"nand": {net: bit}, "mid": {net: bit}, "driver": {net: bit}, "refn_nand": {net: bit},
    "refn_mid": {net: bit}, "inverter": {net: k}} of the toggled nets, bit being (k, inverted).

    The gate outputs carry no label in the layout, so we find them by their devices: the NAND2
    outputs are the gates of the PMOS on refp, and a unit's bit is the other input of its NAND2
    than phi2d, either a port d[k] or the output of the inverter that d[k] drives. The refn
    switch gates are the drivers' outputs, and each driver's input is the output of a NAND2 of
    the unit's inverse bit and phi2d."""
    index = terminals(netlist)
    units = 2 * bits
    nand = switch_gates(index, "refp", integrator.PFET)
    driven = switch_gates(index, "refn", integrator.NFET)
    for name, nets in (("refp switch gates (NAND2 outputs)", nand), ("refn switch gates (driver outputs)", driven)):
        if len(nets) != units:
            raise HandError(f"{netlist.path}: {len(nets)} {name} found, {units} expected")

    nets = {"nand": {}, "mid": {}, "driver": {}, "refn_nand": {}, "refn_mid": {}, "inverter": {}}
    for net in nand:
        source, middle = nand_inputs(index, net)
        bit = bit_of(index, source)
        nets["nand"][net] = bit
        nets["mid"][middle] = bit

    # each driver is an inverter from rail to rail, whose input a NAND2 drives
    for net in driven:
        inputs = {device.nets[1] for device in channel_devices(index, net)
                  if other_side(device, net) in RAILS and model_kind(device) in LOGIC_KINDS}
        if len(inputs) != 1 or inputs & {PHI2D}:
            raise HandError(f"{net}: driven from {', '.join(sorted(inputs)) or 'nothing'}, not one NAND2 output")
        inner = inputs.pop()
        source, middle = nand_inputs(index, inner)
        bit = bit_of(index, source)
        nets["driver"][net] = bit
        nets["refn_nand"][inner] = bit
        nets["refn_mid"][middle] = bit

    # every bit and its inverse on one NAND2 of each kind
    expected = sorted((k, inverted) for k in range(bits) for inverted in (False, True))
    for group, name in (("nand", "refp NAND2"), ("refn_nand", "refn NAND2")):
        if sorted(nets[group].values()) != expected:
            raise HandError(f"{netlist.path}: the {name} gates do not take d[k] and its inverse "
                            f"once each for k = 0 to {bits - 1}")
    for net, (k, inverted) in nets["nand"].items():
        if inverted:
            nets["inverter"][nand_inputs(index, net)[0]] = k
    if len(nets["inverter"]) != bits:
        raise HandError(f"{netlist.path}: {len(nets['inverter'])} bit inverter outputs, {bits} expected")
    return nets


# rising edges of the code sequence

def rising_edges(nets, bits, periods):
    """{net: rising edges over the periods}. A NAND2 output and its middle node rise as phi2d
    falls in a period its input bit is high, a driver's output as phi2d rises in such a period,
    and a bit inverter's output when d[k] falls."""
    def level(period, bit):
        k, inverted = bit
        return (bits[period][k] == "1") != inverted

    counts = {}
    for group in ("nand", "mid", "driver", "refn_nand", "refn_mid"):
        for net, bit in nets[group].items():
            counts[net] = sum(level(p, bit) for p in periods)
    for net, k in nets["inverter"].items():
        counts[net] = sum(1 for p in periods if p > 0 and bits[p - 1][k] == "1" and bits[p][k] == "0")
    return counts


# device capacitance

def device_capacitance(sizer, point, index, net):
    """F on net of the gates and junctions of its transistors, as the sizer's toggled() counts
    them: a reference switch's gate over its own swing, another gate averaged over 0 to 1.2 V,
    and a drain or source off at the gates' junction."""
    total = 0.0
    for device, where in index.get(net, []):
        kind = model_kind(device)
        if kind not in GATE_KINDS or (where == "channel" and kind not in LOGIC_KINDS):
            raise HandError(f"{net}: {device.name} is a {device.model}, which no gate output drives")
        width = device.width * device.fingers
        if where == "channel":
            total += width * sizer.junction(kind, point, integrator_sizer.GATE_L[kind], on=False)
            continue
        _, _, source, _ = device.nets
        sides = {device.nets[0], source}
        if "refp" in sides:
            total += width * sizer.switch_gate("refp", point, VDD - sizer.refp)
        elif "refn" in sides:
            total += width * sizer.switch_gate("refn", point, sizer.refn)
        else:
            total += width * sizer.gate_cap(kind, point, device.length)
    return total


# the figure

PARTS = (("refp gates (NAND2)", ("nand", "mid")), ("refn gates (drivers)", ("driver",)),
         ("gnb (refn NAND2)", ("refn_nand", "refn_mid")), ("db (bit inverters)", ("inverter",)))


def make_sizer(table=None):
    try:
        table = table or Table()
        inputs = integrator_sizer.read_inputs(integrator_sizer.REQUIREMENTS, integrator_sizer.OTA, table)
        return integrator_sizer.Sizer(inputs, table)
    except (integrator_sizer.SizerError, TableError, TableRangeError) as error:
        raise HandError(f"sizer: {error}") from None


def hand_supply(netlist_path, point=("ss", 125), bits=None, skip=supply.SKIP, accept=ACCEPT, sizer=None):
    """Hand figure at the point over periods skip .. of the code sequence (the supply bench's own
    by default); HandError when the netlist, a net or a figure cannot be found."""
    if bits is None:
        try:
            _, _, bits = supply.load_codes()
        except supply.SupplyError as error:
            raise HandError(str(error)) from None
    width = len(bits[0]) if bits else 0
    periods = range(skip, len(bits))
    if not periods:
        raise HandError(f"{len(bits)} periods of codes, {skip} skipped, none left")
    ota = ota_current(point, accept)
    try:
        netlist = extraction.read_netlist(netlist_path, CELL)
        nets = find_nets(netlist, width)
        wiring = extraction.net_wiring(netlist, [net for group in nets.values() for net in group])
    except extraction.ExtractionError as error:
        raise HandError(str(error)) from None
    sizer = sizer or make_sizer()
    index = terminals(netlist)
    rises = rising_edges(nets, bits, periods)

    parts = []
    try:
        for name, groups in PARTS:
            members = [net for group in groups for net in nets[group]]
            count = sum(rises[net] for net in members)
            wire = sum(rises[net] * wiring[f"{net}_ff"] * 1e-15 for net in members)
            devices = sum(rises[net] * device_capacitance(sizer, point, index, net) for net in members)
            parts.append(Part(name, len(members), count, wire / len(periods), devices / len(periods)))
    except (TableError, TableRangeError) as error:
        raise HandError(f"device capacitance at {point[0]} {point[1]:g} C: {error}") from None
    return Hand(point, len(periods), parts, ota)


def agrees(hand, bench, tolerance=TOLERANCE):
    """True when the bench figure lies within the tolerance of the hand figure (same unit)."""
    if not (hand > 0 and bench > 0):
        raise HandError(f"hand {hand:g} and bench {bench:g} must both be positive")
    return abs(bench - hand) <= tolerance * hand


def render(hand):
    corner, temp = hand.point
    lines = [f"supply by hand at {corner} {temp:g} C over {hand.periods} periods of {PERIOD * 1e9:g} ns",
             f"{'part':<26} {'nets':>5} {'rises':>6} {'wiring fF':>10} {'devices fF':>11} {'total fF':>9} {'uA':>8}"]
    for part in hand.parts:
        lines.append(f"{part.name:<26} {part.nets:5d} {part.rises:6d} {part.wiring * 1e15:10.1f} "
                     f"{part.devices * 1e15:11.1f} {part.total * 1e15:9.1f} {part.current * 1e6:8.2f}")
    lines += [f"{'toggled from vdd':<26} {'':>5} {'':>6} {'':>10} {'':>11} {hand.toggled * 1e15:9.1f} "
              f"{hand.switching * 1e6:8.2f}",
              f"{'OTA with its reference':<65} {hand.ota * 1e6:8.2f}",
              f"{'idd by hand':<65} {hand.total * 1e6:8.2f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="extracted netlist of the integrator")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--accept", type=Path, default=ACCEPT, help="the OTA's acceptance table")
    args = parser.parse_args(argv)
    try:
        hand = hand_supply(args.netlist, (args.corner, args.temp), accept=args.accept)
    except HandError as error:
        print(f"supply_hand: FAIL: {error}", file=sys.stderr)
        return 1
    print(render(hand), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
