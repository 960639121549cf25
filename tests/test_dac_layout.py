import copy

import klayout.db as kdb
import pytest

from lubeloop.integrator_sizing import read_sizing
from lubeloop.layout import dac, mim, native
from lubeloop.layout.primitives import Canvas, Finger
from lubeloop.layout.tech import LAYERS
from lubeloop.sizing_file import SizingError

PLACEHOLDER = "design/integrator.placeholder.toml"
NETS = ["vgp", "vgn", "outp", "outn", "bpp", "bpn", "inp", "inn", "refp", "refn",
        "phi1d", "phi2d", "vdd", "vss"]


def draw(sizing):
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "dac")
    return canvas, dac.draw_dac(canvas, sizing)


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(PLACEHOLDER)


@pytest.fixture(scope="module")
def drawn(sizing):
    return draw(sizing)


def region(canvas, layer):
    number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(number, datatype)))


def um(value):
    return int(round(value * 1000))


# the main row


def test_main_row_is_point_symmetric_with_cs_in_the_middle():
    order = dac.main_row(31, 10)
    assert len(order) == 41
    assert order == order[::-1]
    assert order[20] == "cs"
    assert order.count("ci") == 10


@pytest.mark.parametrize("cs, ci", [(31, 2), (31, 10), (31, 20), (5, 2)])
def test_ci_and_cs_centroids_are_the_centre(cs, ci):
    order = dac.main_row(cs, ci)
    middle = (len(order) - 1) / 2
    for kind in ("cs", "ci"):
        places = [k for k, item in enumerate(order) if item == kind]
        assert sum(places) / len(places) == pytest.approx(middle, abs=1e-12)


@pytest.mark.parametrize("cs, ci", [(31, 9), (30, 10), (31, 1)])
def test_a_row_without_a_symmetric_order_fails(cs, ci):
    with pytest.raises(ValueError):
        dac.main_row(cs, ci)


def test_columns_have_a_dummy_at_each_end():
    order = dac.column_order(31, 10)
    assert order[0] == order[-1] == "dummy"
    assert "dummy" not in order[1:-1]


# the drawn block


def test_drawn_centroids_coincide(drawn):
    _, block = drawn
    for side in "pn":
        centres = block.centres[side]
        assert len(centres["cs"]) == 31 and len(centres["ci"]) == 10
        cs = sum(x for x, _ in centres["cs"]) / 31
        ci = sum(x for x, _ in centres["ci"]) / 10
        assert cs == pytest.approx(ci, abs=1e-6)


def test_pitch_is_kept_between_5_and_6_um(drawn):
    _, block = drawn
    assert 5.0 <= block.pitch <= 6.0


def test_every_cs_unit_has_a_slice_and_no_other_column_has_one(drawn):
    canvas, block = drawn
    markers = region(canvas, native.HV_LAYERS["lvid"])
    x1, y1, x2, y2 = block.bbox
    for c, kind in enumerate(block.order):
        column = kdb.Region(kdb.Box(um(c * block.pitch), um(y1), um((c + 1) * block.pitch), um(y2)))
        found = (markers & column).merged().count()
        assert found == (2 if kind == "cs" else 0), f"column {c} ({kind}) has {found} input switches"
    assert block.slices["p"] == block.slices["n"]
    assert len(block.slices["p"]) == 31


def test_array_holds_every_unit_and_its_dummy_ring(drawn):
    canvas, block = drawn
    capm = region(canvas, "capm").merged()
    assert capm.count() == 2 * 3 * len(block.order)


@pytest.mark.parametrize("layer", ["capm", "met4", "met3", (75, 20)])
def test_n_side_mirrors_the_p_side(drawn, layer):
    canvas, block = drawn
    axis = (block.centres["p"]["cs"][0][1] + block.centres["n"]["cs"][0][1]) / 2
    shapes = region(canvas, layer).merged()
    mirror = kdb.Trans(kdb.Trans.M0, 0, um(2 * axis))
    assert (shapes.transformed(mirror) ^ shapes).is_empty()


def test_unit_k_of_both_sides_shares_x(drawn):
    _, block = drawn
    assert block.units["p"] == block.units["n"]
    for kind in ("cs", "ci"):
        p = [x for x, _ in block.centres["p"][kind]]
        n = [x for x, _ in block.centres["n"][kind]]
        assert p == n


@pytest.mark.parametrize("net", NETS)
def test_every_net_ends_at_the_right_edge_on_its_metal(drawn, net):
    canvas, block = drawn
    right = len(block.order) * block.pitch
    ends = [end for end in block.ends if end.net == net]
    assert ends, f"no end for {net}"
    for end in ends:
        assert end.box[2] == pytest.approx(right)
        metal = region(canvas, end.layer)
        box = kdb.Region(kdb.Box(*(um(v) for v in end.box)))
        assert (box - metal).is_empty(), f"{net} end on {end.layer} is not drawn"


def test_bit_labels_sit_in_the_inverter_band(drawn):
    canvas, block = drawn
    texts = {}
    for layer in ("met2_label", "met3_label"):
        for shape in canvas.cell.shapes(canvas.layout.layer(*LAYERS[layer])).each():
            if shape.is_text():
                texts[shape.text.string] = shape.text.y / 1000
    low = min(box[1] for box in block.inverters)
    high = max(box[3] for box in block.inverters)
    for k in range(31):
        assert low - 1.0 <= texts[f"d[{k}]"] <= high + 1.0


def test_bit_inverters_stand_left_of_their_units_bit_pins(drawn):
    # d[k] and db[k] reach both sides on two tracks, which cross only if the inverter's pins
    # lie left of both bit pins of its units
    canvas, block = drawn
    for k, box in enumerate(block.inverters):
        assert box[0] < block.slices["p"][k]


# limits


@pytest.mark.parametrize("clear, draws", [(0.46, True), (0.47, False)])
def test_bit_pins_a_pad_pitch_apart_just_draw(sizing, monkeypatch, clear, draws):
    monkeypatch.setattr(dac, "BIT_CLEAR", clear)
    if draws:
        draw(sizing)
    else:
        with pytest.raises(ValueError, match="left of the unit's bit pins"):
            draw(sizing)


def test_unit_width_on_the_capm_rule_draws(sizing):
    narrow = copy.deepcopy(sizing)
    narrow["unit"]["w"] = mim.LEAST_WIDTH
    draw(narrow)


def test_unit_width_under_the_capm_rule_fails(sizing):
    narrow = copy.deepcopy(sizing)
    narrow["unit"]["w"] = mim.LEAST_WIDTH - 0.01
    with pytest.raises(ValueError, match="capm"):
        draw(narrow)


def test_a_sizing_under_the_readers_unit_width_fails(tmp_path):
    text = open(PLACEHOLDER).read().replace("w = 3.31", "w = 1.99")
    path = tmp_path / "narrow.toml"
    path.write_text(text)
    with pytest.raises(SizingError):
        read_sizing(path)


def test_odd_ci_count_fails_to_draw(sizing):
    odd = copy.deepcopy(sizing)
    odd["array"]["ci_units"] = 9
    with pytest.raises(ValueError):
        draw(odd)


def test_missing_sizing_fails_in_the_command(tmp_path):
    assert dac.main(["--sizing", str(tmp_path / "none.toml"), "--out", str(tmp_path / "dac.gds")]) == 1


# primitives


@pytest.mark.parametrize("length, width", [(0.49, 0.42), (0.5, 0.41)])
def test_native_row_under_its_size_fails(length, width):
    with pytest.raises(ValueError):
        native.check_size(length, width)


def test_native_row_at_its_least_size_draws_every_marker():
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "n")
    row = native.draw_native_row(canvas, native.NativeRow(0.5, 0.42, [Finger("g", "s", "d")]))
    for name in ("hvi", "hvntm", "lvid"):
        assert not region(canvas, native.HV_LAYERS[name]).is_empty()
    assert len(row.tie_boxes) == 2
    hvi = kdb.Region(kdb.Box(*(um(v) for v in row.hvi)))
    for layer in ("diff", "tap", "poly"):
        assert (region(canvas, layer) - hvi).is_empty(), f"{layer} leaves the hvi"


@pytest.mark.parametrize("count, ties", [(1, ("left", "right")), (10, ("left",)), (3, ())])
def test_native_island_width_is_the_drawn_hvi(count, ties):
    layout = kdb.Layout()
    layout.dbu = 0.001
    fingers = [Finger("g", ("s", "d")[k % 2], ("d", "s")[k % 2]) for k in range(count)]
    row = native.draw_native_row(Canvas(layout, "n"), native.NativeRow(0.5, 5.0, fingers, ties=ties))
    assert row.hvi[2] - row.hvi[0] == pytest.approx(native.island_width(0.5, 5.0, fingers, ties))


def test_native_fingers_that_break_the_diffusion_fail():
    layout = kdb.Layout()
    layout.dbu = 0.001
    fingers = [Finger("g", "s", "d"), Finger("g", "x", "s")]
    with pytest.raises(ValueError):
        native.draw_native_row(Canvas(layout, "n"), native.NativeRow(0.5, 1.0, fingers))


def test_dummy_unit_joins_its_plates_beside_the_capm():
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "u")
    unit = mim.draw_unit(canvas, 0.0, 0.0, 3.31, dummy=True)
    capm = kdb.Region(kdb.Box(*(um(v) for v in unit.capm)))
    outside = region(canvas, "via3") - capm
    assert not outside.is_empty()
    assert outside.separation_check(capm, um(mim.CUT_ENC)).is_empty()
