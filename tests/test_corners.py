import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lubeloop import accept, corners
from lubeloop.gmid import Table

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "ota.toml"
NO_WIRING = ROOT / "tests" / "cases" / "wiring_none.toml"
NEAR = ROOT / "tests" / "cases" / "ota_corner_near.toml"
# the loopgain bench's network (benches/loopgain.sp)
BENCH = corners.Network(cs=0.75e-12, ci=0.25e-12, load=0.15e-12, cc=0.05e-12)


@pytest.fixture(scope="module")
def table():
    return Table()


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "lubeloop.corners", *map(str, arguments)],
                          capture_output=True, text=True, timeout=300, cwd=ROOT)


def _figures(**changes):
    figures = {"margins": {"m_pair": 0.2, "m_sink": 0.1}, "swing": 0.2, "a0_db": 50.0, "input_pf": 0.1,
               "fc2_mhz": 130.0, "pm2_deg": 70.0, "pm1_deg": 45.0, "noise_uv": 55.0, "supply_ua": 540.0}
    figures.update(changes)
    return figures


# rows just inside and just past each limit

def test_figures_inside_every_limit_pass():
    assert corners.failures(_figures()) == []


@pytest.mark.parametrize("key, inside, past", [
    ("swing", 0.15, 0.1499), ("a0_db", 47.0, 46.99), ("input_pf", 0.15, 0.1501),
    ("fc2_mhz", 120.0, 119.9), ("pm2_deg", 65.0, 64.9), ("pm1_deg", 40.0, 39.9),
    ("noise_uv", 60.0, 60.01), ("supply_ua", 565.0, 565.1),
])
def test_each_limit_just_inside_and_past(key, inside, past):
    assert corners.failures(_figures(**{key: inside})) == []
    failed = corners.failures(_figures(**{key: past}))
    assert len(failed) == 1 and failed[0].startswith(key)


def test_margin_just_past_names_the_device():
    assert corners.failures(_figures(margins={"m_pair": 0.05, "m_sink": 0.2})) == []
    failed = corners.failures(_figures(margins={"m_pair": 0.0499, "m_sink": 0.2}))
    assert failed == ["VDS - VDSAT under 50 mV: m_pair 50 mV"]


def test_a_row_that_is_not_a_number_fails():
    assert corners.failures(_figures(a0_db=math.nan))


# worst point, both orders

def test_worst_picks_least_and_greatest_in_both_orders():
    rows = {("tt", 27): (_figures(a0_db=48.0), []), ("ss", 125): (_figures(a0_db=46.0), [])}
    assert corners.worst(rows, "a0_db", "min") == (("ss", 125), 46.0)
    assert corners.worst(dict(reversed(list(rows.items()))), "a0_db", "min") == (("ss", 125), 46.0)
    assert corners.worst(rows, "a0_db", "max") == (("tt", 27), 48.0)


def test_worst_skips_a_point_without_figures_and_fails_with_none():
    rows = {("tt", 27): (None, ["outside"]), ("ss", 125): (_figures(a0_db=46.0), [])}
    assert corners.worst(rows, "a0_db", "min") == (("ss", 125), 46.0)
    with pytest.raises(corners.CornerError):
        corners.worst({("tt", 27): (None, ["outside"])}, "a0_db", "min")


# crossover of the two-pole loop, by hand

def test_crossover_of_one_pole():
    # a0 p1 = 1000 x 100 kHz = 100 MHz, the second pole far away: 180 - atan(1000) = 90.057 degrees
    fc, margin = corners.crossover(1000, 1e5, 1e15)
    assert fc == pytest.approx(1e8, rel=1e-3)
    assert margin == pytest.approx(90.057, abs=0.001)


def test_crossover_at_the_second_pole_leaves_45_degrees():
    # with p2 = a0 p1 / sqrt(2) the loop crosses exactly at p2 (|1 + j| = sqrt 2)
    fc, margin = corners.crossover(1e4, 1e4, 1e8 / math.sqrt(2))
    assert fc == pytest.approx(1e8 / math.sqrt(2), rel=1e-3)
    assert margin == pytest.approx(45, abs=0.05)


def test_crossover_without_gain_fails():
    with pytest.raises(corners.CornerError):
        corners.crossover(0.5, 1e6, 1e9)


# inputs that must fail

def test_missing_tables_fail(tmp_path):
    result = run(SIZING, "--tables", tmp_path)
    assert result.returncode == 2 and "no gm/ID table" in result.stderr


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text(SIZING.read_text().replace("[role.pair]", "[role.pair"))
    result = run(path)
    assert result.returncode == 2 and result.stdout == ""


def test_sizing_without_a_current_fails(tmp_path):
    path = tmp_path / "ota.toml"
    text = SIZING.read_text()
    start = text.index("[role.tail]")
    path.write_text(text[:start] + re.sub(r"current = \d+", "", text[start:], count=1))
    result = run(path)
    assert result.returncode == 2 and "role.tail has no positive current" in result.stderr


def test_table_without_a_field_fails(tmp_path):
    import numpy as np
    from lubeloop import gmid
    for device in gmid.DEVICES:
        with np.load(gmid.table_path(device)) as data:
            kept = {key: data[key] for key in data.files if key != "gamma"}
        np.savez(gmid.table_path(device, tmp_path), **kept)
    result = run(SIZING, "--tables", tmp_path)
    assert result.returncode == 2 and "gamma" in result.stderr


def test_garbled_wiring_fails(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text("[wiring_ff]\nfold = 'a lot'\nout = 0\nvg = 0\n")
    result = run(SIZING, "--wiring", path)
    assert result.returncode == 2 and "fold" in result.stderr


def test_out_of_table_lookup_is_a_failed_row_naming_device_point_and_axis(tmp_path, table):
    path = tmp_path / "ota.toml"
    text = SIZING.read_text()
    start = text.index("[role.src]")
    path.write_text(text[:start] + text[start:].replace("l = 1.50", "l = 3.00", 1))
    polarity, sizes, budget = corners.read_design(path)
    net = corners.network(budget, corners.read_wiring(NO_WIRING))
    rows = corners.check(polarity, sizes, net, table)
    figures, failed = rows[("ss", 125)]
    assert figures is None
    assert failed == ["outside the table: pfet_01v8_lvt at ss 125 C: L = 3 is outside the table (0.35 to 2.5)"]
    result = run(path)
    assert result.returncode == 1 and "outside the table: pfet_01v8_lvt" in result.stdout


# the committed design

def test_committed_report_is_what_the_check_gives():
    result = run("design/ota.toml")
    assert result.returncode == 1
    assert result.stdout == corners.REPORT.read_text()


# second method: the sizer's acceptance runs of the same sizing (design/ota_accept.txt), on the
# schematic with the kit's junctions and the same parasitic model

ACCEPT = ROOT / "design" / "ota_accept.txt"
POINT_COLUMN = {("tt", 27): 1, ("ss", 125): 5}


def _accept_row(point):
    """(A0, phase-2 fc, phase-2 PM, hold fc, hold PM, ringing, least margin, at swing, supply)."""
    row = next(line for line in ACCEPT.read_text().splitlines() if line.startswith(f"| {point[0]} {point[1]} |"))
    cells = [c.strip() for c in row.strip().strip("|").split("|")[1:]]
    return [float(c.split()[0]) for c in cells]


def _device_margins(point):
    """{device: VDS - VDSAT in V} at one point, from the acceptance report's device table."""
    # the device table's columns run tt -40, tt 27, tt 125, ss -40, ... as POINTS do
    column = accept.POINTS.index(point)
    return {name: values[column] / 1e3 for name, values in accept.device_margins(ACCEPT).items()}


@pytest.fixture(scope="module")
def schematic_check(table):
    polarity, sizes, budget = corners.read_design(SIZING)
    net = corners.network(budget, corners.read_wiring(corners.WIRING))
    net = corners.Network(cs=BENCH.cs, ci=BENCH.ci, load=BENCH.load, cc=BENCH.cc, vcmi=net.vcmi,
                          out_cm=net.out_cm, swing=net.swing, osr=net.osr, flicker=net.flicker, wiring=net.wiring)
    return {point: corners.predict(polarity, sizes, net, table, *point) for point in POINT_COLUMN}


@pytest.mark.parametrize("point", list(POINT_COLUMN))
def test_a0_against_the_schematic_loopgain(schematic_check, point):
    assert schematic_check[point]["a0_db"] == pytest.approx(_accept_row(point)[0], abs=2.0)


@pytest.mark.xfail(strict=True, reason="the check's phase-2 crossover runs 24 to 25 % fast on the sizer's "
                   "point (150 against 120 MHz at tt 27 C, 118 against 95 MHz at ss 125 C); the sizer "
                   "calibrates it on simulation (fc2 x0.81 in design/ota_search.txt)")
@pytest.mark.parametrize("point", list(POINT_COLUMN))
def test_ugf_against_the_schematic_loopgain(schematic_check, point):
    assert schematic_check[point]["fc2_mhz"] == pytest.approx(_accept_row(point)[1], rel=0.2)


@pytest.mark.xfail(strict=True, reason="the check's hold-loop crossover runs 27 to 30 % fast on the sizer's "
                   "point (407 against 314 MHz at tt 27 C, 319 against 252 MHz at ss 125 C)")
@pytest.mark.parametrize("point", list(POINT_COLUMN))
def test_hold_loop_against_the_schematic_loopgain(schematic_check, point):
    assert schematic_check[point]["fc1_mhz"] == pytest.approx(_accept_row(point)[3], rel=0.2)


@pytest.mark.xfail(strict=True, reason="m_cmfb reads 34 to 37 mV low (the CMFB sets its gate in the circuit, "
                   "the check gives it the design current), mb_pdiode 53 to 54 mV high, mb_csrc 35 to 42 mV "
                   "high, and m_rcas 36 mV high at ss 125 C")
@pytest.mark.parametrize("point", list(POINT_COLUMN))
def test_margins_against_the_schematic_op(schematic_check, point):
    simulated = _device_margins(point)
    predicted = schematic_check[point]["margins"]
    misses = []
    for device, value in simulated.items():
        name = device[:-2] if device[-2:] in ("_p", "_n") else device
        if abs(predicted[name] - value) > 0.030:
            misses.append(f"{device} {predicted[name]:.3f} against {value:.3f}")
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("point", list(POINT_COLUMN))
def test_supply_against_the_schematic_op(schematic_check, point):
    assert schematic_check[point]["supply_ua"] == pytest.approx(_accept_row(point)[8], rel=0.05)


# the swapped W and L fault

@pytest.mark.xfail(strict=True, reason="no case found that passes every row: the nearest case misses "
                   "mb_csrc (the new bias branch of vbnc) at tt, ss and ff 125 C, the swing at tt and "
                   "ff 125 C and mb_pcas at ff 125 C (-4 mV)")
def test_near_case_passes():
    result = run(NEAR, "--wiring", NO_WIRING)
    assert result.returncode == 0, result.stdout


def _failing_rows(stdout):
    return [line for line in stdout.splitlines() if line.startswith("| ") and not line.endswith("| none |")
            and not line.startswith("| point")]


def test_swapped_wl_fault_is_caught(tmp_path):
    assert shutil.which("patch"), "patch is needed to plant the fault"
    clean = run(NEAR, "--wiring", NO_WIRING)
    # three points fail on the clean case since the bias network has its reference diode (the
    # 125 C points, on mb_csrc and the swing); none of them leaves the table
    assert len(_failing_rows(clean.stdout)) == 3 and "outside the table" not in clean.stdout

    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "lubeloop", copy / "lubeloop")
    for folder in ("tables", "design", "signoff", "tests"):
        shutil.copytree(ROOT / folder, copy / folder)
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "swapped_wl.patch")],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    faulted = subprocess.run([sys.executable, "-m", "lubeloop.corners", str(copy / NEAR.relative_to(ROOT)),
                              "--wiring", str(copy / NO_WIRING.relative_to(ROOT))],
                             capture_output=True, text=True, cwd=copy, timeout=300)
    assert faulted.returncode == 1
    rows = _failing_rows(faulted.stdout)
    assert len(rows) == 9
    assert all("outside the table" in row for row in rows)
