"""Samples per second of the behavioural loop: 40 runs at once, one run, and deltasigma's simulateDSM.

Run with the project's python. --deltasigma-python names an interpreter in which the deltasigma
package imports; the child half of this script runs there with numpy and deltasigma only.
"""

import argparse
import json
import math
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np


def child(delta, tone, amplitude, record, warmup, levels, output):
    # deltasigma 0.2.2 predates these removals from numpy and the standard library
    import collections
    import collections.abc
    import fractions
    for name, alias in (("float", float), ("int", int), ("complex", complex)):
        if name not in np.__dict__:
            setattr(np, name, alias)
    fractions.gcd = math.gcd
    collections.Iterable = collections.abc.Iterable
    import deltasigma

    angle = math.acos(delta / 2)
    zeros = np.array([1.0, np.exp(1j * angle), np.exp(-1j * angle)])
    ntf = (zeros, np.zeros(3), 1.0)
    n = np.arange(-warmup, record)
    u = amplitude * (levels - 1) * np.sin(2 * np.pi * tone * n / record)
    started = time.perf_counter()
    v = deltasigma.simulateDSM(u, ntf, levels)[0]
    seconds = time.perf_counter() - started
    np.save(output, np.asarray(v, dtype=float) / (levels - 1))
    print(json.dumps({"seconds": seconds, "version": getattr(deltasigma, "__version__", "?")}))


def parent(side_python):
    from lubeloop import loop as lp
    from lubeloop.requirements import DesignCase

    case = DesignCase()
    tone = case.tones()[0]
    loop = lp.design_loop(case.structure, case.order, case.bits, case.osr, case.amplitude,
                          case.tones())
    steps = lp.RECORD + lp.WARMUP
    sigma = 0.0014
    print(f"design case, {loop.structure} loop, record {lp.RECORD} plus {lp.WARMUP} samples, "
          f"tone bin {tone}")

    lines, timed = [], {}
    for label, runs in (("40 runs at once", lp.Runs.mismatch(loop, [tone], loop.amplitude, 40,
                                                              sigma=sigma, seed=case.seed)),
                        ("one run", lp.Runs.ideal(loop, [tone], loop.amplitude))):
        started = time.perf_counter()
        result = lp.simulate(loop, runs)
        seconds = time.perf_counter() - started
        timed[label] = seconds
        lines.append(f"{label:<18} {seconds:7.2f} s  {steps / seconds:9.0f} loop steps/s  "
                     f"{steps * runs.rows / seconds:10.0f} samples/s  worst SNDR "
                     f"{lp.worst(result.sndr, result.clean)[1]:.2f} dB")
    print("\n".join(lines))

    if side_python is None:
        print("deltasigma: not run, no --deltasigma-python was given")
        return 0
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "v.npy"
        command = [str(side_python), __file__, "--child", str(loop.delta), str(tone),
                   str(loop.amplitude), str(lp.RECORD), str(lp.WARMUP), str(loop.levels), str(output)]
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            print(f"deltasigma: not run, {side_python} does not start ({error.strerror})")
            return 0
        if done.returncode != 0:
            last = (done.stderr.strip().splitlines() or ["no message"])[-1]
            print(f"deltasigma: does not import or run in {side_python}: {last}")
            return 0
        info = json.loads(done.stdout.strip().splitlines()[-1])
        v = np.load(output)[lp.WARMUP:]
    sndr = lp.sndr_db(v, tone, case.osr)[0]
    seconds = info["seconds"]
    print(f"{'deltasigma ' + info['version']:<18} {seconds:7.2f} s  {steps / seconds:9.0f} loop steps/s  "
          f"{steps / seconds:10.0f} samples/s  SNDR {sndr:.2f} dB (its ideal loop on the same NTF)")
    one = timed["one run"]
    faster = "deltasigma" if seconds < one else "our loop"
    print(f"ratio: one run of our loop takes {one / seconds:.2f} times the time of deltasigma's "
          f"({faster} is faster); 40 runs at once take {timed['40 runs at once'] / seconds:.2f} times")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--deltasigma-python", type=Path)
    parser.add_argument("--child", nargs=7, metavar=("DELTA", "TONE", "AMPLITUDE", "RECORD", "WARMUP",
                                                     "LEVELS", "OUTPUT"))
    args = parser.parse_args(argv)
    if args.child:
        delta, tone, amplitude, record, warmup, levels, output = args.child
        child(float(delta), int(tone), float(amplitude), int(record), int(warmup), int(levels), output)
        return 0
    return parent(args.deltasigma_python)


if __name__ == "__main__":
    sys.exit(main())
