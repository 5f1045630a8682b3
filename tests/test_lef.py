import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from indecomp.devices import DesignError
from indecomp.lef import rectangles, write_lef

ROOT = Path(__file__).resolve().parents[1]

METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
TEXT1, PIN1, TEXT2, TEXT3 = (8, 25), (8, 2), (10, 25), (30, 25)

# (port, text layer, place in um, [(metal, box in um)])
PORTS = [
    ("vp", TEXT1, (2.0, 1.5), [(METAL1, (1, 1, 3, 2))]),
    ("vm", PIN1, (5.5, 1.5), [(METAL1, (5, 1, 6, 4)), (METAL1, (6, 3, 8, 4))]),
    ("out", TEXT2, (17.0, 10.0), [(METAL2, (16, 8, 18, 12))]),
    ("ibias", TEXT1, (2.0, 10.0), [(METAL1, (1, 9, 3, 11))]),
    ("vdd", TEXT3, (10.0, 19.0), [(METAL3, (0, 18, 20, 20))]),
    ("vss", TEXT3, (10.0, 1.0), [(METAL3, (0, 0, 20, 2))]),
]
INNER = [(METAL1, (10, 5, 14, 6)), (METAL2, (9, 15, 11, 19)), (METAL1, (1, 5, 3, 6))]


def draw(path, skip=(), reverse=False, extra=(), boundary=(0, 0, 20, 20), labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top, device = layout.create_cell("comparator"), layout.create_cell("finger")
    index = {layer: layout.layer(*layer) for layer in (METAL1, METAL2, METAL3, TEXT1, PIN1, TEXT2, TEXT3, (189, 4))}

    steps = []
    for name, text, (x, y), boxes in PORTS:
        steps += [(top, layer, db.DBox(*box)) for layer, box in boxes]
        if name not in skip:
            steps.append((top, text, db.DText(name, x, y)))
    steps += [(top, layer, db.DBox(*box)) for layer, box in [*INNER, *extra]]
    steps += [(top, TEXT1, db.DText(name, x, y)) for name, (x, y) in labels]
    steps.append((top, TEXT1, db.DText("tail", 12.0, 5.5)))
    steps.append((device, METAL1, db.DBox(0, 0, 0.5, 2)))
    for top_or_device, layer, shape in reversed(steps) if reverse else steps:
        top_or_device.shapes(index[layer]).insert(shape)

    if boundary:
        top.shapes(index[(189, 4)]).insert(db.DBox(*boundary))
    for x in (12.0, 14.0) if not reverse else (14.0, 12.0):
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 12.0)))
    layout.write(str(path))
    return path


def macro(text):
    """{pin or OBS: {layer: [rectangle in um]}}."""
    found, block, layer = {}, None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if words[:1] == ["PIN"]:
            block = found.setdefault(words[1], {})
        elif words[:1] == ["OBS"]:
            block = found.setdefault("OBS", {})
        elif words[:1] == ["LAYER"]:
            layer = block.setdefault(words[1], [])
        elif words[:1] == ["RECT"]:
            layer.append(tuple(float(word) for word in words[1:]))
    return found


def covered(text):
    region = db.Region()
    for rectangles in (layers for block in macro(text).values() for layers in block.values()):
        for box in rectangles:
            region.insert(db.Box(*(round(value * 1000) for value in box)))
    return region


@pytest.fixture
def gds(tmp_path):
    return draw(tmp_path / "cell.gds")


def test_pins_on_their_labelled_metal(gds, tmp_path):
    out = tmp_path / "cell.lef"
    write_lef(gds, out, "comparator")
    text = out.read_text()
    shapes = macro(text)

    assert [name for name in shapes if name != "OBS"] == ["vp", "vm", "out", "ibias", "vdd", "vss"]
    assert shapes["vp"] == {"Metal1": [(1.0, 1.0, 3.0, 2.0)]}
    assert shapes["out"] == {"Metal2": [(16.0, 8.0, 18.0, 12.0)]}
    assert shapes["vdd"] == {"Metal3": [(0.0, 18.0, 20.0, 20.0)]}
    vm = db.Region([db.Box(*(round(value * 1000) for value in box)) for box in shapes["vm"]["Metal1"]])
    assert vm.area() == 5_000_000 and vm.merged().count() == 1

    for name, direction, use in [("vp", "INPUT", "SIGNAL"), ("vm", "INPUT", "SIGNAL"), ("out", "OUTPUT", "SIGNAL"),
                                 ("ibias", "INPUT", "SIGNAL"), ("vdd", "INOUT", "POWER"), ("vss", "INOUT", "GROUND")]:
        body = re.search(rf"PIN {name}\n(.*?)END {name}\n", text, re.S)[1]
        assert f"DIRECTION {direction} ;" in body and f"USE {use} ;" in body
    assert "CLASS BLOCK ;" in text
    assert "SIZE 20.000 BY 20.000 ;" in text and "ORIGIN 0.000 0.000 ;" in text


def test_every_other_metal_is_obstruction(gds, tmp_path):
    out = tmp_path / "cell.lef"
    write_lef(gds, out, "comparator")
    text = out.read_text()
    obstruction = macro(text)["OBS"]

    assert (10.0, 5.0, 14.0, 6.0) in obstruction["Metal1"]
    assert (12.0, 12.0, 12.5, 14.0) in obstruction["Metal1"]
    assert obstruction["Metal2"] == [(9.0, 15.0, 11.0, 19.0)]
    assert "Metal3" not in obstruction

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("comparator")
    for layer in (METAL1, METAL2, METAL3):
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*layer)))
        assert (drawn - covered(text)).is_empty()


@pytest.mark.parametrize("boxes", [
    [(0, 0, 10, 2), (0, 8, 10, 10), (0, 0, 2, 10), (8, 0, 10, 10)],
    [(0, 0, 10, 2), (0, 0, 2, 9), (4, 0, 6, 7), (8, 0, 10, 9)],
    [(0, 0, 3, 3), (2, 2, 6, 4), (5, 1, 7, 8)],
])
def test_rectangles_tile_the_piece_exactly(boxes):
    piece = db.Region([db.Box(*box) for box in boxes]).merged()
    assert piece.count() == 1
    polygon = next(piece.each())
    found = rectangles(polygon)
    assert sum(box.area() for box in found) == piece.area()
    assert (db.Region(found) ^ piece).is_empty()
    again = next(db.Region([db.Box(*box) for box in reversed(boxes)]).merged().each())
    assert sorted(map(str, rectangles(again))) == sorted(map(str, found))


def test_angled_metal_is_written_as_polygons(gds, tmp_path):
    layout = db.Layout()
    layout.read(str(gds))
    triangle = db.DPolygon([db.DPoint(4, 14), db.DPoint(8, 14), db.DPoint(4, 18)])
    layout.cell("comparator").shapes(layout.find_layer(*METAL2)).insert(triangle)
    layout.write(str(gds))

    write_lef(gds, tmp_path / "cell.lef", "comparator")
    text = (tmp_path / "cell.lef").read_text()
    assert "POLYGON 4.000 14.000 4.000 18.000 8.000 14.000 ;" in text
    assert re.search(r"OBS\n.*POLYGON.*\n  END", text, re.S)


def test_outline_is_the_boundary(tmp_path):
    gds = draw(tmp_path / "cell.gds", boundary=(-1, -2, 21, 22))
    write_lef(gds, tmp_path / "cell.lef", "comparator")
    text = (tmp_path / "cell.lef").read_text()
    assert "ORIGIN 1.000 2.000 ;" in text and "SIZE 22.000 BY 24.000 ;" in text


def test_outline_without_boundary_is_the_bbox(tmp_path):
    gds = draw(tmp_path / "cell.gds", boundary=None, extra=[(METAL2, (-0.5, 4, 0, 5))])
    write_lef(gds, tmp_path / "cell.lef", "comparator")
    assert "SIZE 20.500 BY 20.000 ;" in (tmp_path / "cell.lef").read_text()


def test_same_output_whatever_the_drawing_order(tmp_path):
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    write_lef(draw(tmp_path / "first.gds"), first, "comparator")
    write_lef(draw(tmp_path / "second.gds", reverse=True), second, "comparator")
    again = tmp_path / "again.lef"
    write_lef(tmp_path / "first.gds", again, "comparator")
    assert first.read_bytes() == second.read_bytes() == again.read_bytes()


def test_missing_label_fails_and_keeps_the_old_view(tmp_path):
    out = tmp_path / "cell.lef"
    out.write_text("good view\n")
    with pytest.raises(DesignError, match="ibias"):
        write_lef(draw(tmp_path / "cell.gds", skip=["ibias"]), out, "comparator")
    assert out.read_text() == "good view\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cell.gds", "cell.lef"]


def test_label_off_metal_fails(tmp_path):
    gds = draw(tmp_path / "cell.gds", skip=["vp"], labels=[("vp", (4.0, 7.0))])
    with pytest.raises(DesignError, match="label vp .* lies on no Metal1"):
        write_lef(gds, tmp_path / "cell.lef", "comparator")
    assert not (tmp_path / "cell.lef").exists()


def test_two_ports_on_one_piece_fail(tmp_path):
    gds = draw(tmp_path / "cell.gds", labels=[("vm", (2.5, 1.5))])
    with pytest.raises(DesignError, match="vm and vp|vp and vm"):
        write_lef(gds, tmp_path / "cell.lef", "comparator")


def test_metal_outside_the_boundary_fails(tmp_path):
    gds = draw(tmp_path / "cell.gds", extra=[(METAL2, (19, 4, 21, 5))])
    with pytest.raises(DesignError, match="Metal2 .* outside"):
        write_lef(gds, tmp_path / "cell.lef", "comparator")
    assert not (tmp_path / "cell.lef").exists()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(DesignError, match="nothing.gds: no such GDS"):
        write_lef(tmp_path / "nothing.gds", tmp_path / "cell.lef", "comparator")
    assert not (tmp_path / "cell.lef").exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(DesignError, match="garbled.gds: can't read"):
        write_lef(garbled, tmp_path / "cell.lef", "comparator")
    assert not (tmp_path / "cell.lef").exists()


def test_missing_cell_fails(gds, tmp_path):
    with pytest.raises(DesignError, match="no cell other_cell"):
        write_lef(gds, tmp_path / "cell.lef", "other_cell")
    assert not (tmp_path / "cell.lef").exists()


def test_command_line_names_the_missing_file(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "indecomp.cli", "lef", str(tmp_path / "nothing.gds"), "-o", str(tmp_path / "cell.lef")],
                            env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "nothing.gds" in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "cell.lef").exists()
