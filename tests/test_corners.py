import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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


# the parasitic model's reader

MODEL = ("[wiring_ff]\nfold = 60\nout = 20\nvg = 0\n\n"
         "[coupling_ff]\nfold_fold = 11\nfold_own_out = 22\nfold_other_out = 33\n")


def test_model_reads_every_key_in_farads(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text(MODEL)
    assert corners.read_wiring(path) == pytest.approx(
        {"fold": 60e-15, "out": 20e-15, "vg": 0.0, "fold_fold": 11e-15, "fold_own_out": 22e-15,
         "fold_other_out": 33e-15})
    assert all(value == 0 for key, value in corners.read_wiring(NO_WIRING).items())


@pytest.mark.parametrize("old, new, named", [
    ("[coupling_ff]\nfold_fold = 11\nfold_own_out = 22\nfold_other_out = 33\n", "", "[coupling_ff]"),
    ("fold_own_out = 22\n", "", "fold_own_out"),
    ("fold_other_out = 33", "fold_other_out = -0.01", "fold_other_out"),
    ("fold_fold = 11", "fold_fold = '11'", "fold_fold"),
    ("fold_fold = 11", "fold_fold = nan", "fold_fold"),
    ("fold_own_out = 22", "fold_own_out = inf", "fold_own_out"),
    ("fold_own_out = 22", "fold_own_out = true", "fold_own_out"),
    ("fold_other_out = 33\n", "fold_other_out = 33\nfold_out = 5\n", "fold_out"),
    ("vg = 0\n", "vg = 0\ncmc = 5\n", "cmc"),
    ("[coupling_ff]\n", "[coupling]\n", "[coupling_ff]"),
])
def test_model_refuses_a_missing_or_garbled_entry(tmp_path, old, new, named):
    path = tmp_path / "wiring.toml"
    assert MODEL.count(old) == 1
    path.write_text(MODEL.replace(old, new))
    with pytest.raises(corners.CornerError) as failure:
        corners.read_wiring(path)
    assert str(path) in str(failure.value) and named in str(failure.value)


def test_model_takes_zero_and_refuses_just_under(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text(MODEL.replace("fold_own_out = 22", "fold_own_out = 0"))
    assert corners.read_wiring(path)["fold_own_out"] == 0.0
    path.write_text(MODEL.replace("fold_own_out = 22", "fold_own_out = -1e-9"))
    with pytest.raises(corners.CornerError, match="fold_own_out"):
        corners.read_wiring(path)


def test_old_model_without_couplings_stops_the_check(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text("[wiring_ff]\nfold = 60\nout = 20\nvg = 0\n")
    result = run(SIZING, "--wiring", path)
    assert result.returncode == 2 and "[coupling_ff]" in result.stderr and result.stdout == ""
    path.write_text("coupling_ff = 0\n[wiring_ff]\nfold = 60\nout = 20\nvg = 0\n")
    with pytest.raises(corners.CornerError, match=r"no table \[coupling_ff\]"):
        corners.read_wiring(path)


# couplings in the table model, by hand

def _coupled(table, point=("tt", 27), **couplings):
    polarity, sizes, budget = corners.read_design(SIZING)
    wiring = dict(corners.read_wiring(NO_WIRING), fold=60e-15, out=20e-15)
    wiring.update({key: value * 1e-15 for key, value in couplings.items()})
    net = corners.Network(cs=BENCH.cs, ci=BENCH.ci, load=BENCH.load, cc=BENCH.cc, vcmi=budget["vcmi"],
                          out_cm=budget["out_cm"], wiring=wiring)
    return corners.predict(polarity, sizes, net, table, *point)


def test_fold_fold_counts_twice_on_each_folding_node(table):
    assert _coupled(table, fold_fold=25)["fold_mhz"] == pytest.approx(_coupled(table, fold=110)["fold_mhz"])
    assert _coupled(table, fold_fold=25)["load2_pf"] == pytest.approx(_coupled(table)["load2_pf"])


def test_bridges_load_the_folding_node_once_and_the_outputs_apart(table):
    plain, own, other = _coupled(table), _coupled(table, fold_own_out=30), _coupled(table, fold_other_out=30)
    assert own["fold_mhz"] == pytest.approx(_coupled(table, fold=90)["fold_mhz"])
    assert other["fold_mhz"] == pytest.approx(own["fold_mhz"])
    # the cascode's share comes off the own output and onto the other, so the two add to 2C
    assert own["load2_pf"] + other["load2_pf"] - 2 * plain["load2_pf"] == pytest.approx(0.060)
    assert plain["load2_pf"] < own["load2_pf"] < plain["load2_pf"] + 0.015 < other["load2_pf"]
    # unequal values in both orders
    assert _coupled(table, fold_own_out=10, fold_other_out=40)["load2_pf"] > \
        _coupled(table, fold_own_out=40, fold_other_out=10)["load2_pf"]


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


# check mode of make corners-check

def test_check_mode_passes_on_the_committed_report():
    result = run("design/ota.toml", "--check", "design/ota_corners.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "outside the table" not in result.stdout


def test_check_mode_fails_on_one_changed_figure(tmp_path):
    path = tmp_path / "ota_corners.txt"
    text = corners.REPORT.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| tt 27 |"))
    cells = row.split("|")
    cells[8] = f" {int(cells[8]) + 1} "        # the phase-2 crossover
    changed = "|".join(cells)
    assert changed != row
    path.write_text(text.replace(row, changed))
    result = run("design/ota.toml", "--check", path)
    assert result.returncode == 1
    assert f"-{changed}" in result.stdout.splitlines() and f"+{row}" in result.stdout.splitlines()
    assert sum(line.startswith(("-| ", "+| ")) for line in result.stdout.splitlines()) == 2


def test_check_mode_fails_without_the_report(tmp_path):
    result = run("design/ota.toml", "--check", tmp_path / "none.txt")
    assert result.returncode == 2 and "cannot read" in result.stderr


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
                   "point (145 against 116 MHz at tt 27 C, 114 against 92 MHz at ss 125 C); the sizer "
                   "calibrates it on simulation (fc2 x0.81 in design/ota_search.txt)")
@pytest.mark.parametrize("point", list(POINT_COLUMN))
def test_ugf_against_the_schematic_loopgain(schematic_check, point):
    assert schematic_check[point]["fc2_mhz"] == pytest.approx(_accept_row(point)[1], rel=0.2)


@pytest.mark.xfail(strict=True, reason="the check's hold-loop crossover runs 27 to 30 % fast on the sizer's "
                   "point (385 against 296 MHz at tt 27 C, 302 against 237 MHz at ss 125 C)")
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


def test_bridges_move_the_crossover_as_the_schematic_loopgain_does(table, tmp_path):
    # 40 fF from each folding node to its own output, or to the other, at tt 27 C: the check's
    # phase-2 crossover moves the same way as the loopgain bench's, by more than 0.5 % in both
    assert shutil.which("ngspice"), "ngspice is needed for the loops"
    polarity, sizes, budget = corners.read_design(SIZING)
    base = corners.read_wiring()
    cases = [base, dict(base, fold_own_out=40e-15), dict(base, fold_other_out=40e-15)]

    def simulated(wiring):
        return accept.loop(SIZING, "tt", 27, workdir=tmp_path, wiring=wiring)["ugf_hz"]

    def predicted(wiring):
        net = corners.Network(cs=BENCH.cs, ci=BENCH.ci, load=BENCH.load, cc=BENCH.cc, vcmi=budget["vcmi"],
                              out_cm=budget["out_cm"], wiring=wiring)
        return corners.predict(polarity, sizes, net, table, "tt", 27)["fc2_mhz"]

    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = list(pool.map(simulated, cases))
    checks = [predicted(wiring) for wiring in cases]
    for k, name in ((1, "fold_own_out"), (2, "fold_other_out")):
        moved = runs[k] / runs[0] - 1, checks[k] / checks[0] - 1
        assert all(abs(m) > 0.005 for m in moved) and moved[0] * moved[1] > 0, (name, moved)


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
