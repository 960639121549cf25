"""Layout of the folded-cascode OTA from the sizing file (python3 -m lubeloop.layout.ota_layout)."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from .. import ota
from ..sizing_file import read_sizing
from .primitives import (Canvas, Finger, Row, draw_row, draw_tap_ring, draw_tap_strip,
                         route_channel, row_height)
from .primitives import STRIP_GAP
from .tech import RULES, snap

# Matched groups, in the order they are stacked away from the other region's
# edge, so that the outputs and folding nodes stay short: the return cascodes
# face the folding cascodes across the gap, with the pair and the sources next.
MATCHED = [("rcas",), ("fcas",), ("pair",), ("src",), ("sink", "cmfb"), ("tail",)]
ROW_GAP = 0.6
RING_MARGIN = 0.6
REGION_GAP = 1.5
MAX_ROW_WIDTH = 40.0


def load_sizes(path):
    polarity, sizes = read_sizing(path)
    return polarity, {role: (e["kind"], e["l"], e["wf"], e["nf"]) for role, e in sizes.items()}


def device_fingers(device, nf):
    """Fingers of one device, alternating so that neighbours share a column."""
    out = []
    left = device.source
    for k in range(nf):
        right = device.drain if left == device.source else device.source
        out.append(Finger(device.gate, left, right, device.name))
        left = right
    return out


def centroid_order(devices, units):
    """Unit order for a 1-D common centroid: A B B A, or A B C D D C B A, repeated."""
    forward = list(devices)
    order = []
    for k in range(units):
        order.extend(forward if k % 2 == 0 else forward[::-1])
    return order


def matched_rows(group, sizes, max_width=MAX_ROW_WIDTH):
    """Finger lists of a matched group, folded into rows no wider than max_width.

    Each row holds whole periods of the centroid pattern (A B B A), so every
    row is balanced on its own and the rows stack into a two-dimensional array.
    """
    nf = sizes[group[0].role][3]
    length = sizes[group[0].role][1]
    if any(sizes[d.role][3] != nf for d in group):
        raise ValueError(f"devices of {[d.name for d in group]} differ in finger count")
    if nf % 2:
        raise ValueError(f"{group[0].role}: nf must be even for a matched row, not {nf}")
    order = centroid_order(group, nf // 2)
    period = 2 * len(group)
    pitch = length + 0.34
    per_row = max(1, int(max_width / (2 * pitch * period))) * period
    rows = []
    for start in range(0, len(order), per_row):
        fingers = []
        for device in order[start:start + per_row]:
            fingers.extend(device_fingers(device, 2))
        rows.append(fingers)
    return rows


def with_dummies(fingers):
    left, right = fingers[0].left, fingers[-1].right
    return [Finger(left, left, left, "dummy")] + fingers + [Finger(right, right, right, "dummy")]


def plan_rows(polarity, sizes):
    devices = ota.devices(polarity)
    by_role = {}
    for device in devices:
        by_role.setdefault(device.role, []).append(device)
    missing = sorted(set(by_role) - set(sizes))
    if missing:
        raise ValueError(f"sizing has no entry for {', '.join(missing)}")
    for role, group in by_role.items():
        if sizes[role][0] != group[0].kind:
            raise ValueError(f"role {role} is {group[0].kind} for a {polarity} pair, "
                             f"but the sizing gives {sizes[role][0]}")

    rows = []
    for roles in MATCHED:
        group = [d for role in roles for d in by_role.get(role, [])]
        if not group:
            continue
        kinds = {sizes[d.role][:3] for d in group}
        if len(kinds) != 1:
            raise ValueError(f"roles {roles} must share kind, L and finger width")
        kind, length, width = kinds.pop()
        # interleave the two halves of each role so that n and p sides match
        if len(roles) > 1:
            ordered = []
            for role in roles:
                ordered.extend(by_role[role])
            group = ordered
        for fingers in matched_rows(group, sizes):
            rows.append((kind, length, width, with_dummies(fingers)))

    # bias devices, one row per size
    bias = {}
    for device in devices:
        if device.role.startswith("b_"):
            bias.setdefault(sizes[device.role][:3], []).append(device)
    for (kind, length, width), group in sorted(bias.items()):
        fingers = []
        for device in group:
            fingers.extend(device_fingers(device, sizes[device.role][3]))
        rows.append((kind, length, width, with_dummies(fingers)))
    return rows


def stack(canvas, rows, y_start):
    placed = []
    y = y_start
    for kind, length, width, fingers in rows:
        row = Row("n" if kind.startswith("nfet") else "p", length, width, fingers)
        below, above = row_height(row)
        row.x = 0.0
        row.y = snap(y + below)
        draw_row(canvas, row)
        placed.append(row)
        y = row.y + width + above + ROW_GAP
    return placed


def needs_strip(row, ring_box):
    """A row right above the ring's own bottom side needs no strip of its own."""
    return row.y - STRIP_GAP - RULES["tap_width"] - RULES["diff_space"] > ring_box[1]


def bbox_of(rows):
    return (
        min(r.bbox[0] for r in rows) - RING_MARGIN,
        min(r.bbox[1] for r in rows) - RING_MARGIN,
        max(r.bbox[2] for r in rows) + RING_MARGIN,
        max(r.bbox[3] for r in rows) + RING_MARGIN,
    )


def build(sizing_path, polarity=None):
    file_polarity, sizes = load_sizes(sizing_path)
    polarity = polarity or file_polarity
    rows = plan_rows(polarity, sizes)
    n_rows = [r for r in rows if r[0].startswith("nfet")]
    p_rows = [r for r in rows if r[0].startswith("pfet")]

    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "ota")

    # substrate-tied NMOS region below, well of PMOS above; the NMOS rows are
    # stacked bottom-up, so their order is reversed to end next to the well
    placed_n = stack(canvas, n_rows[::-1], 0.0)
    box = bbox_of(placed_n)
    ring_n, outer_n = draw_tap_ring(canvas, "p", *box, "vss")
    for row in placed_n:
        if needs_strip(row, box):
            draw_tap_strip(canvas, "p", box[0], box[2], row)

    well_bottom = outer_n[3] + REGION_GAP
    placed_p = stack(canvas, p_rows, well_bottom + 1.5)
    box = bbox_of(placed_p)
    ring_p, outer_p = draw_tap_ring(canvas, "n", *box, "vdd")
    for row in placed_p:
        if needs_strip(row, box):
            draw_tap_strip(canvas, "n", box[0], box[2], row)
    enc = 0.18
    canvas.box("nwell", outer_p[0] - enc, min(outer_p[1] - enc, well_bottom), outer_p[2] + enc, outer_p[3] + enc)

    buses = [b for row in placed_n + placed_p for b in row.buses] + [ring_n, ring_p]
    order = track_order(buses)
    x_start = max(outer_n[2], outer_p[2]) + 1.0
    route_channel(canvas, buses, x_start, order, ports=ota.PORTS)
    return layout


# Nets whose capacitance sets the speed get the tracks next to the rows, so
# that their buses run the shortest way into the channel.
FAST_NETS = ["fold_n", "fold_p", "outn", "outp", "inp", "inn"]


def track_order(buses):
    """Fast nets first, then the other ports in their own order, then inner nets by name."""
    nets = {b.net for b in buses}
    fast = [n for n in FAST_NETS if n in nets]
    ports = [p for p in ota.PORTS if p in nets and p not in fast]
    return fast + ports + sorted(nets - set(fast) - set(ports))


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
