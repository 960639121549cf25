import textwrap

import klayout.db as kdb
import pytest

from lubeloop import ota
from lubeloop.layout import ota_layout
from lubeloop.layout import strip as strips
from lubeloop.layout.primitives import Finger, cut_centres
from lubeloop.layout.tech import LAYERS

PLACEHOLDER = "design/ota.placeholder.toml"


def centroid(order, name):
    places = [k for k, item in enumerate(order) if item == name]
    return sum(places) / len(places)


@pytest.mark.parametrize("devices", [["a", "b"], ["b", "a"], ["a", "b", "c", "d"]])
def test_centroid_order_is_balanced(devices):
    order = ota_layout.centroid_order(devices, 4)
    middle = (len(order) - 1) / 2
    for name in devices:
        assert order.count(name) == 4
        assert centroid(order, name) == pytest.approx(middle)


def test_centroid_order_with_odd_units_is_off_centre():
    # one unit more than a whole period cannot be balanced in one dimension
    order = ota_layout.centroid_order(["a", "b"], 3)
    assert centroid(order, "a") != pytest.approx(centroid(order, "b"))


def test_device_fingers_share_columns():
    device = ota.devices("nmos")[0]
    fingers = ota_layout.device_fingers(device, 4)
    for left, right in zip(fingers, fingers[1:]):
        assert left.right == right.left
    assert fingers[0].left == device.source
    assert fingers[-1].right == device.source


def test_bias_row_dummies_sit_on_the_rail():
    fingers = [Finger("g", "s", "d"), Finger("g", "d", "x")]
    padded = ota_layout.with_dummies(fingers, "vdd")
    for dummy in (padded[0], padded[-1]):
        assert (dummy.gate, dummy.left, dummy.right) == ("vdd", "vdd", "vdd")


def test_cut_centres_fit_and_refuse():
    cuts = cut_centres(0.0, 1.0, 0.17, 0.34, 0.06)
    assert cuts[0] - 0.085 >= 0.06 - 1e-9 and cuts[-1] + 0.085 <= 0.94 + 1e-9
    with pytest.raises(ValueError):
        cut_centres(0.0, 0.28, 0.17, 0.34, 0.06)


def sizing_text(**changes):
    text = open(PLACEHOLDER).read()
    for old, new in changes.items():
        text = text.replace(old, new)
    return text


def test_missing_role_fails(tmp_path):
    path = tmp_path / "s.toml"
    path.write_text(sizing_text(**{"[role.tail]": "[role.tailx]"}))
    with pytest.raises(ValueError, match="tail"):
        ota_layout.build(path)


def test_odd_fingers_in_matched_row_fail(tmp_path):
    path = tmp_path / "s.toml"
    text = open(PLACEHOLDER).read().replace("nf = 12", "nf = 11", 1)
    path.write_text(text)
    with pytest.raises(ValueError, match="even"):
        ota_layout.build(path)


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "s.toml"
    path.write_text("polarity = nmos\n[role.pair\n")
    with pytest.raises(Exception):
        ota_layout.build(path)
    path.write_text(textwrap.dedent("""\
        [role.pair]
        kind = "nfet_01v8_lvt"
        l = 0.35
        """))
    with pytest.raises(ValueError, match="polarity"):
        ota_layout.build(path)
    path.write_text(open(PLACEHOLDER).read().replace("wf = 5.0\n", "", 1))
    with pytest.raises(ValueError, match="has no wf"):
        ota_layout.build(path)


def sizing_for(polarity, folder):
    """The placeholder sizes with each role's device kind taken from the polarity."""
    kinds = {d.role: d.kind for d in ota.devices(polarity)}
    lines, role = [], None
    for line in open(PLACEHOLDER).read().splitlines():
        if line.startswith("[role."):
            role = line[6:-1]
        if line.startswith("kind") and role:
            line = f'kind = "{kinds[role]}"'
        if line.startswith("polarity"):
            line = f'polarity = "{polarity}"'
        lines.append(line)
    path = folder / f"{polarity}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_kind_against_polarity_fails():
    with pytest.raises(ValueError, match="pair"):
        ota_layout.build(PLACEHOLDER, "pmos")


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_every_port_is_labelled_once_on_metal(polarity, tmp_path):
    layout = ota_layout.build(sizing_for(polarity, tmp_path))
    top = layout.top_cell()
    texts = []
    for name in ("met1_label", "met3_label"):
        index = layout.layer(*LAYERS[name])
        texts += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(ota.PORTS)


def test_pmos_polarity_puts_the_pair_in_the_well(tmp_path):
    sizes = ota_layout.load_sizes(sizing_for("pmos", tmp_path))[1]
    strip_list, _ = ota_layout.signal_strips("pmos", sizes)
    pair = next(s for s in strip_list if s.name == "pair")
    assert pair.kind == "p" and pair.rail == "vdd"


# the signal-following floorplan


@pytest.fixture(scope="module")
def planned():
    sizes = ota_layout.load_sizes("design/ota.toml")[1]
    strip_list, nets = ota_layout.signal_strips("nmos", sizes)
    wide = [s for s in strip_list if s.name in ("src", "fcas", "rcas", "sink")]
    ota_layout.place_islands(wide, ota_layout.spread(wide))
    ota_layout.place_islands([s for s in strip_list if s.name == "pair"],
                             ota_layout.spread([s for s in strip_list if s.name == "pair"]))
    strips.plan(next(s for s in strip_list if s.name == "tail"))
    return {s.name: s for s in strip_list}, nets


def test_every_dummy_has_all_terminals_on_its_rail(planned):
    by_name, _ = planned
    for s in by_name.values():
        dummies = [net for _, net, dummy in s.gates if dummy]
        assert dummies and set(dummies) == {s.rail}
        assert {net for _, _, net, island in s.columns if island is None} == {s.rail}


def test_both_sides_of_a_matched_strip_carry_the_same_dummies(planned):
    by_name, _ = planned
    for name in ("pair", "src", "fcas", "rcas", "sink"):
        s = by_name[name]
        xs = sorted(x for x, _, dummy in s.gates if dummy)
        assert len(xs) == 6
        assert xs == pytest.approx([-x for x in reversed(xs)], abs=0.01)


def test_each_side_has_its_centroid_on_the_centre_line(planned):
    by_name, _ = planned
    for name in ("pair", "src", "fcas", "rcas", "sink"):
        s = by_name[name]
        for device in {f.device for island in s.islands for f in island.fingers}:
            xs = []
            for index, island in enumerate(s.islands):
                gates = [g for g in s.gates if not g[2]]
                # gates of an island in drawing order follow its fingers
                start = sum(len(i.fingers) for i in s.islands[:index])
                xs += [gates[start + k][0] for k, f in enumerate(island.fingers) if f.device == device]
            assert sum(xs) / len(xs) == pytest.approx(0.0, abs=0.01), (name, device)


def spans(s, net):
    return [(min(g), max(g)) for g in strips._groups(s, net)]


def overlap(a, b):
    return any(a1 < b2 and b1 < a2 for a1, a2 in a for b1, b2 in b)


def test_folding_nodes_never_share_an_x_range_on_their_tracks(planned):
    by_name, nets = planned
    fold_a, fold_b = nets["fold"]
    for name in ("pair", "src", "fcas"):
        assert not overlap(spans(by_name[name], fold_a), spans(by_name[name], fold_b)), name
    assert not overlap(spans(by_name["src"], fold_a) + spans(by_name["fcas"], fold_a),
                       spans(by_name["src"], fold_b) + spans(by_name["fcas"], fold_b))


def test_folding_node_and_its_output_leave_the_cascode_on_opposite_sides(planned):
    by_name, nets = planned
    fcas = by_name["fcas"]
    for fold, out in zip(nets["fold"], nets["out"]):
        assert fcas.exits[fold] != fcas.exits[out]
