"""Robustness of the proposed and the traditional loop to coefficient errors (Section VI)."""

import argparse
import math
import sys
import time
from dataclasses import dataclass

import numpy as np

from lubeloop import loop as lp
from lubeloop import ntf, topology

RECORD = 2 ** 14
RUNS = 100
SEED = 11
EMAX_PCT = (0.0, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0)
GAINS_DB = (math.inf, 60.0, 55.0, 50.0)
VSAT = 1.2       # over the input amplitude, as in the paper
COLLAPSE_DB = 10  # SNDR drop below the error-free run that counts a run as unstable


@dataclass(frozen=True)
class Case:
    order: int
    bits: int
    osr: int
    input_dbfs: float
    paper: dict       # stable e_max in % by structure, from Section VI

    @property
    def amplitude(self):
        return ntf.amplitude_from_dbfs(self.input_dbfs)


CASES = (Case(4, 6, 8, -2.5, {"proposed": 2.0, "traditional": 0.75}),
         Case(5, 6, 8, -6.0, {"proposed": 0.5, "traditional": 0.2}))


def tone(case, record):
    """The odd bin just below fB."""
    band = int(record / (2 * case.osr))
    return band - 1 if band % 2 == 0 else band - 2


def study(case, structure, record=RECORD, runs=RUNS, emax_pct=EMAX_PCT, gains_db=GAINS_DB,
          seed=SEED):
    """Worst SNDR and unstable-run count for every (gain, e_max); every integrator paper-style."""
    bin_ = tone(case, record)
    loop = lp.design_loop(structure, case.order, case.bits, case.osr, case.amplitude, [bin_],
                          record=record)
    sets = []
    for gain_db in gains_db:
        for emax in emax_pct:
            one = lp.Runs.mismatch(loop, [bin_], loop.amplitude, runs, emax=emax / 100, seed=seed)
            model = lp.Stage(gain=10 ** (gain_db / 20), vsat=VSAT * loop.amplitude)
            one.first = model
            one.others = model
            sets.append(one)
    result = lp.simulate(loop, lp.stack(*sets), record=record)
    table = {}
    for i, gain_db in enumerate(gains_db):
        for j, emax in enumerate(emax_pct):
            part = slice((i * len(emax_pct) + j) * runs, (i * len(emax_pct) + j + 1) * runs)
            table[(gain_db, emax)] = {
                "sndr": result.sndr[part],
                "overloaded": int(np.sum(result.overloads[part] > 0)),
                "beyond": int(np.sum(result.beyond[part].sum(axis=1) > 0)),
                "strict": int(np.sum(~result.clean[part])),
            }
    for gain_db in gains_db:
        reference = float(np.min(table[(gain_db, emax_pct[0])]["sndr"]))
        for emax in emax_pct:
            cell = table[(gain_db, emax)]
            sndr = cell["sndr"]
            collapsed = ~(sndr >= reference - COLLAPSE_DB)
            cell["collapsed"] = int(np.sum(collapsed))
            cell["worst"] = lp.worst(sndr)[1] if not np.any(np.isnan(sndr)) else math.nan
    return loop, table


def stable_range(table, gain_db, key="collapsed", emax_pct=EMAX_PCT):
    """Largest e_max of the grid up to which no run of any smaller e_max counts under key."""
    best = None
    for emax in emax_pct:
        if table[(gain_db, emax)][key]:
            break
        best = emax
    return best


def _gain_text(gain_db):
    return "infinite" if math.isinf(gain_db) else f"{gain_db:g} dB"


def report(record=RECORD, runs=RUNS, out=print):
    out(f"Robustness of the two loops: {runs} runs of uniform errors within plus or minus e_max on "
        f"every coefficient, every integrator with a tanh curve of gain A and saturation at "
        f"{VSAT} times the input peak, a tone just below fB, a record of {record}.")
    out(f"Each cell gives the worst SNDR of the runs, then the runs whose SNDR fell more than "
        f"{COLLAPSE_DB} dB below the worst error-free run (c), whose quantizer overloaded (o) and "
        "whose integrators left twice their scaled peak (b).")
    summary = []
    for case in CASES:
        for key in ("proposed", "traditional"):
            started = time.perf_counter()
            _, table = study(case, key, record, runs)
            seconds = time.perf_counter() - started
            title = topology.STRUCTURES[key].title
            out("")
            out(f"L = {case.order}, N = {case.bits}, OSR {case.osr}, {case.input_dbfs:g} dBFS, {title} "
                f"({seconds:.0f} s)")
            out("  e_max %" + "".join(f"{'A ' + _gain_text(g):>28}" for g in GAINS_DB))
            for emax in EMAX_PCT:
                cells = []
                for gain_db in GAINS_DB:
                    cell = table[(gain_db, emax)]
                    worst = "diverged" if math.isnan(cell["worst"]) else f"{cell['worst']:.1f} dB"
                    cells.append(f"{worst} c{cell['collapsed']} o{cell['overloaded']} b{cell['beyond']}")
                out(f"  {emax:7.2f}" + "".join(f"{c:>28}" for c in cells))
            summary.append((case, key, {g: (stable_range(table, g), stable_range(table, g, "strict"))
                                        for g in GAINS_DB}))
    out("")
    out("Stable e_max: the largest grid value up to which no run collapsed, and in parentheses no run "
        "overloaded or left the bound, beside Section VI:")
    out(f"  {'case':<26}{'structure':<13}" + "".join(f"{'A ' + _gain_text(g):>18}" for g in GAINS_DB)
        + "   paper")
    for case, key, ranges in summary:
        cells = "".join(f"{_range_text(v) + ' (' + _range_text(w) + ')':>18}" for v, w in ranges.values())
        out(f"  {f'L = {case.order}, OSR {case.osr}, {case.input_dbfs:g} dBFS':<26}{key:<13}{cells}"
            f"{case.paper[key]:>7g} %")
    return summary


def _range_text(value):
    return "none" if value is None else f"{value:g} %"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lubeloop.robustness")
    parser.add_argument("--record", type=int, default=RECORD)
    parser.add_argument("--runs", type=int, default=RUNS)
    args = parser.parse_args(argv)
    try:
        report(args.record, args.runs)
    except (lp.LoopError, ntf.NtfError) as error:
        print(f"robustness: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
