"""Joint sizer of the folded-cascode OTA: a search on the table model, closed on simulation.

A point of the search is a structure (the length and gm/ID of every role, the headroom that the
two bias diodes give the current sources under the cascodes, the bias-branch current, the density
of the PMOS bias cascodes and the output common mode) and two currents (per input device and in
the folded branch). Each round calibrates the corner check's table model on the simulation of
the present point, ranks every neighbour of it on that model, runs the quick acceptance of the
best few, the whole acceptance (lubeloop.accept) of the best of those, and moves when the least
worst-point supply current of a point that meets every row, or else the shortfall, improves.
Every fully simulated point is kept in the report.
"""

import argparse
import dataclasses
import math
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lubeloop import accept, corners, gmid, ota, requirements
from lubeloop.gmid import Table, TableError, TableRangeError
from lubeloop.settle import SettleError, two_pole_error
from lubeloop.sizing_file import EVEN_ROLES

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "ota.toml"
REPORT = ROOT / "design" / "ota_search.txt"
COMMAND = "python3 -m lubeloop.ota_sizer"

ROLES = ("pair", "tail", "src", "fcas", "rcas", "sink", "cmfb", "b_nref",
         "b_ndiode", "b_nmir", "b_pcas", "b_psrc", "b_pdiode", "b_ncas", "b_nsink")
# Widths are set from gm/ID at the typical point; every row is then judged at all nine.
NOMINAL = ("tt", 27)
SPEED_POINT = ("ss", 125)
IBIAS = 10.0            # uA into the ibias port, fixed by the port table
VCMI = 0.9              # V, the NMOS pair's virtual-ground level
SWING = 0.15            # V per side
# Hand choice: half of each sink's current is under cmc. The plan asks for at least 30 %; a
# larger share gives the common-mode loop more gain for the same current, and half lets the
# sink and the cmfb device share one size.
CMFB_SHARE = 0.5
DIODE_LENGTHS = (1.0, 1.5, 2.0, 2.5)     # um, the tables end at 2.5 um
BRANCH_RANGE = (50, 200)                      # uA, folded branch
PAIR_RANGE = (40, 320)                        # uA per input device
MIRROR_ERROR = 0.03
# The sink's share may miss by more: the common-mode loop trims it through the cmfb half.
SINK_ERROR = 0.1
MAX_ATTEMPTS = 12         # rounds of the search
IMPROVEMENT = 1.0         # uA (or shortfall) by which a move must improve the objective


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Structure:
    """Everything but the two large currents. The defaults are the search's start: a hand
    choice, the nearest point of the probes recorded in doc/ota.md ("Search"), after two runs of
    this search from the first OTA's lengths and densities had stalled short of every row."""
    option: str = "plain"           # plain folded cascode; "boost" is the gain-boosted option
    l_pair: float = 0.35
    gmid_pair: float = 20.0
    l_src: float = 1.5
    gmid_src: float = 6.0
    l_fcas: float = 0.7
    gmid_fcas: float = 14.0
    l_rcas: float = 0.7
    gmid_rcas: float = 14.0
    l_nsrc: float = 1.0             # tail, sink, cmfb and their bias device, all on vbn
    gmid_nsrc: float = 12.0
    h_src: float = 0.05             # V of folding-source VDS over its VDSAT, set by b_pdiode
    h_sink: float = 0.05            # V of sink VDS over its VDSAT, set by b_ndiode
    ibb: float = 10.0               # uA in each bias branch fed from the ibias diode
    out_cm: float = 0.575
    gmid_ref: float = 16.0          # of the ibias diode and its mirrors
    l_ref: float = 2.0              # of the ibias diode and its mirrors, whose VDS differ by up to 0.4 V
    pcas_density: float = 0.5       # current density of the bias cascodes over that of fcas


# the values each variable may take in the descent
CHOICES = {
    "l_pair": (0.35, 0.4, 0.5),
    "gmid_pair": (12.0, 14.0, 16.0, 18.0, 20.0),
    "l_src": (0.5, 0.7, 1.0, 1.5, 2.0),
    "gmid_src": (5.0, 6.0, 8.0, 10.0, 12.0),
    "l_fcas": (0.35, 0.5, 0.7, 1.0),
    "gmid_fcas": (10.0, 12.0, 14.0, 16.0, 18.0),
    "l_rcas": (0.35, 0.5, 0.7, 1.0),
    "gmid_rcas": (10.0, 12.0, 14.0, 16.0),
    "l_nsrc": (0.5, 0.7, 1.0, 1.5, 2.0),
    "gmid_nsrc": (6.0, 8.0, 10.0, 12.0),
    "h_src": (0.0, 0.05, 0.1, 0.15, 0.2),
    "h_sink": (0.0, 0.05, 0.1, 0.15, 0.2),
    "ibb": (5.0, 10.0),
    "out_cm": (0.5, 0.525, 0.55, 0.575, 0.6, 0.625, 0.65),
    "gmid_ref": (12.0, 16.0, 20.0),
    "l_ref": (1.0, 1.5, 2.0, 2.5),
    "pcas_density": (0.5, 0.75, 1.0, 1.5, 2.0),
}


@dataclass(frozen=True)
class Calibration:
    """What the simulations taught the table model: ratios and offsets applied in the screen."""
    fc2: float = 1.0                # simulated over predicted phase-2 crossover at ss 125 C
    pm2: float = 0.0                # degrees added to the predicted phase-2 margin
    pm1: float = 0.0
    a0: float = 0.0                 # dB added to the predicted A0
    noise: float = 1.0              # simulated over predicted OTA noise
    supply: float = 0.0             # uA added to the design current
    margins: tuple = ()             # (device, V added to its predicted VDS - VDSAT)
    swing: float = 0.0              # V added to the predicted swing
    window_ns: float = 5.71         # settling window of the two-pole step (E4 of the review)


# sizes from a structure and two currents

def _fingers(width, step, wf_max=5.0):
    nf = max(step, step * math.ceil(width / wf_max / step - 1e-9))
    return nf


def _mirror(table, kind, l, density, bias_current, mains):
    """Bias device and the devices that mirror it, all with one finger width and one L.

    mains is {role: (target current, step of nf, tolerance)}. The finger width is the widest (on
    a 0.05 um grid, 0.5 to 5 um) that keeps every mirrored current within its tolerance and the
    bias device's width within MIRROR_ERROR of their targets, or else the one that keeps them
    nearest, in parts of their tolerances. Returns {role: size}, the bias device under the key
    "bias"."""
    w_bias = bias_current * 1e-6 / density
    best = None
    for wf_grid in range(500, 49, -5):
        wf = wf_grid / 100
        nf_b = max(1, round(w_bias / wf))
        if not 0.5 <= nf_b * wf / w_bias <= 2.0:
            continue
        error = abs(nf_b * wf / w_bias - 1) / MIRROR_ERROR
        sizes = {"bias": (wf, nf_b, bias_current)}
        for role, (target, step, tolerance) in mains.items():
            nf = max(step, step * round(target / bias_current * nf_b / step))
            current = bias_current * nf / nf_b
            error = max(error, abs(current / target - 1) / tolerance)
            sizes[role] = (wf, nf, current)
        if best is None or error < best[0] - 1e-9:
            best = (error, sizes)
        if error <= 1:
            best = (error, sizes)
            break
    if best is None:
        raise SearchError(f"no finger width mirrors {bias_current} uA at L = {l} um")
    return {role: {"kind": kind, "l": l, "wf": wf, "nf": nf, "current": round(current, 3)}
            for role, (wf, nf, current) in best[1].items()}


def _diode(table, kind, current, vgs, corner, temp, l_cascode):
    """A diode that carries current at vgs: at the length of the cascode whose gate it sets, so
    that its VGS follows the cascode's over the corners, or longer where that length would need
    less than 0.5 um of width."""
    for l in (l_cascode,) + tuple(x for x in DIODE_LENGTHS if x > l_cascode):
        density = table.lookup(kind, corner, temp, l, vgs=vgs, vds=min(vgs, 1.2))["id_w"]
        width = current * 1e-6 / density
        if width >= 0.5:
            break
    if not 0.5 <= width <= 40:
        raise SearchError(f"a {kind} diode of {current:g} uA at {vgs:.3f} V needs {width:.2f} um at L = {l} um")
    nf = max(1, math.ceil(width / 5.0 - 1e-9))
    wf = round(width / nf, 2)
    return {"kind": kind, "l": l, "wf": max(wf, 0.5), "nf": nf, "current": current}


def build(s, ip, ib, table):
    """{role: size with design current in uA} of the NMOS-pair OTA."""
    if s.option not in ("plain",):
        raise SearchError(f"option {s.option!r} has no device sizes")
    corner, temp = NOMINAL
    n, p = ota.NFET, ota.PFET
    roles = {}

    def density(kind, l, gm_id, vds):
        return table.lookup(kind, corner, temp, l, gm_id=gm_id, vds=vds)["id_w"]

    # The pair and the folding sources are drawn as A B B A rows, so they take nf in fours;
    # the other matched roles in twos.
    width = ip * 1e-6 / density(n, s.l_pair, s.gmid_pair, 0.4)
    nf = _fingers(width, 4)
    roles["pair"] = {"kind": n, "l": s.l_pair, "wf": round(width / nf, 2), "nf": nf, "current": ip}

    group = _mirror(table, n, s.l_nsrc, density(n, s.l_nsrc, s.gmid_nsrc, 0.2), s.ibb,
                    {"tail": (2 * ip, 2, MIRROR_ERROR), "sink": (ib * (1 - CMFB_SHARE), 2, SINK_ERROR)})
    roles["b_nsink"] = group.pop("bias")
    roles.update(group)
    group = _mirror(table, p, s.l_src, density(p, s.l_src, s.gmid_src, 0.2), s.ibb,
                    {"src": (ip + ib, 4, MIRROR_ERROR)})
    roles["b_psrc"] = group.pop("bias")
    roles.update(group)
    # the folded branch is what the source gives less what the pair takes
    branch = roles["src"]["current"] - roles["tail"]["current"] / 2
    if branch < 10:
        raise SearchError(f"the folded branch would carry {branch:.0f} uA")
    # The sink and the cmfb device share one size, so that cmc sits at cmb when the two carry
    # the branch equally; the common-mode loop moves cmc so that they carry the branch, so the
    # sink's mirrored current is nominal and the cmfb device takes the rest.
    roles["cmfb"] = dict(roles["sink"], current=round(branch - roles["sink"]["current"], 3))
    if roles["cmfb"]["current"] <= 0:
        raise SearchError("the sink alone would carry the branch")
    # A cascode carries the branch whatever its size; its size only sets its VGS. The bias
    # cascodes of the PMOS side may run at another density than fcas (pcas_density): in the
    # Sooch branch the source's VSG is split between the source's and the cascode's VSD, and at
    # ff 125 C, where the lvt PMOS needs only about 0.3 V of VSG, a wide cascode with little
    # VDSAT is what keeps both saturated.
    for role, kind, l, gm_id, bias, ratio in (
            ("fcas", p, s.l_fcas, s.gmid_fcas, "b_pcas", s.pcas_density),
            ("rcas", n, s.l_rcas, s.gmid_rcas, "b_ncas", 1.0)):
        d = density(kind, l, gm_id, 0.4)
        width = branch * 1e-6 / d
        nf = _fingers(width, 2)
        roles[role] = {"kind": kind, "l": l, "wf": round(width / nf, 2), "nf": nf, "current": round(branch, 3)}
        width = s.ibb * 1e-6 / (d * ratio)
        nf = _fingers(width, 1)
        roles[bias] = {"kind": kind, "l": l, "wf": max(0.5, round(width / nf, 2)), "nf": nf, "current": s.ibb}

    # The diodes set the cascode gates: VGS of the cascode (at its source level) plus the VDS
    # that the current source below it is to have, its VDSAT plus the headroom.
    def look(role, vds, vsb=0.0):
        e = roles[role]
        return table.lookup(e["kind"], corner, temp, e["l"], id_w=e["current"] * 1e-6 / (e["wf"] * e["nf"]),
                            vds=vds, vsb=vsb)

    sink_vds = look("sink", 0.2)["vdsat"] + s.h_sink
    vbnc = look("rcas", 0.4, sink_vds)["vgs"] + sink_vds
    roles["b_ndiode"] = _diode(table, n, s.ibb, vbnc, corner, temp, s.l_rcas)
    # the reference diode and its mirrors, long and at a low density
    width = IBIAS * 1e-6 / density(n, s.l_ref, s.gmid_ref, 0.4)
    nf = _fingers(width, 1)
    roles["b_nref"] = {"kind": n, "l": s.l_ref, "wf": round(width / nf, 2), "nf": nf, "current": IBIAS}
    ref = roles["b_nref"]
    if ref["wf"] < 0.5:
        raise SearchError(f"the ibias diode would be {ref['wf']} um wide")
    wf = round(ref["wf"] * s.ibb / IBIAS, 2)
    if wf >= 0.5:
        roles["b_nmir"] = dict(ref, wf=wf, current=s.ibb)
    else:
        # half the current from half the fingers
        if ref["nf"] % 2:
            raise SearchError("the ibias diode has an odd finger count to halve")
        roles["b_nmir"] = dict(ref, nf=ref["nf"] // 2, current=s.ibb)
    src_vds = look("src", 0.2)["vdsat"] + s.h_src
    vsg = look("fcas", 0.4, src_vds)["vgs"] + src_vds
    roles["b_pdiode"] = _diode(table, p, s.ibb, vsg, corner, temp, s.l_fcas)
    for role, e in roles.items():
        if role not in EVEN_ROLES or e["nf"] % 2 == 0:
            continue
        raise SearchError(f"{role} has odd nf {e['nf']}")
    return {role: roles[role] for role in ROLES}


def supply_of(roles):
    """Design current of the OTA with its bias: both folding sources, ibias and the four bias
    branches (vbp, vbpc, vbn, vbnc)."""
    return 2 * roles["src"]["current"] + roles["b_nref"]["current"] + 4 * roles["b_nmir"]["current"]


# the screen: the table model at the nine points, calibrated

def network(s, needs, wiring):
    return corners.Network(cs=needs["capacitors"]["cs_pf"] * 1e-12, ci=needs["capacitors"]["ci_pf"] * 1e-12,
                           vcmi=VCMI, out_cm=s.out_cm, swing=SWING, osr=needs["design_case"]["osr"],
                           flicker=needs["noise"]["flicker_uvrms"] * 1e-6, wiring=wiring)


def settle_bound(fc_hz, pm_deg, window_ns):
    """Largest part of a two-pole step left at or after the window, in %."""
    if not 0 < pm_deg < 90:
        return math.inf
    worst = 0.0
    for k in range(200):
        t = window_ns * 1e-9 * (1 + k * 0.01)
        worst = max(worst, abs(two_pole_error(fc_hz, pm_deg, t)))
    return worst * 100


def least_margin(f, cal):
    offsets = dict(cal.margins)
    return min(v + offsets.get(name, 0.0) for name, v in f["margins"].items())


STATIC = ("margin", "swing", "a0", "noise")


def shortfall(s, ip, ib, table, needs, wiring, cal, rows=None):
    """How far one design is from meeting the rows of the calibrated screen at all nine points:
    each row's shortfall over a typical step of it, summed; 0 when it meets every row. rows
    limits the sum to some of margin, swing, a0, noise, pm2, pm1, step and supply. A lookup
    outside the tables, or a size that cannot be built, counts 10 a point."""
    rows = rows or STATIC + ("pm2", "pm1", "step", "supply")
    limits = accept.LIMITS
    try:
        roles = build(s, ip, ib, table)
    except (TableRangeError, SearchError):
        return 90.0
    net = network(s, needs, wiring)
    parts = {"supply": max(0.0, supply_of(roles) + cal.supply - limits["supply_ua"][0]) / 20}
    for point in corners.POINTS:
        try:
            f = corners.predict("nmos", roles, net, table, *point)
        except (TableRangeError, corners.CornerError):
            parts["table"] = parts.get("table", 0.0) + 10.0
            continue
        add = {
            "margin": max(0.0, limits["margin_v"][0] - least_margin(f, cal)) / 0.05,
            "swing": max(0.0, SWING - f["swing"] - cal.swing) / 0.05,
            "a0": max(0.0, limits["a0_db"][0] - f["a0_db"] - cal.a0) / 1.0,
            "pm2": max(0.0, limits["pm2_deg"][0] - f["pm2_deg"] - cal.pm2) / 2.0,
            "pm1": max(0.0, limits["pm1_deg"][0] - f["pm1_deg"] - cal.pm1) / 2.0,
        }
        if point[1] == 125:
            ota_uv = f["ota_uv"] * cal.noise
            total = math.sqrt(ota_uv ** 2 + f["noise_uv"] ** 2 - f["ota_uv"] ** 2)
            add["noise"] = max(0.0, total - limits["noise_uv"][0]) / 2.0
        if point == SPEED_POINT:
            left = settle_bound(f["fc2_mhz"] * 1e6 * cal.fc2, f["pm2_deg"] + cal.pm2, cal.window_ns)
            add["step"] = 5 * max(0.0, math.log10(max(left, 1e-9) / limits["step_pct"][0]))
        for key, value in add.items():
            parts[key] = parts.get(key, 0.0) + value
    return sum(v for k, v in parts.items() if k in rows or k == "table")


INFEASIBLE = 1e4
# uA per input device and of the folded branch at which the search starts
START_CURRENTS = (130, 100)


# calibration from a simulation

def calibrate(s, ip, ib, table, needs, wiring, figures, old):
    """A calibration that makes the screen read what the simulation of this design gave."""
    roles = build(s, ip, ib, table)
    net = network(s, needs, wiring)
    predicted = {}
    for p in corners.POINTS:
        try:
            predicted[p] = corners.predict("nmos", roles, net, table, *p)
        except (TableRangeError, corners.CornerError):
            pass
    if SPEED_POINT not in predicted:
        raise SearchError("the table model has no figures at ss 125 C for the design it calibrates on")
    sim = {p: row for p, row in figures["points"].items() if p in predicted}
    speed = predicted[SPEED_POINT]
    fc2 = sim[SPEED_POINT]["fc2_mhz"] / speed["fc2_mhz"]
    pm2 = min(sim[p]["pm2_deg"] - predicted[p]["pm2_deg"] for p in sim)
    window = _window(sim[SPEED_POINT]["fc2_mhz"] * 1e6, sim[SPEED_POINT]["pm2_deg"], figures["step_pct"])
    worst_noise = max((p for p in figures["noise_ota_uv"] if p in predicted), key=figures["noise_ota_uv"].get)
    return Calibration(
        fc2=fc2, pm2=pm2,
        pm1=min(sim[p]["pm1_deg"] - predicted[p]["pm1_deg"] for p in sim),
        a0=min(sim[p]["a0_db"] - predicted[p]["a0_db"] for p in sim),
        noise=figures["noise_ota_uv"][worst_noise] / predicted[worst_noise]["ota_uv"],
        supply=max(sim[p]["supply_ua"] for p in sim) - supply_of(roles),
        margins=tuple((name, min(_by_base(sim[p]["margins"], name) - predicted[p]["margins"][name] for p in sim))
                      for name in predicted[SPEED_POINT]["margins"]),
        window_ns=window if window is not None else old.window_ns,
        # the simulated least VDS - VDSAT at plus and minus the swing against the predicted room
        swing=min(sim[p]["swing_margin_v"] - (predicted[p]["swing"] - SWING) for p in sim),
    )


def _by_base(margins, name):
    """Least simulated margin of a model device: m_pair stands for m_pair_p and m_pair_n."""
    values = [v for device, v in margins.items() if device == name or device[:-2] == name
              and device[-2:] in ("_p", "_n")]
    if not values:
        raise SearchError(f"the simulation has no device {name}")
    return min(values)


def _window(fc_hz, pm_deg, error_pct):
    """Window in ns at which the two-pole bound leaves the simulated step error, or None."""
    if not error_pct > 0 or not 0 < pm_deg < 90:
        return None
    low, high = 0.5, 20.0
    if settle_bound(fc_hz, pm_deg, high) > error_pct or settle_bound(fc_hz, pm_deg, low) < error_pct:
        return None
    for _ in range(50):
        middle = (low + high) / 2
        if settle_bound(fc_hz, pm_deg, middle) > error_pct:
            low = middle
        else:
            high = middle
    return high


# the sizing file

def write_sizing(path, s, ip, ib, roles, note):
    lines = [f"# generated by lubeloop.ota_sizer ({COMMAND}); do not edit",
             'polarity = "nmos"',
             f"reason = {_quote(note)}",
             "",
             "[budget]            # currents in uA, levels in V",
             f"pair = {roles['pair']['current']:g}",
             f"tail = {roles['tail']['current']:g}",
             f"branch = {roles['fcas']['current']:g}",
             f"source = {roles['src']['current']:g}",
             f"bias = {supply_of(roles) - 2 * roles['src']['current']:g}",
             f"supply = {supply_of(roles):g}",
             f"vcmi = {VCMI:g}",
             f"out_cm = {s.out_cm:g}",
             f"swing = {SWING:g}",
             f"start_pair = {ip}       # the search's currents of this point",
             f"start_branch = {ib}",
             "",
             "[search]            # the structure the sizer picked",
             *(f"{k} = {_toml(v)}" for k, v in dataclasses.asdict(s).items())]
    for role in ROLES:
        e = roles[role]
        lines += ["", f"[role.{role}]",
                  f'kind = "{e["kind"]}"',
                  f'l = {e["l"]:.2f}            # um',
                  f'wf = {e["wf"]:.2f}           # um, one finger',
                  f'nf = {e["nf"]}',
                  f'current = {e["current"]:g}      # uA, design']
    Path(path).write_text("\n".join(lines) + "\n")


def _toml(value):
    return _quote(value) if isinstance(value, str) else f"{value:g}"


def _quote(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


# inputs

def read_start(path):
    """(structure, pair current, branch current) of a sizing file that this sizer wrote, to start
    a search where an earlier one ended; SearchError when the file has no [search] table."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"start: {error}") from None
    search, budget = data.get("search"), data.get("budget", {})
    if not isinstance(search, dict):
        raise SearchError(f"start: {path} has no [search] table")
    fields = {f.name: f.type for f in dataclasses.fields(Structure)}
    unknown = sorted(set(search) - set(fields))
    if unknown:
        raise SearchError(f"start: {path} [search] has unknown keys {', '.join(unknown)}")
    try:
        s = Structure(**{k: (str(v) if k == "option" else float(v)) for k, v in search.items()})
        ip, ib = int(budget["start_pair"]), int(budget["start_branch"])
    except (KeyError, TypeError, ValueError) as error:
        raise SearchError(f"start: {path} has no usable {error}") from None
    for name, values in CHOICES.items():
        if getattr(s, name) not in values:
            raise SearchError(f"start: {name} = {getattr(s, name)} is not one of {values}")
    return s, ip, ib


def read_inputs(requirements_path, tables_folder, model_path):
    """(requirements, table, wiring); SearchError with a clear message on any fault."""
    try:
        needs = requirements.load(requirements_path)
    except (requirements.RequirementsError, OSError) as error:
        raise SearchError(f"requirements: {error}") from None
    try:
        for key in ("cs_pf", "ci_pf"):
            value = needs["capacitors"][key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SearchError(f"requirements: [capacitors] {key} is not a positive number")
        for section, key in (("design_case", "osr"), ("noise", "flicker_uvrms")):
            value = needs[section][key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise SearchError(f"requirements: [{section}] {key} is not a number of at least 0")
    except (KeyError, TypeError) as error:
        raise SearchError(f"requirements: {requirements_path} has no {error}") from None
    try:
        table = Table(tables_folder)
        for kind in (ota.NFET, ota.PFET):
            table.lookup(kind, *NOMINAL, 0.5, gm_id=12.0)
    except (TableError, TableRangeError, OSError) as error:
        raise SearchError(f"tables: {error}") from None
    try:
        wiring = accept.read_model(model_path)
    except SettleError as error:
        raise SearchError(str(error)) from None
    return needs, table, wiring


# the closing loop

def sim_shortfall(figures):
    """How far a simulated design is from the acceptance rows, summed over rows and points with
    the steps of the screen; infinite when a run did not run."""
    if not figures["points"]:
        return math.inf
    limits = accept.LIMITS
    total = 5 * max(0.0, math.log10(max(figures["step_pct"], 1e-9) / limits["step_pct"][0]))
    total += max(0.0, figures["noise_uv"] - limits["noise_uv"][0]) / 2.0
    for r in figures["points"].values():
        total += max(0.0, limits["margin_v"][0] - r["margin_v"]) / 0.05
        total += max(0.0, -r["swing_margin_v"]) / 0.05
        total += max(0.0, limits["a0_db"][0] - r["a0_db"]) / 1.0
        total += max(0.0, limits["pm2_deg"][0] - r["pm2_deg"]) / 2.0
        total += max(0.0, limits["pm1_deg"][0] - r["pm1_deg"]) / 2.0
        total += max(0.0, r["ring_pct"] - limits["ring_pct"][0]) / 0.05
        total += max(0.0, r["supply_ua"] - limits["supply_ua"][0]) / 20
    return total


def sim_score(figures):
    """The simulated objective: the worst supply current of a point that meets every row, else
    INFEASIBLE plus its shortfall."""
    if figures["points"] and not figures["failures"]:
        return max(r["supply_ua"] for r in figures["points"].values())
    return INFEASIBLE + sim_shortfall(figures)


def model_score(s, ip, ib, table, needs, wiring, cal):
    """The same objective on the calibrated table model."""
    missing = shortfall(s, ip, ib, table, needs, wiring, cal)
    if missing > 0:
        return INFEASIBLE + missing
    return supply_of(build(s, ip, ib, table)) + cal.supply


def neighbours(s, ip, ib, step):
    """Every design one move away: either current by plus or minus step uA, both currents by
    plus or minus 5 %, or one structure variable to the next value of its list."""
    moves = [(s, ip + d, ib) for d in (-step, step)] + [(s, ip, ib + d) for d in (-step, step)]
    moves += [(s, round(ip * k), round(ib * k)) for k in (0.95, 1.05)]
    for name, values in CHOICES.items():
        k = values.index(getattr(s, name))
        for j in (k - 1, k + 1):
            if 0 <= j < len(values):
                moves.append((dataclasses.replace(s, **{name: values[j]}), ip, ib))
    return [(x, i, b) for x, i, b in moves if PAIR_RANGE[0] <= i <= PAIR_RANGE[1] and BRANCH_RANGE[0] <= b <= BRANCH_RANGE[1]]


def size(needs, table, wiring, workers=2, start=Structure(), current=START_CURRENTS, attempts=MAX_ATTEMPTS,
         per_round=6, full_per_round=2, workdir=None, log=print):
    """The search, closed on simulation. Each round ranks every neighbour of the present point
    on the table model, calibrated on the present point's simulation; runs the quick simulation
    (lubeloop.accept, quick) of the best per_round of them that are not simulated yet; runs the
    whole acceptance of the best full_per_round of those; and moves to the best of these if it
    improves the simulated objective by more than IMPROVEMENT. It stops when a round brings no
    such improvement at the smallest current step, or after attempts rounds. Every fully simulated point is in the
    history; the quick runs only rank."""
    history = []
    seen = {}
    quick_seen = {}

    def quick(s, ip, ib):
        key = (s, ip, ib)
        if key not in quick_seen:
            try:
                roles = build(s, ip, ib, table)
            except (TableRangeError, SearchError):
                quick_seen[key] = math.inf
                return math.inf
            with tempfile.TemporaryDirectory(prefix="ota_sizer_", dir=workdir) as scratch:
                path = Path(scratch) / "ota.toml"
                write_sizing(path, s, ip, ib, roles, "quick")
                quick_seen[key] = sim_score(accept.acceptance(path, wiring, needs, workers, scratch, quick=True))
        return quick_seen[key]

    def simulate(s, ip, ib, note):
        key = (s, ip, ib)
        if key in seen:
            return seen[key]
        try:
            roles = build(s, ip, ib, table)
        except (TableRangeError, SearchError) as error:
            seen[key] = None
            log(f"  {note}: cannot be built ({error})")
            return None
        with tempfile.TemporaryDirectory(prefix="ota_sizer_", dir=workdir) as scratch:
            path = Path(scratch) / "ota.toml"
            write_sizing(path, s, ip, ib, roles, note)
            figures = accept.acceptance(path, wiring, needs, workers, scratch)
        entry = {"structure": s, "ip": ip, "ib": ib, "supply": supply_of(roles), "figures": figures,
                 "score": sim_score(figures), "note": note, "round": len(rounds)}
        history.append(entry)
        seen[key] = entry
        moved = {k: v for k, v in dataclasses.asdict(s).items() if v != getattr(start, k)}
        log(f"  {note}: {ip} and {ib} uA, {moved or 'start structure'}, {entry['supply']:.1f} uA by design, "
            f"score {entry['score']:.1f}: "
            + ("; ".join(figures["failures"][:3]) or "every row met"))
        return entry

    rounds = []
    present = simulate(start, *current, "start")
    if present is None or not present["figures"]["points"]:
        return history, rounds
    step = 10
    for number in range(1, attempts + 1):
        cal = calibrate(present["structure"], present["ip"], present["ib"], table, needs, wiring,
                        present["figures"], Calibration())
        moves = [m for m in neighbours(present["structure"], present["ip"], present["ib"], step) if m not in seen]
        ranked = sorted(moves, key=lambda m: model_score(*m, table, needs, wiring, cal))[:per_round]
        quick_scores = {m: quick(*m) for m in ranked}
        finalists = sorted(ranked, key=quick_scores.get)[:full_per_round]
        rounds.append({"calibration": cal, "moves": len(moves), "step": step, "quick": len(ranked)})
        log(f"round {number}: {len(moves)} neighbours ranked on the model, {len(ranked)} quick runs "
            f"(scores {', '.join(f'{quick_scores[m]:.1f}' for m in ranked)}), {len(finalists)} full runs")
        tried = [simulate(*m, f"round {number}") for m in finalists]
        tried = [x for x in tried if x is not None]
        better = min(tried, key=lambda x: x["score"], default=None)
        if better is not None and better["score"] < present["score"] - IMPROVEMENT:
            present = better
        elif step > 5:
            step = 5
        else:
            break
    return history, rounds


def accepted(history):
    return sorted((h for h in history if h["figures"] and h["figures"]["points"] and not h["figures"]["failures"]),
                  key=lambda h: max(r["supply_ua"] for r in h["figures"]["points"].values()))


# The PMOS-cascode options of the plan, and what the search does with each.
OPTIONS = {
    "plain": "a plain PMOS cascode with the lengths of the folding source (0.5 to 2 um) and of the "
             "cascode (0.35 to 1 um) in the search: the plan's longer PMOS source; the search above",
}


def boost_note(figures):
    """What the rows of the best plain point say about the gain-boosted option.

    Boosters raise only the output resistance of the PMOS side, that is A0, and the plan adds
    them only where the DC-gain row needs them. Where the plain point meets the row, they could
    still pay for themselves only by letting the PMOS devices shorten for speed, which is worth
    something only when A0 is among the rows with the least slack; that trade is not searched."""
    rows = worst_rows(figures)
    gain = next(r for r in rows if r[1] == "A0 dB")
    rank = rows.index(gain) + 1
    if gain[0] >= 0:
        return (f"gain-boosted PMOS cascodes: not sized. The plain point meets the DC-gain row "
                f"({gain[2]:.2f} dB at the worst point against {gain[3]:g} dB), and the plan adds boosters "
                f"only where that row needs them. A0 is row {rank} of {len(rows)} by slack "
                f"({gain[0] * 100:+.0f} %), so boosters might let the PMOS devices shorten and lower the "
                "current; that trade is not searched, and no booster amplifier is drawn")
    return (f"gain-boosted PMOS cascodes: the DC gain misses at the best plain point ({gain[2]:.2f} dB "
            f"against {gain[3]:g} dB); boosters are not sized in this release, and this stays open")


# the report

SLACK = (("step_pct", "step %", lambda f: [f["step_pct"]]),
         ("pm2_deg", "PM2 deg", lambda f: [r["pm2_deg"] for r in f["points"].values()]),
         ("pm1_deg", "hold PM deg", lambda f: [r["pm1_deg"] for r in f["points"].values()]),
         ("ring_pct", "hold ringing %", lambda f: [r["ring_pct"] for r in f["points"].values()]),
         ("a0_db", "A0 dB", lambda f: [r["a0_db"] for r in f["points"].values()]),
         ("margin_v", "VDS-VDSAT V", lambda f: [r["margin_v"] for r in f["points"].values()]),
         ("swing_margin_v", "VDS-VDSAT at +-swing V", lambda f: [r["swing_margin_v"] for r in f["points"].values()]),
         ("noise_uv", "noise uV", lambda f: [f["noise_uv"]]),
         ("supply_ua", "supply uA", lambda f: [r["supply_ua"] for r in f["points"].values()]))


def worst_rows(figures):
    """[(relative slack, row name, worst value, limit)] of every acceptance row, least slack first.
    The slack is the distance to the limit over the limit (over 0.05 V for the swing margin,
    whose limit is 0)."""
    rows = []
    for key, name, get in SLACK:
        limit, sense, _ = accept.LIMITS[key]
        values = get(figures)
        value = min(values) if sense == "min" else max(values)
        scale = abs(limit) if limit else 0.05
        slack = (value - limit) / scale if sense == "min" else (limit - value) / scale
        rows.append((slack, name, value, limit))
    return sorted(rows)


def render(history, rounds, seconds, model_path, options, start_note, workers):
    lines = [f"# generated by lubeloop.ota_sizer ({COMMAND}); do not edit",
             "# joint search of the NMOS-pair folded cascode on the gm/ID tables, closed on ngspice runs of "
             "the sized schematic (lubeloop.accept)", "",
             f"Wall time {seconds:.0f} s on this machine with {workers} ngspice runs at a time. "
             f"Parasitic model {model_path}. The search starts from "
             f"{start_note} (point 0). Each round calibrates the table model on the simulation of the "
             "present point, ranks every neighbour on it (either current by the round's step or both by 5 %, "
             "or one structure variable to the next value of its list), runs the quick simulation (loops and "
             "operating points at five points, the step, the noise at ff 125 C) of the best six, the whole "
             "acceptance of the best two of those, and moves to the best when it improves by more than 1 uA: the least "
             "worst-point supply of a point that meets every row, or else the least shortfall.", "",
             "## Rounds", "",
             "| round | neighbours ranked | quick runs | current step uA | calibration of the model |",
             "|---|---|---|---|---|"]
    for number, r in enumerate(rounds, start=1):
        c = r["calibration"]
        lines.append(f"| {number} | {r['moves']} | {r['quick']} | {r['step']} | fc2 x{c.fc2:.3f}, PM2 {c.pm2:+.1f}, PM1 {c.pm1:+.1f}, "
                     f"A0 {c.a0:+.2f} dB, noise x{c.noise:.3f}, supply {c.supply:+.1f} uA, swing "
                     f"{c.swing * 1e3:+.0f} mV, window {c.window_ns:.2f} ns |")
    lines += ["", "## Simulated points", "",
              "| # | round | pair uA | branch uA | design supply uA | simulated supply uA | step % | least PM2 | "
              "least hold PM | least A0 dB | least VDS-VDSAT mV | noise uV | rows missed |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for number, h in enumerate(history):
        f = h["figures"]
        pts = f["points"].values()
        if not pts:
            lines.append(f"| {number} | {h['round']} | {h['ip']} | {h['ib']} | {h['supply']:.1f} | - | - | - | - "
                         f"| - | - | - | {'; '.join(f['failures'][:2])} |")
            continue
        lines.append(
            f"| {number} | {h['round']} | {h['ip']} | {h['ib']} | {h['supply']:.1f} | "
            f"{max(r['supply_ua'] for r in pts):.1f} | {f['step_pct']:.3f} | "
            f"{min(r['pm2_deg'] for r in pts):.1f} | {min(r['pm1_deg'] for r in pts):.1f} | "
            f"{min(r['a0_db'] for r in pts):.1f} | {min(r['margin_v'] for r in pts) * 1e3:.0f} | "
            f"{f['noise_uv']:.1f} | {len(f['failures'])}: {'; '.join(f['failures'][:3]) or 'none'} |")
    lines += ["", "Structures of the simulated points:", ""]
    for number, h in enumerate(history):
        lines.append(f"- {number}: {_short(h['structure'])}")
    good = accepted(history)
    lines += ["", "## Options of the PMOS cascode", ""]
    for option, text in options.items():
        lines += [f"- {option}: {text}"]
    lines += ["", "## Result", ""]
    if good:
        best = good[0]
        lines.append(f"Accepted: point {history.index(best)}, {best['ip']} uA per input device, "
                     f"{best['ib']} uA branch, simulated supply "
                     f"{max(r['supply_ua'] for r in best['figures']['points'].values()):.1f} uA at the worst point.")
        lines += ["", "Rows by slack, least first (the binding rows at the top):", "",
                  "| row | worst value | limit | slack |", "|---|---|---|---|"]
        for slack, name, value, limit in worst_rows(best["figures"]):
            lines.append(f"| {name} | {value:.4g} | {limit:g} | {slack * 100:+.0f} % |")
        runner = good[1] if len(good) > 1 else None
        lines += ["", "Runner-up: " + (
            f"point {history.index(runner)}, {runner['ip']} uA per input device, {runner['ib']} uA branch, "
            f"simulated supply {max(r['supply_ua'] for r in runner['figures']['points'].values()):.1f} uA."
            if runner else "none; no other point met every row.")]
    else:
        simulated = [h for h in history if h["figures"]["points"]]
        best = min(simulated, key=lambda h: h["score"]) if simulated else None
        lines.append("No simulated point met every row." + (
            f" Nearest: point {history.index(best)}, missing {'; '.join(best['figures']['failures'])}."
            if best else ""))
    return "\n".join(lines) + "\n"


def _short(s):
    return ", ".join(f"{k} {v}" for k, v in dataclasses.asdict(s).items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--requirements", type=Path, default=requirements.OUTPUT)
    parser.add_argument("--tables", type=Path, default=gmid.FOLDER)
    parser.add_argument("--model", type=Path, default=accept.MODEL)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--attempts", type=int, default=MAX_ATTEMPTS)
    parser.add_argument("--sizing", type=Path, default=SIZING)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--start", type=Path, help="a sizing file of this sizer to start from, "
                        "instead of the structure's defaults")
    args = parser.parse_args(argv)
    started = time.perf_counter()
    try:
        needs, table, wiring = read_inputs(args.requirements, args.tables, args.model)
        start, ip, ib = read_start(args.start) if args.start else (Structure(), *START_CURRENTS)
    except SearchError as error:
        print(f"ota_sizer: error: {error}", file=sys.stderr)
        return 2
    history, rounds = size(needs, table, wiring, args.workers, start, (ip, ib), attempts=args.attempts)
    seconds = time.perf_counter() - started
    good = accepted(history)
    options = dict(OPTIONS)
    best = good[0] if good else min((h for h in history if h["figures"]["points"]),
                                    key=lambda x: x["score"], default=None)
    if best is not None:
        options["boost"] = boost_note(best["figures"])
    start_note = (f"the point of {accept._shown(args.start)}" if args.start else
                  f"the structure's defaults (the nearest point of the hand probes, doc/ota.md) at {ip} uA per "
                  f"input device and a {ib} uA branch")
    text = render(history, rounds, seconds, accept._shown(args.model), options, start_note, args.workers)
    args.report.write_text(text)
    print(text, end="")
    simulated = [h for h in history if h["figures"]["points"]]
    if good:
        h, note = good[0], "the least worst-point supply current of the simulated points that meet every row"
    elif simulated:
        # the layout and the sign-off still need a sizing: the nearest point, said as such
        h = min(simulated, key=lambda x: x["score"])
        note = ("no simulated point meets every row; this is the nearest, missing "
                + "; ".join(h["figures"]["failures"][:4]))
    else:
        return 1
    roles = build(h["structure"], h["ip"], h["ib"], table)
    write_sizing(args.sizing, h["structure"], h["ip"], h["ib"], roles, note)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
