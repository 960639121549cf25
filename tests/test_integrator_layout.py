import klayout.db as kdb
import pytest

from lubeloop import integrator
from lubeloop.layout import integrator_layout as layout_module
from lubeloop.layout.primitives import Canvas
from lubeloop.layout.tech import LAYERS
from lubeloop.layout.wiring import Channel, stack

SIZING = "design/integrator.toml"


@pytest.fixture(scope="module")
def drawn():
    layout = layout_module.build(SIZING)
    return layout, layout.cell("integrator")


def labels(layout, cell):
    found = {}
    for name, (number, datatype) in LAYERS.items():
        if not name.endswith("_label"):
            continue
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(name)
    return found


def test_every_port_and_probed_net_is_labelled_in_the_top_cell(drawn):
    layout, cell = drawn
    found = labels(layout, cell)
    missing = [net for net in integrator.PORTS + integrator.PROBED if net not in found]
    assert not missing


def test_the_ota_is_placed_once_as_its_own_cell(drawn):
    layout, cell = drawn
    placed = [inst.cell.name for inst in cell.each_inst()]
    assert placed.count("ota") == 1


def region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("net", sorted(layout_module.OTA_ENTRY))
def test_each_entry_lands_on_metal_of_the_ota(drawn, net):
    layout, _ = drawn
    x, y, metal = layout_module.OTA_ENTRY[net]
    ota_metal = region(layout, layout.cell("ota"), metal)
    probe = kdb.Region(kdb.Box(int(x * 1000) - 5, int(y * 1000) - 5, int(x * 1000) + 5, int(y * 1000) + 5))
    assert not (ota_metal & probe).is_empty(), f"{net} lands beside the OTA's {metal}"


def scratch():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return Canvas(layout, "scratch")


# a met2 attachment is at least a via2 with its enclosure tall (0.37 um); met2 space is 0.14 um
PITCH_CLEAR = 0.37 + 0.14


def test_channel_refuses_two_nets_just_too_close():
    canvas = scratch()
    channel = Channel(0.0, ["a", "b"])
    channel.attach(canvas, "a", "met2", -5.0, 1.0, 0.32)
    with pytest.raises(ValueError, match="runs into"):
        channel.attach(canvas, "b", "met2", -5.0, 1.0 + PITCH_CLEAR - 0.01, 0.32)


def test_channel_takes_two_nets_just_clear_of_each_other():
    canvas = scratch()
    channel = Channel(0.0, ["a", "b"])
    channel.attach(canvas, "a", "met2", -5.0, 1.0, 0.32)
    channel.attach(canvas, "b", "met2", -5.0, 1.0 + PITCH_CLEAR + 0.01, 0.32)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_channel_refuses_crossing_attachments_in_either_order(order):
    # one wire comes from the left to the right track, the other from the right to the left one
    canvas = scratch()
    channel = Channel(0.0, ["a", "b"])
    sides = {"a": 10.0, "b": -10.0}
    first, second = order
    channel.attach(canvas, first, "met4", sides[first], 2.0, 0.5)
    with pytest.raises(ValueError):
        channel.attach(canvas, second, "met4", sides[second], 2.0, 0.5)


def test_attachments_of_one_net_share_a_cut():
    canvas = scratch()
    channel = Channel(0.0, ["a"])
    channel.attach(canvas, "a", "met2", -5.0, 1.0, 0.32)
    channel.attach(canvas, "a", "met2", 5.0, 1.1, 0.32)
    cuts = canvas.region("via2")
    assert cuts.count() == 1


def test_channel_refuses_an_unknown_net_and_a_port_with_no_wire():
    canvas = scratch()
    channel = Channel(0.0, ["a"])
    with pytest.raises(ValueError, match="no track"):
        channel.attach(canvas, "z", "met2", -5.0, 1.0, 0.32)
    with pytest.raises(ValueError, match="no attachment"):
        channel.draw(canvas, ports=["a"])


def test_stack_goes_up_only():
    with pytest.raises(ValueError):
        stack(scratch(), 0.0, 0.0, "met3", "met1")


def test_shared_diffusion_needs_even_fingers():
    with pytest.raises(ValueError, match="even"):
        layout_module.native_fingers([("phi1", "bp", "vcmi", 3)])
    fingers = layout_module.native_fingers([("phi1", "bp", "vcmi", 2), ("phi2", "bp", "vg", 2)])
    assert [f.left for f in fingers] == ["bp", "vcmi", "bp", "vg"]
    assert fingers[-1].right == "bp"
