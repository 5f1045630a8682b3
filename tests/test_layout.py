import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from indecomp.comparator import PORTS
from indecomp.units import length

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "comparator.json"
TEXT_LAYERS = {(8, 25), (8, 2), (10, 25), (10, 2), (30, 25), (30, 2)}


def build(design, out):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "indecomp.cli", "layout", str(design), "-o", str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    # a machine without KLayout or the kit must fail here, never skip
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("layout")
    paths = []
    for name in ("first.gds", "second.gds"):
        result = build(DESIGN, folder / name)
        assert result.returncode == 0, result.stderr
        paths.append(folder / name)
    return paths


def test_rebuild_gives_the_same_bytes(builds):
    first, second = builds
    assert first.read_bytes() == second.read_bytes()


def test_every_port_is_labelled_on_metal_in_the_top_cell(builds):
    layout = db.Layout()
    layout.read(str(builds[0]))
    top = layout.top_cell()
    assert top.name == json.loads(DESIGN.read_text())["cell"]
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in TEXT_LAYERS:
            continue
        metal = db.Region(top.shapes(layout.layer(info.layer, 0)))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            labels.setdefault(shape.text.string, []).append(metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0)
    assert set(PORTS) <= set(labels)
    for port in PORTS:
        assert all(labels[port]), f"a label of {port} lies off its metal"


def test_pair_fingers_not_a_multiple_of_four_fail_and_leave_the_old_view(tmp_path):
    record = json.loads(DESIGN.read_text())
    pair = record["preamp"]["pair"]
    finger_um = length(pair["w"], "w").to("um") / pair["ng"]
    pair["ng"] = 6
    pair["w"] = f"{finger_um * 6:g} um"
    design = tmp_path / "six_fingers.json"
    design.write_text(json.dumps(record))

    out = tmp_path / "comparator.gds"
    out.write_bytes(b"good view")
    result = build(design, out)
    assert result.returncode != 0
    assert "preamp.pair.ng" in result.stderr and "multiple of 4" in result.stderr
    assert out.read_bytes() == b"good view"
    assert list(tmp_path.glob("*.gds")) == [out]
