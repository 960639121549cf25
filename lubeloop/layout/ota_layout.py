"""Layout of the folded-cascode OTA from the sizing file (python3 -m lubeloop.layout.ota_layout).

The cell is three regions stacked in the order of the signal: the input pair with its tail at
the top, the folding sources and cascodes in the middle, the return cascodes with the sinks at
the bottom. Every matched pair of devices is split A | B | A along x (side A in two islands
around side B), so the same columns line up in all three regions and each folding node and
output is a short local wire between neighbouring rows. The bias network sits right of a
channel that carries only bias and supply nets.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from .. import ota
from ..sizing_file import read_sizing
from . import strip as strips
from .primitives import (Bus, Canvas, Finger, Row, draw_row, draw_tap_ring, draw_tap_strip, extension,
                         route_channel, row_height, via1_at, via2_at, via3_at)
from .primitives import STRIP_GAP, TRACK_PITCH as CHANNEL_PITCH
from .strip import Island, Strip, TRACK
from .tech import RULES, snap

R = RULES
ROW_GAP = 0.6
RING_MARGIN = 0.6
REGION_GAP = 2.6
RAIL = 0.7            # extra met1 on the rings' long sides, outward
ISLAND_GAP = 0.4          # between the dummies of neighbouring islands
STRAP = 0.32              # met2 straps
CHANNEL_GAP = 1.0
BIAS_GAP = 1.5

# roles split A | B | A, and the side each device of a role belongs to: side A is the half
# circuit of fold_n (m_pair_p drives it), side B that of fold_p
SIDE_A = {"pair": "m_pair_p", "src": "m_src_n", "fcas": "m_fcas_n", "rcas": "m_rcas_n",
          "sink": "m_sink_n", "cmfb": "m_cmfb_n"}
SIDE_B = {"pair": "m_pair_n", "src": "m_src_p", "fcas": "m_fcas_p", "rcas": "m_rcas_p",
          "sink": "m_sink_p", "cmfb": "m_cmfb_p"}


def load_sizes(path):
    polarity, sizes = read_sizing(path)
    return polarity, {role: (e["kind"], e["l"], e["wf"], e["nf"]) for role, e in sizes.items()}


def device_fingers(device, nf):
    """Fingers of one device, alternating so that neighbours share a column."""
    return strips.alternating(device, nf, device.source)


def centroid_order(devices, units):
    """Unit order for a 1-D common centroid: A B B A, or A B C D D C B A, repeated."""
    forward = list(devices)
    order = []
    for k in range(units):
        order.extend(forward if k % 2 == 0 else forward[::-1])
    return order


def with_dummies(fingers, rail):
    """A row padded with a dummy at each end whose gate, drain and source sit on the rail.

    Where the end column is not the rail, the row's drawing breaks the diffusion before the
    dummy, so the dummy sits on a diffusion of its own."""
    return [Finger(rail, rail, rail, "dummy")] + fingers + [Finger(rail, rail, rail, "dummy")]


def mirrored(fingers):
    return [Finger(f.gate, f.right, f.left, f.device) for f in reversed(fingers)]


def rail_of(kind):
    return "vss" if kind.startswith("nfet") else "vdd"


# the signal path


def _check_kinds(polarity, sizes):
    devices = {d.name: d for d in ota.devices(polarity)}
    missing = sorted({d.role for d in devices.values()} - set(sizes))
    if missing:
        raise ValueError(f"sizing has no entry for {', '.join(missing)}")
    for d in devices.values():
        if sizes[d.role][0] != d.kind:
            raise ValueError(f"role {d.role} is {d.kind} for a {polarity} pair, "
                             f"but the sizing gives {sizes[d.role][0]}")
    return devices


def split(sizes, role):
    nf = sizes[role][3]
    if nf % 2:
        raise ValueError(f"{role}: nf must be even for a matched row, not {nf}")
    return nf // 2


def signal_strips(polarity, sizes):
    """The six strips of the signal path, each with its islands planned about x = 0.

    Island centres of side A are set later, once every strip's width is known."""
    devices = _check_kinds(polarity, sizes)
    a = {role: devices[name] for role, name in SIDE_A.items()}
    b = {role: devices[name] for role, name in SIDE_B.items()}
    tail_dev = devices["m_tail"]

    def new(name, role, islands, gate_side, gate_nets, exits, rail_side):
        kind, length, width, _ = sizes[role]
        return Strip(name, "n" if kind.startswith("nfet") else "p", length, width, islands,
                     gate_side, gate_nets, exits, rail_of(kind), rail_side)

    def split_aba(role, first_a, first_b):
        half = split(sizes, role)
        left = strips.alternating(a[role], half, first_a)
        middle = strips.alternating(b[role], 2 * half, first_b)
        return [Island(left, 0.0), Island(middle, 0.0), Island(mirrored(left), 0.0)]

    fold_a, fold_b = a["src"].drain, b["src"].drain
    out_a, out_b = a["fcas"].drain, b["fcas"].drain
    ret_a, ret_b = a["rcas"].source, b["rcas"].source
    tail = a["pair"].source

    # pair region: the tail at the top ring, the pair at the bottom one. The tail node is
    # strapped in met1, because the li of the pair's source columns degenerates the pair; in
    # the simulated step of the extraction the tail's li alone cost more than the rest of the
    # cell's wire resistance together. The pair is therefore contacted at its bottom, beyond its
    # folding-node track, and its tail columns go straight up onto the tail track.
    tail_strip = new("tail", "tail", [Island(strips.alternating(tail_dev, sizes["tail"][3],
                                                                tail_dev.source), 0.0)],
                     "top", [tail_dev.gate], {tail: "bottom"}, "top")
    tail_strip.strapped = (tail,)
    pair = new("pair", "pair", split_aba("pair", tail, tail), "bottom", [a["pair"].gate, b["pair"].gate],
               {tail: "top", fold_a: "bottom", fold_b: "bottom"}, "bottom")
    pair.gates_first = False
    pair.strapped = (tail,)

    # folding region: sources at the top ring, cascodes below, outputs leaving downward
    src = new("src", "src", split_aba("src", a["src"].source, b["src"].source), "top", [a["src"].gate],
              {fold_a: "bottom", fold_b: "bottom"}, "top")
    fcas = new("fcas", "fcas", split_aba("fcas", fold_a, fold_b), "top", [a["fcas"].gate],
               {fold_a: "top", fold_b: "top", out_a: "bottom", out_b: "bottom"}, "bottom")

    # return region: cascodes at the top ring, sinks and cmfb halves at the bottom one
    rcas = new("rcas", "rcas", split_aba("rcas", out_a, out_b), "bottom", [a["rcas"].gate],
               {out_a: "top", out_b: "top", ret_a: "bottom", ret_b: "bottom"}, "top")
    if sizes["sink"][1:] != sizes["cmfb"][1:]:
        raise ValueError("sink and cmfb must share L, finger width and finger count")
    half = split(sizes, "sink")
    pattern = [k % 2 for k in range(2 * half)]
    rail = a["sink"].source
    left = strips.interleaved([a["sink"], a["cmfb"]], pattern, rail, ret_a)
    middle = strips.interleaved([b["sink"], b["cmfb"]], pattern + pattern[::-1], rail, ret_b)
    sink = new("sink", "sink", [Island(left, 0.0), Island(middle, 0.0), Island(mirrored(left), 0.0)],
               "top", [a["sink"].gate, a["cmfb"].gate], {ret_a: "top", ret_b: "top"}, "bottom")

    nets = {"fold": (fold_a, fold_b), "out": (out_a, out_b), "ret": (ret_a, ret_b), "tail": tail}
    return [tail_strip, pair, src, fcas, rcas, sink], nets


def place_islands(strip_list, centre_a):
    for s in strip_list:
        if len(s.islands) == 3:
            s.islands[0].centre = -centre_a
            s.islands[2].centre = centre_a
        strips.plan(s)


def spread(strip_list):
    """Centre of the A islands that keeps every A island of these strips clear of every B island."""
    half_b = max(strips.island_width(s, s.islands[1].fingers) / 2 + strips.dummy_width(s)
                 for s in strip_list)
    half_a = max(strips.island_width(s, s.islands[0].fingers) / 2 + strips.dummy_width(s)
                 for s in strip_list)
    return snap(half_b + ISLAND_GAP + half_a)


def region(canvas, bottom, top, middle, below, above, y_start, nwell):
    """Two strips in one tap ring: bottom at the ring's bottom side, top at its top side.

    middle, below and above are the source/drain tracks between the strips, between the bottom
    strip and the ring, and between the top strip and the ring; each track is a tuple of nets
    whose pieces lie end to end on it. Returns {net: y} of the tracks, the pieces and bars
    drawn, the ring's stub to the channel and its outer box."""
    bottom.gate_side_tracks = len(below) if bottom.gate_side == "bottom" else len(middle)
    top.gate_side_tracks = len(above) if top.gate_side == "top" else len(middle)

    def need(s, side, count):
        depth = strips.side_depth(s, side, count)
        return 0.6 if depth is None else depth + TRACK / 2 + strips.RING_CLEAR

    width = R["tap_width"]
    ring_bottom = y_start + width
    bottom.y = snap(ring_bottom + need(bottom, "bottom", len(below)))
    tracks = {}
    for k, group in enumerate(below):
        for net in group:
            tracks[net] = snap(bottom.y - strips.track_offset(bottom, "bottom", k))
    for k, group in enumerate(middle):
        for net in group:
            tracks[net] = snap(bottom.top + strips.track_offset(bottom, "top", k))
    last = bottom.top + strips.track_offset(bottom, "top", len(middle) - 1)
    top.y = snap(last + strips.track_offset(top, "bottom", 0))
    for k, group in enumerate(above):
        for net in group:
            tracks[net] = snap(top.top + strips.track_offset(top, "top", k))
    ring_top = snap(top.top + need(top, "top", len(above)))

    lefts, rights = zip(*(strips.extent(s) for s in (bottom, top)))
    box = (min(lefts) - RING_MARGIN, ring_bottom, max(rights) + RING_MARGIN, ring_top)
    kind = "p" if bottom.kind == "n" else "n"
    # the ring's stub to the channel at the middle of a strip, where no gate bar runs
    stub, outer = draw_tap_ring(canvas, kind, *box, bottom.rail, bus=False,
                                stub_y=snap(bottom.y + bottom.width / 2), rail=RAIL)
    if nwell:
        enc = R["nwell_enc_ntap"]
        canvas.box("nwell", outer[0] - enc, outer[1] - enc, outer[2] + enc, outer[3] + enc)

    pieces, bars, landed = {}, {}, {}
    for s, ring_y in ((bottom, ring_bottom - width / 2), (top, ring_top + width / 2)):
        drawn, gate_bars = strips.draw(canvas, s, tracks, ring_y, landed)
        for net, spans in drawn.items():
            pieces.setdefault(net, []).extend(spans)
        for net, span in gate_bars.items():
            bars.setdefault(net, []).append((span, strips.gate_track_y(s, s.gate_nets.index(net))))
    return tracks, pieces, bars, stub, outer


def merged_pieces(pieces):
    """Pieces of one net on one track that the two strips drew over each other, joined."""
    out = {}
    for net, spans in pieces.items():
        spans = sorted(spans)
        joined = [list(spans[0])]
        for left, right in spans[1:]:
            if left <= joined[-1][1] + 2.0:
                joined[-1][1] = max(joined[-1][1], right)
            else:
                joined.append([left, right])
        out[net] = [tuple(j) for j in joined]
    return out


def strap(canvas, x, y1, y2):
    """A vertical met2 strap with a via1 at each end onto the met1 tracks at y1 and y2."""
    half = STRAP / 2
    enc = R["via1"] / 2 + R["via1_enc"]
    canvas.box("met2", x - half, min(y1, y2) - enc, x + half, max(y1, y2) + enc)
    via1_at(canvas, x, y1)
    via1_at(canvas, x, y2)


def join(canvas, xs, y):
    """A horizontal met4 wire at y, through via2 and via3 stacked on a met3 pad, onto met2
    straps at each x. Met4 keeps the long joins of side A far from the rails below."""
    enc = R["via3"] / 2 + R["via3_enc"]
    canvas.box("met4", min(xs) - enc, y - enc, max(xs) + enc, y + enc)
    for x in xs:
        # the pad is long in y to meet the met3 area rule
        canvas.box("met3", x - enc, y - 0.32, x + enc, y + 0.32)
        via2_at(canvas, x, y)
        via3_at(canvas, x, y)


def met2_to(canvas, x, y_from, y_to):
    half = STRAP / 2
    enc = R["via2"] / 2 + R["via2_enc_met2"]
    canvas.box("met2", x - half, min(y_from, y_to) - enc, x + half, max(y_from, y_to) + enc)


def common_x(spans_a, spans_b, near):
    """An x on both pieces, as near as can be to near."""
    best = None
    for a1, a2 in spans_a:
        for b1, b2 in spans_b:
            low, high = max(a1, b1) + 0.3, min(a2, b2) - 0.3
            if low <= high:
                x = min(max(near, low), high)
                if best is None or abs(x - near) < abs(best - near):
                    best = x
    if best is None:
        raise ValueError("two pieces share no x for a strap")
    return snap(best)


def label(canvas, layer, net, x, y):
    canvas.box(layer + "_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    canvas.label(layer + "_label", net, x, y)


def draw_signal_path(canvas, polarity, sizes):
    (tail_strip, pair, src, fcas, rcas, sink), nets = signal_strips(polarity, sizes)
    fold_a, fold_b = nets["fold"]
    out_a, out_b = nets["out"]
    ret_a, ret_b = nets["ret"]
    tail = nets["tail"]

    wide = [src, fcas, rcas, sink]
    place_islands(wide, spread(wide))
    place_islands([pair], spread([pair]))
    strips.plan(tail_strip)

    # return region at the bottom, folding region above it, pair region on top
    fold_kind_n = src.kind == "n"
    ret = region(canvas, sink, rcas, [(ret_a, ret_b)], [], [(out_a, out_b)], 0.0, nwell=rcas.kind == "p")
    y = ret[4][3] + REGION_GAP
    fold = region(canvas, fcas, src, [(fold_a, fold_b)], [(out_a, out_b)], [], y, nwell=not fold_kind_n)
    y = fold[4][3] + REGION_GAP
    top = region(canvas, pair, tail_strip, [(tail,)], [(fold_a, fold_b)], [], y, nwell=pair.kind == "p")

    ret_tracks, ret_pieces, ret_bars, ret_stub, ret_box = ret
    fold_tracks, fold_pieces, fold_bars, fold_stub, fold_box = fold
    top_tracks, top_pieces, top_bars, top_stub, top_box = top
    ret_pieces, fold_pieces, top_pieces = (merged_pieces(p) for p in (ret_pieces, fold_pieces, top_pieces))

    # folding nodes: side B straight down from the pair to its piece between sources and
    # cascodes; side A from each pair island down to a met4 join in the gap above the folding
    # region, and from there down again at the A islands of the folding region
    gap_fold = snap((fold_box[3] + top_box[1]) / 2)
    x = common_x(top_pieces[fold_b], fold_pieces[fold_b], 0.0)
    strap(canvas, x, top_tracks[fold_b], fold_tracks[fold_b])
    a_pair = [snap((l + r) / 2) for l, r in top_pieces[fold_a]]
    a_fold = [snap((l + r) / 2) for l, r in fold_pieces[fold_a]]
    for xa in a_pair:
        met2_to(canvas, xa, top_tracks[fold_a], gap_fold)
        via1_at(canvas, xa, top_tracks[fold_a])
    for xa in a_fold:
        met2_to(canvas, xa, fold_tracks[fold_a], gap_fold)
        via1_at(canvas, xa, fold_tracks[fold_a])
    join(canvas, a_pair + a_fold, gap_fold)

    # outputs: each island's cascode drains straight down to its return cascode, side A
    # joined by met4 in the gap between the two regions
    gap_out = snap((ret_box[3] + fold_box[1]) / 2)
    xs = []
    for upper in fold_pieces[out_a]:
        centre = (upper[0] + upper[1]) / 2
        xa = common_x([upper], ret_pieces[out_a], centre)
        strap(canvas, xa, fold_tracks[out_a], ret_tracks[out_a])
        xs.append(xa)
    join(canvas, xs, gap_out)
    x = common_x(fold_pieces[out_b], ret_pieces[out_b], 0.0)
    strap(canvas, x, fold_tracks[out_b], ret_tracks[out_b])

    # side A's return node: met2 over the middle of the sink row
    y_ret = snap(sink.y + sink.width / 2)
    xs = [snap((l + r) / 2) for l, r in ret_pieces[ret_a]]
    for xa in xs:
        met2_to(canvas, xa, ret_tracks[ret_a], y_ret)
        via1_at(canvas, xa, ret_tracks[ret_a])
    half = STRAP / 2
    canvas.box("met2", min(xs) - half, y_ret - half, max(xs) + half, y_ret + half)

    # port labels on the signal wires
    for net, tracks_, pieces_ in ((out_a, fold_tracks, fold_pieces), (out_b, fold_tracks, fold_pieces)):
        left, right = pieces_[net][0]
        label(canvas, "met1", net, (left + right) / 2, tracks_[net])
    gate_labels = {}
    for bars in (top_bars, fold_bars, ret_bars):
        for net, entries in bars.items():
            gate_labels.setdefault(net, []).extend(entries)
    for net in ("inp", "inn", "cmc"):
        (left, right), y_bar = gate_labels[net][0]
        label(canvas, "met1", net, (left + right) / 2, y_bar)

    # buses for the channel: gate bars of bias nets, from their right ends, and the rings
    buses = [ret_stub, fold_stub, top_stub]
    enc = R["via1"] / 2 + R["via1_enc"]
    for net, entries in gate_labels.items():
        if net in ("inp", "inn", "cmc"):
            continue
        for (left, right), y_bar in entries:
            xv = snap(right - enc)
            via1_at(canvas, xv, y_bar)
            canvas.box("met2", xv - enc, y_bar - STRAP / 2, xv + enc, y_bar + STRAP / 2)
            buses.append(Bus(net, y_bar - STRAP / 2, y_bar + STRAP / 2, xv - enc, xv + enc))
    right_edge = max(ret_box[2], fold_box[2], top_box[2])
    top_edge = top_box[3]
    return buses, right_edge, top_edge


# bias network


def bias_rows(polarity, sizes):
    rows = {}
    for device in ota.devices(polarity):
        if device.role.startswith("b_"):
            rows.setdefault(sizes[device.role][:3], []).append(device)
    out = []
    for (kind, length, width), group in sorted(rows.items()):
        fingers = []
        for device in group:
            fingers.extend(device_fingers(device, sizes[device.role][3]))
        out.append((kind, length, width, with_dummies(fingers, rail_of(kind))))
    return out


def stack(canvas, rows, x, y_start):
    placed = []
    y = y_start
    for kind, length, width, fingers in rows:
        row = Row("n" if kind.startswith("nfet") else "p", length, width, fingers)
        below, above = row_height(row)
        row.x = x
        row.y = snap(y + below)
        draw_row(canvas, row)
        placed.append(row)
        y = row.y + width + above + ROW_GAP
    return placed


def bbox_of(rows):
    return (
        min(r.bbox[0] for r in rows) - RING_MARGIN,
        min(r.bbox[1] for r in rows) - RING_MARGIN,
        max(r.bbox[2] for r in rows) + RING_MARGIN,
        max(r.bbox[3] for r in rows) + RING_MARGIN,
    )


def needs_strip(row, ring_box):
    """A row right above the ring's own bottom side needs no strip of its own."""
    return row.y - STRIP_GAP - R["tap_width"] - R["diff_space"] > ring_box[1]


def draw_bias(canvas, polarity, sizes, x, y_start):
    rows = bias_rows(polarity, sizes)
    n_rows = [r for r in rows if r[0].startswith("nfet")]
    p_rows = [r for r in rows if r[0].startswith("pfet")]
    placed_n = stack(canvas, n_rows, x, y_start)
    box = bbox_of(placed_n)
    ring_n, outer_n = draw_tap_ring(canvas, "p", *box, "vss")
    for row in placed_n:
        if needs_strip(row, box):
            draw_tap_strip(canvas, "p", box[0], box[2], row)
    well_bottom = outer_n[3] + REGION_GAP
    placed_p = stack(canvas, p_rows, x, well_bottom + 1.5)
    box = bbox_of(placed_p)
    ring_p, outer_p = draw_tap_ring(canvas, "n", *box, "vdd")
    for row in placed_p:
        if needs_strip(row, box):
            draw_tap_strip(canvas, "n", box[0], box[2], row)
    enc = R["nwell_enc_ntap"]
    canvas.box("nwell", outer_p[0] - enc, min(outer_p[1] - enc, well_bottom),
               outer_p[2] + enc, outer_p[3] + enc)
    buses = [b for row in placed_n + placed_p for b in row.buses] + [ring_n, ring_p]
    return buses, (outer_n[0], outer_n[1], max(outer_n[2], outer_p[2]), outer_p[3])


# channel


def collisions(buses, tracks, enclosure):
    """Pairs of met2 extensions of different nets that would touch."""
    spans = []
    for bus in buses:
        x1, x2 = extension(bus, tracks[bus.net], enclosure)
        spans.append((bus.net, x1, x2, bus.y_bottom, bus.y_top))
    space = R["met2_space"]
    hits = []
    for i, (n1, a1, a2, b1, b2) in enumerate(spans):
        for n2, c1, c2, d1, d2 in spans[i + 1:]:
            if n1 != n2 and a1 < c2 + space and c1 < a2 + space and b1 < d2 + space and d1 < b2 + space:
                hits.append((n1, n2))
    return hits


def build(sizing_path, polarity=None):
    file_polarity, sizes = load_sizes(sizing_path)
    polarity = polarity or file_polarity

    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "ota")

    signal_buses, right_edge, top_edge = draw_signal_path(canvas, polarity, sizes)

    # the channel right of the signal path; the bias block right of the channel, moved up
    # until no two met2 extensions of different nets meet
    rows = bias_rows(polarity, sizes)
    bias_nets = {f.gate for *_, fingers in rows for f in fingers} | \
                {n for *_, fingers in rows for f in fingers for n in (f.left, f.right)}
    order = ["vss", "vdd"] + sorted({b.net for b in signal_buses} - {"vss", "vdd"}) + \
        sorted(bias_nets - {b.net for b in signal_buses} - {"vss", "vdd"})
    x_channel = snap(right_edge + CHANNEL_GAP)
    tracks = {net: snap(x_channel + 0.2 + k * CHANNEL_PITCH) for k, net in enumerate(order)}
    x_bias = snap(x_channel + len(order) * CHANNEL_PITCH + BIAS_GAP)
    enclosure = R["via2"] / 2 + R["via2_enc_met2"]

    chosen = None
    for step in range(200):
        trial = kdb.Layout()
        trial.dbu = 0.001
        probe = Canvas(trial, "probe")
        bias_buses, _ = draw_bias(probe, polarity, sizes, x_bias, snap(step * 0.25))
        if not collisions(signal_buses + bias_buses, tracks, enclosure):
            chosen = snap(step * 0.25)
            break
    if chosen is None:
        raise ValueError("no height for the bias block keeps the channel's met2 apart")
    bias_buses, bias_box = draw_bias(canvas, polarity, sizes, x_bias, chosen)
    route_channel(canvas, signal_buses + bias_buses, x_channel, order,
                  ports=[p for p in ota.PORTS if p in order])
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default="design/ota.toml")
    parser.add_argument("--polarity", choices=["nmos", "pmos"])
    parser.add_argument("--out", default="build/gds/ota.gds")
    args = parser.parse_args(argv)
    layout = build(args.sizing, args.polarity)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    top = layout.top_cell().bbox()
    print(f"wrote {args.out}: {top.width() / 1000:.2f} x {top.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
