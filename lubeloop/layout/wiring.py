"""Wires and via stacks between metal layers, with a check against the shapes already drawn."""

import klayout.db as kdb

from .primitives import square
from .tech import LAYERS, RULES, snap

R = RULES

METALS = ["met1", "met2", "met3", "met4", "met5"]
WIDTH = {"met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}

# cut between a metal and the one above: (cut layer, size, enclosure below, enclosure above,
# pitch of an array of cuts)
CUTS = {
    "met1": ("via1", 0.15, 0.085, 0.085, 0.32),
    "met2": ("via2", 0.20, 0.085, 0.085, 0.40),
    "met3": ("via3", 0.20, 0.09, 0.09, 0.40),
    "met4": ("via4", 0.80, 0.19, 0.31, 1.60),
}


def _dbu(value):
    return int(round(snap(value) * 1000))


def box_region(x1, y1, x2, y2):
    return kdb.Region(kdb.Box(_dbu(min(x1, x2)), _dbu(min(y1, y2)), _dbu(max(x1, x2)), _dbu(max(y1, y2))))


def pad_half(layer, below_cut=None, above_cut=None):
    """Half side of a square landing pad on a metal for the cuts below and above it."""
    half = WIDTH[layer] / 2
    if below_cut:
        _, size, _, enclosure, _ = CUTS[below_cut]
        half = max(half, size / 2 + enclosure)
    if above_cut:
        _, size, enclosure, _, _ = CUTS[above_cut]
        half = max(half, size / 2 + enclosure)
    return half


def stack(canvas, x, y, bottom, top, columns=1, rows=1):
    """Cuts and pads from metal `bottom` up to metal `top` at (x, y); an array of cuts where asked.

    The pads grow to the met3 and met4 area rules where a single cut would leave them short.
    Returns the pad box drawn on each metal.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"a stack goes up, not from {bottom} to {top}")
    pads = {}
    for k in range(low, high):
        layer, upper = METALS[k], METALS[k + 1]
        cut, size, enc_below, enc_above, pitch = CUTS[layer]
        span_x = (columns - 1) * pitch
        span_y = (rows - 1) * pitch
        for i in range(columns):
            for j in range(rows):
                square(canvas, cut, x - span_x / 2 + i * pitch, y - span_y / 2 + j * pitch, size)
        for metal, enclosure in ((layer, enc_below), (upper, enc_above)):
            half_x = span_x / 2 + size / 2 + enclosure
            half_y = span_y / 2 + size / 2 + enclosure
            half_x, half_y = max(half_x, WIDTH[metal] / 2), max(half_y, WIDTH[metal] / 2)
            # met3 and met4 want 0.24 um2 at least
            if metal in ("met3", "met4") and 4 * half_x * half_y < 0.24:
                half_y = max(half_y, 0.24 / (4 * half_x))
            box = (x - half_x, y - half_y, x + half_x, y + half_y)
            if metal in pads:
                old = pads[metal]
                box = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
            pads[metal] = box
    for metal, (x1, y1, x2, y2) in pads.items():
        canvas.box(metal, x1, y1, x2, y2)
    return pads


def wire(canvas, layer, points, width):
    """A Manhattan wire through the points, each segment a box of the given width."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{layer} wire segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def shapes(layout, cell, layer):
    number, datatype = LAYERS[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def free(region, layer, x1, y1, x2, y2):
    """True when a box on a metal keeps its spacing to every shape of the region."""
    space = SPACE[layer]
    probe = box_region(x1 - space + 0.005, y1 - space + 0.005, x2 + space - 0.005, y2 + space - 0.005)
    return (probe & region).is_empty()


# channel of vertical met3 tracks


TRACK_WIDTH = 0.40
TRACK_PITCH = 0.80


class Channel:
    """Vertical met3 tracks, one a net, joined by horizontal met2 or met4 attachments.

    An attachment is a horizontal box on met2 or met4 that reaches from some object to the
    track of its net; it lands with a via2 (met2) or a via3 (met4). Attachments of different
    nets on one metal must keep their spacing; join() raises where they would not.
    """

    def __init__(self, x_start, nets):
        self.x_start = x_start
        self.tracks = {net: snap(x_start + TRACK_WIDTH / 2 + k * TRACK_PITCH) for k, net in enumerate(nets)}
        self.spans = {}
        self.pieces = {"met2": [], "met4": []}
        self.cuts = {}
        self.right = snap(x_start + len(nets) * TRACK_PITCH)

    def copy(self):
        other = Channel.__new__(Channel)
        other.x_start, other.right = self.x_start, self.right
        other.tracks = dict(self.tracks)
        other.spans = dict(self.spans)
        other.pieces = {layer: list(pieces) for layer, pieces in self.pieces.items()}
        other.cuts = {key: list(values) for key, values in self.cuts.items()}
        return other

    def block(self, net, layer, box):
        """Register metal of a net that channel wires of other nets must keep clear of."""
        for other, piece in self.pieces[layer]:
            if other != net and _near(piece, box, SPACE[layer]):
                raise ValueError(f"{layer} of {net} at {box} runs into {other}")
        self.pieces[layer].append((net, box))

    def attach(self, canvas, net, layer, x_from, y, width, far=0.16):
        """A horizontal wire at height y from x_from to the net's track, with its cut there."""
        if net not in self.tracks:
            raise ValueError(f"net {net} has no track")
        tx = self.tracks[net]
        cut = {"met2": ("via2", R["via2"], 0.085), "met4": ("via3", R["via3"], 0.09)}[layer]
        name, size, enclosure = cut
        half = max(width / 2, size / 2 + enclosure)
        reach = size / 2 + enclosure
        # the far end covers a cut at x_from as well
        if x_from >= tx:
            x1, x2 = tx - reach, x_from + far
        else:
            x1, x2 = x_from - far, tx + reach
        box = (x1, y - half, x2, y + half)
        for other, piece in self.pieces[layer]:
            if other != net and _near(piece, box, SPACE[layer]):
                raise ValueError(f"{layer} of {net} at y = {y} runs into {other}")
        self.pieces[layer].append((net, box))
        canvas.box(layer, *box)
        # two attachments of one net close together share a cut
        cuts = self.cuts.setdefault((net, name), [])
        if all(abs(y - other) >= 2 * size for other in cuts):
            # a wide wire lands on a column of cuts
            count = max(1, int((2 * half - 2 * enclosure - size) / (2 * size) + 1e-9) + 1)
            for k in range(count):
                square_cut(canvas, name, tx, y + (k - (count - 1) / 2) * 2 * size, size)
            cuts.append(y)
        else:
            nearest = min(cuts, key=lambda other: abs(y - other))
            canvas.box(layer, tx - reach, min(y, nearest) - reach, tx + reach, max(y, nearest) + reach)
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y - half + reach), max(high, y + half - reach))
        return box

    def draw(self, canvas, ports=()):
        """The met3 tracks over the span of their attachments; port tracks get a pin and label."""
        for net, (low, high) in self.spans.items():
            tx = self.tracks[net]
            bottom, top = low - 0.3, high + 0.3
            if top - bottom < 1.0:
                top = bottom + 1.0
            canvas.box("met3", tx - TRACK_WIDTH / 2, bottom, tx + TRACK_WIDTH / 2, top)
            if net in ports:
                canvas.box("met3_pin", tx - TRACK_WIDTH / 2, bottom, tx + TRACK_WIDTH / 2, top)
                canvas.label("met3_label", net, tx, (bottom + top) / 2)
        missing = [net for net in ports if net not in self.spans]
        if missing:
            raise ValueError(f"ports with no attachment on the channel: {', '.join(missing)}")


def square_cut(canvas, name, cx, cy, size):
    square(canvas, name, cx, cy, size)


def _near(a, b, space):
    return not (a[2] + space <= b[0] or b[2] + space <= a[0] or a[3] + space <= b[1] or b[3] + space <= a[1])
