import math
import time
from pathlib import Path

import pytest

from lubeloop import balance, held

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "held"


def sample(phase=1, idd=500e-6, ota=480e-6, out_cm=0.56, cmc=0.53, cmb=0.57, corner="ff", temp=125):
    return held.Held(corner, temp, phase, idd, ota, 10e-6, out_cm, cmc, cmb, 0.6)


def write_record(path, values):
    header = ["vdd", *held.COLUMNS]
    path.write_text(" ".join(header) + "\n" + " ".join(f"{value:.12e}" for value in [1.2, *values]) + "\n")
    return path


# OTA meter

def test_meter_moves_only_the_ota_supply():
    text = held.meter_ota((CASES / "integrator.spice").read_text())
    lines = text.splitlines()
    assert "x_ota vgn vgp outp outn cmc cmb ibias vdd_ota_meter vss ota" in lines
    assert f"{held.METER} vdd {held.OTA_SUPPLY} 0" in lines
    assert "x_clock phi2d phi2db vdd vss clock_inverter" in lines
    assert ".subckt ota inp inn outp outn cmc cmb ibias vdd vss" in lines
    assert "+ vdd vss ota" not in lines


@pytest.mark.parametrize("case, says", [("no_ota.spice", "0 instances x_ota"),
                                        ("two_otas.spice", "2 instances x_ota"),
                                        ("ota_without_vdd.spice", "has no vdd pin")])
def test_meter_refuses_a_netlist_it_cannot_meter(case, says):
    with pytest.raises(held.HeldError, match=says):
        held.meter_ota((CASES / case).read_text())


# deck

@pytest.mark.parametrize("phase, one, two", [(1, "{vdd}", "0"), (2, "0", "{vdd}")])
def test_deck_holds_the_clocks_of_its_phase(phase, one, two):
    lines = held.deck((CASES / "integrator.spice").read_text(), "ff", 125, phase, pdk_root="/kit").splitlines()
    assert f"vphi1 phi1 0 {one}" in lines and f"vphi1d phi1d 0 {one}" in lines
    assert f"vphi2 phi2 0 {two}" in lines and f"vphi2d phi2d 0 {two}" in lines
    assert ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice ff" in lines
    assert ".temp 125" in lines and "set num_threads = 1" in lines and "op" in lines
    assert "iref vdd ibias {ibias}" in lines
    assert all(line in lines for line in balance.NETLIST_LINES)


def test_deck_sets_code_16_on_the_bits():
    ports = [f"d[{k}]" for k in range(30, -1, -1)]
    nets = held.top_nets(ports)
    assert nets.count("dhigh") == 16 and nets.count("dlow") == 15
    assert nets[ports.index("d[15]")] == "dhigh" and nets[ports.index("d[16]")] == "dlow"


def test_deck_refuses_an_unknown_port_or_phase():
    with pytest.raises(held.HeldError, match="port spare"):
        held.top_nets([f"d[{k}]" for k in range(31)] + ["spare"])
    with pytest.raises(held.HeldError, match="no phase 3"):
        held.deck((CASES / "integrator.spice").read_text(), "ff", 125, 3)


# record

def test_record_of_a_run_is_read():
    record = held.read_record(CASES / "lvt_ff_125_phase2.txt", "ff", 125, 2)
    assert record.idd == pytest.approx(659.12e-6, abs=0.01e-6)
    assert record.ota == pytest.approx(483.22e-6, abs=0.01e-6)
    assert record.leak == pytest.approx(165.90e-6, abs=0.01e-6)
    assert record.balance_error < 1e-6


@pytest.mark.parametrize("case, says", [("record_garbled.txt", "not a row of numbers"),
                                        ("record_columns.txt", "columns"),
                                        ("record_nan.txt", "not finite"),
                                        ("no_such_record.txt", "wrote no")])
def test_a_garbled_or_missing_record_fails(case, says):
    with pytest.raises(held.HeldError, match=says):
        held.read_record(CASES / case, "ff", 125, 1)


@pytest.mark.parametrize("miss_mv, passes", [(1.99, True), (-1.99, True), (2.01, False), (-2.01, False)])
def test_balance_just_inside_and_past_its_limit(tmp_path, miss_mv, passes):
    out_cm = 0.6 + 0.53 - 0.57 + miss_mv * 1e-3
    path = write_record(tmp_path / "held.txt", [500e-6, 480e-6, 10e-6, out_cm, 0.53, 0.57, 0.6])
    if passes:
        assert held.read_record(path, "ff", 125, 1).balance_error == pytest.approx(abs(miss_mv) * 1e-3)
    else:
        with pytest.raises(held.HeldError, match="balance misses"):
            held.read_record(path, "ff", 125, 1)


# leakage

@pytest.mark.parametrize("leak, passes", [(9.99, True), (10.01, False)])
def test_leakage_just_inside_and_past_the_limit(leak, passes):
    if passes:
        held.judge_leak(leak, ("ff", 125))
    else:
        with pytest.raises(held.HeldError, match=r"ff 125 C is 10\.01 uA"):
            held.judge_leak(leak, ("ff", 125))


@pytest.mark.parametrize("value", [math.nan, None, "9", True])
def test_leakage_that_is_no_number_fails(value):
    with pytest.raises(held.HeldError):
        held.judge_leak(value)


@pytest.mark.parametrize("first, second", [(2.0, 14.0), (14.0, 2.0)])
def test_phases_weigh_by_their_time(first, second):
    share = 7.7125 / 15.625
    assert held.weighted({1: first, 2: second}) == pytest.approx((1 - share) * first + share * second)
    results = {("ff", 125, 1): sample(1, idd=(490 + first) * 1e-6),
               ("ff", 125, 2): sample(2, idd=(490 + second) * 1e-6)}
    assert held.weighted_leak_ua(results, "ff", 125) == pytest.approx((1 - share) * first + share * second)


def test_a_missing_phase_fails():
    with pytest.raises(held.HeldError, match="not both"):
        held.weighted({1: 3.0})
    with pytest.raises(held.HeldError, match="not both"):
        held.weighted_leak_ua({("ff", 125, 2): sample(2)}, "ff", 125)


# runs on resistors, with a kit that holds no models

KIT = CASES / "kit"


def test_run_reads_the_meters_of_a_resistive_integrator(tmp_path):
    record = held.run((CASES / "resistive.spice").read_text(), "ff", 125, 2, tmp_path / "run", KIT)
    assert record.ota == pytest.approx(680e-6, rel=1e-6)
    assert record.reference == pytest.approx(10e-6, rel=1e-9)
    assert record.idd == pytest.approx(702e-6, rel=1e-6)
    assert record.leak == pytest.approx(12e-6, rel=1e-4)
    assert (tmp_path / "run" / "run.sp").is_file() and (tmp_path / "run" / "ngspice.log").is_file()


def test_an_op_that_fails_raises(tmp_path):
    with pytest.raises(held.HeldError, match="op failed"):
        held.run((CASES / "resistive_shorted.spice").read_text(), "ff", 125, 1, tmp_path / "run", KIT)


# report and its check

def results_of(**changes):
    results = {}
    for corner, temp in held.CHECK_POINTS:
        for phase in held.PHASES:
            results[corner, temp, phase] = sample(phase, corner=corner, temp=temp, **changes)
    return results


def test_report_reads_back(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text(held.render(results_of(), tmp_path / "integrator.spice"))
    rows, points = held.read_report(path)
    assert rows["ff", 125, 2]["leak"] == pytest.approx(10.0)
    assert points["tt", 27]["ota"] == pytest.approx(480.0)
    assert held.compare(results_of(), path) == []


@pytest.mark.parametrize("idd, differs", [(500 * 1.019, False), (500 * 0.981, False),
                                          (500 * 1.021, True), (500 * 0.979, True)])
def test_check_allows_two_percent(tmp_path, idd, differs):
    path = tmp_path / "held.txt"
    path.write_text(held.render(results_of(ota=300e-6, idd=500e-6), tmp_path / "integrator.spice"))
    problems = held.compare(results_of(ota=300e-6, idd=idd * 1e-6), path)
    assert any("idd" in problem for problem in problems) == differs


@pytest.mark.parametrize("leak, differs", [(1.19, False), (0.81, False), (1.21, True), (0.79, True)])
def test_check_allows_a_fifth_of_a_microamp_on_small_leakage(tmp_path, leak, differs):
    path = tmp_path / "held.txt"
    path.write_text(held.render(results_of(idd=491e-6), tmp_path / "integrator.spice"))
    problems = held.compare(results_of(idd=(490 + leak) * 1e-6), path)
    assert any("leak" in problem for problem in problems) == differs


def test_check_needs_every_rerun_point_in_the_report(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text(held.render({key: value for key, value in results_of().items() if key[:2] == ("ff", 125)},
                                tmp_path / "integrator.spice"))
    assert any("tt 27 C phase 1: no row" in problem for problem in held.compare(results_of(), path))


@pytest.mark.parametrize("path, says", [(CASES / "report_garbled.txt", "cannot read"),
                                        (CASES / "integrator.spice", "generator's line"),
                                        (CASES / "no_such_report.txt", "cannot read")])
def test_a_garbled_or_missing_report_fails(path, says):
    with pytest.raises(held.HeldError, match=says):
        held.read_report(path)


# the committed report against a held run of the committed sizing

@pytest.fixture(scope="module")
def point_runs(schematic_netlist, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("held")
    started = time.monotonic()
    results = held.run_points(schematic_netlist, [held.LEAK_POINT], tmp_path / "runs", workers=2)
    print(f"\nheld runs at ff 125 C: {time.monotonic() - started:.1f} s")
    return results


def test_committed_report_is_what_the_sizing_gives(point_runs):
    assert held.compare(point_runs, held.REPORT) == []


def test_held_leakage_at_ff_125_is_under_the_limit(point_runs):
    held.judge_leak(held.weighted_leak_ua(point_runs, *held.LEAK_POINT), held.LEAK_POINT)
