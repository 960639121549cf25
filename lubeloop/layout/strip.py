"""Finger strips for a floorplan that follows the signal.

A strip is one row of transistors, split into islands of diffusion that sit where the floorplan
puts them. Every source or drain column leaves the diffusion on the side the plan gives its net
and lands on that net's met1 track, so that two nets of a row never share a side unless the plan
says so. A column is a li strip, which keeps the coupling between neighbouring columns low; the
nets listed as strapped get a met1 strap down the column and straight onto the track instead,
where the li's resistance costs speed. Gates are contacted on one side and land on met1 bars of
their own. Rail columns and each island's two dummies (on diffusions of their own, gate, drain
and source on the rail) reach the tap ring in li, under the tracks and bars, so that no dummy
touches a signal net.
"""

from dataclasses import dataclass, field

from .primitives import Finger, cut_centres, square
from .tech import RULES, snap, snap_up

R = RULES

TRACK = 0.33              # met1 bar height, li landing square
TRACK_PITCH = 0.62
GATE_OFFSET = R["gate_contact_gap"] + R["licon"] / 2     # nearest a gate contact may come
SD_OFFSET = 0.55          # diffusion edge to the first source/drain track
EXIT_WIDTH = 0.17         # li of a column outside the diffusion
RING_CLEAR = 0.5          # last track centre to the ring's inner edge, beyond the bar
# a column that leaves past the gate contacts must keep li spacing to the contact squares
GATE_SIDE_CENTRES = TRACK / 2 + R["li_space"] + EXIT_WIDTH / 2


@dataclass
class Island:
    fingers: list
    centre: float             # x of the island's middle, dummies not counted


@dataclass
class Strip:
    name: str
    kind: str                 # "n" or "p"
    length: float
    width: float
    islands: list
    gate_side: str            # "top" or "bottom"
    gate_nets: list           # gate tracks, from the diffusion outward
    exits: dict               # source/drain net -> "top" or "bottom"
    rail: str                 # net of the well's rail, which the ring on rail_side carries
    rail_side: str
    gates_first: bool = True      # gate bars next to the diffusion, source/drain tracks beyond
    strapped: tuple = ()          # source/drain nets strapped in met1
    gate_side_tracks: int = 0     # source/drain tracks on the gate side, when they come first
    y: float = 0.0            # diffusion bottom
    columns: list = field(default_factory=list)   # (x, sd, net, island or None for a dummy)
    gates: list = field(default_factory=list)     # (x, net, dummy)
    diffusions: list = field(default_factory=list)

    @property
    def top(self):
        return self.y + self.width


def passes_gates(strip, net):
    """True when the column of net leaves the diffusion past the gate contacts."""
    if net == strip.rail:
        return strip.rail_side == strip.gate_side
    return strip.exits[net] == strip.gate_side and strip.gates_first


def column_sd(strip, net):
    """Length of a contacted column: wider where its li must pass the gate contacts."""
    sd = R["sd_length"]
    if passes_gates(strip, net):
        sd = max(sd, snap_up(2 * GATE_SIDE_CENTRES - strip.length))
    return sd


def island_width(strip, fingers):
    width = column_sd(strip, fingers[0].left)
    for finger in fingers:
        width += strip.length + column_sd(strip, finger.right)
    return width


def dummy_width(strip):
    sd = column_sd(strip, strip.rail)
    return R["diff_space"] + 2 * sd + strip.length


def plan(strip):
    """Columns, gates and diffusion boxes of a strip, from its islands' centres."""
    strip.columns, strip.gates, strip.diffusions = [], [], []
    length = strip.length
    rail_sd = column_sd(strip, strip.rail)
    for index, island in enumerate(strip.islands):
        fingers = island.fingers
        for left, right in zip(fingers, fingers[1:]):
            if left.right != right.left:
                raise ValueError(f"{strip.name}: fingers {left.device} and {right.device} "
                                 f"meet on {left.right} and {right.left}")
        width = island_width(strip, fingers)
        x = snap(island.centre - width / 2)
        start = x

        # dummy on the left, on a diffusion of its own
        dummy_left = snap(x - R["diff_space"] - 2 * rail_sd - length)
        _dummy(strip, dummy_left, rail_sd)

        sd = column_sd(strip, fingers[0].left)
        strip.columns.append((snap(x + sd / 2), sd, fingers[0].left, index))
        x += sd
        for finger in fingers:
            strip.gates.append((snap(x + length / 2), finger.gate, False))
            x += length
            sd = column_sd(strip, finger.right)
            strip.columns.append((snap(x + sd / 2), sd, finger.right, index))
            x += sd
        strip.diffusions.append((start, snap(x)))
        _dummy(strip, snap(x + R["diff_space"]), rail_sd)
    return strip


def _dummy(strip, x, sd):
    rail = strip.rail
    strip.columns.append((snap(x + sd / 2), sd, rail, None))
    strip.gates.append((snap(x + sd + strip.length / 2), rail, True))
    strip.columns.append((snap(x + 1.5 * sd + strip.length), sd, rail, None))
    strip.diffusions.append((x, snap(x + 2 * sd + strip.length)))


def extent(strip):
    left = min(a for a, _ in strip.diffusions)
    right = max(b for _, b in strip.diffusions)
    return left, right


def gate_offset(strip, k):
    """Distance from the diffusion edge to gate track k."""
    if strip.gates_first:
        return GATE_OFFSET + k * TRACK_PITCH
    return max(GATE_OFFSET, SD_OFFSET + strip.gate_side_tracks * TRACK_PITCH) + k * TRACK_PITCH


def gate_track_y(strip, k):
    offset = gate_offset(strip, k)
    return snap(strip.top + offset) if strip.gate_side == "top" else snap(strip.y - offset)


def track_offset(strip, side, j):
    """Distance from the diffusion edge to source/drain track j of a side."""
    if side == strip.gate_side and strip.gates_first:
        return GATE_OFFSET + (len(strip.gate_nets) + j) * TRACK_PITCH
    return SD_OFFSET + j * TRACK_PITCH


def side_depth(strip, side, sd_tracks):
    """Distance from the diffusion edge to the last track of a side, or None if it has none."""
    depths = [track_offset(strip, side, sd_tracks - 1)] if sd_tracks else []
    if side == strip.gate_side and strip.gate_nets:
        depths.append(gate_offset(strip, len(strip.gate_nets) - 1))
    return max(depths) if depths else None


def draw(canvas, strip, track_y, ring_y, landed=None):
    """Draw a planned strip. track_y: y of each source/drain net's track; ring_y: y of the li
    centre line of the ring on the rail side; landed: {net: [x, ...]} of the landings that the
    other strip of the region has made on shared tracks. Returns {net: [(x_left, x_right), ...]}
    of the met1 pieces drawn for the source/drain tracks and {net: (x_left, x_right)} of the
    gate bars."""
    landed = {} if landed is None else landed
    y0, y1 = strip.y, strip.top
    length = strip.length

    # diffusion, implant and threshold marker
    for left, right in strip.diffusions:
        canvas.box("diff", left, y0, right, y1)
    left, right = extent(strip)
    enc = R["implant_enc"]
    canvas.box("nsdm" if strip.kind == "n" else "psdm", left - enc, y0 - enc, right + enc, y1 + enc)
    enc = R["lvtn_enc"]
    canvas.box("lvtn", left - enc, y0 - enc, right + enc, y1 + enc)

    # contacted columns over the diffusion
    licon_rows = cut_centres(y0, y1, R["licon"], R["licon_pitch"], R["licon_diff_enc"])
    li_bottom = licon_rows[0] - R["licon"] / 2 - R["li_enc"]
    li_top = licon_rows[-1] + R["licon"] / 2 + R["li_enc"]
    mcon_rows = cut_centres(li_bottom, li_top, R["mcon"], R["mcon_pitch"], 0.0)
    half = R["licon"] / 2 + R["li_enc"]
    strap = R["mcon"] / 2 + R["met1_mcon_enc"]
    landings = {}
    for x, sd, net, island in strip.columns:
        for cy in licon_rows:
            square(canvas, "licon", x, cy, R["licon"])
        canvas.box("li", x - half, li_bottom, x + half, li_top)
        if net == strip.rail:
            # rail columns and dummies reach the ring in li, under every track
            edge = li_top if strip.rail_side == "top" else li_bottom
            canvas.box("li", x - EXIT_WIDTH / 2, edge, x + EXIT_WIDTH / 2, ring_y)
            continue
        target = track_y[net]
        landings.setdefault(net, []).append(x)
        if net in strip.strapped:
            # strapped in met1 from its mcons straight onto its track, so no gate bar may lie between
            if passes_gates(strip, net):
                raise ValueError(f"{strip.name}: a strap of {net} would cross the gate bars")
            for cy in mcon_rows:
                square(canvas, "mcon", x, cy, R["mcon"])
            low = min(mcon_rows[0] - strap, target - TRACK / 2)
            high = max(mcon_rows[-1] + strap, target + TRACK / 2)
            canvas.box("met1", x - strap, low, x + strap, high)
            continue
        side = strip.exits[net]
        edge = li_top if side == "top" else li_bottom
        canvas.box("li", x - EXIT_WIDTH / 2, edge, x + EXIT_WIDTH / 2, target)
        _land(canvas, landed.setdefault(net, []), x, target)

    # gates, contacted on the gate side at their net's track
    tracks = {net: gate_track_y(strip, k) for k, net in enumerate(strip.gate_nets)}
    endcap = R["poly_endcap"]
    contact_half = R["licon"] / 2 + R["licon_poly_enc"]
    bars = {}
    for x, net, dummy in strip.gates:
        cy = tracks[strip.gate_nets[0]] if dummy else tracks[net]
        if strip.gate_side == "top":
            canvas.box("poly", x - length / 2, y0 - endcap, x + length / 2, cy + contact_half)
        else:
            canvas.box("poly", x - length / 2, cy - contact_half, x + length / 2, y1 + endcap)
        square(canvas, "licon", x, cy, R["licon"])
        square(canvas, "li", x, cy, TRACK)
        if dummy:
            continue
        square(canvas, "mcon", x, cy, R["mcon"])
        low, high = bars.get(net, (x, x))
        bars[net] = (min(low, x), max(high, x))

    # each dummy gate joins its outer column in li, which runs on to the ring
    _tie_dummies(canvas, strip, tracks[strip.gate_nets[0]], li_bottom, li_top)

    # one npc box over every gate contact
    xs = [x for x, _, _ in strip.gates]
    ys = list(tracks.values())
    enc = R["licon"] / 2 + R["npc_enc"]
    canvas.box("npc", min(xs) - enc, min(ys) - enc, max(xs) + enc, max(ys) + enc)

    # met1 bars
    half_bar = TRACK / 2
    gate_bars = {}
    for net, (low, high) in bars.items():
        cy = tracks[net]
        canvas.box("met1", low - half_bar, cy - half_bar, high + half_bar, cy + half_bar)
        gate_bars[net] = (low - half_bar, high + half_bar)
    pieces = {}
    for net, xs in landings.items():
        pieces[net] = []
        for group in _groups(strip, net):
            low, high = min(group), max(group)
            cy = track_y[net]
            canvas.box("met1", low - half_bar, cy - half_bar, high + half_bar, cy + half_bar)
            pieces[net].append((low - half_bar, high + half_bar))
    return pieces, gate_bars


def _land(canvas, taken, x, y):
    """A li square and mcon where a column meets its track. Where the other strip of the region
    has landed close by on the same track, the two squares are joined and share one mcon."""
    square(canvas, "li", x, y, TRACK)
    for other in taken:
        if abs(other - x) < TRACK + R["li_space"]:
            canvas.box("li", min(x, other) - TRACK / 2, y - TRACK / 2, max(x, other) + TRACK / 2, y + TRACK / 2)
    if all(abs(other - x) >= R["mcon"] + R["mcon_space"] for other in taken):
        square(canvas, "mcon", x, y, R["mcon"])
    taken.append(x)


def _groups(strip, net):
    """Landing x of a net's columns, one group for each island it appears in."""
    groups = {}
    for x, _, column_net, island in strip.columns:
        if column_net == net and island is not None:
            groups.setdefault(island, []).append(x)
    return [groups[k] for k in sorted(groups)]


def _tie_dummies(canvas, strip, gate_y, li_bottom, li_top):
    by_gate = {}
    for x, net, dummy in strip.gates:
        if dummy:
            by_gate[x] = x
    for gx in by_gate:
        neighbours = [x for x, _, net, island in strip.columns
                      if island is None and abs(x - gx) < strip.length / 2 + R["sd_length"] * 2]
        if len(neighbours) != 2:
            raise ValueError(f"{strip.name}: dummy gate at {gx} has {len(neighbours)} columns")
        # the column away from the island, which nothing of the island's li comes near
        outer = _outer(strip, gx, neighbours)
        if strip.gate_side == "top":
            canvas.box("li", outer - EXIT_WIDTH / 2, li_top, outer + EXIT_WIDTH / 2, gate_y + TRACK / 2)
        else:
            canvas.box("li", outer - EXIT_WIDTH / 2, gate_y - TRACK / 2, outer + EXIT_WIDTH / 2, li_bottom)
        canvas.box("li", min(outer, gx) - EXIT_WIDTH / 2, gate_y - TRACK / 2,
                   max(outer, gx) + EXIT_WIDTH / 2, gate_y + TRACK / 2)


def _outer(strip, gx, neighbours):
    """The dummy column farther from the nearest active column."""
    active = [x for x, _, _, island in strip.columns if island is not None]
    nearest = min(active, key=lambda x: abs(x - gx))
    return max(neighbours, key=lambda x: abs(x - nearest))


def alternating(device, count, first):
    """count fingers of one device, alternating its source and drain from the net first."""
    other = device.drain if first == device.source else device.source
    fingers, left = [], first
    for _ in range(count):
        right = other if left == first else first
        fingers.append(Finger(device.gate, left, right, device.name))
        left = right
    return fingers


def interleaved(devices, pattern, first, second):
    """Fingers whose devices follow pattern (indices into devices), sharing columns that
    alternate between the nets first and second."""
    fingers, left = [], first
    for index in pattern:
        right = second if left == first else first
        fingers.append(Finger(devices[index].gate, left, right, devices[index].name))
        left = right
    return fingers
