"""Held-clock operating points of the integrator: its current from vdd with the clocks held in
each phase, the OTA's share of it and the leakage of the rest."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lubeloop import balance, committed, step

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "integrator.spice"
REPORT = ROOT / "design" / "integrator_held.txt"
RUNS = ROOT / "build" / "held"
COMMAND = "python3 -m lubeloop.held"
RECORD = "held.txt"

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
POINTS = [(corner, temp) for corner in CORNERS for temp in TEMPS]
CHECK_POINTS = [("ff", 125), ("tt", 27)]
PHASES = (1, 2)

# The gates are gated by phi2d, high from 7.8125 to 15.525 ns of the 15.625 ns period, so phase 2
# weighs its share of the period and phase 1 the rest.
PERIOD = 15.625e-9
PHI2D_HIGH = 15.525e-9 - 7.8125e-9
WEIGHTS = {1: 1 - PHI2D_HIGH / PERIOD, 2: PHI2D_HIGH / PERIOD}

LEAK_LIMIT_UA = 10.0
LEAK_POINT = ("ff", 125)
BALANCE_LIMIT_MV = balance.TOLERANCE * 1e3

# tolerance of --check against the committed report
CHECK_SHARE = 0.02
CHECK_LEAK_UA = 0.2

# levels, V and A
VDD = 1.2
VCM = 0.6
VREFP = 0.9
VREFN = 0.3
VCMI = 0.9
IBIAS = 10e-6
BITS = 31
CODE = 16

OTA_INSTANCE = "x_ota"
OTA_SUPPLY = "vdd_ota_meter"
METER = "vmeter_ota"

# record columns, in the order the deck writes them
COLUMNS = ("idd", "iota", "iref", "out_cm", "cmc_level", "cmb_level", "vcm_level")


class HeldError(Exception):
    pass


@dataclass(frozen=True)
class Held:
    """One held run; currents in A, levels in V."""
    corner: str
    temp: float
    phase: int
    idd: float
    ota: float
    reference: float
    out_cm: float
    cmc: float
    cmb: float
    vcm: float
    seconds: float = math.nan

    @property
    def leak(self):
        return self.idd - self.ota - self.reference

    @property
    def balance_error(self):
        return abs(self.out_cm - (self.vcm + self.cmc - self.cmb))


# netlist

def logical_lines(lines):
    """(first, last, text) of each statement, continuation lines joined."""
    statements = []
    for index, line in enumerate(lines):
        if line.startswith("+") and statements:
            first, _, text = statements[-1]
            statements[-1] = (first, index, text + " " + line[1:].strip())
        else:
            statements.append((index, index, line.strip()))
    return statements


def nodes_of(words):
    """Node words of an instance line: those between the name and the subcircuit name."""
    plain = [word for word in words if "=" not in word]
    return plain[1:-1], plain[-1]


def subckt_ports(statements, name):
    heads = [text.split() for _, _, text in statements
             if text.lower().startswith(".subckt ") and text.split()[1].lower() == name.lower()]
    if len(heads) != 1:
        raise HeldError(f"the netlist defines subcircuit {name} {len(heads)} times, not once")
    return [word for word in heads[0][2:] if "=" not in word]


def subckt_span(statements, name):
    """(index of the .subckt statement, index of its .ends) among statements."""
    starts = [k for k, (_, _, text) in enumerate(statements)
              if text.lower().startswith(".subckt ") and text.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise HeldError(f"the netlist defines subcircuit {name} {len(starts)} times, not once")
    for k in range(starts[0] + 1, len(statements)):
        if statements[k][2].lower().startswith(".ends"):
            return starts[0], k
    raise HeldError(f"subcircuit {name} has no .ends")


def meter_ota(text, cell="integrator"):
    """The netlist with the OTA's vdd pin inside cell moved onto its own net, fed from vdd by a
    0 V source (METER) whose current is the OTA's supply current."""
    lines = text.splitlines()
    statements = logical_lines(lines)
    start, end = subckt_span(statements, cell)
    hits = [statements[k] for k in range(start + 1, end)
            if statements[k][2].split()[:1] and statements[k][2].split()[0].lower() == OTA_INSTANCE]
    if len(hits) != 1:
        raise HeldError(f"subcircuit {cell} has {len(hits)} instances {OTA_INSTANCE}, not one")
    first, last, line = hits[0]
    words = line.split()
    nodes, model = nodes_of(words)
    ports = subckt_ports(statements, model)
    if ports.count("vdd") != 1:
        raise HeldError(f"{OTA_INSTANCE} ({model}) has no vdd pin")
    if len(nodes) != len(ports):
        raise HeldError(f"{OTA_INSTANCE} connects {len(nodes)} nodes to the {len(ports)} ports of {model}")
    pin = ports.index("vdd")
    if nodes[pin] != "vdd":
        raise HeldError(f"the vdd pin of {OTA_INSTANCE} is on {nodes[pin]}, not on vdd")
    body = " ".join(statement[2] for statement in statements[start:end + 1])
    if re.search(rf"(?<![\w\[\]]){OTA_SUPPLY}(?![\w\[\]])", body):
        raise HeldError(f"subcircuit {cell} already has a net {OTA_SUPPLY}")

    nodes[pin] = OTA_SUPPLY
    params = [word for word in words if "=" in word]
    moved = " ".join([words[0]] + nodes + [model] + params)
    return "\n".join(lines[:first] + [moved, f"{METER} vdd {OTA_SUPPLY} 0"] + lines[last + 1:]) + "\n"


def top_nets(ports):
    """Top-level net of each integrator port: code 16 on the bits, the rest by name."""
    nets = []
    for port in ports:
        bit = re.fullmatch(r"d\[(\d+)\]", port)
        if bit:
            index = int(bit.group(1))
            if index >= BITS:
                raise HeldError(f"the integrator has a bit {port}, past d[{BITS - 1}]")
            nets.append("dhigh" if index < CODE else "dlow")
        elif port in {"inp", "inn", "refp", "refn", "phi1", "phi2", "phi1d", "phi2d", "vcm", "vcmi",
                      "ibias", "outp", "outn", "vdd", "vss"}:
            nets.append(port)
        else:
            raise HeldError(f"the integrator has a port {port} that the held deck does not drive")
    bits = sum(1 for port in ports if port.startswith("d["))
    if bits != BITS:
        raise HeldError(f"the integrator has {bits} bits, not {BITS}")
    return nets


# deck

def deck(netlist_text, corner, temp, phase, pdk_root=None):
    if phase not in PHASES:
        raise HeldError(f"no phase {phase}; the phases are 1 and 2")
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    metered = meter_ota(netlist_text)
    ports = subckt_ports(logical_lines(metered.splitlines()), "integrator")
    one, two = ("{vdd}", "0") if phase == 1 else ("0", "{vdd}")
    lines = [
        f"* held: the integrator with its clocks held in phase {phase}, code {CODE}",
        f".lib {pdk_root}/{step.LIBRARY} {corner}",
        f".temp {temp}",
        f".param vdd={VDD}",
        metered,
        "* levels",
        f".param vcm = {VCM}",
        f".param vcmi = {VCMI}",
        f".param vrefp = {VREFP}",
        f".param vrefn = {VREFN}",
        f".param ibias = {IBIAS:g}",
        "",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vvcm vcm 0 {vcm}",
        "vvcmi vcmi 0 {vcmi}",
        "vinp inp 0 {vcm}",
        "vinn inn 0 {vcm}",
        "vrefp refp 0 {vrefp}",
        "vrefn refn 0 {vrefn}",
        "iref vdd ibias {ibias}",
        "",
        "* clocks and bits held",
        f"vphi1 phi1 0 {one}",
        f"vphi1d phi1d 0 {one}",
        f"vphi2 phi2 0 {two}",
        f"vphi2d phi2d 0 {two}",
        "vdhigh dhigh 0 {vdd}",
        "vdlow dlow 0 0",
        "",
        "xdut " + " ".join(top_nets(ports)) + " integrator",
        "",
        "* The integrator has no DC operating point of its own (cmc and the virtual grounds have no DC",
        "* path), so stand-ins hold the virtual grounds at vcmi and cmc on the CMFB's balance",
        "* out_cm = vcm + cmc - cmb.",
        *balance.NETLIST_LINES,
        "",
        ".options klu",
        "",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt = 12",
        "op",
        "let idd = -i(vsupply)",
        f"let iota = i(v.xdut.{METER})",
        "let iref = @iref[current]",
        "let out_cm = (v(outp) + v(outn)) / 2",
        "let cmc_level = v(xdut.cmc)",
        "let cmb_level = v(xdut.cmb)",
        "let vcm_level = v(vcm)",
        f"wrdata {RECORD} " + " ".join(COLUMNS),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# record

def read_record(path, corner, temp, phase, seconds=math.nan):
    """Held of the record a run wrote; HeldError when it is missing, garbled or misses the balance."""
    path = Path(path)
    where = f"{corner} {temp:g} C phase {phase}"
    if not path.is_file():
        raise HeldError(f"{where}: the run wrote no {path.name}")
    try:
        values = balance.read_row(path, COLUMNS)
    except balance.BalanceError as error:
        raise HeldError(f"{where}: {error}") from None
    held = Held(corner, temp, phase, *(values[name] for name in COLUMNS), seconds=seconds)
    check_balance(held)
    return held


def check_balance(held):
    miss = held.balance_error * 1e3
    if not miss < BALANCE_LIMIT_MV:
        raise HeldError(f"{held.corner} {held.temp:g} C phase {held.phase}: the balance misses "
                        f"out_cm = vcm + cmc - cmb by {miss:.3f} mV (under {BALANCE_LIMIT_MV:g} mV)")


# runs

def run(netlist_text, corner, temp, phase, folder, pdk_root=None):
    """Held of one op in folder, which is made if needed; HeldError when ngspice fails, the op
    does not converge or the record misses the balance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RECORD).unlink(missing_ok=True)
    # Without HSPICE compatibility ngspice finds no model bin for the switches drawn with nf,
    # and it is read before the deck, so it goes in the folder's .spiceinit as in the sign-off.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck(netlist_text, corner, temp, phase, pdk_root))
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - started
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    output = done.stdout + done.stderr
    where = f"{corner} {temp:g} C phase {phase}"
    trouble = [line.strip() for line in output.splitlines()
               if re.search(r"no convergence|simulation\(s\) aborted|could not be simulated|^\s*error", line, re.I)]
    if trouble:
        raise HeldError(f"{where}: the op failed in {folder}: {trouble[0]}")
    if done.returncode != 0:
        raise HeldError(f"{where}: ngspice failed in {folder}:\n{output[-1500:]}")
    return read_record(folder / RECORD, corner, temp, phase, seconds)


def run_points(netlist_text, points, runs, workers=2, pdk_root=None):
    """{(corner, temp, phase): Held} of both phases at every point, each run in its own folder."""
    jobs = [(corner, temp, phase) for corner, temp in points for phase in PHASES]

    def one(job):
        corner, temp, phase = job
        return run(netlist_text, corner, temp, phase, Path(runs) / f"{corner}_{temp}_phase{phase}", pdk_root)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


# leakage

def weighted(by_phase):
    """The two phases of {phase: value} weighted by their share of the period."""
    if set(by_phase) != set(PHASES):
        raise HeldError(f"phases {sorted(by_phase)}, not both of {list(PHASES)}")
    values = [by_phase[phase] for phase in PHASES]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise HeldError(f"a phase is no finite number: {by_phase}")
    return sum(WEIGHTS[phase] * by_phase[phase] for phase in PHASES)


def weighted_leak_ua(results, corner, temp):
    return weighted({phase: results[corner, temp, phase].leak * 1e6 for phase in PHASES
                     if (corner, temp, phase) in results})


def judge_leak(leak_ua, point=LEAK_POINT):
    """HeldError when the weighted leakage in uA is over LEAK_LIMIT_UA or no number."""
    corner, temp = point
    if isinstance(leak_ua, bool) or not isinstance(leak_ua, (int, float)) or not math.isfinite(leak_ua):
        raise HeldError(f"the leakage at {corner} {temp:g} C is {leak_ua!r}, no number")
    if leak_ua > LEAK_LIMIT_UA:
        raise HeldError(f"the held leakage at {corner} {temp:g} C is {leak_ua:.2f} uA, over "
                        f"{LEAK_LIMIT_UA:g} uA (phases weighted by time, OTA and reference taken off)")


# report

def render(results, netlist_path, command=COMMAND):
    points = sorted({(corner, temp) for corner, temp, _ in results}, key=POINTS.index)
    try:
        source = Path(netlist_path).resolve().relative_to(ROOT)
    except ValueError:
        source = Path(netlist_path)
    lines = [f"# generated by lubeloop.held ({command}); do not edit",
             f"# {source} held with code {CODE} at its own balance, models from the combined library's "
             f"section of each corner (res and cap typical)",
             f"# phase 1 (phi1, phi1d high) weighs {WEIGHTS[1]:.4f} of the period and phase 2 (phi2, phi2d high) "
             f"{WEIGHTS[2]:.4f}",
             "",
             "| point | phase | idd uA | ota uA | reference uA | leak uA | out_cm V | cmc V | cmb V | balance mV |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, temp in points:
        for phase in PHASES:
            held = results[corner, temp, phase]
            lines.append(f"| {corner} {temp:g} | {phase} | {held.idd * 1e6:.2f} | {held.ota * 1e6:.2f} | "
                         f"{held.reference * 1e6:.2f} | {held.leak * 1e6:.3f} | {held.out_cm:.4f} | "
                         f"{held.cmc:.4f} | {held.cmb:.4f} | {held.balance_error * 1e3:.4f} |")
    lines += ["", f"Leakage, phases weighted by time, limit {LEAK_LIMIT_UA:g} uA at "
                  f"{LEAK_POINT[0]} {LEAK_POINT[1]} C",
              "",
              "| point | ota uA | leak uA | verdict |",
              "|---|---|---|---|"]
    for corner, temp in points:
        leak = weighted_leak_ua(results, corner, temp)
        ota = weighted({phase: results[corner, temp, phase].ota * 1e6 for phase in PHASES})
        verdict = "-"
        if (corner, temp) == LEAK_POINT:
            verdict = "pass" if leak <= LEAK_LIMIT_UA else "FAIL"
        lines.append(f"| {corner} {temp:g} | {ota:.2f} | {leak:.3f} | {verdict} |")
    return "\n".join(lines) + "\n"


ROW = re.compile(r"^\| (tt|ss|ff) (-?\d+) \| ([12]) \|((?: [^|]+ \|){8})$")
WEIGHTED_ROW = re.compile(r"^\| (tt|ss|ff) (-?\d+) \| ([^|]+) \| ([^|]+) \| (pass|FAIL|-) \|$")
FIELDS = ("idd", "ota", "reference", "leak", "out_cm", "cmc", "cmb", "balance")


def read_report(path):
    """({(corner, temp, phase): {field: value}}, {(corner, temp): {"ota": uA, "leak": uA}}) of a
    report; HeldError when it is missing, not generated or holds a line it cannot read."""
    lines = committed.generated_lines(path, "lubeloop.held", HeldError)
    rows, points = {}, {}
    for line_number, line in enumerate(lines, 1):
        if not line.startswith("| ") or line.startswith("| point ") or line.startswith("|---"):
            continue
        try:
            match = ROW.match(line)
            if match:
                key = (match.group(1), int(match.group(2)), int(match.group(3)))
                values = [float(word) for word in match.group(4).strip(" |").split(" | ")]
                if key in rows or len(values) != len(FIELDS):
                    raise ValueError
                rows[key] = dict(zip(FIELDS, values))
                continue
            match = WEIGHTED_ROW.match(line)
            if match:
                key = (match.group(1), int(match.group(2)))
                if key in points:
                    raise ValueError
                points[key] = {"ota": float(match.group(3)), "leak": float(match.group(4))}
                continue
        except ValueError:
            pass
        raise HeldError(f"{path}:{line_number}: cannot read {line!r}")
    for values in list(rows.values()) + list(points.values()):
        if not all(math.isfinite(value) for value in values.values()):
            raise HeldError(f"{path} holds a figure that is not finite")
    return rows, points


def compare(results, path):
    """Differences of the runs in results from the committed report, one line each."""
    rows, points = read_report(path)
    problems = []

    def differ(name, now, then, floor=0.0):
        allowed = max(CHECK_SHARE * abs(then), floor)
        if not abs(now - then) <= allowed:
            problems.append(f"{name}: {now:.4g} now, {then:.4g} committed (at most {allowed:.3g} apart)")

    for (corner, temp, phase), held in sorted(results.items()):
        key = (corner, temp, phase)
        if key not in rows:
            problems.append(f"{corner} {temp:g} C phase {phase}: no row in {path}")
            continue
        then = rows[key]
        where = f"{corner} {temp:g} C phase {phase}"
        differ(f"{where} idd uA", held.idd * 1e6, then["idd"])
        differ(f"{where} ota uA", held.ota * 1e6, then["ota"])
        differ(f"{where} reference uA", held.reference * 1e6, then["reference"])
        differ(f"{where} leak uA", held.leak * 1e6, then["leak"], CHECK_LEAK_UA)
        differ(f"{where} out_cm V", held.out_cm, then["out_cm"])
        differ(f"{where} cmc V", held.cmc, then["cmc"])
        differ(f"{where} cmb V", held.cmb, then["cmb"])
    for corner, temp in sorted({(corner, temp) for corner, temp, _ in results}):
        if (corner, temp) not in points:
            problems.append(f"{corner} {temp:g} C: no weighted leakage in {path}")
            continue
        differ(f"{corner} {temp:g} C weighted leak uA", weighted_leak_ua(results, corner, temp),
               points[corner, temp]["leak"], CHECK_LEAK_UA)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--check", action="store_true",
                        help=f"rerun {' and '.join(f'{c} {t} C' for c, t in CHECK_POINTS)} and compare "
                             "with the committed report")
    args = parser.parse_args(argv)

    try:
        text = args.netlist.read_text()
    except OSError as error:
        print(f"held: error: cannot read {args.netlist}: {error.strerror}", file=sys.stderr)
        return 2
    points = CHECK_POINTS if args.check else POINTS
    try:
        results = run_points(text, points, args.runs, args.workers)
    except HeldError as error:
        print(f"held: error: {error}", file=sys.stderr)
        return 2

    for (corner, temp, phase), held in sorted(results.items(), key=lambda item: (POINTS.index(item[0][:2]), item[0][2])):
        print(f"{corner} {temp:g} C phase {phase}: idd {held.idd * 1e6:.2f} uA, ota {held.ota * 1e6:.2f} uA, "
              f"leak {held.leak * 1e6:.3f} uA, out_cm {held.out_cm:.4f} V ({held.seconds:.1f} s)")
    status = 0
    if args.check:
        try:
            problems = compare(results, args.report)
        except HeldError as error:
            print(f"held: error: {error}", file=sys.stderr)
            return 2
        for problem in problems:
            print(f"held: {problem}")
        if problems:
            print(f"held: {args.report} differs from the runs")
            status = 1
    else:
        text = render(results, args.netlist)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
        print(f"wrote {args.report}")

    leak = weighted_leak_ua(results, *LEAK_POINT)
    print(f"weighted leakage at {LEAK_POINT[0]} {LEAK_POINT[1]} C: {leak:.3f} uA (limit {LEAK_LIMIT_UA:g} uA)")
    try:
        judge_leak(leak, LEAK_POINT)
    except HeldError as error:
        print(f"held: FAIL: {error}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
