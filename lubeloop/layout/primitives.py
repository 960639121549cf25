"""Drawing primitives on klayout.db: finger rows, tap rings, via stacks and a routing channel."""

from dataclasses import dataclass, field

import klayout.db as kdb

from .tech import LAYERS, RULES, snap

R = RULES
DBU = 0.001


class Canvas:
    """A cell with layer lookup and boxes given in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        box = kdb.Box(_dbu(left), _dbu(bottom), _dbu(right), _dbu(top))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name} box at ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.layer(name)).insert(box)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(kdb.Text(text, kdb.Trans(_dbu(x), _dbu(y))))

    def region(self, name):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(name)))


def _dbu(value):
    return int(round(snap(value) / DBU))


def square(canvas, name, cx, cy, size):
    half = size / 2
    canvas.box(name, cx - half, cy - half, cx + half, cy + half)


def via1_at(canvas, cx, cy):
    square(canvas, "via1", cx, cy, R["via1"])


def via2_at(canvas, cx, cy):
    square(canvas, "via2", cx, cy, R["via2"])


def via3_at(canvas, cx, cy):
    square(canvas, "via3", cx, cy, R["via3"])


def column_count(length, size, pitch, enclosure):
    """How many cuts of a given size and pitch fit along a length with an enclosure."""
    room = length - 2 * enclosure - size
    if room < -1e-9:
        return 0
    return int(room / pitch + 1e-9) + 1


def cut_centres(start, stop, size, pitch, enclosure):
    count = column_count(stop - start, size, pitch, enclosure)
    if count == 0:
        raise ValueError(f"no {size} um cut fits between {start} and {stop}")
    # the first centre goes on the grid and the rest follow at the exact pitch, so that rounding
    # never brings two cuts closer than the pitch
    while count:
        span = (count - 1) * pitch
        first = snap((start + stop) / 2 - span / 2)
        if first - size / 2 >= start + enclosure - 1e-9 and first + span + size / 2 <= stop - enclosure + 1e-9:
            return [round(first + k * pitch, 3) for k in range(count)]
        count -= 1
    raise ValueError(f"no {size} um cut fits between {start} and {stop}")


# finger rows


@dataclass
class Finger:
    gate: str
    left: str
    right: str
    device: str = ""


@dataclass
class Bus:
    net: str
    y_bottom: float
    y_top: float
    x_left: float
    x_right: float


@dataclass
class Row:
    kind: str
    length: float
    width: float
    fingers: list
    x: float = 0.0
    y: float = 0.0
    buses: list = field(default_factory=list)
    bbox: tuple = ()
    diff_boxes: list = field(default_factory=list)


BUS_WIDTH = 0.32
BUS_PITCH = 0.52
GATE_BUS_GAP = 0.75
SD_BUS_GAP = 0.45


def row_nets(fingers):
    sd, gates = [], []
    for finger in fingers:
        for net in (finger.left, finger.right):
            if net not in sd:
                sd.append(net)
        if finger.gate not in gates:
            gates.append(finger.gate)
    return sd, gates


BUS_INSET = 0.25


def buses_over(row):
    """True when the source/drain buses fit over the diffusion itself."""
    sd, _ = row_nets(row.fingers)
    return 2 * BUS_INSET + len(sd) * BUS_PITCH - (BUS_PITCH - BUS_WIDTH) <= row.width


def row_height(row):
    sd, gates = row_nets(row.fingers)
    if buses_over(row):
        below = STRIP_GAP + R["tap_width"] + 0.3
    else:
        below = SD_BUS_GAP + len(sd) * BUS_PITCH
    above = GATE_BUS_GAP + len(gates) * BUS_PITCH
    return below, above


def draw_row(canvas, row):
    """Draw one row of fingers with its diffusion at (row.x, row.y) as lower left corner.

    Adjacent fingers share a contacted column when their nets agree; otherwise
    the diffusion is broken.  Source/drain buses (met2) run below the row and
    gate buses above it, one per net, so a row can carry any mix of devices.
    """
    length, width = row.length, row.width
    sd = R["sd_length"]
    x = row.x
    y0, y1 = row.y, row.y + width
    sd_nets, gate_nets = row_nets(row.fingers)

    columns = []   # (x_left, net)
    gates = []     # (x_left, net)
    islands = []   # (x_left, x_right)
    island_start = x
    columns.append((x, row.fingers[0].left))
    x += sd
    for index, finger in enumerate(row.fingers):
        gates.append((x, finger.gate))
        x += length
        columns.append((x, finger.right))
        x += sd
        following = row.fingers[index + 1] if index + 1 < len(row.fingers) else None
        if following is not None and following.left != finger.right:
            islands.append((island_start, x))
            x += R["diff_space"]
            island_start = x
            columns.append((x, following.left))
            x += sd
    islands.append((island_start, x))
    x_end = x

    # diffusion, implant and threshold marker
    for left, right in islands:
        canvas.box("diff", left, y0, right, y1)
    row.diff_boxes = list(islands)
    implant = "nsdm" if row.kind == "n" else "psdm"
    enc = R["implant_enc"]
    canvas.box(implant, row.x - enc, y0 - enc, x_end + enc, y1 + enc)
    enc = R["lvtn_enc"]
    canvas.box("lvtn", row.x - enc, y0 - enc, x_end + enc, y1 + enc)

    # source/drain buses over the diffusion where they fit, else below the row
    bus_y = {}
    for k, net in enumerate(sd_nets):
        if buses_over(row):
            bottom = y0 + BUS_INSET + k * BUS_PITCH
            bus_y[net] = (bottom, bottom + BUS_WIDTH)
        else:
            top = y0 - SD_BUS_GAP - k * BUS_PITCH
            bus_y[net] = (top - BUS_WIDTH, top)

    # contacted columns
    licon_rows = cut_centres(y0, y1, R["licon"], R["licon_pitch"], R["licon_diff_enc"])
    li_bottom = licon_rows[0] - R["licon"] / 2 - R["li_enc"]
    li_top = licon_rows[-1] + R["licon"] / 2 + R["li_enc"]
    mcon_rows = cut_centres(li_bottom, li_top, R["mcon"], R["mcon_pitch"], 0.0)
    m1_half = R["mcon"] / 2 + R["met1_mcon_enc"]
    for left, net in columns:
        cx = left + sd / 2
        for cy in licon_rows:
            square(canvas, "licon", cx, cy, R["licon"])
        half = R["licon"] / 2 + R["li_enc"]
        canvas.box("li", cx - half, li_bottom, cx + half, li_top)
        for cy in mcon_rows:
            square(canvas, "mcon", cx, cy, R["mcon"])
        bottom, top = bus_y[net]
        via_y = (bottom + top) / 2
        m1_top = mcon_rows[-1] + R["mcon"] / 2 + R["met1_mcon_enc"]
        m1_bottom = min(via_y - R["via1"] / 2 - R["via1_enc"],
                        mcon_rows[0] - R["mcon"] / 2 - R["met1_mcon_enc"])
        m1_top = max(m1_top, via_y + R["via1"] / 2 + R["via1_enc"])
        canvas.box("met1", cx - m1_half, m1_bottom, cx + m1_half, m1_top)
        via1_at(canvas, cx, via_y)

    # gates, each contacted above the diffusion
    licon_y = y1 + R["gate_contact_gap"] + R["licon"] / 2
    poly_top = licon_y + R["licon"] / 2 + R["licon_poly_enc"]
    gate_bus_base = y1 + GATE_BUS_GAP
    gate_y = {}
    for k, net in enumerate(gate_nets):
        bottom = gate_bus_base + k * BUS_PITCH
        gate_y[net] = (bottom, bottom + BUS_WIDTH)
    for left, net in gates:
        cx = left + length / 2
        canvas.box("poly", left, y0 - R["poly_endcap"], left + length, poly_top)
        square(canvas, "licon", cx, licon_y, R["licon"])
        square(canvas, "li", cx, licon_y, R["licon"] + 2 * R["li_enc"])
        square(canvas, "mcon", cx, licon_y, R["mcon"])
        bottom, top = gate_y[net]
        via_y = (bottom + top) / 2
        m1_bottom = licon_y - R["mcon"] / 2 - R["met1_mcon_enc"]
        m1_top = via_y + R["via1"] / 2 + R["via1_enc"]
        canvas.box("met1", cx - m1_half, m1_bottom, cx + m1_half, m1_top)
        via1_at(canvas, cx, via_y)
    first, last = gates[0][0] + length / 2, gates[-1][0] + length / 2
    enc = R["licon"] / 2 + R["npc_enc"]
    canvas.box("npc", first - enc, licon_y - enc, last + enc, licon_y + enc)

    # bus bodies under the row; the channel router extends them
    row.buses = []
    for net, (bottom, top) in list(bus_y.items()) + list(gate_y.items()):
        canvas.box("met2", row.x, bottom, x_end, top)
        row.buses.append(Bus(net, bottom, top, row.x, x_end))

    low = min(b.y_bottom for b in row.buses)
    high = max(b.y_top for b in row.buses)
    row.bbox = (row.x, low, x_end, high)
    return row


# tap rings

# Taps are contacted every 1.7 um rather than at the cut pitch. The sign-off extraction keeps
# every cut as a resistor: with dense rings the redrawn OTA's RC netlist held 20700 resistors,
# 18000 of them on the rails, and 14700 with this pitch, which the transient benches pay for.
TAP_CUT_PITCH = 1.7
STUB_HEIGHT = 1.2


def draw_tap_ring(canvas, kind, x1, y1, x2, y2, net, bus=True, stub_y=None, rail=0.0):
    """A contacted tap ring whose inner edge is the given box; returns its met2 bus and outer box.

    kind "p" is a substrate tie (tap in psdm), kind "n" a well tie (tap in nsdm). With bus
    False the top side gets no met2, so that wires can cross the ring there, and the bus
    returned is a short met2 stub on the right side at stub_y (the middle if not given), tied
    down by one via1. rail widens the met1 of the bottom, top and right sides outward by that
    much, which carries a large cell's supply current to the channel with little drop.
    """
    width = R["tap_width"]
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    sides = [
        (ox1, oy1, ox2, y1),    # bottom
        (ox1, y2, ox2, oy2),    # top
        (ox1, y1, x1, y2),      # left
        (x2, y1, ox2, y2),      # right
    ]
    implant = "psdm" if kind == "p" else "nsdm"
    enc = R["implant_enc"]
    for sx1, sy1, sx2, sy2 in sides:
        canvas.box("tap", sx1, sy1, sx2, sy2)
    # one implant frame, wide enough for the implant width rule
    outer = (ox1 - enc, oy1 - enc, ox2 + enc, oy2 + enc)
    inner = (x1 + enc, y1 + enc, x2 - enc, y2 - enc)
    frame = kdb.Region(kdb.Box(*(_dbu(v) for v in outer))) - kdb.Region(kdb.Box(*(_dbu(v) for v in inner)))
    canvas.cell.shapes(canvas.layer(implant)).insert(frame)

    li_half = R["licon"] / 2 + R["li_enc"]
    m1_half = R["mcon"] / 2 + R["met1_mcon_enc"]
    mid_x1, mid_x2 = x1 - width / 2, x2 + width / 2
    mid_y1, mid_y2 = y1 - width / 2, y2 + width / 2

    # horizontal sides
    for cy, below, above in ((mid_y1, rail, 0.0), (mid_y2, 0.0, rail)):
        for cx in cut_centres(mid_x1 - li_half, mid_x2 + li_half, R["licon"], TAP_CUT_PITCH, R["li_enc"]):
            square(canvas, "licon", cx, cy, R["licon"])
        canvas.box("li", mid_x1 - li_half, cy - li_half, mid_x2 + li_half, cy + li_half)
        for cx in cut_centres(mid_x1 - li_half, mid_x2 + li_half, R["mcon"], TAP_CUT_PITCH, R["li_enc"]):
            square(canvas, "mcon", cx, cy, R["mcon"])
        canvas.box("met1", mid_x1 - m1_half, cy - m1_half - below, mid_x2 + m1_half + rail, cy + m1_half + above)
    # vertical sides, cuts kept clear of the corners
    clear = R["licon"] + R["licon_space"]
    for cx in (mid_x1, mid_x2):
        for cy in cut_centres(mid_y1 + clear, mid_y2 - clear, R["licon"], TAP_CUT_PITCH, 0.0):
            square(canvas, "licon", cx, cy, R["licon"])
        canvas.box("li", cx - li_half, mid_y1 - li_half, cx + li_half, mid_y2 + li_half)
        for cy in cut_centres(mid_y1 + clear, mid_y2 - clear, R["mcon"], TAP_CUT_PITCH, 0.0):
            square(canvas, "mcon", cx, cy, R["mcon"])
        outward = rail if cx == mid_x2 else 0.0
        canvas.box("met1", cx - m1_half, mid_y1 - m1_half - rail, cx + m1_half + outward, mid_y2 + m1_half + rail)

    if not bus:
        # a tall stub with a column of vias, because the whole supply current of the ring
        # leaves through it
        cy = (mid_y1 + mid_y2) / 2 if stub_y is None else stub_y
        bottom, top = cy - STUB_HEIGHT / 2, cy + STUB_HEIGHT / 2
        cx = mid_x2 + rail / 2
        half = R["via1"] / 2 + R["via1_enc"]
        canvas.box("met2", cx - half, bottom, cx + half, top)
        for vy in cut_centres(bottom, top, R["via1"], R["via1"] + R["via1_space"] + 0.03, R["via1_enc"]):
            via1_at(canvas, cx, vy)
        return Bus(net, bottom, top, cx - half, cx + half), (ox1, oy1, ox2, oy2)

    # met2 over the top side, tied down along its length
    bottom, top = mid_y2 - BUS_WIDTH / 2, mid_y2 + BUS_WIDTH / 2
    canvas.box("met2", mid_x1 - m1_half, bottom, mid_x2 + m1_half, top)
    for cx in cut_centres(mid_x1, mid_x2, R["via1"], 1.0, R["via1_enc"]):
        via1_at(canvas, cx, mid_y2)
    return Bus(net, bottom, top, mid_x1 - m1_half, mid_x2 + m1_half), (ox1, oy1, ox2, oy2)


def draw_tap_strip(canvas, kind, x1, x2, row):
    """A contacted tap strip under a row's diffusion, from ring side to ring side.

    It keeps every diffusion within a few um of a tap (LU.3) however long the
    row is.  The row's column straps cross it in met1 without touching it.
    """
    top = row.y - STRIP_GAP
    bottom = top - R["tap_width"]
    canvas.box("tap", x1, bottom, x2, top)
    enc = R["implant_enc"]
    canvas.box("psdm" if kind == "p" else "nsdm", x1, bottom - enc, x2, top + enc)
    cy = (bottom + top) / 2
    li_half = R["licon"] / 2 + R["li_enc"]
    for cx in cut_centres(x1, x2, R["licon"], TAP_CUT_PITCH, R["li_enc"] + 0.1):
        square(canvas, "licon", cx, cy, R["licon"])
    reach = R["tap_width"] / 2
    canvas.box("li", x1 - reach, cy - li_half, x2 + reach, cy + li_half)


STRIP_GAP = 0.40


# routing channel


TRACK_WIDTH = 0.40
TRACK_PITCH = 0.75


def route_channel(canvas, buses, x_start, order, ports=(), label_y=None):
    """Join every bus of a net with one vertical met3 track in a channel right of x_start.

    buses: every Bus of the cell.  order: nets in track order, left to right.
    Each bus is extended in met2 to its own track, from whichever side of the channel it lies
    on, and joined there by a via2.
    Port nets get a met3 label and pin on their track.  Returns the track x of
    each net and the channel's right edge.
    """
    tracks = {}
    for k, net in enumerate(order):
        tracks[net] = snap(x_start + TRACK_WIDTH / 2 + k * TRACK_PITCH)
    by_net = {}
    for bus in buses:
        if bus.net not in tracks:
            raise ValueError(f"net {bus.net} has no track")
        by_net.setdefault(bus.net, []).append(bus)

    enc = R["via2"] / 2 + R["via2_enc_met2"]
    for net, group in by_net.items():
        tx = tracks[net]
        placed, vias = [], []
        for bus in group:
            x1, x2 = extension(bus, tx, enc)
            canvas.box("met2", x1, bus.y_bottom, x2, bus.y_top)
            cy = (bus.y_bottom + bus.y_top) / 2
            # buses of one net that come closer on the track than the met2 space are joined
            # there, and share a via2 where two would be too close
            for bottom, top in placed:
                if max(bottom, bus.y_bottom) - min(top, bus.y_top) < R["met2_space"] + 0.01:
                    canvas.box("met2", tx - enc, min(bottom, bus.y_bottom), tx + enc, max(top, bus.y_top))
            placed.append((bus.y_bottom, bus.y_top))
            # a tall bus gets a column of via2 on the track
            rows = [cy] if bus.y_top - bus.y_bottom < 0.8 else \
                cut_centres(bus.y_bottom, bus.y_top, R["via2"], R["via2"] + R["via2_space"] + 0.03,
                            R["via2_enc_met2"])
            for vy in rows:
                if all(abs(vy - other) >= R["via2"] + R["via2_space"] for other in vias):
                    via2_at(canvas, tx, vy)
                    vias.append(vy)
        low = min(vias) - R["via2"] / 2 - R["via2_enc_met3"]
        high = max(vias) + R["via2"] / 2 + R["via2_enc_met3"]
        if high - low < 1.0:
            high = low + 1.0
        canvas.box("met3", tx - TRACK_WIDTH / 2, low, tx + TRACK_WIDTH / 2, high)
        if net in ports:
            mid = (low + high) / 2
            canvas.box("met3_pin", tx - TRACK_WIDTH / 2, low, tx + TRACK_WIDTH / 2, high)
            canvas.label("met3_label", net, tx, mid)
    for net in ports:
        if net not in by_net:
            raise ValueError(f"port {net} has no bus")
    right = x_start + len(order) * TRACK_PITCH
    return tracks, right


def extension(bus, track_x, enclosure):
    """x span of the met2 that takes a bus to its channel track, from the side the bus lies on."""
    if bus.x_right <= track_x:
        return bus.x_right - 0.01, track_x + enclosure
    if bus.x_left >= track_x:
        return track_x - enclosure, bus.x_left + 0.01
    raise ValueError(f"bus of {bus.net} straddles its track at x = {track_x}")
