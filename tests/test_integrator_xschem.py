import os
import re
import shutil
import subprocess
import tomllib

import pytest

from lubeloop import integrator, xschem
from lubeloop import integrator_xschem as drawn

PLACEHOLDER = drawn.PLACEHOLDER
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = ["inverter", "nand2", "refn_nand", "refn_driver", "dac_unit", "integrator"]


def sizing_data():
    with open(PLACEHOLDER, "rb") as handle:
        return tomllib.load(handle)


def dump(data):
    lines = [f'ota = "{data["ota"]}"']
    for table in ("unit", "array"):
        lines.append(f"[{table}]")
        for key, value in data[table].items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    for role, table in data["role"].items():
        lines.append(f"[role.{role}]")
        for key, value in table.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    return "\n".join(lines) + "\n"


def netlist(tmp_path, folder):
    # the OTA's views and the rc file go beside the generated ones, so xschem finds these first;
    # a missing xschem raises here, so the test fails rather than skips
    for name in ("ota.sch", "ota.sym", "xschemrc"):
        shutil.copy(drawn.ROOT / "xschem" / name, folder / name)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = tmp_path / "netlist"
    out.mkdir(exist_ok=True)
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"),
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(out), "-N", "integrator.spice", str(folder / "integrator.sch")],
        check=True, env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT), capture_output=True, timeout=120,
    )
    return out / "integrator.spice"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("integrator")
    folder = tmp_path / "xschem"
    drawn.write(PLACEHOLDER, folder)
    return folder, netlist(tmp_path, folder)


def sheet_text(name="integrator"):
    files = drawn.views(drawn.read_sizing(PLACEHOLDER), "design/integrator.placeholder.toml")
    return files[f"{name}.sch"]


# kit symbols

def test_mim_symbol_has_its_top_plate_first():
    pins = xschem.symbol_pins(drawn.kit_symbol(integrator.MIM))
    assert list(pins) == ["c0", "c1"]
    # c0 is the model's first terminal, where Magic puts the capm (mimcap) plate and m3 second
    model = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_pr", "spice",
                         "sky130_fd_pr__cap_mim_m3_1.model.spice")
    assert re.search(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1 c0 c1 ", open(model).read(), re.M)
    tech = open(os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.tech")).read()
    assert re.search(r"^\s*device capacitor sky130_fd_pr__cap_mim_m3_1 \*mimcap\s+\*m3 ", tech, re.M)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        drawn.write(PLACEHOLDER, tmp_path / "xschem")
    assert drawn.main([str(PLACEHOLDER), "--output", str(tmp_path / "xschem")]) == 1


def test_orientations_turn_as_xschem_does():
    assert drawn.turn((20, -30), 1, 0) == (30, 20)
    assert drawn.turn((20, -30), 3, 0) == (-30, -20)
    assert drawn.turn((20, -30), 2, 1) == (20, 30)
    for rot, flip in drawn.ORIENTATIONS:
        twice = drawn.mirrored(*drawn.mirrored(rot, flip))
        assert twice == (rot, flip)


# netlist from xschem

def test_netlist_matches_the_structure(built):
    _, path = built
    assert drawn.check_netlist(path, PLACEHOLDER) == []
    assert drawn.main([str(PLACEHOLDER), "--check", str(path)]) == 0


def test_netlist_has_every_unit_and_the_probed_nets(built):
    _, path = built
    ports, instances = xschem.read_netlist(path, "integrator")
    assert ports == integrator.PORTS
    assert sum(name.startswith("x_up[") for name in instances) == integrator.BITS
    assert sum(name.startswith("x_un[") for name in instances) == integrator.BITS
    assert sum(name.startswith("x_bit[") for name in instances) == integrator.BITS
    nets = {net for line in instances.values() for net in line["nets"]}
    assert set(integrator.PROBED) <= nets
    assert not [net for net in nets if net.startswith("net")]


def test_mim_lines_carry_the_unit_counts(built):
    _, path = built
    _, instances = xschem.read_netlist(path, "integrator")
    line = instances["Xc_i_p"]
    assert line["nets"] == ["vgp", "outp"]
    assert line["model"] == "sky130_fd_pr__cap_mim_m3_1"
    assert line["params"]["MF"] == str(sizing_data()["array"]["ci_units"])
    assert float(line["params"]["W"]) == float(line["params"]["L"]) == sizing_data()["unit"]["w"]


def test_no_multiplier_on_our_cells(built):
    folder, path = built
    for name in CELLS:
        text = (folder / f"{name}.sch").read_text()
        for line in text.splitlines():
            if line.startswith("C {") and "cap_mim_m3_1" not in line:
                assert not re.search(r"\b(m|mult|MF)\s*=", line), line
    for cell in CELLS:
        _, instances = xschem.read_netlist(path, cell)
        for name, line in instances.items():
            if line["model"] in CELLS + ["ota"]:
                assert line["params"] == {}, name


# netlist check

def mutate(tmp_path, path, old, new, count=1):
    text = path.read_text()
    assert old in text
    changed = tmp_path / "changed.spice"
    changed.write_text(text.replace(old, new, count))
    return changed


def without_line(tmp_path, path, start):
    """The netlist less the line that starts with start, and its continuation lines."""
    kept, dropping = [], False
    for line in path.read_text().splitlines():
        if line.startswith(start):
            dropping = True
            continue
        if dropping and line.startswith("+"):
            continue
        dropping = False
        kept.append(line)
    changed = tmp_path / "changed.spice"
    changed.write_text("\n".join(kept) + "\n")
    return changed


@pytest.mark.parametrize("old, new, problem", [
    (".subckt refn_nand ", ".subckt refn_nand3 ", "no .subckt refn_nand"),
    (".subckt dac_unit ", ".subckt dac_units ", "no .subckt dac_unit"),
    ("Xm_vg_p ", "Xm_vgp ", "missing instance xm_vg_p"),
    ("Xc_s plate", "Xc_t plate", "missing instance xc_s"),
    ("W=3.31 L=3.31 MF=10 m=10", "W=3.31 L=3.31 MF=11 m=10", "mf = 11, expected 10"),
    ("W=3.31 L=3.31 MF=10 m=10", "W=3.31 L=3.31 MF=10 m=9", "m = 9, expected 10"),
    ("Xc_i_p vgp outp sky130_fd_pr__cap_mim_m3_1 W=3.31", "Xc_i_p vgp outp sky130_fd_pr__cap_mim_m3_1 W=3.32",
     "w = 3.32, expected 3.31"),
    ("Xc_s plate tp sky130_fd_pr__cap_mim_m3_1 W=3.31 L=3.31", "Xc_s plate tp sky130_fd_pr__cap_mim_m3_1 W=3.31 L=3.3",
     "l = 3.3, expected 3.31"),
    ("phi2 vgp vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=50 nf=10", "phi2 vgp vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=49 nf=10",
     "w = 49, expected 50"),
    ("Xm_in tp phi1d in vss sky130_fd_pr__nfet_03v3_nvt L=0.5", "Xm_in tp phi1d in vss sky130_fd_pr__nfet_03v3_nvt L=0.51",
     "l = 0.51, expected 0.5"),
    ("W=50 nf=10", "W=50 nf=8", "nf = 8, expected 10"),
    ("Xm_refp tp gp refp vdd", "Xm_refp tp gn refp vdd", "nets"),
    ("x_up[3] inp bpp", "x_up[3] inp bpx", "x_up3: nets"),
    ("x_un[5] inn bpn refp refn db[5]", "x_un[5] inn bpn refp refn d[5]", "x_un5: nets"),
    ("Xc_i_p vgp outp", "Xc_i_p outp vgp", "xc_i_p: nets"),
    ("Xc_s plate tp", "Xc_s tp plate", "xc_s: nets"),
    ("Xm_cy2_p cyp phi2 cmc", "Xm_cy2_p cyp phi2 cmc_p", "xm_cy2_p: nets"),
    ("x_ota vgn vgp", "x_ota vgp vgn", "x_ota: nets"),
    ("x_refn_driver gnb gn vdd vss refn_driver", "x_refn_driver gnb gn vdd vss refn_driver m=2",
     "parameters m on a cell of ours"),
    ("x_refn_nand bitb phi2d gnb vdd vss refn_nand", "x_refn_nand bitb phi2d gnb vdd vss nand2",
     "model nand2, expected refn_nand"),
    ("x_refn_nand bitb phi2d", "x_refn_nand bit phi2d", "x_refn_nand: nets"),
    ("sky130_fd_pr__pfet_01v8 L=0.15 W=0.42", "sky130_fd_pr__pfet_01v8_lvt L=0.15 W=0.42", "expected sky130_fd_pr__pfet_01v8"),
    ("Xc_c_p cmc outp sky130_fd_pr__cap_mim_m3_1", "Xc_c_p cmc outp sky130_fd_pr__cap_mim_m3_2", "model"),
    (".subckt dac_unit in plate", ".subckt dac_unit plate in", "dac_unit: ports"),
    ("Xm_tail ", "Xm_tails ", "ota: missing instance xm_tail"),
])
def test_check_catches(tmp_path, built, old, new, problem):
    _, path = built
    problems = drawn.check_netlist(mutate(tmp_path, path, old, new), PLACEHOLDER)
    assert any(problem in p for p in problems), problems


@pytest.mark.parametrize("start, problem", [
    ("Xm_cx1_n ", "integrator: missing instance xm_cx1_n"),
    ("x_un[7] ", "integrator: missing instance x_un7"),
    ("x_bit[0] ", "integrator: missing instance x_bit0"),
    ("Xmnb ", "missing instance xmnb"),
    ("x_ota ", "integrator: missing instance x_ota"),
])
def test_check_catches_a_missing_line(tmp_path, built, start, problem):
    _, path = built
    problems = drawn.check_netlist(without_line(tmp_path, path, start), PLACEHOLDER)
    assert any(problem in p for p in problems), problems


def test_check_catches_an_extra_device(tmp_path, built):
    _, path = built
    extra = "x_bit[0] d[0] db[0] vdd vss inverter\nx_spare d[0] db[0] vdd vss inverter"
    problems = drawn.check_netlist(mutate(tmp_path, path, "x_bit[0] d[0] db[0] vdd vss inverter", extra),
                                   PLACEHOLDER)
    assert problems == ["integrator: unexpected instance x_spare"]


def test_check_catches_a_size_the_sizing_moved(tmp_path, built):
    _, path = built
    data = sizing_data()
    data["array"]["csc_units"] = 2
    data["role"]["refn"]["wf"] = 1.01
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(dump(data))
    problems = drawn.check_netlist(path, sizing)
    assert "integrator: xc_sc_p: mf = 1, expected 2" in problems
    assert "dac_unit: xm_refn: w = 1, expected 1.01" in problems


@pytest.mark.parametrize("old, new, message", [
    (".ends", "", "unexpected line in integrator: .subckt ota"),
    ("Xm_in ", "Rm_in ", "unexpected line"),
    ("x_nand ", "y_nand ", "unexpected line"),
])
def test_check_fails_on_a_broken_netlist(tmp_path, built, old, new, message):
    _, path = built
    with pytest.raises(ValueError, match=message):
        drawn.check_netlist(mutate(tmp_path, path, old, new), PLACEHOLDER)
    assert drawn.main([str(PLACEHOLDER), "--check", str(tmp_path / "changed.spice")]) == 1


def test_check_fails_without_a_netlist_or_a_sizing(tmp_path, built):
    _, path = built
    assert drawn.main([str(PLACEHOLDER), "--check", str(tmp_path / "missing.spice")]) == 1
    assert drawn.main([str(tmp_path / "missing.toml"), "--check", str(path)]) == 1
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[unit\nkind = \n")
    assert drawn.main([str(garbled), "--check", str(path)]) == 1


def test_check_fails_without_the_ota_sizing(tmp_path, built):
    _, path = built
    data = sizing_data()
    data["ota"] = str(tmp_path / "nowhere.toml")
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(dump(data))
    assert drawn.main([str(sizing), "--check", str(path)]) == 1


def test_garbled_sizing_writes_nothing(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[unit\nkind = \n")
    assert drawn.main([str(path), "--output", str(tmp_path / "xschem")]) == 1
    assert not (tmp_path / "xschem").exists()


# committed files

def test_committed_files_are_fresh(tmp_path):
    sizing = drawn.default_sizing()
    drawn.write(sizing, tmp_path)
    for cell in CELLS:
        for suffix in ("sch", "sym"):
            name = f"{cell}.{suffix}"
            committed = (drawn.ROOT / "xschem" / name).read_text()
            assert committed == (tmp_path / name).read_text(), f"xschem/{name} is stale, run make schematic"
            assert (f"generated by lubeloop.integrator_xschem (python3 -m lubeloop.integrator_xschem "
                    f"{drawn.relative(sizing)})") in committed


@pytest.mark.parametrize("view, picture", [("integrator.sch", "integrator_sch.svg"),
                                           ("integrator.sym", "integrator_sym.svg")])
def test_committed_pictures_are_fresh(tmp_path, view, picture):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    out = tmp_path / picture
    subprocess.run(
        ["xschem", "-q", "-x", "--rcfile", str(drawn.ROOT / "xschem" / "xschemrc"),
         "--tcl", "set dark_colorscheme 0; set undo_type memory", "--svg", "--plotfile", str(out),
         str(drawn.ROOT / "xschem" / view)],
        check=True, env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT), capture_output=True, timeout=120)
    assert out.read_text() == (drawn.ROOT / "doc" / picture).read_text(), \
        f"doc/{picture} is stale, run make schematic-svg"


# the drawing

def boxes(name="integrator"):
    files = drawn.views(drawn.read_sizing(PLACEHOLDER), "design/integrator.placeholder.toml")
    own = {cell: files[f"{cell}.sym"] for cell in CELLS}
    return drawn.placed_boxes(files[f"{name}.sch"], drawn.symbol_texts(own))


def test_input_side_left_of_the_ota_and_cmfb_right_of_it():
    placed = boxes()
    core = placed["x_ota"]
    inputs = [n for n in placed if n.startswith(("x_up", "x_un", "x_bit", "m_vcmi", "m_vg"))]
    cmfb = [n for n in placed if n.startswith(("m_cx", "m_cy", "c_c_", "c_sc_"))]
    assert len(inputs) == 7 and len(cmfb) == 12
    for name in inputs:
        assert placed[name][2] < core[0], name
    for name in cmfb:
        assert placed[name][0] > core[2], name
    # Ci across the OTA, the p side above it and the n side below
    for name in ("c_i_p", "c_i_n"):
        assert core[0] < placed[name][0] and placed[name][2] < core[2], name
    assert placed["c_i_p"][3] < core[1] and placed["c_i_n"][1] > core[3]
    assert placed["x_up[30:0]"][3] < 0 < placed["x_un[30:0]"][1]


def test_bit_inverters_sit_by_the_n_side_units():
    placed = boxes()

    def gap(a, b):
        return abs((a[1] + a[3]) / 2 - (b[1] + b[3]) / 2) + abs((a[0] + a[2]) / 2 - (b[0] + b[2]) / 2)
    bits = placed["x_bit[30:0]"]
    assert gap(bits, placed["x_un[30:0]"]) < gap(bits, placed["x_up[30:0]"])
    assert bits[2] < placed["x_un[30:0]"][0]


@pytest.mark.parametrize("name", CELLS)
def test_no_two_symbols_overlap(name):
    assert drawn.overlaps(boxes(name)) == []


def test_overlapping_symbols_fail(monkeypatch):
    placed = boxes()
    shifted = dict(placed, spare=placed["m_vg_p"])
    assert drawn.overlaps(shifted) == [("m_vg_p", "spare")]
    # touching along an edge is no overlap
    x1, y1, x2, y2 = placed["x_ota"]
    assert drawn.overlaps({"a": (x1, y1, x2, y2), "b": (x2, y1, x2 + 10, y2)}) == []
    monkeypatch.setattr(drawn, "CSC_X", drawn.CC_X + 10)
    with pytest.raises(ValueError, match="symbols overlap"):
        sheet_text()


def test_probed_nets_are_labelled():
    text = sheet_text()
    labels = set(re.findall(r"^C \{lab_(?:pin|wire)\.sym\} .*lab=(\S+)\}", text, re.M))
    assert set(integrator.PROBED) <= labels
    assert {"cxp", "cyp", "cxn", "cyn", "d[30:0]", "db[30:0]"} <= labels


def test_ports_are_pins_of_the_sheet():
    text = sheet_text()
    pins = re.findall(r"^C \{[io]+pin\.sym\} .*lab=(\S+)\}", text, re.M)
    assert sorted(pins) == sorted(drawn.symbol_ports(integrator.integrator(1, 1, 1)))


def test_a_missing_symbol_fails():
    files = drawn.views(drawn.read_sizing(PLACEHOLDER), "design/integrator.placeholder.toml")
    own = {cell: files[f"{cell}.sym"] for cell in CELLS}
    text = files["integrator.sch"] + "C {spare.sym} 0 0 0 0 {name=x_spare}\n"
    with pytest.raises(ValueError, match="no symbol spare.sym"):
        drawn.placed_boxes(text, drawn.symbol_texts(own))


def test_a_symbol_without_graphics_fails():
    with pytest.raises(ValueError, match="without graphics"):
        drawn.symbol_box("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\n")


# the symbols

def pin_sides(text):
    sides = {}
    body = re.search(r"^P 4 5 (\S+) (\S+) (\S+) (\S+) ", text, re.M)
    left, top = float(body.group(1)), float(body.group(2))
    right, bottom = -left, -top
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}", text, re.M):
        x = (float(match.group(1)) + float(match.group(3))) / 2
        y = (float(match.group(2)) + float(match.group(4))) / 2
        side = ("left" if x < left else "right" if x > right else "top" if y < top else
                "bottom" if y > bottom else "inside")
        sides[match.group(5)] = side
    return sides


def test_integrator_symbol_pin_sides():
    sides = pin_sides(drawn.symbol(integrator.integrator(1, 1, 1), "design/integrator.placeholder.toml"))
    for port in ("inp", "inn", "refp", "refn", "d[30:0]", "vcm", "vcmi", "ibias"):
        assert sides[port] == "left", port
    for port in ("phi1", "phi2", "phi1d", "phi2d"):
        assert sides[port] in ("bottom", "left"), port
    assert sides["outp"] == sides["outn"] == "right"
    assert sides["vdd"] == "top" and sides["vss"] == "bottom"
    assert list(sides) == drawn.symbol_ports(integrator.integrator(1, 1, 1))


@pytest.mark.parametrize("cell", integrator.cells(1, 1, 1), ids=CELLS)
def test_every_symbol_has_its_ports_in_order(cell):
    sides = pin_sides(drawn.symbol(cell, "design/integrator.placeholder.toml"))
    assert list(sides) == drawn.symbol_ports(cell)
    assert "inside" not in sides.values()
    assert sides["vdd"] == "top" and sides["vss"] == "bottom"


def test_a_symbol_without_a_place_for_a_port_fails(monkeypatch):
    size, places = drawn.SYMBOLS["nand2"]
    monkeypatch.setitem(drawn.SYMBOLS, "nand2", (size, {k: v for k, v in places.items() if k != "b"}))
    with pytest.raises(ValueError, match="no place for b"):
        drawn.symbol(integrator.nand2(), "design/integrator.placeholder.toml")
