"""Wiring capacitance and stray devices of the OTA's extracted netlist."""

import argparse
import json
import re
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

CELL = "ota"
GENERATOR = "lubeloop.extraction"
NETS = ["fold_n", "fold_p", "outn", "outp", "inp", "inn"]
COUPLINGS = {
    "fold_fold_ff": [("fold_n", "fold_p")],
    "fold_own_out_ff": [("fold_n", "outn"), ("fold_p", "outp")],
    "fold_other_out_ff": [("fold_n", "outp"), ("fold_p", "outn")],
}
FIGURES = [f"{net}_ff" for net in NETS] + list(COUPLINGS) + ["stray_devices"]
RAILS = {"pfet": "vdd", "nfet": "vss"}

# LVS takes W and L to 1 %; a summary holds the extraction to 2 %
SIZE_TOLERANCE = 0.01
SUMMARY_TOLERANCE = 0.02

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"""['"{]?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*['"}]?""")
TOKEN = re.compile(r"""(?:[^\s'"]|'[^']*'|"[^"]*")+""")


class ExtractionError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1

    @property
    def kind(self):
        return next((kind for kind in RAILS if kind in self.model), None)

    @property
    def nets(self):
        return tuple(net_of(node) for node in self.nodes)

    def describe(self):
        text = f"{self.name} {self.model}"
        if self.kind:
            drain, gate, source, body = self.nets
            size = f"{self.width:g}/{self.length:g} um" + (f" x {self.fingers}" if self.fingers > 1 else "")
            text += f" {size}: d {drain}, g {gate}, s {source}, b {body}"
        else:
            text += ": " + " ".join(self.nets)
        return text


@dataclass
class Netlist:
    path: Path
    devices: list
    capacitors: list


@dataclass
class Report:
    figures: dict
    strays: list
    fingers: dict


def net_of(node):
    # rc extraction splits a net into pieces named NET__PIECE
    return node.lower().split("__")[0]


def number(word):
    match = NUMBER.fullmatch(word.lower())
    return float(match[1]) * SCALES[match[2]] if match else None


def microns(word):
    value = number(word)
    if value is None or value <= 0:
        return None
    return value * 1e6 if value < 1e-3 else value


# netlist reading

def logical_lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    lines = []
    for lineno, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{lineno}: continuation without a line: {stripped}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((lineno, stripped))
    return lines


def element(line):
    """('C', (node, node, farads)), ('R', ...) or ('X', Device); None for a line that cannot be read."""
    words = TOKEN.findall(line)
    letter = words[0][0].upper()

    if letter in "CR":
        value = number(words[3]) if len(words) == 4 else None
        return None if value is None else (letter, (words[1], words[2], value))

    count = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if count < 3 or any("=" not in word for word in words[count:]):
        return None
    name, *nodes, model = words[:count]
    device = Device(name, model.lower(), tuple(nodes))
    if not device.kind:
        return "X", device

    values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[count:])}
    width, length = microns(values.get("w", "")), microns(values.get("l", ""))
    fingers, copies = number(values.get("nf", "1")), number(values.get("m", "1"))
    if len(nodes) != 4 or None in (width, length, fingers, copies):
        return None
    if fingers < 1 or copies < 1 or fingers != int(fingers) or copies != int(copies):
        return None
    return "X", Device(name, model.lower(), tuple(nodes), width / fingers, length, int(fingers * copies))


def read_netlist(path, cell=CELL):
    devices, capacitors, found, inside = [], [], False, False
    for lineno, line in logical_lines(path):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if len(words) < 2 or words[1].lower() != cell or found:
                raise ExtractionError(f"{path}:{lineno}: only one subcircuit, {cell}, can be read: {line}")
            found = inside = True
        elif card == ".ends":
            inside = False
        elif card in (".global", ".end"):
            pass
        elif inside and card[0] in "xcr" and (read := element(line)):
            letter, item = read
            if letter == "C":
                capacitors.append(item)
            elif letter == "X":
                devices.append(item)
        else:
            raise ExtractionError(f"{path}:{lineno}: cannot read this line: {line}")
    if not found:
        raise ExtractionError(f"{path}: no subcircuit {cell}")
    return Netlist(Path(path), devices, capacitors)


# wiring

def wiring(capacitors):
    totals, pairs = defaultdict(float), defaultdict(float)
    for first, second, farads in capacitors:
        first, second = net_of(first), net_of(second)
        if first == second:
            continue
        totals[first] += farads
        totals[second] += farads
        pairs[frozenset((first, second))] += farads
    return totals, pairs


def wiring_figures(netlist):
    if not netlist.capacitors:
        raise ExtractionError(f"{netlist.path}: no capacitor, so this is no extraction")
    totals, pairs = wiring(netlist.capacitors)
    if missing := [net for net in NETS if net not in totals]:
        raise ExtractionError(f"{netlist.path}: no capacitor touches {', '.join(missing)}")

    figures = {f"{net}_ff": totals[net] * 1e15 for net in NETS}
    for name, sides in COUPLINGS.items():
        figures[name] = max(pairs[frozenset(side)] for side in sides) * 1e15
    return figures


# devices against the schematic

def close(drawn, wanted):
    return abs(drawn - wanted) <= SIZE_TOLERANCE * wanted


def matches(drawn, wanted):
    drain, gate, source, body = drawn.nets
    w_drain, w_gate, w_source, w_body = wanted.nets
    return (drawn.model == wanted.model and close(drawn.width, wanted.width) and close(drawn.length, wanted.length)
            and (gate, body) == (w_gate, w_body) and {drain, source} == {w_drain, w_source})


def rail_dummy(device):
    return device.kind is not None and set(device.nets) == {RAILS[device.kind]}


def compare_devices(extracted, schematic):
    """Stray devices, and {schematic device: (fingers found, fingers drawn in the schematic)}."""
    wanted = [device for device in schematic.devices if device.kind]
    if len(wanted) != len(schematic.devices):
        odd = next(device for device in schematic.devices if not device.kind)
        raise ExtractionError(f"{schematic.path}: {odd.name} is no transistor, and only transistors are compared")
    if not wanted:
        raise ExtractionError(f"{schematic.path}: no transistor")

    found = {device.name: 0 for device in wanted}
    strays = []
    for device in extracted.devices:
        candidates = [one for one in wanted if device.kind and matches(device, one)]
        if candidates:
            # identical schematic devices share the fingers, filling the emptiest first
            chosen = max(candidates, key=lambda one: one.fingers - found[one.name])
            found[chosen.name] += device.fingers
        elif not rail_dummy(device):
            strays.append(device)
    fingers = {device.name: (found[device.name], device.fingers) for device in wanted}
    return strays, fingers


def examine(netlist_path, schematic_path, cell=CELL):
    extracted = read_netlist(netlist_path, cell)
    schematic = read_netlist(schematic_path, cell)
    figures = wiring_figures(extracted)
    strays, fingers = compare_devices(extracted, schematic)
    figures["stray_devices"] = len(strays)
    return Report(figures, strays, fingers)


def finger_problems(report):
    return [f"{name} has {found} fingers in the layout and {drawn} in the schematic"
            for name, (found, drawn) in report.fingers.items() if found != drawn]


# summary file

def format_figure(name, value):
    return str(int(value)) if name == "stray_devices" else f"{value:.3f}"


def write_summary(path, figures, netlist_path, schematic_path):
    lines = [
        f"# Generated by {GENERATOR} (python3 -m {GENERATOR} {netlist_path} --schematic {schematic_path} "
        f"--write {path}); do not edit",
        f'generator = "{GENERATOR}"',
        f"netlist = {json.dumps(str(netlist_path))}",
        f"schematic = {json.dumps(str(schematic_path))}",
        "",
        "[figures]",
        *(f"{name} = {format_figure(name, figures[name])}" for name in FIGURES),
        "",
    ]
    Path(path).write_text("\n".join(lines))


def read_summary(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"cannot read the summary {path}: {error}") from None
    if data.get("generator") != GENERATOR:
        raise ExtractionError(f"{path} was not written by {GENERATOR}")
    kept = data.get("figures")
    if not isinstance(kept, dict) or set(kept) != set(FIGURES):
        raise ExtractionError(f"{path}: [figures] must hold exactly {', '.join(FIGURES)}")
    if odd := [name for name, value in kept.items() if isinstance(value, bool) or not isinstance(value, (int, float))]:
        raise ExtractionError(f"{path}: not a number: {', '.join(odd)}")
    return kept


def compare_summary(figures, kept):
    return [f"{name} is {format_figure(name, figures[name])} against {format_figure(name, kept[name])} in the summary"
            for name in FIGURES if abs(figures[name] - kept[name]) > SUMMARY_TOLERANCE * abs(kept[name])]


# the sizer's parasitic model against the extraction

# what the model gives each net in all, in fF: its wiring to ground and every coupling it has
MODEL_TOTALS = {
    "fold_n_ff": ("fold", "fold_fold", "fold_own_out", "fold_other_out"),
    "fold_p_ff": ("fold", "fold_fold", "fold_own_out", "fold_other_out"),
    "outn_ff": ("out", "fold_own_out", "fold_other_out"),
    "outp_ff": ("out", "fold_own_out", "fold_other_out"),
    "inp_ff": ("vg",),
    "inn_ff": ("vg",),
}
MODEL_TOLERANCE = 0.25
# couplings this small are compared in fF, where a share means nothing
COUPLING_FLOOR_FF = 1.0


def model_mismatches(model, figures, tolerance=MODEL_TOLERANCE):
    """Lines naming each figure of an extraction that the parasitic model (corners.read_wiring,
    in F) misses by more than the tolerance; empty when the model holds."""
    misses = []
    for name, keys in MODEL_TOTALS.items():
        predicted = sum(model[key] for key in keys) * 1e15
        found = figures[name]
        if found <= 0 or abs(predicted - found) > tolerance * found:
            misses.append(f"{name}: the model gives {predicted:.1f} fF, the extraction {found:.1f} fF")
    for name in COUPLINGS:
        predicted = model[name[:-3]] * 1e15
        found = figures[name]
        if abs(predicted - found) > max(tolerance * found, COUPLING_FLOOR_FF):
            misses.append(f"{name}: the model gives {predicted:.1f} fF, the extraction {found:.1f} fF")
    return misses


def net_wiring(netlist, nets):
    """{NET_ff: every extracted capacitor that touches the net, in fF} for the nets asked."""
    if not netlist.capacitors:
        raise ExtractionError(f"{netlist.path}: no capacitor, so this is no extraction")
    totals, _ = wiring(netlist.capacitors)
    if missing := [net for net in nets if net not in totals]:
        raise ExtractionError(f"{netlist.path}: no capacitor touches {', '.join(missing)}")
    return {f"{net}_ff": totals[net] * 1e15 for net in nets}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}")
    parser.add_argument("netlist", help="extracted netlist, as signoff writes it")
    parser.add_argument("--schematic", help="xschem netlist of the same cell")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--wiring", nargs="+", metavar="NET",
                        help="print only the wiring of these nets, with no schematic")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--write", metavar="FILE", help="write the figures to a summary")
    action.add_argument("--check", metavar="FILE", help="compare the figures with a summary")
    args = parser.parse_args(argv)

    def fail(problems):
        for problem in problems:
            print(f"{GENERATOR}: {problem}", file=sys.stderr)
        return 1

    if args.wiring:
        try:
            figures = net_wiring(read_netlist(args.netlist, args.cell), args.wiring)
        except (ExtractionError, OSError) as error:
            return fail([str(error)])
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        return 0
    if not args.schematic:
        parser.error("--schematic is needed unless --wiring is given")

    try:
        report = examine(args.netlist, args.schematic, args.cell)
        kept = read_summary(args.check) if args.check else None
    except ExtractionError as error:
        return fail([str(error)])

    for device in report.strays:
        print(f"stray {device.describe()}")
    for name in FIGURES:
        print(f"{name} = {format_figure(name, report.figures[name])}")

    if problems := finger_problems(report):
        return fail(problems)
    if kept is not None:
        if problems := compare_summary(report.figures, kept):
            return fail(problems)
        print(f"{args.netlist} agrees with {args.check} to {SUMMARY_TOLERANCE:.0%}")
    if args.write:
        try:
            write_summary(args.write, report.figures, args.netlist, args.schematic)
        except OSError as error:
            return fail([f"cannot write {args.write}: {error}"])
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
