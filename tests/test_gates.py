import klayout.db as kdb
import pytest

from lubeloop.integrator_sizing import read_sizing
from lubeloop.layout import gates
from lubeloop.layout.primitives import Canvas
from lubeloop.layout.tech import LAYERS
from lubeloop.sizing_file import SizingError

PLACEHOLDER = "design/integrator.placeholder.toml"
DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm", "npc")


def sizing_text(changes=()):
    """The placeholder with (role, key, value) changes."""
    lines, role = [], None
    for line in open(PLACEHOLDER).read().splitlines():
        if line.startswith("[role."):
            role = line[6:-1]
        key = line.split("=")[0].strip() if "=" in line else None
        for changed_role, changed_key, value in changes:
            if role == changed_role and key == changed_key:
                line = f"{key} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    path = tmp_path_factory.mktemp("gates") / "sizing.toml"
    path.write_text(sizing_text())
    return path


@pytest.fixture(scope="module")
def sizes(sizing):
    return read_sizing(sizing)


def drawn(name, sizes, **options):
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, name)
    box, pins = gates.draw(canvas, name, sizes, **options)
    return layout, canvas.cell, box, pins


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def um(box):
    return tuple(round(v / 1000, 3) for v in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("name", gates.CELLS)
def test_every_cell_has_the_row_height(name, sizes):
    _, _, box, _ = drawn(name, sizes)
    assert round(box[3] - box[1], 3) == gates.row_height(sizes)
    assert round(box[2] - box[0], 3) == gates.cell_width(name, sizes)


@pytest.mark.parametrize("name", gates.CELLS)
def test_rails_span_the_width_on_the_edges(name, sizes):
    layout, cell, box, pins = drawn(name, sizes)
    metal = region(layout, cell, "met1")
    for net, edge in (("vss", box[1]), ("vdd", box[3])):
        layer, rail = pins[net]
        assert layer == "met1"
        assert rail[0] == box[0] and rail[2] == box[2]
        assert rail[1] < edge < rail[3]
        probe = kdb.Region(kdb.Box(*(int(round(v * 1000)) for v in rail)))
        assert (probe - metal).is_empty()


@pytest.mark.parametrize("name", gates.CELLS)
def test_pins_are_met1_pads_for_a_via_on_one_line(name, sizes):
    layout, cell, box, pins = drawn(name, sizes)
    inputs = ["a", "b"] if name in gates.NANDS else ["a"]
    assert set(pins) == set(inputs) | {"y", "vdd", "vss"}
    metal = region(layout, cell, "met1")
    lines = set()
    for net in inputs + ["y"]:
        layer, pad = pins[net]
        assert layer == "met1"
        assert round(pad[2] - pad[0], 3) >= 0.15 + 2 * 0.085
        assert round(pad[3] - pad[1], 3) >= 0.15 + 2 * 0.085
        assert box[0] < pad[0] and pad[2] < box[2]
        probe = kdb.Region(kdb.Box(*(int(round(v * 1000)) for v in pad)))
        assert (probe - metal).is_empty()
        lines.add((pad[1], pad[3]))
    assert len(lines) == 1
    centres = sorted((pins[n][1][0] + pins[n][1][2]) / 2 for n in inputs + ["y"])
    assert all(b - a >= 0.46 - 1e-9 for a, b in zip(centres, centres[1:]))


def test_the_bit_gates_fit_their_width(sizes):
    for name in gates.CELLS:
        assert gates.cell_width(name, sizes) <= 2.5


@pytest.mark.parametrize("name", gates.CELLS)
def test_labels_only_when_asked(name, sizes):
    for labels in (False, True):
        layout, cell, _, pins = drawn(name, sizes, labels=labels)
        texts = {s.text_string for s in cell.shapes(layout.layer(*LAYERS["met1_label"])).each() if s.is_text()}
        assert texts == (set(pins) if labels else set())


@pytest.mark.parametrize("name", gates.CELLS)
def test_mirrored_cell_is_the_image_of_the_cell(name, sizes):
    height = gates.row_height(sizes)
    layout, cell, box, pins = drawn(name, sizes)
    mirrored_layout, mirrored, mirrored_box, mirrored_pins = drawn(name, sizes, x=1.0, y=2.0, mirror=True)
    assert mirrored_box == (1.0, 2.0, round(box[2] + 1.0, 3), round(box[3] + 2.0, 3))
    image = kdb.Trans(kdb.Trans.M0, kdb.Vector(1000, 2000 + int(round(height * 1000))))
    for name_ in DRAWN:
        plain = region(layout, cell, name_).transformed(image)
        assert (plain ^ region(mirrored_layout, mirrored, name_)).is_empty(), name_
    for net, (layer, pad) in pins.items():
        x1, y1, x2, y2 = pad
        expected = (x1 + 1.0, 2.0 + height - y2, x2 + 1.0, 2.0 + height - y1)
        assert mirrored_pins[net] == (layer, tuple(round(v, 3) for v in expected))


def test_abutted_row_merges_its_bands(sizes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "row")
    top, bottom = gates.draw_test_row(canvas, sizes)
    for placed in (top, bottom):
        for (_, left, _), (_, right, _) in zip(placed, placed[1:]):
            assert left[2] == right[0]
    # the upper row's vdd band, the shared vss band and the lower row's vdd band each run whole
    for name, pieces in (("tap", 3), ("nwell", 2), ("npc", 2)):
        assert region(layout, canvas.cell, name).count() == pieces, name


def test_standard_devices_have_no_lvt_implant(sizes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "row")
    gates.draw_test_row(canvas, sizes)
    assert region(layout, canvas.cell, "lvtn").is_empty()


def gate_boxes(layout, cell, well):
    """(width, length) in um of every gate inside (well True) or outside the n-well."""
    gate = region(layout, cell, "poly") & region(layout, cell, "diff")
    nwell = region(layout, cell, "nwell")
    chosen = (gate & nwell) if well else (gate - nwell)
    return sorted((round(b.height() / 1000, 3), round(b.width() / 1000, 3)) for b in (p.bbox() for p in chosen.each()))


def test_nand_pmos_take_their_own_widths(sizes):
    # the PMOS on the bit input holds the output only and is narrower than the one on phi2d
    layout, cell, _, _ = drawn("nand2", sizes)
    roles = sizes["role"]
    assert gate_boxes(layout, cell, True) == sorted([(roles["nand2_hold"]["wf"], 0.15), (roles["nand2_p"]["wf"], 0.15)])
    assert gate_boxes(layout, cell, False) == [(roles["nand2_n"]["wf"], 0.15)] * 2


@pytest.mark.parametrize("hold, wide", [(0.42, 3.0), (3.0, 0.42)])
def test_unequal_fingers_keep_the_poly_off_the_step_both_ways(tmp_path, hold, wide):
    # poly.4: 0.075 um from a finger's poly to the other finger's wider diffusion
    path = tmp_path / "s.toml"
    path.write_text(sizing_text([("nand2_hold", "wf", hold), ("nand2_p", "wf", wide)]))
    layout = gates.build(path)
    cell = layout.cell("nand2")
    field = region(layout, cell, "poly") - region(layout, cell, "diff")

    def closer(limit):
        # a gate's own end meets its diffusion at 0, which is no spacing
        pairs = field.separation_check(region(layout, cell, "diff"), limit, False, kdb.Metrics.Projection)
        return [pair.distance() for pair in pairs.each() if pair.distance() > 0]

    assert closer(75) == [] and closer(76) == [75]
    assert gate_boxes(layout, cell, True) == sorted([(hold, 0.15), (wide, 0.15)])


def test_fill_keeps_the_bands_whole_across_a_gap(sizes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "gap")
    first, _ = gates.draw(canvas, "inverter", sizes, 0.0, 0.0)
    second, _ = gates.draw(canvas, "nand2", sizes, first[2] + 0.34, 0.0)
    gates.fill(canvas, sizes, first[2], second[0])
    # each implant in two bands (one over a tap, one over the devices), and a tap on each rail
    for name, pieces in (("nsdm", 2), ("psdm", 2), ("tap", 2)):
        assert region(layout, canvas.cell, name).count() == pieces, name


def test_placeholder_sizes_draw():
    layout = gates.build(PLACEHOLDER)
    assert {cell.name for cell in layout.top_cells()} == set(gates.CELLS)


@pytest.mark.parametrize("change, says", [
    (("nand2_n", "wf", 0.425), "grid"),
    (("refn_nand_n", "wf", 0.40), "refn_nand_n"),
    (("nand2_hold", "kind", '"pfet_01v8_lvt"'), "nand2_hold"),
    (("inverter_p", "l", 0.153), "grid"),
])
def test_bad_role_size_is_refused_by_the_reader(change, says, tmp_path):
    path = tmp_path / "s.toml"
    path.write_text(sizing_text([change]))
    with pytest.raises(SizingError, match=says):
        gates.build(path)


@pytest.mark.parametrize("role, key, value, says", [
    ("nand2_n", "wf", 0.425, "grid"),
    ("refn_nand_n", "wf", 0.40, "no model"),
    ("inverter_p", "l", 0.14, "no model"),
    ("nand2_p", "nf", 2, "one finger"),
    ("nand2_hold", "nf", 2, "one finger"),
    ("nand2_hold", "l", 0.2, "one l"),
    ("nand2_p", "kind", "pfet_01v8_lvt", "drawn in nfet_01v8 and pfet_01v8"),
])
def test_bad_role_size_is_refused_by_draw(sizes, role, key, value, says):
    changed = {r: dict(s) for r, s in sizes["role"].items()}
    changed[role][key] = value
    with pytest.raises(SizingError, match=says):
        drawn("nand2", changed)


def test_refn_driver_takes_any_fingers(tmp_path):
    path = tmp_path / "s.toml"
    path.write_text(sizing_text([("refn_driver_p", "nf", 3), ("refn_driver_n", "nf", 5)]))
    layout = gates.build(path)
    cell = layout.cell("refn_driver")
    poly = region(layout, cell, "poly")
    gate = poly & region(layout, cell, "diff")
    assert gate.count() == 8
