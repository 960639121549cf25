"""Unit plates of cap_mim_m3_1: met3 bottom plate, capm, and via3 to a met4 top plate."""

from dataclasses import dataclass, field

from .primitives import cut_centres, via2_at, via3_at
from .tech import RULES

R = RULES

LEAST_WIDTH = 1.0         # capm.1
SIDE = 0.14               # met3 over capm (capm.3)
TAB = 0.45                # met3 beyond the capm above and below
CUT_ENC = 0.14            # capm over via3 (capm.4), and via3 on met3 to capm (capm.5)
VIA2_CLEAR = 0.10         # via2 to capm (capm.8)
PLATE_GAP = 1.2           # between bottom plates (capm.2b)
MET3_CLEAR = 1.34         # capm to met3 of another plate (Magic's capm.11)
VIA3_PITCH = R["via3"] + R["via3_space"]


@dataclass
class Unit:
    cx: float
    cy: float
    w: float
    dummy: bool = False
    capm: tuple = ()
    plate: tuple = ()                 # met3, tabs included
    top: tuple = ()                   # met4 over the capm
    tabs: dict = field(default_factory=dict)    # "top", "bottom": met3 outside the capm

    @property
    def height(self):
        return self.plate[3] - self.plate[1]


def check_width(w):
    if w < LEAST_WIDTH - 1e-9:
        raise ValueError(f"a MIM unit of {w} um is under the capm width rule ({LEAST_WIDTH} um)")


def plate_size(w):
    """Width and height of the met3 plate of a unit of side w."""
    return w + 2 * SIDE, w + 2 * TAB


def least_pitch(w):
    return w + 2 * SIDE + PLATE_GAP


def draw_unit(canvas, cx, cy, w, dummy=False):
    """A square unit of side w centred at (cx, cy).

    Every unit, dummies included, gets the same met3 plate, which reaches TAB beyond the capm
    above and below, so that a via2 to the bottom plate fits there clear of the capm. A dummy
    joins its top plate to its bottom plate with via3 in the upper tab, so that both plates
    sit on one net and LVS drops it.
    """
    check_width(w)
    half = w / 2
    capm = (cx - half, cy - half, cx + half, cy + half)
    plate = (capm[0] - SIDE, capm[1] - TAB, capm[2] + SIDE, capm[3] + TAB)
    canvas.box("met3", *plate)
    canvas.box("capm", *capm)
    canvas.box("met4", *capm)
    # Four cuts at the corners of the array that fits, or one for a dummy. The RC extraction
    # keeps every cut as a resistor, and a full array over 258 units made the integrator's
    # netlist several times slower to simulate for no change in its charge transfer.
    xs = cut_centres(capm[0], capm[2], R["via3"], VIA3_PITCH, CUT_ENC)
    ys = cut_centres(capm[1], capm[3], R["via3"], VIA3_PITCH, CUT_ENC)
    if dummy:
        corners = [(xs[len(xs) // 2], ys[len(ys) // 2])]
    else:
        corners = [(x, y) for x in sorted({xs[0], xs[-1]}) for y in sorted({ys[0], ys[-1]})]
    for x, y in corners:
        via3_at(canvas, x, y)
    tabs = {"top": (plate[0], capm[3], plate[2], plate[3]),
            "bottom": (plate[0], plate[1], plate[2], capm[1])}
    unit = Unit(cx, cy, w, dummy, capm, plate, capm, tabs)

    if dummy:
        # via3 in the upper tab, clear of the capm, under a met4 that reaches over it
        cy_cut = capm[3] + CUT_ENC + R["via3"] / 2
        top = cy_cut + R["via3"] / 2 + R["via3_enc"]
        canvas.box("met4", capm[0], capm[3] - 0.1, capm[2], top)
        via3_at(canvas, (capm[0] + capm[2]) / 2, cy_cut)
        unit.top = (capm[0], capm[1], capm[2], top)
    return unit


def tab_via2(canvas, unit, side, x):
    """A via2 on a unit's tab at x, as far from the capm as the tab allows; returns its centre y."""
    x1, y1, x2, y2 = unit.tabs[side]
    if side == "bottom":
        cy = y1 + R["via2_enc_met3"] + R["via2"] / 2
        limit = unit.capm[1] - VIA2_CLEAR - R["via2"] / 2
        if cy > limit + 1e-9:
            raise ValueError("the lower tab has no room for a via2")
    else:
        cy = y2 - R["via2_enc_met3"] - R["via2"] / 2
        limit = unit.capm[3] + VIA2_CLEAR + R["via2"] / 2
        if cy < limit - 1e-9:
            raise ValueError("the upper tab has no room for a via2")
    via2_at(canvas, x, cy)
    return cy
