import klayout.db as kdb
import pytest

from lubeloop.integrator_sizing import read_sizing
from lubeloop.layout import gates
from lubeloop.layout.primitives import Canvas
from lubeloop.layout.tech import LAYERS
from lubeloop.sizing_file import SizingError

PLACEHOLDER = "design/integrator.placeholder.toml"
DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm", "lvtn", "npc")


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
    inputs = ["a"] if "inverter" in name else ["a", "b"]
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
    for name in ("inverter", "nand2", "nor2"):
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
    for name, pieces in (("tap", 3), ("nwell", 2), ("lvtn", 2), ("npc", 2)):
        assert region(layout, canvas.cell, name).count() == pieces, name


def test_placeholder_sizes_draw():
    layout = gates.build(PLACEHOLDER)
    assert {cell.name for cell in layout.top_cells()} == set(gates.CELLS)


@pytest.mark.parametrize("change, says", [
    (("nand2_n", "wf", 0.425), "grid"),
    (("nor2_n", "wf", 0.40), "nor2_n"),
    (("inverter_p", "l", 0.153), "grid"),
])
def test_bad_role_size_is_refused_by_the_reader(change, says, tmp_path):
    path = tmp_path / "s.toml"
    path.write_text(sizing_text([change]))
    with pytest.raises(SizingError, match=says):
        gates.build(path)


@pytest.mark.parametrize("role, key, value, says", [
    ("nand2_n", "wf", 0.425, "grid"),
    ("nor2_n", "wf", 0.40, "no model"),
    ("inverter_p", "l", 0.15, "no model"),
    ("nand2_p", "nf", 2, "one finger"),
])
def test_bad_role_size_is_refused_by_draw(sizes, role, key, value, says):
    changed = {r: dict(s) for r, s in sizes["role"].items()}
    changed[role][key] = value
    with pytest.raises(SizingError, match=says):
        drawn("nand2", changed)


def test_clock_inverter_takes_any_fingers(tmp_path):
    path = tmp_path / "s.toml"
    path.write_text(sizing_text([("clock_p", "nf", 3), ("clock_n", "nf", 5)]))
    layout = gates.build(path)
    cell = layout.cell("clock_inverter")
    poly = region(layout, cell, "poly")
    gate = poly & region(layout, cell, "diff")
    assert gate.count() == 8
