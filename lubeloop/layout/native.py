"""Finger rows of the thick-oxide native NMOS (nfet_03v3_nvt), each in its own hvi island with its ties."""

from dataclasses import dataclass, field

import klayout.db as kdb

from .primitives import Row, cut_centres, draw_row, square, via1_at, _dbu
from .tech import RULES

R = RULES

# Magic reads an nfet_03v3_nvt only where nsdm, lvtn, hvi and the native marker all cover the
# gate, so a native row adds these layers to an ordinary draw_row row. They are kept here
# because nothing else draws them.
HV_LAYERS = {
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "lvid": (81, 60),
}

LEAST_LENGTH = 0.5
LEAST_WIDTH = 0.42

HVI_ENC = 0.185           # hvi over diffusion and tap (difftap.22 is 0.18)
HVNTM_ENC = 0.185         # tip implant over the n+ diffusion, as Magic grows it
LVID_ENC = 0.1            # native marker over each gate, as Magic grows it
TIE_GAP = 0.37            # thick-oxide n+ diffusion to p+ tap
TIE_WIDTH = 0.41          # tap column, 0.12 of tap round its contacts
HVI_CLEAR = 0.7           # hvi to hvi or to a thin-oxide nwell (hvi.2a, hvi.5)
NWELL_CLEAR = 0.825       # thick-oxide diffusion to a thin-oxide nwell (Magic's full rules)


@dataclass
class Tie:
    side: str
    tap: tuple            # (x1, y1, x2, y2)
    met1: tuple


@dataclass
class NativeRow:
    length: float
    width: float
    fingers: list
    x: float = 0.0
    y: float = 0.0
    ties: tuple = ("left", "right")
    row: Row = None
    tie_boxes: list = field(default_factory=list)
    hvi: tuple = ()
    bbox: tuple = ()

    @property
    def buses(self):
        return self.row.buses


def _mark(canvas, name, x1, y1, x2, y2):
    number, datatype = HV_LAYERS[name]
    box = kdb.Box(_dbu(x1), _dbu(y1), _dbu(x2), _dbu(y2))
    canvas.cell.shapes(canvas.layout.layer(number, datatype)).insert(box)


def check_size(length, width):
    if length < LEAST_LENGTH - 1e-9 or width < LEAST_WIDTH - 1e-9:
        raise ValueError(f"nfet_03v3_nvt needs l of at least {LEAST_LENGTH} and a finger of at "
                         f"least {LEAST_WIDTH} um, not l = {length}, w = {width}")


def island_width(length, width, fingers, ties=("left", "right")):
    """Width of the hvi island of a row whose fingers share every column."""
    diffusion = (len(fingers) + 1) * R["sd_length"] + len(fingers) * length
    return 2 * HVI_ENC + diffusion + len(ties) * (TIE_WIDTH + TIE_GAP)


def draw_native_row(canvas, native):
    """Draw a native row with its diffusion's lower left corner at (native.x, native.y).

    The fingers must share every source/drain column, because a break in the diffusion would
    need the thick-oxide spacing that draw_row does not keep. Buses are those of draw_row:
    source and drain in met2 below the diffusion or over it, gates in met2 above. Each tie is
    a tap column with li, mcon and a met1 strap the height of the diffusion, which the caller
    joins to vss.
    """
    check_size(native.length, native.width)
    for left, right in zip(native.fingers, native.fingers[1:]):
        if left.right != right.left:
            raise ValueError(f"native fingers {left} and {right} do not share a column")
    for side in native.ties:
        if side not in ("left", "right"):
            raise ValueError(f"a tie goes left or right, not {side!r}")

    row = Row("n", native.length, native.width, native.fingers, native.x, native.y)
    draw_row(canvas, row)
    native.row = row
    x1 = row.diff_boxes[0][0]
    x2 = row.diff_boxes[-1][1]
    y1, y2 = native.y, native.y + native.width

    # gates and the marker of a native device
    sd = R["sd_length"]
    first_gate = x1 + sd
    last_gate = x2 - sd
    _mark(canvas, "lvid", first_gate - LVID_ENC, y1 - LVID_ENC, last_gate + LVID_ENC, y2 + LVID_ENC)
    _mark(canvas, "hvntm", x1 - HVNTM_ENC, y1 - HVNTM_ENC, x2 + HVNTM_ENC, y2 + HVNTM_ENC)

    # substrate ties
    native.tie_boxes = []
    for side in native.ties:
        if side == "left":
            tx2 = x1 - TIE_GAP
            tx1 = tx2 - TIE_WIDTH
        else:
            tx1 = x2 + TIE_GAP
            tx2 = tx1 + TIE_WIDTH
        native.tie_boxes.append(_draw_tie(canvas, side, tx1, y1, tx2, y2))

    # the island reaches past the poly, which must not cross its edge
    poly_top = y2 + R["gate_contact_gap"] + R["licon"] + R["licon_poly_enc"]
    left = (native.tie_boxes[0].tap[0] if "left" in native.ties else x1) - HVI_ENC
    right = (native.tie_boxes[-1].tap[2] if "right" in native.ties else x2) + HVI_ENC
    bottom = y1 - max(HVI_ENC, R["poly_endcap"] + 0.1)
    top = poly_top + 0.1
    _mark(canvas, "hvi", left, bottom, right, top)
    native.hvi = (left, bottom, right, top)

    low = min(bottom, row.bbox[1])
    high = max(top, row.bbox[3])
    native.bbox = (left, low, right, high)
    return native


def _draw_tie(canvas, side, x1, y1, x2, y2):
    if y2 - y1 < TIE_WIDTH:
        middle = (y1 + y2) / 2
        y1, y2 = middle - TIE_WIDTH / 2, middle + TIE_WIDTH / 2
    canvas.box("tap", x1, y1, x2, y2)
    enc = R["implant_enc"]
    canvas.box("psdm", x1 - enc, y1 - enc, x2 + enc, y2 + enc)
    cx = (x1 + x2) / 2
    li_half = R["licon"] / 2 + R["li_enc"]
    m1_half = R["mcon"] / 2 + R["met1_mcon_enc"]
    licons = cut_centres(y1, y2, R["licon"], R["licon_pitch"], 0.12)
    for cy in licons:
        square(canvas, "licon", cx, cy, R["licon"])
    li_bottom = licons[0] - li_half
    li_top = licons[-1] + li_half
    canvas.box("li", cx - li_half, li_bottom, cx + li_half, li_top)
    mcons = cut_centres(li_bottom, li_top, R["mcon"], R["mcon_pitch"], 0.0)
    for cy in mcons:
        square(canvas, "mcon", cx, cy, R["mcon"])
    m1_bottom = min(mcons[0] - m1_half, li_bottom)
    m1_top = max(mcons[-1] + m1_half, li_top)
    canvas.box("met1", cx - m1_half, m1_bottom, cx + m1_half, m1_top)
    return Tie(side, (x1, y1, x2, y2), (cx - m1_half, m1_bottom, cx + m1_half, m1_top))


def tie_down(canvas, tie, bus_y1, bus_y2):
    """Run a tie's met1 strap to a met2 vss bus that passes over or beside it, with one via1."""
    x1, y1, x2, y2 = tie.met1
    cy = (bus_y1 + bus_y2) / 2
    half = R["via1"] / 2 + R["via1_enc"]
    cx = (x1 + x2) / 2
    canvas.box("met1", cx - half, min(y1, cy - half), cx + half, max(y2, cy + half))
    via1_at(canvas, cx, cy)
    return cx
