"""Acceptance of a sized OTA on ngspice runs of its schematic with the kit's junctions and the
parasitic model: both loops, DC gain, hold ringing, operating points with the output swing and
the supply current at the nine points, the step at ss 125 C and the sampled noise at 125 C."""

import argparse
import math
import re
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lubeloop import corners, loopgain, ota, requirements, step
from lubeloop.gmid import CORNERS, TEMPS
from lubeloop.settle import SettleError
from lubeloop.sizing_file import SizingError, read_sizing

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loopgain.sp"
OP_DECK = ROOT / "benches" / "ota_op.sp"
MODEL = ROOT / "design" / "ota_wiring.toml"
POINTS = [(c, t) for c in CORNERS for t in TEMPS]
STEP_POINT = ("ss", 125)
NOISE_POINTS = [(c, 125) for c in CORNERS]
# Cs leaves the virtual ground in phase 1; 1 fF stands for the switch's own capacitance
HOLD_CS = "1f"
CS_LINE = ".param cs = 0.75p"

# The acceptance limits of the sizer (issue 9): the step leaves room for extraction under the
# settling row's 0.5 %, the gain keeps the plan's 2 dB over the row's 45 dB, every device is
# saturated at the common mode and at plus and minus the swing, and the supply leaves the
# budget's room for the reference-switch drivers under the row's 600 uA. The corner check's
# screen keeps its 50 mV of VDS over VDSAT (lubeloop.corners).
LIMITS = {
    "step_pct": (0.35, "max", "% of a full-scale step left at the falling edge of phi2, ss 125 C"),
    "pm2_deg": (65.0, "min", "degrees of phase-2 margin"),
    "pm1_deg": (40.0, "min", "degrees of hold-loop margin"),
    "ring_pct": (0.1, "max", "% of the phase-2 step still moving when phi1 falls"),
    "a0_db": (47.0, "min", "dB of DC gain"),
    "margin_v": (0.0, "min", "V of VDS over VDSAT of every device at the common mode"),
    "swing_margin_v": (0.0, "min", "V of VDS over VDSAT of every device at plus and minus the swing"),
    "noise_uv": (60.0, "max", "uVrms in band, input-referred, with kT/C and the flicker allowance"),
    "supply_ua": (565.0, "max", "uA of the OTA with its bias"),
}


# parasitic model and sizing

def read_model(path=MODEL):
    """Wiring capacitance per side in F: {fold, out, vg}, from the file the corner check reads."""
    try:
        return corners.read_wiring(path)
    except corners.CornerError as error:
        raise SettleError(f"parasitic model: {error}") from None


def bench_levels(sizing_path):
    """vcmi and the output common mode the benches run at, from the sizing's [budget]."""
    try:
        with open(sizing_path, "rb") as handle:
            budget = tomllib.load(handle).get("budget", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{sizing_path}: {error}") from None
    levels = {}
    for key in ("vcmi", "out_cm"):
        value = budget.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1.2:
            raise SizingError(f"{sizing_path}: [budget] {key} is missing or not a level inside the supply")
        levels[key] = float(value)
    return {"vcmi": levels["vcmi"], "vcm": levels["out_cm"]}


# loops

def loop_deck(netlist_text, corner, temp, hold=False, pdk_root=None, params=None):
    body = DECK.read_text().splitlines()
    if hold:
        if CS_LINE not in body:
            raise SettleError(f"{DECK} has no line '{CS_LINE}' to change for the hold loop")
        body = [f".param cs = {HOLD_CS}" if line == CS_LINE else line for line in body]
    body = step.set_params(body, params or {})
    return step.deck(netlist_text, corner, temp, pdk_root, body)


def loop(sizing_path, corner, temp, hold=False, workdir=None, wiring=None):
    """A0, crossover and margin of the phase-2 loop, or of the hold loop, at one point."""
    text = loop_deck(step.netlist(sizing_path, wiring), corner, temp, hold,
                     params=bench_levels(sizing_path))
    with tempfile.TemporaryDirectory(prefix="ota_loop_", dir=workdir) as folder:
        step.simulate(text, folder, f"loop gain at {corner} {temp} C")
        return loopgain.measure(folder)


# operating point with the output swing

def _values(stdout):
    values = {}
    for line in stdout.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values


def operating_point(sizing_path, corner, temp, swing=0.0, workdir=None, wiring=None):
    """Supply current in uA and |VDS| - |VDSAT| of every device, with outp at the common mode
    plus swing and outn at the common mode less swing."""
    polarity, _ = read_sizing(sizing_path)
    probes = {d.name: f"@m.xdut.x{d.name}.msky130_fd_pr__{d.kind}" for d in ota.devices(polarity)}
    body = step.set_params(OP_DECK.read_text().splitlines(), dict(bench_levels(sizing_path), vswing=swing))
    at = body.index("op")
    body[at + 1:at + 1] = ["print v(outp) v(outn) i(vsupply)"] + [
        f"print {inner}[vds] {inner}[vdsat]" for inner in probes.values()]
    text = step.deck(step.netlist(sizing_path, wiring), corner, temp, body=body)
    with tempfile.TemporaryDirectory(prefix="ota_op_", dir=workdir) as folder:
        values = _values(step.simulate(text, folder, f".op at {corner} {temp} C"))
    try:
        outp, outn, supply = values["v(outp)"], values["v(outn)"], values["i(vsupply)"]
        margins = {name: abs(values[f"{inner}[vds]"]) - abs(values[f"{inner}[vdsat]"])
                   for name, inner in probes.items()}
    except KeyError as missing:
        raise SettleError(f"the .op at {corner} {temp} C printed no {missing}") from None
    if abs((outp - outn) / 2 - swing) > 0.01:
        raise SettleError(f"the bench held the outputs {(outp - outn) / 2:+.3f} V apart per side at "
                          f"{corner} {temp} C, not {swing:+.3f} V")
    return {"supply_ua": -supply * 1e6, "margins": margins}


# sampled noise

def noise(sizing_path, corner, temp, osr, workdir=None, wiring=None):
    """In-band input-referred noise of the OTA in uVrms, sampled in phase 2.

    The .noise run integrates the noise of the differential voltage across the two Ci from 1 kHz
    to 100 GHz in the phase-2 network of the loopgain bench. That voltage is what the integrator
    keeps when phi2 falls. It is referred to the input by Cs/Ci and spread over the Nyquist band,
    so the in-band part is divided by the oversampling ratio."""
    body = step.set_params(DECK.read_text().splitlines(), bench_levels(sizing_path))
    cs = ci = None
    for line in body:
        m = re.match(r"^\.param\s+(cs|ci)\s*=\s*([0-9.]+)p\s*$", line)
        if m:
            value = float(m.group(2)) * 1e-12
            cs, ci = (value, ci) if m.group(1) == "cs" else (cs, value)
    if cs is None or ci is None:
        raise SettleError(f"{DECK} sets no cs or ci in pF")
    body = body[:body.index(".control")] + [
        "* voltage across cip less that across cin: outp - vgn - (outn - vgp)",
        "eqa qa 0 outp vgn 1",
        "eqb qci qa vgp outn 1",
        ".control", "set num_threads = 1", "op",
        "noise v(qci) vxp dec 40 1k 100g",
        "setplot noise2", "print onoise_total", ".endc", ".end"]
    text = step.deck(step.netlist(sizing_path, wiring), corner, temp, body=body)
    with tempfile.TemporaryDirectory(prefix="ota_noise_", dir=workdir) as folder:
        values = _values(step.simulate(text, folder, f".noise at {corner} {temp} C"))
    total = values.get("onoise_total")
    if total is None or not math.isfinite(total) or total <= 0:
        raise SettleError(f"the .noise run at {corner} {temp} C printed no onoise_total")
    return total / (cs / ci) / math.sqrt(osr) * 1e6


def total_noise(ota_uv, temp, needs):
    """OTA noise with kT/C of both phases for the required Cs and the flicker allowance, uVrms."""
    ktc = requirements.ktc_noise(needs["capacitors"]["cs_pf"] * 1e-12, needs["design_case"]["osr"], temp) * 1e6
    return math.sqrt(ota_uv ** 2 + ktc ** 2 + needs["noise"]["flicker_uvrms"] ** 2)


# all of it

class RunFailure:
    def __init__(self, reason):
        self.reason = reason


# the points of a quick run, where the rows most often bind
QUICK_POINTS = [("ss", 125), ("ff", 125), ("tt", 125), ("ss", -40), ("tt", -40)]


def acceptance(sizing_path, wiring, needs, workers=2, workdir=None, swing=0.15, quick=False):
    """Every simulated figure of a sizing and the list of rows it misses. A quick run takes the
    loops and operating points at QUICK_POINTS only, the noise at ff 125 C and no hold run; it
    ranks candidates and never accepts one."""
    osr = needs["design_case"]["osr"]
    points = QUICK_POINTS if quick else POINTS
    noise_points = [("ff", 125)] if quick else NOISE_POINTS
    jobs = []
    for point in points:
        jobs += [("phase2", point), ("hold", point)] + ([] if quick else [("ring", point)])
        jobs += [(("op", offset), point) for offset in (0.0, swing, -swing)]
    jobs += [("step", STEP_POINT)] + [("noise", point) for point in noise_points]

    def run(job):
        kind, (corner, temp) = job
        if kind in ("phase2", "hold"):
            return loop(sizing_path, corner, temp, kind == "hold", workdir, wiring)
        if kind == "ring":
            return step.ringing(sizing_path, corner, temp, workdir, bench_levels(sizing_path), wiring)
        if kind == "step":
            return step.run(sizing_path, corner, temp, workdir, bench_levels(sizing_path), wiring)[0]
        if kind == "noise":
            return noise(sizing_path, corner, temp, osr, workdir, wiring)
        return operating_point(sizing_path, corner, temp, kind[1], workdir, wiring)

    def attempt(job):
        # a run that fails is a failed row, named with its point, never a pass
        try:
            return run(job)
        except (SettleError, loopgain.BenchError) as error:
            return RunFailure(f"{job[0] if isinstance(job[0], str) else 'op'} at {job[1][0]} {job[1][1]} C "
                              f"did not run: {str(error).splitlines()[0]}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(attempt, jobs)))
    broken = [r.reason for r in results.values() if isinstance(r, RunFailure)]
    if broken:
        return {"points": {}, "step_pct": math.nan, "noise_ota_uv": {}, "noise_uv": math.nan,
                "noise_point": STEP_POINT, "failures": broken}

    rows = {}
    for point in points:
        ops = {offset: results[(("op", offset), point)] for offset in (0.0, swing, -swing)}
        centre = ops[0.0]["margins"]
        low = min(centre, key=centre.get)
        extremes = [(m, name, offset) for offset in (swing, -swing)
                    for name, m in ops[offset]["margins"].items()]
        worst = min(extremes)
        rows[point] = {
            "a0_db": results[("phase2", point)]["a0_db"],
            "fc2_mhz": results[("phase2", point)]["ugf_hz"] / 1e6,
            "pm2_deg": results[("phase2", point)]["pm_deg"],
            "fc1_mhz": results[("hold", point)]["ugf_hz"] / 1e6,
            "pm1_deg": results[("hold", point)]["pm_deg"],
            "ring_pct": 0.0 if quick else results[("ring", point)],
            "margin_v": centre[low], "margin_device": low,
            "swing_margin_v": worst[0], "swing_device": f"{worst[1]} at {worst[2]:+.2f} V",
            "supply_ua": max(op["supply_ua"] for op in ops.values()),
            "margins": centre,
        }
    noise_rows = {point: results[("noise", point)] for point in noise_points}
    noisy = max(noise_rows, key=noise_rows.get)
    figures = {
        "points": rows,
        "step_pct": results[("step", STEP_POINT)],
        "noise_ota_uv": noise_rows,
        "noise_uv": total_noise(noise_rows[noisy], noisy[1], needs),
        "noise_point": noisy,
    }
    figures["failures"] = failures(figures)
    return figures


def failures(figures, limits=LIMITS):
    """Short reasons of every acceptance row that a sizing misses."""
    failed = []

    def judge(key, value, where):
        limit, sense, _ = limits[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            failed.append(f"{key} is not a number {where}")
        elif (sense == "min" and value < limit) or (sense == "max" and value > limit):
            failed.append(f"{key} {value:.4g} {'under' if sense == 'min' else 'over'} {limit:g} {where}")

    judge("step_pct", figures["step_pct"], "at ss 125 C")
    judge("noise_uv", figures["noise_uv"], f"at {figures['noise_point'][0]} {figures['noise_point'][1]} C")
    for (corner, temp), row in figures["points"].items():
        where = f"at {corner} {temp} C"
        for key in ("pm2_deg", "pm1_deg", "ring_pct", "a0_db", "supply_ua"):
            judge(key, row[key], where)
        judge("margin_v", row["margin_v"], f"({row['margin_device']}) {where}")
        judge("swing_margin_v", row["swing_margin_v"], f"({row['swing_device']}) {where}")
    return failed


def _shown(path):
    """A path as the report prints it: relative to the project where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def report(figures, sizing_path, model_path):
    model_path = _shown(model_path)
    lines = [f"# generated by lubeloop.accept (python3 -m lubeloop.accept {sizing_path}); do not edit",
             "# ngspice on the schematic with drawn-finger junctions and the parasitic model of "
             f"{model_path}: benches/loopgain.sp (hold loop: Cs = {HOLD_CS}), benches/ota_step.sp, "
             "benches/ota_op.sp", "",
             "| point | A0 dB | phase-2 fc MHz | phase-2 PM deg | hold fc MHz | hold PM deg | "
             "hold ringing % | least VDS-VDSAT mV | at +-swing mV | supply uA |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, temp), r in figures["points"].items():
        lines.append(f"| {corner} {temp} | {r['a0_db']:.1f} | {r['fc2_mhz']:.0f} | {r['pm2_deg']:.1f} | "
                     f"{r['fc1_mhz']:.0f} | {r['pm1_deg']:.1f} | {r['ring_pct']:.4f} | "
                     f"{r['margin_v'] * 1e3:.0f} ({r['margin_device']}) | "
                     f"{r['swing_margin_v'] * 1e3:.0f} ({r['swing_device']}) | {r['supply_ua']:.1f} |")
    noise = ", ".join(f"{c} {t} C {v:.1f}" for (c, t), v in figures["noise_ota_uv"].items())
    lines += ["", f"Step at ss 125 C: {figures['step_pct']:.3f} % left at the falling edge of phi2.",
              f"OTA noise in band, input-referred, uVrms: {noise}; with kT/C and the flicker "
              f"allowance {figures['noise_uv']:.1f} uVrms at {figures['noise_point'][0]} "
              f"{figures['noise_point'][1]} C.",
              "", "Rows missed: " + ("; ".join(figures["failures"]) or "none") + "."]
    points = list(figures["points"])
    lines += ["", "## VDS - VDSAT of every device at the common mode (mV)", "",
              "| device | " + " | ".join(f"{c} {t}" for c, t in points) + " |",
              "|---|" + "---|" * len(points)]
    for name in figures["points"][points[0]]["margins"]:
        lines.append(f"| {name} | " + " | ".join(f"{figures['points'][p]['margins'][name] * 1e3:.0f}"
                                                 for p in points) + " |")
    return "\n".join(lines) + "\n"


def device_margins(path):
    """{device: [VDS - VDSAT in mV at each point]} from the device table of a written report."""
    text = Path(path).read_text()
    title = "## VDS - VDSAT of every device"
    if title not in text:
        raise SettleError(f"{path} has no section '{title}'")
    rows = {}
    for line in text[text.index(title):].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == len(POINTS) + 1 and cells[0].startswith("m"):
            try:
                rows[cells[0]] = [float(c) for c in cells[1:]]
            except ValueError:
                raise SettleError(f"{path}: unreadable row {line.strip()!r}") from None
    if not rows:
        raise SettleError(f"{path}: the device table is empty")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lubeloop.accept", description=__doc__.splitlines()[0])
    parser.add_argument("sizing", type=Path)
    parser.add_argument("--model", type=Path, default=MODEL, help="parasitic model, fF per net")
    parser.add_argument("--requirements", type=Path, default=requirements.OUTPUT)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report", type=Path, help="also write the table to this file")
    args = parser.parse_args(argv)
    try:
        wiring = read_model(args.model)
        needs = requirements.load(args.requirements)
        figures = acceptance(args.sizing, wiring, needs, args.workers)
    except (SettleError, SizingError, loopgain.BenchError, requirements.RequirementsError, OSError) as failure:
        print(f"accept: error: {failure}", file=sys.stderr)
        return 2
    text = report(figures, args.sizing, args.model)
    print(text, end="")
    if args.report:
        args.report.write_text(text)
    return 1 if figures["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
