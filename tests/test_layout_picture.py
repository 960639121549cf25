import struct
import zlib

import klayout.db as kdb
import pytest

from lubeloop.layout import picture
from lubeloop.layout.tech import LAYERS


def small_gds(path, cells=("demo",), empty=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        if empty:
            continue
        for k, (layer, *_) in enumerate(picture.STYLES):
            cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(k * 0.5, 0, k * 0.5 + 2, 3))
        cell.shapes(layout.layer(*LAYERS["met3_label"])).insert(kdb.Text("outp", kdb.Trans(kdb.Point(1000, 1500))))
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def png_colours(path):
    """Every RGB colour in an 8-bit RGB PNG, as KLayout writes it."""
    data = path.read_bytes()
    width, height, depth, kind = struct.unpack(">IIBB", data[16:26])
    assert (depth, kind) == (8, 2)
    packed, at = b"", 8
    while at < len(data):
        length, tag = struct.unpack(">I4s", data[at:at + 8])
        if tag == b"IDAT":
            packed += data[at + 8:at + 8 + length]
        at += length + 12
    raw, stride, previous, colours = zlib.decompress(packed), width * 3, bytearray(width * 3), set()
    for row in range(height):
        kind, line = raw[row * (stride + 1)], bytearray(raw[row * (stride + 1) + 1:(row + 1) * (stride + 1)])
        for k in range(stride):
            left = line[k - 3] if k >= 3 else 0
            up, corner = previous[k], previous[k - 3] if k >= 3 else 0
            if kind == 1:
                line[k] = (line[k] + left) & 255
            elif kind == 2:
                line[k] = (line[k] + up) & 255
            elif kind == 3:
                line[k] = (line[k] + (left + up) // 2) & 255
            elif kind == 4:
                guess = left + up - corner
                best = min((abs(guess - left), 0, left), (abs(guess - up), 1, up), (abs(guess - corner), 2, corner))[2]
                line[k] = (line[k] + best) & 255
        colours |= {int.from_bytes(line[k:k + 3], "big") for k in range(0, stride, 3)}
        previous = line
    return colours


def test_picture_has_the_asked_size(tmp_path):
    gds = small_gds(tmp_path / "demo.gds")
    png = tmp_path / "demo.png"
    assert picture.main([str(gds), "--out", str(png), "--width", "640", "--height", "360"]) == 0
    assert png_size(png) == (640, 360)


def test_default_width(tmp_path):
    gds = small_gds(tmp_path / "demo.gds")
    png = tmp_path / "demo.png"
    assert picture.main([str(gds), "--out", str(png)]) == 0
    assert png_size(png)[0] == 1600


def test_picture_repeats_exactly(tmp_path):
    gds = small_gds(tmp_path / "demo.gds")
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    for png in (first, second):
        assert picture.main([str(gds), "--out", str(png), "--width", "400", "--height", "300"]) == 0
    assert first.read_bytes() == second.read_bytes()


def test_every_layer_is_drawn_in_its_colour(tmp_path):
    gds = small_gds(tmp_path / "demo.gds")
    png = tmp_path / "demo.png"
    assert picture.main([str(gds), "--out", str(png), "--width", "400", "--height", "300"]) == 0
    colours = png_colours(png)
    assert {colour for _, colour, *_ in picture.STYLES} <= colours
    assert picture.TEXT_COLOUR in colours


def test_layers_have_their_own_colours():
    assert {name for name, *_ in picture.STYLES} == {"diff", "tap", "poly", "li", "met1", "met2", "met3", "nwell"}
    colours = [colour for _, colour, *_ in picture.STYLES]
    assert len(set(colours)) == len(colours)
    assert picture.TEXT_COLOUR not in colours


def test_missing_gds_fails(tmp_path, capsys):
    png = tmp_path / "none.png"
    assert picture.main([str(tmp_path / "absent.gds"), "--out", str(png)]) == 1
    assert not png.exists()
    assert "no GDS" in capsys.readouterr().err


@pytest.mark.parametrize("make, says", [
    (lambda path: path.write_bytes(b"not a stream file\n"), "cannot read"),
    (lambda path: small_gds(path, empty=True), "is empty"),
    (lambda path: small_gds(path, cells=("one", "two")), "2 top cells"),
])
def test_unusable_gds_fails(tmp_path, capsys, make, says):
    gds = tmp_path / "odd.gds"
    make(gds)
    png = tmp_path / "odd.png"
    assert picture.main([str(gds), "--out", str(png)]) == 1
    assert not png.exists()
    assert says in capsys.readouterr().err


def test_named_cell_among_several(tmp_path):
    gds = small_gds(tmp_path / "two.gds", cells=("one", "two"))
    png = tmp_path / "two.png"
    assert picture.main([str(gds), "--out", str(png), "--cell", "two", "--width", "200", "--height", "100"]) == 0
    assert png_size(png) == (200, 100)
    assert picture.main([str(gds), "--out", str(png), "--cell", "three"]) == 1
