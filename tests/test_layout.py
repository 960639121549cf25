import textwrap

import klayout.db as kdb
import pytest

from lubeloop import ota
from lubeloop.layout import ota_layout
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


def test_dummies_take_the_end_nets():
    fingers = [Finger("g", "s", "d"), Finger("g", "d", "x")]
    padded = ota_layout.with_dummies(fingers)
    assert (padded[0].gate, padded[0].left, padded[0].right) == ("s", "s", "s")
    assert (padded[-1].gate, padded[-1].left, padded[-1].right) == ("x", "x", "x")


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
def test_every_port_is_labelled_on_met3(polarity, tmp_path):
    layout = ota_layout.build(sizing_for(polarity, tmp_path))
    top = layout.top_cell()
    index = layout.layer(*LAYERS["met3_label"])
    texts = {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert texts == set(ota.PORTS)


def test_pmos_polarity_puts_the_pair_in_the_well(tmp_path):
    rows = ota_layout.plan_rows("pmos", ota_layout.load_sizes(sizing_for("pmos", tmp_path))[1])
    pair_rows = [r for r in rows if any(f.device.startswith("m_pair") for f in r[3])]
    assert pair_rows and all(r[0] == "pfet_01v8_lvt" for r in pair_rows)
