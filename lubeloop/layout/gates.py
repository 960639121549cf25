"""Layouts of the integrator's logic cells: the bit inverter, the two NAND2s and the refn driver.

Every cell has the same height, so that cells abut into rows. The vss rail (met1 over a p-tap)
runs along the bottom edge and the vdd rail (met1 over an n-tap in the n-well) along the top
edge, both centred on the edge, so that a row mirrored in y shares a rail with its neighbour.
NMOS fingers stand on the vss side and PMOS fingers on the vdd side. The inputs and the output
are met1 pads on one line between the two halves, each large enough for a via1 and a met2 wire
that lands from above (python3 -m lubeloop.layout.gates).
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import integrator
from ..integrator_sizing import KIND_LIMITS, read_sizing
from ..sizing_file import SizingError, on_grid
from .primitives import Canvas, cut_centres
from .tech import RULES

R = RULES
CELLS = ("inverter", "nand2", "refn_nand", "refn_driver")
NANDS = ("nand2", "refn_nand")
# (NMOS, PMOS) roles of each cell, and a NAND2's PMOS on its bit input after them
ROLES = {name: (f"{name}_n", f"{name}_p") + ((f"{name}_hold",) if name in NANDS else ()) for name in CELLS}

# checked again here because draw() also takes sizes that no file gave
MODEL_LIMITS = {kind: KIND_LIMITS[kind] for kind in (integrator.LOGIC_N, integrator.LOGIC_P)}

SITE = 0.46             # cell widths are whole sites, tap cuts sit at the site centres
TAP_SITES = 4           # sites from one tap cut to the next
RAIL = 0.48             # met1 rails, centred on the bottom and top edges
TAP = 0.41
DIFF_TAP = 0.27
EDGE = 0.135            # half the diffusion space, kept to the left and right edges
END = 0.145             # diffusion beyond an end column's centre
GATE_GAP = 0.055        # licon.11
PAD = 0.32              # met1 pads: a via1 with 0.085 on every side
PAD_PITCH = 0.46
STRAP = R["licon"]      # li straps over the contact columns
ENDCAP = 0.15
CONTACT_ABOVE_N = 0.31  # top of the widest NMOS to the pad line
P_ABOVE_CONTACT = 0.33  # pad line to the bottom of the widest PMOS (licon.9 with psdm.5a)
WELL_ABOVE_CONTACT = 0.09
IMPLANT_ABOVE_CONTACT = 0.20

# how far the shapes of a cell reach past its box: the n-well past the vdd edge and both side
# edges, the p-tap's implant past the vss edge
WELL_OVER = TAP / 2 + R["nwell_enc_ntap"]
WELL_SIDE = R["nwell_enc_ntap"]
IMPLANT_OVER = TAP / 2 + R["implant_enc"]


@dataclass(frozen=True)
class Frame:
    """Heights in a cell, from the vss edge."""
    n_bottom: float
    n_top: float
    contact: float
    p_bottom: float
    p_top: float
    height: float


@dataclass
class Half:
    kind: str           # "n" or "p"
    length: float
    widths: list        # of each finger
    nets: list          # a net per source/drain column, None where it is not contacted
    gates: list         # the gate of each finger, finger k between columns k and k + 1

    @property
    def width(self):
        return max(self.widths)

    @property
    def even(self):
        return len(set(self.widths)) == 1


def role_sizes(sizes):
    """The role table of a sizing, whether given whole or as its "role" part."""
    return sizes["role"] if "role" in sizes else sizes


def check_sizes(sizes):
    roles = role_sizes(sizes)
    for name in CELLS:
        for role in ROLES[name]:
            if role not in roles:
                raise SizingError(f"no size for role {role}")
            size = roles[role]
            kind = size["kind"]
            if kind not in MODEL_LIMITS:
                raise SizingError(f"role {role} is {kind}, the gates are drawn in "
                                  f"{' and '.join(MODEL_LIMITS)}")
            least_l, least_w = MODEL_LIMITS[kind]
            for key in ("l", "wf"):
                if not on_grid(size[key]):
                    raise SizingError(f"role {role}: {key} = {size[key]} is off the 0.01 um grid")
            if size["l"] < least_l - 1e-9 or size["wf"] < least_w - 1e-9:
                raise SizingError(f"role {role}: {kind} has no model at l = {size['l']}, "
                                  f"wf = {size['wf']} um (least l {least_l}, least wf {least_w})")
            if name in NANDS and size["nf"] != 1:
                raise SizingError(f"role {role}: {name} is drawn with one finger a device, "
                                  f"not {size['nf']}")
        if name in NANDS:
            _, p_role, hold_role = ROLES[name]
            if abs(roles[p_role]["l"] - roles[hold_role]["l"]) > 1e-9:
                raise SizingError(f"roles {p_role} and {hold_role} share one diffusion and need one l")


def frame(sizes):
    roles = role_sizes(sizes)
    widest_n = max(roles[ROLES[name][0]]["wf"] for name in CELLS)
    widest_p = max(roles[role]["wf"] for name in CELLS for role in ROLES[name][1:])
    n_bottom = TAP / 2 + DIFF_TAP
    n_top = n_bottom + widest_n
    contact = n_top + CONTACT_ABOVE_N
    p_bottom = contact + P_ABOVE_CONTACT
    p_top = p_bottom + widest_p
    height = p_top + DIFF_TAP + TAP / 2
    return Frame(*(round(v, 3) for v in (n_bottom, n_top, contact, p_bottom, p_top, height)))


def row_height(sizes):
    return frame(sizes).height


def halves(name, sizes):
    roles = role_sizes(sizes)
    n, p = (roles[role] for role in ROLES[name][:2])
    if name in NANDS:
        hold = roles[ROLES[name][2]]
        gates = ["a", "b"]
        return (Half("n", n["l"], [n["wf"]] * 2, ["y", None, "vss"], gates),
                Half("p", p["l"], [hold["wf"], p["wf"]], ["vdd", "y", "vdd"], gates))
    return (Half("n", n["l"], [n["wf"]] * n["nf"], [("vss", "y")[k % 2] for k in range(n["nf"] + 1)],
                 ["a"] * n["nf"]),
            Half("p", p["l"], [p["wf"]] * p["nf"], [("vdd", "y")[k % 2] for k in range(p["nf"] + 1)],
                 ["a"] * p["nf"]))


def pitch_of(parts):
    """Column pitch. Where two fingers of unequal width share a column, the wider one's
    diffusion steps down beside the narrower one's poly, so the gates stand far enough apart
    for the diffusion past a gate (poly.7) and its space to the other poly (poly.4)."""
    pitch = max(h.length for h in parts) + 2 * GATE_GAP + R["licon"]
    if not all(h.even for h in parts):
        pitch = max(pitch, max(h.length for h in parts) + R["diff_overhang"] + R["poly_diff_space"])
    return round(pitch, 3)


def natural_width(parts):
    columns = max(len(h.nets) for h in parts)
    pitch = pitch_of(parts)
    # the a pad sits a pad pitch left of column 1 and must keep its poly off the left edge
    poly_reach = R["licon"] / 2 + R["licon_poly_enc"]
    first = max(EDGE + END, PAD_PITCH + poly_reach + R["poly_space"] / 2 - pitch)
    return first, round(first + (columns - 1) * pitch + END + EDGE, 3)


def cell_width(name, sizes):
    _, natural = natural_width(halves(name, sizes))
    sites = int(natural / SITE - 1e-9) + 1
    return round(sites * SITE, 3)


class Pen:
    """Draws boxes given in cell coordinates at an origin, mirrored in y when asked."""

    def __init__(self, canvas, x, y, height, mirror):
        self.canvas, self.x, self.y, self.height, self.mirror = canvas, x, y, height, mirror

    def at(self, x, y):
        return (round(self.x + x, 3), round(self.y + (self.height - y if self.mirror else y), 3))

    def place(self, x1, y1, x2, y2):
        (a, b), (c, d) = self.at(x1, y1), self.at(x2, y2)
        return (min(a, c), min(b, d), max(a, c), max(b, d))

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, *self.place(x1, y1, x2, y2))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, net, x1, y1, x2, y2):
        self.box("met1_pin", x1, y1, x2, y2)
        self.canvas.label("met1_label", net, *self.at((x1 + x2) / 2, (y1 + y2) / 2))


def columns(name, sizes):
    """x of each source and drain column from the cell's left edge."""
    parts = halves(name, sizes)
    first, natural = natural_width(parts)
    first = round(first + round((cell_width(name, sizes) - natural) / 2 / 0.005) * 0.005, 3)
    return [round(first + k * pitch_of(parts), 3) for k in range(max(len(h.nets) for h in parts))]


def pad_offsets(name, sizes):
    """{pin: x of its pad's centre from the cell's left edge} of the inputs and the output."""
    output = columns(name, sizes)[1]
    offsets = {"a": round(output - PAD_PITCH, 3), "y": output}
    if name in NANDS:
        offsets["b"] = round(output + PAD_PITCH, 3)
    return offsets


def bands(pen, width, f):
    """Taps, implants, well and the poly contacts' npc band along a row, without cuts."""
    enc = R["implant_enc"]
    for centre, kind in ((0.0, "psdm"), (f.height, "nsdm")):
        pen.box("tap", 0, centre - TAP / 2, width, centre + TAP / 2)
        pen.box(kind, -enc, centre - TAP / 2 - enc, width + enc, centre + TAP / 2 + enc)
        pen.box("li", 0, centre - STRAP / 2, width, centre + STRAP / 2)
    implant_edge = f.contact + IMPLANT_ABOVE_CONTACT
    pen.box("nsdm", 0, TAP / 2 + enc, width, implant_edge)
    pen.box("psdm", 0, implant_edge, width, f.height - TAP / 2 - enc)
    pen.box("nwell", -WELL_SIDE, f.contact + WELL_ABOVE_CONTACT, width + WELL_SIDE, f.height + WELL_OVER)
    npc = R["licon"] / 2 + R["npc_enc"]
    pen.box("npc", 0, f.contact - npc, width, f.contact + npc)


def fill(canvas, sizes, x1, x2, y=0.0, mirror=False):
    """The bands of a row from x1 to x2, so that a gap between cells keeps them whole (an
    implant gap under its 0.38 um spacing would be an error)."""
    f = frame(sizes)
    bands(Pen(canvas, x1, y, f.height, mirror), round(x2 - x1, 3), f)


def draw(canvas, name, sizes, x=0.0, y=0.0, mirror=False, labels=False):
    """Draw one cell into a canvas with its box's lower left corner at (x, y).

    mirror puts vss on the top edge and vdd on the bottom one. Returns the box
    (x1, y1, x2, y2) and {net: (layer, box)} of the pins a, b, y and the rails vdd, vss.
    """
    if name not in CELLS:
        raise ValueError(f"no gate {name}; the gates are {', '.join(CELLS)}")
    check_sizes(sizes)
    f = frame(sizes)
    parts = halves(name, sizes)
    width = cell_width(name, sizes)
    column = columns(name, sizes)
    pen = Pen(canvas, x, y, f.height, mirror)
    pins = {}

    # rails, taps and the bands that run the full width
    bands(pen, width, f)
    for net, centre in (("vss", 0.0), ("vdd", f.height)):
        pen.box("met1", 0, centre - RAIL / 2, width, centre + RAIL / 2)
        # a cut every fourth site: the RC extraction keeps every cut as a resistor
        for site in range(0, int(round(width / SITE)), TAP_SITES):
            cx = round((site + 0.5) * SITE, 3)
            pen.square("licon", cx, centre, R["licon"])
            pen.square("mcon", cx, centre, R["mcon"])
        pins[net] = ("met1", pen.place(0, centre - RAIL / 2, width, centre + RAIL / 2))

    def span(half, width):
        bottom = f.n_bottom if half.kind == "n" else round(f.p_top - width, 3)
        return bottom, round(bottom + width, 3)

    def gate_centre(k):
        return round((column[k] + column[k + 1]) / 2, 3)

    # Diffusions, a box a finger. Beside a narrower finger a wider one's box stops at the
    # overhang past its own gate, and the narrower one's box runs on into it.
    cuts, straps = {}, {}
    reach = R["licon"] / 2 + R["li_enc"]
    for half in parts:
        count = len(half.widths)
        for k, finger in enumerate(half.widths):
            bottom, top = span(half, finger)
            centre = gate_centre(k)
            if k == 0:
                left = column[0] - END
            elif half.widths[k - 1] >= finger:
                left = column[k]
            else:
                left = centre - half.length / 2 - R["diff_overhang"]
            if k == count - 1:
                right = column[k + 1] + END
            elif half.widths[k + 1] >= finger:
                right = column[k + 1]
            else:
                right = centre + half.length / 2 + R["diff_overhang"]
            pen.box("diff", left, bottom, right, top)

        # a column's cuts stay inside the narrower of the fingers beside it
        for k, net in enumerate(half.nets):
            narrow = min(half.widths[j] for j in (k - 1, k) if 0 <= j < count)
            rows = cut_centres(*span(half, narrow), R["licon"], R["licon_pitch"], R["licon_diff_enc"])
            cuts[(half.kind, k)] = rows
            if net is None:
                continue
            for cy in rows:
                pen.square("licon", column[k], cy, R["licon"])
            low, high = rows[0] - reach, rows[-1] + reach
            if net == "vss":
                low = 0.0
            if net == "vdd":
                high = f.height
            straps[(half.kind, k)] = [low, high]

    # gates, each finger joined to the pad line in poly
    bar = R["licon"] / 2 + 0.05
    for half in parts:
        for k, finger in enumerate(half.widths):
            bottom, top = span(half, finger)
            centre = gate_centre(k)
            pen.box("poly", centre - half.length / 2, bottom - ENDCAP, centre + half.length / 2, top + ENDCAP)
            # at the finger's own length through the pad line, which leaves no notch by a pad
            if half.kind == "n":
                pen.box("poly", centre - half.length / 2, top, centre + half.length / 2, f.contact + bar)
            else:
                pen.box("poly", centre - half.length / 2, f.contact - bar, centre + half.length / 2, bottom)

    # input pads: a left of the output column, b right of it
    pad_x = pad_offsets(name, sizes)
    output = pad_x["y"]
    inputs = ["a", "b"] if name in NANDS else ["a"]
    poly_reach = R["licon"] / 2 + R["licon_poly_enc"]
    li_reach = R["licon"] / 2 + R["li_enc"]
    for net in inputs:
        cx = pad_x[net]
        pen.box("poly", cx - poly_reach, f.contact - bar, cx + poly_reach, f.contact + bar)
        pen.square("licon", cx, f.contact, R["licon"])
        pen.box("li", cx - li_reach, f.contact - R["licon"] / 2, cx + li_reach, f.contact + R["licon"] / 2)
    if len(inputs) == 1:
        last_gate = max(len(h.gates) for h in parts) - 1
        right = gate_centre(last_gate) + 0.075
        pen.box("poly", pad_x["a"], f.contact - bar, right, f.contact + bar)
    else:
        # each pad on to its own finger, which stands nearer the output column than the pad
        pen.box("poly", pad_x["a"], f.contact - bar, gate_centre(0), f.contact + bar)
        pen.box("poly", gate_centre(1), f.contact - bar, pad_x["b"], f.contact + bar)

    # output wiring
    if name in NANDS:
        # the PMOS drain column runs down into the NMOS stack and turns to its end column there
        level = cuts[("n", 0)][-1]
        straps[("p", 1)][0] = level - li_reach
        pen.box("li", column[0] - STRAP / 2, level - STRAP / 2, column[1] + STRAP / 2, level + STRAP / 2)
    else:
        # drain columns that both halves have run straight through; all of them are joined by a
        # met1 bar over the longer half, which crosses its source straps without a contact
        for k in range(1, min(len(h.nets) for h in parts), 2):
            straps[("n", k)][1] = straps[("p", k)][1]
            del straps[("p", k)]
        longer = max(parts, key=lambda h: (len(h.nets), h.kind == "p"))
        drains = list(range(1, len(longer.nets), 2))
        if len(drains) > 1:
            level = cuts[("n", 1)][-1] if longer.kind == "n" else cuts[("p", 1)][0]
            m1 = R["mcon"] / 2 + R["met1_mcon_enc"]
            pen.box("met1", column[1] - m1, level - m1, column[drains[-1]] + m1, level + m1)
            for k in drains:
                pen.square("mcon", column[k], level, R["mcon"])
    for (kind, k), (low, high) in straps.items():
        pen.box("li", column[k] - STRAP / 2, low, column[k] + STRAP / 2, high)

    # met1 pads on the pad line
    for net, cx in [(net, pad_x[net]) for net in inputs] + [("y", output)]:
        pen.square("mcon", cx, f.contact, R["mcon"])
        box = (cx - PAD / 2, f.contact - PAD / 2, cx + PAD / 2, f.contact + PAD / 2)
        pen.box("met1", *box)
        pins[net] = ("met1", pen.place(*box))
        if labels:
            pen.label(net, *box)
    if labels:
        for net, centre in (("vss", 0.0), ("vdd", f.height)):
            pen.label(net, 0, centre - RAIL / 2, width, centre + RAIL / 2)

    return (x, y, round(x + width, 3), round(y + f.height, 3)), pins


def draw_row(canvas, names, sizes, x=0.0, y=0.0, mirror=False, labels=None):
    """Cells abutted left to right; labels, if given, is a function (index, net) -> label."""
    placed = []
    for index, name in enumerate(names):
        box, pins = draw(canvas, name, sizes, x, y, mirror)
        if labels:
            for net, (layer, pin) in pins.items():
                text = labels(index, net)
                if text:
                    canvas.box("met1_pin", *pin)
                    canvas.label("met1_label", text, (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2)
        placed.append((name, box, pins))
        x = box[2]
    return placed


ROW = ("inverter", "nand2", "refn_nand", "refn_driver", "inverter")


def draw_test_row(canvas, sizes):
    """ROW over its mirror image, the two sharing vss.

    The pins of cell k are labelled t<k>_<net> in the upper row and b<k>_<net> in the lower one.
    Each row's vdd rail is labelled once, so the two vdd labels sit on separate pieces.
    """
    def upper(index, net):
        if net in ("vdd", "vss"):
            return net if index == 0 else None
        return f"t{index}_{net}"

    def lower(index, net):
        if net in ("vdd", "vss"):
            return "vdd" if net == "vdd" and index == 0 else None
        return f"b{index}_{net}"

    top = draw_row(canvas, ROW, sizes, 0.0, 0.0, False, upper)
    bottom = draw_row(canvas, ROW, sizes, 0.0, -row_height(sizes), True, lower)
    return top, bottom


def build(sizing_path, labels=True, row=False):
    sizes = read_sizing(sizing_path)
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name in CELLS:
        draw(Canvas(layout, name), name, sizes, labels=labels)
    if row:
        draw_test_row(Canvas(layout, "gates_row"), sizes)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default="design/integrator.toml")
    parser.add_argument("--out", default="build/gds/gates.gds")
    parser.add_argument("--no-labels", action="store_true", help="leave the pin labels out")
    parser.add_argument("--row", action="store_true", help="add the abutment test row gates_row")
    args = parser.parse_args(argv)
    try:
        layout = build(args.sizing, labels=not args.no_labels, row=args.row)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    sizes = read_sizing(args.sizing)
    widths = ", ".join(f"{name} {cell_width(name, sizes):.2f}" for name in CELLS)
    print(f"wrote {args.out}: row height {row_height(sizes):.2f} um, widths {widths} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
