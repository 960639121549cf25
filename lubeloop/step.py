"""Full-scale step of the OTA in the phase-2 network, read at the falling edge of phi2, and the
hold run of the same deck, read at the falling edge of phi1."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from lubeloop import ota
from lubeloop.settle import SettleError, step_error_max_pct, step_error_pct
from lubeloop.sizing_file import SizingError, read_sizing

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota_step.sp"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# port timing of the deck, s
PERIOD = 15.625e-9
RISE1 = 7.8125e-9
RISE = PERIOD + RISE1              # phi2 rises in cycle 2
READ = PERIOD + 15.375e-9          # phi2 falls in cycle 2
PHI1_FALL = PERIOD + 5.8125e-9     # phi1 falls in cycle 2, when the quantizer samples
HOLD = 81.25e-9
# the output must have stopped moving over the end of the hold, to this share of the step
SETTLED_WINDOW = 10e-9
SETTLED_PCT = 0.01
EDGE = 0.05e-9

# nets of the parasitic model: wiring per side on the folding nodes, the outputs and the inputs
WIRED = {"fold": ("fold_n", "fold_p"), "out": ("outp", "outn"), "vg": ("inp", "inn")}

# couplings of the parasitic model: (capacitor, net, net)
COUPLED = {"fold_fold": (("cw_ff", "fold_n", "fold_p"),),
           "fold_own_out": (("cw_own_n", "fold_n", "outn"), ("cw_own_p", "fold_p", "outp")),
           "fold_other_out": (("cw_other_n", "fold_n", "outp"), ("cw_other_p", "fold_p", "outn"))}


def netlist(sizing_path, wiring=None):
    """The OTA of a sizing file, every finger a kit device with the junctions of a drawn finger,
    and, when wiring (the parasitic model in F, as corners.read_wiring gives it) is given, a
    capacitor to vss on each wired net and one between the nets of each coupling. A value of 0
    writes no capacitor."""
    polarity, roles = read_sizing(sizing_path)
    lines = [".subckt ota " + " ".join(ota.PORTS)]
    for d in ota.devices(polarity):
        e = roles[d.role]
        area = 0.29 * e["wf"]
        perimeter = 2 * (e["wf"] + 0.29)
        lines.append(f"x{d.name} {d.drain} {d.gate} {d.source} {d.body} sky130_fd_pr__{d.kind} "
                     f"w={e['wf']:.2f} l={e['l']:.2f} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} "
                     f"ps={perimeter:.4f} m={e['nf']}")
    for key, value in (wiring or {}).items():
        if key in WIRED:
            pairs = [(f"cw_{net}", net, "vss") for net in WIRED[key]]
        elif key in COUPLED:
            pairs = COUPLED[key]
        else:
            raise SettleError(f"no net group {key!r} in the parasitic model")
        if value > 0:
            lines += [f"{name} {first} {second} {value * 1e15:.2f}f" for name, first, second in pairs]
    lines.append(".ends ota")
    return "\n".join(lines)


def set_params(body, values):
    """The deck's lines with each '.param NAME = ...' line of values set to the new value; a name
    that the deck does not set is an error."""
    body = list(body)
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=")
        hits = [k for k, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise SettleError(f"the deck has {len(hits)} lines '.param {name} = ...', not one")
        body[hits[0]] = f".param {name} = {value}"
    return body


def deck(netlist_text, corner, temp, pdk_root=None, body=None):
    """A bench deck (the step deck unless body gives the lines of another) with the kit, the
    point and the OTA put in after its title line."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    body = DECK.read_text().splitlines() if body is None else body
    header = [body[0], f".lib {pdk_root}/{LIBRARY} {corner}", f".temp {temp}", ".param vdd=1.2",
              netlist_text]
    return "\n".join(header + body[1:]) + "\n"


def simulate(text, folder, what):
    """Run one deck in folder; SettleError with the end of ngspice's output when it fails."""
    (Path(folder) / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode != 0:
        raise SettleError(f"ngspice {what} failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return done.stdout


HOLD_MARK = "*hold: "


def hold_body(body):
    """The step deck's lines with the clocks of the hold run: each '*hold: ' line takes the place
    of the statement (and its continuation lines) that defines the same source."""
    body = list(body)
    swaps = [line[len(HOLD_MARK):] for line in body if line.startswith(HOLD_MARK)]
    if not swaps:
        raise SettleError(f"{DECK} has no '{HOLD_MARK}' lines for the hold run")
    for swap in swaps:
        name = swap.split()[0]
        starts = [k for k, line in enumerate(body) if line.split()[:1] == [name]]
        if len(starts) != 1:
            raise SettleError(f"{DECK} defines {name} {len(starts)} times, not once")
        end = starts[0] + 1
        while end < len(body) and body[end].startswith("+"):
            end += 1
        body[starts[0]:end] = [swap]
    return [line for line in body if not line.startswith(HOLD_MARK)]


def record(sizing_path, corner, temp, params=None, wiring=None, workdir=None, hold=False):
    """(time, differential output) of the step deck, or of its hold run, with some of its
    parameters changed."""
    body = DECK.read_text().splitlines()
    body = set_params(hold_body(body) if hold else body, params or {})
    text = deck(netlist(sizing_path, wiring), corner, temp, body=body)
    with tempfile.TemporaryDirectory(prefix="ota_step_", dir=workdir) as folder:
        simulate(text, folder, f"step at {corner} {temp} C")
        return read_record(Path(folder) / "step.txt")


def read_record(path):
    """(time, outp - outn) of the step.txt that the step deck writes; SettleError if it is
    missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"the step deck wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SettleError(f"{path.name}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 3:
        raise SettleError(f"{path.name} holds no record of time, outp and outn")
    # ngspice writes a breakpoint twice; keep the later of two equal times
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return data[keep, 0], data[keep, 1] - data[keep, 2]


def check_settled(time, diff, start):
    """SettleError unless the output moves by less than SETTLED_PCT of the step over the last
    SETTLED_WINDOW of the hold, so that the value at the end of the hold can stand for the settled one."""
    drift = step_error_pct(time, diff, start, HOLD - SETTLED_WINDOW, HOLD)
    if not drift < SETTLED_PCT:
        raise SettleError(f"the output still moves by {drift:.4f} % of the step over the last "
                          f"{SETTLED_WINDOW * 1e9:g} ns of the hold (at most {SETTLED_PCT} %)")


def error_of(time, diff):
    """(error in % of the step, the step in V) at the falling edge of phi2 of cycle 2."""
    start = RISE - EDGE
    check_settled(time, diff, start)
    error = step_error_pct(time, diff, start, READ, HOLD)
    step = float(np.interp(HOLD, time, diff) - np.interp(start, time, diff))
    return error, step


def error_max_of(time, diff):
    """Largest error in % of the step over the 0.5 ns that end at the falling edge of phi2 of
    cycle 2, against the same step and hold value as error_of."""
    return step_error_max_pct(time, diff, RISE - EDGE, READ, HOLD)


def run(sizing_path, corner, temp, workdir=None, params=None, wiring=None):
    """(error in % of the step, the step in V) of the differential output at the phi2 falling edge."""
    return error_of(*record(sizing_path, corner, temp, params, wiring, workdir))


def ringing(sizing_path, corner, temp, workdir=None, params=None, wiring=None):
    """Part of the phase-2 step of cycle 1 that the output still moves after phi1 of cycle 2 falls,
    in %, with phi2 held low from then on, so that the OTA stays in its hold loop."""
    time, diff = record(sizing_path, corner, temp, params, wiring, workdir, hold=True)
    return step_error_pct(time, diff, RISE1 - EDGE, PHI1_FALL, HOLD)


def post(argv=None):
    """The sign-off bench's post script: the error of the step.txt in $SIGNOFF_DIR (or the
    folder given), printed as 'error_pct = X', and the largest error over the last 0.5 ns before
    the read as 'error_max_pct = X'; exit 1 with the reason when it cannot be read."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, diff = read_record(folder / "step.txt")
        error, step = error_of(time, diff)
        error_max = error_max_of(time, diff)
    except SettleError as failure:
        print(f"ota_step: FAIL: {failure}", file=sys.stderr)
        return 1
    print(f"error_pct = {error:.6g}")
    print(f"error_max_pct = {error_max:.6g}")
    print(f"step_v = {step:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lubeloop.step", description=__doc__.splitlines()[0])
    parser.add_argument("sizing", type=Path, help="OTA sizing file")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, default=125)
    args = parser.parse_args(argv)
    try:
        error, step = run(args.sizing, args.corner, args.temp)
    except (SettleError, SizingError, OSError) as failure:
        print(f"step: error: {failure}", file=sys.stderr)
        return 2
    print(f"{args.corner} {args.temp:g} C: step {step:+.4f} V differential, "
          f"error {error:.3f} % at the falling edge of phi2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
