import os
import re
import subprocess
import tomllib

import pytest

from lubeloop import ota, sheet, xschem

PLACEHOLDER = xschem.PLACEHOLDER
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def dump(data):
    lines = [f'polarity = "{data["polarity"]}"']
    for role, table in data["role"].items():
        lines.append(f"[role.{role}]")
        for key, value in table.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    return "\n".join(lines) + "\n"


def placeholder():
    with open(PLACEHOLDER, "rb") as handle:
        return tomllib.load(handle)


def pmos_sizing():
    data = placeholder()
    data["polarity"] = "pmos"
    kinds = {}
    for device in ota.devices("pmos"):
        kinds[device.role] = device.kind
    for role, table in data["role"].items():
        table["kind"] = kinds[role]
    return data


def sizing_file(tmp_path, data):
    path = tmp_path / "sizing.toml"
    path.write_text(dump(data))
    return path


def netlist(tmp_path, schematic):
    # a missing xschem raises here, so the test fails rather than skips
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = tmp_path / "netlist"
    out.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT)
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschem.ROOT / "xschem" / "xschemrc"),
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(out), "-N", "ota.spice", str(schematic)],
        check=True, env=env, capture_output=True, timeout=120,
    )
    return out / "ota.spice"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("ota")
    schematic, _ = xschem.write(PLACEHOLDER, tmp_path / "xschem")
    return tmp_path, netlist(tmp_path, schematic)


# kit symbols

def test_kit_pin_positions():
    kit = xschem.kit_symbols() / "sky130_fd_pr"
    nfet = xschem.symbol_pins(kit / "nfet_01v8_lvt.sym")
    pfet = xschem.symbol_pins(kit / "pfet_01v8_lvt.sym")
    assert list(nfet) == ["D", "G", "S", "B"]
    assert nfet["D"] == (20, -30) and nfet["S"] == (20, 30) and nfet["G"] == (-20, 0)
    assert pfet["D"] == (20, 30) and pfet["S"] == (20, -30) and pfet["B"] == (20, 0)


def test_symbol_without_pins_fails(tmp_path):
    path = tmp_path / "empty.sym"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\n")
    with pytest.raises(ValueError, match="no pins"):
        xschem.symbol_pins(path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        xschem.write(PLACEHOLDER, tmp_path / "xschem")
    assert xschem.main([str(PLACEHOLDER), "--output", str(tmp_path / "xschem")]) == 1


# netlist from xschem

@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_netlist_has_the_ota_devices(tmp_path, polarity):
    data = placeholder() if polarity == "nmos" else pmos_sizing()
    sizing = sizing_file(tmp_path, data)
    schematic, _ = xschem.write(sizing, tmp_path / "xschem")
    ports, instances = xschem.read_netlist(netlist(tmp_path, schematic))

    assert ports == ota.PORTS
    devices = {"x" + d.name: d for d in ota.devices(polarity)}
    assert {name.lower() for name in instances} == set(devices)
    for name, line in instances.items():
        device = devices[name.lower()]
        size = data["role"][device.role]
        assert line["nets"] == [device.drain, device.gate, device.source, device.body]
        assert line["model"] == "sky130_fd_pr__" + device.kind
        assert float(line["params"]["L"]) == pytest.approx(size["l"])
        assert float(line["params"]["W"]) == pytest.approx(size["wf"] * size["nf"])
        assert int(line["params"]["nf"]) == size["nf"]
    assert xschem.check_netlist(tmp_path / "netlist" / "ota.spice", sizing) == []


def test_no_multiplier(built):
    tmp_path, path = built
    for name in ("ota.sch", "ota.sym"):
        text = (tmp_path / "xschem" / name).read_text()
        assert not re.search(r"\b(m|mult)\s*=", text), name

    # the kit symbol always writes mult=@mult m=@mult, so only the value 1 is allowed
    _, instances = xschem.read_netlist(path)
    for line in instances.values():
        assert line["params"].get("m", "1") == "1"
        assert line["params"].get("mult", "1") == "1"


# netlist check

def mutate(tmp_path, path, old, new, count=1):
    text = path.read_text()
    assert old in text
    changed = tmp_path / "changed.spice"
    changed.write_text(text.replace(old, new, count))
    return changed


@pytest.mark.parametrize("old, new, problem", [
    ("W=48", "W=48.5", "w = 48.5, expected 48"),
    ("W=48", "W=47.5", "w = 47.5, expected 48"),
    ("L=0.35", "L=0.36", "l = 0.36, expected 0.35"),
    ("nf=12", "nf=6", "nf = 6, expected 12"),
    ("m=1\n", "m=2\n", "m = 2, only 1 is allowed"),
    ("fold_n inp tail", "fold_n inn tail", "nets"),
    ("sky130_fd_pr__nfet_01v8_lvt L=1 W=64", "sky130_fd_pr__pfet_01v8_lvt L=1 W=64", "model"),
    ("ota inp inn outp outn", "ota inn inp outp outn", "ports"),
    ("Xm_tail ", "Xm_tails ", "missing instance xm_tail"),
])
def test_check_catches(tmp_path, built, old, new, problem):
    _, path = built
    problems = xschem.check_netlist(mutate(tmp_path, path, old, new), PLACEHOLDER)
    assert any(problem in p for p in problems), problems


def test_check_catches_an_extra_device(tmp_path, built):
    _, path = built
    extra = "Xm_spare vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1\n.ends"
    problems = xschem.check_netlist(mutate(tmp_path, path, ".ends", extra), PLACEHOLDER)
    assert problems == ["unexpected instance xm_spare"]


@pytest.mark.parametrize("old, new, message", [
    (".subckt ota ", ".subckt other ", "no .subckt ota"),
    (".ends", "", "has no .ends"),
    ("Xm_tail ", "Rm_tail ", "unexpected line"),
])
def test_check_fails_on_a_broken_netlist(tmp_path, built, old, new, message):
    _, path = built
    with pytest.raises(ValueError, match=message):
        xschem.check_netlist(mutate(tmp_path, path, old, new), PLACEHOLDER)


def test_check_fails_without_a_netlist(tmp_path):
    assert xschem.main([str(PLACEHOLDER), "--check", str(tmp_path / "missing.spice")]) == 1


# committed files

def test_committed_files_are_fresh(tmp_path):
    sizing = xschem.default_sizing()
    xschem.write(sizing, tmp_path)
    for name in ("ota.sch", "ota.sym"):
        committed = (xschem.ROOT / "xschem" / name).read_text()
        assert committed == (tmp_path / name).read_text(), f"xschem/{name} is stale, run make schematic"
        assert f"generated by lubeloop.xschem (python3 -m lubeloop.xschem {xschem.relative(sizing)})" in committed


# sizing file

@pytest.mark.parametrize("role, key, value, passes", [
    ("pair", "wf", 0.5, True),
    ("pair", "wf", 0.49, False),
    ("pair", "wf", 5.0, True),
    ("pair", "wf", 5.01, False),
    ("pair", "wf", 2.005, False),
    ("pair", "l", 0.35, True),
    ("pair", "l", 0.34, False),
    ("pair", "l", 0.355, False),
    ("pair", "nf", 12, True),
    ("pair", "nf", 11, False),
    ("cmfb", "nf", 3, False),
    ("b_ndiode", "nf", 1, True),
    ("b_ndiode", "nf", 0, False),
    ("b_ndiode", "nf", 2.0, False),
    ("pair", "kind", "pfet_01v8_lvt", False),
    ("pair", "kind", "nfet_03v3_nvt", False),
])
def test_sizing_limits(tmp_path, role, key, value, passes):
    data = placeholder()
    data["role"][role][key] = value
    path = sizing_file(tmp_path, data)
    if passes:
        xschem.read_sizing(path)
    else:
        with pytest.raises(xschem.SizingError):
            xschem.read_sizing(path)


def test_missing_role_fails(tmp_path):
    data = placeholder()
    del data["role"]["sink"]
    with pytest.raises(xschem.SizingError, match="missing roles sink"):
        xschem.read_sizing(sizing_file(tmp_path, data))


def test_unknown_role_fails(tmp_path):
    data = placeholder()
    data["role"]["spare"] = dict(data["role"]["sink"])
    with pytest.raises(xschem.SizingError, match="unknown roles spare"):
        xschem.read_sizing(sizing_file(tmp_path, data))


def test_missing_key_fails(tmp_path):
    data = placeholder()
    del data["role"]["tail"]["wf"]
    with pytest.raises(xschem.SizingError, match="has no wf"):
        xschem.read_sizing(sizing_file(tmp_path, data))


def test_bad_polarity_fails(tmp_path):
    data = placeholder()
    data["polarity"] = "cmos"
    with pytest.raises(xschem.SizingError, match="polarity"):
        xschem.read_sizing(sizing_file(tmp_path, data))


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text('polarity = "nmos"\n[role.pair\nkind = \n')
    assert xschem.main([str(path), "--output", str(tmp_path / "xschem")]) == 1
    assert not (tmp_path / "xschem" / "ota.sch").exists()
    assert xschem.main([str(tmp_path / "missing.toml"), "--output", str(tmp_path / "xschem")]) == 1


# the drawing

def drawn(text):
    """Wire nets and label nets of a generated schematic."""
    wires = set(re.findall(r"^N \S+ \S+ \S+ \S+ \{lab=(\S+)\}", text, re.M))
    pin_labels = set(re.findall(r"^C \{lab_pin\.sym\} .*lab=(\S+)\}", text, re.M))
    return wires, pin_labels


def test_stacks_are_drawn_with_wires_and_bias_lines_are_labels():
    text = xschem.schematic("nmos", xschem.read_sizing(xschem.default_sizing())[1], "design/ota.toml")
    wires, pin_labels = drawn(text)
    for net in ("fold_n", "fold_p", "outn", "outp", "ret_n", "ret_p", "tail", "bp_mid", "bn_top", "bn_mid"):
        assert net in wires, net
    # nodes inside a stack are wires, never a label that jumps across the sheet
    assert not {"fold_n", "fold_p", "ret_n", "ret_p", "tail", "outp"} & pin_labels
    assert {"vbp", "vbpc", "vbnc", "cmb", "cmc", "inp", "inn"} <= pin_labels


def test_columns_mirror_about_the_centre_line():
    text = xschem.schematic("nmos", xschem.read_sizing(xschem.default_sizing())[1], "design/ota.toml")
    places = {m.group(3): (float(m.group(1)), int(m.group(2)))
              for m in re.finditer(r"^C \{sky130_fd_pr/\S+\} (\S+) \S+ 0 (\d) \{name=(\S+)", text, re.M)}
    for role in ("src", "fcas", "rcas", "sink", "cmfb"):
        (xn, flip_n), (xp, flip_p) = places[f"m_{role}_n"], places[f"m_{role}_p"]
        assert xn == -xp and xn < 0 and (flip_n, flip_p) == (0, 1), role
    assert places["m_pair_p"][0] == -places["m_pair_n"][0]
    # the bias network is to the left of every device of the signal path
    assert max(x for name, (x, _) in places.items() if name.startswith("mb_")) < \
        min(x for name, (x, _) in places.items() if not name.startswith("mb_"))


def test_a_stack_of_devices_that_share_no_node_fails():
    devices = {d.name: d for d in ota.devices("nmos")}
    drawing = sheet.Sheet(levels=xschem.LEVELS, vdd_y=xschem.VDD_Y, vss_y=xschem.VSS_Y)
    texts = {name: "" for name in devices}
    with pytest.raises(ValueError, match="share no node"):
        drawing.stack([devices["m_src_n"], devices["m_rcas_p"]], 0, False, [0, 2], texts)
    with pytest.raises(ValueError, match="does not run from vdd to vss"):
        drawing.stack([devices["m_fcas_n"], devices["m_rcas_n"]], 0, False, [1, 2], texts)


def test_bias_stacks_run_from_vdd_to_vss():
    stacks, alone = xschem.bias_stacks(ota.devices("nmos"))
    names = [[d.name for d in chain] for chain in stacks]
    assert ["mb_psrc", "mb_pcas", "mb_pmir"] in names
    assert ["mb_nsrc", "mb_nsrcc", "mb_ncas", "mb_nsink"] in names
    assert [d.name for d in alone] == ["mb_nref"]
    assert [xschem.stack_levels(chain) for chain in stacks if len(chain) == 3] == [[0, 1, 3]]


def test_a_stack_with_nmos_over_pmos_has_no_levels():
    devices = {d.name: d for d in ota.devices("nmos")}
    with pytest.raises(ValueError, match="no levels"):
        xschem.stack_levels([devices["mb_pmir"], devices["mb_pcas"]])


def test_kit_pins_other_than_the_sheet_draws_to_fail(monkeypatch):
    monkeypatch.setattr(sheet, "TOP_PIN", (20, -40))
    with pytest.raises(ValueError, match="pin"):
        xschem.schematic("nmos", xschem.read_sizing(xschem.default_sizing())[1], "design/ota.toml")


@pytest.mark.parametrize("view, picture", [("ota.sch", "ota_sch.svg"), ("ota.sym", "ota_sym.svg")])
def test_committed_pictures_are_fresh(tmp_path, view, picture):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    out = tmp_path / picture
    subprocess.run(
        ["xschem", "-q", "-x", "--rcfile", str(xschem.ROOT / "xschem" / "xschemrc"),
         "--tcl", "set dark_colorscheme 0; set undo_type memory", "--svg", "--plotfile", str(out),
         str(xschem.ROOT / "xschem" / view)],
        check=True, env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT), capture_output=True, timeout=120)
    assert out.read_text() == (xschem.ROOT / "doc" / picture).read_text(), f"doc/{picture} is stale, run make schematic-svg"
