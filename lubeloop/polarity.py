"""Polarity of the OTA's input pair, picked on a grid of hand-model designs from the gm/ID tables."""

import argparse
import itertools
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lubeloop import ota
from lubeloop.sizing_file import EVEN_ROLES, WF_MAX, WF_MIN, read_sizing
from lubeloop.gmid import CORNERS, TEMPS, Table, TableRangeError

ROOT = Path(__file__).resolve().parent.parent
POLARITY_REPORT = ROOT / "design" / "ota_polarity.txt"
COMMAND = "python3 -m lubeloop.polarity"

ROLES = ("pair", "tail", "src", "fcas", "rcas", "sink", "cmfb",
         "b_ndiode", "b_nmir", "b_pcas", "b_psrc", "b_pdiode", "b_ncas", "b_nsink")
GRID = 0.01
POINTS = [(c, t) for c in CORNERS for t in TEMPS]
DESIGN_POINT = ("ss", 125)


@dataclass(frozen=True)
class Budget:
    vdd: float = 1.2
    tail: float = 210.0             # uA
    source_current: float = 240.0   # uA, each folding source
    branch_share: float = 0.6       # least folded branch over tail
    bias_branch: float = 10.0       # uA
    bias_branches: int = 4
    supply_max: float = 600.0       # uA
    cmfb_share: float = 0.5
    cmfb_share_min: float = 0.3
    load: float = 0.35              # pF, effective
    beta: float = 0.2
    tau_max: float = 1.0            # ns at ss 125 C
    out_cm: float = 0.6
    swing: float = 0.15             # V per side
    vcmi: dict = field(default_factory=lambda: {"nmos": 0.9, "pmos": 0.3})
    input_cap_max: float = 0.15     # pF
    a0_min: float = 45.0            # dB, estimate
    margin_min: float = 0.05        # V of VDS over VDSAT
    fold_pole_ratio: float = 2.0    # folding-node pole over loop bandwidth, about 63 degrees
    gm_margin: float = 1.0

    @property
    def gm(self):
        return self.gm_margin * self.load * 1e-12 / (self.beta * self.tau_max * 1e-9)

    @property
    def branch(self):
        branch = self.source_current - self.tail / 2
        if branch < self.branch_share * self.tail:
            raise ValueError(f"folded branch {branch:g} uA is under {self.branch_share:g} of the tail")
        return branch

    @property
    def source(self):
        return self.source_current

    @property
    def supply(self):
        return 2 * self.source + self.bias_branches * self.bias_branch


@dataclass(frozen=True)
class Choice:
    source_gm_id: tuple     # (pair kind, fold kind), at the design point
    source_l: tuple
    cascode_gm_id: tuple
    cascode_l: tuple
    headroom: float = 0.1   # V over VDSAT that the diodes give the sources
    pair_l: float = 0.35


# sizes

def kinds(polarity):
    return (ota.NFET, ota.PFET) if polarity == "nmos" else (ota.PFET, ota.NFET)


def bias_roles(polarity):
    """Bias roles that mirror (pair kind, fold kind) sources, cascodes and diodes."""
    n = {"source": "b_nsink", "cascode": "b_ncas", "diode": "b_ndiode"}
    p = {"source": "b_psrc", "cascode": "b_pcas", "diode": "b_pdiode"}
    return (n, p) if polarity == "nmos" else (p, n)


def fingers(width, even):
    nf = max(1, math.ceil(width / WF_MAX - 1e-9))
    if even and nf % 2:
        nf += 1
    wf = round(round(width / nf / GRID) * GRID, 2)
    return wf, nf


def _vgs_at(table, kind, corner, temp, l, vgs, vds=0.4):
    """Current density that gives one VGS, by bisection on the table."""
    lo, hi = 1e-9, 1e-3
    reached = False
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        try:
            value = table.lookup(kind, corner, temp, l, id_w=mid, vds=vds)["vgs"]
        except TableRangeError:
            # above the table's largest current, which is at its highest VGS
            hi = mid
            continue
        reached = True
        if value < vgs:
            lo = mid
        else:
            hi = mid
        if hi / lo < 1 + 1e-6:
            break
    if not reached:
        raise TableRangeError(f"VGS {vgs:.3f} V cannot be reached by {kind} at L = {l} um")
    return math.sqrt(lo * hi)


def size(polarity, choice, table, budget=Budget()):
    """Roles with kind, l, wf, nf and their design current in uA."""
    corner, temp = DESIGN_POINT
    pair_kind, fold_kind = kinds(polarity)
    pair_bias, fold_bias = bias_roles(polarity)
    roles = {}

    def put(role, kind, l, width, current):
        wf, nf = fingers(width, role in EVEN_ROLES)
        roles[role] = {"kind": kind, "l": l, "wf": wf, "nf": nf, "current": current}

    # input pair
    gm_id = budget.gm / (budget.tail / 2 * 1e-6)
    density = table.lookup(pair_kind, corner, temp, choice.pair_l, gm_id=gm_id)["id_w"]
    put("pair", pair_kind, choice.pair_l, budget.tail / 2 * 1e-6 / density, budget.tail / 2)

    # sources, cascodes and their bias devices
    share = budget.cmfb_share
    plans = (
        (0, pair_kind, pair_bias, {"tail": budget.tail, "sink": budget.branch * (1 - share),
                                   "cmfb": budget.branch * share}, {"rcas": budget.branch}),
        (1, fold_kind, fold_bias, {"src": budget.source}, {"fcas": budget.branch}),
    )
    for side, kind, bias, sources, cascodes in plans:
        l = choice.source_l[side]
        density = table.lookup(kind, corner, temp, l, gm_id=choice.source_gm_id[side], vds=0.2)["id_w"]
        put(bias["source"], kind, l, budget.bias_branch * 1e-6 / density, budget.bias_branch)
        reference = roles[bias["source"]]["wf"] * roles[bias["source"]]["nf"]
        for role, current in sources.items():
            put(role, kind, l, reference * current / budget.bias_branch, current)

        l = choice.cascode_l[side]
        density = table.lookup(kind, corner, temp, l, gm_id=choice.cascode_gm_id[side])["id_w"]
        put(bias["cascode"], kind, l, budget.bias_branch * 1e-6 / density, budget.bias_branch)
        reference = roles[bias["cascode"]]["wf"] * roles[bias["cascode"]]["nf"]
        for role, current in cascodes.items():
            put(role, kind, l, reference * current / budget.bias_branch, current)

    # diodes: cascode gate at VGS of the cascode plus VDSAT of the source plus headroom
    for side, kind, bias, source_role, cascode_role in (
            (0, pair_kind, pair_bias, "sink", "rcas"), (1, fold_kind, fold_bias, "src", "fcas")):
        cascode = roles[cascode_role]
        source = roles[source_role]
        vgs = table.lookup(kind, corner, temp, cascode["l"],
                           id_w=cascode["current"] * 1e-6 / (cascode["wf"] * cascode["nf"]))["vgs"]
        vdsat = table.lookup(kind, corner, temp, source["l"], vds=0.2,
                             id_w=source["current"] * 1e-6 / (source["wf"] * source["nf"]))["vdsat"]
        target = vgs + vdsat + choice.headroom
        for l in (1.0, 2.0, 3.0, 4.0):
            width = budget.bias_branch * 1e-6 / _vgs_at(table, kind, corner, temp, l, target)
            if width >= WF_MIN:
                break
        put(bias["diode"], kind, l, width, budget.bias_branch)

    nmir = roles["b_ndiode"]
    roles["b_nmir"] = dict(nmir)
    return {role: roles[role] for role in ROLES}


# nine-point estimate

def width(role):
    return role["wf"] * role["nf"]


def estimate(polarity, roles, table, corner, temp, budget=Budget()):
    """Hand-model figures of the sized OTA at one point, from the table only.

    The body effect of the pair and the cascodes is left out here, so the stack
    margins are optimistic by a few tens of mV; lubeloop.corners has it.
    """
    def at(name, vds):
        role = roles[name]
        # only gds depends much on VDS, and a device below 0.2 V fails its margin check anyway
        vds = min(max(vds, 0.2), 0.6)
        return table.lookup(role["kind"], corner, temp, role["l"], vds=vds,
                            id_w=role["current"] * 1e-6 / width(role))

    vdd = budget.vdd
    vcmi = budget.vcmi[polarity]
    pair_diode, fold_diode = ("b_ndiode", "b_pdiode") if polarity == "nmos" else ("b_pdiode", "b_ndiode")
    pair = at("pair", 0.4)
    fcas = at("fcas", 0.4)
    rcas = at("rcas", 0.4)

    # stack, as distances from the rail of the input pair
    pair_rail_to_input = vcmi if polarity == "nmos" else vdd - vcmi
    tail_vds = pair_rail_to_input - pair["vgs"]
    sink_vds = at(pair_diode, 0.4)["vgs"] - rcas["vgs"]
    src_vds = at(fold_diode, 0.4)["vgs"] - fcas["vgs"]
    pair_vds = vdd - src_vds - tail_vds
    fcas = at("fcas", vdd - src_vds - budget.out_cm)
    rcas = at("rcas", budget.out_cm - sink_vds)
    pair = at("pair", pair_vds)
    tail = at("tail", tail_vds)
    src = at("src", src_vds)
    sink = at("sink", sink_vds)
    cmfb = at("cmfb", sink_vds)
    out_far = vdd - src_vds - fcas["vdsat"]
    out_near = sink_vds + rcas["vdsat"]
    swing = min(out_far - budget.out_cm, budget.out_cm - out_near)
    margins = {
        "pair": pair_vds - pair["vdsat"],
        "tail": tail_vds - tail["vdsat"],
        "src": src_vds - src["vdsat"],
        "sink": sink_vds - sink["vdsat"],
        # cascode of each wide-swing bias branch sits between the source's VGS and its VDS
        "bias_fold": src["vgs"] - src_vds - fcas["vdsat"],
        "bias_pair": sink["vgs"] - sink_vds - rcas["vdsat"],
    }

    # gain
    def conductance(name, point):
        return point["gm"] / point["gm_gds"] / point["id"] * roles[name]["current"] * 1e-6

    def transconductance(name, point):
        return point["gm_id"] * roles[name]["current"] * 1e-6

    g_fold = conductance("src", src) + conductance("pair", pair)
    g_ret = conductance("sink", sink) + conductance("cmfb", cmfb)
    r_up = fcas["gm_gds"] / g_fold
    r_down = rcas["gm_gds"] / g_ret
    r_out = r_up * r_down / (r_up + r_down)
    gm = transconductance("pair", pair)
    a0 = 20 * math.log10(gm * r_out)

    # speed
    input_cap = pair["cgg"] * width(roles["pair"]) * 1e12
    fold_cap = (pair["cdd"] * width(roles["pair"]) + src["cdd"] * width(roles["src"])
                + fcas["css"] * width(roles["fcas"]))
    fold_pole = transconductance("fcas", fcas) / (2 * math.pi * fold_cap)
    tau = budget.load * 1e-12 / (budget.beta * gm) * 1e9
    loop_band = 1 / (2 * math.pi * tau * 1e-9)
    noise_factor = 1 + (transconductance("src", src) + transconductance("sink", sink)
                        + transconductance("cmfb", cmfb)) / gm

    return {
        "pair_gm_id": pair["gm_id"], "pair_vgs": pair["vgs"], "gm_ms": gm * 1e3,
        "pair_ft_ghz": pair["ft"] / 1e9, "input_cap_pf": input_cap,
        "tail_vds": tail_vds, "pair_vds": pair_vds, "src_vds": src_vds, "sink_vds": sink_vds,
        **{f"margin_{k}": v for k, v in margins.items()},
        "out_low": out_near if polarity == "nmos" else vdd - out_far,
        "out_high": out_far if polarity == "nmos" else vdd - out_near,
        "swing": swing, "a0_db": a0, "tau_ns": tau,
        "fold_pole_mhz": fold_pole / 1e6, "loop_band_mhz": loop_band / 1e6,
        "noise_factor": noise_factor,
    }


MARGINS = ("pair", "tail", "src", "sink", "bias_fold", "bias_pair")


def checks(figures, budget=Budget()):
    """Failed checks of one point, as short reasons."""
    failed = []
    for name in MARGINS:
        if figures[f"margin_{name}"] < budget.margin_min:
            failed.append(f"{name} VDS margin {figures[f'margin_{name}']:.3f} V")
    if figures["swing"] < budget.swing:
        failed.append(f"swing {figures['swing']:.3f} V")
    if figures["a0_db"] < budget.a0_min:
        failed.append(f"A0 {figures['a0_db']:.1f} dB")
    if figures["tau_ns"] > budget.tau_max * 1.005:
        failed.append(f"tau {figures['tau_ns']:.2f} ns")
    if figures["input_cap_pf"] > budget.input_cap_max:
        failed.append(f"input capacitance {figures['input_cap_pf']:.3f} pF")
    if figures["fold_pole_mhz"] < budget.fold_pole_ratio * figures["loop_band_mhz"]:
        failed.append(f"folding pole {figures['fold_pole_mhz']:.0f} MHz")
    return failed


def nine_points(polarity, roles, table, budget=Budget()):
    rows = {}
    for corner, temp in POINTS:
        try:
            figures = estimate(polarity, roles, table, corner, temp, budget)
            rows[(corner, temp)] = (figures, checks(figures, budget))
        except TableRangeError as error:
            rows[(corner, temp)] = (None, [f"outside the table: {error}"])
    return rows


def summary(rows):
    """Failure count and the worst figures over the points that could be estimated."""
    done = [f for f, _ in rows.values() if f is not None]
    worst = {}
    if done:
        worst = {
            "a0_db": min(f["a0_db"] for f in done),
            "swing": min(f["swing"] for f in done),
            "margin": min(min(f[f"margin_{n}"] for n in MARGINS) for f in done),
            "fold_ratio": min(f["fold_pole_mhz"] / f["loop_band_mhz"] for f in done),
            "input_cap_pf": max(f["input_cap_pf"] for f in done),
            "tau_ns": max(f["tau_ns"] for f in done),
        }
    return {"outside": sum(1 for f, _ in rows.values() if f is None),
            "hard": sum(1 for _, c in rows.values() for text in c if text.startswith(HARD)),
            "failures": sum(len(c) for _, c in rows.values()),
            "failed_points": sum(1 for _, c in rows.values() if c), "worst": worst}


# Stack headroom, input capacitance and leaving the table are fixed by the
# polarity itself; gain, swing and speed can still be traded by the joint sizer.
HARD = tuple(f"{name} VDS" for name in ("pair", "tail", "src", "sink", "bias_fold", "bias_pair")) + \
    ("input capacitance", "outside the table")


def pick_polarity(nmos, pmos):
    """Polarity with fewer points outside the table, then fewer hard failures,
    then fewer failures, then the better worst A0.

    Returns the polarity and a one-line reason.
    """
    for key, what in (("outside", "points outside the table"),
                      ("hard", "failed stack, input-capacitance or table checks"),
                      ("failures", "failed checks")):
        if nmos[key] != pmos[key]:
            choice = "nmos" if nmos[key] < pmos[key] else "pmos"
            other = "pmos" if choice == "nmos" else "nmos"
            ours, theirs = (nmos, pmos) if choice == "nmos" else (pmos, nmos)
            return choice, (f"the {choice.upper()} pair has {ours[key]} {what} over the nine points "
                            f"and the {other.upper()} pair {theirs[key]}")
    a_n = nmos["worst"].get("a0_db", -math.inf)
    a_p = pmos["worst"].get("a0_db", -math.inf)
    if a_n == a_p:
        raise ValueError("both polarities tie on failures and worst A0; no pick")
    choice = "nmos" if a_n > a_p else "pmos"
    return choice, (f"both fail {nmos['failures']} checks, and the {choice.upper()} pair has the "
                    f"higher worst A0 ({max(a_n, a_p):.1f} against {min(a_n, a_p):.1f} dB)")


CHOICES = {
    "source_gm_id": [(8.0, 8.0), (10.0, 8.0), (10.0, 10.0), (12.0, 10.0), (12.0, 12.0)],
    "source_l": [(1.0, 1.0), (2.0, 1.0), (1.0, 2.0), (2.0, 2.0)],
    "cascode_gm_id": [(10.0, 10.0), (12.0, 12.0), (14.0, 14.0), (16.0, 16.0)],
    "cascode_l": [(0.5, 0.5), (0.5, 0.7), (0.7, 0.7), (0.7, 1.0), (1.0, 1.0)],
    "headroom": [0.1, 0.15, 0.2],
}


def best_design(polarity, table, budget=Budget()):
    """Search the small grid of choices for the design with the fewest failed checks."""
    best = None
    for values in itertools.product(*CHOICES.values()):
        choice = Choice(**dict(zip(CHOICES, values)))
        try:
            roles = size(polarity, choice, table, budget)
        except TableRangeError:
            continue
        rows = nine_points(polarity, roles, table, budget)
        result = summary(rows)
        worst = result["worst"]
        # fewest failures, then the least of the A0 and fold-pole margins in dB
        shortfall = min(worst.get("a0_db", 0) - budget.a0_min,
                        20 * math.log10(max(worst.get("fold_ratio", 1e-3), 1e-3) / budget.fold_pole_ratio))
        key = (result["outside"], result["hard"], result["failures"], -round(shortfall, 2), -worst.get("margin", -1))
        if best is None or key < best[0]:
            best = (key, choice, roles, rows, result)
    if best is None:
        raise TableRangeError(f"no {polarity} design of the grid stays inside the table")
    return best[1:]


# sizing file

def load_sizing(path):
    """Read design/ota.toml and check its schema; raises ValueError on any fault."""
    read_sizing(path)
    return tomllib.loads(Path(path).read_text())


# comparison report

COLUMNS = (("pair_gm_id", "gm/ID", "{:.1f}"), ("pair_vgs", "VGS pair", "{:.3f}"),
           ("margin_pair", "pair VDS-VDSAT", "{:.3f}"), ("margin_tail", "tail VDS-VDSAT", "{:.3f}"),
           ("margin_src", "src VDS-VDSAT", "{:.3f}"), ("margin_sink", "sink VDS-VDSAT", "{:.3f}"),
           ("margin_bias_fold", "fold bias cascode", "{:.3f}"), ("margin_bias_pair", "pair bias cascode", "{:.3f}"),
           ("swing", "swing/side V", "{:.3f}"), ("a0_db", "A0 dB", "{:.1f}"),
           ("pair_ft_ghz", "pair fT GHz", "{:.2f}"), ("input_cap_pf", "Cin pF", "{:.3f}"),
           ("fold_pole_mhz", "fold pole MHz", "{:.0f}"), ("tau_ns", "tau ns", "{:.2f}"),
           ("noise_factor", "NF", "{:.2f}"))


def point_table(rows):
    header = "| point | " + " | ".join(c[1] for c in COLUMNS) + " | failed checks |"
    lines = [header, "|" + "---|" * (len(COLUMNS) + 2)]
    for (corner, temp), (figures, failed) in rows.items():
        cells = [c[2].format(figures[c[0]]) for c in COLUMNS] if figures else ["-"] * len(COLUMNS)
        lines.append(f"| {corner} {temp:g} C | " + " | ".join(cells) + " | "
                     + ("; ".join(failed) or "none") + " |")
    return "\n".join(lines)


def device_table(roles):
    lines = ["| role | kind | L um | wf um | nf | W um | current uA |", "|---|---|---|---|---|---|---|"]
    for role in ROLES:
        e = roles[role]
        lines.append(f"| {role} | {e['kind']} | {e['l']:.2f} | {e['wf']:.2f} | {e['nf']} | "
                     f"{e['wf'] * e['nf']:.2f} | {e['current']:g} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="polarity of the OTA's input pair")
    parser.add_argument("--tables", default=None, help="folder of the gm/ID tables")
    args = parser.parse_args(argv)
    budget = Budget()
    table = Table(args.tables) if args.tables else Table()

    # The polarity is picked on the hand model of the best grid design of each; the joint
    # sizer (lubeloop.ota_sizer) then sizes the chosen one.
    designs = {p: best_design(p, table, budget) for p in ("nmos", "pmos")}
    polarity, reason = pick_polarity(designs["nmos"][3], designs["pmos"][3])

    report = [f"# generated by lubeloop.polarity ({COMMAND}); do not edit",
              f"# hand-model figures from the gm/ID tables in tables/, budget gm {budget.gm * 1e3:.2f} mS, "
              f"load {budget.load} pF, beta {budget.beta}",
              "", f"Pick: {polarity}, because {reason}.", ""]
    for p in ("nmos", "pmos"):
        c, r, rw, res = designs[p]
        report += [f"## {p.upper()} pair, best design of the grid", "", f"Choice: {c}", "",
                   f"Failed checks: {res['failures']} at {res['failed_points']} of 9 points, "
                   f"{res['hard']} of them hard", "",
                   point_table(rw), "", device_table(r), ""]
    POLARITY_REPORT.write_text("\n".join(report))
    print(f"picked {polarity}: {reason}")


if __name__ == "__main__":
    main()
