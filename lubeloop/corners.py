"""Corner check: every row the OTA must hold in the integrator, predicted from the gm/ID tables
at the nine corner and temperature points."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lubeloop import committed, gmid, requirements
from lubeloop.gmid import CORNERS, TEMPS, Table, TableError, TableRangeError
from lubeloop.sizing_file import SizingError, read_sizing

ROOT = Path(__file__).resolve().parent.parent
WIRING = ROOT / "design" / "ota_wiring.toml"
REPORT = ROOT / "design" / "ota_corners.txt"
COMMAND = "python3 -m lubeloop.corners"
POINTS = [(c, t) for c in CORNERS for t in TEMPS]
VDS_RANGE = (gmid.VDS[0], gmid.VDS[-1])
VSB_RANGE = (gmid.VSB[0], gmid.VSB[-1])
BOLTZMANN = 1.380649e-23


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Network:
    """The integrator around the OTA, per side, in F."""
    cs: float = 0.742e-12
    ci: float = 0.248e-12
    load: float = 0.15e-12          # next stage, outside the block
    cc: float = 0.05e-12            # CMFB capacitor on each output
    vdd: float = 1.2
    vcmi: float = 0.9
    out_cm: float = 0.6
    swing: float = 0.15
    osr: int = 16
    flicker: float = 10e-6          # V rms in band, allowance
    wiring: dict = field(default_factory=dict)   # F, the keys of MODEL_KEYS


# Limits of each row. DC gain, noise and supply follow the specification less the plan's
# margins; the loop rows are the budget after the first extraction.
LIMITS = {
    "margin": (0.05, "min", "V of VDS over VDSAT at the operating point"),
    "swing": (0.15, "min", "V per side with every output device saturated"),
    "a0_db": (47.0, "min", "dB, the spec's 45 dB and the plan's 2 dB for the full cell"),
    "input_pf": (0.15, "max", "pF of pair input capacitance per side"),
    "fc2_mhz": (120.0, "min", "MHz crossover of the phase-2 loop"),
    "pm2_deg": (65.0, "min", "degrees of phase-2 margin"),
    "pm1_deg": (40.0, "min", "degrees of hold-loop margin"),
    "noise_uv": (60.0, "max", "uVrms in band, input-referred"),
    "supply_ua": (565.0, "max", "uA of OTA and bias, leaving room for the reference drivers"),
}


# inputs

def read_design(path):
    """(polarity, {role: size with current in uA}) of a sizing file."""
    polarity, sizes = read_sizing(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    for role, size in sizes.items():
        current = data["role"][role].get("current")
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not current > 0:
            raise SizingError(f"{path}: role.{role} has no positive current")
        size["current"] = float(current)
    budget = data.get("budget", {})
    for key in ("vcmi", "out_cm", "swing"):
        value = budget.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path}: [budget] {key} is missing or not a number")
    return polarity, sizes, budget


MODEL_KEYS = {"wiring_ff": ("fold", "out", "vg"),
              "coupling_ff": ("fold_fold", "fold_own_out", "fold_other_out")}


def read_wiring(path=WIRING):
    """The parasitic model in F, from a file of fF values: wiring to ground per net and side
    (fold, out, vg) and the couplings of the folding nodes (fold_fold, fold_own_out,
    fold_other_out)."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read wiring file {path}: {error}") from None
    wiring = {}
    for table, keys in MODEL_KEYS.items():
        values = data.get(table)
        if not isinstance(values, dict):
            raise CornerError(f"{path}: no table [{table}]")
        unknown = sorted(set(values) - set(keys))
        if unknown:
            raise CornerError(f"{path}: [{table}] has unknown keys {', '.join(unknown)}")
        for key in keys:
            value = values.get(key)
            if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                    or value < 0):
                raise CornerError(f"{path}: [{table}] {key} is missing or not a number of at least 0")
            wiring[key] = value * 1e-15
    return wiring


def network(budget, wiring, requirements_path=requirements.OUTPUT, limits_path=requirements.LIMITS):
    needs = requirements.load(requirements_path)
    return Network(cs=needs["capacitors"]["cs_pf"] * 1e-12, ci=needs["capacitors"]["ci_pf"] * 1e-12,
                   vcmi=budget["vcmi"], out_cm=budget["out_cm"], swing=budget["swing"],
                   osr=needs["design_case"]["osr"],
                   flicker=needs["noise"]["flicker_uvrms"] * 1e-6, wiring=wiring)


# the model

def width(size):
    return size["wf"] * size["nf"]


def _look(table, size, corner, temp, vds, vsb=0.0, settle=False):
    """One device at its design current. While an operating point settles, VDS and VSB are held
    inside the table, so that only the settled point can fail on the table's range."""
    if settle:
        vds = min(max(vds, VDS_RANGE[0]), VDS_RANGE[1])
        vsb = min(max(vsb, VSB_RANGE[0]), VSB_RANGE[1])
    return table.lookup(size["kind"], corner, temp, size["l"], id_w=size["current"] * 1e-6 / width(size),
                        vds=vds, vsb=vsb)


def _diode(table, size, corner, temp):
    """A diode-connected device: VDS equals VGS."""
    vds = 0.5
    for _ in range(8):
        vds = _look(table, size, corner, temp, vds, settle=True)["vgs"]
    return _look(table, size, corner, temp, vds)


def _stacked(table, size, corner, temp, gate, drain):
    """A device whose source rides below its gate: (point, source level), both from its own rail."""
    source = max(gate - 0.5, 0.0)
    for _ in range(10):
        source = gate - _look(table, size, corner, temp, drain - source, source, settle=True)["vgs"]
    point = _look(table, size, corner, temp, drain - source, source)
    return point, gate - point["vgs"]


def crossover(a0, pole1, pole2, lower=1e5, upper=1e11):
    """Unity-gain frequency and phase margin of a0 / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    def magnitude(f):
        return a0 / math.sqrt((1 + (f / pole1) ** 2) * (1 + (f / pole2) ** 2))
    if a0 <= 1 or magnitude(upper) > 1:
        raise CornerError("the loop gain does not cross unity between 100 kHz and 100 GHz")
    low, high = lower, upper
    if magnitude(low) < 1:
        raise CornerError("the loop gain is under unity at 100 kHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    fc = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(fc / pole1) + math.atan(fc / pole2))
    return fc, margin


def predict(polarity, sizes, net, table, corner, temp):
    """Every figure of one point; TableRangeError names the device, point and axis."""
    if polarity != "nmos":
        raise CornerError("the corner check models the NMOS-pair OTA only")
    vdd = net.vdd
    s = sizes

    # bias network; NMOS levels from vss, PMOS levels from vdd
    nref = _diode(table, s["b_nref"], corner, temp)
    vbr = nref["vgs"]
    ndiode = _diode(table, s["b_ndiode"], corner, temp)
    vbnc = ndiode["vgs"]
    pdiode = _diode(table, s["b_pdiode"], corner, temp)
    vbpc = pdiode["vgs"]
    nsink = _look(table, s["b_nsink"], corner, temp, 0.2)
    ncas, bn_mid = _stacked(table, s["b_ncas"], corner, temp, vbnc, nsink["vgs"])
    nsink = _look(table, s["b_nsink"], corner, temp, bn_mid)
    vbn = nsink["vgs"]
    psrc = _look(table, s["b_psrc"], corner, temp, 0.2)
    pcas, bp_mid = _stacked(table, s["b_pcas"], corner, temp, vbpc, psrc["vgs"])
    psrc = _look(table, s["b_psrc"], corner, temp, bp_mid)
    vbp = psrc["vgs"]
    nsrcc, bn_top = _stacked(table, s["b_pcas"], corner, temp, vbpc, vdd - vbn)
    nmir = _look(table, s["b_nmir"], corner, temp, vdd - vbp)
    pdmir = _look(table, s["b_nmir"], corner, temp, vdd - vbpc)
    csrc = _look(table, s["b_psrc"], corner, temp, vdd - vbnc)

    # signal path at the output common mode
    rcas, ret = _stacked(table, s["rcas"], corner, temp, vbnc, net.out_cm)
    fcas, fold_drop = _stacked(table, s["fcas"], corner, temp, vbpc, vdd - net.out_cm)
    fold = vdd - fold_drop
    source = 0.3
    for _ in range(10):
        source = net.vcmi - _look(table, s["pair"], corner, temp, fold - source, source, settle=True)["vgs"]
    pair = _look(table, s["pair"], corner, temp, fold - source, source)
    source = net.vcmi - pair["vgs"]
    tail = _look(table, s["tail"], corner, temp, source)
    src = _look(table, s["src"], corner, temp, fold_drop)
    sink = _look(table, s["sink"], corner, temp, ret)
    cmfb = _look(table, s["cmfb"], corner, temp, ret)
    nsrc = _look(table, s["b_psrc"], corner, temp, bn_top)

    # VDS - VDSAT of every device, named as in the netlist
    margins = {
        "m_pair": fold - source - pair["vdsat"], "m_tail": source - tail["vdsat"],
        "m_src": fold_drop - src["vdsat"], "m_fcas": vdd - net.out_cm - fold_drop - fcas["vdsat"],
        "m_rcas": net.out_cm - ret - rcas["vdsat"], "m_sink": ret - sink["vdsat"],
        "m_cmfb": ret - cmfb["vdsat"],
        "mb_nref": vbr - nref["vdsat"], "mb_ndiode": vbnc - ndiode["vdsat"],
        "mb_csrc": vdd - vbnc - csrc["vdsat"], "mb_pmir": vdd - vbp - nmir["vdsat"],
        "mb_pcas": vbp - bp_mid - pcas["vdsat"], "mb_psrc": bp_mid - psrc["vdsat"],
        "mb_pdmir": vdd - vbpc - pdmir["vdsat"], "mb_pdiode": vbpc - pdiode["vdsat"],
        "mb_nsrc": bn_top - nsrc["vdsat"], "mb_nsrcc": vdd - vbn - bn_top - nsrcc["vdsat"],
        "mb_ncas": vbn - bn_mid - ncas["vdsat"], "mb_nsink": bn_mid - nsink["vdsat"],
    }
    out_high = vdd - fold_drop - fcas["vdsat"]
    out_low = ret + rcas["vdsat"]
    swing = min(out_high - net.out_cm, net.out_cm - out_low)

    # gain, with the body effect of both cascodes
    def current(role):
        return s[role]["current"] * 1e-6

    def g(role, point):
        return point["gds"] * width(s[role])

    def gm(role, point):
        return point["gm"] * width(s[role])

    g_fold = g("src", src) + g("pair", pair)
    g_return = g("sink", sink) + g("cmfb", cmfb)
    r_up = (gm("fcas", fcas) + fcas["gmb"] * width(s["fcas"])) / g("fcas", fcas) / g_fold
    r_down = (gm("rcas", rcas) + rcas["gmb"] * width(s["rcas"])) / g("rcas", rcas) / g_return
    r_out = r_up * r_down / (r_up + r_down)
    gm_pair = gm("pair", pair)
    a0 = gm_pair * r_out

    # capacitances, the drawn fingers' junctions are in cdd and css
    input_cap = pair["cgg"] * width(s["pair"])
    wired = net.wiring.get
    fold_cap = (pair["cdd"] * width(s["pair"]) + src["cdd"] * width(s["src"])
                + fcas["css"] * width(s["fcas"]) + wired("fold", 0.0))
    own_out = fcas["cdd"] * width(s["fcas"]) + rcas["cdd"] * width(s["rcas"]) + wired("out", 0.0)

    # couplings in the differential half circuit
    # fold_fold counts twice on each folding node, because fold_p moves opposite to fold_n. A
    # capacitor C from a folding node to an output loads the folding node with C and draws its
    # current from the output, and the cascode passes the share gm/(gm + g_fold) of that current
    # on to the output that moves with the folding node (outn for fold_n). The output thus
    # carries (1 - share) C for fold_own_out and (1 + share) C for fold_other_out, whose output
    # moves opposite. The zero each leaves near gm/C is not in the two-pole model.
    gm_up = gm("fcas", fcas) + fcas["gmb"] * width(s["fcas"])
    passed = gm_up / (gm_up + g_fold)
    fold_cap += 2 * wired("fold_fold", 0.0) + wired("fold_own_out", 0.0) + wired("fold_other_out", 0.0)
    own_out += (1 - passed) * wired("fold_own_out", 0.0) + (1 + passed) * wired("fold_other_out", 0.0)
    virtual = input_cap + net.wiring.get("vg", 0.0)
    beta2 = net.ci / (net.ci + net.cs + virtual)
    beta1 = net.ci / (net.ci + virtual)
    load2 = net.load + net.cc + own_out + net.ci * (1 - beta2)
    load1 = net.load + net.cc + own_out + net.ci * (1 - beta1)

    # two poles: the output and the folding node
    fold_pole = (gm("fcas", fcas) + fcas["gmb"] * width(s["fcas"])) / (2 * math.pi * fold_cap)
    fc2, pm2 = crossover(beta2 * a0, 1 / (2 * math.pi * r_out * load2), fold_pole)
    fc1, pm1 = crossover(beta1 * a0, 1 / (2 * math.pi * r_out * load1), fold_pole)

    # noise of the plan: 2kT gamma NF beta/(C_Leff OSR), plus kT/C and the flicker allowance
    kelvin = temp + 273.15
    thermal_pair = pair["gamma"] * gm_pair
    noise_factor = 1 + (src["gamma"] * gm("src", src) + sink["gamma"] * gm("sink", sink)
                        + cmfb["gamma"] * gm("cmfb", cmfb)) / thermal_pair
    ota = math.sqrt(2 * BOLTZMANN * kelvin * pair["gamma"] * noise_factor * beta2 / (load2 * net.osr))
    ktc = math.sqrt(4 * BOLTZMANN * kelvin / (net.cs * net.osr))
    noise = math.sqrt(ota ** 2 + ktc ** 2 + net.flicker ** 2)

    # ibias, and the branches of vbp (b_nmir), vbpc (b_pdiode), vbn (b_nsink) and vbnc (b_ndiode)
    supply = 2 * current("src") + sum(current(r) for r in ("b_nref", "b_nmir", "b_pdiode", "b_nsink", "b_ndiode"))

    return {
        "margins": margins, "swing": swing, "a0_db": 20 * math.log10(a0),
        "input_pf": input_cap * 1e12, "beta2": beta2, "beta1": beta1,
        "load2_pf": load2 * 1e12, "load1_pf": load1 * 1e12,
        "fc2_mhz": fc2 / 1e6, "pm2_deg": pm2, "fc1_mhz": fc1 / 1e6, "pm1_deg": pm1,
        "fold_mhz": fold_pole / 1e6, "gamma": pair["gamma"], "noise_factor": noise_factor,
        "ota_uv": ota * 1e6, "noise_uv": noise * 1e6, "supply_ua": supply * 1e6,
        "nodes": {"tail": source, "fold": fold, "ret": ret, "vbn": vbn, "vbnc": vbnc, "vbr": vbr,
                  "vbp": vdd - vbp, "vbpc": vdd - vbpc, "bn_mid": bn_mid, "bp_mid": vdd - bp_mid},
    }


def failures(figures, limits=LIMITS):
    """Short reasons of every row that misses its limit."""
    failed = []
    low = min(figures["margins"], key=lambda name: figures["margins"][name])
    least, sense, _ = limits["margin"]
    if figures["margins"][low] < least:
        bad = [f"{n} {v * 1e3:.0f} mV" for n, v in figures["margins"].items() if v < least]
        failed.append("VDS - VDSAT under 50 mV: " + ", ".join(bad))
    for key, (limit, sense, what) in limits.items():
        if key == "margin":
            continue
        value = figures["swing"] if key == "swing" else figures[key]
        if (sense == "min" and not value >= limit) or (sense == "max" and not value <= limit):
            failed.append(f"{key} {value:.3g} {'under' if sense == 'min' else 'over'} {limit:g}")
    return failed


def check(polarity, sizes, net, table, points=POINTS):
    """{point: (figures or None, failures)}; a lookup outside the table is a failed row."""
    rows = {}
    for corner, temp in points:
        try:
            figures = predict(polarity, sizes, net, table, corner, temp)
            rows[(corner, temp)] = (figures, failures(figures))
        except TableRangeError as error:
            rows[(corner, temp)] = (None, [f"outside the table: {error}"])
        except CornerError as error:
            rows[(corner, temp)] = (None, [str(error)])
    return rows


def worst(rows, key, sense):
    """(point, value) of the least (sense min) or greatest (max) figure over the rows that have one."""
    done = [(point, figures[key]) for point, (figures, _) in rows.items() if figures is not None]
    if not done:
        raise CornerError(f"no point has a figure for {key}")
    pick = min if sense == "min" else max
    return pick(done, key=lambda item: item[1])


COLUMNS = (("least margin mV", lambda f: min(f["margins"].values()) * 1e3, "{:.0f}"),
           ("swing mV", lambda f: f["swing"] * 1e3, "{:.0f}"),
           ("A0 dB", lambda f: f["a0_db"], "{:.1f}"),
           ("Cin pF", lambda f: f["input_pf"], "{:.3f}"),
           ("beta 2/1", lambda f: f"{f['beta2']:.3f}/{f['beta1']:.3f}", "{}"),
           ("load 2/1 pF", lambda f: f"{f['load2_pf']:.3f}/{f['load1_pf']:.3f}", "{}"),
           ("fc2 MHz", lambda f: f["fc2_mhz"], "{:.0f}"),
           ("PM2 deg", lambda f: f["pm2_deg"], "{:.1f}"),
           ("fc1 MHz", lambda f: f["fc1_mhz"], "{:.0f}"),
           ("PM1 deg", lambda f: f["pm1_deg"], "{:.1f}"),
           ("fold MHz", lambda f: f["fold_mhz"], "{:.0f}"),
           ("noise uV", lambda f: f["noise_uv"], "{:.1f}"),
           ("supply uA", lambda f: f["supply_ua"], "{:.0f}"))


def render(rows, source):
    lines = [f"# generated by lubeloop.corners ({COMMAND} {source}); do not edit",
             "# table estimates for screening; the sizer closes on simulation",
             "",
             "| point | " + " | ".join(name for name, _, _ in COLUMNS) + " | failures |",
             "|---" * (len(COLUMNS) + 2) + "|"]
    for (corner, temp), (figures, failed) in rows.items():
        if figures is None:
            cells = ["-"] * len(COLUMNS)
        else:
            cells = [form.format(get(figures)) for _, get, form in COLUMNS]
        lines.append(f"| {corner} {temp} | " + " | ".join(cells) + " | "
                     + ("; ".join(failed) or "none") + " |")
    failed_points = sum(1 for _, failed in rows.values() if failed)
    lines += ["", f"{failed_points} of {len(rows)} points fail."]
    return "\n".join(lines) + "\n"


def compare(text, path):
    """0 when the committed report at path reads exactly as text, else 1; 2 when it cannot be read."""
    return committed.compare(text, path, "corners", "the corner check")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("sizing", type=Path)
    parser.add_argument("--wiring", type=Path, default=WIRING)
    parser.add_argument("--tables", type=Path, default=gmid.FOLDER)
    parser.add_argument("--requirements", type=Path, default=requirements.OUTPUT)
    output = parser.add_mutually_exclusive_group()
    output.add_argument("--report", type=Path, help="also write the table to this file")
    output.add_argument("--check", type=Path, metavar="REPORT",
                        help="compare the table with this committed report instead of printing it")
    args = parser.parse_args(argv)
    try:
        polarity, sizes, budget = read_design(args.sizing)
        net = network(budget, read_wiring(args.wiring), args.requirements)
        table = Table(args.tables)
    except (SizingError, CornerError, TableError, requirements.RequirementsError) as error:
        print(f"corners: error: {error}", file=sys.stderr)
        return 2
    rows = check(polarity, sizes, net, table)
    text = render(rows, args.sizing)
    if args.check:
        return compare(text, args.check)
    print(text, end="")
    if args.report:
        args.report.write_text(text)
    return 1 if any(failed for _, failed in rows.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
