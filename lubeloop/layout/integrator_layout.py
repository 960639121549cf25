"""Layout of the integrator (python3 -m lubeloop.layout.integrator_layout).

The DAC block (both capacitor arrays with their slices) lies on the left, the OTA cell on the
right. Between them a routing channel of vertical met3 tracks joins every net that leaves the
block, and a column right of the channel holds the bottom-plate switches of each side next to
the array they serve and the switched-capacitor CMFB. Wires into the OTA run
in met4, where the OTA has none: each lands on one of the OTA's met1 tracks through a via stack,
or on its met3 channel tracks for the bias and supply nets.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from .. import integrator
from ..integrator_sizing import read_sizing
from . import dac, mim, native
from . import ota_layout
from .primitives import Bus, Canvas, Finger, route_channel, via1_at, via2_at, via3_at
from .tech import RULES, snap
from .wiring import Channel, stack, wire

R = RULES

# where each OTA port is reached, in the OTA's own coordinates: (x, y, metal of the OTA's track)
OTA_ENTRY = {
    "vgp": (-3.0, 31.95, "met1"),       # inn track
    "vgn": (-10.0, 32.57, "met1"),      # inp track
    "outp": (-5.0, 15.31, "met1"),
    "outn": (-66.55, 12.935, "met4"),   # the end of side A's met4 join
    "cmc": (-69.0, 3.865, "met1"),
    "cmb": (92.93, 8.0, "met3"),
    "vss": (91.43, 20.0, "met3"),
    "vdd": (92.18, 24.0, "met3"),
}
# height of each net's met4 wire where it crosses into the OTA
ENTRY_Y = {"vgp": 35.5, "vgn": 32.57, "outp": 15.31, "outn": 12.935, "cmc": 3.865, "cmb": 8.0,
           "vss": 20.0, "vdd": 24.0}
ENTRY_WIDTH = 0.5
# the whole supply current of the OTA comes in on these
SUPPLY_WIDTH = 2.0
# ports reached on the OTA's own channel tracks and only labelled there
OTA_LABELS = {"ibias": (98.18, 25.5)}

CHANNEL_GAP = 1.5
COLUMN_GAP = 2.0
OTA_GAP = 2.0


def native_fingers(devices):
    """Fingers of native switches that share one diffusion, device after device.

    devices: (gate, shared net, other net, fingers). Each device starts and ends on the shared
    net, so the next one can follow on the same diffusion.
    """
    fingers = []
    for gate, shared, other, count in devices:
        nets = [shared, other] * count + [shared]
        if count % 2:
            raise ValueError(f"a shared-diffusion switch needs an even finger count, not {count}")
        for k in range(count):
            fingers.append(Finger(gate, nets[k], nets[k + 1]))
    return fingers


def bottom_plate_row(canvas, sizes, side, role, x, y):
    """The vcmi or the vg switch of one side on a native diffusion of its own, with the plate on
    every other column. Each has its own row, so that no diffusion lies more than 15 um from
    the ties at its ends (LU.2)."""
    size = sizes["role"][role]
    plate = f"bp{side}"
    gate, other = ("phi1", "vcmi") if role == "vcmi" else ("phi2", f"vg{side}")
    fingers = native_fingers([(gate, plate, other, size["nf"])])
    row = native.NativeRow(size["l"], size["wf"], fingers, x, y)
    return native.draw_native_row(canvas, row)


def extent_below(length, width, fingers):
    """How far a native row's box reaches below the y it is drawn at."""
    scratch = kdb.Layout()
    scratch.dbu = 0.001
    row = native.draw_native_row(Canvas(scratch, "scratch"), native.NativeRow(length, width, fingers))
    return -row.bbox[1]


def cmfb_rows(canvas, sizes, side, x, y):
    """The four CMFB switches of one side as two native rows of two fingers each."""
    rows = []
    out = f"out{side}"
    for k, (shared, first, second) in enumerate(((f"cx{side}", "vcm", out), (f"cy{side}", "cmb", "cmc"))):
        a = sizes["role"]["cmfb_vcm" if k == 0 else "cmfb_cmb"]
        b = sizes["role"]["cmfb_out" if k == 0 else "cmfb_cmc"]
        if (a["l"], a["wf"], a["nf"], b["nf"]) != (b["l"], b["wf"], 1, 1):
            raise ValueError("the CMFB switches of a pair need one l and wf and one finger each")
        fingers = [Finger("phi1", first, shared), Finger("phi2", shared, second)]
        row = native.NativeRow(a["l"], a["wf"], fingers, x, y)
        native.draw_native_row(canvas, row)
        rows.append(row)
        # the next row stands above this one and its vss bus, so that no bus passes under
        # another row
        y = snap(row.bbox[3] + 1.5 + extent_below(a["l"], a["wf"], fingers))
    return rows


class Column:
    """Placement of the devices right of the channel, bottom to top, as y positions."""

    def __init__(self, sizes, x):
        self.sizes = sizes
        self.x = x
        self.units = {}


def vss_bus(canvas, native_row, y):
    """A met2 vss bus under a native row, with both ties run down to it."""
    x1, _, x2, _ = native_row.bbox
    half = 0.16
    canvas.box("met2", x1, y - half, x2, y + half)
    for tie in native_row.tie_boxes:
        native.tie_down(canvas, tie, y - half, y + half)
    return Bus("vss", y - half, y + half, x1, x2)


def attach_buses(canvas, channel, buses):
    for bus in buses:
        channel.attach(canvas, bus.net, "met2", bus.x_left, (bus.y_bottom + bus.y_top) / 2,
                       bus.y_top - bus.y_bottom)


def draw_switch_row(canvas, channel, sizes, side, role, x, y):
    row = bottom_plate_row(canvas, sizes, side, role, x, y)
    buses = list(row.buses) + [vss_bus(canvas, row, row.bbox[1] - 0.6)]
    attach_buses(canvas, channel, buses)
    return row


def draw_cmfb(canvas, channel, sizes, side, x, y, upward):
    """The CMFB of one side: its two native rows, then Cc and Csc in a column of units."""
    rows = cmfb_rows(canvas, sizes, side, x, y)
    buses = [b for row in rows for b in row.buses]
    for row in rows:
        buses.append(vss_bus(canvas, row, row.bbox[1] - 0.6))
    attach_buses(canvas, channel, buses)

    w = sizes["unit"]["w"]
    plate_w, plate_h = mim.plate_size(w)
    pitch = plate_h + mim.PLATE_GAP
    top_of_rows = max(row.bbox[3] for row in rows)
    bottom_of_rows = min(row.bbox[1] for row in rows) - 1.0
    cc = sizes["array"]["cc_units"]
    csc = sizes["array"]["csc_units"]
    plates = [("cmc", f"out{side}")] * cc + [(f"cy{side}", f"cx{side}")] * csc
    cx = x + mim.MET3_CLEAR + plate_w / 2
    units = []
    for k, (top_net, bottom_net) in enumerate(plates):
        if upward:
            cy = top_of_rows + 1.5 + plate_h / 2 + k * pitch
        else:
            cy = bottom_of_rows - 1.5 - plate_h / 2 - k * pitch
        unit = mim.draw_unit(canvas, cx, cy, w)
        units.append(unit)
        channel.block(top_net, "met4", unit.top)
        via_x = unit.plate[0] + 0.3
        tab_y = mim.tab_via2(canvas, unit, "bottom", via_x)
        channel.attach(canvas, bottom_net, "met2", via_x, tab_y, 0.32, far=0.19)
        channel.attach(canvas, top_net, "met4", unit.capm[0] + 0.2, cy, 1.0)
    return rows, units


def enter_ota(canvas, channel, net):
    """The met4 wire of a net from its channel track into the OTA, and its landing."""
    x, y, metal = OTA_ENTRY[net]
    height = ENTRY_Y[net]
    if metal == "met4":
        channel.attach(canvas, net, "met4", x + 0.3, height, 0.38)
        return
    if net in ("vdd", "vss"):
        # a column of via3 down the OTA's met3 track under a wide met4
        channel.attach(canvas, net, "met4", x, height, SUPPLY_WIDTH, far=0.3)
        for k in range(4):
            via3_at(canvas, x, y + (k - 1.5) * 0.4)
        return
    channel.attach(canvas, net, "met4", x, height, ENTRY_WIDTH)
    if height != y:
        wire(canvas, "met4", [(x, height), (x, y)], ENTRY_WIDTH)
    stack(canvas, x, y, metal, "met4")


# Channel tracks from left to right: nets that only the DAC block brings come first and nets
# that only the column and the OTA bring come last, so that a wire from the left never passes
# under one from the right.
# Inside, the supply tracks lie between the outputs and the virtual grounds, and no clock track
# runs beside a virtual ground or a shared plate.
CHANNEL_NETS = ["inp", "inn", "refp", "refn", "phi1d",
                "phi2d", "outp", "outn", "vdd", "vss", "vgp", "bpp", "bpn", "vgn",
                "vcmi", "phi1", "phi2", "cxp", "cyp", "cmc", "vcm", "cmb", "cxn", "cyn"]
PORTS_ON_CHANNEL = ["inp", "inn", "refp", "refn", "phi1d", "vss", "vdd", "phi2d", "outp", "outn",
                    "vcmi", "phi1", "phi2", "vcm"]
# inner nets that benches read, labelled on their tracks
PROBED_ON_CHANNEL = ["vgp", "vgn", "bpp", "bpn", "cmc", "cmb"]


def attach_end(canvas, channel, end):
    """A DAC block's track end onto its channel track, on met2 or met4."""
    x1, y1, x2, y2 = end.box
    cy = (y1 + y2) / 2
    if end.layer == "met4":
        channel.attach(canvas, end.net, "met4", x1, cy, y2 - y1, far=0.0)
    elif end.layer == "met2":
        channel.attach(canvas, end.net, "met2", x1, cy, y2 - y1, far=0.0)
    elif end.layer == "met3":
        px = x2 - 0.3
        via2_at(canvas, px, cy)
        channel.attach(canvas, end.net, "met2", px, cy, 0.37, far=0.19)
    elif end.layer == "met1":
        px = x2 - 0.3
        via1_at(canvas, px, cy)
        channel.attach(canvas, end.net, "met2", px, cy, 0.32, far=0.16)
    else:
        raise ValueError(f"a block end on {end.layer} has no way to the channel")


def extent(result):
    """Bounding box of what a column item drew: a native row, a CMFB (rows, units) or a box."""
    if isinstance(result, native.NativeRow):
        return result.bbox
    if isinstance(result, tuple) and len(result) == 2 and isinstance(result[0], list):
        rows, units = result
        boxes = [row.bbox for row in rows] + [unit.plate for unit in units]
    else:
        boxes = [result]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
            max(b[3] for b in boxes))


ITEM_GAP = 1.5


def place(canvas, channel, taken, draw, y, direction, tries=200, step=0.25):
    """Draw a column item at the first height from y (moving in direction, or both ways for 0) whose wires keep
    clear of every attachment already on the channel and whose box keeps ITEM_GAP from the
    items already placed (taken, which it extends)."""
    for k in range(tries):
        if direction:
            trial_y = snap(y + direction * k * step)
        else:
            trial_y = snap(y + (k + 1) // 2 * step * (1 if k % 2 else -1))
        scratch = kdb.Layout()
        scratch.dbu = 0.001
        trial = channel.copy()
        try:
            box = extent(draw(Canvas(scratch, "scratch"), trial, trial_y))
        except ValueError:
            continue
        # items never share a height, so that no wire to the channel passes under another item
        if any(box[1] < t[3] + ITEM_GAP and t[1] < box[3] + ITEM_GAP for t in taken):
            continue
        taken.append(extent(draw(canvas, channel, trial_y)))
        return channel
    raise ValueError(f"no height from {y} gives a column item a clear way to the channel")


def dac_extent(sizes):
    scratch = kdb.Layout()
    scratch.dbu = 0.001
    block = dac.draw_dac(Canvas(scratch, "scratch"), sizes)
    return block.bbox


def build(sizing_path):
    sizes = read_sizing(sizing_path)

    layout = ota_layout.build(sizes["ota"])
    ota_cell = layout.cell("ota")
    top = Canvas(layout, "integrator")
    top.cell.insert(kdb.CellInstArray(ota_cell.cell_index(), kdb.Trans()))
    ota_box = ota_cell.dbbox()

    column_x = snap(ota_box.left - OTA_GAP - column_width(sizes))
    channel_x = snap(column_x - COLUMN_GAP - len(CHANNEL_NETS) * 0.8)
    channel = Channel(channel_x, CHANNEL_NETS)

    # the DAC block left of the channel, centred on the OTA in y
    x1, y1, x2, y2 = dac_extent(sizes)
    dac_x = snap(channel_x - CHANNEL_GAP - x2)
    dac_y = snap((ota_box.bottom + ota_box.top) / 2 - (y1 + y2) / 2)
    block = dac.draw_dac(top, sizes, dac_x, dac_y)
    for end in block.ends:
        attach_end(top, channel, end)

    # entries into the OTA
    for net in OTA_ENTRY:
        enter_ota(top, channel, net)
    for net, (x, y) in OTA_LABELS.items():
        top.box("met3_pin", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        top.label("met3_label", net, x, y)

    # the column: the bottom-plate switches of each side level with its array, the CMFB of
    # each side inside them
    top_y = block.bbox[3]
    bottom_y = block.bbox[1]
    taken = []
    for role in ("vg", "vcmi"):
        channel = place(top, channel, taken,
                        lambda c, ch, y, role=role: draw_switch_row(c, ch, sizes, "p", role, column_x, y),
                        snap(top_y - 10.0), 1)
    channel = place(top, channel, taken, lambda c, ch, y: draw_cmfb(c, ch, sizes, "p", column_x, y, True),
                    36.5, 1)
    channel = place(top, channel, taken, lambda c, ch, y: draw_cmfb(c, ch, sizes, "n", column_x, y, False),
                    0.0, -1)
    for role in ("vg", "vcmi"):
        channel = place(top, channel, taken,
                        lambda c, ch, y, role=role: draw_switch_row(c, ch, sizes, "n", role, column_x, y),
                        snap(bottom_y - 8.0), -1)

    channel.draw(top, ports=[p for p in PORTS_ON_CHANNEL + PROBED_ON_CHANNEL if p in channel.spans])
    return layout


def column_width(sizes):
    """Width of the widest item of the column: a switch row or a CMFB row or unit."""
    roles = sizes["role"]
    switch = max(native.island_width(roles[r]["l"], roles[r]["wf"], [None] * roles[r]["nf"])
                 for r in ("vcmi", "vg"))
    cmfb = native.island_width(roles["cmfb_vcm"]["l"], roles["cmfb_vcm"]["wf"], [None, None])
    unit = mim.MET3_CLEAR + mim.plate_size(sizes["unit"]["w"])[0]
    return snap(max(switch, cmfb, unit) + 0.5)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default="design/integrator.toml")
    parser.add_argument("--out", default="build/gds/integrator.gds")
    args = parser.parse_args(argv)
    layout = build(args.sizing)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
