"""Full-scale step of the OTA in the phase-2 network, read at the falling edge of phi2."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from lubeloop import ota
from lubeloop.settle import SettleError, step_error_pct
from lubeloop.sizing_file import SizingError, read_sizing

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota_step.sp"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# port timing of cycle 2 in the deck, s
RISE = 15.625e-9 + 7.8125e-9
READ = 15.625e-9 + 15.375e-9
HOLD = 231.25e-9


def netlist(sizing_path):
    """The OTA of a sizing file, every finger a kit device with the junctions of a drawn finger."""
    polarity, roles = read_sizing(sizing_path)
    lines = [".subckt ota " + " ".join(ota.PORTS)]
    for d in ota.devices(polarity):
        e = roles[d.role]
        area = 0.29 * e["wf"]
        perimeter = 2 * (e["wf"] + 0.29)
        lines.append(f"x{d.name} {d.drain} {d.gate} {d.source} {d.body} sky130_fd_pr__{d.kind} "
                     f"w={e['wf']:.2f} l={e['l']:.2f} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} "
                     f"ps={perimeter:.4f} m={e['nf']}")
    lines.append(".ends ota")
    return "\n".join(lines)


def deck(netlist_text, corner, temp, pdk_root=None, body=None):
    """A bench deck (the step deck unless body gives the lines of another) with the kit, the
    point and the OTA put in after its title line."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    body = DECK.read_text().splitlines() if body is None else body
    header = [body[0], f".lib {pdk_root}/{LIBRARY} {corner}", f".temp {temp}", ".param vdd=1.2",
              netlist_text]
    return "\n".join(header + body[1:]) + "\n"


def run(sizing_path, corner, temp, workdir=None):
    """(error in % of the step, the step in V) of the differential output at the phi2 falling edge."""
    text = netlist(sizing_path)
    with tempfile.TemporaryDirectory(prefix="ota_step_", dir=workdir) as folder:
        (Path(folder) / "run.sp").write_text(deck(text, corner, temp))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        result = Path(folder) / "step.txt"
        if done.returncode != 0 or not result.exists():
            raise SettleError(f"ngspice step failed at {corner} {temp} C:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
        data = np.loadtxt(result, skiprows=1, ndmin=2)
    # ngspice writes a breakpoint twice; keep the later of two equal times
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    time, outp, outn = data[keep, 0], data[keep, 1], data[keep, 2]
    diff = outp - outn
    start = RISE - 0.05e-9
    error = step_error_pct(time, diff, start, READ, HOLD)
    step = float(np.interp(HOLD, time, diff) - np.interp(start, time, diff))
    return error, step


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
