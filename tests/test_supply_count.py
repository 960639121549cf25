import math
from pathlib import Path

import pytest

from lubeloop import held, supply_count

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "supply_count"


def held_report(path, ota_ua=480.0, leak_ua=(2.0, 14.0)):
    results = {}
    for corner, temp in held.POINTS:
        for phase, leak in zip(held.PHASES, leak_ua):
            idd = (ota_ua + 10 + leak) * 1e-6
            results[corner, temp, phase] = held.Held(corner, temp, phase, idd, ota_ua * 1e-6, 10e-6,
                                                     0.56, 0.53, 0.57, 0.6)
    path.write_text(held.render(results, path.parent / "integrator.spice"))
    return path


# against the bench

@pytest.mark.parametrize("predicted, passes", [(95.1, True), (104.9, True), (94.9, False), (105.1, False)])
def test_bench_agrees_within_five_percent(predicted, passes):
    if passes:
        assert supply_count.against_bench(predicted, 100.0, "ff 125 C") == pytest.approx((100 - predicted) / 100)
    else:
        with pytest.raises(supply_count.CountError, match="ff 125 C"):
            supply_count.against_bench(predicted, 100.0, "ff 125 C")


@pytest.mark.parametrize("predicted, bench", [(None, 100.0), (100.0, "100"), (math.nan, 100.0),
                                              (100.0, math.inf), (100.0, 0.0), (-100.0, -100.0), (True, 1.0)])
def test_garbled_figures_fail(predicted, bench):
    with pytest.raises(supply_count.CountError):
        supply_count.against_bench(predicted, bench, "tt 27 C")


# switching current from the sizing

def test_worst_point_figure_stands_for_every_point():
    switching, source = supply_count.read_switching(CASES / "worst.toml")
    assert set(switching) == set(held.POINTS) and set(switching.values()) == {150.3}
    assert "worst point" in source


def test_per_point_table_is_read_when_the_sizer_writes_one():
    switching, source = supply_count.read_switching(CASES / "points.toml")
    assert switching["ss", 27] == 32.0 and switching["ff", -40] == 51.0
    assert switching["ff", 125] == 60.0 and source == "per point"


@pytest.mark.parametrize("case, says", [("points_missing.toml", "no figure at ss 27"),
                                        ("points_bad_key.toml", "not a point"),
                                        ("points_not_a_number.toml", "no finite number"),
                                        ("no_supply.toml", "no \\[supply\\]"),
                                        ("no_such_sizing.toml", "cannot read")])
def test_a_sizing_without_a_readable_switching_figure_fails(case, says):
    with pytest.raises(supply_count.CountError, match=says):
        supply_count.read_switching(CASES / case)


def test_the_committed_sizing_gives_a_switching_figure():
    switching, _ = supply_count.read_switching(supply_count.SIZING)
    assert all(value > 0 for value in switching.values())


# the count

def test_parts_add_up_with_the_phases_weighted(tmp_path):
    figures = supply_count.read_held(held_report(tmp_path / "held.txt"))
    switching, _ = supply_count.read_switching(CASES / "points.toml")
    parts = supply_count.count(figures, switching)
    share = 7.7125 / 15.625
    leak = (1 - share) * 2.0 + share * 14.0
    row = parts["ff", 125]
    assert row["leak"] == pytest.approx(leak, abs=1e-3)
    assert row["total"] == pytest.approx(480.0 + 10.0 + 60.0 + leak, abs=1e-3)
    assert parts["ss", -40]["total"] == pytest.approx(480.0 + 10.0 + 31.0 + leak, abs=1e-3)


def test_written_prediction_reads_back(tmp_path):
    figures = supply_count.read_held(held_report(tmp_path / "held.txt"))
    switching, source = supply_count.read_switching(CASES / "worst.toml")
    parts = supply_count.count(figures, switching)
    path = tmp_path / "supply.txt"
    path.write_text(supply_count.render(parts, source, tmp_path / "held.txt", CASES / "worst.toml"))
    totals = supply_count.read_totals(path)
    assert totals["tt", 27] == pytest.approx(parts["tt", 27]["total"], abs=0.05)


def test_a_held_report_without_every_point_fails(tmp_path):
    path = held_report(tmp_path / "held.txt")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("| tt 125 ")) + "\n")
    with pytest.raises(supply_count.CountError, match="tt 125"):
        supply_count.read_held(path)


@pytest.mark.parametrize("case", ["prediction_garbled.txt", "no_such_prediction.txt", "worst.toml"])
def test_a_garbled_or_missing_prediction_fails(case):
    with pytest.raises(supply_count.CountError):
        supply_count.read_totals(CASES / case)


def test_committed_prediction_is_what_its_inputs_give(capsys):
    assert supply_count.main(["--check"]) == 0, capsys.readouterr().out
