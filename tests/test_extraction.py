import re
import subprocess
import sys
from pathlib import Path

import pytest

from lubeloop import extraction

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extraction"
SCHEMATIC = CASES / "schematic.spice"
MATCHED = CASES / "matched.spice"


def variant(tmp_path, source, *changes, drop=None, add=()):
    """A copy of a case netlist with lines replaced, dropped or added before .ends."""
    lines = Path(source).read_text().splitlines()
    for old, new in changes:
        assert sum(line == old for line in lines) == 1, old
        lines = [new if line == old else line for line in lines]
    if drop:
        lines = [line for line in lines if not re.match(drop, line)]
    end = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    lines[end:end] = list(add)
    path = tmp_path / "variant.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args):
    return extraction.main([str(arg) for arg in args])


# wiring

def test_rc_pieces_read_as_their_nets():
    plain = extraction.examine(MATCHED, SCHEMATIC).figures
    pieces = extraction.examine(CASES / "pieces.spice", SCHEMATIC)
    assert pieces.figures == pytest.approx(plain)
    assert pieces.strays == []
    assert extraction.finger_problems(pieces) == []


def test_wiring_by_hand():
    figures = extraction.examine(MATCHED, SCHEMATIC).figures
    assert figures == pytest.approx({
        "fold_n_ff": 37.0, "fold_p_ff": 32.0, "outn_ff": 17.0, "outp_ff": 12.0, "inp_ff": 2.5, "inn_ff": 3.0,
        "fold_fold_ff": 10.0, "fold_own_out_ff": 6.0, "fold_other_out_ff": 3.0, "stray_devices": 0,
    })


def test_coupling_counted_once_and_self_capacitor_dropped():
    totals, pairs = extraction.wiring([
        ("fold_n", "fold_p", 10e-15),
        ("fold_n__a1", "fold_n__a2", 7e-15),
        ("fold_n", "fold_n__a2", 5e-15),
    ])
    assert totals["fold_n"] == pytest.approx(10e-15)
    assert totals["fold_p"] == pytest.approx(10e-15)
    assert pairs == pytest.approx({frozenset(("fold_n", "fold_p")): 10e-15})


@pytest.mark.parametrize("own, other", [((6, 4), (1, 3)), ((4, 6), (3, 1))])
def test_worst_side_in_both_orders(tmp_path, own, other):
    path = variant(
        tmp_path, MATCHED,
        ("Cw1 fold_n outn 6e-15", f"Cw1 fold_n outn {own[0]}e-15"),
        ("Cw2 fold_p outp 4e-15", f"Cw2 fold_p outp {own[1]}e-15"),
        ("Cw3 fold_n outp 1e-15", f"Cw3 fold_n outp {other[0]}e-15"),
        ("Cw4 fold_p outn 3e-15", f"Cw4 fold_p outn {other[1]}e-15"),
    )
    figures = extraction.examine(path, SCHEMATIC).figures
    assert figures["fold_own_out_ff"] == pytest.approx(6.0)
    assert figures["fold_other_out_ff"] == pytest.approx(3.0)


# devices

def test_strays_and_rail_dummies():
    report = extraction.examine(CASES / "strays.spice", SCHEMATIC)
    assert sorted(device.name for device in report.strays) == ["X12", "X13", "X14", "X15", "X16"]
    assert report.figures["stray_devices"] == 5
    assert extraction.finger_problems(report) == []


def test_stray_is_a_figure_not_a_failure(capsys):
    assert run(CASES / "strays.spice", "--schematic", SCHEMATIC) == 0
    out = capsys.readouterr().out.splitlines()
    first_figure = out.index("fold_n_ff = 37.000")
    assert len([line for line in out[:first_figure] if line.startswith("stray ")]) == 5
    assert "stray X12 sky130_fd_pr__pfet_01v8_lvt 4.85/0.7 um: d fold_n, g fold_n, s fold_n, b vdd" in out
    assert "stray_devices = 5" in out


@pytest.mark.parametrize("drop, add, found", [
    (r"X5 ", [], 1),
    (None, ["X12 fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.55 l=1.5"], 3),
])
def test_finger_count_mismatch_fails(tmp_path, capsys, drop, add, found):
    path = variant(tmp_path, MATCHED, drop=drop, add=add)
    report = extraction.examine(path, SCHEMATIC)
    assert report.fingers["Xm_src_n"] == (found, 2)
    assert extraction.finger_problems(report) == [f"Xm_src_n has {found} fingers in the layout and 2 in the schematic"]
    assert run(path, "--schematic", SCHEMATIC) == 1
    assert "Xm_src_n has" in capsys.readouterr().err


@pytest.mark.parametrize("size, matched", [
    ("w=4.59 l=1.5", True),
    ("w=4.60 l=1.5", False),
    ("w=4.51 l=1.5", True),
    ("w=4.50 l=1.5", False),
    ("w=4.55 l=1.514", True),
    ("w=4.55 l=1.516", False),
])
def test_size_tolerance(tmp_path, size, matched):
    old = "X5 vdd vbp fold_n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5"
    path = variant(tmp_path, MATCHED, (old, old.replace("w=4.55 l=1.5", size)))
    report = extraction.examine(path, SCHEMATIC)
    assert report.figures["stray_devices"] == (0 if matched else 1)
    assert report.fingers["Xm_src_n"] == ((2 if matched else 1), 2)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_identical_schematic_devices_share_fingers(order):
    model = "sky130_fd_pr__nfet_01v8_lvt"
    nodes = ("ret_n", "cmb", "vss", "vss")
    pair = [extraction.Device("Xa", model, nodes, 1.85, 1.0, 2), extraction.Device("Xb", model, nodes, 1.85, 1.0, 1)]
    schematic = extraction.Netlist(Path("schematic"), [pair[k] for k in order], [])
    drawn = extraction.Netlist(Path("drawn"), [extraction.Device(f"X{k}", model, nodes, 1.85, 1.0) for k in range(3)], [])
    strays, fingers = extraction.compare_devices(drawn, schematic)
    assert strays == []
    assert fingers == {"Xa": (2, 2), "Xb": (1, 1)}


def test_device_of_another_kind_is_stray(tmp_path):
    path = variant(tmp_path, MATCHED, add=["X20 fold_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5"])
    report = extraction.examine(path, SCHEMATIC)
    assert [device.name for device in report.strays] == ["X20"]


def test_drain_and_source_exchanged_match():
    report = extraction.examine(MATCHED, SCHEMATIC)
    assert all(found == drawn for found, drawn in report.fingers.values())


# input that cannot be read

@pytest.mark.parametrize("netlist, schematic", [
    (CASES / "absent.spice", SCHEMATIC),
    (MATCHED, CASES / "absent.spice"),
])
def test_missing_file_fails(capsys, netlist, schematic):
    assert run(netlist, "--schematic", schematic) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("line", [
    "this is no spice",
    "Cw99 fold_n vss",
    "Cw99 fold_n vss some",
    "X99 fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.55 l=wide",
    "X99 fold_n vbp vdd sky130_fd_pr__pfet_01v8_lvt w=4.55 l=1.5",
    ".include other.spice",
])
def test_garbled_line_fails(tmp_path, capsys, line):
    path = variant(tmp_path, MATCHED, add=[line])
    with pytest.raises(extraction.ExtractionError, match="cannot read"):
        extraction.examine(path, SCHEMATIC)
    assert run(path, "--schematic", SCHEMATIC) == 1
    assert capsys.readouterr().out == ""


def test_line_outside_the_cell_fails(tmp_path):
    path = tmp_path / "outside.spice"
    path.write_text(MATCHED.read_text() + "Cw99 fold_n vss 1e-15\n")
    with pytest.raises(extraction.ExtractionError, match="cannot read"):
        extraction.examine(path, SCHEMATIC)


def test_no_capacitor_fails(tmp_path):
    path = variant(tmp_path, MATCHED, drop=r"Cw")
    with pytest.raises(extraction.ExtractionError, match="no capacitor"):
        extraction.examine(path, SCHEMATIC)
    assert run(path, "--schematic", SCHEMATIC) == 1


def test_net_without_capacitor_fails(tmp_path):
    path = variant(tmp_path, MATCHED, drop=r"Cw(9|11) ")
    with pytest.raises(extraction.ExtractionError, match="no capacitor touches inp"):
        extraction.examine(path, SCHEMATIC)


def test_schematic_netlist_is_no_extraction():
    with pytest.raises(extraction.ExtractionError, match="no capacitor"):
        extraction.examine(SCHEMATIC, SCHEMATIC)


# summary file

def test_summary_written_and_checked(tmp_path, capsys):
    summary = tmp_path / "ota_extracted.toml"
    assert run(MATCHED, "--schematic", SCHEMATIC, "--write", summary) == 0
    text = summary.read_text()
    assert text.startswith("# Generated by lubeloop.extraction")
    assert 'generator = "lubeloop.extraction"' in text
    assert run(CASES / "pieces.spice", "--schematic", SCHEMATIC, "--check", summary) == 0
    assert "agrees with" in capsys.readouterr().out


@pytest.mark.parametrize("scale, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_summary_tolerance(tmp_path, scale, passes):
    summary = tmp_path / "ota_extracted.toml"
    assert run(MATCHED, "--schematic", SCHEMATIC, "--write", summary) == 0
    text = summary.read_text().replace("fold_p_ff = 32.000", f"fold_p_ff = {32.0 * scale:.4f}")
    summary.write_text(text)
    assert run(MATCHED, "--schematic", SCHEMATIC, "--check", summary) == (0 if passes else 1)


def test_summary_stray_count_must_agree(tmp_path):
    summary = tmp_path / "ota_extracted.toml"
    assert run(MATCHED, "--schematic", SCHEMATIC, "--write", summary) == 0
    assert run(CASES / "strays.spice", "--schematic", SCHEMATIC, "--check", summary) == 1


@pytest.mark.parametrize("text", [
    None,
    "generator = [",
    'generator = "someone.else"\n[figures]\n',
    'generator = "lubeloop.extraction"\n[figures]\nfold_n_ff = 37.0\n',
])
def test_bad_summary_fails(tmp_path, capsys, text):
    summary = tmp_path / "ota_extracted.toml"
    if text is not None:
        summary.write_text(text)
    assert run(MATCHED, "--schematic", SCHEMATIC, "--check", summary) == 1
    assert capsys.readouterr().err


# command bench

def test_command_line(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "lubeloop.extraction", str(CASES / "strays.spice"), "--schematic", str(SCHEMATIC)],
        cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "stray_devices = 5" in done.stdout

    done = subprocess.run(
        [sys.executable, "-m", "lubeloop.extraction", str(tmp_path / "absent.spice"), "--schematic", str(SCHEMATIC)],
        cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0



# wiring of named nets alone, as the integrator's bench asks for it

def test_wiring_of_named_nets_by_hand(capsys):
    assert run(MATCHED, "--wiring", "fold_n", "inp") == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["fold_n_ff = 37", "inp_ff = 2.5"]


def test_wiring_of_a_net_with_no_capacitor_fails(capsys):
    assert run(MATCHED, "--wiring", "fold_n", "nowhere") == 1
    assert "no capacitor touches nowhere" in capsys.readouterr().err


def test_wiring_of_a_missing_file_or_another_cell_fails(tmp_path, capsys):
    assert run(tmp_path / "missing.spice", "--wiring", "fold_n") == 1
    assert run(MATCHED, "--cell", "integrator", "--wiring", "fold_n") == 1


def test_without_wiring_a_schematic_is_needed():
    with pytest.raises(SystemExit):
        run(MATCHED)
