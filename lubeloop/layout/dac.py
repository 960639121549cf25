"""Layout of the DAC block of both sides: unit arrays, unit slices and bit inverters (python3 -m lubeloop.layout.dac)."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import integrator
from ..integrator_sizing import read_sizing
from ..sizing_file import SizingError
from . import gates, mim
from .native import HVI_CLEAR, NWELL_CLEAR, NativeRow, draw_native_row
from .primitives import Canvas, Finger, Row, cut_centres, draw_row, square, via1_at, via2_at
from .tech import RULES, snap

R = RULES

LEAST_PITCH = 5.4
WIRE = 0.26               # met2 verticals of a slice
PAD = 0.32                # met1 or met2 square round a via1
CUT_PAD = 0.37            # met2 or met3 square round a via2
BUS = 0.40                # met3 buses
RAIL = 0.48               # met1 rails
GN_X = 0.35               # gate verticals, from the column's left edge
GP_X = 0.95
GATES_X = 0.17            # a unit's gates, from the column's left edge
UNIT_GATES = ("refn_nand", "refn_driver", "nand2")
TP_FROM_CENTRE = 1.5      # the tp drop, right of the column centre
DEVICE_GAP = 0.6          # right edge of a switch's diffusion to the tp drop
STACK_GAP = 0.45
NWELL_ENC = 0.18
GAP_A = 1.4               # main row to the upper dummy row: outp in met2 and vg in met4
GAP_B = 1.3               # main row to the lower dummy row: bp in met4
GAP_C = 1.6               # slice to the lower dummy row, clear of capm.11 for the top met3 bus
STRAP = 1.2               # met4 from a top plate to its track
BAND = 1.2                # between a slice band's gates and the inverter row
TRACK_NEAR = 0.15         # the db track from the inverter row's edge
BIT_CLEAR = 0.46          # a bit's vertical from another net's, a pad pitch
SIDE_NETS = ("in", "bp", "vg", "out")
SHARED = ("refp", "refn", "phi1d", "phi2d")


@dataclass
class End:
    net: str
    layer: str
    box: tuple


@dataclass
class Block:
    bbox: tuple
    pitch: float
    order: list               # "dummy", "cs" or "ci" for every column of a side
    units: dict               # side -> [column of unit k]
    ends: list = field(default_factory=list)
    centres: dict = field(default_factory=dict)    # side -> {"cs": [(x, y)], "ci": [...]}
    slices: dict = field(default_factory=dict)     # side -> [x of the slice of unit k]
    inverters: list = field(default_factory=list)  # box of the inverter of bit k


def main_row(cs_units, ci_units):
    """Kinds of the main row, left to right: point-symmetric with a Cs unit in the middle.

    The Ci units go in pairs at equal distances either side of the centre, spread evenly, so
    that the centroids of Cs and Ci both fall exactly on the centre unit.
    """
    count = cs_units + ci_units
    if cs_units % 2 == 0 or ci_units % 2:
        raise ValueError(f"{cs_units} Cs and {ci_units} Ci units have no point-symmetric row "
                         "with a Cs unit in the middle")
    middle = count // 2
    pairs = ci_units // 2
    offsets = [round((k + 0.5) * middle / pairs) for k in range(pairs)]
    if len(set(offsets)) != pairs or min(offsets, default=1) < 1 or max(offsets, default=0) > middle:
        raise ValueError(f"{ci_units} Ci units do not spread over {count} places")
    order = ["cs"] * count
    for offset in offsets:
        order[middle - offset] = "ci"
        order[middle + offset] = "ci"
    return order


def column_order(cs_units, ci_units):
    return ["dummy"] + main_row(cs_units, ci_units) + ["dummy"]


# the slice of one unit


def _switch_fingers(gate, other, count):
    nets = [other, "tp"]
    return [Finger(gate, nets[k % 2], nets[(k + 1) % 2]) for k in range(count)]


def _diffusion_width(size):
    return (size["nf"] + 1) * R["sd_length"] + size["nf"] * size["l"]


def _probe(draw):
    """Extent in y of everything a drawing function puts down at y = 0."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "probe")
    result = draw(canvas, 0.0)
    box = canvas.cell.bbox()
    return box.bottom / 1000, box.top / 1000, result


def _bus(result, net):
    for bus in result.buses:
        if bus.net == net:
            return bus
    raise ValueError(f"no bus {net}")


def tp_offset(unit_width):
    """x of the tp drop from the column centre: on the Cs unit's lower tab, with its via2 inside the plate."""
    reach = unit_width / 2 + mim.SIDE - R["via2_enc_met3"] - R["via2"] / 2
    return snap(min(TP_FROM_CENTRE, reach))


def pitch_for(sizes, unit_width):
    widest = max(_diffusion_width(sizes[role]) for role in ("input", "refp", "refn"))
    need = 2 * (GP_X + 0.45 + widest + DEVICE_GAP - tp_offset(unit_width))
    # the gates row is filled between the units' gates, so any gap between them will do
    gate_width = sum(gates.cell_width(name, sizes) for name in UNIT_GATES)
    return snap(max(LEAST_PITCH, mim.least_pitch(unit_width), need, GATES_X + gate_width))


class SideDrawer:
    """Draws the p side in its own frame, from the gates row at y = 0 up to the array.

    The stack over the gates is the jog band (the gnb jog in met1, phi2d in met3, the gp and gn
    jogs in met1), refp in the nwell that continues the gates' own, a p-tap strip, refn and the
    input switch, then the lower dummy row, the main row and the upper dummy row. A slice's tp
    drop runs in met2 right of its switches, and its gate wires in met2 left of them.
    """

    def __init__(self, canvas, sizing, pitch, order):
        self.canvas = canvas
        self.sizes = sizing["role"]
        self.w = sizing["unit"]["w"]
        self.pitch = pitch
        self.order = order
        self.width = len(order) * pitch
        self.buses = {}            # net -> [(layer, box)] that reach the right edge
        self.units = []            # column of unit k
        self.pins = []             # unit k: {"a": [x of the two a pins], "native": its row}
        self.centres = {"cs": [], "ci": []}

    def add_bus(self, net, layer, box):
        self.canvas.box(layer, *box)
        self.buses.setdefault(net, []).append((layer, box))

    def draw(self):
        canvas, sizes = self.canvas, self.sizes
        height = gates.row_height(sizes)
        self.units = [c for c, kind in enumerate(self.order) if kind == "cs"]

        # rails and bands of the gates row, whole between the units' gates
        for net, centre in (("vss", 0.0), ("vdd", height)):
            self.add_bus(net, "met1", (0.0, centre - RAIL / 2, self.width, centre + RAIL / 2))
        gates.fill(canvas, sizes, 0.0, self.width)

        # jog band: the gnb jogs, the phi2d bus, then the gp and gn jogs
        self.gnb_jog = snap(height + RAIL / 2 + 0.3 + PAD / 2)
        y = snap(self.gnb_jog + PAD / 2 + 0.3)
        self.phi2d_y = (y, y + BUS)
        self.add_bus("phi2d", "met3", (0.0, self.phi2d_y[0], self.width, self.phi2d_y[1]))
        self.gp_jog = snap(self.phi2d_y[1] + 0.35 + PAD / 2)
        self.gn_jog = snap(self.gp_jog + PAD + 0.3)
        top = self.gn_jog + PAD / 2

        # refp in the nwell that continues the gates' own
        refp = sizes["refp"]
        low, high, _ = _probe(lambda c, y0: draw_row(c, Row(
            "p", refp["l"], refp["wf"], _switch_fingers("gp", "refp", refp["nf"]), 0.0, y0)))
        self.refp_y = snap(top + STACK_GAP - low)
        nwell_top = self.refp_y + refp["wf"] + NWELL_ENC
        canvas.box("nwell", -gates.WELL_SIDE, height, self.width + gates.WELL_SIDE, nwell_top)
        top = max(self.refp_y + high, nwell_top)

        # p-tap strip for refn, its met1 a vss rail across the block
        top = self._draw_tap_strip(snap(top + 0.35))

        refn = sizes["refn"]
        low, high, _ = _probe(lambda c, y0: draw_row(c, Row(
            "n", refn["l"], refn["wf"], _switch_fingers("gn", "refn", refn["nf"]), 0.0, y0)))
        self.refn_y = snap(top + STACK_GAP - low)
        top = self.refn_y + high

        switch = sizes["input"]
        low, high, _ = _probe(lambda c, y0: draw_native_row(c, NativeRow(
            switch["l"], switch["wf"], _switch_fingers("phi1d", "in", switch["nf"]), 0.0, y0)))
        self.native_y = snap(top + STACK_GAP - low)
        if self.native_y + low - nwell_top < HVI_CLEAR - 1e-9 or self.native_y - nwell_top < NWELL_CLEAR - 1e-9:
            raise ValueError("the input switch comes too close to the refp nwell")
        top = self.native_y + high

        for column in self.units:
            self.pins.append(self._draw_slice(column))
        self._join_native_ties()
        check_buses(self.buses, "met3")

        self._draw_array(snap(top + GAP_C))
        return self

    def _draw_tap_strip(self, bottom):
        canvas, width = self.canvas, self.width
        top = bottom + R["tap_width"]
        canvas.box("tap", 0.0, bottom, width, top)
        enc = R["implant_enc"]
        canvas.box("psdm", -enc, bottom - enc, width + enc, top + enc)
        cy = (bottom + top) / 2
        li_half = R["licon"] / 2 + R["li_enc"]
        for cx in cut_centres(0.0, width, R["licon"], 1.7, R["li_enc"] + 0.1):
            square(canvas, "licon", cx, cy, R["licon"])
            square(canvas, "mcon", cx, cy, R["mcon"])
        canvas.box("li", 0.0, cy - li_half, width, cy + li_half)
        self.add_bus("vss", "met1", (0.0, cy - RAIL / 2, width, cy + RAIL / 2))
        return top + enc

    def _draw_slice(self, column):
        canvas, sizes, P = self.canvas, self.sizes, self.pitch
        x0 = column * P
        x_tp = snap(x0 + P / 2 + tp_offset(self.w))
        x_gn = snap(x0 + GN_X)
        x_gp = snap(x0 + GP_X)

        def place(size):
            return snap(x_tp - DEVICE_GAP - _diffusion_width(size))

        # switches
        refp = sizes["refp"]
        rp = draw_row(canvas, Row("p", refp["l"], refp["wf"], _switch_fingers("gp", "refp", refp["nf"]),
                                  place(refp), self.refp_y))
        refn = sizes["refn"]
        rn = draw_row(canvas, Row("n", refn["l"], refn["wf"], _switch_fingers("gn", "refn", refn["nf"]),
                                  place(refn), self.refn_y))
        switch = sizes["input"]
        native = draw_native_row(canvas, NativeRow(switch["l"], switch["wf"],
                                                   _switch_fingers("phi1d", "in", switch["nf"]),
                                                   place(switch), self.native_y))
        for row in (rp, rn, native):
            if row.buses[0].x_left < x_gp + 0.45 - 1e-9:
                raise ValueError("the switches do not fit in the column pitch")

        # shared nets on met3 buses over their stubs
        for row, net in ((rp, "refp"), (rn, "refn"), (native, "in"), (native, "phi1d")):
            self._via2_on(_bus(row, net))

        # tp: the drop from the array joins the three tp stubs
        stubs = [_bus(row, "tp") for row in (rp, rn, native)]
        for stub in stubs:
            canvas.box("met2", stub.x_right - 0.01, stub.y_bottom, x_tp + WIRE / 2, stub.y_top)
        self.tp_stub_low = min(stub.y_bottom for stub in stubs)

        # gate verticals to the jogs above the gates
        gn = _bus(rn, "gn")
        gp = _bus(rp, "gp")
        canvas.box("met2", x_gn - WIRE / 2, gn.y_bottom, gn.x_left + 0.01, gn.y_top)
        canvas.box("met2", x_gp - WIRE / 2, gp.y_bottom, gp.x_left + 0.01, gp.y_top)
        canvas.box("met2", x_gn - WIRE / 2, self.gn_jog - PAD / 2, x_gn + WIRE / 2, gn.y_top)
        canvas.box("met2", x_gp - WIRE / 2, self.gp_jog - PAD / 2, x_gp + WIRE / 2, gp.y_top)
        square(canvas, "met2", x_gn, self.gn_jog, PAD)
        square(canvas, "met2", x_gp, self.gp_jog, PAD)

        # the unit's gates, abutted
        x_gates = snap(x0 + GATES_X)
        pins = {}
        for name in UNIT_GATES:
            box, pins[name] = gates.draw(canvas, name, sizes, x_gates, 0.0)
            x_gates = box[2]

        def centre(name, net):
            box = pins[name][net][1]
            return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)

        for jog, start, (px, py) in ((self.gn_jog, x_gn, centre("refn_driver", "y")),
                                      (self.gp_jog, x_gp, centre("nand2", "y"))):
            canvas.box("met1", start - PAD / 2, jog - PAD / 2, px + PAD / 2, jog + PAD / 2)
            via1_at(canvas, start, jog)
            self._drop(px, jog, py)
            via1_at(canvas, px, jog)

        # gnb from the refn NAND2 to its driver, on the lowest jog, which the drops cross in met2
        ends = (centre("refn_nand", "y"), centre("refn_driver", "a"))
        canvas.box("met1", ends[0][0] - PAD / 2, self.gnb_jog - PAD / 2, ends[1][0] + PAD / 2, self.gnb_jog + PAD / 2)
        for px, py in ends:
            self._drop(px, self.gnb_jog, py)
            via1_at(canvas, px, self.gnb_jog)
        for name in ("nand2", "refn_nand"):
            px, py = centre(name, "b")
            cy = (self.phi2d_y[0] + self.phi2d_y[1]) / 2
            self._drop(px, cy, py)
            square(canvas, "met2", px, cy, CUT_PAD)
            via2_at(canvas, px, cy)

        # the bit and its inverse enter from below, on to their tracks in the band
        bits = {"bit": centre("nand2", "a"), "bitb": centre("refn_nand", "a")}
        for px, py in bits.values():
            canvas.box("met2", px - WIRE / 2, 0.0, px + WIRE / 2, py)
            square(canvas, "met2", px, py, PAD)
            via1_at(canvas, px, py)
        return {"bit": bits["bit"][0], "bitb": bits["bitb"][0], "tp": x_tp, "native": native}

    def _drop(self, x, y_top, y_pin):
        canvas = self.canvas
        canvas.box("met2", x - WIRE / 2, y_pin, x + WIRE / 2, y_top)
        square(canvas, "met2", x, y_top, PAD)
        square(canvas, "met2", x, y_pin, PAD)
        via1_at(canvas, x, y_pin)

    def _via2_on(self, bus):
        """A via2 in the middle of a met2 stub, under the met3 bus of its net along the block."""
        net = bus.net
        cx = snap((bus.x_left + bus.x_right) / 2)
        cy = snap((bus.y_bottom + bus.y_top) / 2)
        square(self.canvas, "met2", cx, cy, CUT_PAD)
        via2_at(self.canvas, cx, cy)
        box = (0.0, snap(cy - BUS / 2), self.width, snap(cy + BUS / 2))
        if not any(b == box for _, b in self.buses.get(net, [])):
            self.add_bus(net, "met3", box)

    def _join_native_ties(self):
        """met1 between the ties of neighbouring input switches, a vss rail along the block."""
        edges = [0.0]
        heights = None
        for pins in self.pins:
            native = pins["native"]
            left, right = native.tie_boxes[0].met1, native.tie_boxes[-1].met1
            edges.extend([left[0] + 0.01, right[2] - 0.01])
            heights = (left[1], left[3])
        edges.append(self.width)
        for x1, x2 in zip(edges[::2], edges[1::2]):
            self.canvas.box("met1", x1, heights[0], x2, heights[1])
        self.buses.setdefault("vss", []).append(("met1", (edges[-2], heights[0], self.width, heights[1])))

    # the array

    def _draw_array(self, bottom):
        canvas, P, w = self.canvas, self.pitch, self.w
        plate_w, plate_h = mim.plate_size(w)
        rows = {"lower": bottom + plate_h / 2}
        rows["main"] = rows["lower"] + plate_h + GAP_B
        rows["upper"] = rows["main"] + plate_h + GAP_A
        self.array_top = rows["upper"] + plate_h / 2

        plates = {}
        for c, kind in enumerate(self.order):
            cx = c * P + P / 2
            for row in ("lower", "upper"):
                plates[(row, c)] = mim.draw_unit(canvas, cx, rows[row], w, dummy=True)
            plates[("main", c)] = mim.draw_unit(canvas, cx, rows["main"], w, dummy=kind == "dummy")

        # dummy ring: its plates joined in met3 and taken to vss at column 0
        for row in ("lower", "upper"):
            cy = rows[row]
            for c in range(len(self.order) - 1):
                canvas.box("met3", plates[(row, c)].plate[2] - 0.01, cy - 0.5,
                           plates[(row, c + 1)].plate[0] + 0.01, cy + 0.5)
        for c in (0, len(self.order) - 1):
            cx = c * P + P / 2
            canvas.box("met3", cx - 0.8, plates[("lower", c)].plate[3] - 0.01,
                       cx + 0.8, plates[("upper", c)].plate[1] + 0.01)
        self.ring_via_y = mim.tab_via2(canvas, plates[("lower", 0)], "bottom", P / 2)
        square(canvas, "met2", P / 2, self.ring_via_y, CUT_PAD)

        # tracks: bp under the main row in met4, vg in met4 above it, and out in met2 outside the
        # upper dummy row. Beside the vg track the out track put 15 fF across each Ci (6 %
        # of it, and none across Cs), so the dummy row's vss plates now lie between the two.
        main = plates[("main", 1)]
        upper = plates[("upper", 1)]
        bp_y = (main.plate[1] - GAP_B + 0.45, main.plate[1] - 0.3)
        vg_y = (main.plate[3] + 0.75, main.plate[3] + 1.1)
        out_y = (upper.plate[3] + 0.3, upper.plate[3] + 0.7)
        self.array_top = snap(out_y[1] + 0.3)
        self.add_bus("bp", "met4", (0.0, bp_y[0], self.width, bp_y[1]))
        self.add_bus("out", "met2", (0.0, out_y[0], self.width, out_y[1]))
        self.add_bus("vg", "met4", (0.0, vg_y[0], self.width, vg_y[1]))
        self.tracks = {"bp": bp_y, "out": out_y, "vg": vg_y}

        for c, kind in enumerate(self.order):
            unit = plates[("main", c)]
            cx = c * P + P / 2
            x_via = snap(cx + tp_offset(w))
            if kind == "cs":
                self.centres["cs"].append((cx, rows["main"]))
                canvas.box("met4", cx - STRAP / 2, bp_y[0], cx + STRAP / 2, unit.capm[1] + 0.1)
                vy = mim.tab_via2(canvas, unit, "bottom", x_via)
                square(canvas, "met2", x_via, vy, CUT_PAD)
                canvas.box("met2", x_via - WIRE / 2, self.tp_stub_low, x_via + WIRE / 2, vy)
            elif kind == "ci":
                self.centres["ci"].append((cx, rows["main"]))
                canvas.box("met4", cx - STRAP / 2, unit.capm[3] - 0.1, cx + STRAP / 2, vg_y[1])
                vy = mim.tab_via2(canvas, unit, "top", x_via)
                square(canvas, "met2", x_via, vy, CUT_PAD)
                canvas.box("met2", x_via - WIRE / 2, vy, x_via + WIRE / 2, out_y[1])


def vertical(canvas, x, y1, y2):
    canvas.box("met2", x - WIRE / 2, min(y1, y2), x + WIRE / 2, max(y1, y2))


def check_buses(buses, layer):
    """Buses of different nets on one layer must keep the layer's spacing."""
    space = R[f"{layer}_space"]
    pieces = [(net, box) for net, group in buses.items() for kind, box in group if kind == layer]
    for k, (net, box) in enumerate(pieces):
        for other, second in pieces[k + 1:]:
            if other != net and box[1] < second[3] + space - 1e-9 and second[1] < box[3] + space - 1e-9:
                raise ValueError(f"the {layer} buses of {net} and {other} come closer than {space} um")


def _copy(source, target, trans):
    layout = source.layout()
    for index in layout.layer_indexes():
        target.shapes(index).insert(source.shapes(index), trans)


def draw_dac(canvas, sizing, x=0.0, y=0.0):
    """Draw the DAC block of both sides into canvas, the lower left of its n side's gates frame at (x, y).

    Returns a Block with the bounding box and, at the right edge, the end of every track and bus.
    """
    unit_width = sizing["unit"]["w"]
    mim.check_width(unit_width)
    sizes = sizing["role"]
    order = column_order(sizing["array"]["cs_units"], sizing["array"]["ci_units"])
    pitch = pitch_for(sizes, unit_width)

    scratch = Canvas(canvas.layout, "dac_side")
    side = SideDrawer(scratch, sizing, pitch, order).draw()
    inverter_height = gates.row_height(sizes)

    # the n side mirrored at the bottom, the inverters, the p side on top
    y_n = y + side.array_top
    y_inverters = y_n + BAND
    y_p = y_inverters + inverter_height + BAND
    place = {"p": kdb.DCplxTrans(1.0, 0.0, False, x, y_p),
             "n": kdb.DCplxTrans(1.0, 0.0, True, x, y_n)}
    for name in "pn":
        _copy(scratch.cell, canvas.cell, place[name].to_itrans(canvas.layout.dbu))
    canvas.layout.delete_cell(scratch.cell.cell_index())

    def moved(name, box):
        a = place[name] * kdb.DPoint(box[0], box[1])
        b = place[name] * kdb.DPoint(box[2], box[3])
        return (snap(min(a.x, b.x)), snap(min(a.y, b.y)), snap(max(a.x, b.x)), snap(max(a.y, b.y)))

    def net_of(name, net):
        return f"{net}{name}" if net in SIDE_NETS else net

    block = Block((), pitch, order, {"p": list(side.units), "n": list(side.units)})
    for name in "pn":
        for net, pieces in side.buses.items():
            for layer, box in pieces:
                whole = moved(name, box)
                end = (snap(whole[2] - 1.0), whole[1], whole[2], whole[3])
                block.ends.append(End(net_of(name, net), layer, end))
        block.centres[name] = {kind: [moved(name, (cx, cy, cx, cy))[:2] for cx, cy in points]
                               for kind, points in side.centres.items()}
        block.slices[name] = [snap(x + c * pitch) for c in side.units]

    # Bit inverters under the Cs columns, each left of its units' bit pins. d[k] and db[k] go
    # to both sides: d[k] on a met1 track in the middle of the band and db[k] on a met2 track
    # beside the inverter row, so that neither's met2 crosses the other's.
    offsets = gates.pad_offsets("inverter", sizes)
    edges = {"p": (y_inverters + inverter_height, y_p, 1), "n": (y_inverters, y_n, -1)}
    for k, column in enumerate(side.units):
        pins = side.pins[k]
        x_inverter = snap(x + min(pins["bit"], pins["bitb"]) - BIT_CLEAR - offsets["y"])
        box, inverter = gates.draw(canvas, "inverter", sizes, x_inverter, y_inverters)
        block.inverters.append(box)
        pads = {net: (snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2))
                for net, (_, b) in inverter.items() if net in ("a", "y")}
        for px, py in pads.values():
            square(canvas, "met2", px, py, PAD)
            via1_at(canvas, px, py)
        a_x, y_x = pads["a"][0], pads["y"][0]
        for name, (inner, frame_edge, sign) in edges.items():
            # the unit pin that takes d[k] is its bit on the p side and its inverse on the n side
            d_pin, db_pin = (pins["bit"], pins["bitb"]) if name == "p" else (pins["bitb"], pins["bit"])
            d_pin, db_pin = x + d_pin, x + db_pin
            if not a_x + BIT_CLEAR <= y_x + 1e-9 <= min(d_pin, db_pin) - BIT_CLEAR + 2e-9:
                raise ValueError(f"bit {k}: the inverter's pins do not lie left of the unit's bit pins")
            middle = snap(inner + sign * BAND / 2)
            near = snap(inner + sign * TRACK_NEAR)
            vertical(canvas, a_x, pads["a"][1], middle)
            vertical(canvas, d_pin, middle, frame_edge)
            for px in (a_x, d_pin):
                square(canvas, "met2", px, middle, PAD)
                via1_at(canvas, px, middle)
            canvas.box("met1", a_x - PAD / 2, middle - PAD / 2, d_pin + PAD / 2, middle + PAD / 2)
            vertical(canvas, y_x, pads["y"][1], near)
            vertical(canvas, db_pin, near, frame_edge)
            canvas.box("met2", y_x - WIRE / 2, near - WIRE / 2, db_pin + WIRE / 2, near + WIRE / 2)
        label_y = snap(edges["p"][0] + TRACK_NEAR)
        canvas.label("met2_label", f"d[{k}]", a_x, label_y)
        canvas.box("met2_pin", a_x - WIRE / 2, label_y - WIRE / 2, a_x + WIRE / 2, label_y + WIRE / 2)

    # rails of the inverter row, and the nwell over its PMOS half
    width = len(order) * pitch
    frame = gates.frame(sizes)
    canvas.box("nwell", x - gates.WELL_SIDE, y_inverters + frame.contact + gates.WELL_ABOVE_CONTACT,
               x + width + gates.WELL_SIDE, y_inverters + inverter_height + gates.WELL_OVER)
    rails = {}
    for net, centre in (("vss", y_inverters), ("vdd", y_inverters + inverter_height)):
        box = (x, snap(centre - RAIL / 2), x + width, snap(centre + RAIL / 2))
        canvas.box("met1", *box)
        block.ends.append(End(net, "met1", (snap(box[2] - 1.0), box[1], box[2], box[3])))
        rails[net] = snap(centre)

    _join_sides(canvas, side, moved, x, pitch, rails)
    _label(canvas, block)

    top = y_p + side.array_top
    block.bbox = (snap(x - gates.WELL_SIDE), snap(y_n - side.array_top), snap(x + width + gates.WELL_SIDE),
                  snap(top))
    return block


def _join_sides(canvas, side, moved, x, pitch, rails):
    """Vertical met2 in column 0 that joins each supply and shared net of both sides and the inverters."""
    nets = ["vss", "vdd"] + list(SHARED)
    offsets = {"vss": pitch / 2}
    others = [v for v in (0.35 + 0.6 * k for k in range(8)) if abs(v - pitch / 2) > 0.5]
    for net, offset in zip(nets[1:], others):
        offsets[net] = offset
    for net in nets:
        cx = snap(x + offsets[net])
        spots = []
        for name in "pn":
            for layer, box in side.buses[net]:
                whole = moved(name, box)
                spots.append((layer, snap((whole[1] + whole[3]) / 2)))
        if net == "vss":
            for name in "pn":
                spots.append(("ring", moved(name, (0, side.ring_via_y, 0, side.ring_via_y))[1]))
        if net in rails:
            spots.append(("met1", rails[net]))
        ys = [y for _, y in spots]
        canvas.box("met2", cx - WIRE / 2, min(ys), cx + WIRE / 2, max(ys))
        for layer, y in spots:
            if layer == "met1":
                square(canvas, "met2", cx, y, PAD)
                via1_at(canvas, cx, y)
            else:
                # a met3 bus, or the via2 already on the dummy ring's tab
                square(canvas, "met2", cx, y, CUT_PAD)
                if layer == "met3":
                    via2_at(canvas, cx, y)


def _label(canvas, block):
    """Labels and pins of the block's nets on the first end of each."""
    done = set()
    for end in block.ends:
        if end.net in done:
            continue
        done.add(end.net)
        x1, y1, x2, y2 = end.box
        canvas.box(f"{end.layer}_pin", *end.box)
        canvas.label(f"{end.layer}_label", end.net, (x1 + x2) / 2, (y1 + y2) / 2)


def ports():
    """Nets of the block in the order of its test netlist."""
    bits = [f"d[{k}]" for k in range(integrator.BITS)]
    return (["inp", "inn", "refp", "refn"] + bits + ["phi1d", "phi2d", "bpp", "bpn",
                                                    "vgp", "vgn", "outp", "outn", "vdd", "vss"])


def build(sizing_path):
    sizing = read_sizing(sizing_path)
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "dac")
    block = draw_dac(canvas, sizing)
    return layout, block


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default="design/integrator.toml")
    parser.add_argument("--out", default="build/gds/dac.gds")
    args = parser.parse_args(argv)
    try:
        layout, block = build(args.sizing)
    except (SizingError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    x1, y1, x2, y2 = block.bbox
    print(f"wrote {args.out}: {x2 - x1:.2f} x {y2 - y1:.2f} um, column pitch {block.pitch:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
