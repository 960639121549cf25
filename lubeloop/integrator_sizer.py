"""Capacitor array, switches and gates of the first integrator, sized from the requirements, the
OTA sizing and the gm/ID tables without simulation."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lubeloop import committed, integrator, loop
from lubeloop.gmid import CORNERS, TEMPS, Table, TableError, TableRangeError
from lubeloop.sizing_file import SizingError, read_sizing
from lubeloop.polarity import Budget

ROOT = Path(__file__).resolve().parent.parent
REQUIREMENTS = ROOT / "design" / "requirements.toml"
OTA = ROOT / "design" / "ota.toml"
OUTPUT = ROOT / "design" / "integrator.toml"
REPORT = ROOT / "design" / "integrator_switches.txt"
COMMAND = "python3 -m lubeloop.integrator_sizer"

VDD = 1.2
VCM = 0.6
POINTS = [(c, t) for c in CORNERS for t in TEMPS]
CAP_CORNER = {"tt": "nom", "ss": "high", "ff": "low"}

# lvt switches at the table's least L; natives where the switch data was swept
LVT_L = 0.35
NATIVE_L = 0.5
# gates at the kit's least L, in standard-threshold devices
GATE_L = {integrator.LOGIC_N: 0.15, integrator.LOGIC_P: 0.15}
WF_MIN, WF_MAX, GRID = 0.42, 5.0, 0.01
# The layout draws these gates with one finger a device, and the vcmi and vg switches of a side
# on one native diffusion, which needs a common l and wf and an even nf on each.
SINGLE_FINGER = ("nand2", "refn_nand", "inverter")
SHARED_DIFFUSION = ("vcmi", "vg")
WIDTH_MAX = 100.0               # um, the most a holding switch is widened to

# Time windows. Of the budget's 0.2 ns of switch RC in phase 2, 0.15 ns go to R_ref times the
# unit's plate and 0.05 ns to R_vg times the side's plate, because 31 reference switch gates and
# their drivers are charged from vdd every period, the vg gate only once and from phi2.
SWITCH_RC = 0.2e-9
REF_SHARE = 0.75
SETTLE_TAUS = 10                # time constants in a phase-1 or CMFB window
INPUT_SHARE_MAX = 0.8           # of the phase-1 time constant the input switch may take

# node levels
INPUT_RANGE = (0.375, 0.825)
OUTPUT_RANGE = (0.3, 0.9)
CM_BIAS_RANGE = (0.5, 0.8)
CM_BIAS_WIDEN = 0.05
VG_OFFSET = 0.15
LEVEL_STEP = 0.025

# Leak limits. On the signal path 0.14 % of the reference span is allowed, the gain error that
# review item R9 takes for the native input switch at ff 125 C, with third-order distortion near
# -83 dBc. The SNDR row judges what is left through the fit's charge-transfer sweep.
LEAK_SHARE = 0.0014             # of the reference span, on the signal path
CM_LEAK_SHARE = 0.2             # of the OTA sizer's VDS margin, on the common mode

# gates and the toggled capacitance
CMFB_SHARE_MIN = 0.3
CC_UNITS, CSC_UNITS = 2, 1
# Edges, 10 to 90 % at the worst point. phi2d and phi2 rise together at 7.8125 ns, so the
# reference switches turn on one (refp) or two (refn) gate edges into phase 2. A 150 ps edge is
# 2 % of the 7.5625 ns of phase 2, which the settle bench measures. The bits change 1.5 ns before
# phi2 rises, so a bit inverter can take 500 ps. That keeps its PMOS small, and at ff 125 C the
# PMOS of every bit inverter whose output is low leaks in both phases.
EDGES = {"nand2": 150e-12, "refn_driver": 150e-12, "refn_nand": 150e-12, "inverter": 500e-12}
EDGE_SWING = 0.8
WIRE = 2e-15                    # F per net a unit hangs on
BIT_RISES = 0.5                 # rising edges of a bit in one period, at most
PLAN_SUPPLY_UA = (30.0, 60.0)
# Static current of the gates at ff 125 C, phi2d low and high weighted by their time. The
# PMOS on a NAND2's bit input only holds its output, so it is kept at the least width.
LEAK_POINT = ("ff", 125)
LEAK_LIMIT_UA = 10.0
HOLD_WIDTH = WF_MIN

NATIVE, NFET, PFET = integrator.NATIVE, integrator.NFET, integrator.PFET
LOGIC_N, LOGIC_P = integrator.LOGIC_N, integrator.LOGIC_P
SWITCHES = {"input": NATIVE, "refp": PFET, "refn": NFET, "vcmi": NATIVE, "vg": NATIVE,
            "cmfb_vcm": NATIVE, "cmfb_cmb": NATIVE, "cmfb_out": NATIVE, "cmfb_cmc": NATIVE}
CMFB_ROLES = ("cmfb_vcm", "cmfb_cmb", "cmfb_out", "cmfb_cmc")
# switches that conduct in each path
PHASE1 = {"input", "vcmi", "cmfb_vcm", "cmfb_cmb"}
PHASE2 = {"vg", "cmfb_out", "cmfb_cmc"}
PHASE2_P, PHASE2_N = PHASE2 | {"refp"}, PHASE2 | {"refn"}
# in the order they are sized, each before the gate that drives it
GATES = ("nand2", "refn_driver", "refn_nand", "inverter")
NANDS = ("nand2", "refn_nand")
# devices in series in the pull-down and the pull-up
GATE_SHAPE = {"nand2": (2, 1), "refn_nand": (2, 1), "refn_driver": (1, 1), "inverter": (1, 1)}


class SizerError(ValueError):
    """An input that cannot be read or is out of the tables."""


class CheckFailed(SizerError):
    """A sized design that misses one of the sizer's own checks."""


# inputs

def _load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizerError(f"{path}: {error}") from None


def _numbers(data, name, keys, path):
    table = data.get(name)
    if not isinstance(table, dict):
        raise SizerError(f"{path}: no [{name}] table")
    out = {}
    for key in keys:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizerError(f"{path}: {name}.{key} must be a number, not {value!r}")
        out[key] = float(value)
    return out


@dataclass(frozen=True)
class Inputs:
    period: float                   # s
    fs: float                       # Hz
    phase1: float                   # s, phi1 high
    phase2: float                   # s, phi2 high
    phase1d: float                  # s, phi1d high
    phase2d: float                  # s, phi2d high
    ratio: float                    # required Cs/Ci
    tolerance: float                # %
    unit_width: float               # um
    unit_ff: float                  # nominal
    vref: float                     # V, refp - refn
    polarity: str
    vcmi: float
    sink_ua: float
    cmfb_ua: float
    swing: float                    # V per side, the OTA budget's
    cm_bias: tuple                  # (least, greatest) V of cmb and cmc
    ota: str


def read_requirements(path):
    data = _load(path)
    timing = _numbers(data, "timing", ("period_ns", "phi1_rise_ns", "phi1_fall_ns", "phi1d_fall_ns",
                                       "phi2_rise_ns", "phi2_fall_ns", "phi2d_fall_ns"), path)
    scaling = _numbers(data, "scaling", ("cs_over_ci", "cs_over_ci_tolerance_pct"), path)
    caps = _numbers(data, "capacitors", ("units", "unit_width_um", "unit_ff"), path)
    case = _numbers(data, "design_case", ("fs_hz", "vref_v"), path)

    edges = [timing[k] for k in ("phi1_rise_ns", "phi1_fall_ns", "phi1d_fall_ns", "phi2_rise_ns",
                                 "phi2_fall_ns", "phi2d_fall_ns", "period_ns")]
    if edges[0] < 0 or any(b <= a for a, b in zip(edges, edges[1:])):
        raise SizerError(f"{path}: the clock edges in [timing] are not in order within the period")
    if abs(timing["period_ns"] * 1e-9 * case["fs_hz"] - 1) > 1e-6:
        raise SizerError(f"{path}: period_ns = {timing['period_ns']} does not match fs_hz = {case['fs_hz']}")
    if caps["units"] != integrator.BITS:
        raise SizerError(f"{path}: capacitors.units = {caps['units']:g}, the DAC has {integrator.BITS}")
    for key, value in (("scaling.cs_over_ci", scaling["cs_over_ci"]), ("capacitors.unit_ff", caps["unit_ff"]),
                       ("capacitors.unit_width_um", caps["unit_width_um"]), ("design_case.vref_v", case["vref_v"]),
                       ("scaling.cs_over_ci_tolerance_pct", scaling["cs_over_ci_tolerance_pct"])):
        if value <= 0:
            raise SizerError(f"{path}: {key} must be positive, not {value:g}")

    return {"period": timing["period_ns"] * 1e-9, "fs": case["fs_hz"],
            "phase1": (timing["phi1_fall_ns"] - timing["phi1_rise_ns"]) * 1e-9,
            "phase2": (timing["phi2_fall_ns"] - timing["phi2_rise_ns"]) * 1e-9,
            "phase1d": (timing["phi1d_fall_ns"] - timing["phi1_rise_ns"]) * 1e-9,
            # phi2d rises with phi2
            "phase2d": (timing["phi2d_fall_ns"] - timing["phi2_rise_ns"]) * 1e-9,
            "ratio": scaling["cs_over_ci"], "tolerance": scaling["cs_over_ci_tolerance_pct"],
            "unit_width": caps["unit_width_um"], "unit_ff": caps["unit_ff"], "vref": case["vref_v"]}


def read_ota(path):
    try:
        polarity, sizes = read_sizing(path)
    except SizingError as error:
        raise SizerError(str(error)) from None
    data = _load(path)
    budget = _numbers(data, "budget", ("vcmi", "swing"), path)
    roles = data.get("role", {})
    currents = {}
    for role in ("sink", "cmfb"):
        value = roles.get(role, {}).get("current")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizerError(f"{path}: role.{role}.current must be a positive number, not {value!r}")
        currents[role] = float(value)
    return {"polarity": polarity, "sizes": sizes, "vcmi": budget["vcmi"], "swing": budget["swing"],
            "sink_ua": currents["sink"], "cmfb_ua": currents["cmfb"]}


def cm_bias_range(ota, table):
    """(least, greatest) level of cmb and cmc: the gates of the sink and CMFB devices at their
    design currents at the nine points, 50 mV wider on each side, and never narrower than 0.5
    to 0.8 V, because cmc moves off cmb by the common-mode loop's error and at start-up."""
    levels = []
    for role, current in (("sink", ota["sink_ua"]), ("cmfb", ota["cmfb_ua"])):
        size = ota["sizes"][role]
        density = current * 1e-6 / (size["wf"] * size["nf"])
        for point in POINTS:
            for vds in (0.2, 0.45):
                levels.append(table.lookup(size["kind"], *point, size["l"], id_w=density, vds=vds)["vgs"])
    low = min(CM_BIAS_RANGE[0], math.floor((min(levels) - CM_BIAS_WIDEN) / LEVEL_STEP) * LEVEL_STEP)
    high = max(CM_BIAS_RANGE[1], math.ceil((max(levels) + CM_BIAS_WIDEN) / LEVEL_STEP) * LEVEL_STEP)
    return round(low, 3), round(high, 3), (min(levels), max(levels))


def read_inputs(requirements_path, ota_path, table):
    needs = read_requirements(requirements_path)
    ota = read_ota(ota_path)
    if ota["polarity"] != "nmos":
        raise CheckFailed(f"{ota_path}: a {ota['polarity']} pair puts vcmi near 0.3 V, where the vcmi "
                          f"and vg switches must be {NFET}; the integrator draws them as {NATIVE}")
    if not 0.8 <= ota["vcmi"] <= 0.9:
        raise SizerError(f"{ota_path}: budget.vcmi = {ota['vcmi']} V is not the NMOS pair's 0.8 to 0.9 V")
    try:
        low, high, _ = cm_bias_range(ota, table)
    except TableRangeError as error:
        raise SizerError(f"cmb and cmc levels: {error}") from None
    try:
        ota_name = str(Path(ota_path).resolve().relative_to(ROOT))
    except ValueError:
        ota_name = str(ota_path)
    if not 0 < ota["swing"] <= 0.3:
        raise SizerError(f"{ota_path}: budget.swing = {ota['swing']} V is outside 0 to 0.3 V")
    return Inputs(polarity=ota["polarity"], vcmi=ota["vcmi"], sink_ua=ota["sink_ua"],
                  cmfb_ua=ota["cmfb_ua"], swing=ota["swing"], cm_bias=(low, high), ota=ota_name, **needs)


# small rules

def worst(figures):
    """(key, value) of the greatest value; a NaN or an empty set is a fault."""
    if not figures:
        raise SizerError("no figures to pick the worst from")
    for key, value in figures.items():
        if not math.isfinite(value):
            raise SizerError(f"figure at {key} is {value}")
    key = max(figures, key=lambda k: figures[k])
    return key, figures[key]


def worst_path(figures):
    """(point, time constant, limit) of the path closest to or furthest over its window."""
    point, _ = worst({p: tau / limit for p, (tau, limit) in figures.items()})
    return (point, *figures[point])


def worst_edges(figures):
    """((point, fall), (point, rise)) of the slowest fall and the slowest rise in
    {point: (fall, rise)}."""
    return worst({p: edge[0] for p, edge in figures.items()}), worst({p: edge[1] for p, edge in figures.items()})


def fingers(width, least=WF_MIN):
    """(wf, nf) on the grid for at least this total width."""
    if not math.isfinite(width):
        raise CheckFailed(f"width {width} um")
    width = max(width, least)
    nf = max(1, math.ceil(width / WF_MAX - 1e-9))
    wf = math.ceil(round(width / nf / GRID, 6)) * GRID
    return round(max(wf, least), 2), nf


def shared_fingers(first, second):
    """(wf, nf of the first, nf of the second) of two switches on one diffusion: a common wf and
    an even nf on each, with the least total width that covers both, the wider finger on a tie."""
    if not (math.isfinite(first) and math.isfinite(second)):
        raise CheckFailed(f"widths {first} and {second} um")
    need = [math.ceil(round(max(w, WF_MIN) / GRID, 6)) for w in (first, second)]
    best = None
    for wf in range(round(WF_MAX / GRID), round(WF_MIN / GRID) - 1, -1):
        counts = [2 * -(-n // (2 * wf)) for n in need]
        total = wf * sum(counts)
        if best is None or total < best[0]:
            best = (total, wf, counts)
    _, wf, (nf_first, nf_second) = best
    return round(wf * GRID, 2), nf_first, nf_second


def edge_misses(sizes, timing):
    """Edges over their limit, which only a gate held at one finger may leave."""
    misses = []
    for gate in GATES:
        for (point, edge), name, device, width in zip(timing[gate], ("fall", "rise"), ("NMOS", "PMOS"),
                                                       sizes[gate]):
            if edge <= EDGES[gate] * (1 + 1e-5):
                continue
            if gate not in SINGLE_FINGER or width < WF_MAX - 1e-9:
                raise CheckFailed(f"{gate}: {name} of {edge * 1e12:.1f} ps at {_where(point)}, over "
                                  f"{EDGES[gate] * 1e12:g} ps")
            misses.append(f"{gate} {name} {edge * 1e12:.1f} ps at {_where(point)}, over its "
                          f"{EDGES[gate] * 1e12:g} ps, with its {device} held at one {WF_MAX:g} um finger")
    return misses


def check_leakage(leakage, limit_ua=LEAK_LIMIT_UA):
    """Fail unless the gates' weighted static current at LEAK_POINT is a number within the limit."""
    if LEAK_POINT not in leakage:
        raise CheckFailed(f"no leakage figure at {_where(LEAK_POINT)}")
    phase1, phase2, weighted = (value * 1e6 for value in leakage[LEAK_POINT])
    if not math.isfinite(weighted):
        raise CheckFailed(f"gate leakage at {_where(LEAK_POINT)} is {weighted}")
    if weighted > limit_ua:
        raise CheckFailed(f"gate leakage at {_where(LEAK_POINT)}: {weighted:.2f} uA weighted ({phase1:.2f} uA "
                          f"with phi2d low, {phase2:.2f} uA with it high), over {limit_ua:g} uA")


def check_layout(roles):
    """Fail unless every role can be drawn: wf from 0.42 to 5 um on the 0.01 um grid, one finger
    in the single-finger gates, and a common l and wf with even nf on the shared diffusion."""
    expected = set(SWITCHES) | {f"{gate}_{side}" for gate in GATES for side in "np"}
    expected |= {f"{gate}_hold" for gate in NANDS}
    missing = sorted(expected - set(roles))
    if missing:
        raise CheckFailed(f"no size for {', '.join(missing)}")
    for role, shape in roles.items():
        try:
            kind, l, wf, nf = shape
            l, wf = float(l), float(wf)
        except (TypeError, ValueError):
            raise CheckFailed(f"{role}: {shape!r} is not (kind, l, wf, nf)") from None
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise CheckFailed(f"{role}: nf = {nf!r} is not a positive whole number")
        if not (math.isfinite(l) and math.isfinite(wf)):
            raise CheckFailed(f"{role}: l = {l}, wf = {wf}")
        for key, value in (("l", l), ("wf", wf)):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise CheckFailed(f"{role}: {key} = {value} um is off the {GRID} um grid")
        if not WF_MIN - 1e-9 <= wf <= WF_MAX + 1e-9:
            raise CheckFailed(f"{role}: wf = {wf} um is outside {WF_MIN} to {WF_MAX} um")
        if role.rsplit("_", 1)[0] in SINGLE_FINGER and nf != 1:
            raise CheckFailed(f"{role}: nf = {nf}, but the layout draws this gate with one finger a device")
    first, second = SHARED_DIFFUSION
    (l_a, wf_a, nf_a), (l_b, wf_b, nf_b) = ((float(l), float(wf), nf) for _, l, wf, nf in
                                            (roles[first], roles[second]))
    if abs(l_a - l_b) > 1e-9 or abs(wf_a - wf_b) > 1e-9:
        raise CheckFailed(f"{first} ({l_a} / {wf_a} um) and {second} ({l_b} / {wf_b} um) share one "
                          f"diffusion and need the same l and wf")
    for role, nf in ((first, nf_a), (second, nf_b)):
        if nf % 2:
            raise CheckFailed(f"{role}: nf = {nf} is odd, but it shares a diffusion and needs an even nf")


def levels(low, high, step=LEVEL_STEP):
    count = int(round((high - low) / step))
    return tuple(round(low + step * k, 4) for k in range(count + 1))


def array(ratio, tolerance, units=integrator.BITS):
    """Ci as the integer number of units nearest to Cs over the required ratio."""
    ci = max(1, round(units / ratio))
    got = units / ci
    error = 100 * (got / ratio - 1)
    if abs(error) > tolerance:
        raise CheckFailed(f"Cs/Ci = {units}/{ci} = {got:.4f} is {error:+.2f} % from the required "
                          f"{ratio:g}, outside {tolerance:g} %")
    return {"cs_units": units, "ci_units": ci, "cc_units": CC_UNITS, "csc_units": CSC_UNITS,
            "ratio": got, "error_pct": error}


def cmfb_share(sink_ua, cmfb_ua, least=CMFB_SHARE_MIN):
    share = cmfb_ua / (sink_ua + cmfb_ua)
    if share < least:
        raise CheckFailed(f"cmc sets {100 * share:.1f} % of the sink current "
                          f"({cmfb_ua:g} of {sink_ua + cmfb_ua:g} uA), under {100 * least:g} %")
    return share


def leak_limits(vref):
    """(signal, common mode) limits in V of the error an open switch leaves on the node held."""
    return LEAK_SHARE * vref, CM_LEAK_SHARE * Budget().margin_min


def toggle_current(capacitance, fs, vdd=VDD):
    return capacitance * vdd * fs


# static current of a gate

def conducts(device, levels):
    level = levels.get(device.gate)
    if level not in (0, 1):
        raise SizerError(f"{device.name}: no logic level on its gate {device.gate}")
    return level == (0 if device.kind.startswith("pfet") else 1)


def static_state(cell, levels, output="y"):
    """(output level, devices that leak) of a gate at the given input levels.

    A device leaks when it is off and has a terminal joined to the output, which then sits at
    the other rail. Of a stack that is off throughout only the device on the output counts,
    which bounds the stack's current from above."""
    levels = dict(levels, vdd=1, vss=0)
    group = {}

    def root(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    for device in cell.devices:
        if conducts(device, levels):
            group[root(device.drain)] = root(device.source)
    up, down = root(output) == root("vdd"), root(output) == root("vss")
    if up == down:
        raise SizerError(f"{cell.name} at {levels}: its output is {'shorted' if up else 'floating'}")
    leaking = [d for d in cell.devices if not conducts(d, levels) and d.kind.startswith("pfet") != up
               and root(output) in (root(d.drain), root(d.source))]
    return int(up), leaking


# leak cases

@dataclass(frozen=True)
class LeakCase:
    key: str
    name: str
    phase: int
    leaks: str                      # the open switch
    sides: tuple                    # levels of its two terminals
    holder: str = ""                # the switch that holds the node, or "" when charge collects
    held: int = 0                   # which side is held
    level: float = None             # the holder's node level when not the held side's
    charge: str = ""                # "vg" or "cmc" when charge collects on a floating node
    common_mode: bool = False
    apart: float = math.inf         # V, the most the two terminals differ


@dataclass(frozen=True)
class Leak:
    case: LeakCase
    point: tuple
    sides: tuple                    # levels at the worst
    current: float                  # A
    error: float                    # V
    limit: float
    ends: tuple                     # worst error at the lower and the upper end of the swept side


# the sizer

class Sizer:
    def __init__(self, inputs, table):
        self.inputs = inputs
        self.table = table
        try:
            nominal = loop.mim_capacitance(inputs.unit_width, "nom")
            self.unit = {p: inputs.unit_ff * 1e-15 * loop.mim_capacitance(inputs.unit_width, CAP_CORNER[p[0]])
                         / nominal for p in POINTS}
        except loop.LoopError as error:
            raise SizerError(f"MIM corners: {error}") from None
        if abs(nominal * 1e15 / inputs.unit_ff - 1) > 1e-3:
            raise SizerError(f"unit_ff = {inputs.unit_ff} fF, but the kit gives {nominal * 1e15:.3f} fF "
                             f"for a {inputs.unit_width} um unit")
        self.refp = VCM + inputs.vref / 2
        self.refn = VCM - inputs.vref / 2
        self.signal_limit, self.cm_limit = leak_limits(inputs.vref)
        self.off = {"input": inputs.period - inputs.phase1d, "vcmi": inputs.period - inputs.phase1,
                    "vg": inputs.period - inputs.phase2,
                    "cmfb_vcm": inputs.period - inputs.phase1, "cmfb_cmb": inputs.period - inputs.phase1,
                    "cmfb_out": inputs.period - inputs.phase2, "cmfb_cmc": inputs.period - inputs.phase2}

    # table reads

    def _index(self, kind, point, length):
        if kind not in self.table.data:
            raise TableRangeError(f"device {kind!r} is not in the tables")
        data = self.table.data[kind]
        corners = [str(c) for c in data["corners"]]
        temps = [float(t) for t in data["temps"]]
        lengths = [float(x) for x in data["lengths"]]
        corner, temp = point
        if corner not in corners or float(temp) not in temps:
            raise TableRangeError(f"{kind}: {corner} {temp} C is not in the table")
        near = [k for k, x in enumerate(lengths) if abs(x - length) < 1e-9]
        if not near:
            raise TableRangeError(f"{kind}: L = {length} um is not a swept length {lengths}")
        return data, corners.index(corner), temps.index(float(temp)), near[0]

    def lvt_ron(self, kind, point, node):
        """On resistance x width (Ohm um) at the smallest VDS slice (50 mV), gate at the rail.

        The body sits VSB = node (NMOS) or VDD - node (PMOS) from the source, 0.3 V for both
        reference switches. We take the resistance of the two VSB slices around it and draw a
        line between them. A line in current would read the current high, because the threshold
        rises as a square root of VSB, and the line in resistance came out 0.04 to 1.6 % above
        ngspice at VSB = 0.3 V over the nine points."""
        data, c, t, k = self._index(kind, point, LVT_L)
        vgs, vsb = (VDD - node, node) if kind == NFET else (node, VDD - node)
        slices = [float(v) for v in data["vsb"]]
        if not slices[0] - 1e-9 <= vsb <= slices[-1] + 1e-9:
            raise TableRangeError(f"{kind} at {point}: VSB = {vsb:g} is outside the table")
        axis = data["vgs"]
        if not axis[0] - 1e-9 <= vgs <= axis[-1] + 1e-9:
            raise TableRangeError(f"{kind} at {point}: VGS = {vgs:g} is outside the table")

        def resistance(body):
            current = float(np.interp(vgs, axis, data["id"][c, t, k, body, 0]))
            gds = float(np.interp(vgs, axis, data["gds"][c, t, k, body, 0]))
            if not (current > 0 and gds > 0):
                raise TableError(f"{kind} at {point}: no on current at VGS = {vgs:g}, VSB = {slices[body]:g}")
            return max(float(data["vds"][0]) / current, 1 / gds)

        upper = next(b for b, v in enumerate(slices) if v >= vsb - 1e-9)
        if upper == 0 or abs(slices[upper] - vsb) < 1e-9:
            return resistance(upper)
        weight = (vsb - slices[upper - 1]) / (slices[upper] - slices[upper - 1])
        return resistance(upper - 1) + weight * (resistance(upper) - resistance(upper - 1))

    def ron_w(self, role, point, node):
        kind = SWITCHES[role]
        if kind == NATIVE:
            return self.table.switch(*point, node)[0]
        return self.lvt_ron(kind, point, node)

    def ron(self, role, point, node, width):
        return self.ron_w(role, point, node) / width

    def ioff(self, point, low, vds):
        """Off current per um of the native device, source at low, drain vds above it.

        Between two off_vds slices where the current is convex in VDS (the DIBL part, checked on
        the slopes), the straight line lies above it. Elsewhere we read the next slice up, because
        the current rises with VDS."""
        _, currents = self.table.switch(*point, low)
        axis = np.asarray(self.table.data[NATIVE]["off_vds"], dtype=float)
        if vds > axis[-1] + 1e-9:
            raise TableRangeError(f"{NATIVE} at {point}: {vds:g} V across an open switch is outside the table")
        if np.any(np.diff(currents) <= 0):
            raise TableError(f"{NATIVE} at {point}, node {low:g} V: the off current does not rise with VDS")
        upper = next(j for j, v in enumerate(axis) if v >= vds - 1e-9)
        if upper == 0 or abs(axis[upper] - vds) < 1e-9:
            return float(currents[upper])
        slopes = np.diff(currents) / np.diff(axis)
        lower = upper - 1
        convex = lower >= 1 and slopes[lower - 1] <= slopes[lower] and (
            upper >= len(slopes) or slopes[lower] <= slopes[upper])
        if not convex:
            return float(currents[upper])
        weight = (vds - axis[lower]) / (axis[upper] - axis[lower])
        return float(currents[lower] + weight * (currents[upper] - currents[lower]))

    def junction(self, kind, point, length, on=True):
        """Drain capacitance per um (F/um) at the smallest VDS slice: the largest over VGS for a
        device that conducts, whose channel loads the drain, and at VGS = 0 for one that is off."""
        data, c, t, k = self._index(kind, point, length)
        curve = data["cdd"][c, t, k, 0, 0]
        return float(np.max(curve) if on else curve[0]) * 1e-15

    def gate_cap(self, kind, point, length):
        """Gate capacitance per um (F/um) averaged over a 0 to 1.2 V swing."""
        data, c, t, k = self._index(kind, point, length)
        vgs = data["vgs"]
        return float(np.trapezoid(data["cgg"][c, t, k, 0, 0], vgs) / (vgs[-1] - vgs[0])) * 1e-15

    def switch_gate(self, role, point, node):
        """Gate capacitance per um (F/um) of a switch whose gate swings 0 to 1.2 V with its source
        at node: the charge over VGS from -node to 1.2 V - node (PMOS mirrored), over 1.2 V. The
        table starts at VGS = 0, so the part below it is taken at the VGS = 0 value, which is
        above the depletion value there."""
        kind = SWITCHES[role]
        data, c, t, k = self._index(kind, point, self.length(role))
        vgs = data["vgs"]
        curve = data["cgg"][c, t, k, 0, 0].astype(float)
        top = VDD - node
        if not 0 <= top <= vgs[-1] + 1e-9:
            raise TableRangeError(f"{kind} at {point}: gate swing to VGS = {top:g} is outside the table")
        inside = vgs <= top + 1e-9
        charge = float(np.trapezoid(curve[inside], vgs[inside]))
        charge += float(np.interp(top, vgs, curve) + curve[inside][-1]) / 2 * (top - vgs[inside][-1])
        charge += curve[0] * node
        return charge / VDD * 1e-15

    def drive(self, kind, point):
        """Saturated current per um (A/um) at |VGS| = |VDS| = 1.2 V at the gates' L."""
        data, c, t, k = self._index(kind, point, GATE_L[kind])
        if abs(data["vds"][-1] - VDD) > 1e-6 or abs(data["vgs"][-1] - VDD) > 1e-6:
            raise TableRangeError(f"{kind}: the table does not reach |VGS| = |VDS| = {VDD} V")
        current = float(data["id"][c, t, k, 0, -1, -1])
        if not current > 0:
            raise TableError(f"{kind} at {point}: no saturated current")
        return current

    def off_current(self, kind, point):
        """Off current per um (A/um) at |VDS| = 1.2 V and VGS = 0 at the gates' L."""
        data, c, t, k = self._index(kind, point, GATE_L[kind])
        if abs(data["vds"][-1] - VDD) > 1e-6 or abs(data["vgs"][0]) > 1e-6:
            raise TableRangeError(f"{kind}: the table does not hold VGS = 0 at |VDS| = {VDD} V")
        current = float(data["id"][c, t, k, 0, -1, 0])
        if not (math.isfinite(current) and current > 0):
            raise TableError(f"{kind} at {point}: off current {current}")
        return current

    # node capacitances

    def drains(self, point, widths, roles, on):
        return sum(self.junction(SWITCHES[r], point, self.length(r), r in on) * widths[r] for r in roles)

    def plate(self, point, widths, on):
        """Unit top plate: the unit and the drains of its three switches."""
        return self.unit[point] + self.drains(point, widths, ("input", "refp", "refn"), on)

    def bottom(self, point, widths, on):
        """Shared plate of a side: Cs and the drains of the vcmi and vg switches."""
        return integrator.BITS * self.unit[point] + self.drains(point, widths, ("vcmi", "vg"), on)

    def sampler(self, point, widths, on):
        """Csc with the drains of all four CMFB switches, a bound on the load in either phase
        (in phase 2 Csc lies in series with Cc)."""
        return CSC_UNITS * self.unit[point] + self.drains(point, widths, CMFB_ROLES, on)

    @staticmethod
    def length(role):
        return NATIVE_L if SWITCHES[role] == NATIVE else LVT_L

    # RC windows

    def time_constants(self, widths):
        """{row: {point: (time constant, limit)}} of every switch path."""
        i = self.inputs
        inputs = levels(*INPUT_RANGE)
        outputs = levels(*OUTPUT_RANGE)
        biases = levels(*i.cm_bias)
        rows = {name: {} for name in ("refp", "refn", "vg", "phase1", "cmfb1", "cmfb2")}
        for p in POINTS:
            rows["refp"][p] = (self.ron("refp", p, self.refp, widths["refp"]) * self.plate(p, widths, PHASE2_P),
                               SWITCH_RC * REF_SHARE)
            rows["refn"][p] = (self.ron("refn", p, self.refn, widths["refn"]) * self.plate(p, widths, PHASE2_N),
                               SWITCH_RC * REF_SHARE)
            rows["vg"][p] = (self.ron("vg", p, i.vcmi, widths["vg"]) * self.bottom(p, widths, PHASE2),
                             SWITCH_RC * (1 - REF_SHARE))
            r_in = max(self.ron("input", p, v, widths["input"]) for v in inputs)
            rows["phase1"][p] = (r_in * self.plate(p, widths, PHASE1)
                                 + self.ron("vcmi", p, i.vcmi, widths["vcmi"]) * self.bottom(p, widths, PHASE1),
                                 i.phase1 / SETTLE_TAUS)
            r1 = (self.ron("cmfb_vcm", p, VCM, widths["cmfb_vcm"])
                  + max(self.ron("cmfb_cmb", p, v, widths["cmfb_cmb"]) for v in biases))
            r2 = (max(self.ron("cmfb_out", p, v, widths["cmfb_out"]) for v in outputs)
                  + max(self.ron("cmfb_cmc", p, v, widths["cmfb_cmc"]) for v in biases))
            rows["cmfb1"][p] = (r1 * self.sampler(p, widths, PHASE1), i.phase1 / SETTLE_TAUS)
            rows["cmfb2"][p] = (r2 * self.sampler(p, widths, PHASE2), i.phase2 / SETTLE_TAUS)
        return rows

    @staticmethod
    def _least(terms, what):
        """Least width W with r_w / W * (c_other + c_self W) <= tau at every point, from
        (tau, r_w, c_other, c_self) per point."""
        need = 0.0
        for tau, r_w, other, own in terms:
            room = tau - r_w * own
            if room <= 0:
                raise CheckFailed(f"{what}: its own junction alone uses the {tau * 1e9:.3f} ns window")
            need = max(need, r_w * other / room)
        return need

    def _pass(self, widths, floor):
        i = self.inputs
        inputs = levels(*INPUT_RANGE)
        outputs = levels(*OUTPUT_RANGE)
        biases = levels(*i.cm_bias)
        new = {}

        def own(role, p):
            return self.junction(SWITCHES[role], p, self.length(role))

        def others(node, role, p, on, given=widths):
            return node(p, given, on) - own(role, p) * given[role]

        for role, level, on in (("refp", self.refp, PHASE2_P), ("refn", self.refn, PHASE2_N)):
            new[role] = self._least([(SWITCH_RC * REF_SHARE, self.ron_w(role, p, level),
                                      others(self.plate, role, p, on), own(role, p)) for p in POINTS], role)
        new["vg"] = self._least([(SWITCH_RC * (1 - REF_SHARE), self.ron_w("vg", p, i.vcmi),
                                  others(self.bottom, "vg", p, PHASE2), own("vg", p)) for p in POINTS], "vg")

        # the input switch stays narrow, since its leak in phase 2 sets the reference switches
        tau1 = i.phase1 / SETTLE_TAUS
        r_in = {p: max(self.ron_w("input", p, v) for v in inputs) for p in POINTS}
        width_in = max(WF_MIN, floor.get("input", 0.0))
        taken = {p: r_in[p] / width_in * self.plate(p, dict(widths, input=width_in), PHASE1) for p in POINTS}
        if max(taken.values()) > INPUT_SHARE_MAX * tau1:
            width_in = fingers(self._least([(INPUT_SHARE_MAX * tau1, r_in[p], others(self.plate, "input", p, PHASE1),
                                             own("input", p)) for p in POINTS], "input"))
            width_in = round(width_in[0] * width_in[1], 2)
            taken = {p: r_in[p] / width_in * self.plate(p, dict(widths, input=width_in), PHASE1) for p in POINTS}
        new["input"] = width_in
        new["vcmi"] = self._least([(tau1 - taken[p], self.ron_w("vcmi", p, i.vcmi),
                                    others(self.bottom, "vcmi", p, PHASE1), own("vcmi", p)) for p in POINTS],
                                  "vcmi")

        # the four CMFB switches share one width from both phases
        terms = []
        for p in POINTS:
            r1 = self.ron_w("cmfb_vcm", p, VCM) + max(self.ron_w("cmfb_cmb", p, v) for v in biases)
            r2 = (max(self.ron_w("cmfb_out", p, v) for v in outputs)
                  + max(self.ron_w("cmfb_cmc", p, v) for v in biases))
            junctions = 2 * (own("cmfb_vcm", p) + self.junction(NATIVE, p, NATIVE_L, on=False))
            for tau, r in ((i.phase1 / SETTLE_TAUS, r1), (i.phase2 / SETTLE_TAUS, r2)):
                terms.append((tau, r, CSC_UNITS * self.unit[p], junctions))
        common = self._least(terms, "CMFB switches")
        for role in CMFB_ROLES:
            new[role] = common

        sized = {}
        for role, width in new.items():
            wf, nf = fingers(max(width, floor.get(role, 0.0)))
            sized[role] = round(wf * nf, 2)
        # The pair never shrinks from one pass to the next. Its least total can swap width
        # between the two, and each one's width loads the other's plate, so it would flip
        # between two fingerings.
        wf, *counts = shared_fingers(*(max(new[r], floor.get(r, 0.0), widths[r]) for r in SHARED_DIFFUSION))
        for role, nf in zip(SHARED_DIFFUSION, counts):
            sized[role] = round(wf * nf, 2)
        return sized

    def size_switches(self, floor):
        widths = {role: max(WF_MIN, floor.get(role, 0.0)) for role in SWITCHES}
        for _ in range(50):
            new = self._pass(widths, floor)
            if new == widths:
                return widths
            widths = new
        raise CheckFailed("the switch widths do not settle")

    # leaks

    def leak_cases(self):
        i = self.inputs
        inputs = levels(*INPUT_RANGE)
        outputs = levels(*OUTPUT_RANGE)
        biases = levels(*i.cm_bias)
        # above vcmi the lower terminal stays at vcmi, where the leak is least
        ground = levels(i.vcmi - VG_OFFSET, i.vcmi)
        # Once the CMFB has settled, cmc sits off cmb by the output's common-mode error
        # (out_cm - vcm). We allow the OTA budget's whole swing for it, since an output common
        # mode further off has no range left.
        apart = i.swing
        return [
            LeakCase("input_refn", "input open, plate held at refn", 2, "input", (inputs, (self.refn,)),
                     holder="refn", held=1),
            LeakCase("input_refp", "input open, plate held at refp", 2, "input", (inputs, (self.refp,)),
                     holder="refp", held=1),
            LeakCase("vcmi_hold", "vcmi open, plate held by vg", 2, "vcmi", ((i.vcmi,), ground),
                     holder="vg", held=1, level=i.vcmi),
            LeakCase("vcmi_charge", "vcmi open, charge onto the virtual ground", 2, "vcmi",
                     ((i.vcmi,), ground), charge="vg"),
            LeakCase("vg_hold", "vg open, plate held by vcmi", 1, "vg", ((i.vcmi,), ground),
                     holder="vcmi", held=0, level=i.vcmi),
            LeakCase("vg_charge", "vg open, charge onto the virtual ground", 1, "vg", ((i.vcmi,), ground),
                     charge="vg"),
            LeakCase("cmfb_out_hold", "cmfb_out open, cx held at vcm", 1, "cmfb_out", ((VCM,), outputs),
                     holder="cmfb_vcm", held=0, common_mode=True),
            LeakCase("cmfb_vcm_hold", "cmfb_vcm open, cx held at the output", 2, "cmfb_vcm",
                     ((VCM,), outputs), holder="cmfb_out", held=1, common_mode=True),
            LeakCase("cmfb_cmc_hold", "cmfb_cmc open, cy held at cmb", 1, "cmfb_cmc", (biases, biases),
                     holder="cmfb_cmb", held=0, common_mode=True, apart=apart),
            LeakCase("cmfb_cmc_charge", "cmfb_cmc open, charge onto cmc", 1, "cmfb_cmc", (biases, biases),
                     charge="cmc", common_mode=True, apart=apart),
            LeakCase("cmfb_cmb_hold", "cmfb_cmb open, cy held at cmc", 2, "cmfb_cmb", (biases, biases),
                     holder="cmfb_cmc", held=1, common_mode=True, apart=apart),
            LeakCase("cmfb_cmb_charge", "cmfb_cmb open, charge onto cmc", 2, "cmfb_cmb", (biases, biases),
                     charge="cmc", common_mode=True, apart=apart),
        ]

    def leak_error(self, case, widths, point, a, b):
        """(current in A, error in V) of one open switch at one point and pair of levels."""
        current = self.ioff(point, min(a, b), abs(a - b)) * widths[case.leaks]
        if case.holder:
            node = case.level if case.level is not None else (a, b)[case.held]
            return current, current * self.ron(case.holder, point, node, widths[case.holder])
        charge = current * self.off[case.leaks]
        if case.charge == "vg":
            # onto Ci, which is Cs/Ci times the same error at the input
            return current, charge / (integrator.BITS * self.unit[point])
        if case.charge == "cmc":
            # within the phase through 2 Cc, and returned each period by 2 Csc
            unit = self.unit[point]
            return current, charge * (1 / (2 * CC_UNITS * unit) + 1 / (2 * CSC_UNITS * unit))
        raise SizerError(f"leak case {case.key} has neither a holder nor a charge node")

    def leak(self, case, widths):
        figures, detail = {}, {}
        swept = 0 if len(case.sides[0]) > 1 else 1
        ends = {case.sides[swept][0]: 0.0, case.sides[swept][-1]: 0.0}
        for point in POINTS:
            for a in case.sides[0]:
                for b in case.sides[1]:
                    if abs(a - b) > case.apart + 1e-9:
                        continue
                    current, error = self.leak_error(case, widths, point, a, b)
                    figures[(point, a, b)] = error
                    detail[(point, a, b)] = current
                    level = (a, b)[swept]
                    if level in ends:
                        ends[level] = max(ends[level], error)
        key, error = worst(figures)
        limit = self.cm_limit if case.common_mode else self.signal_limit
        return Leak(case, key[0], key[1:], detail[key], error, limit,
                    (ends[case.sides[swept][0]], ends[case.sides[swept][-1]]))

    def leaks(self, widths):
        return [self.leak(case, widths) for case in self.leak_cases()]

    def close_switches(self):
        """Switch widths from the RC windows, with each holding switch widened until every leak
        case passes."""
        floor = {}
        for _ in range(40):
            widths = self.size_switches(floor)
            results = self.leaks(widths)
            failing = [x for x in results if x.error > x.limit]
            if not failing:
                return widths, results
            for x in failing:
                case = x.case
                if not case.holder:
                    raise CheckFailed(f"{case.name}: {x.error * 1e3:.3f} mV at {x.point[0]} {x.point[1]} C, "
                                      f"over {x.limit * 1e3:.3f} mV with {case.leaks} at "
                                      f"{widths[case.leaks]:g} um; a wider holder does not help")
                need = widths[case.holder] * x.error / x.limit * 1.01
                if need > WIDTH_MAX:
                    hint = (" A T-switch would hold the leak, but the integrator has no T-switch."
                            if case.leaks == "input" else "")
                    raise CheckFailed(f"{case.name}: {case.holder} would need {need:.1f} um, over "
                                      f"{WIDTH_MAX:g} um.{hint}")
                floor[case.holder] = max(floor.get(case.holder, 0.0), need)
        raise CheckFailed("the leak cases do not settle")

    # gates

    def input_cap(self, gate, pin, sizes, point):
        """Gate capacitance (F) on one input of a gate. A NAND's bit input (a) drives its
        NMOS and the hold PMOS, its phi2d input (b) the NMOS and the PMOS that is sized."""
        gate_n, gate_p = (self.gate_cap(kind, point, GATE_L[kind]) for kind in (LOGIC_N, LOGIC_P))
        n, p = sizes[gate]
        if gate in NANDS and pin == "a":
            p = HOLD_WIDTH
        return n * gate_n + p * gate_p

    def gate_loads(self, widths, sizes, point):
        """External load (F) of each gate's output at one point, for the gates sized so far."""
        loads = {"nand2": widths["refp"] * self.switch_gate("refp", point, VDD - self.refp) + WIRE,
                 "refn_driver": widths["refn"] * self.switch_gate("refn", point, self.refn) + WIRE}
        if "refn_driver" in sizes:
            loads["refn_nand"] = self.input_cap("refn_driver", "a", sizes, point) + WIRE
        if "refn_nand" in sizes:
            # db[k] is the bit of one side's NAND2 and the inverse bit of the other side's
            loads["inverter"] = (self.input_cap("nand2", "a", sizes, point)
                                 + self.input_cap("refn_nand", "a", sizes, point) + 2 * WIRE)
        return loads

    def output_drains(self, gate, n, p, point):
        """Drain capacitance (F) on a gate's output, each device's junction and overlap at
        VGS = 0. A NAND's output holds its upper NMOS and both PMOS."""
        cn = self.junction(LOGIC_N, point, GATE_L[LOGIC_N], on=False)
        cp = self.junction(LOGIC_P, point, GATE_L[LOGIC_P], on=False)
        if gate in NANDS:
            p += HOLD_WIDTH
        return n * cn + p * cp

    def edges(self, gate, n, p, load, point):
        """(fall, rise) in s: 10 to 90 % of the rail at the saturated current."""
        shape_n, shape_p = GATE_SHAPE[gate]
        pull_down = self.drive(LOGIC_N, point) * n / shape_n
        pull_up = self.drive(LOGIC_P, point) * p / shape_p
        total = load + self.output_drains(gate, n, p, point)
        return (EDGE_SWING * total * VDD / pull_down, EDGE_SWING * total * VDD / pull_up)

    def gate_edges(self, gate, n, p, widths, sizes):
        """{point: (fall, rise)} in s at the nine points."""
        return {point: self.edges(gate, n, p, self.gate_loads(widths, sizes, point)[gate], point)
                for point in POINTS}

    def size_gate(self, gate, widths, sizes):
        """(NMOS width, PMOS width) of one gate, each device sized for its own edge at the point
        where that edge is slowest. A device of a single-finger gate stops at one finger, and
        its edge is then a miss."""
        limit = EDGES[gate]
        most = WF_MAX if gate in SINGLE_FINGER else math.inf
        n = p = WF_MIN
        for _ in range(200):
            (_, fall), (_, rise) = worst_edges(self.gate_edges(gate, n, p, widths, sizes))
            new_n = min(most, max(WF_MIN, n * fall / limit))
            new_p = min(most, max(WF_MIN, p * rise / limit))
            if abs(new_n - n) <= 1e-7 * n and abs(new_p - p) <= 1e-7 * p:
                break
            n, p = new_n, new_p
        else:
            raise CheckFailed(f"{gate}: its own drains keep its edge over {limit * 1e12:g} ps")

        # Rounding one device up to the grid adds drain that slows the other's edge, so both
        # are stepped up until the edges on the grid meet the limit.
        for _ in range(200):
            n_grid, p_grid = (round(math.prod(fingers(w)), 2) for w in (n, p))
            (_, fall), (_, rise) = worst_edges(self.gate_edges(gate, n_grid, p_grid, widths, sizes))
            late_n = fall > limit * (1 + 1e-6) and n < most
            late_p = rise > limit * (1 + 1e-6) and p < most
            if not (late_n or late_p):
                return n_grid, p_grid
            n = min(most, n * (1 + 1e-3)) if late_n else n
            p = min(most, p * (1 + 1e-3)) if late_p else p
        raise CheckFailed(f"{gate}: the widths on the grid do not meet {limit * 1e12:g} ps")

    def size_gates(self, widths):
        """{gate: (NMOS width, PMOS width)} and {gate: ((point, worst fall), (point, worst rise))}.
        Each gate is sized before the one that drives it."""
        sizes = {}
        for gate in GATES:
            sizes[gate] = self.size_gate(gate, widths, sizes)
        timing = {gate: worst_edges(self.gate_edges(gate, *sizes[gate], widths, sizes)) for gate in GATES}
        return sizes, timing

    # static current of the gates

    def gate_leakage(self, roles, point):
        """{1: A, 2: A} drawn by the gates with phi2d low (1) and high (2) at one point.

        Every bit is high on one side and low on the other, and half the bit inverters' outputs
        are low. roles gives (kind, l, wf, nf) of every gate role."""
        cells = {cell.name: cell for cell in integrator.cells(1, 1, 1)}
        off = {kind: self.off_current(kind, point) for kind in (LOGIC_N, LOGIC_P)}

        def current(instances, nets):
            # in order, so that a gate driven by another finds its level
            nets, total = dict(nets), 0.0
            for instance in instances:
                cell = cells.get(instance.cell)
                if cell is None or cell.name == "dac_unit":
                    continue
                levels = {pin: nets[net] for pin, net in instance.pins.items()
                          if pin in cell.ports and pin not in ("y", "vdd", "vss")}
                level, leaking = static_state(cell, levels)
                nets[instance.pins["y"]] = level
                total += sum(off[d.kind] * roles[d.role][2] * roles[d.role][3] for d in leaking)
            return total

        top = cells["integrator"].instances
        bits = {net for instance in top for net in instance.pins.values() if net.startswith("d[")}
        totals = {}
        for phase, phi2d in ((1, 0), (2, 1)):
            nets = {"phi2d": phi2d}
            total = sum(integrator.BITS * current(cells["dac_unit"].instances, dict(nets, bit=bit, bitb=1 - bit))
                        for bit in (0, 1))
            total += sum(current(top, dict(nets, **dict.fromkeys(bits, bit))) for bit in (0, 1)) / 2
            totals[phase] = total
        return totals

    def leakage(self, roles):
        """{point: (phase 1 A, phase 2 A, weighted A)} with phase 2 weighted by the time phi2d is high."""
        share = self.inputs.phase2d / self.inputs.period
        out = {}
        for point in POINTS:
            phases = self.gate_leakage(roles, point)
            out[point] = (phases[1], phases[2], (1 - share) * phases[1] + share * phases[2])
        return out

    # toggled capacitance

    def toggled(self, widths, sizes, point):
        """({net group: F from vdd}, {port: F}) charged in one period at one point."""
        bits = integrator.BITS
        units = 2 * bits
        i = self.inputs

        def gates(role, node):
            return widths[role] * self.switch_gate(role, point, node)

        def pins(*items):
            return sum(self.input_cap(gate, pin, sizes, point) for gate, pin in items)

        loads = self.gate_loads(widths, sizes, point)

        def output(gate):
            n, p = sizes[gate]
            return loads[gate] + self.output_drains(gate, n, p, point)

        def middle(gate):
            return 2 * sizes[gate][0] * self.junction(LOGIC_N, point, GATE_L[LOGIC_N], on=False)

        # Every bit high on one side is low on the other, so each period exactly 31 NAND2s
        # pull a refp gate on and 31 drivers a refn gate. The NAND2s rise with their middle
        # node as phi2d falls, the drivers as it rises.
        supply = {"refp gates (31 NAND2)": bits * (output("nand2") + middle("nand2")),
                  "refn gates (31 drivers)": bits * output("refn_driver"),
                  "gnb (31 refn NAND2)": bits * (output("refn_nand") + middle("refn_nand")),
                  "db (31 bit inverters)": BIT_RISES * bits * output("inverter")}
        # the least node level of each switch gives it the widest VGS swing
        low_out, low_bias = OUTPUT_RANGE[0], i.cm_bias[0]
        ports = {"phi1": 2 * (gates("vcmi", i.vcmi) + gates("cmfb_vcm", VCM) + gates("cmfb_cmb", low_bias)
                              + 3 * WIRE),
                 "phi2": 2 * (gates("vg", i.vcmi) + gates("cmfb_out", low_out) + gates("cmfb_cmc", low_bias)
                              + 3 * WIRE),
                 "phi1d": units * (gates("input", INPUT_RANGE[0]) + WIRE),
                 "phi2d": units * (pins(("nand2", "b"), ("refn_nand", "b")) + WIRE),
                 "d[30:0]": BIT_RISES * bits * (pins(("nand2", "a"), ("refn_nand", "a"), ("inverter", "a"))
                                                + 2 * WIRE)}
        return supply, ports

    def supply(self, widths, sizes):
        totals = {p: self.toggled(widths, sizes, p) for p in POINTS}
        point, vdd = worst({p: sum(s.values()) for p, (s, _) in totals.items()})
        supply, ports = totals[point]
        port_point, port_total = worst({p: sum(q.values()) for p, (_, q) in totals.items()})
        return {"point": point, "vdd": supply, "vdd_total": vdd,
                "vdd_ua": toggle_current(vdd, self.inputs.fs) * 1e6,
                "points": {p: toggle_current(sum(s.values()), self.inputs.fs) * 1e6 for p, (s, _) in totals.items()},
                "port_point": port_point, "ports": totals[port_point][1], "port_total": port_total,
                "port_ua": toggle_current(port_total, self.inputs.fs) * 1e6}

    # the whole design

    def run(self):
        i = self.inputs
        counts = array(i.ratio, i.tolerance)
        share = cmfb_share(i.sink_ua, i.cmfb_ua)
        widths, leaks = self.close_switches()
        constants = self.time_constants(widths)
        for row, figures in constants.items():
            point, tau, limit = worst_path(figures)
            if tau > limit * (1 + 1e-9):
                raise CheckFailed(f"{row}: {tau * 1e9:.3f} ns at {point[0]} {point[1]} C, "
                                  f"over {limit * 1e9:.3f} ns")
        sizes, timing = self.size_gates(widths)
        supply = self.supply(widths, sizes)
        result = Design(i, counts, share, widths, leaks, constants, sizes, timing, supply,
                        self.unit, (self.refn, self.refp))
        check_layout(result.roles())
        result.misses = edge_misses(sizes, timing)
        result.leakage = self.leakage(result.roles())
        check_leakage(result.leakage)
        return result


@dataclass
class Design:
    inputs: Inputs
    array: dict
    share: float
    widths: dict
    leaks: list
    constants: dict
    gates: dict
    timing: dict
    supply: dict
    unit: dict
    refs: tuple
    switch_rows: dict = None
    misses: list = None
    leakage: dict = None

    def roles(self):
        """{role: (kind, l, wf, nf)} of every device of ours."""
        out = {}
        for role, width in self.widths.items():
            kind = SWITCHES[role]
            out[role] = (kind, Sizer.length(role), *fingers(width))
        wf, *counts = shared_fingers(*(self.widths[r] for r in SHARED_DIFFUSION))
        for role, nf in zip(SHARED_DIFFUSION, counts):
            out[role] = (SWITCHES[role], Sizer.length(role), wf, nf)
        for gate, (n, p) in self.gates.items():
            out[f"{gate}_n"] = (LOGIC_N, GATE_L[LOGIC_N], *fingers(n))
            out[f"{gate}_p"] = (LOGIC_P, GATE_L[LOGIC_P], *fingers(p))
            if gate in NANDS:
                out[f"{gate}_hold"] = (LOGIC_P, GATE_L[LOGIC_P], *fingers(HOLD_WIDTH))
        return out


# output

def _where(point):
    return f"{point[0]} {point[1]:g} C"


def render_sizing(design):
    i = design.inputs
    a = design.array
    lines = [f"# generated by lubeloop.integrator_sizer ({COMMAND}); do not edit",
             "# capacitors, switches and gates of the first integrator, from design/requirements.toml, "
             f"{i.ota} and the gm/ID tables",
             f'ota = "{i.ota}"',
             "",
             "[unit]",
             f'kind = "{integrator.MIM}"',
             f"w = {i.unit_width:.2f}            # um, square",
             f"ff = {i.unit_ff:.3f}          # nominal; {design.unit[('ff', 27)] * 1e15:.2f} at ff, "
             f"{design.unit[('ss', 27)] * 1e15:.2f} at ss",
             "",
             "[array]",
             f"cs_units = {a['cs_units']}",
             f"ci_units = {a['ci_units']}          # Cs/Ci = {a['ratio']:.4f}, {a['error_pct']:+.2f} % from "
             f"{i.ratio:g} (within {i.tolerance:g} %)",
             f"cc_units = {a['cc_units']}",
             f"csc_units = {a['csc_units']}",
             "",
             "# switches and gates: kind, l and wf in um, nf fingers"]
    for role, (kind, l, wf, nf) in design.roles().items():
        lines += [f"[role.{role}]", f'kind = "{kind}"', f"l = {l:.2f}", f"wf = {wf:.2f}", f"nf = {nf}"]

    lines += ["", "# worst-point time constant of each switch path against its window, ns",
              "[check.rc]"]
    for row, figures in design.constants.items():
        point, tau, limit = worst_path(figures)
        lines.append(f'{row} = {{ ns = {tau * 1e9:.4f}, limit_ns = {limit * 1e9:.4f}, point = "{_where(point)}" }}')

    signal, common = leak_limits(i.vref)
    lines += ["", "# error an open switch leaves on the node held, worst of the nine points and the levels;",
              f"# limits {signal * 1e3:.2f} mV on the signal path and {common * 1e3:.1f} mV on the common mode",
              "[check.leak]"]
    for x in design.leaks:
        levels_text = ", ".join(f"{v:.3f}" for v in x.sides)
        lines.append(f'{x.case.key} = {{ mv = {x.error * 1e3:.4f}, limit_mv = {x.limit * 1e3:.2f}, '
                     f'na = {x.current * 1e9:.3f}, levels = [{levels_text}], point = "{_where(x.point)}" }}')

    lines += ["", "[cmfb]",
              f"share = {design.share:.3f}          # of the sink current set by cmc, at least {CMFB_SHARE_MIN}",
              f"cm_bias = [{i.cm_bias[0]:.3f}, {i.cm_bias[1]:.3f}]    # V, cmb and cmc levels checked"]

    s = design.supply
    lines += ["", "# capacitance charged in one period and its current at "
              f"{i.fs / 1e6:g} MHz, C V f at {VDD} V, worst of the nine points",
              "[supply]",
              f'point = "{_where(s["point"])}"',
              f"vdd_ff = {s['vdd_total'] * 1e15:.1f}",
              f"vdd_ua = {s['vdd_ua']:.1f}          # budgeted {PLAN_SUPPLY_UA[0]:g} to {PLAN_SUPPLY_UA[1]:g} uA",
              f"ports_ff = {s['port_total'] * 1e15:.1f}",
              f"ports_ua = {s['port_ua']:.1f}         # delivered by phi1, phi2, phi1d, phi2d and d[30:0]"]
    for port, cap in s["ports"].items():
        name = port.replace("[30:0]", "")
        lines.append(f"{name}_ff = {cap * 1e15:.1f}")
    lines += ["", "# toggled current from vdd at each point, uA", "[supply.points]"]
    lines += [f'"{corner} {temp}" = {current:.1f}' for (corner, temp), current in s["points"].items()]

    phase1, phase2, weighted = (value * 1e6 for value in design.leakage[LEAK_POINT])
    share = i.phase2d / i.period
    lines += ["", "# static current of the gates from the tables, every off device with its drain at the far",
              "# rail at |VDS| = 1.2 V and VGS = 0: phase 1 with phi2d low, phase 2 with phi2d high",
              f"# ({i.phase2d * 1e9:g} of the {i.period * 1e9:g} ns period), weighted by their time",
              "[leakage]",
              f'point = "{_where(LEAK_POINT)}"',
              f"phase1_ua = {phase1:.3f}",
              f"phase2_ua = {phase2:.3f}",
              f"weighted_ua = {weighted:.3f}",
              f"phase2_share = {share:.4f}",
              f"limit_ua = {LEAK_LIMIT_UA:g}"]
    return "\n".join(lines) + "\n"


def render_report(design):
    i = design.inputs
    signal, common = leak_limits(i.vref)
    lines = [f"# generated by lubeloop.integrator_sizer ({COMMAND}); do not edit",
             "",
             "Switches, worst of the nine points (R at that point and the tables' least VDS, lvt switches "
             "at their own VSB between the 0 and 0.45 V slices, C with the kit's MIM corner and the drains)",
             f"{'role':<10} {'device':<14} {'l':>5} {'wf x nf':>10} {'W um':>6} {'node V':>11} "
             f"{'point':>10} {'R ohm':>8} {'C fF':>7} {'RC ns':>7}"]
    roles = design.roles()
    for role in SWITCHES:
        kind, l, wf, nf = roles[role]
        detail = design.switch_rows[role]
        lines.append(f"{role:<10} {kind:<14} {l:5.2f} {f'{wf:.2f} x {nf}':>10} {wf * nf:6.2f} "
                     f"{detail['node']:>11} {_where(detail['point']):>10} {detail['r']:8.0f} "
                     f"{detail['c'] * 1e15:7.1f} {detail['rc'] * 1e9:7.4f}")
    lines += ["", "Paths against their windows",
              f"{'path':<8} {'RC ns':>7} {'limit ns':>9} {'point':>10}"]
    for row, figures in design.constants.items():
        point, tau, limit = worst_path(figures)
        lines.append(f"{row:<8} {tau * 1e9:7.4f} {limit * 1e9:9.4f} {_where(point):>10}")

    lines += ["", f"Open switches: limit {signal * 1e3:.2f} mV on the signal path "
              f"({100 * LEAK_SHARE:g} % of the {i.vref:g} V reference span, a gain error with third-order "
              f"distortion near -83 dBc), "
              f"{common * 1e3:.1f} mV on the common mode",
              "(a fifth of the OTA sizer's 50 mV VDS margin, since that charge goes into an output and "
              "not onto the virtual ground)",
              f"{'case':<44} {'ph':>2} {'point':>10} {'levels V':>13} {'nA':>9} {'mV':>8} {'limit':>6} "
              f"{'margin':>9} {'low end':>8} {'high end':>8}"]
    for x in design.leaks:
        margin = x.limit / x.error if x.error > 0 else math.inf
        levels_text = "/".join(f"{v:.3f}" for v in x.sides)
        lines.append(f"{x.case.name:<44} {x.case.phase:>2} {_where(x.point):>10} {levels_text:>13} "
                     f"{x.current * 1e9:9.3f} {x.error * 1e3:8.4f} {x.limit * 1e3:6.2f} {margin:8.2f}x "
                     f"{x.ends[0] * 1e3:8.4f} {x.ends[1] * 1e3:8.4f}")

    lines += ["", f"Gates in {LOGIC_N} and {LOGIC_P} at L = {GATE_L[LOGIC_N]} um, each device sized for its own "
              f"edge (10 to 90 %) at the point where it is slowest",
              f"{'gate':<12} {'n um':>7} {'p um':>7} {'limit ps':>8} {'fall ps':>8} {'point':>10} {'rise ps':>8} "
              f"{'point':>10}"]
    for gate in GATES:
        n, p = design.gates[gate]
        (fp, fall), (rp, rise) = design.timing[gate]
        lines.append(f"{gate:<12} {n:7.2f} {p:7.2f} {EDGES[gate] * 1e12:8.0f} {fall * 1e12:8.1f} {_where(fp):>10} "
                     f"{rise * 1e12:8.1f} {_where(rp):>10}")
    lines.append(f"{', '.join(SINGLE_FINGER)} are drawn with one finger a device, so no more than "
                 f"{WF_MAX:g} um each. The PMOS on each NAND2's bit input only holds the output high "
                 f"and is {HOLD_WIDTH:g} um.")
    for miss in design.misses or ():
        lines.append(f"  miss: {miss}")

    s = design.supply
    lines += ["", f"Toggled in one period at {_where(s['point'])}, from vdd "
              f"(wire {WIRE * 1e15:g} fF a net a unit, bits rising {BIT_RISES:g} times a period)"]
    for name, cap in s["vdd"].items():
        lines.append(f"  {name:<26} {cap * 1e15:8.1f} fF {toggle_current(cap, i.fs) * 1e6:7.2f} uA")
    verdict = ("inside" if PLAN_SUPPLY_UA[0] <= s["vdd_ua"] <= PLAN_SUPPLY_UA[1] else
               "above" if s["vdd_ua"] > PLAN_SUPPLY_UA[1] else "below")
    lines.append(f"  {'total':<26} {s['vdd_total'] * 1e15:8.1f} fF {s['vdd_ua']:7.2f} uA, {verdict} the "
                 f"{PLAN_SUPPLY_UA[0]:g} to {PLAN_SUPPLY_UA[1]:g} uA budgeted")
    lines.append(f"Delivered by the ports at {_where(s['port_point'])}")
    for name, cap in s["ports"].items():
        lines.append(f"  {name:<26} {cap * 1e15:8.1f} fF {toggle_current(cap, i.fs) * 1e6:7.2f} uA")
    lines.append(f"  {'total':<26} {s['port_total'] * 1e15:8.1f} fF {s['port_ua']:7.2f} uA")

    share = i.phase2d / i.period
    lines += ["", "Toggled current from vdd and static current of the gates at each point, uA",
              f"(static: off devices with the far rail on their drain, |VDS| = {VDD} V and VGS = 0; phase 1 with "
              f"phi2d low, phase 2 with phi2d high for {i.phase2d * 1e9:g} of the {i.period * 1e9:g} ns, "
              f"weighted {1 - share:.4f} and {share:.4f})",
              f"{'point':>10} {'toggled':>8} {'phase 1':>8} {'phase 2':>8} {'weighted':>9}"]
    for point in POINTS:
        phase1, phase2, weighted = (value * 1e6 for value in design.leakage[point])
        lines.append(f"{_where(point):>10} {s['points'][point]:8.1f} {phase1:8.3f} {phase2:8.3f} {weighted:9.3f}")
    weighted = design.leakage[LEAK_POINT][2] * 1e6
    lines.append(f"static current at {_where(LEAK_POINT)}: {weighted:.3f} uA weighted, within the "
                 f"{LEAK_LIMIT_UA:g} uA limit")
    return "\n".join(lines) + "\n"


def switch_rows(sizer, design):
    """{role: worst point, node levels, R, C and RC} for the report."""
    i = design.inputs
    w = design.widths
    nodes = {"input": levels(*INPUT_RANGE), "refp": (sizer.refp,), "refn": (sizer.refn,),
             "vcmi": (i.vcmi,), "vg": (i.vcmi,), "cmfb_vcm": (VCM,), "cmfb_cmb": levels(*i.cm_bias),
             "cmfb_out": levels(*OUTPUT_RANGE), "cmfb_cmc": levels(*i.cm_bias)}
    load = {"input": (sizer.plate, PHASE1), "refp": (sizer.plate, PHASE2_P), "refn": (sizer.plate, PHASE2_N),
            "vcmi": (sizer.bottom, PHASE1), "vg": (sizer.bottom, PHASE2),
            "cmfb_vcm": (sizer.sampler, PHASE1), "cmfb_cmb": (sizer.sampler, PHASE1),
            "cmfb_out": (sizer.sampler, PHASE2), "cmfb_cmc": (sizer.sampler, PHASE2)}
    rows = {}
    for role in SWITCHES:
        figures = {}
        node, on = load[role]
        for p in POINTS:
            r = max(sizer.ron(role, p, v, w[role]) for v in nodes[role])
            c = node(p, w, on)
            figures[p] = (r * c, r, c)
        point, _ = worst({p: f[0] for p, f in figures.items()})
        span = nodes[role]
        text = f"{span[0]:.3f}" if len(span) == 1 else f"{span[0]:.3f}-{span[-1]:.3f}"
        rc, r, c = figures[point]
        rows[role] = {"point": point, "node": text, "r": r, "c": c, "rc": rc}
    return rows


def summary(design):
    s = design.supply
    lines = [f"{'role':<15} {'W um':>7} {'wf x nf':>10}"]
    for role, (kind, l, wf, nf) in design.roles().items():
        lines.append(f"{role:<15} {wf * nf:7.2f} {f'{wf:.2f} x {nf}':>10}  {kind} L {l:.2f}")
    worst_leak = min(design.leaks, key=lambda x: x.limit / x.error if x.error > 0 else math.inf)
    lines.append(f"Ci = {design.array['ci_units']} units, Cs/Ci = {design.array['ratio']:.4f}; "
                 f"cmc sets {100 * design.share:.1f} % of the sink current")
    lines.append(f"least leak margin: {worst_leak.case.name}, {worst_leak.error * 1e3:.4f} mV "
                 f"against {worst_leak.limit * 1e3:.2f} mV")
    for miss in design.misses or ():
        lines.append(f"miss: {miss}")
    lines.append(f"toggled from vdd: {s['vdd_total'] * 1e15:.0f} fF, {s['vdd_ua']:.1f} uA at "
                 f"{design.inputs.fs / 1e6:g} MHz (budgeted {PLAN_SUPPLY_UA[0]:g} to {PLAN_SUPPLY_UA[1]:g} uA); "
                 f"from the ports: {s['port_total'] * 1e15:.0f} fF, {s['port_ua']:.1f} uA")
    phase1, phase2, weighted = (value * 1e6 for value in design.leakage[LEAK_POINT])
    lines.append(f"gate leakage at {_where(LEAK_POINT)}: {phase1:.2f} uA with phi2d low, {phase2:.2f} uA with "
                 f"it high, {weighted:.2f} uA weighted (limit {LEAK_LIMIT_UA:g} uA)")
    return "\n".join(lines) + "\n"


def design(requirements_path=REQUIREMENTS, ota_path=OTA, tables=None):
    try:
        table = tables if isinstance(tables, Table) else Table(tables) if tables else Table()
    except TableError as error:
        raise SizerError(str(error)) from None
    try:
        inputs = read_inputs(requirements_path, ota_path, table)
        sizer = Sizer(inputs, table)
        result = sizer.run()
        result.switch_rows = switch_rows(sizer, result)
    except (TableRangeError, TableError) as error:
        raise SizerError(str(error)) from None
    return result


def _compare(text, path):
    return committed.compare(text, path, "integrator_sizer", "the sizer", quiet=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--requirements", type=Path, default=REQUIREMENTS)
    parser.add_argument("--ota", type=Path, default=OTA)
    parser.add_argument("--tables", type=Path, default=None)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed files instead of writing them")
    args = parser.parse_args(argv)
    try:
        result = design(args.requirements, args.ota, args.tables)
    except CheckFailed as error:
        print(f"integrator_sizer: fails: {error}", file=sys.stderr)
        return 1
    except SizerError as error:
        print(f"integrator_sizer: error: {error}", file=sys.stderr)
        return 2
    sizing, report = render_sizing(result), render_report(result)
    if args.check:
        codes = [_compare(sizing, args.output), _compare(report, args.report)]
        if not any(codes):
            print(f"{args.output} and {args.report} are what the sizer gives")
        return max(codes)
    print(summary(result), end="")
    args.output.write_text(sizing)
    args.report.write_text(report)
    print(f"wrote {args.output} and {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
