"""The supply bench on the schematic at ff 125 C and tt 27 C against the supply count of
design/integrator_supply.txt."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from lubeloop import supply_count
from lubeloop.signoff_values import ValuesError, read_values

ROOT = Path(__file__).resolve().parents[2]
# a values.csv of earlier runs; without one the bench runs here through signoff sim
VALUES = os.environ.get("SUPPLY_COUNT_VALUES")
NETLIST = os.environ.get("SUPPLY_COUNT_NETLIST", "schematic")
ROW = "supply"
POINTS = [("ff", 125), ("tt", 27)]


def spellings(corner, temp):
    # signoff sim writes the temperature it was given as a float, the sign-off's sweep as written
    return [f"{corner} temp={temp:.1f}", f"{corner} temp={temp}"]


def read_point(path, corner, temp):
    misses = []
    for where in spellings(corner, temp):
        try:
            return read_values(path, [ROW], NETLIST, where, unit="uA")[ROW]
        except ValuesError as error:
            misses.append(str(error))
    raise ValuesError("; ".join(misses))


def simulate(folder):
    """{point: values.csv} of signoff sim runs of the supply bench, one core each, side by side."""
    # the bench's post script imports lubeloop, so this Python's folder goes first on PATH
    env = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    runs = {}
    for corner, temp in POINTS:
        out = folder / f"{corner}_{temp}"
        log = open(folder / f"{corner}_{temp}.log", "w")
        command = ["signoff", "sim", "signoff/integrator.toml", ROW, "--schematic", "--corner", corner,
                   "--at", f"temp={temp}", "-j", "1", "--out", str(out)]
        runs[corner, temp] = (subprocess.Popen(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT),
                              log, out / "spec" / "values.csv")
    found = {}
    for point, (process, log, values) in runs.items():
        process.wait()
        log.close()
        found[point] = values
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """{(corner, temp): idd uA} of the supply row on the NETLIST runs."""
    if VALUES:
        files = {point: Path(VALUES) for point in POINTS}
    else:
        folder = tmp_path_factory.mktemp("supply_count")
        files = simulate(folder)
    figures = {}
    for (corner, temp), path in files.items():
        try:
            figures[corner, temp] = read_point(path, corner, temp)
        except ValuesError as error:
            log = path.parents[1].with_suffix(".log") if not VALUES else None
            tail = log.read_text()[-1500:] if log and log.is_file() else ""
            pytest.fail(f"{error}\n{tail}")
    return figures


@pytest.fixture(scope="module")
def counted():
    try:
        return supply_count.read_totals(supply_count.REPORT)
    except supply_count.CountError as error:
        pytest.fail(str(error))


@pytest.mark.parametrize("corner, temp", POINTS)
def test_bench_agrees_with_the_count(bench, counted, corner, temp):
    value, total = bench[corner, temp], counted[corner, temp]
    print(f"\nidd at {corner} {temp} C on the {NETLIST} netlist: bench {value:.1f} uA, counted {total:.1f} uA "
          f"({(value - total) / value:+.1%})")
    try:
        supply_count.against_bench(total, value, f"{corner} {temp} C")
    except supply_count.CountError as error:
        pytest.fail(str(error))
